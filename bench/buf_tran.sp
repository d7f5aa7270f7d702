* Buffer bench: ideal EF-level source -> buf_ef -> buf_ef (driver) -> DUT -> CL on Y and YN.
* Placeholders in braces are filled in by bench/run_schematic.py.
{header}
Vvee vee 0 -2.5
Vvcc vcc 0 0
Vvccd vccd 0 0
Xbias vbias vcc vee vee {bias}
Va a0 0 pulse(-0.85 -1.15 0.5n 15p 15p 0.985n 2n)
Van an0 0 pulse(-1.15 -0.85 0.5n 15p 15p 0.985n 2n)
X1 a0 an0 a1 an1 a1c a1cn vbias vcc vee vee {ref}
X2 a1 an1 a2 an2 a2c a2cn vbias vcc vee vee {ref}
Xdut a2 an2 y yn yc ycn vbias vccd vee vee {dut}
Cy y 0 {cl}
Cyn yn 0 {cl}
.control
tran 1p 4.5n 0 {tmax}
wrdata {out} {vectors}
.endc
.end
