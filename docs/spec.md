# Nicel specification

What the Nicel library promises: every limit, corner, cell, drive, view, performance target
and fault in scope, each stated once with its reason. Everything else in the project cites a
section of this document ("spec §4.1"). A figure not yet met, and every cell, view, corner or
fault stated here but not yet built, is one row of the list `make targets` prints; no
release is made while it holds a row.

This page is written from `docs/spec.yaml` by `python3 -m nicel spec`; edit that file, never
this one. Reference documents are cited by title and section; their figures come from other
processes and are context only.

## Contents

- 1. Scope and terms
  - 1.1. Product
  - 1.2. Reference documents
  - 1.3. Terms
- 2. Supply and headroom
  - 2.1. Supply
  - 2.2. Vce limit
  - 2.3. Currents
- 3. Pin levels and swing
  - 3.1. Level windows
  - 3.2. Swing
- 4. Corners
  - 4.1. Process, temperature, supply, Liberty and RC of each corner
- 5. Cells and views in scope
  - 5.1. Logic cells
  - 5.2. Support cells
  - 5.3. Views
  - 5.4. Divider arrays
- 6. Limits written to Liberty and to the level check
- 7. Timing definitions
  - 7.1. Delay
  - 7.2. Slew and characterisation grid
  - 7.3. Setup, hold, recovery and removal
  - 7.4. Toggle rate
- 8. Speed targets
  - 8.1. Latch toggle rate
  - 8.2. Divide-by-two
- 9. Other targets
  - 9.1. Function after extraction
  - 9.2. Output stages
  - 9.3. Matching
  - 9.4. Layout
  - 9.5. Library contents
- 10. Faults that must be caught
- 11. Sign-off
  - 11.1. DRC
  - 11.2. LVS
  - 11.3. Symmetry
- 12. The clocking block
  - 12.1. Clocks
  - 12.2. Derates
  - 12.3. Inputs and outputs
  - 12.4. Bias, rails and electromigration
- 13. CI budget

## 1. Scope and terms

### 1.1. Product

Current-mode (SiGe HBT, ECL/CML) clocking cells for the IHP SG13G2 kit: layout synthesised
from a hand-written CDL netlist, the rule table read from the kit's DRC deck and one row
template; views for OpenROAD and OpenSTA. Users: link and radar designers who clock
blocks at tens of GHz.

| key | value | why |
|---|---|---|
| `kit` | ihp-sg13g2 | the only process used; PDK_ROOT/ihp-sg13g2 (nicel/kit.py) |

### 1.2. Reference documents

The output stages and the delay definition follow "An ECL Gate with Improved Speed and Low
Power in BiCMOS Process" (the RC-FCCS-APD push-pull output stage: section 3; the delay
definition and the 0.3 pF comparison load: section 4). The emitter-follower gate and its
levels follow "Emitter-Coupled Logic: Standard ECL Logic Gates".

### 1.3. Terms

C level: a logic collector (high at VCC, low one swing below). E level: one Vbe lower, the
output of an emitter follower or push-pull stage. Drive: the tail current of the cell's
switching pairs in mA (drive 1 = 1 mA). Swing: |Q - QN| of a static output pair.
Output stage: ef (emitter followers) or fccs (RC-FCCS-APD push-pull).

## 2. Supply and headroom

### 2.1. Supply

One negative supply: VCC = 0 V, VEE = -2.5 V. At 2.5 V the series-gated latch keeps
every HBT under the Vce limit when its upper pair is driven at C level and its lower pair
one Vbe down; a classic three-level gate at -3.3 V puts 1.6-2.2 V on an HBT.

| key | value | why |
|---|---|---|
| `vcc` | 0 V | ground-referenced ECL: the logic collectors hang from VCC |
| `vee` | -2.5 V | the tallest stack (series-gated latch) under the Vce limit |

### 2.2. Vce limit

