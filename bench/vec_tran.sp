* Slot-vector bench (every logic cell that is neither a buffer nor a latch: flip-flop, latch
* with reset, mux, clock gate, ...): the cell's facts `vectors`, one row per slot of {slot};
* each true input and its complement (driven opposite) from an ideal source at the start of
* its slot: E-level pins (facts level E) through two reference buffers in series (as the clock
* of bench/dlat_tran.sp), C-level pins 0 / -0.3 V through 400 ohm + 5 fF (a logic-stage
* collector). CL on the E-level output pair. The DUT has its own supply ammeter (Vvccd).
* Placeholders in braces are filled in by bench/run_schematic.py (bench_vec).
{header}
Vvee vee 0 -2.5
Vvcc vcc 0 0
Vvccd vccd 0 0
Xbias vbias vcc vee vee {bias}
{sources}
{dut_line}
Cy {y} 0 {cl}
Cyn {yn} 0 {cl}
.control
tran {tstep} {tstop} 0 {tmax}
wrdata {out} {vectors}
.endc
.end
