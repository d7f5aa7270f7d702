"""Block flow driver (issue 6): cells -> OpenROAD -> merged GDS -> DRC, LVS -> STA.

    python3 block/run.py [--out build/block] [--skip-cells] [--damage]

Steps (each result is a line `key=value` in OUT/summary.txt, also printed):
  cells   python -m nicel build --out OUT/cells (the block uses its own GDS copy)
  flow    openroad -exit block/flow.tcl  -> OUT/nicel_block.{def,cdl,v}, route_violations
  merge   block/merge.sh -> OUT/nicel_block.gds (DEF + cells' GDS, KLayout)
  drc     python -m verify.drc (kit run_drc.py --no_density) -> drc_errors
  lvs     python -m verify.lvs (kit run_lvs.py) against OUT/nicel_block_lvs.cdl
          (cells' hand CDL + the block netlist from write_cdl) -> lvs
  sta     openroad block/sta.tcl, only when lib/nicel_typ_*.lib exists -> sta_*
--damage: also merge a copy of the DEF with one routed signal wire removed and run LVS on
it (lvs_damaged=, expected MISMATCH).
"""
from __future__ import annotations

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("FLOW_HOME", "/opt/orfs/flow")

from nicel import cells as lib  # noqa: E402  (the cells, found by folder, and their facts)
from verify.drc import run_drc  # noqa: E402
from verify.lvs import run_lvs  # noqa: E402

TOP = "nicel_block"


class Summary:
    def __init__(self, path: pathlib.Path):
        self.path = path
        self.data: dict[str, str] = {}
        path.write_text("")

    def __setitem__(self, k, v):
        self.data[k] = str(v)
        with self.path.open("a") as f:
            f.write(f"{k}={v}\n")
        print(f"BLOCK {k}={v}", flush=True)


