#!/usr/bin/env python3
"""Liberty (NLDM) characterisation of the Nicel cells on the extracted netlists (spec §6, §7).

Benches are built from postlayout/pl.py (extracted netlists with the extracted bias cell,
supplies, DUT instance, loads, ngspice runner with OMP_NUM_THREADS=1) and the corners of
bench/run_schematic.py; this module only adds ideal-ramp drive, the table measurements and
the Liberty writer.

    python3 views/liberty.py char  [-j N] [--cells ...]   -> build/liberty/char_<corner>.json
    python3 views/liberty.py write                         -> lib/nicel_<corner>_2p50V_<T>C.lib
    python3 views/liberty.py resim [--lib FILE] [--cells]  -> re-simulation check (exit 1 on miss)
    python3 views/libcheck.py [--seed N]                   -> regeneration check of lib/*.lib against
                                                              build/extract (hashes + seeded sample)

Provenance: characterise() records, per cell, the canonical hash of every extracted
netlist its benches read (netlist_hash: blind to kpex's run-to-run internal names) and the hash
of the characteriser inputs of the corner (inputs_hash: this file's source, the bench building
blocks it uses, the corner's model settings, the kit's models, ngspice); the writer puts them in
each file's header with a content hash of the file itself. views/libcheck.py checks them.

Definitions (also written into each file's header):
  delay       input differential crossing (A-AN = 0) to output differential crossing (Y-YN = 0)
  slew        single-ended, 20 % to 80 % of the pin's own swing (input: of the ideal ramp)
  input drive ideal complementary linear ramps (true and complement pin), EF level for A/CK
              (-0.85/-1.15 V), collector level for D (0/-0.3 V)
  load        the same capacitance on both outputs of the pair (index = capacitance per pin)
"""
import argparse
import concurrent.futures as cf
import copy
import hashlib
import inspect
import json
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "postlayout"))
sys.path.insert(0, str(ROOT))
import pl  # noqa: E402
from nicel.views import read_lef  # noqa: E402
from nicel import spec  # noqa: E402  (limits, grid, corners: docs/spec.yaml)
rs = pl.rs
lib_cells = pl.lib_cells      # nicel/cells.py: the cells (cells/*/) and their facts

OUT = ROOT / "build" / "liberty"
pl.BUILD = OUT / "sim"
LIB_DIR = ROOT / "lib"
LOGIC = pl.LOGIC                         # the logic cells, from their facts
ALL = lib_cells.all_cells()              # every cell (cells/*/), by name
CORNERS = list(rs.CORNERS)               # every corner, defined once in bench/run_schematic.py
SLEWS = spec.value("char_slews")         # ps, 20-80 % single-ended input slew (index_1), spec §7.2
LOADS = spec.value("char_loads")         # fF per output pin (index_2), spec §7.2
SLOT = 0.4e-9
THR = (0.2, 0.8)
# ngspice's largest internal step: its error control still shortens the steps on every edge;
# against a 0.5 ps cap the output crossings moved by 0.01 ps on a flip-flop, 2.5x faster
TMAX = "2p"
# setup/hold measured at SLEWS[CON_SLEW] on CK and D, LOADS[CON_LOAD] (spec §7.3)
CON_SLEW, CON_LOAD = SLEWS.index(spec.value("check_slew")), LOADS.index(spec.value("check_load"))
CAPTURE_MIN = spec.value("capture_fraction") * pl.SWING   # |Q-QN| with the captured sign at the end of the hold
CON_SPAN = (150e-12, 600e-12)           # constraint bisection: first and widest +- bracket (the
                                        # pin's edge stays after t = 0: 2 SLOT before the clock's)
RESIM_LOAD = "40f"                       # re-simulation check: pl.logic_bench with 40 fF per output
RESIM_TOL = spec.value("resim_deviation") / 100   # spec §9.1
MAX_CAP = spec.value("max_capacitance")  # fF per output pin level, spec §6
MAX_FANOUT = spec.value("max_fanout")    # per output pin level, spec §6


def libname(corner):
    """The library name of a corner: its Liberty file's (spec §4.1), nicel_<corner>_2p50V_<T>C."""
    return Path(spec.corners()[corner]["liberty"]).stem


def lib_path(corner):
    return LIB_DIR / f"{libname(corner)}.lib"


def ins(cell):
    """The true pin of every input pair, in port order (the arcs' related pins)."""
    return pl.facts(cell).true_inputs()


def pairs(cell):
    """[(true input, its complement)] in port order."""
    f = pl.facts(cell)
    return [(p, f.complement(p)) for p in f.true_inputs()]


def seq(cell):
    """(input values per slot, {slot: pin whose edge starts it, measured there}): the facts'
    characterise entry."""
    ch = pl.facts(cell)["characterise"]
    return ch["slots"], {int(k): v for k, v in ch["measure"].items()}


def checks(cell):
    """The cell's timing checks (setup, hold, ...) from its facts."""
    return pl.facts(cell).checks()


def check_of(cell, kind_):
    got = [c for c in checks(cell) if c["kind"] == kind_]
    if len(got) != 1:
        raise ValueError(f"{cell}: {len(got)} checks of kind {kind_!r} in the facts (one expected)")
    return got[0]


def timing_type(t):
    """Liberty timing_type of a facts arc or check."""
    k = {**lib_cells.ARC_KINDS, **lib_cells.CHECK_KINDS}[t["kind"]]
    return k.format(edge=lib_cells.EDGES.get(t.get("edge"), ""))


# ---------------------------------------------------------------- arcs and checks, from the facts
# A single-edge arc: the Liberty timing types whose output moves one way only (clear: to 0,
# preset: to 1); the complement output of a differential pair takes the other type.
SINGLE_EDGE = {"clear": "fall", "preset": "rise"}
COMPLEMENT_TYPE = {"clear": "preset", "preset": "clear"}
FLIP_SENSE = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}


def arc_edges(arc):
    """The true output's edges an arc has ('rise', 'fall'): both, or the one of a single-edge
    (clear / preset) arc. Data keys delay_<edge>, tr_q_<edge>, tr_qn_<edge>, energy_<edge>."""
    tt = timing_type(arc)
    return (SINGLE_EDGE[tt],) if tt in SINGLE_EDGE else ("rise", "fall")


def check_before(chk):
    """True: the checked pin changes before the clock edge (setup, recovery, clock gating setup);
    False: after it (hold, removal, clock gating hold)."""
    tt = timing_type(chk)
    if tt.startswith(("setup_", "recovery_")):
        return True
    if tt.startswith(("hold_", "removal_")):
        return False
    raise ValueError(f"check {chk}: timing_type {tt} is neither a setup- nor a hold-like check")


def check_async(chk):
    """recovery / removal: the release of an asynchronous input, one edge only."""
    return timing_type(chk).startswith(("recovery_", "removal_"))


def check_out(chk, v):
    """The true output's value that the checked pin's value v leaves (facts sense: positive, the
    default, Q = v; negative, Q = not v)."""
    sense = chk.get("sense", "positive")
    if sense not in ("positive", "negative"):
        raise ValueError(f"check {chk}: sense {sense!r} is not positive or negative")
    return v if sense == "positive" else 1 - v


