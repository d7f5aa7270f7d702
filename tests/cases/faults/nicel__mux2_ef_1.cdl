* FAULT (tests/test_08_schematic.py): nicel__mux2_ef_1 with the select swapped with data input A0:
* S/SN connected where A0/A0N go (Q1, Q2: the A0 pair) and A0/A0N where S/SN go (Q6, Q5: the
* select pair), so A0 selects and S is a data input. Otherwise the library CDL, line for line.
* nicel__mux2_ef_1: 2:1 clock mux, series-gated, drive 1: tail 1.0 mA
* Levels (VCC 0, VEE -2.5 V, swing 300 mV): C-level = collector level, high 0 V, low -0.3 V;
* E-level = one Vbe lower (emitter-follower level), high ~-0.9 V, low ~-1.2 V.
* A0/A0N, A1/A1N: C-level data inputs (clocks from a buffer's YC or a latch's QC).
* S/SN: E-level select, the lower pair. Y = S ? A1 : A0. YC/YCN: C-level outputs;
* Y/YN: E-level outputs.
* Output stage: emitter followers with resistor pull-downs (as nicel__dlat_ef).
* Output-stage devices carry an O after the type letter (QO8 = Q8 of the note).
* match mirror: Q1 Q2
* match mirror: Q3 Q4
* match mirror: Q5 Q6
* match mirror: R1 R2
* match mirror: QO8 QO9
* match mirror: RO4 RO5
.SUBCKT nicel__mux2_ef_1 A0 A0N A1 A1N S SN Y YN YC YCN VBIAS VCC VEE
Q1 YCN S u0 sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q2 YC SN u0 sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q3 YCN A1 u1 sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q4 YC A1N u1 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC YCN sub! rppd w=0.625u l=0.5u
R2 VCC YC sub! rppd w=0.625u l=0.5u
Q5 u0 A0N t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q6 u1 A0 t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q7 t VBIAS e7 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R3 e7 VEE sub! rppd w=1.315u l=0.5u
QO8 VCC YC Y sub! npn13G2 Nx=1 le=0.9u we=0.07u
QO9 VCC YCN YN sub! npn13G2 Nx=1 le=0.9u we=0.07u
RO4 Y VEE sub! rppd w=0.5u l=5.9u
RO5 YN VEE sub! rppd w=0.5u l=5.9u
R4 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
