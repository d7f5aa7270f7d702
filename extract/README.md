# Extraction stage

klayout-pex (kpex) 0.6.12, 2.5D engine, capacitance only, on every built cell; the result
is post-processed into a netlist ngspice runs with the kit's models as installed and whose
`.subckt` has the hand CDL's ports in the CDL's order, so a bench swaps schematic and
extracted netlists by changing one `.include`.

    make extract         # build/cells/*/X.gds -> build/extract/X/X.pex.sp (cells in parallel)
    make extract-smoke   # extracted buffer + extracted bias cell: DC op and a differential step
    make extract-rc      # wire-resistance bound below (table printed)
    pytest tests/test_07_extract.py   # ~13 s (+~30 s the first time: kpex venv)

(The main Makefile does `include extract/extract.mk`; until then
`make -f Makefile -f extract/extract.mk extract`.)

| file | what |
|---|---|
| `extract/extract.mk` | kpex venv `build/kpex-venv` (git-ignored) made by the first Python >= 3.12 with venv on PATH (`extract/kpex_python.sh`), `pip install klayout-pex==0.6.12` (~30 s, stamp `.ok-0.6.12`); targets `extract`, `extract-smoke`, `extract-rc` |
| `extract/kpex.py` | Python 3.11 stdlib: runs kpex per cell in a thread pool, post-processing, check, smoke bench, RC bench |
| `extract/wire_r.py` | runs in the kpex venv (needs its `klayout` module): per-net wire resistance bound from kpex's LVS database |

## What kpex is run with

    kpex extract --pdk ihp_sg13g2 --gds build/cells/X/X.gds --cell X --2.5D --mode CC \
                 --schematic cells/X/X.cdl --out-dir build/extract/X/kpex

The default `--pdk` is sky130A, so `--pdk` is required. `--schematic` is optional for
kpex (it makes a dummy schematic otherwise, and its LVS then says "Netlists don't match"
to no consequence); with the hand CDL kpex's own LVS compares, and `kpex.py` reports "LVS
match" from its log as a second opinion next to the kit LVS (kpex runs its bundled copy of
the LVS deck, not the kit's). That copy does not combine parallel devices, so for a CDL with
`m=k` devices (the matching-study latches) kpex is given a copy with each such device written
as k units (`X.units.cdl` in the output folder; the kit LVS matches the original m=k). kpex
keeps the units apart in its netlist, which is what the position gradient needs. Raw output:
`build/extract/X/kpex/X__X/X_k25d_pex_netlist.spice`; log `build/extract/X/kpex.log`.

Run times on this machine (kpex alone, one cell at a time / all 4 in parallel):

| cell | devices | caps | alone | in parallel |
|---|---|---|---|---|
| nicel__fill_1 | 0 | 4 | 5.2 s | 9.2 s |
| nicel__bias_1 | 5 | 19 | 6.5 s | 10.4 s |
| nicel__buf_ef_1 | 15 | 107 | 8.6 s | 11.9 s |
| nicel__buf_fccs_1 | 24 (2 nmos) | 175 | 10.5 s | 12.8 s |
| nicel__dlat_ef_1 | 17 | 125 | – | 13.0 s (earlier build) |

kpex times vary ±30 % with machine load. All cells: 12.8 s wall in parallel vs 31 s one by one. (tap_1 and, at the time of the last
run, dlat_ef_1 did not build: synthesiser/netlist work in progress, not this stage.)

## What the kpex netlist looks like, and the post-processing

Device lines as kpex writes them (buffer, fccs buffer):

    X$1 VEE sub! ptap1
    X$2 VEE \$6 sub! rppd w=5e-07 l=1e-06 ps=0 b=0 m=1
    X$7 Y VBIAS \$6 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
    X$6 YN \$4 \$6 sub! sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
    Cext_1 \$10 \$4 0.012879f

These already match the kit's ngspice subcircuits: `npn13G2 c b e bn` (params Nx, le, we;
the model uses Nx only), `rppd 1 2 bn` (w, l, ps, b, m; with b=0, leff = l so ps=0 is
harmless), `ptap1 1 2` (fixed 262.8 ohm, like the schematic), `sg13_lv_nmos d g s b`.
`m=1` is ngspice's instance multiplier. The substrate capacitances (kpex's VSUBS) are
written to `sub!`. So **no device line is rewritten**. `kpex.py post` does only:

1. **Port order.** kpex orders ports by the layout (`VEE VBIAS A AN Y VCC YN sub!` for the
   buffer, `VEE VCC VBIAS sub!` for bias); the output has the hand CDL's order followed by
   `sub!` (`A AN Y YN VBIAS VCC VEE sub!`), the same interface `bench/run_schematic.py`'s
   CDL-to-ngspice conversion gives (it adds `subn` last). Why: benches instantiate cells
   by position. A CDL port the layout lacks would become a floating port (with a comment);
   a kpex port not in the CDL is an error.
2. **Checks, failing the cell instead of writing a netlist ngspice would misread:** every
   device model is one of the kit subcircuits (npn13G2, rppd, rsil, rhigh, ptap1, ntap1,
   sg13_lv/hv_nmos/pmos), it has that subcircuit's node count, it is an `X` line, and every
   parameter is declared by the kit's `.subckt`/`.param` (read from
   `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/*.lib`) or is `m`.
3. **`kpex.py check`**: device count per model (with `m`) and port order against the hand
   CDL; `make extract` fails on a difference (it did, usefully, when the fccs buffer's CDL
   gained two rppd after its GDS was built: "rppd: CDL 12 devices, extracted 10"). The escaped names (`\$6`) are left alone:
   ngspice 45 accepts them.

## Smoke check (extracted buffer in ngspice 45)