def stored_pin(cell):
    """The input whose value the cell's state stores (latch / clock gate data_in, ff next_state)."""
    st = pl.facts(cell).get("state") or {}
    p = st.get("next_state") if st.get("kind") == "ff" else st.get("data_in")
    if p not in pl.facts(cell).pins:
        raise ValueError(f"{cell}: state {st} names no stored input pin")
    return p


def con_values(cell, chk):
    """The new values (after its edge) of the checked pin that the check is characterised at:
    0 and 1 (a data check: both edges), or for a recovery / removal check the one release value:
    the value v at which the cell takes the stored input held by the check's others (its sense:
    the output = v or not v equals the held stored value). The constraint keys are named by
    this edge of the checked pin ('rise' for 1, 'fall' for 0) for every check kind."""
    if not check_async(chk):
        return [0, 1]
    d = stored_pin(cell)
    held = (chk.get("others") or {}).get(d)
    if held not in (0, 1):
        raise ValueError(f"{cell}: {chk['kind']} of {chk['pin']}: the stored input {d} must be held "
                         "(others) so that the release shows at the output")
    v = next(x for x in (0, 1) if check_out(chk, x) == held)
    return [v]


def con_edge(v):
    """The constraint name of the checked pin's own edge to the new value v."""
    return "rise" if v else "fall"


def check_edges(cell, chk):
    """The edges of the checked pin ('rise' / 'fall') its constraint is characterised at."""
    return [con_edge(v) for v in con_values(cell, chk)]


def template():
    """Table template size, in its names: delay_5x5, energy_5x5."""
    return f"{len(SLEWS)}x{len(LOADS)}"


def is_logic(cell):
    """A logic cell (its facts' class: buffer, latch, ...): tables and arcs, not just leakage."""
    return pl.facts(cell).logic


# ---------------------------------------------------------------- transient tables
def ramp_sources(cell, vec, slew_ps, slot=SLOT, pins=None):
    """Ideal complementary ramps: full edge = slew / 0.6 (20-80 % = slew)."""
    edge = slew_ps * 1e-12 / (THR[1] - THR[0])
    L = []
    for p in pins or sorted(vec[0]):
        hi, lo = pl.levels(cell, p)
        vals = [r[p] for r in vec]
        n = pl.facts(cell).complement(p).lower()
        L.append(f"V{p.lower()} {p.lower()} 0 {pl.pwl(vals, hi, lo, slot, edge)}")
        L.append(f"V{n} {n} 0 {pl.pwl([1 - v for v in vals], hi, lo, slot, edge)}")
    return "\n".join(L), edge


def cross_level(t, y, lvl, t0, t1):
    for i in range(1, len(t)):
        if t[i] < t0 or t[i - 1] > t1:
            continue
        if (y[i - 1] - lvl) * (y[i] - lvl) <= 0 and y[i] != y[i - 1]:
            return t[i - 1] + (lvl - y[i - 1]) / (y[i] - y[i - 1]) * (t[i] - t[i - 1])
    return None


def slew_of(data, key, t0, t1):
    """20-80 % transition of a single-ended waveform between its values at t0 and t1."""
    v0, v1 = rs.at(data, key, t0), rs.at(data, key, t1)
    a = cross_level(data["time"], data[key], v0 + THR[0] * (v1 - v0), t0, t1)
    b = cross_level(data["time"], data[key], v0 + THR[1] * (v1 - v0), t0, t1)
    return None if a is None or b is None else abs(b - a)


def tran_point(cell, corner, si, li, pex_dir=None, tag=None, level="E"):
    """One transient at (SLEWS[si], LOADS[li]); per arc (pin, out edge): delay, slews, energy.
    level E: the output-stage pair (Y/YN, Q/QN) carries LOADS[li], a collector-level pair
    (YC/YCN, QC/QCN) its stated load (two extracted latch D inputs, pl.load_lines).
    level C: the collector-level pair carries LOADS[li], the E pair LOADS[CON_LOAD]."""
    vec, arcs = seq(cell)
    lib, _ = pl.library(cell, None, pex_dir)
    if level == "E":
        o = [x.lower() for x in pl.outputs(cell)]
        loads = pl.load_lines(o, f"{LOADS[li]}f", cell)
    else:
        o = [x.lower() for x in pl.c_outputs(cell)]
        e = [x.lower() for x in pl.outputs(cell)]
        loads = (f"Cl1 {e[0]} 0 {LOADS[CON_LOAD]}f\nCl2 {e[1]} 0 {LOADS[CON_LOAD]}f\n"
                 f"Clc1 {o[0]} 0 {LOADS[li]}f\nClc2 {o[1]} 0 {LOADS[li]}f")
    src, edge = ramp_sources(cell, vec, SLEWS[si])
    deck = "\n".join([f"* liberty {cell} {corner} slew {SLEWS[si]} ps load {LOADS[li]} fF on the {level} pair",
                      rs.header(corner, lib), pl.supplies(), src, pl.dut_line(cell), loads])
    vecs = [f"v({n.lower()})" for pq in pairs(cell) for n in pq] + [f"v({n})" for n in o] + ["i(vvccd)"]
    deck += f"\n.control\ntran 0.5p {len(vec) * SLOT:.4e} 0 {TMAX}\nwrdata out.txt {' '.join(vecs)}\n.endc\n.end\n"
    data = pl.ngspice(tag or f"tran{'' if level == 'E' else 'c'}_{cell}_{corner}_{si}_{li}", deck, vecs)
    t = data["time"]
    dq = [a - b for a, b in zip(data[vecs[-3]], data[vecs[-2]])]
    res = []
    for k, pin in arcs.items():
        p, pn = pin.lower(), pl.facts(cell).complement(pin).lower()
        # the window runs to the end of the slot, and on over the idle slots after it (inputs
        # unchanged): a slow arc (the reset latch's R -> Q at -40 C) is given one there
        end = k + 1
        while end < len(vec) and vec[end] == vec[k]:
            end += 1
        t0, t1 = k * SLOT, end * SLOT - 10e-12
        din = [a - b for a, b in zip(data[f"v({p})"], data[f"v({pn})"])]
        tin = rs.crossings(t, din, t0)[0][0]
        oc = [x for x in rs.crossings(t, dq, t0) if x[0] < t1]
        if not oc:
            raise RuntimeError(f"{cell} {corner} slot {k}: no output crossing")
        tout, sgn = oc[0]
        # static current before the edge and at the end of the slot; supply energy above it
        i0 = -rs.at(data, "i(vvccd)", t0 - 5e-12)
        i1 = -rs.at(data, "i(vvccd)", t1)
        e = 0.0
        for j in range(1, len(t)):
            if t0 <= t[j - 1] and t[j] <= t1:
                e += (-0.5 * (data["i(vvccd)"][j] + data["i(vvccd)"][j - 1]) - 0.5 * (i0 + i1)) * (t[j] - t[j - 1])
        res.append(dict(pin=pin, out_rise=sgn > 0, delay=tout - tin,
                        tr_q=slew_of(data, f"v({o[0]})", t0, t1), tr_qn=slew_of(data, f"v({o[1]})", t0, t1),
                        energy=e * abs(pl.VEE), slew_in=slew_of(data, f"v({p})", t0, t1)))
    return res


def tran_point_c(cell, corner, si, li, pex_dir=None, tag=None):
    """tran_point with LOADS[li] on the collector-level output pair (QC/QCN, YC/YCN)."""
    return tran_point(cell, corner, si, li, pex_dir, tag, level="C")


