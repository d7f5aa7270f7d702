* nicel__buf_fccs_1: ECL buffer, cascoded differential pair, RC-FCCS-APD push-pull outputs
* Per output (Y shown; YN mirrored): pull-up EF Q6 from the logic collector; pull-down Q8 is
* the output of a current mirror (diode Q10) fed through MF2 = M1 from the complementary output
* YN. M1's gate sees Y through RF = R8 (RC delay with M1's gate capacitance) and divider R10 to
* the shared node ne (R10+R13): M1 conducts strongly only while Y is still high and YN has
* already risen (falling edge). Pull-down emitters and dividers share ne; R4 (ne to VEE) lifts ne
* by the divider current so the off pull-down stays below Vce 1.5 V.
* match mirror: Q1 Q2
* match mirror: Q3 Q4
* match mirror: R1 R2
* match mirror: Q6 Q7
* match mirror: Q8 Q9
* match mirror: Q10 Q11
* match mirror: R6 R7
* match mirror: M1 M2
* match mirror: R8 R9
* match mirror: R10 R11
* match mirror: R13 R14
.SUBCKT nicel__buf_fccs_1 A AN Y YN VBIAS VCC VEE
Q1 k1 A t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q2 k2 AN t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q3 cyn VCC k1 sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q4 cy VCC k2 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC cyn sub! rppd w=0.5u l=0.5u
R2 VCC cy sub! rppd w=0.5u l=0.5u
Q5 t VBIAS e5 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R3 e5 VEE sub! rppd w=0.5u l=0.5u
Q6 VCC cy Y sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q7 VCC cyn YN sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q8 Y nb1 ne sub! npn13G2 Nx=2 le=0.9u we=0.07u
Q9 YN nb2 ne sub! npn13G2 Nx=2 le=0.9u we=0.07u
R4 ne VEE sub! rppd w=0.5u l=2u
Q10 nb1 nb1 e10 sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q11 nb2 nb2 e11 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R6 e10 VEE sub! rppd w=0.5u l=1u
R7 e11 VEE sub! rppd w=0.5u l=1u
M1 YN g1 nb1 sub! sg13_lv_nmos w=2u l=0.13u ng=1
M2 Y g2 nb2 sub! sg13_lv_nmos w=2u l=0.13u ng=1
R8 Y g1 sub! rppd w=0.5u l=5.5u
R9 YN g2 sub! rppd w=0.5u l=5.5u
R10 g1 gd1 sub! rppd w=0.5u l=5.5u
R11 g2 gd2 sub! rppd w=0.5u l=5.5u
R13 gd1 ne sub! rppd w=0.5u l=5.5u
R14 gd2 ne sub! rppd w=0.5u l=5.5u
R12 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
