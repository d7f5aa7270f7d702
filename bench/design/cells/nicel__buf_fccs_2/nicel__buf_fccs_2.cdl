* nicel__buf_fccs_2: ECL buffer / clock buffer, drive 2: tail 2.0 mA, FCCS push-pull outputs
* Levels (VCC 0, VEE -2.5 V, swing 300 mV): C-level = collector level, high 0 V, low -0.3 V;
* E-level = one Vbe lower (emitter-follower level), high ~-0.9 V, low ~-1.2 V.
* A/AN: E-level inputs. Y/YN: E-level outputs (FCCS). YC/YCN: C-level outputs.
* Y = YC = A (OR), YN = YCN = NOR. Cascodes Q3/Q4 as in nicel__buf_ef.
* Output stage RC-FCCS-APD (per output, Y shown, YN mirrored): pull-up EF Q8 from the
* collector; static pull-down only Rpd (R4 + 2 series segments, 9.4 kOhm,
* ~0.15 mA). Active pull-down Q10 (Nx=4, cascoded by Q12 whose base is on YN,
* so both stay under Vce 1.5 V) mirrors the diode Q14 (Nx=1). The mirror input is the
* controlled current source: two series nmos from YN, M3 gated by YN (prompt) and M1 gated
* by Y through RF1 (delayed by RF1 x M1's gate): it conducts while YN is already high and
* Y's delayed copy still high, i.e. on Y's falling edge; statically one gate is low.
* M5 is an nmos capacitor (gate on YN, drain and source on the mirror node nb1, Vgs
* 0.55-0.85 V): the rising YN pushes charge into nb1 at once (AC-coupled kick, refs [5,6] of
* the RC-FCCS paper), the rising Y pulls it down (no pull-down against the rising edge).
* RF1 open: M1's gate floats (no controlled burst, or a stuck pull-down).
* match mirror: Q1 Q2
* match mirror: Q3 Q4
* match mirror: R1 R2
* match mirror: Q8 Q9
* match mirror: Q12 Q13
* match mirror: Q10 Q11
* match mirror: R7 R8
* match mirror: Q14 Q15
* match mirror: R9 R10
* match mirror: M1 M2
* match mirror: M3 M4
* match mirror: RF1 RF2
* match mirror: R4 R5
* match mirror: R4B R5B
* match mirror: R4C R5C
* match mirror: M5 M6
.SUBCKT nicel__buf_fccs_2 A AN Y YN YC YCN VBIAS VCC VEE
Q1 k1 A t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q2 k2 AN t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q3 YCN VCC k1 sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q4 YC VCC k2 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC YCN sub! rppd w=1.225u l=0.5u
R2 VCC YC sub! rppd w=1.225u l=0.5u
Q5 t VBIAS e5 sub! npn13G2 Nx=2 le=0.9u we=0.07u
R3 e5 VEE sub! rppd w=2.63u l=0.5u
Q8 VCC YC Y sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q12 Y YN x1 sub! npn13G2 Nx=4 le=0.9u we=0.07u
Q10 x1 nb1 e10 sub! npn13G2 Nx=4 le=0.9u we=0.07u
R7 e10 VEE sub! rsil w=2u l=0.5u
Q14 nb1 nb1 e14 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R9 e14 VEE sub! rsil w=0.5u l=0.5u
M3 YN YN m1 sub! sg13_lv_nmos w=2.5u m=4 l=0.13u
M1 m1 g1 nb1 sub! sg13_lv_nmos w=2.5u m=4 l=0.13u
RF1 Y g1 sub! rppd w=0.5u l=5.9u
R4 Y p10 sub! rppd w=0.5u l=5.9u
R4B p10 p10C sub! rppd w=0.5u l=5.9u
R4C p10C VEE sub! rppd w=0.5u l=5.9u
M5 nb1 YN nb1 sub! sg13_lv_nmos w=5u l=0.5u
Q9 VCC YCN YN sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q13 YN Y x2 sub! npn13G2 Nx=4 le=0.9u we=0.07u
Q11 x2 nb2 e11 sub! npn13G2 Nx=4 le=0.9u we=0.07u
R8 e11 VEE sub! rsil w=2u l=0.5u
Q15 nb2 nb2 e15 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R10 e15 VEE sub! rsil w=0.5u l=0.5u
M4 Y Y m2 sub! sg13_lv_nmos w=2.5u m=4 l=0.13u
M2 m2 g2 nb2 sub! sg13_lv_nmos w=2.5u m=4 l=0.13u
RF2 YN g2 sub! rppd w=0.5u l=5.9u
R5 YN p11 sub! rppd w=0.5u l=5.9u
R5B p11 p11C sub! rppd w=0.5u l=5.9u
R5C p11C VEE sub! rppd w=0.5u l=5.9u
M6 nb2 Y nb2 sub! sg13_lv_nmos w=5u l=0.5u
R6 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