# ---------------------------------------------------------------- timing checks
def capture(cell, corner, d_before, d_after, t_change, pex_dir=None, tag=None, kind_="setup"):
    """The capture bench of the cell's check kind_ (facts: pin, clock, edge, others): the clock
    makes its edge (rise: low to high, fall: high to low) at tf; the checked pin = d_before,
    switching to d_after at tf + t_change (negative: before the clock edge); every other input
    held at its value in the check's others (levels from pl.levels; an input neither clock,
    checked pin nor in others is refused, never left floating). Returns the true output pair's
    differential (Q-QN, V) at the end of the phase after the edge (tf + SLOT)."""
    chk = check_of(cell, kind_)
    f = pl.facts(cell)
    slot = SLOT
    s = SLEWS[CON_SLEW]
    edge = s * 1e-12 / (THR[1] - THR[0])
    tf = 2 * slot                          # the clock edge at tf (ramp starts there)
    tch = tf + t_change
    others = dict(chk.get("others") or {})
    loose = [p for p in ins(cell) if p not in others and p not in (chk["clock"], chk["pin"])]
    if loose:
        raise ValueError(f"{cell}: {kind_} bench: input(s) {', '.join(loose)} neither clock, checked pin "
                         "nor held by the check's others (facts)")
    hi, lo = pl.levels(cell, chk["clock"])
    if chk["edge"] == "rise":
        hi, lo = lo, hi                    # from low to high
    ck = f"pwl(0 {hi} {tf:.5e} {hi} {tf + edge:.5e} {lo})"
    ckn = f"pwl(0 {lo} {tf:.5e} {lo} {tf + edge:.5e} {hi})"
    dh, dl = pl.levels(cell, chk["pin"])
    c, cn = chk["clock"].lower(), f.complement(chk["clock"]).lower()
    dp, dpn = chk["pin"].lower(), f.complement(chk["pin"]).lower()
    v = lambda b: dh if b else dl  # noqa: E731
    d = f"pwl(0 {v(d_before)} {tch:.5e} {v(d_before)} {tch + edge:.5e} {v(d_after)})"
    dn = f"pwl(0 {v(1 - d_before)} {tch:.5e} {v(1 - d_before)} {tch + edge:.5e} {v(1 - d_after)})"
    held = []
    for p, val in others.items():
        ph, plo = pl.levels(cell, p)
        pn = f.complement(p).lower()
        held.append(f"V{p.lower()} {p.lower()} 0 {ph if val else plo}\nV{pn} {pn} 0 {plo if val else ph}")
    lib, _ = pl.library(cell, None, pex_dir)
    o = [x.lower() for x in pl.outputs(cell)]
    deck = "\n".join([f"* liberty capture {cell} {corner} {kind_}", rs.header(corner, lib), pl.supplies(),
                      f"V{c} {c} 0 {ck}\nV{cn} {cn} 0 {ckn}\nV{dp} {dp} 0 {d}\nV{dpn} {dpn} 0 {dn}",
                      *held, pl.dut_line(cell), pl.load_lines(o, f"{LOADS[CON_LOAD]}f")])
    vecs = [f"v({o[0]})", f"v({o[1]})"]
    tend = tf + slot
    deck += f"\n.control\ntran 0.5p {tend:.4e} 0 {TMAX}\nwrdata out.txt {' '.join(vecs)}\n.endc\n.end\n"
    data = pl.ngspice(tag, deck, vecs)
    q = rs.at(data, vecs[0], tend - 10e-12) - rs.at(data, vecs[1], tend - 10e-12)
    return q


def constraint(cell, corner, kind_, d_new, pex_dir=None, steps=10):
    """The constraint of the check kind_ (facts) for the checked pin's edge to the new value
    d_new (con_values: 0, 1; a recovery / removal its release value only).
    Before-edge checks (setup, recovery, clock gating setup): the pin changes from !d_new to
    d_new at tf - s; smallest s for which the output takes what d_new gives (check_out: the
    captured D; a released reset lets the held D in).
    After-edge checks (hold, removal, clock gating hold): the pin changes from !d_new to d_new
    at tf + h; smallest h for which the output keeps what !d_new gave (the D captured before;
    the reset state).
    Pass: the output pair's differential has the wanted sign and |Q-QN| >= CAPTURE_MIN at the
    end of the phase after the clock edge. Times relative to the clock's differential crossing
    (both ramps have the same slew: the offset of their starts)."""
    chk = check_of(cell, kind_)
    if d_new not in con_values(cell, chk):
        raise ValueError(f"{cell}: {kind_} is not characterised for {chk['pin']} {con_edge(d_new)}ing")
    before = check_before(chk)
    want = 1 if check_out(chk, d_new if before else 1 - d_new) else -1
    tag = f"con_{cell}_{corner}_{kind_.replace(' ', '_')}_{d_new}"

    def ok(x):                              # x = setup s or hold h in seconds
        q = capture(cell, corner, 1 - d_new, d_new, -x if before else x, pex_dir, tag, kind_)
        return want * q >= CAPTURE_MIN
    span = CON_SPAN[0]                      # ok(hi) must hold, ok(lo) must not: +-150 ps, wider
    while True:                             # (one more step each doubling) if the check needs it
        lo, hi = -span, span
        if ok(hi) and not ok(lo):
            break
        if span >= CON_SPAN[1]:
            raise RuntimeError(f"{cell} {corner} {kind_} {chk['pin']} {con_edge(d_new)}: no pass/fail "
                               f"bracket in +-{span * 1e12:.0f} ps")
        span, steps = 2 * span, steps + 1
    for _ in range(steps):
        m = 0.5 * (lo + hi)
        if ok(m):
            hi = m
        else:
            lo = m
    return hi                               # ramps of D and CK both start at the stated offset


# ---------------------------------------------------------------- DC: caps, static power
def dc_point(cell, corner, state, pex_dir=None):
    """Inputs static in `state` (true pins all 1 or all 0): static power and, by AC analysis at
    1 GHz, the capacitance into each input pin (imag(I)/(2 pi f), one pin driven at a time)."""
    lib, _ = pl.library(cell, None, pex_dir)
    o = [x.lower() for x in pl.outputs(cell)]
    true_of = {n.lower(): (t, n == t) for t, tn in pairs(cell) for n in (t, tn)}
    pins = list(true_of)
    res = {}
    for drv in pins + [None]:
        L = []
        for p in pins:
            base, is_true = true_of[p]
            hi, lo = pl.levels(cell, base)
            v = state if is_true else 1 - state
            L.append(f"V{p} {p} 0 dc {hi if v else lo}" + (" ac 1" if p == drv else ""))
        deck = "\n".join([f"* liberty dc {cell} {corner}", rs.header(corner, lib), pl.supplies(),
                          "\n".join(L), pl.dut_line(cell), pl.load_lines(o, "1f")])
        if drv:
            deck += (f"\n.control\nac lin 1 1e9 1e9\nlet c = -imag(i(v{drv}))/(2*pi*1e9)\n"
                     f"wrdata out.txt c\n.endc\n.end\n")
            d = pl.ngspice(f"dc_{cell}_{corner}_{state}_{drv}", deck, ["c"])
            res[drv.upper()] = d["c"][0]
        else:
            deck += "\n.control\nop\nlet p = -i(vvccd)*2.5\nwrdata out.txt p\n.endc\n.end\n"
            d = pl.ngspice(f"dc_{cell}_{corner}_{state}_op", deck, ["p"])
            res["P"] = d["p"][0]
    return res


