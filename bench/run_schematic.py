#!/usr/bin/env python3
"""Schematic-level benches for the Nicel ECL cells (ngspice + IHP SG13G2 models).

Reads the committed CDL netlists (cells/<cell>/<cell>.cdl), converts them to
ngspice form (Q/R/M lines -> X lines on the kit's model subcircuits, sub! made a
port), fills the deck templates in bench/*.sp and runs all corners in parallel.
Results (decks, raw columns) go to build/bench/; the summary goes to
reports/schematic.md. Exit status is non-zero if a check fails.

Usage: python3 bench/run_schematic.py [-j N]
"""
import argparse
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
BUILD = ROOT / "build" / "bench"
REPORT = ROOT / "reports" / "schematic.md"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

VEE = -2.5
VCE_LIMIT = 1.5
SWING_NOM = 0.300      # stated single-ended swing at typ (V)
SWING_TOL = 0.10       # allowed relative deviation at typ
SWING_TOL_CORNER = 0.25  # allowed relative deviation at slow/fast
CELLS = ["nicel__buf_ef_1", "nicel__buf_fccs_1", "nicel__dlat_ef_1",
         "nicel__dlat_fccs_1", "nicel__bias_1", "nicel__tap_1", "nicel__fill_1"]
CORNERS = {
    "typ": dict(hbt="hbt_typ", res="res_typ", mos="mos_tt", temp=27),
    "slow": dict(hbt="hbt_wcs", res="res_wcs", mos="mos_ss", temp=85),
    "fast": dict(hbt="hbt_bcs", res="res_bcs", mos="mos_ff", temp=-40),
}
LOADS = {"10f": "10f", "0.3p": "0.3p"}
BIAS_FANOUT = [1, 8, 16, 32]


# ---------------------------------------------------------------- CDL -> ngspice
class Cell:
    def __init__(self, name, ports, lines):
        self.name, self.ports, self.lines = name, ports, lines
        self.hbts = []      # (inst, c, b, e)
        self.sources = []   # HBT instances with base on VBIAS (current sources)


def parse_cdl(path):
    cells = {}
    cur = None
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0].upper() == ".SUBCKT":
            cur = Cell(tok[1], tok[2:], [])
        elif tok[0].upper() == ".ENDS":
            cells[cur.name] = cur
            cur = None
        elif cur is not None:
            cur.lines.append(tok)
    return cells


def to_ngspice(cell):
    """Return ngspice subckt text; HBT collectors of current sources get an ammeter."""
    out = [f".subckt {cell.name} {' '.join(cell.ports)} subn"]
    for tok in cell.lines:
        name = tok[0]
        kind = name[0].upper()
        nodes = ["subn" if n == "sub!" else n for n in tok]
        params = {k: v for k, v in (p.split("=") for p in tok if "=" in p)}
        if kind == "Q":
            c, b, e, s, model = nodes[1:6]
            cell.hbts.append((name, c, b, e))
            cn = c
            if b == "VBIAS":
                cn = f"amm_{name}"
                out.append(f"Vamm{name} {c} {cn} 0")
                cell.sources.append(name)
            out.append(f"X{name} {cn} {b} {e} {s} {model} Nx={params.get('Nx', '1')}")
        elif kind == "R":
            model = [t for t in tok if "=" not in t][-1]
            if model in ("ptap1", "ntap1"):
                out.append(f"X{name} {nodes[1]} {nodes[2]} {model}")
            else:
                out.append(f"X{name} {nodes[1]} {nodes[2]} {nodes[3]} {model} "
                           f"w={params['w']} l={params['l']}")
        elif kind == "M":
            d, g, s, b, model = nodes[1:6]
            out.append(f"X{name} {d} {g} {s} {b} {model} w={params['w']} "
                       f"l={params['l']} ng={params.get('ng', '1')}")
        else:
            raise SystemExit(f"{cell.name}: unsupported device line {' '.join(tok)}")
    out.append(f".ends {cell.name}")
    return "\n".join(out)


def load_cells():
    cells = {}
    for c in CELLS:
        p = ROOT / "cells" / c / f"{c}.cdl"
        if p.exists():
            cells.update(parse_cdl(p))
    text = "\n\n".join(to_ngspice(c) for c in cells.values())
    return cells, text


