#!/usr/bin/env python3
"""Compatibility bench on the EXTRACTED cells (spec §3.1): every (output level, input
level) pair the pin-level plan allows, an extracted driver into an extracted receiver, at every
corner (typ, slow, fast), in both output stages; logic correct, the stated swing reached, every
receiver input at the level of its pin, every HBT under the Vce limit. A latch drives a latch
(QC -> D) in both output-stage variants.

One chain per output stage and corner (the chain of bench/design/benches.py bench_compat,
here on kpex netlists; the cells are found by their facts: class, output stage, drive):

  E->E  ideal E-level clock -> B1 (buffer, drive 1) A; B1.Y -> B2 (buffer, drive 2) A
  E->E  B2.Y -> divider D1 (two latches, drive 2) CK
  C->C  D1: L1a.QC -> L1b.D, L1b.QCN -> L1a.D          (latch drives latch)
  E->E  L1b.Q -> divider D2 (two latches, drive 1) CK
  C->C  D2: L2a.QC -> L2b.D, L2b.QCN -> L2a.D          (latch drives latch)
  E->E  L2b.Q -> B3 (buffer, drive 2) A
  C->C  B4 (buffer, drive 1, data pattern on A) YC -> L3 (latch, drive 2) D, L3 clocked by B2

Checks (each a failure of the chain):
  logic   D1 toggles once per clock period, D2 once per two, B3 follows D2, L3 samples the data
          pattern at the end of every CK-high half;
  swing   every driven pair's settled |diff| in the swing band of spec §3.2;
  level   every driven net's settled high and low inside the window of the level of the input
          pins it feeds (spec §3.1);
  Vce     every HBT of every extracted cell in the deck at or under the Vce limit (spec §2.2)
          over the whole run.

    python3 postlayout/compat.py [-j N]                -> reports/compat.md
    python3 postlayout/compat.py --stage S [--corner C] -> one chain's failures, or "pass"
    make compat

A chain is data (build()) until run() writes its deck: tests/test_19_compat.py reconnects a
copy (L3's D/DN on B4's E-level Y/YN, a pair the plan forbids) and the bench must fail it.
"""
import argparse
import concurrent.futures as cf
import dataclasses
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "postlayout"))
import pl  # noqa: E402
from nicel import spec  # noqa: E402

rs = pl.rs
cells = pl.lib_cells
# Chain clock. The bench checks levels and SETTLED swing, so every output must settle inside a
# half-period: at 4 GHz the FCCS buffers' light-load delay after extraction (~25 ps, more than
# 10 % of the 125 ps half-period) puts the 90 % sample inside their next edge. The 4 GHz run
# stays in the report as a figure (section 'At 4 GHz', targets row compat_settled_4ghz).
F = 2e9
F_FAST = 4e9
DATA = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]
EH, EL = pl.EF_HI, pl.EF_LO
VCE_LIMIT = rs.VCE_LIMIT                # spec §2.2
# {level: ((high min, high max), (low min, low max))} in V, spec §3.1
WINDOW = {r["level"]: ((r["high min"], r["high max"]), (r["low min"], r["low max"]))
          for r in spec.table("level_window")}


def pick(cls, stage, drive):
    got = [c for c in cells.where(cls=cls, output_stage=stage) if cells.facts(c)["drive"] == drive]
    if len(got) != 1:
        raise SystemExit(f"compat: need one {cls} of stage {stage} drive {drive}, found {got}")
    return got[0]


def renamed(cell):
    """The extracted subckt with every internal net renamed n<k> (kpex names such as \\$11 are
    not addressable as ngspice vectors), and its HBTs as (c, b, e) node names."""
    name, ports, body = pl.read_subckt(pl.pex_path(cell).read_text())
    ren, out, hbts = {}, [], []

    def n(x):
        if x in ports:
            return x
        return ren.setdefault(x, f"n{len(ren)}")
    for tok in body:
        if tok[0][0] in "Cc":
            tok = [tok[0], n(tok[1]), n(tok[2])] + tok[3:]
        else:
            mi = max(i for i, t in enumerate(tok) if "=" not in t)
            tok = [tok[0]] + [n(x) for x in tok[1:mi]] + tok[mi:]
            if pl.is_npn(tok):
                hbts.append((tok[0], tok[1], tok[2], tok[3]))
        out.append(tok)
    return pl.write_subckt(name, ports, out), ports, hbts


def pwl(values, hi, lo, slot, shift=0.0, tr=15e-12):
    pts = [(0.0, hi if values[0] else lo)]
    for i in range(1, len(values)):
        if values[i] != values[i - 1]:
            t = i * slot + shift
            pts += [(t, hi if values[i - 1] else lo), (t + tr, hi if values[i] else lo)]
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in pts) + ")"


