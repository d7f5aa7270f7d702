* Buffer static DC bench: two copies of the DUT, one per input state, each with its own
* supply ammeter; ideal EF-level inputs (high -0.85 V, low -1.15 V), no load; op point.
* Placeholders in braces are filled in by bench/run_schematic.py.
{header}
Vvee vee 0 -2.5
Vvcc vcc 0 0
Vvcch vcch 0 0
Vvccl vccl 0 0
Xbias vbias vcc vee vee {bias}
Vhi hi 0 -0.85
Vlo lo 0 -1.15
Xh hi lo yh ynh yhc ynhc vbias vcch vee vee {dut}
Xl lo hi yl ynl ylc ynlc vbias vccl vee vee {dut}
.control
op
wrdata {out} {vectors}
.endc
.end