def passive_static(cell, corner, pex_dir=None):
    """bias/tap/fill: DUT power from VCC x 2.5 V. Bias: the extracted bias cell alone."""
    pex = pl.pex_path(cell, pex_dir)
    cls = pl.facts(cell).cls
    if cls == "bias":
        lib = pex.read_text()
        deck = "\n".join(["* bias static", rs.header(corner, lib),
                          f"Vvee vee 0 -2.5\nVvcc vcc 0 0\nXb vbias vcc vee vee {cell}",
                          ".control\nop\nlet p = -i(vvcc)*2.5\nwrdata out.txt p v(vbias)\n.endc\n.end\n"])
        d = pl.ngspice(f"static_{cell}_{corner}", deck, ["p", "v(vbias)"])
        return d["p"][0], d["v(vbias)"][0]
    if not pex.exists():
        raise FileNotFoundError(pex)
    name, ports, _ = pl.read_subckt(pex.read_text())
    if cls in ("tap", "fill"):
        nets = {"VCC": "vcc", "VEE": "vee", "VBIAS": "vbias"}
        deck = "\n".join([f"* {cell} static", rs.header(corner, pex.read_text()),
                          "Vvee vee 0 -2.5\nVvcc vcc 0 0\nVvb vbias 0 -1.3",
                          "Xc " + " ".join(nets.get(p, "vee") for p in ports) + f" {name}",
                          ".control\nop\nlet p = -i(vvcc)*2.5\nwrdata out.txt p\n.endc\n.end\n"])
        return pl.ngspice(f"static_{cell}_{corner}", deck, ["p"])["p"][0]
    return 0.0


# ---------------------------------------------------------------- characterisation
def jobs(cells, corners):
    """Every simulation of a full characterisation: {key: (function, args)}. Keys:
    ("static", cell, corner), ("dc", cell, corner, state), ("tran", cell, corner, si, li),
    ("con", cell, corner, check kind, new value of the checked pin: con_values). The constraint
    bisections (12 sequential runs each) come first so that they start first in the pool."""
    J = {}
    for corner in corners:
        for c in cells:
            if is_logic(c):
                for chk in checks(c):
                    for dn in con_values(c, chk):
                        J[("con", c, corner, chk["kind"], dn)] = (constraint, (c, corner, chk["kind"], dn))
    for corner in corners:
        for c in cells:
            if not is_logic(c):
                J[("static", c, corner)] = (passive_static, (c, corner))
                continue
            for si in range(len(SLEWS)):
                for li in range(len(LOADS)):
                    J[("tran", c, corner, si, li)] = (tran_point, (c, corner, si, li))
                    if pl.c_outputs(c):
                        J[("ctran", c, corner, si, li)] = (tran_point_c, (c, corner, si, li))
            for st in (0, 1):
                J[("dc", c, corner, st)] = (dc_point, (c, corner, st))
    return J


def run_jobs(J, ncpu, pex_dir=None):
    """Run the jobs {key: (function, args)} on ncpu processes: {key: result}."""
    with cf.ProcessPoolExecutor(ncpu) as ex:
        F = {k: ex.submit(fn, *args, pex_dir=pex_dir) for k, (fn, args) in J.items()}
        return {k: f.result() for k, f in F.items()}


def assemble(R, base=None):
    """{corner: {cell: data}} with the results R (keys as in jobs()) written over a copy of base
    (default empty). A cell's dc results come in pairs (both input states)."""
    out = copy.deepcopy(base) if base else {}
    for key, r in R.items():
        kind_, c, corner = key[:3]
        d = out.setdefault(corner, {}).setdefault(c, {})
        if kind_ == "static":
            if isinstance(r, tuple):
                d.update(leakage=r[0], vbias=r[1])
            else:
                d["leakage"] = r
        elif kind_ == "dc" and key[3] == 0:
            r1 = R[("dc", c, corner, 1)]
            d["leakage"] = 0.5 * (r["P"] + r1["P"])
            d["cap"] = {p: 0.5 * (r[p] + r1[p]) for p in r if p != "P"}
        elif kind_ in ("tran", "ctran"):
            si, li = key[3:]
            for a in r:
                e = "rise" if a["out_rise"] else "fall"
                A = d.setdefault("arcs" if kind_ == "tran" else "carcs", {}).setdefault(a["pin"], {})
                for k in ("delay", "tr_q", "tr_qn", "energy", "slew_in"):
                    A.setdefault(f"{k}_{e}", [[None] * len(LOADS) for _ in SLEWS])[si][li] = a[k]
        elif kind_ == "con":
            k, dn = key[3:]
            d.setdefault("con", {})[f"{k}_{con_edge(dn)}"] = r     # the checked pin's own edge
    return out


def characterise(cells, corners, ncpu, pex_dir=None):
    """Full characterisation: {corner: {cell: data}}; each cell's data records the canonical
    hash of every netlist its benches read ("netlists") and the characteriser-inputs hash of
    the corner ("inputs"), taken now, so a file written later from this data states what it was
    characterised from."""
    hashes = {n: netlist_hash(pl.pex_path(n, pex_dir).read_text())
              for n in {m for c in cells for m in netlists_used(c)}}
    out = assemble(run_jobs(jobs(cells, corners), ncpu, pex_dir))
    for corner in corners:
        ih = inputs_hash(corner)
        for c in cells:
            out[corner][c].update(netlists={n: hashes[n] for n in netlists_used(c)}, inputs=ih)
    return out


# ---------------------------------------------------------------- provenance (hashes)
def netlists_used(cell):
    """The extracted netlists a cell's benches read: the DUT, the bias cell (VBIAS in every
    deck) and, in the subckt library of every logic deck, the reference buffer."""
    if not is_logic(cell):
        return [cell]
    return sorted({cell, lib_cells.bias(), lib_cells.reference()}
                  | ({pl.d_load_cell(cell)} if pl.c_outputs(cell) else set()))


# device terminal roles: terminals with the same role are interchangeable (a resistor's two
# ends, a capacitor's plates); anything else keeps its position
ROLES = {"npn13G2": ("c", "b", "e", "s"), "rppd": ("r", "r", "s"), "rsil": ("r", "r", "s"),
         "rhigh": ("r", "r", "s"), "sg13_lv_nmos": ("d", "g", "s", "b"),
         "sg13_lv_pmos": ("d", "g", "s", "b")}


