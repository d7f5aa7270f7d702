* nicel__bias_1: VBIAS generator: resistor-fed diode-connected HBT with emitter degeneration,
* the reference of every current source: 1 mA per emitter (Nx=1) with 150 ohm
* (rppd w=1.315u l=0.5u) per emitter; a cell source of Nx=k with R/k carries k mA.
* I(ref) = (VCC - VBIAS) / R1 ~ 1 mA; tracks the rppd corner, so tail x collector
* load (the swing) does not.
.SUBCKT nicel__bias_1 VBIAS VCC VEE
R1 VCC VBIAS sub! rppd w=0.5u l=2.6u
Q1 VBIAS VBIAS e1 sub! npn13G2 Nx=1 le=0.9u we=0.07u
R2 e1 VEE sub! rppd w=1.315u l=0.5u
R4 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
