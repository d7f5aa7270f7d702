# Nicel — ECL clocking cells for IHP SG13G2

What the library promises (every limit, corner, cell, view, target and fault in scope, each
with its reason) is the specification, [docs/spec.md](docs/spec.md); the project cites it as
"spec §N.M".

Nicel synthesises the layout of current-mode (SiGe HBT) clocking cells for the open
IHP SG13G2 kit from three inputs per cell: a hand-written CDL netlist
(`cells/<cell>/<cell>.cdl`, beside it the cell's facts `cells/<cell>/<cell>.yaml`), a rule table extracted from the kit's own DRC deck
(`rules/sg13g2.yaml`) and one row template (`template/ecl_row.yaml`, explained in
`docs/template.md`). KLayout Ruby macros place the kit's SG13_dev PCells and wire them;
the kit's DRC and LVS sign each cell off.

## Set-up on a fresh machine (Debian 13 `chip`)

    make          # builds the library: every cell to build/cells/<cell>/<cell>.gds
    make test     # runs every test (what CI runs: .ci/run)

Both first check every tool the build and the tests run (`make deps`, which runs `.ci/deps`):
klayout, ngspice, iverilog and vvp, openroad, sta, make, git, Python 3.11 with venv, a Python
>= 3.12 with venv for klayout-pex, the kit's Python with the klayout module (`$PYTHON_EXE`), the
kit under `$PDK_ROOT` (default /opt/pdk) and the OpenROAD flow's platform under `$FLOW_HOME`.
What is missing and packaged by Debian (klayout, ngspice, iverilog, make, git, python3.11-venv,
python3-venv) is installed with apt-get; anything else stops the run with one line naming it.
Then a Python 3.11 venv is made in `.venv` (requirements.txt) and every recipe runs its Python;
klayout-pex gets its own venv under `build/`. `JOBS=N` sets how many runs go at once (default:
the CPUs make may use). The kit's folder and files are named in one place, `nicel/kit.py`; a
missing kit or kit file stops every entry point with one line naming the missing path, before
anything is written. A limit in seconds is only ever a guard against a hang: it fails as "hung"
(`nicel/runs.py`), never as a verdict. CI (`.ci/run`) runs with an empty HOME.

## Pipeline

| stage | where | what | run |
|---|---|---|---|
| set-up | `.ci/deps`, `nicel/kit.py`, `nicel/runs.py`, `extract/kpex_python.sh` | every tool the build and tests run checked (Debian's packages installed where missing); the kit's folder and files named once (`$PDK_ROOT`, the kit `ihp-sg13g2`; `$NICEL_KIT` another folder name), checked by every entry point before it writes; how many runs at once (`$JOBS`, else the usable CPUs); ngspice with the kit's set-up on one thread; hang guards (`runs.Hung`) | `make deps` |
| spec | `docs/spec.yaml` -> `docs/spec.md`, `nicel/spec.py` | the specification: every limit, corner, cell and view in scope, target and fault, once, with its reason; every stage reads its limits from it (`spec.value(key)`), targets.yaml takes its targets from it | `python3 -m nicel spec [--check] [KEY ...]` |
| rules | `nicel/rules.py`, `rules/wanted.txt` -> `rules/sg13g2.yaml`; `nicel/devrules.py` -> `rules/devices.yaml` | every rule value the synthesiser uses, read from the kit deck; every device parameter the synthesiser accepts with its kit limits (min, max, grid, or the one value the PCell draws), read from the kit's PCell code and `sg13g2_tech.json` | `make rules/sg13g2.yaml rules/devices.yaml` |
| template | `template/ecl_row.yaml`, `docs/template.md` | site, rails, bias line, channel tracks, pin windows, edges (supply, levels and swing: the specification) | |
| cells | `nicel/cells.py`, `cells/<cell>/` | one folder per cell is the whole description of it: the CDL and the cell facts `<cell>.yaml` (class, output stage, drive, every pin's direction, level C/E/supply/bias, role, complement and fan-out limit, truth table, test vectors, timing arcs and checks with their kind, Liberty characterisation slots, kit comparison cell); every stage finds the cells by folder (`cells/*/`, or the directories in `$NICEL_CELLS`) and asks their facts (`all_cells()`, `facts(cell)`, `logic()`, `of_class()`, `bias()`, `reference()`, `stage_pairs()`); no stage names a cell | `python3 -m nicel cells [--logic] [--class C] [--facts CELL] [--check]` |
| netlist | `nicel/cdl.py`, `cells/*/*.cdl` | hand-written CDL; `* match mirror: A B` / `* match centroid: A B` mark matched devices; `* place mirror: A B` places two devices as a mirror pair without a matching claim (substrate ties, which the kit LVS does not compare); `m=k` draws k parallel units | |
| place | `nicel/synth.py` (units, pair order), `klayout/nicel/devices.rb`, `place.rb` | PCells + pin escapes; one row, matched pairs mirror-symmetric about the cell axis; centroid pairs B A \| A B (`--placement plain`: A A \| B B) | `python3 -m nicel build X.cdl [--placement plain]` |
| wire | `klayout/nicel/wire.rb` | rails, bias line, Metal2 stubs, Metal3 trunks (matched nets on adjacent tracks) | |
| driver | `nicel/synth.py` | checks input (file:line errors; every device parameter against `rules/devices.yaml` before drawing: out of range, off grid or ignored by the PCell is an error), runs `klayout/build_cell.rb`, writes atomically | `make cells` |
| array | `nicel/array.py`, `klayout/build_array.rb`, `arrays/<array>/` | library cells abutted in one row from a hand-written array netlist (X instances of library cells, left to right), every other net wired over the cells: a Via3 on each pin window, a Metal4 stub, one Metal5 line per net; rails and bias line join by abutment; the kit LVS compares the hierarchical hand netlist (one substrate net under all cells) | `python3 -m nicel array arrays/nicel_div2_ef/nicel_div2_ef.cdl`, `make arrays` |
| verify | `verify/drc.py`, `verify/lvs.py`, `verify/abutment.py`, `klayout/abut_array.rb`, `klayout/apart.rb`, `klayout/bias_continuity.rb`, `klayout/symmetry.drc`, `klayout/kit_xor.rb` | kit DRC/LVS; many cells each alone in one DRC run (side by side, twice LU.b apart; per cell only to name a failing one); abutment array of every ordered pair both ways, split into test chips under the kit's npn13G2 emitter count per chip (npn13G2.bR); bias continuity, symmetry deck, no-kit-cell XOR | `python3 -m verify.drc|lvs|symmetry X.gds` |
| schematic | `bench/run_schematic.py` -> `reports/schematic.md` | sizing benches: swing, tail, delay, Vce limit at typ/slow/fast (`CORNERS` there: the one definition of the corners, read by every stage) | `python3 bench/run_schematic.py` |
| extract | `extract/` (kpex 2.5D, own venv) | post-layout netlists in build/extract | `make extract` |
| post-layout | `postlayout/` -> `reports/postlayout.md`, `ef_vs_fccs.md`, `compat.md`, `mc.md`, `matching.md` | logic vs Verilog and measurements at typ/slow/fast, EF vs FCCS, Monte Carlo (latch offsets; the resolve threshold of every cell that stores a state); plain vs common-centroid study latches (`postlayout/matching/`) under a stated gradient | `make postlayout ef-vs-fccs compat mc` |
| divider | `postlayout/divider.py` -> `reports/divider.md`, `build/divider/*.svg` | the divide-by-two arrays after extraction, driven by the extracted library clock buffer from a sine, loaded by a library buffer: highest and lowest input frequency at typ/slow/fast, self-oscillation, power, swing vs frequency | `make divider` |
| views | `nicel/views.py`, `klayout/lef.rb` -> `cells/*/*.lef`, `lib/nicel_site.lef`; `cells/*/*.v` | LEF from the GDS (pin directions from the facts); behavioural Verilog, hand-written, found by folder (its ports checked against the facts in test_10) | `make views` |
| levels | `nicel/levels.py` | block netlist (structural Verilog or OpenROAD's CDL) against the pin levels in the cells' facts: one level per net, every input driven, fan-out within the level's max_fanout (spec §6), one driver | `python3 -m nicel levels block/nicel_block.v` |
| readers | `nicel/readers.py`, `klayout/read_lef.rb` | the views read by readers we did not write: every Liberty by liberty-parser (PyPI) with table shapes checked, every LEF by KLayout's LEF reader (OpenROAD's in test_10) | `python3 -m nicel readers` |
| characterise | `views/liberty.py` -> `lib/nicel_typ_2p50V_27C.lib`, `lib/nicel_slow_2p50V_85C.lib`, `lib/nicel_fast_2p50V_m40C.lib`; `views/libcheck.py` | NLDM Liberty from the extracted netlists, in full, each file stating the hashes of the netlists and characteriser inputs it came from; re-simulation check; regeneration check (hashes against fresh extractions + a seeded re-simulated sample) | `make liberty`, `make resim`, `make liberty-check` |
| datasheets | `views/datasheet.py` -> `cells/*/<cell>.md`, `docs/index.md` | one page per cell, library index, CMOS comparison | `make datasheets` |
| block | `block/` (OpenROAD flow, merge, DRC/LVS, STA, rail EM) | `block/nicel_block.v`, a hand-written clock-generation block of 41 logic cells using every logic cell (input clock buffer, divide-by-2/4/8 flip-flop chain, two clock muxes, nine clock gates, 15 output buffers in both drives and stages), placed and routed by OpenROAD in 8 rows (`block/run.py` hands the flow the logic, tap, bias and filler cells from their facts), kit DRC and LVS of the merged GDS, STA with the divided clocks as generated clocks at every corner; rail, strap and via EM from the Liberty static currents | `make block` |
| targets | `targets.yaml`, `nicel/targets.py` | every figure the specification states: target (its value the specification's, `spec:KEY`), source file, named extractor; the value is read at run time; missing source = not measured = not met; one row per cell (every view at every corner) and per fault of the specification, "not built" until it is; printed at the end of every CI run (`build/ci_time.txt` holds the run's time and cores); `make resim-report` writes the re-simulation figures | `make targets` |
| release | `nicel/release.py`, `VERSION` | refuses, naming the rows, while a figure is not met; else `make`, `make test`, then `build/release/nicel-<version>.tar.gz` (LEF, Verilog, datasheets, CDL, Liberty, rule table, README with supply and pin levels) | `make release` |

Tests are numbered bottom-up, one file per stage: `tests/test_00_setup.py` (the tool check finds every tool here, names the one missing tool, kit or flow, asks Debian's packages for the packaged ones; a missing kit or the kit name `nokit` stops every entry point with one line and nothing written; the venv is Python 3.11 and every recipe runs it; pools sized by `$JOBS`, ngspice on one thread, seeded draws, hang guards that fail as "hung"), `tests/test_00_spec.py` (docs/spec.md
written from docs/spec.yaml, malformed specifications named by section, no file citing the
issue tracker, every library cell one of the specification, the stages' limits the
specification's), `tests/test_01_rules.py`,
`02_verify` (the checkers on small drawn cases), `03_synth` (bad input, arrangement,
symmetry of placement), `04_cells` (every cell: DRC alone, LVS; damaged copies, among them one device's size just past and just inside the LVS parameter tolerance, and two ports swapped on a cell's .SUBCKT line, caught in a parent that instantiates it by position), `05_array`
(abutment array chips: DRC, every pair covered, emitter count per chip, bias continuity, cut bias line), `06_symmetry` (symmetry deck),
`07_extract`, `08_schematic` (benches and the circuit faults, each written from the library CDL at test time; the pairs the level plan forbids fail), `09_postlayout`,
`10_views` (LEF regeneration, OpenROAD read, LEF-vs-GDS pins, kit XOR), `11_block` (the clocking block: >= 40 logic cells and every library cell, router violations 0, DRC 0, LVS match, level check, bias rule and continuity, EM, STA per corner; a removed wire and a cut bias line, made by the test from the run's output, caught),
`12_liberty` (Liberty regeneration check: netlist, input and content hashes, seeded re-simulated sample; OpenSTA read of typ/slow/fast; re-simulation; datasheets), `13_matching`
(plain and common-centroid builds of one netlist: DRC, LVS, symmetry deck both ways, gradient),
`14_mutation` (seeded damaged copies of every cell's netlist: each a file:line error or a cell clean in kit DRC and LVS),
`15_targets` (the figures list on the real and damaged reports, every target taken from the specification, one "not built" row per cell and fault of the specification not there yet, no skipped test, release refusal and archive),
`19_compat` (the compatibility bench on extracted cells: every allowed level pair in both output stages at typ/slow/fast, a latch into a latch; a damaged chain with an E output on a latch D caught; a hung simulation stops the bench, never a verdict),
`20_divider` (the divide-by-two arrays: DRC, LVS against the hand netlist, kpex, dividing at the stated low and high frequency at typ and slow; a divider with non-inverted feedback caught; bad array netlists named by file and line),
`18_levels` (the level check on the block and on damaged copies: a latch D on an E-level output, an open input, an undriven net, five loads on a fan-out-4 output, two drivers, unknown cell and pin),
`16_readers` (Liberty and LEF through independent readers; an unbalanced brace, a table of the wrong size, a foreign layer, a broken MACRO end and a shrunk SIZE caught),
`17_new_cell` (a copy of a library buffer's folder under another name in a temporary cells directory: built, DRC 0, LVS match, extracted, post-layout logic vs its Verilog, LEF, a 2 x 2 Liberty at typ read by liberty-parser and OpenSTA, datasheet; folders that are not a whole description refused),
`21_constraints` (the block's SDC, the derates, the Liberty limits of every pin and the corner -> Liberty -> RC pairs STA used, against the specification; a damaged copy of each kind just past its value fails alone).
No test skips: a test that cannot run fails, and a figure not met is a row of `make targets`.
Every check has a damaged copy that it must catch. A damaged copy is made by the test that needs
it (an edit of a copy of a real file, at test time), never by a switch in the product. Inputs
the project writes are in `tests/cases/`. A run ends with the time per stage.

## Adding a cell

A new cell is one new folder `cells/<cell>/` and nothing else: the hand-written CDL
`<cell>.cdl` (subckt `<cell>`), the cell facts `<cell>.yaml` and, for a logic cell, the
behavioural Verilog `<cell>.v`. Copy the facts file of the closest cell (the keys are listed in
`nicel/cells.py`): `class` (buffer, latch, flip-flop, mux, clock gate, bias, tap, fill),
`output_stage` (ef, fccs, none), `drive`, `function`, and `pins` in CDL port order, each with
`direction`, `level` (C = collector level, E = one Vbe lower, supply, bias), `role` and its
`complement` / `complement_of`; a logic cell adds the outputs' Liberty `function` (an
output's fan-out and load limits come from its level, spec §6, never from the facts), `kit_cell` (the CMOS cell the datasheet compares with), `truth_table`,
`vectors` (the post-layout logic check and the Verilog testbench), `timing` (arcs from -> to
with their kind and sense or edge, one of them the `headline` delay; checks such as setup and
hold with pin, clock and edge), `characterise` (Liberty slots and the arcs measured in them)
and, if it stores a state, `state` (the Liberty latch group). `python3 -m nicel cells --check`
reads every facts file and names what is missing; then `make`, `make views extract liberty
datasheets` and `make test` take the cell up (build, DRC/LVS, symmetry, abutment array,
extraction, benches, LEF, Liberty, datasheet). Every logic class (buffer, latch, latch with reset, flip-flop, mux, clock gate) has its benches: the schematic and post-layout benches run the facts' vectors against the Verilog model, the toggle and Monte Carlo benches take the held inputs (`held_inputs`) and the stored input from the facts, the Liberty writer the arcs, checks and state. For a trial
outside the library, put the folder in another directory and name both in
`NICEL_CELLS=cells:/my/cells` (what `tests/test_17_new_cell.py` does).

## Cells

| cell | function |
|---|---|
| nicel__buf_ef_1, nicel__buf_ef_2 | ECL buffer / clock buffer, drive 1 (1 mA tail) and 2 (2 mA): Y/YN (E level, emitter followers), YC/YCN (C level) |
| nicel__buf_fccs_1, nicel__buf_fccs_2 | same, RC-FCCS-APD push-pull Y/YN |
| nicel__dlat_ef_1, nicel__dlat_ef_2 | series-gated D latch, transparent for CK high: D/DN (C level), CK/CKN (E), Q/QN (E, emitter followers), QC/QCN (C, latch into latch) |
| nicel__dlat_fccs_1, nicel__dlat_fccs_2 | same, RC-FCCS-APD push-pull Q/QN |
| nicel__dlatr_ef_1, nicel__dlatr_fccs_1 | D latch with reset, transparent for CK high; R/RN (E level) forces Q low in either phase (a reset detector steals the latch tail); Q/QN (E), QC/QCN (C) |
| nicel__dff_ef_1, nicel__dff_fccs_1 | master-slave D flip-flop, rising-edge triggered (two series-gated latches): D/DN (C), CK/CKN (E), Q/QN (E), QC/QCN (C, the slave collectors) |
| nicel__mux2_ef_1, nicel__mux2_fccs_1 | 2:1 clock mux, series-gated: A0/A0N, A1/A1N (C level, upper pairs), S/SN (E level, the lower pair); Y = S ? A1 : A0 on Y/YN (E) and YC/YCN (C) |
| nicel__cgate_ef_1, nicel__cgate_fccs_1 | glitch-free clock gate: an enable latch (transparent while CK is low) and a series-gated AND: Y = CK AND EN; EN/ENN (C), CK/CKN (E), Y/YN (E), YC/YCN (C) |
| nicel__bias_1 | generates VBIAS (1 mA per emitter reference) for the current sources on the bias line; one per 16 mA of tail current, i.e. 8 drive-2 or 16 drive-1 cells (spec §12.4) |
| nicel__tap_1 | substrate (ptap1, VEE) and n-well (ntap1, VCC) taps |
| nicel__fill_1 | one-site filler carrying the rails and the bias line |

The specification (spec §5.1) also names drive 2 of the reset latch, flip-flop, clock mux and
clock gate in both output stages (designed at schematic level in reports/design.md): not built
yet; each is a row of `make targets` until its folder holds every view at every corner.

Every cell with devices carries its own ptap1, so no cell depends on a neighbouring tap.
The filler has no devices: KLayout extracts no circuit from it, so it is checked by DRC
(alone and in the abutment array), not by LVS.

## Known limits

- The reset latch's reset is slow at -40 C with an ideal clock at the full E-level high (-0.85 V):
  Q crosses about 350 ps after R at 5 fF (the reset detector's 0.15 mA tail charges node h through
  2.3 kOhm with the Nx=4 follower and stealer on it); the Liberty bench measures R -> Q over an
  idle slot after R rises. The reset detector needs more current.
- The reset latch's CK -> Q depends on how long CK was low: about +0.17 ps per doubling of
  the hold time, and the first CK edge out of the power-up state in reset is 1.6 ps (7 %)
  slower than the Liberty table (a data-pair emitter node floats while CK is low; the reset
  detector lifts it). The reset latch's tail node carries 29 fF of wiring (the plain latch's
  13 fF), so a real buffer's edge costs it 1.5 ps more than the ideal ramp of the table: the
  re-simulation check reads -7 % (limit 10 %). R rising together with CK glitches Q for about
  100 ps before the reset wins.
- The divide-by-two after extraction reaches 27.8 GHz typ / 28.2 slow (EF, stated swing in every
  half-period; 45 / 36 GHz with half the swing) and 17 GHz with FCCS latches (reports/divider.md),
  far from the 110 / 85 GHz target: the one-row latches' wiring (spec §9.4) and the E-level output
  stage at speed limit it.

- A latch drives another latch's D only from its collector-level QC/QCN (D is at collector
  level); its E-level Q/QN drive clocks and buffers (the level check refuses anything else).
- The FCCS buffers are slower than the EF ones at light loads (their output node carries the
  pull-down devices): in the compatibility chain at a 4 GHz clock their settled swing is
  243 mV (reports/compat.md, 'At 4 GHz'; targets row compat_settled_4ghz); the chain is checked
  at 2 GHz, where every pair of both stages settles. The FCCS slope target (0.6x the EF's at
  equal power) is not met: reports/ef_vs_fccs.md.
- Latch input offset: sigma 6-7 mV (drive 1) and 8.5-9 mV (drive 2) after extraction
  (reports/mc.md). What a capture resolves is more than the DC offset (the hold pair, the clock
  pair, a flip-flop's slave): reports/mc.md measures each storing cell's resolve threshold per
  Monte Carlo sample (bisection, 100 samples, the CI samples among them), and each cell states
  the overdrive above every threshold and 3.5 sigma of them (its facts: 30-40 mV; 65 mV for
  nicel__dlat_ef_2, one sample of which needs 61 mV), so the library target of 20 mV is in the
  list of figures not yet met.
- The fast Liberty corner is not the fastest at every table point of the FCCS cells (their nmos
  current source is weaker at -40 C); the block STA times hold at every corner.
- Common-centroid placement needs pairs of even m (units mirrored onto each other, one row);
  the library latches use single-device pairs, mirror-placed. The comparison is made on
  study latches with two-unit pairs (`reports/matching.md`).
- Extraction is capacitance only (kpex RC stops on the npn emitter window layer); the
  wire-resistance bound is in `extract/README.md`.

## Tools and versions

| tool | version | used for |
|---|---|---|
| KLayout | 0.30.8 | PCell placement and wiring (Ruby), kit DRC/LVS decks |
| IHP SG13G2 kit | 0.3.0 at `$PDK_ROOT/ihp-sg13g2` | PCells (SG13_dev), DRC/LVS decks, ngspice models |
| /opt/eda/bin/python | kit-provided | runs the kit's run_drc.py / run_lvs.py |
| ngspice | 45 | schematic and post-layout benches (run single-threaded: OMP_NUM_THREADS=1) |
| klayout-pex | 0.6.12 (PyPI, own Python 3.12 venv in build/kpex-venv, made on first use) | 2.5D capacitance extraction |
| OpenROAD / OpenSTA | 26Q2 / 3.1.0 | block flow, timing |
| Icarus Verilog | 13.0 | Verilog models vs post-layout logic |
| Python | 3.11 | driver, tests; PyYAML 6.0.3, pytest 8.3.4 from PyPI into `.venv` |
| GNU make | 4.4 | |

All packages named here are served by PyPI; nothing was substituted.