`kpex.py smoke` (deck in `build/extract/smoke/`, `.spiceinit` copied beside it,
`PDK=ihp-sg13g2`, `.lib cornerHBT.lib hbt_typ`, `cornerRES.lib res_typ`, `cornerMOSlv.lib
mos_tt`): VCC 0, VEE -2.5 V, VBIAS from the **extracted bias cell**, buffer inputs at EF
levels -0.85/-1.15 V stepping differentially, 10 fF on Y and YN. Result: VBIAS -1.337 V,
I(VEE) 2.50 mA, Y -0.845 / YN -1.139 V before the step, Y -1.140 / YN -0.843 V after,
tpd 10.5 ps (fall) / 9.4 ps (rise). The op point equals the schematic's (same VBIAS,
swing 296 mV, current) as a C-only netlist must.

## Resistance: `--mode RC` (and `--mode R`) stop on the emitter window

Measured on nicel__buf_ef_1 with 0.6.12: `--mode RC` and `--mode R` (also with
`--check False`) exit 1 after LVS with

    ERROR The tech info can't model these layers of the layout for the resistance
          extraction ...: - emwind_drw (33/0): the tech info has no layer derived from it

(in CC mode the same layer, and 18 of 32 Cont shapes inside the npn13G2, are only left out
with a warning: they lie inside the HBT, whose model carries them.) So the netlists are
C only. The error that makes was bounded as follows.

**Wire resistance per net** (`wire_r.py`, from kpex's LVS database): each net's
Metal1/2/3 shapes merged, cut into rectangles, squares x sheet resistance, all pieces
summed in series; plus one via per cluster (n vias within 0.3 um = R/n). Values from the
kit's `libs.tech/parasitics/itf/sg13g2_typ.itf` (the same as kpex's bundled tech):
Metal1 0.110, Metal2/3 0.088 ohm/sq, Via1/Via2 9 ohm. Summing every piece in series, and
counting the metal inside the PCells, over-estimates every terminal-to-terminal path.
Largest signal nets of the buffer:

| net (buffer) | M2 length | M3 length | vias (V1/V2) | R bound |
|---|---|---|---|---|
| collector node cyn / cy (`$4`, `$7`) | 30 um | 39 um | 3 / 3 | 88 ohm |
| tail emitter e5 (`$5`) | 19 um | 75 um | 9 / 2 | 70 ohm |
| tail t (`$11`) | 27 um | 41 um | 17 / 3 | 68 ohm |
| VBIAS | 93 um | – | 3 / 0 | 53 ohm |
| Y / YN | 13 um | 7 um | 9 / 2 | 38 ohm |
| A / AN | 6 um | 0.7 um | 1 / 1 | 22 ohm |

Vias (9 ohm each, often single) are 30-75 % of each figure.

**Bench** (`kpex.py rc`, buffer + bias cell, typ, 27 C): each signal net's R is put in as
a star, R/2 from every device terminal and from the port to the node that keeps the
extracted caps (any two terminals then see R in series). VCC/VEE are left out of the
star (see the rail estimate below).

| load | netlist | tpd fall | tpd rise | swing | VBIAS | I(VEE) |
|---|---|---|---|---|---|---|
| 10 fF | schematic (hand CDL) | 6.37 ps | 5.82 ps | 295.9 mV | -1.3371 V | 2.504 mA |
| 10 fF | C only (kpex 2.5D) | 10.48 | 9.37 | 295.9 | -1.3371 | 2.504 |
| 10 fF | C + wire R, all nets | 11.00 | 9.90 | 293.3 | -1.3400 | 2.482 |
| 10 fF | C + wire R, all but Y/YN | 10.67 | 9.53 | 293.3 | -1.3400 | 2.482 |
| 0.3 pF | schematic (hand CDL) | 33.30 | 33.40 | 296.0 | -1.3371 | 2.504 |
| 0.3 pF | C only (kpex 2.5D) | 40.31 | 41.35 | 296.0 | -1.3371 | 2.504 |
| 0.3 pF | C + wire R, all nets | 52.11 | 52.99 | 293.4 | -1.3400 | 2.482 |
| 0.3 pF | C + wire R, all but Y/YN | 40.55 | 41.59 | 293.4 | -1.3400 | 2.482 |

Findings:
- Wiring capacitance matters much more than wiring resistance inside the cell: C only
  takes the 10 fF delay from 6.4 to 10.5 ps (+65 %). Largest totals: tail node 12.6 fF,
  collector nodes 10.6 / 11.3 fF (their 39 um Metal3 trunks), VBIAS 10.7 fF.
- With the (pessimistic) wire R on every signal net the delay grows by a further
  0.5 ps (+5 %) at 10 fF; the internal nets alone account for 0.2 ps (+2 %).
- At 0.3 pF the internal nets add 0.24 ps (< 1 %), but the output's series R adds
  ~12 ps (+29 %): R(Y) x C_load = 38 ohm x 0.3 pF = 11 ps. That part is a bound, about
  half of it the Via1/Via2 count (9 + 10 ohm); for large loads the EF output path (via
  count, strap width) is the thing to improve or extract properly.
- DC: swing -2.6 mV (-0.9 %), tail current -0.9 %, from R in the emitter-degeneration
  paths (tail `$5`: 70 ohm bound next to the rppd).
- Supply rails (not in the star): the 0.8 um Metal1 rail over the 84.96 um buffer is
  0.110 x 106 sq = 11.7 ohm end to end; the cell's 2.5 mA drawn along a rail fed from
  both ends drops at most I R / 8 = 3.7 mV, common mode to the differential pair. Rail
  IR over a long row is a row/power-grid question, not a cell one.

So C-only extraction is good to ~5 % at fan-out loads; at heavy loads add the output
net's series R (or the table's +R x C_L) until kpex handles EmWind.
