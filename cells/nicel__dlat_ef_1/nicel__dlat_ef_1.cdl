* nicel__dlat_ef_1: series-gated D latch, emitter-follower outputs
* Levels: D/DN at collector level (high ~0 V, low -0.3 V); CK/CKN at EF level (one Vbe lower);
* Q/QN at EF level. Transparent when CK > CKN. Hold pair is cross-coupled from the collectors.
* match mirror: Q1 Q2
* match mirror: Q3 Q4
* match mirror: Q5 Q6
* match mirror: R1 R2
* match mirror: Q8 Q9
* match mirror: Q10 Q11
* match mirror: R4 R5
.SUBCKT nicel__dlat_ef_1 D DN CK CKN Q QN VBIAS VCC VEE
Q1 cqn D td sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q2 cq DN td sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q3 cqn cq th sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q4 cq cqn th sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC cqn sub! rppd w=0.5u l=0.5u
R2 VCC cq sub! rppd w=0.5u l=0.5u
Q5 td CK t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q6 th CKN t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q7 t VBIAS e7 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R3 e7 VEE sub! rppd w=0.5u l=0.5u
Q8 VCC cq Q sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q9 VCC cqn QN sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q10 Q VBIAS e10 sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q11 QN VBIAS e11 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R4 e10 VEE sub! rppd w=0.5u l=1u
R5 e11 VEE sub! rppd w=0.5u l=1u
R6 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
