* FAULT (tests/test_08_schematic.py): nicel__dff_ef_1 with the master's clock pair swapped:
* Q5 (master data pair) on CK instead of CKN, Q6 (master hold pair) on CKN instead of CK, so
* master and slave are both transparent while CK is high: a latch, not an edge-triggered cell.
* Otherwise the library CDL, line for line.
* nicel__dff_ef_1: master-slave D flip-flop, rising-edge triggered, drive 1: two tails of 1.0 mA
* Levels (VCC 0, VEE -2.5 V, swing 300 mV): C-level = collector level, high 0 V, low -0.3 V;
* E-level = one Vbe lower (emitter-follower level), high ~-0.9 V, low ~-1.2 V.
* D/DN: C-level. CK/CKN: E-level. Master (transparent while CK low) drives the slave's
* data pair from its collectors (C-level, inside the cell); slave transparent while CK
* high. QC/QCN: slave collectors (C-level outputs). Q/QN: E-level outputs.
* Output stage: emitter followers with resistor pull-downs (as nicel__dlat_ef).
* Output-stage devices carry an O after the type letter (QO8 = Q8 of the note).
* match mirror: Q1 Q2
* match mirror: Q3 Q4
* match mirror: Q5 Q6
* match mirror: R1 R2
* match mirror: Q8 Q9
* match mirror: Q10 Q11
* match mirror: Q12 Q13
* match mirror: R4 R5
* match mirror: QO8 QO9
* match mirror: RO4 RO5
.SUBCKT nicel__dff_ef_1 D DN CK CKN Q QN QC QCN VBIAS VCC VEE
Q1 mcn D Mtd sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q2 mc DN Mtd sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q3 mcn mc Mth sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q4 mc mcn Mth sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC mcn sub! rppd w=0.625u l=0.5u
R2 VCC mc sub! rppd w=0.625u l=0.5u
Q5 Mtd CK Mt sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q6 Mth CKN Mt sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q7 Mt VBIAS Me sub! npn13G2 Nx=1 le=0.9u we=0.07u
R3 Me VEE sub! rppd w=1.315u l=0.5u
Q8 QCN mc Std sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q9 QC mcn Std sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q10 QCN QC Sth sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q11 QC QCN Sth sub! npn13G2 Nx=1 le=0.9u we=0.07u
R4 VCC QCN sub! rppd w=0.625u l=0.5u
R5 VCC QC sub! rppd w=0.625u l=0.5u
Q12 Std CK St sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q13 Sth CKN St sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q14 St VBIAS Se sub! npn13G2 Nx=1 le=0.9u we=0.07u
R6 Se VEE sub! rppd w=1.315u l=0.5u
QO8 VCC QC Q sub! npn13G2 Nx=1 le=0.9u we=0.07u
QO9 VCC QCN QN sub! npn13G2 Nx=1 le=0.9u we=0.07u
RO4 Q VEE sub! rppd w=0.5u l=5.9u
RO5 QN VEE sub! rppd w=0.5u l=5.9u
R7 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
