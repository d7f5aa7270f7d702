* nicel__dlatr_ef_1: D latch with asynchronous reset, drive 1: tail 1.0 mA, reset current 2.0 mA
* Levels (VCC 0, VEE -2.5 V, swing 300 mV): C-level = collector level, high 0 V, low -0.3 V;
* E-level = one Vbe lower (emitter-follower level), high ~-0.9 V, low ~-1.2 V.
* D/DN: C-level. CK/CKN, R/RN: E-level (control type). Transparent when CK > CKN;
* R > RN forces Q = 0 in either phase: the reset pair steers 2 x the tail current out of
* QC (QC at least one swing below QCN even while the data pair pulls QCN down); with
* R low that current goes to VCC through a diode-connected HBT; a cascode (base VCC)
* on the QC side; both keep the E-level-driven reset pair under Vce 1.5 V.
* During reset QC can sit two swings low (hold pair regenerating with the reset).
* QC/QCN: C-level outputs. Q/QN: E-level outputs.
* Output stage: emitter followers with resistor pull-downs (as nicel__dlat_ef).
* Output-stage devices carry an O after the type letter (QO8 = Q8 of the note).
* match mirror: Q1 Q2
* match mirror: Q3 Q4
* match mirror: Q5 Q6
* match mirror: R1 R2
* match mirror: Q8 Q9
* match mirror: QO8 QO9
* match mirror: RO4 RO5
.SUBCKT nicel__dlatr_ef_1 D DN CK CKN R RN Q QN QC QCN VBIAS VCC VEE
Q1 QCN D Ltd sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q2 QC DN Ltd sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q3 QCN QC Lth sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q4 QC QCN Lth sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC QCN sub! rppd w=0.625u l=0.5u
R2 VCC QC sub! rppd w=0.625u l=0.5u
Q5 Ltd CK Lt sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q6 Lth CKN Lt sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q7 Lt VBIAS Le sub! npn13G2 Nx=1 le=0.9u we=0.07u
R3 Le VEE sub! rppd w=1.315u l=0.5u
Q8 kr R tr sub! npn13G2 Nx=2 le=0.9u we=0.07u
Q9 dmp RN tr sub! npn13G2 Nx=2 le=0.9u we=0.07u
Q10 QC VCC kr sub! npn13G2 Nx=2 le=0.9u we=0.07u
Q11 VCC VCC dmp sub! npn13G2 Nx=2 le=0.9u we=0.07u
Q12 tr VBIAS er sub! npn13G2 Nx=2 le=0.9u we=0.07u
R4 er VEE sub! rppd w=2.630u l=0.5u
QO8 VCC QC Q sub! npn13G2 Nx=1 le=0.9u we=0.07u
QO9 VCC QCN QN sub! npn13G2 Nx=1 le=0.9u we=0.07u
RO4 Q VEE sub! rppd w=0.5u l=5.9u
RO5 QN VEE sub! rppd w=0.5u l=5.9u
R5 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