def header(corner, subckts):
    k = CORNERS[corner]
    return (f".lib cornerHBT.lib {k['hbt']}\n.lib cornerRES.lib {k['res']}\n"
            f".lib cornerMOSlv.lib {k['mos']}\n.temp {k['temp']}\n"
            f".options savecurrents=0 reltol=1e-4\n\n{subckts}\n")


def instances(deck, cells):
    """Instances of our cells in a deck: list of (inst, cell, {port: net})."""
    res = []
    for line in deck.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Xx" and tok[-1] in cells:
            cell = cells[tok[-1]]
            nets = tok[1:-1]
            res.append((tok[0].lower(), cell, dict(zip(cell.ports + ["subn"], nets))))
    return res


def netname(inst, pmap, node):
    if node in pmap:
        n = pmap[node].lower()
    else:
        n = f"{inst}.{node}".lower()
    return n


def vec(n):
    return "0" if n in ("0", "gnd") else f"v({n})"


# ---------------------------------------------------------------- running
def run_deck(tag, template, fill, cells, subckts, corner, extra_vectors):
    d = BUILD / tag
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, d / ".spiceinit")
    deck0 = template.format(header="{header}", out="{out}", vectors="{vectors}", **fill)
    insts = instances(deck0, cells)
    vecs = list(extra_vectors)
    hbt_nodes = []
    for inst, cell, pmap in insts:
        for q, c, b, e in cell.hbts:
            cn, en = netname(inst, pmap, c), netname(inst, pmap, e)
            hbt_nodes.append((inst, cell.name, q, cn, en))
            for n in (cn, en):
                if n not in ("0",) and vec(n) not in vecs:
                    vecs.append(vec(n))
        for q in cell.sources:
            vecs.append(f"i(v.{inst}.vamm{q.lower()})")
    deck = deck0.replace("{header}", header(corner, subckts)).replace(
        "{out}", "out.txt").replace("{vectors}", " ".join(vecs))
    (d / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env,
                       capture_output=True, text=True, timeout=900)
    (d / "ngspice.log").write_text(p.stdout + p.stderr)
    if not (d / "out.txt").exists():
        raise RuntimeError(f"{tag}: ngspice produced no output, see {d}/ngspice.log")
    rows = []
    for line in (d / "out.txt").read_text().splitlines():
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            continue
    # wrdata: x y pairs per vector
    data = {"time": [r[0] for r in rows]}
    for i, v in enumerate(vecs):
        data[v] = [r[2 * i + 1] for r in rows]
    data["_hbt"] = hbt_nodes
    return data


def col(data, n):
    if n == "0":
        return [0.0] * len(data["time"])
    return data[vec(n)] if vec(n) in data else data[n]


def vce_max(data):
    """Max Vce per HBT over the whole run: {(inst, q): (vce, cell)}."""
    res = {}
    for inst, cname, q, cn, en in data["_hbt"]:
        vc, ve = col(data, cn), col(data, en)
        res[(inst, q)] = (max(a - b for a, b in zip(vc, ve)), cname)
    return res


def at(data, key, t):
    ts = data["time"]
    for i in range(1, len(ts)):
        if ts[i] >= t:
            f = (t - ts[i - 1]) / (ts[i] - ts[i - 1]) if ts[i] > ts[i - 1] else 0
            return data[key][i - 1] + f * (data[key][i] - data[key][i - 1])
    return data[key][-1]


def crossings(t, y, t0=0.0):
    res = []
    for i in range(1, len(t)):
        if t[i] < t0:
            continue
        if (y[i - 1] < 0 <= y[i]) or (y[i - 1] > 0 >= y[i]):
            f = -y[i - 1] / (y[i] - y[i - 1])
            res.append((t[i - 1] + f * (t[i] - t[i - 1]), 1 if y[i] > y[i - 1] else -1))
    return res


def diff(data, a, b):
    return [x - y for x, y in zip(col(data, a), col(data, b))]