@dataclasses.dataclass
class Chain:
    """One chain as data: its sources (deck lines), its instances (name, cell, {pin: net}) and
    the pairs it judges (what, true net, complement net, level of the receiving input pins).
    run() writes the deck from it, so a test can edit a copy (reconnect an input) and run that."""
    stage: str
    corner: str
    f: float
    sources: list[str]
    insts: list[tuple[str, str, dict[str, str]]]
    pairs: list[tuple[str, str, str, str]]


def build(stage, corner, f=F) -> Chain:
    """The chain of the module docstring for one output stage and corner, clock f."""
    T = 1 / f
    b1, b2 = pick("buffer", stage, 1), pick("buffer", stage, 2)
    l1, l2 = pick("latch", stage, 1), pick("latch", stage, 2)
    lines = ["Vvee vee 0 -2.5", "Vvcc vcc 0 0", f"Xbias vbias vcc vee vee {cells.bias()}",
             f"Va a0 0 pulse({EL} {EH} 0 15p 15p {T / 2 - 15e-12:.5e} {T:.5e})",
             f"Van an0 0 pulse({EH} {EL} 0 15p 15p {T / 2 - 15e-12:.5e} {T:.5e})",
             f"Vd d0 0 {pwl(DATA, EH, EL, T, 0.75 * T)}",
             f"Vdn dn0 0 {pwl([1 - x for x in DATA], EH, EL, T, 0.75 * T)}",
             # a start kick on each divider (the symmetric state is an equilibrium)
             "Ik1 0 u1c pulse(0 0.5m 0 2p 2p 20p 1)", "Ik2 0 w1c pulse(0 0.5m 0 2p 2p 20p 1)"]
    B = lambda a, an, y, yn, yc, ycn: dict(A=a, AN=an, Y=y, YN=yn, YC=yc, YCN=ycn)  # noqa: E731
    L = lambda d, dn, ck, ckn, q, qn, qc, qcn: dict(D=d, DN=dn, CK=ck, CKN=ckn, Q=q, QN=qn, QC=qc, QCN=qcn)  # noqa: E731
    insts = [("xb1", b1, B("a0", "an0", "y1", "yn1", "yc1", "ycn1")),
             ("xb2", b2, B("y1", "yn1", "ck", "ckn", "yc2", "ycn2")),
             ("xd1a", l2, L("u2cn", "u2c", "ck", "ckn", "u1", "u1n", "u1c", "u1cn")),
             ("xd1b", l2, L("u1c", "u1cn", "ckn", "ck", "u2", "u2n", "u2c", "u2cn")),
             ("xd2a", l1, L("w2cn", "w2c", "u2", "u2n", "w1", "w1n", "w1c", "w1cn")),
             ("xd2b", l1, L("w1c", "w1cn", "u2n", "u2", "w2", "w2n", "w2c", "w2cn")),
             ("xb3", b2, B("w2", "w2n", "y3", "yn3", "yc3", "ycn3")),
             ("xb4", b1, B("d0", "dn0", "y4", "yn4", "yc4", "ycn4")),
             ("xl3", l2, L("yc4", "ycn4", "ck", "ckn", "q3", "q3n", "q3c", "q3cn"))]
    sh = cells.short
    pairs = [(f"E->E {sh(b1)} Y -> {sh(b2)} A", "y1", "yn1", "E"),
             (f"E->E {sh(b2)} Y -> {sh(l2)} CK", "ck", "ckn", "E"),
             (f"C->C {sh(l2)} QC -> {sh(l2)} D", "u1c", "u1cn", "C"),
             (f"E->E {sh(l2)} Q -> {sh(l1)} CK", "u2", "u2n", "E"),
             (f"C->C {sh(l1)} QC -> {sh(l1)} D", "w1c", "w1cn", "C"),
             (f"E->E {sh(l1)} Q -> {sh(b2)} A", "w2", "w2n", "E"),
             (f"C->C {sh(b1)} YC -> {sh(l2)} D", "yc4", "ycn4", "C")]
    return Chain(stage, corner, f, lines, insts, pairs)


