* nicel__tap_1: substrate tap (ptap1, VEE to sub!) and n-well tap (ntap1, VCC to its well)
* ntap1 terminal order as extracted by the kit LVS deck: TIE WELL (R-class, params A P).
.SUBCKT nicel__tap_1 VBIAS VCC VEE
R1 VEE sub! ptap1 A=0.6084p P=3.12u
R2 VCC well ntap1 A=0.6084p P=3.12u
.ENDS