# ---------------------------------------------------------------- benches
def bench_buf(dut, corner, load, cells, subckts):
    tpl = (BENCH / "buf_tran.sp").read_text()
    tag = f"buf_{dut}_{corner}_{load}"
    data = run_deck(tag, tpl, dict(dut=dut, cl=LOADS[load]), cells, subckts, corner,
                    ["v(a2)", "v(an2)", "v(y)", "v(yn)", "i(vvccd)"])
    t = data["time"]
    din = crossings(t, diff(data, "a2", "an2"), 0.3e-9)
    dout = crossings(t, diff(data, "y", "yn"), 0.3e-9)
    tp = {1: [], -1: []}
    for tc, s in din:
        nxt = [x for x in dout if x[0] > tc and x[1] == s]
        if nxt and nxt[0][0] - tc < 0.9e-9:
            tp[s].append(nxt[0][0] - tc)
    # static states: just before each input edge (t = 2.45n: A high; 3.45n: A low)
    st = {}
    for name, ts in (("Ahigh", 2.45e-9), ("Alow", 3.45e-9)):
        st[name] = dict(y=at(data, "v(y)", ts), yn=at(data, "v(yn)", ts),
                        i=-at(data, "i(vvccd)", ts),
                        tail=at(data, f"i(v.xdut.vammq5)", ts))
    return dict(tag=tag, tp=tp, st=st, vce=vce_max(data))


def bench_dlat(dut, corner, load, cells, subckts):
    tpl = (BENCH / "dlat_tran.sp").read_text()
    tag = f"dlat_{dut}_{corner}_{load}"
    data = run_deck(tag, tpl, dict(dut=dut, cl=LOADS[load]), cells, subckts, corner,
                    ["v(d)", "v(dn)", "v(ck)", "v(ckn)", "v(q)", "v(qn)", "i(vvccd)"])
    t = data["time"]
    dq = diff(data, "q", "qn")
    # logic check: expected Q at sample times
    expect = [(0.95e-9, 1), (1.95e-9, 0), (2.95e-9, 0), (3.95e-9, 1), (4.95e-9, 1), (5.95e-9, 0)]
    logic = [(ts, e, at(data, "__dq", ts) if False else None) for ts, e in expect]
    data["__dq"] = dq
    logic = [(ts, e, at(data, "__dq", ts)) for ts, e in expect]
    ok = all((v > 0.1) if e else (v < -0.1) for _, e, v in logic)
    # delays: D->Q (transparent, edge at 1.0n falling D) and CK->Q (edges 3.0n rise, 5.0n fall)
    ckc = crossings(t, diff(data, "ck", "ckn"), 0.3e-9)
    dc = crossings(t, diff(data, "d", "dn"), 0.3e-9)
    qc = crossings(t, dq, 0.3e-9)

    def after(tc, s):
        nxt = [x for x in qc if x[0] > tc and x[1] == s]
        return nxt[0][0] - tc if nxt and nxt[0][0] - tc < 0.9e-9 else None
    ck_edges = [x for x in ckc if x[1] == 1 and 2.9e-9 < x[0] < 5.5e-9]
    d_edges = [x for x in dc if 0.9e-9 < x[0] < 1.2e-9]
    tp = {"ck_lh": after(ck_edges[0][0], 1) if ck_edges else None,
          "ck_hl": after(ck_edges[1][0], -1) if len(ck_edges) > 1 else None,
          "d_hl": after(d_edges[0][0], -1) if d_edges else None}
    st = {}
    for name, ts in (("Qhigh", 0.95e-9), ("Qlow", 1.95e-9)):
        st[name] = dict(y=at(data, "v(q)", ts), yn=at(data, "v(qn)", ts),
                        i=-at(data, "i(vvccd)", ts), tail=at(data, "i(v.xdut.vammq7)", ts))
    return dict(tag=tag, tp=tp, st=st, vce=vce_max(data), logic=logic, logic_ok=ok)


def bench_bias(n, corner, cells, subckts):
    tpl = (BENCH / "bias_dc.sp").read_text()
    loads = ["Va a 0 -0.85", "Van an 0 -1.15"]
    for i in range(n):
        loads.append(f"Xl{i} a an y{i} yn{i} vbl vcc vee vee nicel__buf_ef_1")
    tag = f"bias_{corner}_n{n}"
    data = run_deck(tag, tpl, dict(n=n, loads="\n".join(loads)), cells, subckts, corner,
                    ["v(vbias)", "i(vbl)"])
    tails = [data[f"i(v.xl{i}.vammq5)"][0] for i in range(n)]
    efs = [data[f"i(v.xl{i}.vammq8)"][0] for i in range(n)]
    return dict(tag=tag, vbias=data["v(vbias)"][0], tail_first=tails[0], tail_last=tails[-1],
                ef=efs[0], ibase=data["i(vbl)"][0] / n, vce=vce_max(data))


