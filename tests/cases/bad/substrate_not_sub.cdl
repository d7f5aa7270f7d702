* an npn13G2 substrate terminal on a signal net (Nicel draws no wire to it: was a silent bad cell)
* match mirror: Q1 Q2
* match mirror: R1 R2
.SUBCKT substrate_not_sub A AN Y YN VBIAS VCC VEE
Q1 YN A T sub! npn13G2 Nx=1 le=0.9u we=0.07u
Q2 Y AN T sub! npn13G2 Nx=1 le=0.9u we=0.07u
R1 VCC YN sub! rppd w=0.5u l=2u
R2 VCC Y sub! rppd w=0.5u l=2u
Q3 T VBIAS E3 T npn13G2 Nx=1 le=0.9u we=0.07u
R3 E3 VEE sub! rppd w=0.5u l=1u
M1 G1 YN VEE sub! sg13_lv_nmos w=1u l=0.13u ng=1
R5 G1 VCC sub! rsil w=0.5u l=2u
R9 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
