* nicel__buf_ef_1: ECL buffer / clock buffer, cascoded differential pair, emitter-follower outputs
* Levels: A/AN at EF level (high -Vbe, low -Vbe-0.3 V); Y/YN at EF level; Y = A, YN = NOR.
* The cascodes (bases on VCC) keep Vce of the EF-driven input pair below 1.5 V.
* match mirror: Q1 Q2
* match mirror: Q3 Q4
* match mirror: R1 R2
* match mirror: Q6 Q7
* match mirror: Q8 Q9
* match mirror: R4 R5
.SUBCKT nicel__buf_ef_1 A AN Y YN VBIAS VCC VEE
Q1 k1 A t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q2 k2 AN t sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q3 cyn VCC k1 sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q4 cy VCC k2 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC cyn sub! rppd w=0.5u l=0.5u
R2 VCC cy sub! rppd w=0.5u l=0.5u
Q5 t VBIAS e5 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R3 e5 VEE sub! rppd w=0.5u l=0.5u
Q6 VCC cy Y sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q7 VCC cyn YN sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q8 Y VBIAS e8 sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q9 YN VBIAS e9 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R4 e8 VEE sub! rppd w=0.5u l=1u
R5 e9 VEE sub! rppd w=0.5u l=1u
R6 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
