* nicel__dlat_fccs_1: series-gated D latch, RC-FCCS-APD push-pull outputs
* Logic part identical to nicel__dlat_ef_1 (D/DN at collector level, CK/CKN at EF level,
* transparent when CK > CKN); output stages identical to nicel__buf_fccs_1.
* match mirror: Q1 Q2
* match mirror: Q3 Q4
* match mirror: Q5 Q6
* match mirror: R1 R2
* match mirror: Q8 Q9
* match mirror: Q10 Q11
* match mirror: Q12 Q13
* match mirror: R5 R6
* match mirror: M1 M2
* match mirror: R7 R8
* match mirror: R9 R10
* match mirror: R11 R12
.SUBCKT nicel__dlat_fccs_1 D DN CK CKN Q QN VBIAS VCC VEE
Q1 cqn D td sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q2 cq DN td sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q3 cqn cq th sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q4 cq cqn th sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC cqn sub! rppd w=0.5u l=0.5u
R2 VCC cq sub! rppd w=0.5u l=0.5u
Q5 td CK t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q6 th CKN t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q7 t VBIAS e7 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R3 e7 VEE sub! rppd w=0.5u l=0.5u
Q8 VCC cq Q sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q9 VCC cqn QN sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q10 Q nb1 ne sub! npn13G2 Nx=2 le=0.9u we=0.07u
Q11 QN nb2 ne sub! npn13G2 Nx=2 le=0.9u we=0.07u
R4 ne VEE sub! rppd w=0.5u l=2u
Q12 nb1 nb1 e10 sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q13 nb2 nb2 e11 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R5 e10 VEE sub! rppd w=0.5u l=1u
R6 e11 VEE sub! rppd w=0.5u l=1u
M1 QN g1 nb1 sub! sg13_lv_nmos w=2u l=0.13u ng=1
M2 Q g2 nb2 sub! sg13_lv_nmos w=2u l=0.13u ng=1
R7 Q g1 sub! rppd w=0.5u l=5.5u
R8 QN g2 sub! rppd w=0.5u l=5.5u
R9 g1 gd1 sub! rppd w=0.5u l=5.5u
R10 g2 gd2 sub! rppd w=0.5u l=5.5u
R11 gd1 ne sub! rppd w=0.5u l=5.5u
R12 gd2 ne sub! rppd w=0.5u l=5.5u
R13 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
