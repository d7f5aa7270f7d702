#!/usr/bin/env python3
"""The divide-by-two after extraction (spec §8.2): the arrays of arrays/*/ built by
the synthesiser's array builder (nicel.array), extracted with kpex, driven at speed.

Bench: a differential sine of the stated swing (300 mV, at E level) into the library clock
buffer (the fastest buffer: EF, drive 2, extracted), its Y/YN on the divider's CK/CKN; the
divider's Q/QN loaded by the A/AN inputs of one extracted library buffer (the same one);
VBIAS from the extracted bias cell; every corner of bench/run_schematic.py.

Divides correctly at f: over the last SETTLED input periods the output difference Q-QN
crosses zero exactly once per input period (every output half-period is one input period
long, within 25 %: no extra or missing crossing) and reaches the stated swing in every
half-period (300 mV - 10 % at typ, -25 % at slow/fast). The range: a sweep (SWEEP), then a
log bisection between the extreme passing points and their failing neighbours. Self-oscillation: no clock (the sine's amplitude 0), the output's frequency.

    python3 postlayout/divider.py report [-j N]   -> reports/divider.md, build/divider/*.svg
    python3 postlayout/divider.py check ARRAY CORNER F_GHZ   (exit 0 if it divides)

Array facts (arrays/<name>/<name>.yaml): `stated` gives, per corner, the input frequencies
the datasheet promises ([low, high] GHz); tests/test_20_divider.py checks the divider at both.
"""
import argparse
import concurrent.futures as cf
import math
import sys
import time
from pathlib import Path

import yaml

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pl  # noqa: E402

from nicel import array as arr  # noqa: E402
from nicel.kit import run_klayout  # noqa: E402

rs = pl.rs
ROOT = pl.ROOT
ARRAYS = ROOT / "arrays"
OUT = ROOT / "build" / "divider"
STEPS = 6
PERIODS, SETTLED = 20, 12                   # input periods simulated, of which checked
HALF_TOL = 0.25                             # output half-period = one input period +-25 %
LOGIC_SWING = 0.5                           # logic division: half the stated swing per half-period
MAX_STEP = 2e-12                            # longer steps stall ngspice on the slow clock edges


def arrays():
    """Every array netlist under arrays/ (one folder per array, as cells/)."""
    return sorted(p.name for p in ARRAYS.iterdir() if (p / f"{p.name}.cdl").is_file())


def facts(name):
    f = ARRAYS / name / f"{name}.yaml"
    return yaml.safe_load(f.read_text()) if f.is_file() else {}


def pex(name, root=None):
    return Path(root or arr.OUT) / name / "extract" / f"{name}.pex.sp"


def clock_buffer():
    """The library's fastest clock buffer: EF output stage, highest drive (from the facts)."""
    bufs = pl.lib_cells.where(cls="buffer", output_stage="ef")
    return max(bufs, key=lambda c: pl.facts(c)["drive"])


def deck(name, corner, f, pex_path, amp=None):
    buf = clock_buffer()
    fb = pl.facts(buf)
    a = fb.true_inputs()[0]
    y, yn = pl.outputs(buf)
    lib = "\n\n".join(pl.pex_path(c).read_text() for c in (pl.lib_cells.bias(), buf)) + "\n\n" \
        + Path(pex_path).read_text()
    mid = sum(pl.levels(buf, a)) / 2
    amp = pl.SWING / 2 if amp is None else amp
    return "\n".join([
        f"* divider {name} {corner} {f:.4e} Hz", rs.header(corner, lib), pl.supplies(),
        f"Vin in 0 sin({mid} {amp} {f:.6e})\nVinn inn 0 sin({mid} {-amp} {f:.6e})",
        pl.inst("Xck", buf, {a: "in", fb.complement(a): "inn", y: "ck", yn: "ckn"}),
        f"Xdiv ck ckn q qn vbias vccd vee vee {name}",
        pl.inst("Xload", buf, {a: "q", fb.complement(a): "qn"})])


def run(name, corner, f, pex_path=None, tag=None, amp=None, periods=PERIODS):
    """Transient of the divider at input frequency f; returns (data, T)."""
    T = 1.0 / f
    step = min(T / 80, MAX_STEP)
    d = deck(name, corner, f, pex_path or pex(name), amp)
    vecs = ["v(ck)", "v(ckn)", "v(q)", "v(qn)", "i(vvccd)"]
    d += (f"\n.control\ntran {step:.3e} {periods * T:.4e} 0 {step:.3e}\n"
          f"wrdata out.txt {' '.join(vecs)}\n.endc\n.end\n")
    tag = tag or f"div_{name}_{corner}_{f / 1e9:.3f}G"
    data = pl.ngspice(tag, d, vecs, timeout=1800)
    if data["time"][-1] < 0.999 * periods * T:   # an aborted transient is no measurement
        raise RuntimeError(f"{name} {corner} {f / 1e9:g} GHz: the transient stopped at "
                           f"{data['time'][-1]:.3e} s of {periods * T:.3e} s (build/postlayout/{tag}/ngspice.log)")
    data["dq"] = [a - b for a, b in zip(data["v(q)"], data["v(qn)"])]
    return data, T


