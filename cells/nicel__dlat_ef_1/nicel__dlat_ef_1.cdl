* nicel__dlat_ef_1: series-gated D latch, drive 1: tail 1.0 mA, EF 0.5 mA per output
* Levels (VCC 0, VEE -2.5 V, swing 300 mV): C-level = collector level, high 0 V, low -0.3 V;
* E-level = one Vbe lower (emitter-follower level), high ~-0.9 V, low ~-1.2 V.
* D/DN: C-level inputs (data type). CK/CKN: E-level inputs (clock type); transparent
* when CK > CKN. QC/QCN: C-level outputs (the latch collectors; D inputs of latches,
* light local loads). Q/QN: E-level outputs (emitter followers; clock inputs, long
* wires, heavy loads). Hold pair cross-coupled from the collectors.
* match mirror: Q1 Q2
* match mirror: Q3 Q4
* match mirror: Q5 Q6
* match mirror: R1 R2
* match mirror: Q8 Q9
* match mirror: R4 R5
.SUBCKT nicel__dlat_ef_1 D DN CK CKN Q QN QC QCN VBIAS VCC VEE
Q1 QCN D td sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q2 QC DN td sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q3 QCN QC th sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q4 QC QCN th sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC QCN sub! rppd w=0.625u l=0.5u
R2 VCC QC sub! rppd w=0.625u l=0.5u
Q5 td CK t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q6 th CKN t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q7 t VBIAS e7 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R3 e7 VEE sub! rppd w=1.315u l=0.5u
Q8 VCC QC Q sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q9 VCC QCN QN sub! npn13G2 Nx=1 le=0.9u we=0.07u
R4 Q VEE sub! rppd w=0.5u l=5.9u
R5 QN VEE sub! rppd w=0.5u l=5.9u
R6 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
