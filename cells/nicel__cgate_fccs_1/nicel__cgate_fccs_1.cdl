* nicel__cgate_fccs_1: clock gate, drive 1: enable latch + series-gated AND, two tails of 1.0 mA
* Levels (VCC 0, VEE -2.5 V, swing 300 mV): C-level = collector level, high 0 V, low -0.3 V;
* E-level = one Vbe lower (emitter-follower level), high ~-0.9 V, low ~-1.2 V.
* EN/ENN: C-level (data type). CK/CKN: E-level. The enable latch is transparent while
* CK is low and holds while CK is high; its collectors (C-level) drive the upper pair of
* the AND, whose lower pair is CK: Y = CK AND EN(latched). EN changing while CK is high
* cannot reach Y (no glitch); while CK is low Y = 0 whatever the latch does.
* The CKN branch reaches YC through a cascode (base on VCC): its HBT would otherwise
* see a C-level collector over an E-level base (Vce ~1.8 V).
* YC/YCN: C-level outputs; Y/YN: E-level outputs (the gated clock).
* Output stage RC-FCCS-APD (per output, Y shown, YN mirrored): pull-up EF Q8 from the
* collector; static pull-down only Rpd (R4 + 3 series segments, 12.6 kOhm,
* ~0.12 mA). Active pull-down Q10 (Nx=4, cascoded by Q12 whose base is on YN,
* so both stay under Vce 1.5 V) mirrors the diode Q14 (Nx=1). The mirror input is the
* controlled current source: two series nmos from YN, M3 gated by YN (prompt) and M1 gated
* by Y through RF1 (delayed by RF1 x M1's gate): it conducts while YN is already high and
* Y's delayed copy still high, i.e. on Y's falling edge; statically one gate is low.
* M5 is an nmos capacitor (gate on YN, drain and source on the mirror node nb1, Vgs
* 0.55-0.85 V): the rising YN pushes charge into nb1 at once (AC-coupled kick, refs [5,6] of
* the RC-FCCS paper), the rising Y pulls it down (no pull-down against the rising edge).
* RF1 open: M1's gate floats (no controlled burst, or a stuck pull-down).
* Output-stage devices carry an O after the type letter (QO8 = Q8 of the note).
* R7A/R7B: substrate ties beside the nmos (LU.b: every nmos within 20 um of a pSD-PWell tie),
* placed as a mirror pair (`place mirror`: placement only, the kit LVS does not compare ties);
* library copy only, no circuit change (bench/design/cells has R7 alone).
* match mirror: Q1 Q2
* match mirror: Q3 Q4
* match mirror: Q5 Q6
* match mirror: R1 R2
* match mirror: Q8 Q9
* match mirror: Q10 Q11
* match mirror: R4 R5
* match mirror: QO8 QO9
* match mirror: QO12 QO13
* match mirror: QO10 QO11
* match mirror: RO7 RO8
* match mirror: QO14 QO15
* match mirror: RO9 RO10
* match mirror: MO1 MO2
* match mirror: MO3 MO4
* place mirror: R7A R7B
* match mirror: ROF1 ROF2
* match mirror: RO4 RO5
* match mirror: RO4B RO5B
* match mirror: RO4C RO5C
* match mirror: RO4D RO5D
* match mirror: MO5 MO6
.SUBCKT nicel__cgate_fccs_1 EN ENN CK CKN Y YN YC YCN VBIAS VCC VEE
Q1 ecn EN Ltd sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q2 ec ENN Ltd sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q3 ecn ec Lth sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q4 ec ecn Lth sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC ecn sub! rppd w=0.625u l=0.5u
R2 VCC ec sub! rppd w=0.625u l=0.5u
Q5 Ltd CKN Lt sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q6 Lth CK Lt sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q7 Lt VBIAS Le sub! npn13G2 Nx=1 le=0.9u we=0.07u
R3 Le VEE sub! rppd w=1.315u l=0.5u
Q8 YCN ec ua sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q9 YC ecn ua sub! npn13G2 Nx=1 le=0.9u we=0.07u
R4 VCC YCN sub! rppd w=0.625u l=0.5u
R5 VCC YC sub! rppd w=0.625u l=0.5u
Q10 ua CK ta sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q11 ka CKN ta sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q12 YC VCC ka sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q13 ta VBIAS ea sub! npn13G2 Nx=1 le=0.9u we=0.07u
R6 ea VEE sub! rppd w=1.315u l=0.5u
QO8 VCC YC Y sub! npn13G2 Nx=1 le=0.9u we=0.07u
QO12 Y YN x1 sub! npn13G2 Nx=4 le=0.9u we=0.07u
QO10 x1 nb1 e10 sub! npn13G2 Nx=4 le=0.9u we=0.07u
RO7 e10 VEE sub! rsil w=2u l=0.5u
QO14 nb1 nb1 e14 sub! npn13G2 Nx=1 le=0.9u we=0.07u
RO9 e14 VEE sub! rsil w=0.5u l=0.5u
MO3 YN YN m1 sub! sg13_lv_nmos w=2.5u m=4 l=0.13u
MO1 m1 g1 nb1 sub! sg13_lv_nmos w=2.5u m=4 l=0.13u
ROF1 Y g1 sub! rppd w=0.5u l=5.9u
RO4 Y p10 sub! rppd w=0.5u l=5.9u
RO4B p10 p10C sub! rppd w=0.5u l=5.9u
RO4C p10C p10D sub! rppd w=0.5u l=5.9u
RO4D p10D VEE sub! rppd w=0.5u l=5.9u
MO5 nb1 YN nb1 sub! sg13_lv_nmos w=5u l=0.5u
QO9 VCC YCN YN sub! npn13G2 Nx=1 le=0.9u we=0.07u
QO13 YN Y x2 sub! npn13G2 Nx=4 le=0.9u we=0.07u
QO11 x2 nb2 e11 sub! npn13G2 Nx=4 le=0.9u we=0.07u
RO8 e11 VEE sub! rsil w=2u l=0.5u
QO15 nb2 nb2 e15 sub! npn13G2 Nx=1 le=0.9u we=0.07u
RO10 e15 VEE sub! rsil w=0.5u l=0.5u
MO4 Y Y m2 sub! sg13_lv_nmos w=2.5u m=4 l=0.13u
MO2 m2 g2 nb2 sub! sg13_lv_nmos w=2.5u m=4 l=0.13u
ROF2 YN g2 sub! rppd w=0.5u l=5.9u
RO5 YN p11 sub! rppd w=0.5u l=5.9u
RO5B p11 p11C sub! rppd w=0.5u l=5.9u
RO5C p11C p11D sub! rppd w=0.5u l=5.9u
RO5D p11D VEE sub! rppd w=0.5u l=5.9u
MO6 nb2 Y nb2 sub! sg13_lv_nmos w=5u l=0.5u
R7 VEE sub! ptap1 A=0.6084p P=3.12u
R7A VEE sub! ptap1 A=0.6084p P=3.12u
R7B VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
