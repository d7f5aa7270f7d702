* Bias cell DC test: one bias cell feeding N buffers (N = {n}), op point.
{header}
Vvee vee 0 -2.5
Vvcc vcc 0 0
Xbias vbias vcc vee vee {bias}
Vbl vbias vbl 0
{loads}
.control
op
wrdata {out} {vectors}
.endc
.end