def run(ch: Chain, tag=None) -> dict:
    """Simulate a chain and judge it (logic, swing, levels, Vce): a result dict, its failures
    in 'fails'."""
    stage, corner, f, pairs = ch.stage, ch.corner, ch.f, ch.pairs
    T = 1 / f
    insts = ch.insts
    sub = {c: renamed(c) for c in dict.fromkeys([cells.bias()] + [c for _, c, _ in insts])}
    lines = ch.sources + [pl.inst(name, cell, nodes) for name, cell, nodes in insts]
    vce = []
    for name, cell, nodes in insts:
        ports = sub[cell][1]
        for hn, c, b, e in sub[cell][2]:
            def node(x):
                if x in ports:
                    return nodes.get(x) or {"VBIAS": "vbias", "VCC": "vcc", "VEE": "vee"}.get(x) or \
                        f"{name}_{x.lower()}"
                return f"{name}.{x}"
            vce.append((f"{name}.{hn}", node(c), node(e)))
    nets = sorted({n for p in pairs for n in p[1:3]} | {"y3", "yn3", "q3", "q3n", "u2", "u2n", "w2", "w2n"})
    vnodes = sorted({x for _, c, e in vce for x in (c, e)} - {"vcc", "vee"})
    vecs = [f"v({n})" for n in nets] + [f"v({n})" for n in vnodes if n not in nets]
    tstop = len(DATA) * T
    deck = "\n".join([f"* compat {stage} {corner}", rs.header(corner, "\n\n".join(s[0] for s in sub.values())),
                      "\n".join(lines),
                      f".control\ntran 0.5p {tstop:.5e} 0 {pl.TMAX}\nwrdata out.txt {' '.join(vecs)}\n.endc\n.end\n"])
    tag = tag or f"compat_{stage}_{corner}"
    fails = []
    try:
        data = pl.ngspice(tag, deck, vecs, timeout=3600)    # a hang guard: past it, Hung
    except pl.rs.runs.Hung:
        raise                                     # a hang is no verdict: the run stops, "hung"
    except Exception as ex:                       # a deck that does not run is a failed check
        return dict(stage=stage, corner=corner, rows=[], fails=[f"{tag}: simulation failed: {ex}"],
                    logic_ok=False, vce=None)
    t = data["time"]
    v = lambda n: data[f"v({n})"] if n not in ("vcc", "vee") else [0.0 if n == "vcc" else -2.5] * len(t)  # noqa: E731
    dif = lambda a, b: [x - y for x, y in zip(v(a), v(b))]  # noqa: E731
    t0 = 4 * T
    tol = rs.SWING_TOL if corner == "typ" else rs.SWING_TOL_CORNER
    rows = []
    for what, a, b, lvl in pairs:
        y = dif(a, b)
        cr = [c[0] for c in rs.crossings(t, y, t0) if c[0] < tstop]
        dd = {"time": t, "y": y, "a": v(a)}
        pk = [abs(rs.at(dd, "y", p + 0.9 * (q - p))) for p, q in zip(cr, cr[1:])]
        lv = [rs.at(dd, "a", p + 0.9 * (q - p)) for p, q in zip(cr, cr[1:])]
        hi, lo = (max(lv), min(lv)) if lv else (None, None)
        sw0, sw1 = (min(pk), max(pk)) if pk else (0.0, 0.0)
        (h0, h1), (l0, l1) = WINDOW[lvl]
        ok_sw = bool(pk) and sw0 >= (1 - tol) * pl.SWING and sw1 <= (1 + tol) * pl.SWING
        ok_lv = hi is not None and h0 <= hi <= h1 and l0 <= lo <= l1
        if not ok_sw:
            fails.append(f"{tag}: {what}: settled swing {sw0 * 1e3:.0f}-{sw1 * 1e3:.0f} mV outside "
                         f"{pl.SWING * 1e3:.0f} mV +-{tol * 100:.0f} %")
        if not ok_lv:
            fails.append(f"{tag}: {what}: levels high {hi} / low {lo} V outside the {lvl}-level window")
        rows.append(dict(what=what, sw=(sw0, sw1), hi=hi, lo=lo, ok=ok_sw and ok_lv))
    periods = (tstop - t0) * f
    cnt = lambda a, b: len(rs.crossings(t, dif(a, b), t0))  # noqa: E731
    c1, c2, c3 = cnt("u2", "u2n"), cnt("w2", "w2n"), cnt("y3", "yn3")
    logic = []
    if abs(c1 - periods) > 1:
        logic.append(f"divider 1 (latch QC->D): {c1} output edges in {periods:.0f} clock periods")
    if abs(c2 - periods / 2) > 1:
        logic.append(f"divider 2: {c2} output edges in {periods:.0f} clock periods")
    if abs(c3 - c2) > 1:
        logic.append(f"buffer after divider 2: {c3} edges, divider {c2}")
    dq = {"time": t, "y": dif("q3", "q3n")}
    bad = sum(1 for i in range(2, len(DATA))
              if not ((rs.at(dq, "y", i * T + 0.5 * T - 15e-12) > pl.LOGIC_THR) if DATA[i - 1]
                      else (rs.at(dq, "y", i * T + 0.5 * T - 15e-12) < -pl.LOGIC_THR)))
    if bad:
        logic.append(f"latch fed by a buffer's D source: {bad} wrong samples of {len(DATA) - 2}")
    fails += [f"{tag}: logic: {m}" for m in logic]
    vmax, who = -1.0, None
    for hn, c, e in vce:
        x = max(a - b for a, b in zip(v(c), v(e)))
        if x > vmax:
            vmax, who = x, hn
    if vmax > VCE_LIMIT:
        fails.append(f"{tag}: Vce {vmax:.3f} V at {who} over the {VCE_LIMIT} V limit")
    return dict(stage=stage, corner=corner, rows=rows, fails=fails, logic_ok=not logic, vce=vmax,
                vce_who=who, counts=(c1, c2, c3, periods), bad=bad)