def netlist_hash(text):
    """sha256 of a canonical form of an extracted subckt: invariant to the names kpex gives
    internal nets and devices and to line order (both vary from run to run on the same GDS),
    sensitive to everything the simulation sees: ports (names, order), device models and
    parameters, capacitor values, and the connectivity. Canonical labels by colour refinement
    (Weisfeiler-Lehman) on the device-net graph until the partition is stable; a netlist that
    differs (a value, a terminal, a device, a net) changes some label."""
    name, ports, body = pl.read_subckt(text)
    H = lambda *x: hashlib.sha256("\x1f".join(map(str, x)).encode()).hexdigest()  # noqa: E731
    dev, edges = [], []                       # dev: label; edges: (dev index, role, net)
    nets = {}
    for tok in body:
        if tok[0][0] in "Cc":
            roles, term, lab = ("c", "c"), tok[1:3], H("C", tok[3])
        else:
            model_i = max(i for i, t in enumerate(tok) if "=" not in t)
            model = tok[model_i]
            term = tok[1:model_i]
            roles = ROLES.get(model, tuple(str(i) for i in range(len(term))))
            assert len(roles) == len(term), tok
            lab = H("X", model, *sorted(t for t in tok[model_i + 1:]))
        i = len(dev)
        dev.append(lab)
        for r, n in zip(roles, term):
            nets.setdefault(n, None)
            edges.append((i, r, n))
    net = {n: H("port", ports.index(n), n) if n in ports else H("net") for n in nets}
    ndistinct = -1
    while True:
        dn = {i: [] for i in range(len(dev))}
        nd = {n: [] for n in net}
        for i, r, n in edges:
            dn[i].append(H(r, net[n]))
            nd[n].append(H(r, dev[i]))
        dev = [H(dev[i], *sorted(dn[i])) for i in range(len(dev))]
        net = {n: H(net[n], *sorted(nd[n])) for n in net}
        k = len(set(dev)) + len(set(net.values()))
        if k == ndistinct:
            break
        ndistinct = k
    return H(name, *ports, "|", *sorted(dev), "|", *sorted(net.values()))


# Everything besides liberty.py that decides a table value (the benches' building blocks from
# pl and run_schematic, their constants), hashed by source; a missing one would still change
# every point of a table, which the sampled re-simulation sees.
CHAR_DEPS = (pl.library, pl.pex_path, pl.instrument, pl.read_subckt, pl.write_subckt, pl.is_npn,
             pl.ngspice, pl.supplies, pl.load_lines, pl.pwl, pl.dut_line, pl.kind, pl.outputs,
             pl.facts, pl.levels, pl.input_nodes, pl.headline, pl.c_outputs, pl.inst, pl.d_load_cell,
             rs.header, rs.ngspice_run, rs.at, rs.crossings)


def ngspice_version():
    p = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    return "\n".join(l for l in (p.stdout + p.stderr).splitlines() if "ngspice-" in l or "Compiled" in l)


NOT_CHARACTERISED = ("vectors", "truth_table", "offset_overdrive_mV", "kit_cell")


def inputs_hash(corner, settings=None):
    """sha256 of the characteriser inputs of one corner: this file, the source of CHAR_DEPS, the
    cells' facts (but NOT_CHARACTERISED), the bench constants, the corner's model settings (settings, default rs.CORNERS[corner]), the
    kit's ngspice models, OSDI files and .spiceinit, and the ngspice version."""
    h = hashlib.sha256()

    def add(tag, data):
        h.update(tag.encode() + b"\0" + (data if isinstance(data, bytes) else data.encode()) + b"\0")
    add("views/liberty.py", Path(__file__).read_bytes())
    add("nicel/cells.py", Path(lib_cells.__file__).read_bytes())     # how the facts are read
    # every cell's facts but those no characterisation reads (changing a cell's post-layout
    # test vectors or its stated MC overdrive does not make its Liberty stale)
    add("cell facts", json.dumps({c: {k: v for k, v in lib_cells.facts(c).items() if k not in NOT_CHARACTERISED}
                                  for c in lib_cells.all_cells()}, sort_keys=True, default=str))
    for f in CHAR_DEPS:
        add(f"{f.__module__}.{f.__qualname__}", inspect.getsource(f))
    add("constants", json.dumps(dict(VEE=pl.VEE, SWING=pl.SWING, EF=[pl.EF_HI, pl.EF_LO],
                                     COL=[pl.COL_HI, pl.COL_LO], LOGIC=pl.LOGIC), sort_keys=True))
    add("corner", json.dumps(settings or rs.CORNERS[corner], sort_keys=True))
    kit = rs.kit.ngspice_dir()
    for f in (sorted((kit / "models").glob("*.lib")) + sorted((kit / "osdi").glob("*.osdi"))
              + [kit / ".spiceinit"]):
        add(str(f.relative_to(kit)), f.read_bytes())
    add("ngspice", ngspice_version())
    return h.hexdigest()


CONTENT = "content sha256 (this file, this value zeroed): "
_CONTENT_RE = re.compile(re.escape(CONTENT) + "([0-9a-f]{64})")


def seal(text):
    """text with its content hash line filled in."""
    z = _CONTENT_RE.sub(CONTENT + "0" * 64, text)
    return z.replace(CONTENT + "0" * 64, CONTENT + hashlib.sha256(z.encode()).hexdigest())


def content_ok(text):
    m = _CONTENT_RE.search(text)
    return bool(m) and seal(text) == text


# ---------------------------------------------------------------- Liberty writer
def lef_area(cell):
    w, h, _ = read_lef(cell)
    return w * h


def vals(tbl, s=1e12, nd=2):
    return ", \\\n".join('          "' + ", ".join(f"{x * s:.{nd}f}" for x in row) + '"' for row in tbl)


def table(name, tmpl, tbl, s=1e12, nd=2):
    return [f"        {name} ({tmpl}) {{", f"          values ( \\\n{vals(tbl, s, nd)} \\\n          );", "        }"]


OPP = {"rise": "fall", "fall": "rise"}


def arc_lines(related, sense, ttype, A, which, edges=("rise", "fall")):
    """which: 'q' (true output) or 'qn'. Output rise/fall of the true output = *_rise/_fall;
    the complement output's edges are the opposite ones at the same crossing. edges: the true
    output's edges the arc has (arc_edges); a single-edge arc gets the tables of its edge only
    (clear: Q cell_fall / fall_transition, QN cell_rise / rise_transition)."""
    L = ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {sense};",
         f"        timing_type : {ttype};"]
    for e in ("rise", "fall"):                 # this pin's edge
        qe = e if which == "q" else OPP[e]     # the true output's edge at the same crossing
        if qe in edges:
            L += table(f"cell_{e}", f"delay_{template()}", A[f"delay_{qe}"])
            L += table(f"{e}_transition", f"delay_{template()}", A[f"tr_{which}_{qe}"])
    L.append("      }")
    return L


def power_lines(related, A, edges=("rise", "fall")):
    L = ["      internal_power () {", f'        related_pin : "{related}";']
    for e in ("rise", "fall"):
        if e in edges:
            L += table(f"{e}_power", f"energy_{template()}", A[f"energy_{e}"], 1e15, 3)
    L.append("      }")
    return L


def pg_lines():
    return ['    pg_pin (VCC) {', '      voltage_name : VCC;', '      pg_type : primary_power;', '    }',
            '    pg_pin (VEE) {', '      voltage_name : VEE;', '      pg_type : primary_ground;', '    }',
            '    pg_pin (VBIAS) {', '      voltage_name : VBIAS;', '      pg_type : internal_power;', '    }']


def arc_data(cell, d, ak, arc):
    """The characterised tables of one facts arc (d[ak][from]); refuses data that lacks an edge
    the arc has or holds one it cannot have (characterise slots that measure the wrong edges)."""
    A = d.get(ak, {}).get(arc["from"])
    have = {e for e in ("rise", "fall") if A and f"delay_{e}" in A}
    if have != set(arc_edges(arc)):
        raise ValueError(f"{cell}: arc {arc['from']} -> {arc['to']} ({timing_type(arc)}) has output "
                         f"edges {sorted(arc_edges(arc))}, the characterisation ({ak}) measured "
                         f"{sorted(have) or 'none'}: see the facts' characterise slots")
    return A


