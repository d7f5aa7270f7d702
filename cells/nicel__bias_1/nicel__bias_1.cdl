* nicel__bias_1: VBIAS generator, resistor-fed diode-connected HBT with emitter degeneration
* Q1/R2 replicate a cell tail source (Nx=1, rppd 0.5u): I(tail) ~ I(R1) = (VCC - VBIAS)/R1.
.SUBCKT nicel__bias_1 VBIAS VCC VEE
R1 VCC r1 sub! rppd w=0.5u l=1.6u
R3 r1 VBIAS sub! rppd w=0.5u l=1.3u
Q1 VBIAS VBIAS e1 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R2 e1 VEE sub! rppd w=0.5u l=0.5u
R4 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
