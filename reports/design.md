# Nicel design study (issue 10): pin levels, currents and drives, latch into latch, FCCS

Regenerate: `python3 bench/design/run.py` (about 10 min with -j 4; decks in build/design/, not committed). Exit status non-zero if a check fails. Schematic level: kit models, ideal capacitors, no layout.
Supply VCC = 0 V, VEE = -2.5 V. Corners (from bench/run_schematic.py CORNERS): typ = hbt_typ/res_typ/mos_tt 27 C; slow = hbt_wcs/res_wcs/mos_ss 85 C; fast = hbt_bcs/res_bcs/mos_ff -40 C.
Stated swing 300 mV single-ended, band +-10 % typ, +-25 % slow/fast. Vce limit 1.5 V, checked on every HBT of every deck (cells under test, drivers and loads) over the whole transient. Proposed netlists: bench/design/cells/<cell>/<cell>.cdl (written by bench/design/gen.py from one table of drives).

## 1. Pin-level plan

Two levels, one supply. C-level = a logic collector (high VCC, low VCC - swing). E-level = one Vbe lower, an output stage's emitter (EF or FCCS). A net joins pins of one level only. Measured static levels (nicel__buf_ef_2, FO4 on Y, two latch D inputs on YC):

| corner | C-level high V | C-level low V | E-level high V | E-level low V |
|---|---|---|---|---|
| typ | -0.002 | -0.314 | -0.880 | -1.180 |
| slow | -0.004 | -0.298 | -0.851 | -1.130 |
| fast | -0.000 | -0.323 | -0.918 | -1.230 |