def is_clock_gate(cell):
    return (pl.facts(cell).get("state") or {}).get("kind") == "clock gate"


STATE_ATTRS = {"latch": ("enable", "data_in", "clear", "preset"),
               "ff": ("clocked_on", "next_state", "clear", "preset")}


def state_lines(cell):
    """The storage element of the facts' state: a latch or ff group (with clear / preset when the
    facts give them), or for a clock gate (latch_posedge integrated clock gate, as the kit's
    sg13g2_lgcp_1) the statetable of its enable latch, transparent while the clock is low."""
    st = pl.facts(cell).get("state")
    if not st:
        return []
    if st["kind"] == "clock gate":
        node = st["names"][0]
        return [f'    statetable ("{st["enable"]} {st["data_in"]}", "{node}") {{',
                '      table : "L L : - : L ,\\', '               L H : - : H ,\\',
                '               H - : - : N ";', "    }",
                f"    pin ({node}) {{", "      direction : internal;", f'      internal_node : "{node}";', "    }"]
    if st["kind"] not in STATE_ATTRS:
        raise ValueError(f"{cell}: state kind {st['kind']!r} is not latch, ff or clock gate")
    return ([f'    {st["kind"]} ({", ".join(st["names"])}) {{']
            + [f'      {a} : "{st[a]}";' for a in STATE_ATTRS[st["kind"]] if a in st] + ["    }"])


def cell_lines(cell, d):
    L = [f"  cell ({cell}) {{", f"    area : {lef_area(cell):.4f};",
         f"    cell_leakage_power : {round(d['leakage'] * 1e6, 2) + 0.0:.2f};"]
    if not is_logic(cell):
        L += ["    dont_use : true;", "    dont_touch : true;"]
        if pl.facts(cell).cls == "fill":
            L.append("    is_filler_cell : true;")
        if pl.facts(cell).cls == "tap":
            L.append("    is_tap_cell : true;")
        L += pg_lines() + ["  }"]
        return L
    f = pl.facts(cell)
    st = f.get("state") or {}
    cg = is_clock_gate(cell)
    if cg:
        L.append('    clock_gating_integrated_cell : "latch_posedge";')
    L += pg_lines()
    if cg:
        L += state_lines(cell)
    cap = d["cap"]
    for p, pn in pairs(cell):
        for q in (p, pn):
            L += [f"    pin ({q}) {{", "      direction : input;", f"      capacitance : {cap[q] * 1e15:.3f};",
                  f'      nicel_level : "{f.level(q)}";',
                  '      related_power_pin : "VCC";', '      related_ground_pin : "VEE";']
            if q == p and f.pins[q]["role"] == "clock":
                L.append("      clock : true;")
            if cg and q == st["enable"]:
                L.append("      clock_gate_clock_pin : true;")
            if cg and q == st["data_in"]:
                L.append("      clock_gate_enable_pin : true;")
            for chk in checks(cell):
                if chk["pin"] != q:
                    continue
                k = chk["kind"]
                L += ["      timing () {", f'        related_pin : "{chk["clock"]}";',
                      f"        timing_type : {timing_type(chk)};"]
                for e in [x for x in ("rise", "fall") if x in check_edges(cell, chk)]:
                    if f"{k}_{e}" not in d.get("con", {}):
                        raise ValueError(f"{cell}: {k} of {q} ({e}) not characterised")
                    L += [f"        {e}_constraint (scalar) {{", f'          values ("{d["con"][k + "_" + e] * 1e12:.2f}");',
                          "        }"]
                L.append("      }")
            L.append("    }")
    outs = [(w, q, "arcs") for w, q in zip(("q", "qn"), pl.outputs(cell))]
    if pl.c_outputs(cell):
        outs += [(w, q, "carcs") for w, q in zip(("q", "qn"), pl.c_outputs(cell))]
    for which, q, ak in outs:
        # the load and fan-out limits of the pin's level (spec §6)
        L += [f"    pin ({q}) {{", "      direction : output;", '      related_power_pin : "VCC";',
              '      related_ground_pin : "VEE";', f"      max_capacitance : {MAX_CAP[f.level(q)]:.1f};",
              f"      max_fanout : {MAX_FANOUT[f.level(q)]};",
              f'      nicel_level : "{f.level(q)}";']
        # function from the facts; a latch's QN as !IQ: OpenSTA then times D->QN as a
        # negative-unate arc (with "IQN" it reports the D->QN latch arc as positive unate).
        # A clock gate's outputs: state_function of the clock and the enable latch's node (as
        # the kit's integrated clock gate), the true ones its clock_gate_out_pin.
        if cg:
            if which == "q":
                L.append("      clock_gate_out_pin : true;")
            L.append(f'      state_function : "{f.pins[q]["function"]}";')
        else:
            L.append(f'      function : "{f.pins[q]["function"]}";')
        arcs = f.arcs()                        # the facts' arcs to the true output
        for arc in arcs:
            tt = timing_type(arc)
            sense = arc["sense"] if which == "q" else FLIP_SENSE[arc["sense"]]
            if which == "qn":
                tt = COMPLEMENT_TYPE.get(tt, tt)   # QN rises on a clear: a preset arc
            L += arc_lines(arc["from"], sense, tt, arc_data(cell, d, ak, arc), which, arc_edges(arc))
        if which == "q" and ak == "arcs":
            for arc in arcs:
                L += power_lines(arc["from"], arc_data(cell, d, ak, arc), arc_edges(arc))
        L.append("    }")
    if not cg:
        L += state_lines(cell)
    L.append("  }")
    return L