def judge(data, T, corner, periods=PERIODS):
    """{ok: divides with the stated swing, ok_logic: with half of it (the latches' toggle
    criterion), swing: smallest half-period swing V, crossings in the window, power W}."""
    t = data["time"]
    t0 = (periods - SETTLED) * T
    xs = [tc for tc, _ in rs.crossings(t, data["dq"], t0)]
    tol = rs.SWING_TOL if corner == "typ" else rs.SWING_TOL_CORNER
    halves = list(zip(xs, xs[1:]))
    peaks = [max(abs(v) for tt, v in zip(t, data["dq"]) if a <= tt <= b) for a, b in halves]
    timing = (len(xs) in (SETTLED - 1, SETTLED, SETTLED + 1)
              and all(abs((b - a) - T) <= HALF_TOL * T for a, b in halves) and bool(peaks))
    sw = min(peaks) if peaks else 0.0
    e = sum(0.5 * (data["i(vvccd)"][i] + data["i(vvccd)"][i - 1]) * (t[i] - t[i - 1])
            for i in range(1, len(t)) if t[i - 1] >= t0)
    return dict(ok=timing and sw >= (1 - tol) * pl.SWING, ok_logic=timing and sw >= LOGIC_SWING * pl.SWING,
                swing=sw, crossings=len(xs), power=-e / (t[-1] - t0) * abs(pl.VEE))


def measure(name, corner, f, pex_path=None, tag=None):
    data, T = run(name, corner, f, pex_path, tag)
    return judge(data, T, corner)


def divides(name, corner, f, pex_path=None, tag=None):
    """(divides with the stated swing, smallest half-period swing V, crossings, power W)."""
    m = measure(name, corner, f, pex_path, tag)
    return m["ok"], m["swing"], m["crossings"], m["power"]


def edge(name, corner, sweep, key, want_high):
    """The highest (want_high) or lowest input frequency passing `key` (ok or ok_logic), from
    the sweep {f: measure} refined by log bisection between the extreme passing point and its
    failing neighbour. Returns (f, bound): bound None inside the sweep, or the side it sits at;
    (None, 'none') if no sweep point passes."""
    fs = sorted(sweep)
    good = [f for f in fs if sweep[f][key]]
    if not good:
        return None, "none"
    inner = good[-1] if want_high else good[0]
    k = fs.index(inner) + (1 if want_high else -1)
    if not 0 <= k < len(fs):
        return inner, ("at or above" if want_high else "at or below")
    outer = fs[k]
    for _ in range(STEPS):
        m = math.sqrt(inner * outer)
        if measure(name, corner, m)[key]:
            inner = m
        else:
            outer = m
    return inner, None


def self_oscillation(name, corner):
    """No clock (sine amplitude 0, CK = CKN through the buffer): the output frequency (Hz)."""
    data, _ = run(name, corner, 10e9, amp=0.0, periods=40, tag=f"div_{name}_{corner}_selfosc")
    t = data["time"]
    xs = [tc for tc, _ in rs.crossings(t, data["dq"], t[-1] / 2)]
    return (len(xs) - 1) / (2 * (xs[-1] - xs[0])) if len(xs) > 2 else 0.0


SWEEP = [0.2e9, 0.5e9, 1e9, 2e9, 5e9, 10e9, 20e9, 30e9, 40e9, 50e9, 60e9, 70e9, 80e9, 100e9, 150e9]


