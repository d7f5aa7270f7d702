* nicel__buf_ef_2: ECL buffer / clock buffer, drive 2: tail 2.0 mA, EF 1.0 mA per output
* Levels (VCC 0, VEE -2.5 V, swing 300 mV): C-level = collector level, high 0 V, low -0.3 V;
* E-level = one Vbe lower (emitter-follower level), high ~-0.9 V, low ~-1.2 V.
* A/AN: E-level inputs (clock type). Y/YN: E-level outputs (emitter followers; clock
* inputs, long wires, heavy loads). YC/YCN: C-level outputs (the logic collectors; data
* inputs of latches, light local loads). Y = YC = A (OR), YN = YCN = NOR.
* The cascodes Q3/Q4 (bases on VCC) keep the E-level-driven pair under Vce 1.5 V.
* match mirror: Q1 Q2
* match mirror: Q3 Q4
* match mirror: R1 R2
* match mirror: Q8 Q9
* match mirror: R4 R5
.SUBCKT nicel__buf_ef_2 A AN Y YN YC YCN VBIAS VCC VEE
Q1 k1 A t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q2 k2 AN t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q3 YCN VCC k1 sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q4 YC VCC k2 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC YCN sub! rppd w=1.225u l=0.5u
R2 VCC YC sub! rppd w=1.225u l=0.5u
Q5 t VBIAS e5 sub! npn13G2 Nx=2 le=0.9u we=0.07u
R3 e5 VEE sub! rppd w=2.63u l=0.5u
Q8 VCC YC Y sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q9 VCC YCN YN sub! npn13G2 Nx=1 le=0.9u we=0.07u
R4 Y VEE sub! rppd w=0.5u l=2.85u
R5 YN VEE sub! rppd w=0.5u l=2.85u
R6 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