def sh(cmd, log: pathlib.Path, **kw) -> tuple[int, float]:
    t0 = time.time()
    with log.open("w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=ROOT, **kw).returncode
    return rc, time.time() - t0


def lvs_netlist(out: pathlib.Path) -> pathlib.Path:
    """Cells' hand CDL + the block netlist written by OpenROAD (write_cdl), with sub! made
    an explicit port.

    Every cell's ptap ties VEE to the substrate net sub!, local to the cell's .SUBCKT. In the
    layout the substrate is one net through the whole block, so the extractor gives every
    cell a substrate port. Here each cell .SUBCKT gets sub! appended as its last port and
    every instance in the block gets the block-internal net nicel_sub there, so the
    schematic has the same one substrate net; it stays internal (no block port), as in
    the layout. (.GLOBAL sub! made it a block port and failed the strict port check.)"""
    parts = []
    for p in lib.netlists():
        lines = []
        for l in p.read_text().splitlines():
            if l.upper().startswith(".SUBCKT"):
                l += " sub!"
            lines.append(l)
        parts.append("\n".join(lines))
    text = (out / f"{TOP}.cdl").read_text()
    text = re.sub(r"\n\+", " ", text)                       # join continuation lines
    block = []
    for l in text.splitlines():
        if l.startswith("X"):
            *nets, master = l.split()
            l = " ".join(nets + ["nicel_sub", master])
        block.append(l)
    parts.append("\n".join(block))
    dst = out / f"{TOP}_lvs.cdl"
    dst.write_text("\n".join(parts) + "\n")
    return dst


def damage_def(src: pathlib.Path, dst: pathlib.Path) -> str:
    """Copy of the DEF with the routed wiring of one signal net removed; returns the net.

    The net chosen is the first one in the NETS section that has ROUTED wiring and whose
    name is a block-internal signal (ck0 if present)."""
    text = src.read_text()
    m = re.search(r"^NETS \d+ ;\n(.*?)^END NETS", text, re.S | re.M)
    body = m.group(1)
    nets = re.findall(r"^\s*- (\S+)(.*?);\s*$", body, re.S | re.M)
    names = [n for n, b in nets if "ROUTED" in b]
    victim = "ck0" if "ck0" in names else names[0]
    start = re.search(rf"^\s*- {re.escape(victim)} ", body, re.M).start()
    end = body.index(";\n", start) + 2
    net = body[start:end]
    cut = net.index("+ ROUTED")
    new_net = net[:cut].rstrip() + " ;\n"
    text = text.replace(net, new_net, 1)
    dst.write_text(text)
    return victim


def flow_env() -> dict[str, str]:
    """The cells block/flow.tcl places, from their facts: the logic cells (the row segments are
    sized for the widest), the tap, bias and filler cells, every cell's LEF and CDL."""
    return {"NICEL_LOGIC_CELLS": " ".join(lib.logic()), "NICEL_TAP_CELL": lib.one("tap"),
            "NICEL_BIAS_CELL": lib.bias(), "NICEL_FILL_CELL": lib.one("fill"),
            "NICEL_CELL_LEFS": " ".join(str(lib.path(c, "lef")) for c in lib.all_cells()),
            "NICEL_CELL_CDLS": " ".join(str(lib.cdl(c)) for c in lib.all_cells())}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="block/run.py")
    ap.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "block")
    ap.add_argument("--skip-cells", action="store_true", help="reuse OUT/cells")
    ap.add_argument("--damage", action="store_true")
    a = ap.parse_args(argv)
    out = a.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    s = Summary(out / "summary.txt")
    py = str(ROOT / ".venv" / "bin" / "python") if (ROOT / ".venv/bin/python").exists() else sys.executable

    cells = out / "cells"
    if not a.skip_cells:
        rc, t = sh([py, "-m", "nicel", "build", "--out", str(cells), "-j", str(os.cpu_count())], out / "cells.log")
        s["cells_seconds"] = f"{t:.1f}"
        if rc:
            s["cells"] = f"FAILED rc={rc} (see {out}/cells.log)"
            return 1

    env = dict(os.environ, NICEL_OUT=str(out), **flow_env())
    rc, t = sh(["openroad", "-exit", "-no_init", str(ROOT / "block" / "flow.tcl")], out / "flow.log", env=env)
    flow = dict(l.split("=", 1) for l in (out / "flow_summary.txt").read_text().split())
    for k in ("die_um", "rows", "instances", "logic_cells", "route_seconds", "route_violations"):
        s[k] = flow.get(k, "?")
    s["flow_seconds"] = f"{t:.1f}"
    if rc:
        s["flow"] = f"FAILED rc={rc} (see {out}/flow.log)"
        return 1

    em = subprocess.run([sys.executable, str(ROOT / "block" / "em_check.py"), str(out / f"{TOP}.def")],
                        capture_output=True, text=True)
    s["em"] = ("ok " if em.returncode == 0 else "OVER ") + em.stdout.strip()

    menv = dict(os.environ, NICEL_GDS_DIR=str(cells), **flow_env())

    def merge(def_file, gds):
        rc, t = sh(["sh", str(ROOT / "block" / "merge.sh"), str(def_file), str(gds)],
                   out / f"{gds.stem}.merge.log", env=menv)
        return rc, t

    gds = out / f"{TOP}.gds"
    rc, t = merge(out / f"{TOP}.def", gds)
    s["merge_seconds"] = f"{t:.1f}"
    if rc:
        s["merge"] = f"FAILED rc={rc} (see {out}/{TOP}.merge.log)"
        return 1

    r = run_drc(gds, out / "drc", topcell=TOP)
    if r.errors == 1 and any(k.startswith("<DRC run failed") for k in r.by_rule):
        # a KLayout crash after the deck finished (seen once: exit 11 in sg13g2_maximal with
        # empty reports) is a tool failure, not a result: run the same check once more
        s["drc_retry"] = f"{r.by_rule}"
        r = run_drc(gds, out / "drc", topcell=TOP)
    s["drc_errors"] = r.errors
    s["drc_seconds"] = f"{r.seconds:.1f}"
    if r.errors:
        s["drc_rules"] = ",".join(f"{k}:{v}" for k, v in sorted(r.by_rule.items()))

    cdl = lvs_netlist(out)
    r = run_lvs(gds, cdl, out / "lvs", topcell=TOP)
    s["lvs"] = "match" if r.match else "MISMATCH"
    s["lvs_seconds"] = f"{r.seconds:.1f}"
    if not r.match:
        s["lvs_summary"] = r.summary[:300]

    if a.damage:
        bad_def = out / f"{TOP}_damaged.def"
        s["damaged_net"] = damage_def(out / f"{TOP}.def", bad_def)
        bad = out / "damaged" / f"{TOP}.gds"
        bad.parent.mkdir(exist_ok=True)
        rc, _ = merge(bad_def, bad)
        s["damaged_merge_rc"] = rc
        r = run_lvs(bad, cdl, out / "lvs_damaged", topcell=TOP)
        s["lvs_damaged"] = "match" if r.match else "MISMATCH"

    libs = sorted(ROOT.glob("lib/nicel_typ_*.lib"))
    if libs:
        rc, t = sh(["openroad", "-exit", "-no_init", str(ROOT / "block" / "sta.tcl")], out / "sta.log", env=env)
        txt = (out / "sta.txt").read_text() if (out / "sta.txt").exists() else ""
        ws = re.findall(r"worst slack (max|min) (-?[\d.]+)", txt)
        for k, v in ws:
            s[f"sta_ws_{'setup' if k == 'max' else 'hold'}"] = v
        s["sta"] = "met" if ws and all(float(v) >= 0 for _, v in ws) else "VIOLATED"
        (ROOT / "block" / "reports").mkdir(exist_ok=True)
        (ROOT / "block" / "reports" / "sta.txt").write_text(txt)
        if rc:
            s["sta"] = f"FAILED rc={rc} (see {out}/sta.log)"
    else:
        s["sta"] = "pending: no lib/nicel_typ_*.lib"
        (ROOT / "block" / "reports").mkdir(exist_ok=True)
        (ROOT / "block" / "reports" / "sta.txt").write_text(
            "nicel_block STA: pending. No lib/nicel_typ_*.lib yet; block/sta.tcl runs once it lands\n"
            "(reads lib/nicel_{typ,slow,fast}_*.lib, OUT/nicel_block.odb, block/nicel_block.sdc;\n"
            "clock ck 100 ps = 10 GHz, times in ps).\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
