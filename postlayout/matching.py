#!/usr/bin/env python3
"""Matching study: plain vs common-centroid placement of the latch pairs.

The study latches (postlayout/matching/*.cdl) are the library latches with the three latch
pairs as two parallel units (m=2). The synthesiser builds each netlist twice:
  centroid  `nicel build` (as the netlist declares: `match centroid` -> B A | A B)
  plain     `nicel build --placement plain` (the same pairs as mirror pairs: A A | B B)
Both are extracted with kpex (2.5D, C) and simulated with the kit's mismatch sections.

The kit's models carry no position-dependent term (mc.hbt_position_terms), so a stated linear
gradient is applied by device position: a temperature gradient G along the row, through the
kit's own instance parameters (npn13G2 dtemp, rppd/rsil/nmos trise), dT = G * (x - W/2) with x
the centre of each extracted device (postlayout/device_positions.rb on kpex's LVS database).

  python3 postlayout/matching.py build            both placements of both latches, extracted
  python3 postlayout/matching.py report [-n 500]  -> reports/matching.md
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import os
import statistics as st
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mc  # noqa: E402
import pl  # noqa: E402

ROOT = pl.ROOT
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "extract"))
import kpex  # noqa: E402
from nicel import synth  # noqa: E402

NETLISTS = sorted((ROOT / "postlayout" / "matching").glob("*.cdl"))
PLACEMENTS = {"centroid": "declared", "plain": "plain"}   # report name -> nicel build --placement
OUT = ROOT / "build" / "matching"
GRADIENT = 0.01            # K/um (10 K/mm): a hot neighbour (e.g. an output driver) on one side
DT_PARAM = {"npn13G2": "dtemp", "rppd": "trise", "rsil": "trise", "sg13_lv_nmos": "trise"}


def build_one(cdl: Path, placement: str, out: Path = OUT) -> dict:
    """Build, extract with kpex and locate the devices of one study latch in one placement."""
    cell = cdl.stem
    d = out / placement / cell
    gds = synth.build(cdl, d, placement=PLACEMENTS[placement])
    res = kpex.extract_one(cell, gds, cdl, d / "pex")
    if res.get("errors") or res["lvs"] != "LVS match":
        raise RuntimeError(f"{cell} ({placement}): extraction: {res['lvs']} {res.get('errors')}")
    lvsdb = next((d / "pex" / "kpex").glob(f"*/{cell}.lvsdb.gz"))
    pos = d / f"{cell}.positions.json"
    p = subprocess.run(["klayout", "-b", "-r", str(ROOT / "postlayout" / "device_positions.rb"),
                        "-rd", f"lvsdb={lvsdb}", "-rd", f"cell={cell}", "-rd", f"out={pos}"],
                       capture_output=True, text=True)
    if p.returncode != 0 or not pos.exists():
        raise RuntimeError(f"{cell} ({placement}): device positions: {p.stderr[-500:]}")
    return {"cell": cell, "placement": placement, "cdl": cdl, "gds": gds, "pex": Path(res["pex"]), "positions": pos,
            "width": json.loads(Path(str(gds) + ".json").read_text())["width"]}


def build_all(out: Path = OUT, jobs: int = 4) -> list[dict]:
    kpex.ensure_venv()
    todo = [(c, p) for c in NETLISTS for p in PLACEMENTS]
    with cf.ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(lambda cp: build_one(cp[0], cp[1], out), todo))


CDL_PREFIX = {"npn13G2": "Q", "rppd": "R", "rsil": "R", "ptap1": "R", "ntap1": "R", "sg13_lv_nmos": "M"}


def centroid_devices(cdl_path: Path) -> set[str]:
    return {n for kind, names, _ in synth.cdl.parse(cdl_path).matches if kind == "centroid" for n in names}


def graded(b: dict, gradient: float, only: set[str] | None = None) -> str:
    """The extracted netlist with devices warmed by gradient * (x - W/2) (K, um); only: just
    the units of these CDL devices (named through kpex's LVS cross-reference)."""
    pos = json.loads(Path(b["positions"]).read_text())
    name, ports, body = pl.read_subckt(Path(b["pex"]).read_text())
    axis = b["width"] / 2

    def cdl_name(tok):
        """X$7 -> $7 in the LVS database -> its schematic unit 1_U2 -> CDL device Q1."""
        p = pos.get(tok[0][1:])
        if not p or not p["schematic"]:
            raise RuntimeError(f"{b['pex']}: device {tok[0]} has no position or schematic device in {b['positions']}")
        return CDL_PREFIX[p["class"]] + p["schematic"].upper(), p["x"]

    # Devices in schematic order (Q1_U1, Q1_U2, ...), capacitors after: ngspice hands out the
    # mismatch draws in instance order, so the k-th draw of a seed goes to the same schematic
    # unit in both placements (paired samples), whatever order kpex extracted them in.
    devs = sorted((cdl_name(t) + (t,) for t in body if t[0][0] in "Xx"), key=lambda d: d[0])
    out = []
    for unit, x, tok in devs:
        tok = list(tok)
        model = next((t for t in tok[1:] if t in DT_PARAM), None)
        if model:
            sch = unit.split("_U")[0]                # Q1_U2 -> Q1
            if only is None or sch in only:
                tok.append(f"{DT_PARAM[model]}={gradient * (x - axis):.5g}")
        out.append(tok)
    return pl.write_subckt(name, ports, out + [t for t in body if t[0][0] not in "Xx"])


def nominal_offset(b: dict, gradient: float, tag: str, pex_dir=None, only=None) -> float:
    """D-DN at Q = QN without mismatch: the offset the gradient alone causes (V).
    pex_dir: where the extracted bias cell is (default build/extract)."""
    r = mc.offset_worker(b["cell"], 1, 1, "nom", tag, pex_dir, graded(b, gradient, only))
    return r[0]["off"]


def brace(names: list[str]) -> str:
    """Names written once with their differing middles in braces: a_{x,y}_b."""
    pre = os.path.commonprefix(names)
    suf = os.path.commonprefix([n[len(pre):][::-1] for n in names])[::-1]
    mids = [n[len(pre):len(n) - len(suf)] for n in names]
    return pre + "{" + ",".join(mids) + "}" + suf if len(names) > 1 else names[0]


def cmd_build(a) -> int:
    for b in build_all(OUT, a.j):
        print(f"{b['cell']} {b['placement']}: {b['gds']} width {b['width']} um -> {b['pex']}")
    return 0


def cmd_report(a) -> int:
    t0 = time.time()
    pl.BUILD.mkdir(parents=True, exist_ok=True)
    mc.fixed_res_lib()
    builds = build_all(OUT, a.j)
    G = a.gradient
    cases = {"none": (0.0, None, True), "all": (G, None, True), "pairs": (G, "pairs", False)}  # name: (G, devices, MC?)
    per = [a.n // a.j + (1 if i < a.n % a.j else 0) for i in range(a.j)]
    jobs = {}
    with cf.ProcessPoolExecutor(a.j) as ex:
        for b in builds:
            pairs = centroid_devices(b["cdl"])
            for case, (g, only, run_mc) in cases.items():
                text = graded(b, g, pairs if only else None)
                key = (b["cell"], b["placement"], case)
                tag = f"match_{b['cell']}_{b['placement']}_{case}"
                # the same seeds for every placement and gradient: paired samples
                for i, m in enumerate(per if run_mc else []):
                    jobs[key + (i,)] = ex.submit(mc.offset_worker, b["cell"], m, 7000 + 97 * i, "local",
                                                 f"{tag}_{i}", None, text)
                jobs[key + ("nom",)] = ex.submit(mc.offset_worker, b["cell"], 1, 1, "nom", f"{tag}_nom", None, text)
        R = {k: f.result() for k, f in jobs.items()}
    el = time.time() - t0
    what = {"none": "none", "all": f"{G * 1000:g} K/mm, every device",
            "pairs": f"{G * 1000:g} K/mm, centroid pairs (Q1-Q6) only"}
    L = ["# Matching: plain vs common-centroid placement of the latch pairs", "",
         "Generated by `make mc` (`python3 postlayout/matching.py report -n N`). Study latches "
         f"`postlayout/matching/{brace([n.name for n in NETLISTS])}`: the library latches with the data "
         "(Q1/Q2), hold (Q3/Q4) and clock (Q5/Q6) pairs as two parallel units each (m=2, same "
         "tail current, so half the current density per unit). One netlist per latch, two layouts "
         "from the synthesiser: **centroid** (`nicel build`: `match centroid` -> B A | A B about "
         "the cell axis) and **plain** (`nicel build --placement plain`: A A | B B, mirror pairs). "
         "Both are kit-DRC clean, match the kit LVS (the deck combines the units into m=2) and "
         "pass the symmetry deck (centroid check, resp. mirror check with `--placement plain`); "
         "tests/test_13_matching.py.", "",
         "Statistics: local mismatch as in reports/mc.md (hbt_typ_mismatch, mos_tt_mismatch, "
         "corrected resistor mismatch copy), typ, 27 C, the same seeds for every row (paired "
         "samples). Offset and swing: the DC sweep of reports/mc.md. Nominal offset: the same "
         "sweep without mismatch (what the gradient alone does).", "",
         "**Gradient (stated, not from the kit):** the kit's models have no position-dependent "
         "term (reports/mc.md), so a linear temperature gradient along the row is applied by "
         f"device position: dT = G * (x - W/2), G = {G * 1000:g} K/mm, through the kit's "
         "own instance parameters (npn13G2 `dtemp`, rppd/rsil/nmos `trise`); x = centre of each "
         "extracted device, read from kpex's LVS database (postlayout/device_positions.rb), which "
         "also names each unit's schematic device. 10 K/mm is what a few mW of neighbouring "
         "dissipation can give across a cell: a chosen stress, not a kit figure.", "",
         "| cell | placement | width um | gradient | nominal offset mV | offset mean mV | offset sigma mV "
         "| swing Q high sigma mV | samples |", "|---|---|---|---|---|---|---|---|---|"]
    for b in builds:
        for case, (g, only, run_mc) in cases.items():
            key = (b["cell"], b["placement"], case)
            nom = R[key + ("nom",)][0]["off"]
            if run_mc:
                xs = [r for i in range(a.j) for r in R[key + (i,)]]
                offs = [r["off"] for r in xs if r["off"] is not None]
                mo, so = mc.sig(offs)
                stat = (f"{mo * 1e3:+.3f} | {so * 1e3:.3f} | {st.stdev([r['sw_hi'] for r in xs]) * 1e3:.2f} | "
                        f"{len(offs)}")
            else:
                stat = "- | - | - | nominal only"
            L.append(f"| {b['cell']} | {b['placement']} | {b['width']:.2f} | {what[case]} | {nom * 1e3:+.4f} | {stat} |")
    L += ["", "## What the difference comes from", ""]
    for cell in sorted({b["cell"] for b in builds}):
        def offs(p, case):
            return [r["off"] for i in range(a.j) for r in R[(cell, p, case, i)]]
        d0 = [x - y for x, y in zip(offs("plain", "none"), offs("centroid", "none"))]
        dg = [x - y for x, y in zip(offs("plain", "all"), offs("centroid", "all"))]
        L.append(f"- {cell}: paired offset difference plain - centroid, no gradient: mean "
                 f"{st.mean(d0) * 1e3:+.4f} mV, sigma {st.stdev(d0) * 1e3:.4f} mV; with the gradient on "
                 f"every device: mean {st.mean(dg) * 1e3:+.4f} mV, sigma {st.stdev(dg) * 1e3:.4f} mV.")
    L += ["", "Without a gradient the two placements give the same offset and swing statistics "
          "sample by sample: the mismatch draws are per instance and position-blind, and the "
          "only layout difference in the netlists is extracted wiring capacitance, which does "
          "not enter a DC offset (the C-only extraction carries no wire resistance; "
          "extract/README.md bounds it). With the gradient on the centroid pairs only, the "
          "common-centroid layout cancels it (nominal offset ~0) and the plain one does not. "
          "With the gradient on every device the common-centroid latch keeps a residual: the "
          "load resistors R1/R2 and the output followers are single devices mirrored about the "
          "axis, so they sit at +-x and see different temperatures; no placement of single "
          "devices can cancel that. The spread (sigma) does not change with a linear gradient, "
          "which shifts every sample alike. Common-centroid costs nothing in width here (the "
          "same units in another order).", "",
          f"Run time: {el:.0f} s wall with -j {a.j}."]
    (ROOT / "reports" / "matching.md").write_text("\n".join(L) + "\n")
    print("\n".join(L))
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cmd", choices=["build", "report"])
    ap.add_argument("-n", type=int, default=500)
    ap.add_argument("-j", type=int, default=pl.rs.runs.jobs())
    ap.add_argument("--gradient", type=float, default=GRADIENT, help="K/um along the row")
    a = ap.parse_args(argv)
    pl.rs.kit.require(pl.rs.SPICEINIT)  # a missing kit stops here, before anything is written
    return cmd_build(a) if a.cmd == "build" else cmd_report(a)


if __name__ == "__main__":
    sys.exit(main())
