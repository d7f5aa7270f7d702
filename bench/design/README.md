# bench/design: the schematic-level design study of the library cells

A study bench, kept apart from the pipeline (nothing here is read by `make`; the tests borrow only
the deck writer of `benches.py` and the runner of `lib.py`, for the forbidden level pairs that
`tests/test_08_schematic.py::test_forbidden_level_pairs_fail` plants in its own decks).
It proposes hand-written CDL netlists for the pin-level plan, the two drives and the FCCS
output stage, and measures them with ngspice 45 and the kit models at the corners of
`bench/run_schematic.py` (`CORNERS`, imported, never retyped).

    python3 bench/design/run.py [-j 4]     # every bench -> reports/design.md; exit 1 if a check fails
    python3 bench/design/gen.py            # rewrite cells/<cell>/<cell>.cdl from the drive tables
    python3 bench/design/ft.py             # npn13G2 fT vs Ic, typ/slow/fast, Vce 0.5/1 V
    python3 bench/design/sweep_fccs.py 2   # FCCS sizing sweep (drive 2), a study aid

| file | what |
|---|---|
| `cells/<cell>/<cell>.cdl` | the proposed netlists: nicel__buf_{ef,fccs}_{1,2}, nicel__dlat_{ef,fccs}_{1,2}, nicel__bias_1, and the phase-2 cells nicel__{dlatr,dff,mux2,cgate}_{ef,fccs}_{1,2}; read by `nicel/cdl.py` |
| `gen.py` | writes the CDLs from one table of drives (`DRIVES`) and FCCS sizes (`FCCS`), so every cell of a drive has the same currents |
| `lib.py` | deck writer and ngspice runner (single-threaded; an aborted transient is an error, not a silent op point), CDL -> ngspice through `run_schematic.parse_cdl/to_ngspice` |
| `benches.py` | the benches: buffer, latch, divide-by-two (with and without 5 fF / 3 fF per node), compatibility chain of every allowed level pair, bias fan-out, buffer toggle, output-stage probe, phase-2 function checks |
| `report.py` | reports/design.md from the results; every figure is read from a result |
| `ft.py`, `sweep_fccs.py` | fT curve; FCCS sizing sweep and the equal-power EF comparison |

Checks that fail the run (they are meant to become CI checks): swing band (300 mV, +-10 % typ,
+-25 % slow/fast) at every output, Vce < 1.5 V on every HBT of every deck over the whole run,
latch/flip-flop/mux/clock-gate logic against a model, the clock gate's glitch check, the divider
dividing at 20 GHz and its maximum found, every allowed level pair passing logic and swing, the
bias rule N >= 8. The pairs the level plan forbids (spec §3.1) are planted by the test above, not
here: a design bench plants no fault. Figures with a target that is not met (FCCS slope
ratio) are listed at the end of the report, not hidden.

Decks and raw data go to build/design/ (never committed).