def cmd_report(a):
    t0 = time.time()
    names = arrays()
    corners = list(rs.CORNERS)
    with cf.ProcessPoolExecutor(a.j) as ex:
        S = {(n, c, f): ex.submit(measure, n, c, f) for n in names for c in corners for f in SWEEP}
        O = {(n, c): ex.submit(self_oscillation, n, c) for n in names for c in corners}
        sweep = {(n, c): {f: S[(n, c, f)].result() for f in SWEEP} for n in names for c in corners}
        E = {(k, n, c): ex.submit(edge, n, c, sweep[(n, c)], key, hi)
             for n in names for c in corners
             for k, key, hi in (("hi", "ok", True), ("lo", "ok", False), ("hil", "ok_logic", True))}
        R = {k: v.result() for k, v in E.items()}
        R.update({("osc",) + k: v.result() for k, v in O.items()})
    el = time.time() - t0
    OUT.mkdir(parents=True, exist_ok=True)
    for n in names:       # a picture of each layout beside the plots
        run_klayout("klayout/snapshot.rb", gds=arr.OUT / n / f"{n}.gds", out=OUT / f"{n}.png", width=2400)
        pl.svg_plot(OUT / f"{n}_swing.svg",
                    {c: [(f / 1e9, sweep[(n, c)][f]["swing"] * 1e3) for f in SWEEP] for c in corners},
                    "input frequency GHz", "smallest output half-period swing mV (270 typ / 225 slow, fast needed)")
    buf = clock_buffer()

    def fr(res):
        f, bound = res
        if f is None:
            return "does not divide in range"
        return f"{bound} {f / 1e9:.1f}" if bound else f"{f / 1e9:.1f}"
    L = ["# Divide-by-two after extraction", "",
         "Generated by `make divider` (`python3 postlayout/divider.py report`; decks and data in "
         "build/postlayout/; plots and a picture of each layout in build/divider/). The dividers are arrays/<name>/<name>.cdl, "
         "hand-written netlists of two abutted library latches, built by `python3 -m nicel array` "
         "(kit DRC 0 and kit LVS match in tests/test_20_divider.py), extracted with kpex 2.5D "
         "(capacitance only, extract/README.md).",
         f"Bench: sine of the stated swing (300 mV differential, E level) into the extracted library "
         f"clock buffer {buf}, its Y/YN on CK/CKN; Q/QN loaded by the inputs of one extracted {buf}; "
         f"VBIAS from the extracted {pl.lib_cells.bias()}. Corners: {rs.corners_text()[0]}.",
         f"Divides correctly: over the last {SETTLED} of {PERIODS} input periods, Q-QN crosses zero "
         f"once per input period (each half-period one input period +-{HALF_TOL * 100:.0f} %) and "
         "reaches the stated swing in every half-period (270 mV typ, 225 mV slow/fast). "
         f"Highest and lowest frequency: the sweep below ({SWEEP[0] / 1e9:g} to {SWEEP[-1] / 1e9:g} GHz), refined by "
         f"log bisection ({STEPS} steps) between the extreme passing point and its failing neighbour. Self-oscillation: "
         "no clock (both buffer inputs at the mid level). 'Half swing': the highest input frequency at which it "
         f"divides with {LOGIC_SWING * 100:.0f} % of the stated swing per half-period (the latches' toggle criterion), "
         "for comparison with a divider's logic limit. Power: the divider's supply current x 2.5 V "
         "at 20 GHz (both latches, their output stages; not the buffers).", "",
         "| divider | corner | max fin GHz | min fin GHz | max fin GHz, half swing | self-oscillation GHz | power mW (20 GHz) | swing at 20 GHz mV |",
         "|---|---|---|---|---|---|---|---|"]
    for n in names:
        for c in corners:
            m20 = sweep[(n, c)][20e9]
            L.append(f"| {n} | {c} | {fr(R[('hi', n, c)])} | {fr(R[('lo', n, c)])} | {fr(R[('hil', n, c)])} | "
                     f"{R[('osc', n, c)] / 1e9:.1f} | {m20['power'] * 1e3:.2f} | "
                     f"{m20['swing'] * 1e3:.0f}{'' if m20['ok'] else ' (fails)'} |")
    L += ["", "## Swing vs input frequency", "",
          "Smallest output half-period swing (mV) at each input frequency; `no` where it does not "
          "divide correctly (plots: build/divider/<divider>_swing.svg).", "",
          "| divider | corner | " + " | ".join(f"{f / 1e9:g} GHz" for f in SWEEP) + " |",
          "|---|---|" + "---|" * len(SWEEP)]
    for n in names:
        for c in corners:
            L.append(f"| {n} | {c} | " + " | ".join(
                f"{sweep[(n, c)][f]['swing'] * 1e3:.0f}{'' if sweep[(n, c)][f]['ok'] else ' no'}" for f in SWEEP) + " |")
    L += ["", "What limits the speed: the latches are the library's one-row cells; their collector "
          "and tail nets carry 10-15 fF of wiring each (kpex), which a schematic study puts at "
          "about a third of the loop's speed (reports/design.md: 113/83 GHz typ/slow without "
          "wiring, 96/72 with 5/3 fF per node). A compact placement meeting the wiring targets of "
          "spec §9.4 (not built yet) is the remedy.",
          "", f"Run time: {el:.0f} s wall with -j {a.j}."]
    (ROOT / "reports" / "divider.md").write_text("\n".join(L) + "\n")
    print("\n".join(L))
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("cmd", choices=["report", "check"])
    ap.add_argument("args", nargs="*")
    ap.add_argument("-j", type=int, default=rs.runs.jobs())
    a = ap.parse_args(argv)
    rs.kit.require(rs.SPICEINIT)  # a missing kit stops here, before anything is written
    if a.cmd == "check":
        n, c, f = a.args
        ok, sw, nx, p = divides(n, c, float(f) * 1e9)
        print(f"{n} {c} {f} GHz: {'divides' if ok else 'FAILS'} (swing {sw * 1e3:.0f} mV, {nx} crossings, {p * 1e3:.2f} mW)")
        return 0 if ok else 1
    return cmd_report(a)


if __name__ == "__main__":
    sys.exit(main())