def liberty_text(corner, data, cells=None):
    """The Liberty file of one corner from the characterisation data {cell: data} of the cells
    (default every cell of the library)."""
    cells = cells or ALL
    bias = lib_cells.bias()
    k = rs.CORNERS[corner]
    name = libname(corner)
    idx1 = ", ".join(f"{x:g}" for x in SLEWS)
    idx2 = ", ".join(f"{x:g}" for x in LOADS)
    head = [
        f"/* {name}: Nicel ECL (SiGe HBT) clocking cells for IHP SG13G2.",
        "   Generated by `make liberty` (python3 views/liberty.py char + write). Do not edit.",
        f"   Corner {corner} (spec §4.1): {k['hbt']} / {k['res']} / {k['mos']}, {k['temp']} C; VCC = {spec.value('vcc'):g} V, VEE = {spec.value('vee'):g} V.",
        "   Characterised with ngspice 45 on the kpex (C-only) extracted netlists, VBIAS from the",
        f"   extracted {bias}. Supplies as pg_pins: VCC primary_power, VEE primary_ground,",
        f"     VBIAS (bias line, generated by {bias}) internal_power. voltage_map values are",
        "     relative to VEE (VEE = 0, VCC = 2.5 V, VBIAS = its measured DC level + 2.5 V).",
        "   Limits (spec §6): max_capacitance and max_fanout of each output pin by its level,",
        "     default_max_transition.",
        "   Delay (spec §7.1): input differential crossing (A-AN = 0) to output differential crossing (Y-YN = 0);",
        "     the 50 % thresholds below stand for these crossings.",
        "   Slew (index_1 and transitions): single-ended, 20 % to 80 % of the pin's own swing",
        "     (inputs: ideal complementary linear ramps, A/CK at -0.85/-1.15 V, D at 0/-0.3 V).",
        "   Load (index_2): capacitance on each output of the pair (both loaded alike). Output-stage",
        "     pins (Y/YN, Q/QN, level E) are characterised with the collector-level pair (YC/YCN,",
        "     QC/QCN, level C) on its stated load, two extracted latch D inputs; level-C pins with the",
        f"     E pair on {LOADS[CON_LOAD]} fF each (their max_capacitance {MAX_CAP['C']:g} fF: latch D inputs, local wiring).",
        "   nicel_level (user-defined pin attribute): C = collector level, E = one Vbe lower; a net",
        "     joins pins of one level only (python3 -m nicel levels).",
        "   Timing arcs on the true pin of each differential pair; complement inputs carry",
        "     capacitance only. A clear arc (reset) has the edge it makes only: Q falls (cell_fall),",
        "     QN rises (its preset arc, cell_rise).",
        "   Timing checks (scalar), each against the clock edge its timing_type names, the other inputs",
        f"     held as the cell's facts state, at {SLEWS[CON_SLEW]} ps slew on the clock and the checked pin, {LOADS[CON_LOAD]} fF load;",
        "     rise_constraint / fall_constraint = the checked pin's own edge. setup (clock gating",
        "     setup): the pin's new value reaches the output; hold (clock gating hold): the output",
        "     keeps the value from before the pin's edge; recovery / removal (one edge: the release",
        "     of the asynchronous input): the released cell takes the held data / stays reset.",
        f"     Pass = the wanted sign with |Q-QN| >= {CAPTURE_MIN * 1e3:.0f} mV at the end of the clock phase after the edge.",
        "   Input capacitance: AC at 1 GHz, mean of the pin's two logic states.",
        "   Leakage = static power (DC current from VCC x 2.5 V, mean of the input states), 1 uW.",
        "   Internal power: supply energy per output transition above the static current (fJ),",
        "     including the load's share drawn through the output stage.",
        "   Units: time 1 ps, capacitance 1 fF, voltage 1 V, current 1 mA, leakage power 1 uW.",
        "   Provenance (checked by tests/test_12_liberty.py and views/libcheck.py):",
        f"     characteriser inputs sha256: {provenance(data, cells)[0]}",
    ] + [f"     netlist sha256 {n}: {h}" for n, h in provenance(data, cells)[1].items()] + [
        f"   {CONTENT}{'0' * 64}",
        "*/",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ps";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1uW";',
        "  capacitive_load_unit (1, ff);",
        "  nom_process : 1;", f"  nom_temperature : {k['temp']};", "  nom_voltage : 2.5;",
        "  define (nicel_level, pin, string);",
        "  voltage_map (VCC, 2.5);", "  voltage_map (VEE, 0);",
        f"  voltage_map (VBIAS, {data[bias]['vbias'] + 2.5:.3f});",
        f"  operating_conditions ({corner}) {{", "    process : 1;", f"    temperature : {k['temp']};",
        "    voltage : 2.5;", "  }", f"  default_operating_conditions : {corner};",
        "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
        "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
        f"  default_max_transition : {spec.value('max_transition')};",
        f"  lu_table_template (delay_{template()}) {{", "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");', "  }",
        f"  power_lut_template (energy_{template()}) {{", "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");', "  }",
    ]
    body = []
    for c in cells:
        body += cell_lines(c, data[c])
    return seal("\n".join(head + body + ["}", ""]))


def provenance(data, cells=None):
    """(inputs hash, {netlist: hash}) recorded by the characterisation of the cells in data;
    refuses data whose cells were characterised from different inputs or netlists (a partial
    re-characterisation left the rest stale: run make liberty)."""
    cells = cells or ALL
    ins_ = {data[c].get("inputs") for c in cells}
    if None in ins_:
        raise ValueError("characterisation data without provenance hashes: run make liberty")
    if len(ins_) != 1:
        raise ValueError("cells characterised with different characteriser inputs: run make liberty")
    nets = {}
    for c in cells:
        for n, h in data[c].get("netlists", {}).items():
            if nets.setdefault(n, h) != h:
                raise ValueError(f"cells characterised from different {n} netlists: run make liberty")
    return ins_.pop(), {n: nets[n] for n in lib_cells.all_cells() if n in nets}


# ---------------------------------------------------------------- Liberty reader (for checks)
def parse_lib(text):
    """{cell: {'area', 'leakage', 'cap': {pin: fF}, 'arcs': {(out, related, table): (idx1, idx2, rows)},
    'con': {(timing_type, rise/fall): ps}}} from a file this module wrote."""
    m = re.search(r'index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\)', text)
    i1 = [float(x) for x in m.group(1).split(",")]
    i2 = [float(x) for x in m.group(2).split(",")]
    cells = {}
    for cm in re.finditer(r"\n  cell \((\S+)\) \{(.*?)\n  \}", text, re.S):
        name, body = cm.group(1), cm.group(2)
        c = dict(area=float(re.search(r"area : ([\d.]+)", body).group(1)),
                 leakage=float(re.search(r"cell_leakage_power : ([-\d.]+)", body).group(1)),
                 cap={}, arcs={}, con={}, power={})
        for pm in re.finditer(r"\n    pin \((\S+)\) \{(.*?)\n    \}", body, re.S):
            pin, pb = pm.group(1), pm.group(2)
            cc = re.search(r"capacitance : ([-\d.]+)", pb)
            if cc and "direction : input" in pb:
                c["cap"][pin] = float(cc.group(1))
            for tm in re.finditer(r"\n      (timing|internal_power) \(\) \{(.*?)\n      \}", pb, re.S):
                tb = tm.group(2)
                rel = re.search(r'related_pin : "(\S+)"', tb).group(1)
                tt = re.search(r"timing_type : (\S+);", tb)
                for xm in re.finditer(r"(\w+) \((\w+)\) \{\s*values \((.*?)\);", tb, re.S):
                    nums = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', xm.group(3))]
                    if tm.group(1) == "internal_power":
                        c["power"][(pin, rel, xm.group(1))] = nums
                    elif xm.group(2) == "scalar":
                        key = (tt.group(1), xm.group(1).split("_")[0])
                        if key in c["con"]:
                            raise ValueError(f"{name}: two {key[0]} {key[1]}_constraint values (pins "
                                             "of one cell must differ in their check kinds)")
                        c["con"][key] = nums[0][0]
                    else:
                        c["arcs"][(pin, rel, xm.group(1))] = nums
        cells[name] = c
    vb = re.search(r"voltage_map \(VBIAS, ([-\d.]+)\);", text)
    ih = re.search(r"characteriser inputs sha256: ([0-9a-f]{64})", text)
    return dict(index_1=i1, index_2=i2, cells=cells, vbias=float(vb.group(1)) if vb else None,
                inputs=ih.group(1) if ih else None,
                netlists=dict(re.findall(r"netlist sha256 (\S+): ([0-9a-f]{64})", text)))