| pin | cells | level | role | fan-out limit |
|---|---|---|---|---|
| D, DN | dlat (and future mux data, enable) | C | data input, upper (collector-level) pair of the series-gated tree | - |
| CK, CKN | dlat | E | clock input, lower pair (one Vbe down) | - |
| A, AN | buf | E | clock/data input of a cascoded pair (the cascode keeps Vce < 1.5 V) | - |
| QC, QCN | dlat | C | collector output for data chaining (latch -> latch D) | 2 D inputs (of drive <= the driver's), local wiring only (<= 5 fF per node, see divider) |
| YC, YCN | buf | C | collector output: E->C level conversion into latch D | 2 D inputs, local wiring only |
| Q, QN | dlat | E | output stage (EF or FCCS): clock inputs, buffers, long wires, heavy loads | delays given at FO4 and 0.3 pF; 0.3 pF is in the swing band |
| Y, YN | buf | E | output stage: clock distribution, long wires | as Q |
| VBIAS | all | - | tail reference from nicel__bias_1 | see bias rule (section 5) |

Allowed pairs: C output -> C input, E output -> E input. Forbidden (measured in section 4: the receiver saturates and the logic fails): E output -> C input, C output -> E input.

## 2. npn13G2 fT (Nx=1)

|h21| x f at 20 GHz (AC, collector on an ideal source), Vbe swept 0.80-1.10 V (bench/design/ft.py).

| corner | Vce V | peak fT GHz | Ic at peak mA | Ic band with fT >= 90 % of peak mA | fT at 1 mA | fT at 2 mA |
|---|---|---|---|---|---|---|
| typ | 0.5 | 305 | 1.93 | 0.90 - 2.46 | 283 | 304 |
| typ | 1.0 | 347 | 2.54 | 1.26 - 4.35 | 303 | 342 |
| slow | 0.5 | 213 | 1.60 | 0.81 - 2.15 | 203 | 205 |
| slow | 1.0 | 260 | 2.34 | 1.20 - 3.73 | 229 | 258 |
| fast | 0.5 | 452 | 2.27 | 1.05 - 3.00 | 411 | 451 |
| fast | 1.0 | 487 | 2.62 | 1.17 - 4.48 | 428 | 480 |

Choice: fast drive _2 = 2 mA per tail (at typ within 1 % of the peak at Vce 0.5 V and 2 % at 1 V; the switching pairs of the latch sit at Vce 0.5-1 V); low-power drive _1 = 1 mA (fT 85-93 % of the peak, half the tail power). Above ~2.5 mA at Vce 0.5 V fT falls (typ, slow), so no drive goes higher with Nx=1 pairs.

## 3. Cells, drives and figures

Currents (one reference density: 1 mA per emitter (Nx) with 150 ohm per emitter, from nicel__bias_1): drive _1 = tail Nx=1 (1 mA), EF pull-down 3.1 kOhm (~0.5 mA per output); drive _2 = tail Nx=2 (2 mA), EF pull-down 1.5 kOhm (~1 mA per output). Collector loads 300/150 ohm for 300 mV. FCCS outputs: static pull-down 6.3 kOhm (~0.25 mA) plus the controlled current source (section 6). EF pull-downs are resistors: no HBT has its collector on an E-level output, so the output-high state does not put a current-source HBT near the Vce limit.

Buffer delay: A to Y at the differential crossing (driver: a buffer of the same stage and drive). Latch delay: rising CK to Q (clock through a buffer; D from a buffer's YC). FO4 = four A inputs of buffers of the same drive on Y/YN (Q/QN); QC/QCN and YC/YCN carry 2 latch D inputs in every run. Static P = cell current from VCC x 2.5 V, averaged over the states of the run. Toggle: latch = divide-by-two maximum input frequency (section 4, no wiring C); buffer = highest sine frequency (ideal E-level source, 300 mV p-p per side) at which the FO4-loaded output still reaches 270 mV (90 %) / 150 mV (50 %).

| cell | corner | tail mA | swing Y/Q mV | swing YC/QC mV | delay FO4 ps | delay 0.3 pF ps | static P mW | toggle GHz | max Vce V | devices |
|---|---|---|---|---|---|---|---|---|---|---|
| nicel__buf_ef_1 | typ | 0.98 | 300 | 309 | 8.1 | 35.6 | 4.87 | 28.1 / 50.0 | 1.327 (xdrv.Q1) | 13 |
| nicel__buf_ef_1 | slow | 0.91 | 286 | 297 | 10.7 | 43.0 | 4.53 | 19.8 / 38.7 | 1.316 (xdrv.Q1) | 13 |
| nicel__buf_ef_1 | fast | 1.05 | 309 | 317 | 5.9 | 28.1 | 5.21 | - | 1.380 (xl0.Q1) | 13 |
| nicel__buf_ef_2 | typ | 1.94 | 299 | 312 | 6.0 | 24.1 | 9.51 | 42.6 / 75.8 | 1.298 (xdrv.Q1) | 13 |
| nicel__buf_ef_2 | slow | 1.76 | 279 | 294 | 7.8 | 28.4 | 8.82 | 28.1 / 56.9 | 1.284 (xdrv.Q1) | 13 |
| nicel__buf_ef_2 | fast | 2.09 | 311 | 323 | 4.3 | 19.4 | 10.20 | - | 1.363 (xl0.Q1) | 13 |
| nicel__buf_fccs_1 | typ | 0.98 | 303 | 309 | 12.6 | 42.1 | 4.24 | 19.2 / 37.5 | 1.327 (xdrv.Q1) | 31 |
| nicel__buf_fccs_1 | slow | 0.91 | 290 | 297 | 14.5 | 46.3 | 4.42 | 17.4 / 33.0 | 1.316 (xdrv.Q1) | 31 |
| nicel__buf_fccs_1 | fast | 1.05 | 311 | 317 | 11.1 | 37.2 | 4.10 | - | 1.342 (xdrv.Q1) | 31 |
| nicel__buf_fccs_2 | typ | 1.94 | 305 | 313 | 10.6 | 31.2 | 7.37 | 24.7 / 42.6 | 1.298 (xdrv.Q1) | 31 |
| nicel__buf_fccs_2 | slow | 1.76 | 286 | 295 | 11.8 | 32.9 | 7.87 | 21.8 / 37.5 | 1.284 (xdrv.Q1) | 31 |
| nicel__buf_fccs_2 | fast | 2.10 | 317 | 323 | 10.0 | 29.7 | 6.92 | - | 1.317 (xdrv.Q1) | 31 |
| nicel__dlat_ef_1 | typ | 0.98 | 291 | 308 | 11.7 | 40.5 | 4.86 | 80.0 | 1.328 (xckb.Q2) | 15 |
| nicel__dlat_ef_1 | slow | 0.90 | 272 | 296 | 15.2 | 48.8 | 4.52 | 60.1 | 1.318 (xckb.Q2) | 15 |
| nicel__dlat_ef_1 | fast | 1.05 | 306 | 316 | 8.7 | 32.6 | 5.21 | - | 1.380 (xl0.Q2) | 15 |
| nicel__dlat_ef_2 | typ | 1.93 | 297 | 311 | 7.6 | 26.3 | 9.50 | 113.4 | 1.309 (xl0.Q2) | 15 |
| nicel__dlat_ef_2 | slow | 1.75 | 277 | 293 | 9.8 | 31.1 | 8.79 | 82.5 | 1.286 (xckb.Q2) | 15 |
| nicel__dlat_ef_2 | fast | 2.09 | 311 | 322 | 5.6 | 21.5 | 10.19 | - | 1.386 (xl0.Q2) | 15 |
| nicel__dlat_fccs_1 | typ | 0.98 | 289 | 309 | 16.6 | 46.4 | 4.23 | 69.7 | 1.328 (xckb.Q2) | 33 |
| nicel__dlat_fccs_1 | slow | 0.90 | 286 | 296 | 19.1 | 51.6 | 4.42 | 54.1 | 1.318 (xckb.Q2) | 33 |
| nicel__dlat_fccs_1 | fast | 1.05 | 269 | 317 | 14.6 | 40.6 | 4.10 | - | 1.343 (xckb.Q2) | 33 |
| nicel__dlat_fccs_2 | typ | 1.94 | 303 | 312 | 12.6 | 33.2 | 7.37 | 86.1 | 1.299 (xckb.Q2) | 33 |
| nicel__dlat_fccs_2 | slow | 1.75 | 283 | 293 | 13.9 | 35.5 | 7.87 | 67.5 | 1.286 (xckb.Q2) | 33 |
| nicel__dlat_fccs_2 | fast | 2.10 | 315 | 323 | 11.6 | 31.1 | 6.93 | - | 1.319 (xckb.Q2) | 33 |

Latch logic (Q-QN at each slot end, typ FO4; slots CK,D = 11, 10, 01, 11, 00, 10, 01, 11; expected Q = 10011001):
- nicel__dlat_ef_1: +0.299, -0.299, -0.300, +0.299, +0.299, -0.299, -0.300, +0.299
- nicel__dlat_ef_2: +0.297, -0.299, -0.299, +0.297, +0.298, -0.299, -0.299, +0.298
- nicel__dlat_fccs_1: +0.302, -0.302, -0.303, +0.302, +0.302, -0.303, -0.303, +0.302
- nicel__dlat_fccs_2: +0.303, -0.304, -0.305, +0.303, +0.304, -0.305, -0.305, +0.303

## 4. Latch drives latch

### Divide-by-two (two latches, QC into D, feedback inverted)

Input: ideal sine, E-level, 300 mV p-p per side, into a library clock buffer (nicel__buf_<stage>_2) whose Y/YN clock both latches; each latch's Q/QN loaded by one nicel__buf_ef_1 input. Pass: over 16 input periods after 12 settling periods, one output crossing per input period (+-1), every output half-period 0.6-1.4 input periods, every half-period peak |Q-QN| >= 150 mV. Maximum by log bisection 20-300 GHz (8 steps; the last passing frequency). Wiring: 5 fF on every collector node and 3 fF on every emitter/tail node of every cell in the deck (clock buffer, latches, loads).

| latch | corner | fmax no wiring C GHz | fmax 5 fF / 3 fF GHz | max Vce V |
|---|---|---|---|---|
| nicel__dlat_ef_1 | typ | 80.0 | - | 1.222 |
| nicel__dlat_ef_1 | slow | 60.1 | - | 1.191 |
| nicel__dlat_ef_2 | typ | 113.4 | 95.7 | 1.219 |
| nicel__dlat_ef_2 | slow | 82.5 | 71.9 | 1.192 |
| nicel__dlat_fccs_1 | typ | 69.7 | - | 1.210 |
| nicel__dlat_fccs_1 | slow | 54.1 | - | 1.191 |
| nicel__dlat_fccs_2 | typ | 86.1 | 77.5 | 1.223 |
| nicel__dlat_fccs_2 | slow | 67.5 | 60.7 | 1.193 |

### Compatibility of every allowed pair

One chain per stage and corner (bench_compat in bench/design/benches.py), clock 4 GHz, drives mixed (a drive-1 output into drive-2 inputs is the heavy case). Swing = settled |diff| at 90 % of every half-period (min-max over the run); logic: divider 1 divides by 2, divider 2 (clocked by divider 1's Q) by 4, the buffer after it follows, the latch fed by a buffer's YC captures the data pattern.

| stage | corner | E->E buf_1 Y -> buf_2 A | E->E buf_2 Y -> dlat_2 CK | C->C dlat_2 QC -> dlat_2 D | E->E dlat_2 Q -> dlat_1 CK | C->C dlat_1 QC -> dlat_1 D | E->E dlat_1 Q -> buf_2 A | C->C buf_1 YC -> dlat_2 D | logic | max Vce V |
|---|---|---|---|---|---|---|---|---|---|---|
| ef | typ | 297-298 | 300-301 | 312-313 | 300-300 | 305-305 | 295-296 | 304-310 | ok | 1.326 |
| ef | slow | 282-282 | 282-283 | 295-296 | 281-282 | 290-290 | 280-280 | 293-297 | ok | 1.317 |
| ef | fast | 308-308 | 312-313 | 323-323 | 312-312 | 314-314 | 306-306 | 318-326 | ok | 1.341 |
| fccs | typ | 297-298 | 302-303 | 314-314 | 306-306 | 305-306 | 299-299 | 309-319 | ok | 1.326 |
| fccs | slow | 281-283 | 287-289 | 296-296 | 289-289 | 290-290 | 284-284 | 296-302 | ok | 1.317 |
| fccs | fast | 308-309 | 309-310 | 324-324 | 316-316 | 315-315 | 309-309 | 319-327 | ok | 1.341 |

Forbidden pairs (a drive-2 buffer into a drive-2 latch, 1 GHz clock): the bench must catch them (wrong samples, Vce over the limit or a saturated receiver HBT, Vce < 0.2 V).

| stage | corner | pair | wrong samples of 6 | max Vce V | min Vce in the receiver V | caught |
|---|---|---|---|---|---|---|
| ef | typ | E output into D | 3 | 1.816 (xl.Q2) | 0.064 (xl.Q5) | yes |
| ef | typ | C output into CK | 3 | 1.259 (xl.Q7) | 0.168 (xl.Q6) | yes |
| ef | slow | E output into D | 0 | 1.740 (xl.Q2) | 0.069 (xl.Q5) | yes |
| ef | slow | C output into CK | 3 | 1.288 (xl.Q7) | 0.178 (xl.Q6) | yes |
| ef | fast | E output into D | 1 | 1.886 (xl.Q2) | 0.046 (xl.Q5) | yes |
| ef | fast | C output into CK | 3 | 1.241 (xl.Q7) | 0.147 (xl.Q6) | yes |
| fccs | typ | E output into D | 0 | 1.760 (xl.Q2) | 0.068 (xl.Q5) | yes |
| fccs | typ | C output into CK | 3 | 1.259 (xl.Q7) | 0.168 (xl.Q6) | yes |
| fccs | slow | E output into D | 0 | 1.705 (xl.Q2) | 0.080 (xl.Q5) | yes |
| fccs | slow | C output into CK | 3 | 1.288 (xl.Q7) | 0.178 (xl.Q6) | yes |
| fccs | fast | E output into D | 3 | 1.831 (xl.Q2) | 0.053 (xl.Q5) | yes |
| fccs | fast | C output into CK | 3 | 1.241 (xl.Q7) | 0.147 (xl.Q6) | yes |

## 5. Bias cell and the rule of one bias cell per N cells

nicel__bias_1 (bench/design/cells): R1 from VCC into a diode-connected npn13G2 (Nx=1) with 150 ohm emitter degeneration: 1 mA reference, the density of every current source. Test: one bias cell, N nicel__dlat_ef_2 (2 mA tails, Nx=2: the heaviest load per cell; the EF and FCCS pull-downs do not load VBIAS), op point.

| corner | N | VBIAS V | tail mA | change vs N=1 | VBIAS load uA per cell |
|---|---|---|---|---|---|
| typ | 1 | -1.471 | 1.973 | +0.0 % | 3.06 |
| typ | 8 | -1.474 | 1.938 | -1.8 % | 3.00 |
| typ | 16 | -1.478 | 1.899 | -3.8 % | 2.92 |
| typ | 32 | -1.486 | 1.827 | -7.4 % | 2.79 |
| slow | 1 | -1.507 | 1.839 | +0.0 % | 7.20 |
| slow | 8 | -1.517 | 1.759 | -4.4 % | 6.81 |
| slow | 16 | -1.527 | 1.677 | -8.8 % | 6.42 |
| slow | 32 | -1.543 | 1.537 | -16.4 % | 5.78 |
| fast | 1 | -1.428 | 2.107 | +0.0 % | 0.94 |
| fast | 8 | -1.429 | 2.096 | -0.5 % | 0.93 |
| fast | 16 | -1.430 | 2.083 | -1.1 % | 0.93 |
| fast | 32 | -1.432 | 2.059 | -2.3 % | 0.91 |

Rule: one nicel__bias_1 per 8 drive-2 cells (or 16 drive-1 cells; per 16 mA of tail current): every tail within 5 % of its one-cell value at every corner (the largest N of the table that meets it at all corners). The bias cell costs 1 mA (2.5 mW).

## 6. FCCS vs EF (issue 10 item 5)

Output-stage probe (bench_stage): the buffer under test driven by nicel__buf_ef_2, C on Y and YN, typ. Pull-down current of Y = current in the pull-down resistor plus (FCCS) the active pull-down Q10: static with Y high, with Y low, and the peak on Y's falling edge. Delay = max(rise, fall) at the differential crossing. Slope = (delay 0.3 pF - delay 0.1 pF) / 0.2 pF. EF at equal power = the EF cell of the same drive with its pull-down resistors lengthened to the FCCS cell's static current (a comparison device, not a cell).

| cell | static I mA (P mW) | pull-down static Y high / low mA | peak on fall mA | burst / static | delay 10 fF ps | delay 0.1 pF ps | delay 0.3 pF ps | slope ps/pF |
|---|---|---|---|---|---|---|---|---|
| nicel__buf_ef_1 | 1.94 (4.86) | 0.527 / 0.431 | 0.527 | 1.0 | 4.9 | 13.5 | 31.2 | 89 |
| EF at FCCS power (drive 1) | 1.72 (4.30) | 0.403 / 0.330 | 0.403 | 1.0 | 5.1 | 14.6 | 35.5 | 104 |
| nicel__buf_fccs_1 | 1.69 (4.23) | 0.343 / 0.286 | 0.591 | 1.7 | 7.9 | 16.7 | 37.3 | 103 |
| nicel__buf_ef_2 | 3.82 (9.54) | 1.021 / 0.829 | 1.021 | 1.0 | 3.8 | 9.7 | 22.4 | 63 |
| EF at FCCS power (drive 2) | 2.97 (7.43) | 0.554 / 0.451 | 0.554 | 1.0 | 4.1 | 11.8 | 29.9 | 90 |
| nicel__buf_fccs_2 | 2.94 (7.35) | 0.476 / 0.399 | 1.307 | 2.7 | 7.4 | 14.0 | 29.2 | 76 |

- drive 1: static output (pull-down) current FCCS 0.63 mA vs EF 0.96 mA (0.66x); falling-edge burst 1.7x the static pull-down current of the high state; slope at equal static power 0.99x the EF's (target <= 0.6): NOT met.
- drive 2: static output (pull-down) current FCCS 0.88 mA vs EF 1.85 mA (0.47x); falling-edge burst 2.7x the static pull-down current of the high state; slope at equal static power 0.84x the EF's (target <= 0.6): NOT met.

How the FCCS stage works here (CDL header of nicel__buf_fccs_*): the pull-up is the EF from the collector; the static pull-down is only a 6.3 kOhm resistor (~0.25 mA); the active pull-down Q10 (Nx=2/4, cascoded by Q12 whose base is on the complementary output, so Q10 and Q12 stay under Vce 1.5 V) mirrors a diode (Q14) whose current flows through two series nmos from the complementary output: M3 gated by that output (prompt) and M1 gated by the own output through RF (delayed by RF x M1's gate capacitance). The paper's controlled current source is the AND of the logic's new state (complementary output high) and the delayed old output (still high): it is on only during a falling edge. The paper gates one nmos with the gate and the other input with the drain; at VEE = -2.5 V and 300 mV swing the drain of that nmos stays in saturation in both states (the previous cell measured 2x burst), so both inputs gate here.
Why the burst stays a few times, not the paper's order of magnitude: both nmos gates swing 300 mV between Vgs ~0.5 V and ~0.8 V above the mirror node (VEE + Vbe, body at VEE so Vsb ~0.85 V). An nmos cannot be well off at the low level (static current) and strongly on at the high level (burst) across 0.3 V at this threshold: the high state gives only ~0.2-0.3 V of overdrive, the low state leaks through the 10 um wide device. The paper had 500 mV swing and VEE = -2.2 V with 0.7 V Vbe (two gates of ~0.5 V overdrive range). Ways out, each outside this study's plan: a larger swing for the FCCS output stage only (a third level), a capacitive (MIM) coupling of the complementary collector into the pull-down base (the synthesiser reads no capacitor today), or a higher supply (which the Vce limit forbids for the EF-free stacks).

## 7. New pin names and template tracks needed

The template (template/ecl_row.yaml channel.fixed_tracks) has A/AN, D/DN 0/1, CK/CKN 2/3, Y/YN, Q/QN 4/5, S/SN 6/7. The plan adds (not edited here):

| pin | proposed track | note |
|---|---|---|
| QC | 8 | latch C-level output (collector), pairs with QCN |
| QCN | 9 |  |
| YC | 8 | buffer C-level output (collector), pairs with YCN; same tracks as QC/QCN |
| YCN | 9 |  |

Internal nets of the FCCS cells (x1, nb1, m1, g1, p10, e.. per output) take channel tracks as today; the FCCS cells have 27-29 devices (EF: 13-15), so their trunks are the longest of the library.


Run time: 403 s wall with -j 4.
