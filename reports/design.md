# Nicel design study: pin levels, currents and drives, latch into latch, FCCS

Regenerate: `python3 bench/design/run.py` (about 20 min with -j 4; decks in build/design/, not committed). Exit status non-zero if a check fails. Schematic level: kit models, ideal capacitors, no layout.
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

Allowed pairs: C output -> C input, E output -> E input. Forbidden (spec §3.1; tests/test_08_schematic.py::test_forbidden_level_pairs_fail shows each fails: the receiver saturates and the logic fails): E output -> C input, C output -> E input.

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

Currents (one reference density: 1 mA per emitter (Nx) with 150 ohm per emitter, from nicel__bias_1): drive _1 = tail Nx=1 (1 mA), EF pull-down 3.1 kOhm (~0.5 mA per output); drive _2 = tail Nx=2 (2 mA), EF pull-down 1.5 kOhm (~1 mA per output). Collector loads 300/150 ohm for 300 mV. FCCS outputs: static pull-down resistor only (12.6 / 9.4 kOhm, ~0.12 / 0.15 mA) plus the controlled current source (section 6). EF pull-downs are resistors: no HBT has its collector on an E-level output, so the output-high state does not put a current-source HBT near the Vce limit.

Buffer delay: A to Y at the differential crossing (driver: a buffer of the same stage and drive). Latch delay: rising CK to Q (clock through a buffer; D from a buffer's YC). FO4 = four A inputs of buffers of the same drive on Y/YN (Q/QN); QC/QCN and YC/YCN carry 2 latch D inputs in every run. Static P = cell current from VCC x 2.5 V, averaged over the states of the run. Toggle: latch = divide-by-two maximum input frequency (section 4, no wiring C); buffer = highest sine frequency (ideal E-level source, 300 mV p-p per side) at which the FO4-loaded output still reaches 270 mV (90 %) / 150 mV (50 %).

| cell | corner | tail mA | swing Y/Q mV | swing YC/QC mV | delay FO4 ps | delay 0.3 pF ps | static P mW | toggle GHz | max Vce V | devices |
|---|---|---|---|---|---|---|---|---|---|---|
| nicel__buf_ef_1 | typ | 0.98 | 300 | 309 | 8.1 | 35.6 | 4.87 | 28.1 / 50.0 | 1.327 (xdrv.Q1) | 13 |
| nicel__buf_ef_1 | slow | 0.91 | 286 | 297 | 10.7 | 43.0 | 4.53 | 19.8 / 38.7 | 1.316 (xdrv.Q1) | 13 |
| nicel__buf_ef_1 | fast | 1.05 | 309 | 317 | 5.9 | 28.1 | 5.21 | 38.7 / 66.7 | 1.380 (xl0.Q1) | 13 |
| nicel__buf_ef_2 | typ | 1.94 | 299 | 312 | 6.0 | 24.1 | 9.51 | 42.6 / 75.8 | 1.298 (xdrv.Q1) | 13 |
| nicel__buf_ef_2 | slow | 1.76 | 279 | 294 | 7.8 | 28.4 | 8.82 | 28.1 / 56.9 | 1.284 (xdrv.Q1) | 13 |
| nicel__buf_ef_2 | fast | 2.09 | 311 | 323 | 4.3 | 19.4 | 10.20 | 62.6 / 97.9 | 1.363 (xl0.Q1) | 13 |
| nicel__buf_fccs_1 | typ | 0.98 | 304 | 309 | 13.3 | 34.1 | 4.50 | 21.1 / 32.0 | 1.327 (xdrv.Q1) | 37 |
| nicel__buf_fccs_1 | slow | 0.91 | 292 | 297 | 15.2 | 37.2 | 5.24 | 19.2 / 29.0 | 1.316 (xdrv.Q1) | 37 |
| nicel__buf_fccs_1 | fast | 1.05 | 312 | 317 | 12.0 | 31.1 | 3.76 | 20.4 / 32.0 | 1.342 (xdrv.Q1) | 37 |
| nicel__buf_fccs_2 | typ | 1.94 | 306 | 313 | 11.3 | 30.1 | 7.04 | 20.4 / 32.0 | 1.298 (xdrv.Q1) | 35 |
| nicel__buf_fccs_2 | slow | 1.76 | 287 | 295 | 12.7 | 32.7 | 7.59 | 18.6 / 30.0 | 1.284 (xdrv.Q1) | 35 |
| nicel__buf_fccs_2 | fast | 2.10 | 318 | 323 | 9.9 | 27.3 | 6.53 | 19.8 / 32.0 | 1.317 (xdrv.Q1) | 35 |
| nicel__dlat_ef_1 | typ | 0.98 | 291 | 308 | 11.7 | 40.5 | 4.86 | 80.0 | 1.328 (xckb.Q2) | 15 |
| nicel__dlat_ef_1 | slow | 0.90 | 272 | 296 | 15.2 | 48.8 | 4.52 | 60.1 | 1.318 (xckb.Q2) | 15 |
| nicel__dlat_ef_1 | fast | 1.05 | 306 | 316 | 8.7 | 32.6 | 5.21 | 107.5 | 1.380 (xl0.Q2) | 15 |
| nicel__dlat_ef_2 | typ | 1.93 | 297 | 311 | 7.6 | 26.3 | 9.50 | 113.4 | 1.309 (xl0.Q2) | 15 |
| nicel__dlat_ef_2 | slow | 1.75 | 277 | 293 | 9.8 | 31.1 | 8.79 | 82.5 | 1.286 (xckb.Q2) | 15 |
| nicel__dlat_ef_2 | fast | 2.09 | 311 | 322 | 5.6 | 21.5 | 10.19 | 159.0 | 1.386 (xl0.Q2) | 15 |
| nicel__dlat_fccs_1 | typ | 0.98 | 303 | 309 | 17.9 | 39.4 | 4.51 | 57.6 | 1.328 (xckb.Q2) | 39 |
| nicel__dlat_fccs_1 | slow | 0.90 | 289 | 296 | 20.1 | 43.2 | 5.25 | 47.1 | 1.318 (xckb.Q2) | 39 |
| nicel__dlat_fccs_1 | fast | 1.05 | 312 | 317 | 16.0 | 35.7 | 3.76 | 61.4 | 1.343 (xckb.Q2) | 39 |
| nicel__dlat_fccs_2 | typ | 1.94 | 304 | 312 | 13.6 | 32.5 | 7.04 | 67.5 | 1.299 (xckb.Q2) | 37 |
| nicel__dlat_fccs_2 | slow | 1.75 | 284 | 293 | 15.1 | 35.4 | 7.59 | 58.2 | 1.286 (xckb.Q2) | 37 |
| nicel__dlat_fccs_2 | fast | 2.10 | 317 | 323 | 11.9 | 29.3 | 6.53 | 69.7 | 1.318 (xckb.Q2) | 37 |

Latch logic (Q-QN at each slot end, typ FO4; slots CK,D = 11, 10, 01, 11, 00, 10, 01, 11; expected Q = 10011001):
- nicel__dlat_ef_1: +0.299, -0.299, -0.300, +0.299, +0.299, -0.299, -0.300, +0.299
- nicel__dlat_ef_2: +0.297, -0.299, -0.299, +0.297, +0.298, -0.299, -0.299, +0.298
- nicel__dlat_fccs_1: +0.303, -0.304, -0.304, +0.303, +0.303, -0.304, -0.304, +0.303
- nicel__dlat_fccs_2: +0.304, -0.306, -0.306, +0.304, +0.305, -0.305, -0.306, +0.304

## 4. Latch drives latch

### Divide-by-two (two latches, QC into D, feedback inverted)

Input: ideal sine, E-level, 300 mV p-p per side, into a library clock buffer (nicel__buf_<stage>_2) whose Y/YN clock both latches; each latch's Q/QN loaded by one nicel__buf_ef_1 input. Pass: over 16 input periods after 12 settling periods, one output crossing per input period (+-1), every output half-period 0.6-1.4 input periods, every half-period peak |Q-QN| >= 150 mV. Maximum by log bisection 20-300 GHz (8 steps; the last passing frequency). Wiring: 5 fF on every collector node and 3 fF on every emitter/tail node of every cell in the deck (clock buffer, latches, loads).

| latch | corner | fmax no wiring C GHz | fmax 5 fF / 3 fF GHz | max Vce V |
|---|---|---|---|---|
| nicel__dlat_ef_1 | typ | 80.0 | - | 1.222 |
| nicel__dlat_ef_1 | slow | 60.1 | - | 1.191 |
| nicel__dlat_ef_2 | typ | 113.4 | 95.7 | 1.219 |
| nicel__dlat_ef_2 | slow | 82.5 | 71.9 | 1.192 |
| nicel__dlat_fccs_1 | typ | 57.6 | - | 1.230 |
| nicel__dlat_fccs_1 | slow | 47.1 | - | 1.201 |
| nicel__dlat_fccs_2 | typ | 67.5 | 62.7 | 1.244 |
| nicel__dlat_fccs_2 | slow | 58.2 | 54.1 | 1.213 |

### Compatibility of every allowed pair

One chain per stage and corner (bench_compat in bench/design/benches.py), clock 4 GHz, drives mixed (a drive-1 output into drive-2 inputs is the heavy case). Swing = settled |diff| at 90 % of every half-period (min-max over the run); logic: divider 1 divides by 2, divider 2 (clocked by divider 1's Q) by 4, the buffer after it follows, the latch fed by a buffer's YC captures the data pattern.

| stage | corner | E->E buf_1 Y -> buf_2 A | E->E buf_2 Y -> dlat_2 CK | C->C dlat_2 QC -> dlat_2 D | E->E dlat_2 Q -> dlat_1 CK | C->C dlat_1 QC -> dlat_1 D | E->E dlat_1 Q -> buf_2 A | C->C buf_1 YC -> dlat_2 D | logic | max Vce V |
|---|---|---|---|---|---|---|---|---|---|---|
| ef | typ | 297-298 | 300-301 | 312-313 | 300-300 | 305-305 | 295-296 | 304-310 | ok | 1.326 |
| ef | slow | 282-282 | 282-283 | 295-296 | 281-282 | 290-290 | 280-280 | 293-297 | ok | 1.317 |
| ef | fast | 308-308 | 312-313 | 323-323 | 312-312 | 314-314 | 306-306 | 318-326 | ok | 1.341 |
| fccs | typ | 302-304 | 310-312 | 311-311 | 305-305 | 305-305 | 300-300 | 309-312 | ok | 1.326 |
| fccs | slow | 280-282 | 285-287 | 291-292 | 285-285 | 287-287 | 280-280 | 292-297 | ok | 1.317 |
| fccs | fast | 320-321 | 326-326 | 324-324 | 320-320 | 315-315 | 310-311 | 315-324 | ok | 1.341 |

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

## 6. FCCS vs EF (spec §9.2)

Output-stage probe (bench_stage in benches.py, driven through sweep_fccs.evaluate): the buffer under test driven by nicel__buf_ef_2, the same C on Y and YN. Pull-down current of Y = current in its pull-down resistor plus (FCCS) in the active pull-down Q10: static with Y high, with Y low, and the peak on Y's falling edge. Delay = max(rise, fall) at the differential crossing. Slope = (delay 0.3 pF - delay 0.1 pF) / 0.2 pF. EF at equal power = the EF buffer of the same drive with its pull-down resistors lengthened to the FCCS buffer's static current (a comparison device, not a cell; its current is checked equal within 5 %).

| drive | corner | variant | static I mA (P mW) | EF-eq static I mA | pull-down Y high / Y low / peak on fall mA | burst / static (Y high) | delay 10 fF / 0.1 pF / 0.3 pF ps | EF-eq delay 0.1 / 0.3 pF ps | slope FCCS / EF-eq ps/pF | ratio | Y undershoot 10 fF / 0.3 pF mV | Y settles (10 mV) 10 fF / 0.3 pF ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | typ | as drawn | 1.79 (4.49) | 1.82 | 0.374 / 0.319 / 1.684 | 4.5 | 9.5 / 15.7 / 29.6 | 14.0 / 33.3 | 70 / 96 | 0.72 | 108 / 25 | 130 / 213 |
| 1 | slow | as drawn | 2.07 (5.18) | 2.02 | 0.511 / 0.457 / 1.666 | 3.3 | 11.2 / 18.1 / 32.9 | 15.5 / 34.6 | 74 / 96 | 0.78 | 111 / 34 | 133 / 223 |
| 1 | fast | as drawn | 1.51 (3.77) | 1.55 | 0.228 / 0.186 / 1.713 | 7.5 | 7.9 / 13.4 / 26.4 | 12.8 / 33.8 | 65 / 105 | 0.62 | 93 / 7 | 134 / 139 |
| 1 | typ | without nmos capacitor M5/M6 | 1.80 (4.49) | 1.83 | 0.374 / 0.320 / 1.235 | 3.3 | 9.1 / 16.3 / 32.3 | 14.0 / 33.3 | 80 / 96 | 0.83 | 70 / 18 | 124 / 204 |
| 1 | typ | capacitor 10u x 2u (study, not drawn) | 1.64 (4.11) | 1.69 | 0.282 / 0.297 / 3.419 | 12.1 | 11.3 / 16.8 / 29.1 | 14.8 / 36.3 | 62 / 107 | 0.57 | 205 / 84 | 348 / 385 |
| 2 | typ | as drawn | 2.81 (7.03) | 2.84 | 0.401 / 0.339 / 1.715 | 4.3 | 8.2 / 14.1 / 28.0 | 12.4 / 32.1 | 70 / 99 | 0.71 | 95 / 24 | 132 / 210 |
| 2 | slow | as drawn | 3.01 (7.52) | 2.96 | 0.535 / 0.473 / 1.694 | 3.2 | 9.7 / 16.2 / 30.7 | 13.5 / 32.7 | 73 / 96 | 0.76 | 99 / 33 | 135 / 222 |
| 2 | fast | as drawn | 2.62 (6.54) | 2.67 | 0.264 / 0.215 / 1.758 | 6.6 | 6.8 / 11.9 / 25.1 | 11.2 / 32.2 | 66 / 105 | 0.63 | 82 / 7 | 118 / 139 |
| 2 | typ | without nmos capacitor M5/M6 | 2.81 (7.03) | 2.84 | 0.401 / 0.339 / 1.255 | 3.1 | 7.9 / 14.7 / 30.9 | 12.4 / 32.1 | 81 / 98 | 0.82 | 61 / 17 | 122 / 200 |
| 2 | typ | capacitor 10u x 2u (study, not drawn) | 2.67 (6.67) | 2.71 | 0.298 / 0.328 / 3.421 | 11.5 | 10.0 / 15.2 / 27.5 | 13.1 / 35.0 | 61 / 109 | 0.56 | 184 / 81 | 347 / 374 |

The drawn EF buffers (typ) for the static output current: 
- nicel__buf_ef_1: static 1.94 mA, pull-down Y high / low 0.527 / 0.431 mA, delay 10 fF / 0.1 pF / 0.3 pF 4.9 / 13.5 / 31.2 ps, slope 89 ps/pF.
- nicel__buf_ef_2: static 3.82 mA, pull-down Y high / low 1.021 / 0.829 mA, delay 10 fF / 0.1 pF / 0.3 pF 3.8 / 9.7 / 22.4 ps, slope 63 ps/pF.

- drive 1 (typ): static output (pull-down) current FCCS 0.69 mA vs EF 0.96 mA (0.72x); falling-edge burst 1.68 mA = 4.5x the static pull-down current (Y high); slope at equal static power 0.72x the EF's (target <= 0.6): NOT met; worst corner 0.78x; without the nmos capacitor 0.83x; with the 8x larger capacitor 0.57x.
- drive 2 (typ): static output (pull-down) current FCCS 0.74 mA vs EF 1.85 mA (0.40x); falling-edge burst 1.72 mA = 4.3x the static pull-down current (Y high); slope at equal static power 0.71x the EF's (target <= 0.6): NOT met; worst corner 0.76x; without the nmos capacitor 0.82x; with the 8x larger capacitor 0.56x.

The larger capacitor meets the slope target but its kick outlasts a 4 GHz half period: the compatibility chain with it (FCCS buffers and latches, typ) gives E->E buf_1 Y -> buf_2 A: 241-246 mV; E->E buf_2 Y -> dlat_2 CK: 205-219 mV; C->C dlat_2 QC -> dlat_2 D: 316-317 mV; E->E dlat_2 Q -> dlat_1 CK: 345-345 mV; C->C dlat_1 QC -> dlat_1 D: 305-306 mV; E->E dlat_1 Q -> buf_2 A: 306-306 mV; C->C buf_1 YC -> dlat_2 D: 308-309 mV (3 failed checks: E->E buf_1 Y -> buf_2 A: settled swing 241-246 mV outside 300 mV +-10 %; E->E buf_2 Y -> dlat_2 CK: settled swing 205-219 mV outside 300 mV +-10 %; E->E dlat_2 Q -> dlat_1 CK: settled swing 345-345 mV outside 300 mV +-10 %). The drawn capacitor is the largest of the study that passes the chain at every corner.

How the FCCS stage works (CDL header of nicel__buf_fccs_*): the pull-up is the EF from the collector; the static pull-down is only a resistor (9.4 kOhm drive 2, 12.6 kOhm drive 1); the active pull-down Q10 (Nx=4, cascoded by Q12 whose base is on the complementary output, so Q10 and Q12 stay under Vce 1.5 V) mirrors the diode Q14. Its input is the controlled current source of "An ECL Gate with Improved Speed and Low Power in BiCMOS Process" (section 2), made an AND: two series nmos from the complementary output, M3 gated by that output (the logic's new state, prompt) and M1 gated by the own output through RF (the old state, delayed by RF x M1's gate). It conducts only on a falling edge. That paper's RC-FCCS-APD stage (section 3) gates one input by the gate and one by the drain; here the drain of that nmos stays in saturation in both states at VEE = -2.5 V and 300 mV (the previous cell measured a 2x burst), so both inputs gate. The nmos capacitor M5 (5 x 0.5 um, gate on the complementary output, channel on the mirror node; Vgs 0.55-0.85 V, inside the LV rating) adds the AC-coupled kick of that paper's refs [5,6]: the rising complementary output pushes charge into the mirror node at once, the falling one pulls it out (no pull-down against a rising edge).
Why the target is not reached: the controlled current source alone stays at ~3x its static current (row 'without nmos capacitor'): both nmos gates swing 300 mV between Vgs ~0.5 V and ~0.8 V above the mirror node (VEE + Vbe, body at VEE, Vsb ~0.85 V); an nmos cannot be well off at the low level and strongly on at the high level across 0.3 V at this threshold ("An ECL Gate with Improved Speed and Low Power in BiCMOS Process" had 500 mV swing and 0.7 V Vbe). A capacitive kick does not depend on the threshold and reaches the slope target with a 20 um2 capacitor (row 'capacitor 10u x 2u'), but the mirror node then relaxes through the diode at its small static current for ~300 ps, the output dips ~0.2 V under its low level meanwhile, and the compatibility chain fails at 4 GHz (above). The drawn 2.5 um2 capacitor settles in ~120 ps and passes every check, at ~0.7x the EF's slope. Closing the gap needs a kick that ends when the output has fallen (an active discharge of the mirror node, gated by the delayed output), a larger swing for the output stage, or a higher supply; not done here. Costs of the stage: 35-39 devices per FCCS cell (EF: 13-15), more capacitance on the outputs (slower than the EF at 10 fF: FCCS is for heavy loads), and an nmos with drain and source on one net (M5/M6), which the synthesiser and the kit LVS must accept.

## 7. Latch with reset, flip-flop, mux and clock gate: schematic function check

Hand-written CDLs in bench/design/cells (nicel__dlatr_*, nicel__dff_*, nicel__mux2_*, nicel__cgate_*; EF and FCCS; drives 1 and 2), built from the same current-switch trees and level plan. Bench (bench_p2): every input pair from a nicel__buf_ef_2 fed by an ideal E-level source (E-level pins from its Y, C-level pins from its YC); clock-type inputs change at slot starts, data/reset/enable mid-slot (0.5 ns slots); outputs loaded with FO4 buffer inputs and 2 latch D inputs. Q-QN and QC-QCN at every slot end against a Python model of the function; swing band; Vce of every HBT; the clock gate also must not move its output inside a clock-high slot while EN changes (glitch).

- dlatr: inputs CK (E-level, slot start), D (C-level, mid-slot), R (E-level, mid-slot); slots 111 110 000 001 010 110 111 110 000 100; expected 0110010110
- dff: inputs CK (E-level, slot start), D (C-level, mid-slot); slots 01 10 00 11 01 11 00 10 01 11; expected x110011001
- mux2: inputs S (E-level, slot start), A0 (C-level, slot start), A1 (C-level, slot start); slots 001 010 101 110 011 100 000 111; expected 01101001
- cgate: inputs CK (E-level, slot start), EN (C-level, mid-slot); slots 01 10 00 11 01 11 00 10 01 10; expected 0100010001

| cell | corner | output at slot ends (Q-QN sign) | swing mV | max Vce V | devices | result |
|---|---|---|---|---|---|---|
| nicel__dlatr_ef_1 | typ | 0110010110 | 288 | 1.449 (xdut.Q6) | 29 | ok |
| nicel__dlatr_ef_1 | slow | 0110010110 | 272 | 1.391 (xdut.Q6) | 29 | ok |
| nicel__dlatr_ef_1 | fast | 0110010110 | 298 | 1.484 (xdut.Q6) | 29 | ok |
| nicel__dlatr_ef_2 | typ | 0110010110 | 285 | 1.419 (xdut.Q6) | 29 | ok |
| nicel__dlatr_ef_2 | slow | 0110010110 | 265 | 1.300 (xdut.Q6) | 29 | ok |
| nicel__dlatr_ef_2 | fast | 0110010110 | 297 | 1.479 (xdut.Q6) | 29 | ok |
| nicel__dlatr_fccs_1 | typ | 0110010110 | 292 | 1.448 (xdut.Q6) | 53 | ok |
| nicel__dlatr_fccs_1 | slow | 0110010110 | 278 | 1.390 (xdut.Q6) | 53 | ok |
| nicel__dlatr_fccs_1 | fast | 0110010110 | 302 | 1.483 (xdut.Q6) | 53 | ok |
| nicel__dlatr_fccs_2 | typ | 0110010110 | 291 | 1.418 (xdut.Q6) | 51 | ok |
| nicel__dlatr_fccs_2 | slow | 0110010110 | 273 | 1.300 (xdut.Q6) | 51 | ok |
| nicel__dlatr_fccs_2 | fast | 0110010110 | 306 | 1.478 (xdut.Q6) | 51 | ok |
| nicel__dff_ef_1 | typ | 1110011001 | 298 | 1.321 (xdut.Q6) | 25 | ok |
| nicel__dff_ef_1 | slow | 1110011001 | 282 | 1.284 (xbck.Q1) | 25 | ok |
| nicel__dff_ef_1 | fast | 1110011001 | 308 | 1.393 (xdut.Q6) | 25 | ok |
| nicel__dff_ef_2 | typ | 1110011001 | 297 | 1.310 (xl0.Q2) | 25 | ok |
| nicel__dff_ef_2 | slow | 1110011001 | 275 | 1.286 (xbck.Q1) | 25 | ok |
| nicel__dff_ef_2 | fast | 1110011001 | 311 | 1.400 (xl0.Q2) | 25 | ok |
| nicel__dff_fccs_1 | typ | 1110011001 | 302 | 1.321 (xdut.Q6) | 49 | ok |
| nicel__dff_fccs_1 | slow | 1110011001 | 286 | 1.284 (xbck.Q1) | 49 | ok |
| nicel__dff_fccs_1 | fast | 1110011001 | 311 | 1.393 (xdut.Q6) | 49 | ok |
| nicel__dff_fccs_2 | typ | 1110011001 | 303 | 1.300 (xbck.Q1) | 47 | ok |
| nicel__dff_fccs_2 | slow | 1110011001 | 283 | 1.286 (xbck.Q1) | 47 | ok |
| nicel__dff_fccs_2 | fast | 1110011001 | 316 | 1.363 (xc0.Q5) | 47 | ok |
| nicel__mux2_ef_1 | typ | 01101001 | 297 | 1.329 (xc0.Q5) | 15 | ok |
| nicel__mux2_ef_1 | slow | 01101001 | 280 | 1.284 (xba1.Q2) | 15 | ok |
| nicel__mux2_ef_1 | fast | 01101001 | 307 | 1.400 (xc0.Q5) | 15 | ok |
| nicel__mux2_ef_2 | typ | 01101001 | 297 | 1.299 (xba0.Q1) | 15 | ok |
| nicel__mux2_ef_2 | slow | 01101001 | 274 | 1.286 (xba1.Q2) | 15 | ok |
| nicel__mux2_ef_2 | fast | 01101001 | 311 | 1.369 (xl0.Q1) | 15 | ok |
| nicel__mux2_fccs_1 | typ | 01101001 | 300 | 1.328 (xc0.Q5) | 39 | ok |
| nicel__mux2_fccs_1 | slow | 01101001 | 285 | 1.284 (xba1.Q2) | 39 | ok |
| nicel__mux2_fccs_1 | fast | 01101001 | 311 | 1.399 (xc1.Q5) | 39 | ok |
| nicel__mux2_fccs_2 | typ | 01101001 | 303 | 1.299 (xba0.Q1) | 37 | ok |
| nicel__mux2_fccs_2 | slow | 01101001 | 281 | 1.286 (xba1.Q2) | 37 | ok |
| nicel__mux2_fccs_2 | fast | 01101001 | 316 | 1.362 (xc0.Q5) | 37 | ok |
| nicel__cgate_ef_1 | typ | 0100010001 | 297 | 1.326 (xl0.Q1) | 24 | ok |
| nicel__cgate_ef_1 | slow | 0100010001 | 282 | 1.284 (xbck.Q1) | 24 | ok |
| nicel__cgate_ef_1 | fast | 0100010001 | 308 | 1.405 (xl0.Q1) | 24 | ok |
| nicel__cgate_ef_2 | typ | 0100010001 | 297 | 1.318 (xl0.Q1) | 24 | ok |
| nicel__cgate_ef_2 | slow | 0100010001 | 275 | 1.286 (xbck.Q1) | 24 | ok |
| nicel__cgate_ef_2 | fast | 0100010001 | 311 | 1.407 (xl0.Q1) | 24 | ok |
| nicel__cgate_fccs_1 | typ | 0100010001 | 301 | 1.321 (xdut.Q10) | 48 | ok |
| nicel__cgate_fccs_1 | slow | 0100010001 | 286 | 1.284 (xbck.Q1) | 48 | ok |
| nicel__cgate_fccs_1 | fast | 0100010001 | 311 | 1.393 (xdut.Q10) | 48 | ok |
| nicel__cgate_fccs_2 | typ | 0100010001 | 303 | 1.300 (xbck.Q1) | 46 | ok |
| nicel__cgate_fccs_2 | slow | 0100010001 | 282 | 1.286 (xbck.Q1) | 46 | ok |
| nicel__cgate_fccs_2 | fast | 0100010001 | 316 | 1.362 (xc0.Q5) | 46 | ok |

Flip-flop: master transparent while CK is low, slave while CK is high (rising-edge); the master's collectors drive the slave's data pair inside the cell (C-level into C-level). Mux: select pair at the lower level (E-level S/SN), two data pairs on top (C-level A0/A1): a clock mux takes its clocks from a buffer's YC or a latch's QC. Clock gate: the enable latch's collectors (C-level) drive the upper pair of a series-gated AND whose lower pair is CK; the CKN branch reaches YC through a cascode (base on VCC), else that HBT sees a C-level collector over an E-level base (1.8 V).
Latch with reset: the two-level tree has no level left for a reset pair (a third level does not fit VEE = -2.5 V; a reset transistor at the top level ties with D's high level, 0 V; an E-level one at the clock level ties with CK's high level). The reset therefore takes the latch's own tail: a small cascoded E-level pair (R/RN, ~0.13 mA) makes a C-level node that an emitter follower at ~0.13 mA brings one small Vbe down, about 0.1 V over the clock's high level (a follower at 1 mA) while R is high and 0.2 V under it while R is low; a stealer HBT (Nx=4) on the tail node then takes the whole tail current into QC through a cascode: Q = 0 at the stated swing in either clock phase, data and hold pairs without current; released, the latch holds 0. A first version that added 2 x the tail current into QC put the output follower at Vce 1.7 V during reset (QC two swings low) and was dropped. Remaining margin: during reset the clock HBT of the hold side has no current and its collector floats up, Vce up to ~1.48 V at the fast corner (table).

## 8. New pin names and template tracks needed

The template (template/ecl_row.yaml channel.fixed_tracks) has A/AN, D/DN 0/1, CK/CKN 2/3, Y/YN, Q/QN 4/5, S/SN 6/7. The plan adds (not edited here):

| pin | proposed track | note |
|---|---|---|
| QC | 8 | latch / flip-flop / reset latch C-level output (collector), pairs with QCN |
| QCN | 9 |  |
| YC | 8 | buffer / mux / clock gate C-level output; same tracks as QC/QCN (never in one cell) |
| YCN | 9 |  |
| R | 6 | reset (E-level), dlatr; shares tracks 6/7 with S/SN (never in one cell) |
| RN | 7 |  |
| A0 | 0 | mux data 0 (C-level); the tracks of A/AN and D/DN |
| A0N | 1 |  |
| A1 | 10 | mux data 1 (C-level) |
| A1N | 11 |  |
| EN | 0 | clock-gate enable (C-level); the tracks of D/DN |
| ENN | 1 |  |

Internal nets of the FCCS cells (x1, nb1, m1, g1, p10, e.. per output) take channel tracks as today; the FCCS cells have 27-29 devices (EF: 13-15), so their trunks are the longest of the library.

## 9. Figures not met

- FCCS drive 1: slope at equal static power 0.72x the EF's (target <= 0.6)
- FCCS drive 1: worst-corner slope ratio 0.78x (target <= 0.6)
- FCCS drive 2: slope at equal static power 0.71x the EF's (target <= 0.6)
- FCCS drive 2: worst-corner slope ratio 0.76x (target <= 0.6)

Run time: 1405 s wall with -j 3.