def chain(stage, corner, tag=None, f=F) -> dict:
    """build() and run() the chain of one output stage and corner."""
    return run(build(stage, corner, f), tag)


def stages():
    return sorted({cells.facts(c)["output_stage"] for c in cells.logic()})


def report(j):
    t0 = time.time()
    with cf.ProcessPoolExecutor(j) as ex:
        J = {(s, c): ex.submit(chain, s, c) for s in stages() for c in rs.CORNERS}
        JF = {s: ex.submit(chain, s, "typ", f"compat_{s}_typ_4ghz", F_FAST) for s in stages()}
        R = {k: f.result() for k, f in J.items()}
        RF = {k: f.result() for k, f in JF.items()}
    fails = [x for r in R.values() for x in r["fails"]]
    first = next(iter(R.values()))
    L = ["# Compatibility bench on the extracted cells (spec §3.1)", "",
         "Generated by `make compat` (`python3 postlayout/compat.py`; decks in build/postlayout/compat_*). "
         "Every (output level, input level) pair the pin-level plan allows (reports/design.md section 1), "
         "an extracted driver into an extracted receiver (kpex netlists, VBIAS from the extracted bias cell), "
         f"one chain per output stage and corner, clock {F / 1e9:.0f} GHz. A latch drives a latch (QC into D) in "
         "both dividers of every chain. Swing = settled |diff| at 90 % of every half-period after 4 clock periods "
         "(min-max); levels = the true net's settled high / low, checked against the window of the receiving "
         "pins' level (C: high >= -0.15, low -0.50..-0.15 V; E: high -1.05..-0.75, low -1.40..-1.00 V); "
         "logic: divider 1 divides by 2, divider 2 by 4, the buffer after it follows, the latch fed by a "
         "buffer's YC samples the data; Vce over every HBT of every cell in the deck.", "",
         "| stage | corner | " + " | ".join(r["what"] for r in first["rows"]) + " | logic | max Vce V | result |",
         "|---|---|" + "---|" * (len(first["rows"]) + 3)]
    for (s, c), r in R.items():
        cellsx = " | ".join(f"{x['sw'][0] * 1e3:.0f}-{x['sw'][1] * 1e3:.0f} mV ({x['hi']:.2f}/{x['lo']:.2f} V)"
                            for x in r["rows"])
        L.append(f"| {s} | {c} | {cellsx} | {'ok' if r['logic_ok'] else 'FAIL'} | "
                 f"{r['vce']:.3f} ({r['vce_who']}) | {'pass' if not r['fails'] else 'FAIL'} |")
    L += ["", "Cells in each cell: settled swing min-max (true net high / low).", "",
          "## At 4 GHz", "",
          f"The same chains at typ with a {F_FAST / 1e9:.0f} GHz clock (a figure, not a check of the plan): the "
          "smallest settled swing of any E-level pair, and the logic.", "",
          "| stage | clock GHz | min settled E-level swing mV | logic |", "|---|---|---|---|"]
    for s, r in RF.items():
        e = [x["sw"][0] for x in r["rows"] if x["what"].startswith("E->E")]
        L.append(f"| {s} | {F_FAST / 1e9:.0f} | {min(e) * 1e3:.0f} | {'ok' if r['logic_ok'] else 'FAIL'} |")
    L += ["", f"Run time: {time.time() - t0:.0f} s wall with -j {j}."]
    if fails:
        L += ["", "FAILED: " + "; ".join(fails)]
    (ROOT / "reports" / "compat.md").write_text("\n".join(L) + "\n")
    print("\n".join(L))
    return 1 if fails else 0


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=rs.runs.jobs())
    ap.add_argument("--stage", default=None)
    ap.add_argument("--corner", default="typ")
    a = ap.parse_args(argv)
    rs.kit.require(rs.SPICEINIT)  # a missing kit stops here, before anything is written
    pl.BUILD.mkdir(parents=True, exist_ok=True)
    if a.stage:
        r = chain(a.stage, a.corner)
        print("\n".join(r["fails"]) or "pass")
        return 1 if r["fails"] else 0
    return report(a.j)


if __name__ == "__main__":
    sys.exit(main())
