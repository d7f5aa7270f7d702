* FAULT (tests/test_08_schematic.py): nicel__dlatr_ef_1 with the reset pair's inputs swapped:
* Q8 on R instead of RN, Q9 on RN instead of R, so the reset acts while R is low.
* Otherwise the library CDL, line for line.
* nicel__dlatr_ef_1: D latch with asynchronous reset, drive 1: tail 1.0 mA, reset detector ~0.25 mA
* Levels (VCC 0, VEE -2.5 V, swing 300 mV): C-level = collector level, high 0 V, low -0.3 V;
* E-level = one Vbe lower (emitter-follower level), high ~-0.9 V, low ~-1.2 V.
* D/DN: C-level. CK/CKN, R/RN: E-level (control type). Transparent when CK > CKN;
* R > RN forces Q = 0 in either phase by taking the latch's whole tail current into QC:
* a cascoded E-level pair (QX1-QX4) makes node h (C-level, high while R is high); the
* follower QX6 at ~0.13 mA puts it one small Vbe down, ~0.1 V over the clock's high level
* while R is high and ~0.2 V under it while R is low; the stealer QX7 (Nx=4, emitter on
* the tail node, cascode QX8 to QC) then wins over the clock pair: QC = one swing low,
* QCN high, the data and hold pairs without current. Released, the latch holds 0.
* QC/QCN: C-level outputs. Q/QN: E-level outputs.
* Output stage: emitter followers with resistor pull-downs (as nicel__dlat_ef).
* Output-stage devices carry an O after the type letter (QO8 = Q8 of the note).
* Library copy: the follower Q13 is Nx=4 (bench/design has Nx=1): its smaller Vbe lifts the
* stealer's base 36 mV further over the clock's high level, so in reset while transparent the
* clock pair leaks less of the tail (post-layout swing there 267 -> stated 270+ mV).
* Q10/Q11, the reset pair's cascodes, are placed as a mirror pair without a matching claim:
* Q10's collector goes to the trunk of h, Q11's to the VCC rail, so their routes differ by
* construction, and the full-swing reset steering needs no matched cascodes.
* match mirror: Q1 Q2
* match mirror: Q3 Q4
* match mirror: Q5 Q6
* match mirror: R1 R2
* match mirror: Q8 Q9
* place mirror: Q10 Q11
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
Q8 kh R tr sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q9 dmp RN tr sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q10 h VCC kh sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q11 VCC VCC dmp sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q12 tr VBIAS er sub! npn13G2 Nx=1 le=0.9u we=0.07u
R4 er VEE sub! rppd w=0.5u l=2.7u
R5 VCC h sub! rppd w=0.5u l=4.3u
Q13 VCC h he sub! npn13G2 Nx=4 le=0.9u we=0.07u
R6 he pe sub! rppd w=0.5u l=5.9u
R7 pe pf sub! rppd w=0.5u l=5.9u
R8 pf pg sub! rppd w=0.5u l=5.9u
R9 pg VEE sub! rppd w=0.5u l=5.9u
Q14 ks he Lt sub! npn13G2 Nx=4 le=0.9u we=0.07u
Q15 QC VCC ks sub! npn13G2 Nx=4 le=0.9u we=0.07u
QO8 VCC QC Q sub! npn13G2 Nx=1 le=0.9u we=0.07u
QO9 VCC QCN QN sub! npn13G2 Nx=1 le=0.9u we=0.07u
RO4 Q VEE sub! rppd w=0.5u l=5.9u
RO5 QN VEE sub! rppd w=0.5u l=5.9u
R10 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