def data_from_lib(text):
    """The characterisation data ({cell: data}, as characterise() gives per corner) that the
    writer turns into this file, read back at the file's printed precision: liberty_text of it
    equals the file when the file is what the writer writes (check() relies on this)."""
    L = parse_lib(text)
    P = lambda rows, s: [[x / s for x in r] for r in rows]  # noqa: E731
    out = {}
    for c, C in L["cells"].items():
        d = dict(leakage=C["leakage"] * 1e-6, inputs=L["inputs"],
                 netlists={n: L["netlists"].get(n) for n in netlists_used(c)})
        if pl.facts(c).cls == "bias":
            d["vbias"] = L["vbias"] - 2.5
        if is_logic(c):
            d["cap"] = {p: v * 1e-15 for p, v in C["cap"].items()}
            for ak, pair in (("arcs", pl.outputs(c)), ("carcs", pl.c_outputs(c))):
                if not pair:
                    continue
                q, qn = pair
                d[ak] = {}
                for arc in pl.facts(c).arcs():
                    pin = arc["from"]
                    T = lambda o, k: P(C["arcs"][(o, pin, k)], 1e12)  # noqa: E731
                    A = {}
                    for e in ("rise", "fall"):          # the true output's edge e, QN's opposite
                        if (q, pin, f"cell_{e}") in C["arcs"]:
                            A.update({f"delay_{e}": T(q, f"cell_{e}"), f"tr_q_{e}": T(q, f"{e}_transition")})
                        if (qn, pin, f"{OPP[e]}_transition") in C["arcs"]:
                            A[f"tr_qn_{e}"] = T(qn, f"{OPP[e]}_transition")
                        if ak == "arcs" and (q, pin, f"{e}_power") in C["power"]:
                            A[f"energy_{e}"] = P(C["power"][(q, pin, f"{e}_power")], 1e15)
                    if A:
                        d[ak][pin] = A
            if checks(c):
                d["con"] = {f"{chk['kind']}_{e}": C["con"][(timing_type(chk), e)] * 1e-12
                            for chk in checks(c) for e in check_edges(c, chk)}
        out[c] = d
    return out


def interp(i1, i2, rows, x, y):
    """Bilinear interpolation (linear extrapolation at the edges) in a table."""
    def seg(ix, v):
        j = max(0, min(len(ix) - 2, next((k for k in range(len(ix) - 1) if v <= ix[k + 1]), len(ix) - 2)))
        return j, (v - ix[j]) / (ix[j + 1] - ix[j])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    r0 = rows[a][b] + fb * (rows[a][b + 1] - rows[a][b])
    r1 = rows[a + 1][b] + fb * (rows[a + 1][b + 1] - rows[a + 1][b])
    return r0 + fa * (r1 - r0)


# ---------------------------------------------------------------- re-simulation check
def resim_bench(cell, pex_dir=None, tag=None):
    """Fresh pl.logic_bench at typ (real drive through two extracted buffers, RESIM_LOAD on each
    output): {tp: its measured delays by output edge (A->Y; latch CK rising->Q), slews: the
    headline input's 20-80 % transitions by its own edge}."""
    r = pl.logic_bench(cell, "typ", load=RESIM_LOAD, pex_dir=pex_dir,
                       tag=tag or f"resim_{cell}")
    d = pl.BUILD / (tag or f"resim_{cell}") / "out.txt"
    rows = [[float(x) for x in l.split()] for l in d.read_text().splitlines() if l.strip()]
    pin = pl.headline(cell)[0]
    col = pl.input_nodes(cell)
    data = {"time": [x[0] for x in rows], "v": [x[2 * col.index(pin.lower()) + 1] for x in rows]}
    slews = {1: [], -1: []}
    mid = sum(pl.levels(cell, pin)) / 2
    for tc, s in rs.crossings(data["time"], [v - mid for v in data["v"]], 0.05e-9):
        sl = slew_of(data, "v", tc - 40e-12, tc + 40e-12)
        if sl:
            slews[s].append(sl)
    return dict(tp=r["tp"], slews=slews)


def resim_compare(cell, bench, lib_text):
    """resim_bench's delays against the Liberty table interpolated at the measured input slew
    and RESIM_LOAD: per output edge sim, lib, err; ok if every |err| <= RESIM_TOL."""
    pin, clk_edge = pl.headline(cell)
    L = parse_lib(lib_text)
    c = L["cells"][cell]
    out = pl.outputs(cell)[0]
    load = float(RESIM_LOAD[:-1])
    negative = pl.facts(cell).headline().get("sense") == "negative_unate"
    res = {}
    for edge, key in ((1, "cell_rise"), (-1, "cell_fall")):
        # the table's index_1 is the related pin's transition on the edge that starts the arc:
        # a clock's stated edge, else the input edge that gives this output edge
        e_in = (1 if clk_edge == "rise" else -1) if clk_edge else (-edge if negative else edge)
        slew = sum(bench["slews"][e_in]) / len(bench["slews"][e_in]) * 1e12
        sim = sum(bench["tp"][edge]) / len(bench["tp"][edge]) * 1e12
        tab = interp(L["index_1"], L["index_2"], c["arcs"][(out, pin, key)], slew, load)
        res[key] = dict(sim=sim, lib=tab, err=(tab - sim) / sim, slew=slew)
    return dict(cell=cell, slew=res["cell_rise"]["slew"], load=load, arcs=res,
                ok=all(abs(v["err"]) <= RESIM_TOL for v in res.values()))


def resim(cell, lib_text, pex_dir=None, tag=None):
    """The re-simulation check of one cell: resim_compare of a fresh resim_bench."""
    return dict(resim_compare(cell, b := resim_bench(cell, pex_dir, tag), lib_text), bench=b)


# ---------------------------------------------------------------- command line
def cache(corner):
    return OUT / f"char_{corner}.json"


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("cmd", choices=["char", "write", "resim"])
    ap.add_argument("-j", type=int, default=pl.rs.runs.jobs())
    ap.add_argument("--cells", nargs="*", default=None)
    ap.add_argument("--corners", nargs="*", default=CORNERS)
    ap.add_argument("--lib", default=None)
    a = ap.parse_args(argv)
    rs.kit.require(rs.SPICEINIT)  # a missing kit stops here, before anything is written
    OUT.mkdir(parents=True, exist_ok=True)
    if a.cmd == "char":
        t0 = time.time()
        res = characterise(a.cells or ALL, a.corners, a.j)
        for corner, d in res.items():
            old = json.loads(cache(corner).read_text()) if cache(corner).exists() else {}
            old.update(d)
            cache(corner).write_text(json.dumps(old, indent=1))
        print(f"characterised {len(a.cells or ALL)} cells x {len(a.corners)} corners in "
              f"{time.time() - t0:.0f} s with -j {a.j}")
        return 0
    if a.cmd == "write":
        LIB_DIR.mkdir(exist_ok=True)
        for corner in a.corners:
            data = json.loads(cache(corner).read_text())
            lib_path(corner).write_text(liberty_text(corner, data))
            print(f"wrote {lib_path(corner).relative_to(ROOT)}")
        return 0
    lib = Path(a.lib) if a.lib else lib_path("typ")
    text = lib.read_text()
    cells = a.cells or LOGIC
    with cf.ProcessPoolExecutor(a.j) as ex:
        R = list(ex.map(resim, cells, [text] * len(cells)))
    bad = 0
    for r in R:
        for k, v in r["arcs"].items():
            print(f"{r['cell']} {k}: sim {v['sim']:.2f} ps, Liberty {v['lib']:.2f} ps at "
                  f"{v['slew']:.1f} ps / {r['load']:g} fF ({v['err'] * 100:+.1f} %)")
        bad += not r["ok"]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
