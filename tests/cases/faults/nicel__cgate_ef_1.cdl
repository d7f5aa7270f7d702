* FAULT (tests/test_08_schematic.py): nicel__cgate_ef_1 with the enable latch's clock pair swapped:
* Q5 (latch data pair) on CK instead of CKN, Q6 (latch hold pair) on CKN instead of CK, so the
* enable latch is transparent while CK is high and EN changes then reach Y.
* Otherwise the library CDL, line for line.
* nicel__cgate_ef_1: clock gate, drive 1: enable latch + series-gated AND, two tails of 1.0 mA
* Levels (VCC 0, VEE -2.5 V, swing 300 mV): C-level = collector level, high 0 V, low -0.3 V;
* E-level = one Vbe lower (emitter-follower level), high ~-0.9 V, low ~-1.2 V.
* EN/ENN: C-level (data type). CK/CKN: E-level. The enable latch is transparent while
* CK is low and holds while CK is high; its collectors (C-level) drive the upper pair of
* the AND, whose lower pair is CK: Y = CK AND EN(latched). EN changing while CK is high
* cannot reach Y (no glitch); while CK is low Y = 0 whatever the latch does.
* The CKN branch reaches YC through a cascode (base on VCC): its HBT would otherwise
* see a C-level collector over an E-level base (Vce ~1.8 V).
* YC/YCN: C-level outputs; Y/YN: E-level outputs (the gated clock).
* Output stage: emitter followers with resistor pull-downs (as nicel__dlat_ef).
* Output-stage devices carry an O after the type letter (QO8 = Q8 of the note).
* match mirror: Q1 Q2
* match mirror: Q3 Q4
* match mirror: Q5 Q6
* match mirror: R1 R2
* match mirror: Q8 Q9
* match mirror: Q10 Q11
* match mirror: R4 R5
* match mirror: QO8 QO9
* match mirror: RO4 RO5
.SUBCKT nicel__cgate_ef_1 EN ENN CK CKN Y YN YC YCN VBIAS VCC VEE
Q1 ecn EN Ltd sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q2 ec ENN Ltd sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q3 ecn ec Lth sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q4 ec ecn Lth sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC ecn sub! rppd w=0.625u l=0.5u
R2 VCC ec sub! rppd w=0.625u l=0.5u
Q5 Ltd CK Lt sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q6 Lth CKN Lt sub! npn13G2 Nx=1 le=0.9u we=0.07u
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
QO9 VCC YCN YN sub! npn13G2 Nx=1 le=0.9u we=0.07u
RO4 Y VEE sub! rppd w=0.5u l=5.9u
RO5 YN VEE sub! rppd w=0.5u l=5.9u
R7 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