| key | value | why |
|---|---|---|
| `vce_max` | 1.5 V | below the npn13G2 BVceo (about 1.6 V, the model's vce_max); held by every HBT of every schematic deck in every state, over the whole transient, at every corner (the schematic and compatibility benches) |

### 2.3. Currents

| key | value | why |
|---|---|---|
| `tail_per_drive` | 1 mA | a drive-N cell's switching pairs carry N x this tail; 1 mA per npn13G2 Nx=1 emitter is the bias cell's reference density |
| `tail_fastest_band` | 1.5 to 2.9 mA | the library's highest drive sits near the npn13G2 fT peak: about 2 mA per Nx=1, fT peaks at 2.2-2.7 mA and collapses above about 2.9 mA |
| `static_current_tolerance` | 20 % | a cell's DC supply current in every input state within its stated static current (cell facts) +- this |

## 3. Pin levels and swing

### 3.1. Level windows

A net joins pins of one level only (C output -> C input, E output -> E input; the level
check `python3 -m nicel levels` refuses anything else). A driven net's settled high and
low must lie inside the window of its level at every corner (the compatibility bench).

`level_window`: C high is VCC less the leakage, C low one swing below; E one Vbe (0.85-0.9 V) lower; each window spans the three corners' measured levels with margin.

| level | high min (V) | high max (V) | low min (V) | low max (V) |
|---|---|---|---|---|
| C | -0.15 | 0.05 | -0.5 | -0.15 |
| E | -1.05 | -0.75 | -1.4 | -1 |

### 3.2. Swing

| key | value | why |
|---|---|---|
| `swing` | 300 mV | single-ended |Q - QN| of every logic output in either static state (tail current x collector resistor): large enough for a 3.5-sigma overdrive over the latch offset, small enough to keep the HBTs out of saturation |
| `swing_band` | typ 270 to 330; slow 225 to 375; fast 225 to 375 mV | 300 mV +-10 % at typ, +-25 % at slow and fast; every output, schematic and after extraction, at FO4 and 0.3 pF |

## 4. Corners

Every bench, every Liberty file and the block's STA use these three corners and no others.
The kit ships one interconnect corner (its typical RC: the tech LEF's layer RC and
libs.tech/parasitics/itf/sg13g2_typ.itf), so every process corner pairs with it; a
worst-case wiring corner is not in scope until the kit has one.

### 4.1. Process, temperature, supply, Liberty and RC of each corner

`corners`: the kit's model sections (cornerHBT.lib, cornerRES.lib, cornerMOSlv.lib); slow at the hot end of the industrial range, fast at the cold end; the supply is regulated, so every corner runs at 2.5 V.

| corner | hbt | res | mos | temperature | supply | liberty | rc |
|---|---|---|---|---|---|---|---|
| typ | hbt_typ | res_typ | mos_tt | 27 | 2.5 | nicel_typ_2p50V_27C.lib | kit tech LEF Metal3 RC |
| slow | hbt_wcs | res_wcs | mos_ss | 85 | 2.5 | nicel_slow_2p50V_85C.lib | kit tech LEF Metal3 RC |
| fast | hbt_bcs | res_bcs | mos_ff | -40 | 2.5 | nicel_fast_2p50V_m40C.lib | kit tech LEF Metal3 RC |

## 5. Cells and views in scope

### 5.1. Logic cells

Six functions, each with both output stages and two drives: cell name
nicel__<function>_<stage>_<drive>. The pins, levels and arcs of each are in its facts
(cells/<cell>/<cell>.yaml).

| key | value | why |
|---|---|---|
| `output_stages` | ef, fccs | ef: fastest at light load; fccs: RC-FCCS-APD push-pull, for heavy loads at lower static current |
| `drives` | 1, 2 | 1 mA and 2 mA tails (spec §2.3): a light and a fast member of every function |

`functions`: the clocking functions a divider, a clock tree and its gating need.

| function | class | what |
|---|---|---|
| buf | buffer | ECL buffer / clock buffer: Y/YN (E), YC/YCN (C) |
| dlat | latch | series-gated D latch, transparent for CK high |
| dlatr | latch with reset | D latch with reset R (forces Q low) |
| dff | flip-flop | master-slave D flip-flop, rising edge |
| mux2 | mux | 2:1 clock mux, Y = S ? A1 : A0 |
| cgate | clock gate | glitch-free clock gate, Y = CK AND EN |

The logic cells in scope, by name:

| function | ef drive 1 | ef drive 2 | fccs drive 1 | fccs drive 2 |
|---|---|---|---|---|
| buf | nicel__buf_ef_1 | nicel__buf_ef_2 | nicel__buf_fccs_1 | nicel__buf_fccs_2 |
| dlat | nicel__dlat_ef_1 | nicel__dlat_ef_2 | nicel__dlat_fccs_1 | nicel__dlat_fccs_2 |
| dlatr | nicel__dlatr_ef_1 | nicel__dlatr_ef_2 | nicel__dlatr_fccs_1 | nicel__dlatr_fccs_2 |
| dff | nicel__dff_ef_1 | nicel__dff_ef_2 | nicel__dff_fccs_1 | nicel__dff_fccs_2 |
| mux2 | nicel__mux2_ef_1 | nicel__mux2_ef_2 | nicel__mux2_fccs_1 | nicel__mux2_fccs_2 |
| cgate | nicel__cgate_ef_1 | nicel__cgate_ef_2 | nicel__cgate_fccs_1 | nicel__cgate_fccs_2 |

### 5.2. Support cells

`support_cells`: what a placed row of logic cells needs besides the logic.

| cell | class | what |
|---|---|---|
| nicel__bias_1 | bias | VBIAS reference for the current sources on the bias line |
| nicel__tap_1 | tap | substrate (ptap1, VEE) and n-well (ntap1, VCC) taps |
| nicel__fill_1 | fill | one-site filler carrying the rails and the bias line |

### 5.3. Views

`views`: what OpenROAD, OpenSTA, a Verilog simulator, LVS of a block and a reader need; GDS is built, never committed.

| view | file | cells |
|---|---|---|
| CDL | cells/<cell>/<cell>.cdl | every |
| facts | cells/<cell>/<cell>.yaml | every |
| LEF | cells/<cell>/<cell>.lef | every |
| Verilog | cells/<cell>/<cell>.v | every |
| datasheet | cells/<cell>/<cell>.md | every |
| Liberty | lib/<liberty of each corner> | every |

### 5.4. Divider arrays

| key | value | why |
|---|---|---|
| `dividers` | nicel_div2_ef, nicel_div2_fccs | a divide-by-two of two abutted drive-2 latches of each output stage, checked at speed after extraction (spec §8.2) |

## 6. Limits written to Liberty and to the level check

| key | value | why |
|---|---|---|
| `max_capacitance` | E 300; C 40 fF | E outputs: 0.3 pF, the heaviest load characterised and the reference document's comparison load (section 4); C outputs: two latch D inputs on local wiring |
| `max_transition` | 160 ps | the Liberty default_max_transition: twice the widest characterised input slew (80 ps) |
| `max_fanout` | E 4; C 2 | E outputs: the FO4 load of the delay figures; C outputs: two latch D inputs (a collector node loaded more loses speed and swing); written on every output pin and checked by the level check |

## 7. Timing definitions

### 7.1. Delay

A delay runs from the input pair's differential crossing to the output pair's. The delay
a report or datasheet quotes for a cell is max(t_rise, t_fall) over the rising and falling
output, as in "An ECL Gate with Improved Speed and Low Power in BiCMOS Process", section
4: ECL's falling edge is the slow one, and the worse edge is the one a clock budget pays.
Liberty tables carry the rise and fall delays separately.

| key | value | why |
|---|---|---|
| `delay_definition` | max(t_rise, t_fall) | the reference document's definition (section 4) |
| `headline_loads` | FO4, 0.3 pF | FO4 of the library clock buffer, and the reference document's 0.3 pF |

### 7.2. Slew and characterisation grid

| key | value | why |
|---|---|---|
| `slew_thresholds` | 20 to 80 % | single-ended 20-80 % of the swing, as Liberty's slew thresholds |
| `char_slews` | 5, 10, 20, 40, 80 ps | Liberty index_1: from an ideal edge to a heavily loaded E-level net |
| `char_loads` | 5, 15, 40, 100, 300 fF | Liberty index_2: one D input to the 0.3 pF limit |

### 7.3. Setup, hold, recovery and removal

A check value is the smallest separation between the checked pin's edge and the clock
edge at which the cell still captures: at the end of the clock phase after the edge the
output pair has the captured sign and |Q - QN| >= 0.5 of the stated swing.
Measured at the 20 ps input slew and the 15 fF load, from a held state (a
clocked edge first) with the C outputs loaded as in use.

| key | value | why |
|---|---|---|
| `capture_fraction` | 0.5 | half the swing is what the next latch resolves (spec §9.3 overdrive is far below it) |
| `check_slew` | 20 ps | the middle of the slew axis |
| `check_load` | 15 fF | FO1 plus local wiring |

### 7.4. Toggle rate

A latch's toggle rate is the highest clock frequency at which it, with D from its own
inverted output, gives the right value with at least 0.5 of the stated
swing in every half period. A buffer's is the highest frequency at which it keeps 90 % of
the stated swing (the typical band's lower edge).

| key | value | why |
|---|---|---|
| `toggle_fraction` | 0.5 | a divider's logic limit: the criterion of the schematic study the divider targets come from |

## 8. Speed targets

A divide-by-two clocks each latch at its input frequency, so the latch toggle targets are
the divider's. The 76-81 GHz automotive radar band must divide at the slow corner; the
typical target leaves the margin a schematic study at 2 mA per latch showed (130 GHz with
no wiring, 110 GHz with 5 fF per collector and 3 fF per emitter node). A faster corner
must meet at least the typical target.

### 8.1. Latch toggle rate

| key | value | why |
|---|---|---|
| `latch_toggle` | typ 110; slow 85; fast 110 GHz | at least this, every latch, extracted, FO4 (spec §7.4) |

### 8.2. Divide-by-two

Both definitions are reported after extraction, driven by the extracted library clock
buffer from a sine and loaded by a library buffer; neither replaces the other. A divider
divides correctly when, over the last periods, Q - QN crosses zero once per input period
(each half period one input period +-25 %).

| key | value | why |
|---|---|---|
| `divider_fmax_half_swing` | typ 110; slow 85; fast 110 GHz | at least this: the highest input frequency with at least half the stated swing in every output half period: the latches' toggle criterion (spec §7.4) |
| `divider_fmax_full_swing` | typ 70; slow 55; fast 70 GHz | at least this: the highest input frequency with the stated swing band (spec §3.2) in every output half period: what a following full-swing stage needs |

## 9. Other targets

### 9.1. Function after extraction

| key | value | why |
|---|---|---|
| `postlayout_logic_mismatches` | 0 | every post-layout logic row (every cell, corner, load) equals the Verilog model |
| `postlayout_fast_rows` | 1 | at least one post-layout logic row per corner: the fast corner is checked too |
| `resim_deviation` | 10 % | a re-simulated Liberty arc after extraction within this of the table value |

### 9.2. Output stages

| key | value | why |
|---|---|---|
| `fccs_static_ratio` | 0.5 | an FCCS output stage's static current at most half the EF's of the same function and drive: the reference document's claim of an order lower power in the output stage (section 4), read as at least 2x |
| `fccs_burst_ratio` | 10 x | the FCCS pull-down burst on a falling edge at least 10x its static pull-down current (the reference document, section 2: a controlled current source injects current during transitions only) |
| `fccs_slope_ratio` | 0.6 | FCCS / EF delay-vs-load slope at equal static power (the reference document, section 4: 101 vs 166 ps at 0.3 pF and 2 mW) |
| `compat_settled_swing` | 270 mV | the smallest settled E-level swing in the compatibility chain clocked at 4 GHz (typ band's lower edge, spec §3.2) |

### 9.3. Matching

| key | value | why |
|---|---|---|
| `mc_overdrive` | 20 mV | every latch resolves this D overdrive in every Monte Carlo sample (short CI run and the 500-sample run); a cell states its own higher value in its facts until it is met |
| `mc_resolved` | 100 % | no sample may fail |

### 9.4. Layout

| key | value | why |
|---|---|---|
| `wire_c_collector` | 5 fF | kpex wiring capacitance of a latch collector node: the schematic study's 5 fF per collector node keeps the divider at 110 GHz (spec §8) |
| `wire_c_emitter_tail` | 3 fF | the same study's 3 fF per emitter and tail node |
| `latch_area_per_device` | 64.35 um2 | half of the first one-row latch's 2059.3 um2 / 16 devices (128.7 um2) |

### 9.5. Library contents

| key | value | why |
|---|---|---|
| `min_drives_per_family` | 2 | spec §5.1: drives 1 and 2 of every function and stage |
| `min_logic_families` | 12 | spec §5.1: six functions x two output stages |
| `liberty_corner_count` | 3 | one Liberty file per corner of spec §4.1 |
| `block_min_logic_cells` | 40 | the clocking block (spec §12) places at least 40 logic cells and every logic cell of the library |

## 10. Faults that must be caught

Each fault is planted by the test named, in a copy (never by a switch in the product), and
the test fails unless the check catches it. A fault whose test does not exist yet is a row
of `make targets`.

`faults`: a check that never failed is not known to work.

| fault | caught by |
|---|---|
| a spacing cut just below its rule in a cell | tests/test_04_cells.py::test_drc_catches_a_spacing_cut_below_its_rule |
| two pins swapped in the layout | tests/test_04_cells.py::test_lvs_catches_a_swapped_pin |
| D and CK swapped in the layout | tests/test_04_cells.py::test_lvs_catches_d_and_clock_swapped |
| a contact removed | tests/test_04_cells.py::test_lvs_catches_a_removed_contact |
| every device deleted from the layout | tests/test_04_cells.py::test_lvs_fails_a_cell_with_its_devices_deleted |
| one device's W or L just past the LVS parameter tolerance (spec §11.2) | tests/test_04_cells.py::test_lvs_catches_a_device_size_past_tolerance |
| two ports swapped in the .SUBCKT line | tests/test_04_cells.py::test_lvs_catches_ports_swapped_in_the_subckt_line |
| a bias line gap at an abutment | tests/test_05_array.py::test_bias_gap_in_one_cell_is_caught |
| a mirror pair shifted by one grid step | tests/test_06_symmetry.py::test_grid_shift_in_x_is_caught |
| latch D and CK swapped in the schematic | tests/test_08_schematic.py::test_fault_latch_d_ck_swapped |
| FCCS feedback resistor open | tests/test_08_schematic.py::test_fault_fccs_feedback_resistor_open |
| a flip-flop's master on the slave's clock phase, a reset pair swapped, a mux's select swapped with a data input, a clock gate's enable latch on the wrong phase | tests/test_08_schematic.py::test_fault_caught_by_logic_check |
| a pair the level plan forbids (an E output into a C input, a C output into an E input) | tests/test_08_schematic.py::test_forbidden_level_pairs_fail |
| a damaged extracted netlist | tests/test_09_postlayout.py::test_damaged_netlist_fails_logic |
| an output swing out of its band | tests/test_09_postlayout.py::test_damaged_swing_caught |
| a Verilog model with its two outputs swapped | tests/test_09_postlayout.py::test_damaged_verilog_fails_logic |
| a LEF pin moved off its shape | tests/test_10_views.py::test_lef_pin_moved_off_its_shape_is_caught |
| a kit cell renamed into the library | tests/test_10_views.py::test_kit_xor_catches_a_renamed_kit_cell |
| a routed wire removed from the block | tests/test_11_block.py::test_removed_wire_fails_lvs |
| one instance's bias line cut in the block | tests/test_11_block.py::test_cut_bias_line_is_caught_naming_the_instance |
| a Liberty value changed | tests/test_12_liberty.py::test_one_changed_value_caught_anywhere |
| a Liberty delay halved | tests/test_12_liberty.py::test_resim_catches_halved_delay |
| a seeded mutant netlist (ten classes) | tests/test_14_mutation.py::test_every_mutant_is_an_error_or_a_clean_cell |
| an unbalanced brace in a Liberty file | tests/test_16_readers.py::test_unbalanced_brace_is_caught_with_its_line |
| a latch D on an E-level output | tests/test_18_levels.py::test_latch_d_moved_to_an_e_level_output_is_caught |
| an E output into a latch D in the compatibility chain | tests/test_19_compat.py::test_e_output_into_d_is_caught |
| a divider with non-inverted feedback | tests/test_20_divider.py::test_noninverted_feedback_does_not_divide |
| block constraints, Liberty limits or corner pairs one step off the specification | tests/test_21_constraints.py::test_damaged_copies_each_fail_alone |

## 11. Sign-off

### 11.1. DRC

Every cell alone, every abutment of two cells in both orders, the divider arrays and the
block: the kit's DRC deck (run_drc.py) with --no_density and 0 errors. Density rules
are chip-level: a cell or block alone cannot meet the density windows, which the chip's
fill sets. npn13G2 emitters per test chip stay under the kit's recommended count (the
rule npn13G2.bR, read from the deck into the rule table, not retyped here).

| key | value | why |
|---|---|---|
| `drc_options` | --no_density | density is checked on the chip with its fill, not per cell |

### 11.2. LVS

The kit's LVS deck (run_lvs.py --run_mode=deep): match, the same device count per model
in layout and netlist, every netlist port a layout pin. The deck compares every primary
device parameter (rppd and rsil w and l, MOS W and L, npn13G2 Nx, le, we) with
KLayout's default relative tolerance of 1e-06: the deck sets none for
these devices.

| key | value | why |
|---|---|---|
| `lvs_param_tolerance` | 1e-06 | KLayout's default for a device class without a tolerance |

### 11.3. Symmetry

| key | value | why |
|---|---|---|
| `symmetry_route_tol` | 0.42 um | mirror pairs' terminal-to-trunk Metal1+Metal2 lengths differ by at most one Metal3 track pitch |
| `symmetry_shape_tol` | 0.05 um | beyond their height difference: area rounding on the 5 nm grid |

## 12. The clocking block

`block/nicel_block.v`, timed by `block/nicel_block.sdc` with OpenSTA at every corner of
spec §4.1, each with the Liberty and RC of its row there. Times in ps, capacitance in fF.

### 12.1. Clocks

| key | value | why |
|---|---|---|
| `clock_period` | typ 100; slow 100; fast 100 ps | 10 GHz input clock at every corner: the block's stated rate |
| `clock_transition` | 10 ps | the input clock's edge from the library clock buffer |
| `clock_uncertainty` | setup 2; hold 1 ps | setup: the input clock's cycle-to-cycle jitter (about 0.3 ps rms, 6 sigma); hold: the skew the placement estimate of the wiring does not see |

`generated_clocks`: the divide-by-2/4/8 flip-flop chain; the divided clocks leave on Q and QC.

| clock | source | divide_by | pins |
|---|---|---|---|
| ck2 | u_div2/CK | 2 | u_div2/Q u_div2/QC |
| ck4 | u_div4/CK | 2 | u_div4/Q u_div4/QC |
| ck8 | u_div8/CK | 2 | u_div8/Q u_div8/QC |

### 12.2. Derates

| key | value | why |
|---|---|---|
| `derate_cell` | early 0.95; late 1.05 | local variation of a cell delay within the block (the Monte Carlo delay spread, spec §9.3, is within it) |
| `derate_net` | early 0.9; late 1.1 | wiring timed from a placement estimate, not extracted |

### 12.3. Inputs and outputs

| key | value | why |
|---|---|---|
| `input_delay_enf` | min 45; max 60 ps | the F lane enables come from a register clocked by the block's CKR output: 25-40 ps to CKR plus 15-20 ps clock-to-output and wiring |
| `input_delay_async` | 0 ps | the M/W enables, reset and selects are asynchronous or static (false paths from them) |
| `input_transition` | 10 ps | every data input driven by a library output stage |
| `output_load` | 20 fF | each clock output pin drives one clock input and its wiring |

### 12.4. Bias, rails and electromigration

| key | value | why |
|---|---|---|
| `bias_ma_per_cell` | 16 mA | one bias cell per 16 mA of tail current (8 drive-2 or 16 drive-1 cells): every tail within 5 % of its one-cell value at every corner (the design study's bias fan-out table) |
| `em_rail` | 1 mA/um | Metal1 rail current density (kit tech LEF) |
| `em_strap` | 2 mA/um | Metal5 strap current density (kit tech LEF DCCURRENTDENSITY) |
| `em_via_cut` | 0.4 mA | per via cut, every level of a strap's via stack |
| `route_violations` | 0 | the detailed router leaves no violation |
| `sta_slack` | 0 ps | worst setup and hold slack at every corner |

## 13. CI budget

| key | value | why |
|---|---|---|
| `ci_limit` | 3600 s | a clean clone's .ci/run (build and every test) on two cores |
| `ci_target` | 2700 s | the stated aim: a quarter of the limit kept for growth |
