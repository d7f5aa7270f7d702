* nicel__dlat_ef_m2: matching study of nicel__dlat_ef_1 (postlayout/matching/README.md)
* Same circuit, but the three latch pairs (data Q1/Q2, hold Q3/Q4, clock Q5/Q6) are two
* parallel units each (m=2, half the current density), so they can be placed either plain
* (mirror pair, A A | B B) or common-centroid (B A | A B): `nicel build --placement plain|declared`.
* Levels: D/DN at collector level (high ~0 V, low -0.3 V); CK/CKN at EF level (one Vbe lower);
* Q/QN at EF level. Transparent when CK > CKN. Hold pair is cross-coupled from the collectors.
* match centroid: Q1 Q2
* match centroid: Q3 Q4
* match centroid: Q5 Q6
* match mirror: R1 R2
* match mirror: Q8 Q9
* match mirror: Q10 Q11
* match mirror: R4 R5
.SUBCKT nicel__dlat_ef_m2 D DN CK CKN Q QN VBIAS VCC VEE
Q1 cqn D td sub! npn13G2 Nx=1 le=0.9u we=0.07u m=2
Q2 cq DN td sub! npn13G2 Nx=1 le=0.9u we=0.07u m=2
Q3 cqn cq th sub! npn13G2 Nx=1 le=0.9u we=0.07u m=2
Q4 cq cqn th sub! npn13G2 Nx=1 le=0.9u we=0.07u m=2
R1 VCC cqn sub! rppd w=0.5u l=0.5u
R2 VCC cq sub! rppd w=0.5u l=0.5u
Q5 td CK t sub! npn13G2 Nx=1 le=0.9u we=0.07u m=2
Q6 th CKN t sub! npn13G2 Nx=1 le=0.9u we=0.07u m=2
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
