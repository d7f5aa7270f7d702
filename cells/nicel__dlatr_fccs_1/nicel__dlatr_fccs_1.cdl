* nicel__dlatr_fccs_1: D latch with asynchronous reset, drive 1: tail 1.0 mA, reset detector ~0.25 mA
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
* R10A/R10B: substrate ties beside the nmos (LU.b: every nmos within 20 um of a pSD-PWell tie),
* placed as a mirror pair (`place mirror`: placement only, the kit LVS does not compare ties);
* library copy only, no circuit change (bench/design/cells has R10 alone).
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
* match mirror: QO12 QO13
* match mirror: QO10 QO11
* match mirror: RO7 RO8
* match mirror: QO14 QO15
* match mirror: RO9 RO10
* match mirror: MO1 MO2
* match mirror: MO3 MO4
* place mirror: R10A R10B
* match mirror: ROF1 ROF2
* match mirror: RO4 RO5
* match mirror: RO4B RO5B
* match mirror: RO4C RO5C
* match mirror: RO4D RO5D
* match mirror: MO5 MO6
.SUBCKT nicel__dlatr_fccs_1 D DN CK CKN R RN Q QN QC QCN VBIAS VCC VEE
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
Q8 kh RN tr sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q9 dmp R tr sub! npn13G2 Nx=1 le=0.9u we=0.07u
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
QO12 Q QN x1 sub! npn13G2 Nx=4 le=0.9u we=0.07u
QO10 x1 nb1 e10 sub! npn13G2 Nx=4 le=0.9u we=0.07u
RO7 e10 VEE sub! rsil w=2u l=0.5u
QO14 nb1 nb1 e14 sub! npn13G2 Nx=1 le=0.9u we=0.07u
RO9 e14 VEE sub! rsil w=0.5u l=0.5u
MO3 QN QN m1 sub! sg13_lv_nmos w=2.5u m=4 l=0.13u
MO1 m1 g1 nb1 sub! sg13_lv_nmos w=2.5u m=4 l=0.13u
ROF1 Q g1 sub! rppd w=0.5u l=5.9u
RO4 Q p10 sub! rppd w=0.5u l=5.9u
RO4B p10 p10C sub! rppd w=0.5u l=5.9u
RO4C p10C p10D sub! rppd w=0.5u l=5.9u
RO4D p10D VEE sub! rppd w=0.5u l=5.9u
MO5 nb1 QN nb1 sub! sg13_lv_nmos w=5u l=0.5u
QO9 VCC QCN QN sub! npn13G2 Nx=1 le=0.9u we=0.07u
QO13 QN Q x2 sub! npn13G2 Nx=4 le=0.9u we=0.07u
QO11 x2 nb2 e11 sub! npn13G2 Nx=4 le=0.9u we=0.07u
RO8 e11 VEE sub! rsil w=2u l=0.5u
QO15 nb2 nb2 e15 sub! npn13G2 Nx=1 le=0.9u we=0.07u
RO10 e15 VEE sub! rsil w=0.5u l=0.5u
MO4 Q Q m2 sub! sg13_lv_nmos w=2.5u m=4 l=0.13u
MO2 m2 g2 nb2 sub! sg13_lv_nmos w=2.5u m=4 l=0.13u
ROF2 QN g2 sub! rppd w=0.5u l=5.9u
RO5 QN p11 sub! rppd w=0.5u l=5.9u
RO5B p11 p11C sub! rppd w=0.5u l=5.9u
RO5C p11C p11D sub! rppd w=0.5u l=5.9u
RO5D p11D VEE sub! rppd w=0.5u l=5.9u
MO6 nb2 Q nb2 sub! sg13_lv_nmos w=5u l=0.5u
R10 VEE sub! ptap1 A=0.6084p P=3.12u
R10A VEE sub! ptap1 A=0.6084p P=3.12u
R10B VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
