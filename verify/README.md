# verify/ — DRC, LVS, abutment array, bias continuity

| what | run |
|---|---|
| DRC | `python3 -m verify.drc build/cells/*/*.gds [-j N] [--out build/drc]` → `DRC <cell>: 0 errors (12.3 s)`, exit 1 on any error |
| LVS | `python3 -m verify.lvs X.gds[:X.cdl] ... [-j N] [--out build/lvs]` (CDL default: beside the GDS) → `LVS <cell>: match (4.0 s)` / `MISMATCH: ...`, exit 1 on any mismatch |
| array | `klayout -zz -r klayout/abut_array.rb -rd cells=a.gds,b.gds -rd out=build/array/array.gds` (+ `array.json`) |
| bias | `klayout -zz -r klayout/bias_continuity.rb -rd gds=build/array/array.gds` → `BREAK row r x ..: <where>`, exit 1 on a break |
| tests | `python3 -m pytest tests/test_02_verify.py` (~60 s, 8 cores shared) |

API: `verify.drc.run_drc(gds, run_dir, topcell=None) -> DrcResult(errors, by_rule, report, seconds)`,
`verify.lvs.run_lvs(gds, cdl, run_dir, topcell) -> LvsResult(match, summary, seconds)`.
Both runs clear stale reports in their run dir first. The `klayout` Python module is not
importable in python3 3.11 here, so the array and bias scripts are Ruby (`klayout -zz`).

## Findings (measured on tests/cases/verify_cells.rb cells, KLayout 0.30.8)
- **DRC result** comes from the `*.lyrdb` (items per `<category>`); run_drc.py exits 1 on
  violations but a crash without a report would look the same, so no report = error.
- **LVS exit code is useless**: run_lvs.py exits 0 on a mismatch. Match = KLayout log says
  `Congratulations! Netlists match.` and not `Netlists don't match`, *and* the lvsdb
  cross-reference (`Z(` section) gives every circuit status `1`/`W` and has no `M(E ...)`
  message. A port mismatch (sub! as port) leaves the circuit status `1` with only an
  `M(E B('Port mismatch ...'))` — the deck's strict port mode (flag_missing_ports) fails it.
- **sub! must NOT be a subckt port.** It is an internal net (extracted as `$6`); `.SUBCKT
  vlvs_res A B VEE sub!` → mismatch ("Port mismatch '$6' vs. 'SUB!'"). Use `sub!` inside
  the subckt only, with the ptap1 device `R2 VEE sub! ptap1 A=0.6084p P=3.12u`.
- **Labels on Metal1.text 8/25 become top-level pins** (extracted `.SUBCKT vlvs_res VEE A B`).
  The same label on Metal1.pin 8/2 or TEXT 63/0 does not: net is unnamed → mismatch.
- Port-list leniency of the kit deck: schematic ports on device-less nets (VCC, VBIAS in
  the test cell) still match, and a schematic missing a port (VEE) still matches — ports on
  device-less nets are checked by the pin-label check (test_10). And the deck can say match
  on an empty layout netlist (IHP-Open-PDK #1197). So `run_lvs` also reads both netlists
  from the lvsdb (as the deck combined them), flattens them through their subcircuits and
  requires equal device counts per model and every port the reference top circuit keeps;
  an lvsdb whose layout lost its devices fails ("layout holds 0 npn13g2, the netlist 11").
  Port order in the .SUBCKT line does not matter.
- **Flipped rows matter**: a ptap1 at y 0.05 (clean alone) gives Act.b/pSD.b against the
  mirrored tap of the row sharing its VEE rail; at y 0 the two Activ merge and are clean.
  The array always has >= 3 rows so both VCC and VEE sharing are in it.

## Times (8-core machine, other jobs running)
DRC small cell 12.0 s alone (5 in parallel: 12-12.6 s each); DRC of a 3-cell array
(3 rows, 27 instances) 15.8 s. LVS small cell 4.0 s (3 in parallel 4.4 s wall).
abut_array.rb 2 s; bias_continuity.rb < 1 s. tests/test_02_verify.py 64 s.

## Array arrangement
Row i (first cell ci): `ci cj ci c(j+1) ... ci  M(ci) ci M(c(i+1)) ... ci` over j >= i.
Each cj between two ci covers ci|cj, cj|ci, ci|M(cj), M(cj)|ci; M(a)|M(b) is the mirror
of b|a, so every ordered pair meets in both orientations. Rows alternate R0 / MX (VCC
shared by rows 0-1, VEE by rows 1-2, ...). JSON: per row y0/y1, flipped, bias_y0/1, cells
(x0, x1, mirrored) and abutments (x, left, right, mirrored flags). Same-named sub-cells
from different GDS are kept apart (`RenameCell` on read, e.g. `ptap1`, `ptap1$1`).

## Symmetry deck and multi-unit devices
`python3 -m verify.symmetry X.gds[:X.cdl] [--placement plain]` (klayout/symmetry.drc). A
netlist device with `m=k` is drawn as k parallel units; the kit LVS combines them into one
device with m=k, and `shapes_of_terminal` then returns the first part only. The deck adds
every combined part (same device abstract, at `trans * ref.trans`), so the centroid check
sees all units, and the route check allows one track pitch per part. `--placement plain`
checks a cell built with `nicel build --placement plain`: its `match centroid` pairs are
held to the mirror checks instead (tests/test_13_matching.py runs both ways round).