# ---------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=8)
    ap.add_argument("--only", default="", help="run only benches whose cell name contains this (no report)")
    ap.add_argument("--corner", default="", help="with --only: one corner")
    args = ap.parse_args()
    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice not found")
    cells, subckts = load_cells()
    BUILD.mkdir(parents=True, exist_ok=True)
    jobs = {}
    if args.only:
        return quick(args, cells, subckts)
    with cf.ProcessPoolExecutor(max_workers=args.j) as ex:
        for corner in CORNERS:
            for load in LOADS:
                for dut in ("nicel__buf_ef_1", "nicel__buf_fccs_1"):
                    if dut in cells:
                        jobs[("buf", dut, corner, load)] = ex.submit(
                            bench_buf, dut, corner, load, cells, subckts)
                for dut in ("nicel__dlat_ef_1", "nicel__dlat_fccs_1"):
                    if dut in cells:
                        jobs[("dlat", dut, corner, load)] = ex.submit(
                            bench_dlat, dut, corner, load, cells, subckts)
            for n in BIAS_FANOUT:
                jobs[("bias", n, corner)] = ex.submit(bench_bias, n, corner, cells, subckts)
        res = {k: f.result() for k, f in jobs.items()}
    fails = []
    lines = report(res, cells, fails)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if fails:
        print("\nFAILED CHECKS:\n  " + "\n  ".join(fails))
        sys.exit(1)
    print("\nall checks passed")


def quick(args, cells, subckts):
    """Development helper: run the buffer/latch benches of matching cells, print raw figures."""
    with cf.ProcessPoolExecutor(max_workers=args.j) as ex:
        jobs = {}
        for corner in ([args.corner] if args.corner else CORNERS):
            for load in LOADS:
                for dut in cells:
                    if args.only not in dut:
                        continue
                    fn = bench_buf if "buf" in dut else bench_dlat if "dlat" in dut else None
                    if fn:
                        jobs[(dut, corner, load)] = ex.submit(fn, dut, corner, load, cells, subckts)
        for k, f in jobs.items():
            r = f.result()
            vm = max(r["vce"].items(), key=lambda kv: kv[1][0])
            print(k, {a: [round(x * 1e12, 1) for x in (v if isinstance(v, list) else [v or 0])]
                      for a, v in r["tp"].items()},
                  {n: {a: round(b, 5) for a, b in st.items()} for n, st in r["st"].items()},
                  "vce", vm[0], round(vm[1][0], 3), r.get("logic_ok", ""))


def fmt(x, scale=1.0, nd=1):
    return "n/a" if x is None else f"{x * scale:.{nd}f}"


