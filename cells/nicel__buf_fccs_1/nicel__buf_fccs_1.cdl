* nicel__buf_fccs_1: ECL buffer, cascoded differential pair, RC-FCCS-APD push-pull outputs
* Per output (Y shown; YN mirrored): pull-up EF Q6 from the logic collector cy; pull-down Q8
* (Nx=4) is the output of a current mirror (diode Q10, Nx=1, 1:~4) fed through M1 from the
* complementary output YN. M1's gate sees Y through the feedback resistor RF1 (RC delay with
* M1's gate capacitance): while Y is low M1 is off and Y rises with no pull-down against it;
* RF1 turns the pull-down on only after Y has risen, so it is on when the next falling edge comes.
* Q12 (base on YN) cascodes Q8: Q8's emitter can then sit near VEE (R4, rsil) and give the
* mirror its full gain, while the off Q8/Q12 keep Vce < 1.5 V (no lifted emitter node, which
* limited the peak pull-down current of the previous version). Collector resistors are 0.6 um
* (not 0.5 um as in the EF buffer): the EF pull-ups carry different currents in the two states,
* which takes ~45 mV off the output swing; the larger logic swing restores 300 mV.
* RF1/RF2 open: the gate floats, M1 conducts in both states (excess static current).
* match mirror: Q1 Q2
* match mirror: Q3 Q4
* match mirror: R1 R2
* match mirror: Q6 Q7
* match mirror: Q12 Q13
* match mirror: Q8 Q9
* match mirror: R4 R5
* match mirror: Q10 Q11
* match mirror: R6 R7
* match mirror: M1 M2
* match mirror: RF1 RF2
.SUBCKT nicel__buf_fccs_1 A AN Y YN VBIAS VCC VEE
Q1 k1 A t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q2 k2 AN t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q3 cyn VCC k1 sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q4 cy VCC k2 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC cyn sub! rppd w=0.5u l=0.6u
R2 VCC cy sub! rppd w=0.5u l=0.6u
Q5 t VBIAS e5 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R3 e5 VEE sub! rppd w=0.5u l=0.5u
Q6 VCC cy Y sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q7 VCC cyn YN sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q12 Y YN x1 sub! npn13G2 Nx=4 le=0.9u we=0.07u
Q13 YN Y x2 sub! npn13G2 Nx=4 le=0.9u we=0.07u
Q8 x1 nb1 e8 sub! npn13G2 Nx=4 le=0.9u we=0.07u
Q9 x2 nb2 e9 sub! npn13G2 Nx=4 le=0.9u we=0.07u
R4 e8 VEE sub! rsil w=0.5u l=0.5u
R5 e9 VEE sub! rsil w=0.5u l=0.5u
Q10 nb1 nb1 e10 sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q11 nb2 nb2 e11 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R6 e10 VEE sub! rppd w=0.5u l=0.5u
R7 e11 VEE sub! rppd w=0.5u l=0.5u
M1 YN g1 nb1 sub! sg13_lv_nmos w=1u l=0.25u ng=1
M2 Y g2 nb2 sub! sg13_lv_nmos w=1u l=0.25u ng=1
RF1 Y g1 sub! rppd w=0.5u l=5.5u
RF2 YN g2 sub! rppd w=0.5u l=5.5u
R12 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
