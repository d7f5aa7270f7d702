* nicel__dlat_fccs_m2: matching study of nicel__dlat_fccs_1 (postlayout/matching/README.md)
* Same circuit, but the three latch pairs (data Q1/Q2, hold Q3/Q4, clock Q5/Q6) are two
* parallel units each (m=2, half the current density), so they can be placed either plain
* (mirror pair, A A | B B) or common-centroid (B A | A B): `nicel build --placement plain|declared`.
* Logic part as nicel__dlat_ef_1 (D/DN at collector level, CK/CKN at EF level, transparent
* when CK > CKN) except the collector resistors (0.6 um, see nicel__buf_fccs_1); output
* stages identical to nicel__buf_fccs_1 (feedback resistors RF1/RF2, gates g1/g2).
* match centroid: Q1 Q2
* match centroid: Q3 Q4
* match centroid: Q5 Q6
* match mirror: R1 R2
* match mirror: Q8 Q9
* match mirror: Q14 Q15
* match mirror: Q10 Q11
* match mirror: R4 R5
* match mirror: Q12 Q13
* match mirror: R6 R7
* match mirror: M1 M2
* match mirror: RF1 RF2
.SUBCKT nicel__dlat_fccs_m2 D DN CK CKN Q QN VBIAS VCC VEE
Q1 cqn D td sub! npn13G2 Nx=1 le=0.9u we=0.07u m=2
Q2 cq DN td sub! npn13G2 Nx=1 le=0.9u we=0.07u m=2
Q3 cqn cq th sub! npn13G2 Nx=1 le=0.9u we=0.07u m=2
Q4 cq cqn th sub! npn13G2 Nx=1 le=0.9u we=0.07u m=2
R1 VCC cqn sub! rppd w=0.5u l=0.6u
R2 VCC cq sub! rppd w=0.5u l=0.6u
Q5 td CK t sub! npn13G2 Nx=1 le=0.9u we=0.07u m=2
Q6 th CKN t sub! npn13G2 Nx=1 le=0.9u we=0.07u m=2
Q7 t VBIAS e7 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R3 e7 VEE sub! rppd w=0.5u l=0.5u
Q8 VCC cq Q sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q9 VCC cqn QN sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q14 Q QN x1 sub! npn13G2 Nx=4 le=0.9u we=0.07u
Q15 QN Q x2 sub! npn13G2 Nx=4 le=0.9u we=0.07u
Q10 x1 nb1 e10 sub! npn13G2 Nx=4 le=0.9u we=0.07u
Q11 x2 nb2 e11 sub! npn13G2 Nx=4 le=0.9u we=0.07u
R4 e10 VEE sub! rsil w=0.5u l=0.5u
R5 e11 VEE sub! rsil w=0.5u l=0.5u
Q12 nb1 nb1 e12 sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q13 nb2 nb2 e13 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R6 e12 VEE sub! rppd w=0.5u l=0.5u
R7 e13 VEE sub! rppd w=0.5u l=0.5u
M1 QN g1 nb1 sub! sg13_lv_nmos w=1u l=0.25u ng=1
M2 Q g2 nb2 sub! sg13_lv_nmos w=1u l=0.25u ng=1
RF1 Q g1 sub! rppd w=0.5u l=5.5u
RF2 QN g2 sub! rppd w=0.5u l=5.5u
R13 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
