# Post-layout stage

ngspice 45 on the kpex netlists of `make extract` (build/extract/<cell>/<cell>.pex.sp, C only),
with VBIAS from the extracted nicel__bias_1 in every deck. Shared parts (corners, model
sections, stated swing and tolerances, crossing/sampling helpers, .spiceinit) are imported
from `bench/run_schematic.py`; nothing of its deck writing is copied. Python stdlib only.

    make postlayout    # reports/postlayout.md   (~45 s on 8 idle cores)
    make ef-vs-fccs    # reports/ef_vs_fccs.md   (~70 s; plot build/postlayout/ef_vs_fccs_delay.svg)
    make mc            # reports/mc.md           (~2 min, 500 samples x 2 latches x 2 statistics)
    pytest tests/test_09_postlayout.py           # ~40 s incl. building and extracting 5 cells

(`postlayout/postlayout.mk`, included by the main Makefile; each target runs `make extract`
first if a netlist is missing.)

| file | what |
|---|---|
| `pl.py` | netlist handling (ammeter in the tail source's collector, EF current scaling), slot-vector decks, the Icarus testbench generated from the same vectors, the sequence diff, toggle-rate bisection, DC tests of bias/tap/fill, the two reports |
| `mc.py` | Monte Carlo: DC offset/swing sweep per sample, the resolve transient at an overdrive and its threshold by bisection (every cell that stores a state), the kit resistor-mismatch check, the model-file scan for position terms |
| `postlayout.mk` | make targets above |

Notes:
- Logic: each cell's vectors (buffer A = 0110010; latch (CK,D) = transparent 1,0,1, capture 1
  with D toggling in hold, CK rise with D=0, capture 0 with D toggling, CK rise with D=1) run
  on the extracted netlist; sign of Q-QN 20 ps before each 0.5 ns slot ends (|Q-QN| > 0.1 V,
  else x) is diffed against the Verilog model in Icarus (`iverilog -g2012`). Complementary
  inputs are assigned in one statement (`{CK, CKN} = 2'b01`): two separate assignments give
  the models a non-complementary instant, which they (rightly) turn into X.
- ngspice is run single-threaded (`OMP_NUM_THREADS=1`, as the schematic bench): with
  OpenMP threads on a shared machine the same report took 16 min instead of 45 s.
- MC: `reset` and `set rndseed` in .spiceinit do not redraw / seed the kit's agauss/gauss
  parameters; `setseed <n>` followed by `mc_source` in the loop does, reproducibly.
  The kit's resistors_mod_mismatch.lib draws its sigma counts as gauss(1, 1, 1) (mean one
  sigma); a corrected copy (agauss(0, 1, 1)) is written to build/postlayout/models and used.