def report(res, cells, fails):
    L = ["# Nicel schematic-level results (ngspice, IHP SG13G2 models)", "",
         "Generated by `python3 bench/run_schematic.py` (decks and raw data in build/bench/).",
         f"Supplies VCC = 0 V, VEE = {VEE} V. Corners: typ = hbt_typ/res_typ/mos_tt 27 C; "
         "slow = hbt_wcs/res_wcs/mos_ss 85 C; fast = hbt_bcs/res_bcs/mos_ff -40 C.",
         f"Stated swing {SWING_NOM*1e3:.0f} mV single-ended, tolerance +-{SWING_TOL*100:.0f} % "
         f"at typ and +-{SWING_TOL_CORNER*100:.0f} % at slow/fast. Vce limit {VCE_LIMIT} V.",
         "Delay = max(tpLH, tpHL) at the differential crossing, DUT driven by two nicel__buf_ef_1 "
         "(buffers, clock) or a 400 ohm collector-level source (latch data); load on each output.",
         "Static current = DUT current from VCC (all of it returns to VEE), power = I x 2.5 V, "
         "average of the two static states.", ""]
    L.append("| cell | corner | swing V | tail mA | Istatic mA | P mW | delay 10 fF ps | "
             "delay 0.3 pF ps | max Vce V | logic |")
    L.append("|---|---|---|---|---|---|---|---|---|---|")
    for kind, dut in (("buf", "nicel__buf_ef_1"), ("buf", "nicel__buf_fccs_1"),
                      ("dlat", "nicel__dlat_ef_1"), ("dlat", "nicel__dlat_fccs_1")):
        for corner in CORNERS:
            r10 = res.get((kind, dut, corner, "10f"))
            r3 = res.get((kind, dut, corner, "0.3p"))
            if r10 is None:
                continue
            sts = list(r10["st"].values())
            swing = min(abs(s["y"] - s["yn"]) for s in sts)
            tail = sum(s["tail"] for s in sts) / len(sts)
            ist = sum(s["i"] for s in sts) / len(sts)

            def dly(r):
                if kind == "buf":
                    v = [x for s in (1, -1) for x in r["tp"][s]]
                    return max(v) if v else None
                v = [r["tp"]["ck_lh"], r["tp"]["ck_hl"]]
                return None if None in v else max(v)
            vmax, worst = 0, ""
            for r in (r10, r3):
                for (inst, q), (v, cname) in r["vce"].items():
                    if v > vmax:
                        vmax, worst = v, f"{inst}.{q}"
                    if v >= VCE_LIMIT:
                        fails.append(f"{r['tag']}: {cname} {inst}.{q} Vce {v:.3f} V")
            tol = SWING_TOL if corner == "typ" else SWING_TOL_CORNER
            if abs(swing - SWING_NOM) > tol * SWING_NOM:
                fails.append(f"{dut} {corner}: swing {swing:.3f} V off {SWING_NOM} V by > {tol*100:.0f} %")
            logic = "-"
            if kind == "dlat":
                ok = r10["logic_ok"] and r3["logic_ok"]
                logic = "ok" if ok else "FAIL"
                if not ok:
                    fails.append(f"{dut} {corner}: latch logic check failed {r10['logic']} {r3['logic']}")
            d10, d3 = dly(r10), dly(r3)
            if d10 is None or d3 is None:
                fails.append(f"{dut} {corner}: no output transition")
            L.append(f"| {dut} | {corner} | {swing:.3f} | {tail*1e3:.3f} | {ist*1e3:.2f} | "
                     f"{ist*2.5e3:.2f} | {fmt(d10, 1e12)} | {fmt(d3, 1e12)} | {vmax:.3f} ({worst}) | {logic} |")
    L += ["", "Latch delay is clock-to-Q (max of Q rising and falling at the CK crossing). "
          "Latch D->Q (transparent, Q falling) at 10 fF / 0.3 pF, typ:"]
    for dut in ("nicel__dlat_ef_1", "nicel__dlat_fccs_1"):
        a, b = res.get(("dlat", dut, "typ", "10f")), res.get(("dlat", dut, "typ", "0.3p"))
        if a:
            L.append(f"- {dut}: {fmt(a['tp']['d_hl'], 1e12)} ps / {fmt(b['tp']['d_hl'], 1e12)} ps")
    L += ["", "Latch logic check (Q-QN in V at the end of each slot; expected 1,0,0(hold),1,1(hold),0), "
          "typ 10 fF:"]
    for dut in ("nicel__dlat_ef_1", "nicel__dlat_fccs_1"):
        a = res.get(("dlat", dut, "typ", "10f"))
        if a:
            L.append(f"- {dut}: " + ", ".join(f"{v:+.3f}" for _, _, v in a["logic"]))
    L += ["", "## Bias cell DC test (nicel__bias_1 feeding N nicel__buf_ef_1)", "",
          "| corner | N | VBIAS V | tail mA (first cell) | tail mA (last cell) | EF source mA | VBIAS load uA/cell | max Vce V |",
          "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for n in BIAS_FANOUT:
            r = res[("bias", n, corner)]
            vm = max(v for v, _ in r["vce"].values())
            for (inst, q), (v, cname) in r["vce"].items():
                if v >= VCE_LIMIT:
                    fails.append(f"{r['tag']}: {cname} {inst}.{q} Vce {v:.3f} V")
            L.append(f"| {corner} | {n} | {r['vbias']:.3f} | {r['tail_first']*1e3:.3f} | "
                     f"{r['tail_last']*1e3:.3f} | {r['ef']*1e3:.3f} | {r['ibase']*1e6:.2f} | {vm:.3f} |")
    return L


if __name__ == "__main__":
    main()
