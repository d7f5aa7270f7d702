* a centroid pair whose devices are one unit each: nothing to place about a common centroid
* match centroid: Q1 Q2
.SUBCKT centroid_odd_m A AN Y YN VBIAS VCC VEE
Q1 Y A t sub! npn13G2 Nx=1 le=0.9u we=0.07u m=1
Q2 YN AN t sub! npn13G2 Nx=1 le=0.9u we=0.07u m=1
Q3 t VBIAS e3 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC Y sub! rppd w=0.5u l=0.5u
R2 VCC YN sub! rppd w=0.5u l=0.5u
R3 e3 VEE sub! rppd w=0.5u l=0.5u
R4 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
