"""Block flow driver (spec §12): cells -> OpenROAD -> merged GDS -> DRC, LVS, bias line -> STA.

    python3 block/run.py [--out build/block] [--skip-cells | --cells DIR]

Steps (each result is a line `key=value` in OUT/summary.txt, also printed):
  levels  python -m nicel levels block/nicel_block.v (one level per net, fan-out) -> levels
  cells   python -m nicel build --out OUT/cells (the block uses its own GDS copy; --cells DIR
          takes a library build instead)
  flow    openroad -exit block/flow.tcl  -> OUT/nicel_block.{def,cdl,v}, route_violations,
          rows, die, logic cells and masters (every logic cell of the library must be used),
          bias cells against the bias rule (bias_needed from the cells' tail currents)
  em      block/em_check.py: rail and strap currents from the Liberty static currents
  merge   block/merge.sh -> OUT/nicel_block.gds (DEF + cells' GDS, KLayout)
  bias    klayout/bias_continuity.rb on the merged GDS, rows and cells from the DEF -> bias
  drc     python -m verify.drc (kit run_drc.py --no_density) -> drc_errors
  lvs     python -m verify.lvs (kit run_lvs.py) against OUT/nicel_block_lvs.cdl
          (cells' hand CDL + the block netlist from write_cdl) -> lvs
  sta     openroad block/sta.tcl, when lib/nicel_{typ,slow,fast}_*.lib hold every cell of the
          block -> OUT/sta.txt, sta, sta_ws_setup/hold, sta_<corner>_setup/hold; else sta=pending
          (a failure)
DRC runs beside the rest (LVS, STA): two jobs, one core each. Every file the run writes is
under OUT. merge() and bias_check() are the steps tests/test_11_block.py calls again on the
damaged copies it makes itself.
Threads: NICEL_THREADS (default: the CPUs this process may run on) for OpenROAD and the cells build.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import yaml

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nicel import cdl as cdlmod  # noqa: E402
from nicel import kit, runs  # noqa: E402  (the kit's paths; pool sizes)
from nicel import cells as lib  # noqa: E402  (the cells, found by folder, and their facts)
from nicel import constraints, levels, spec, synth  # noqa: E402
from nicel.views import read_lef  # noqa: E402
from verify.drc import run_drc  # noqa: E402
from verify.lvs import hierarchical_netlist, run_lvs  # noqa: E402

TOP = "nicel_block"
NETLIST = ROOT / "block" / f"{TOP}.v"
BIAS_MA_PER_CELL = spec.value("bias_ma_per_cell")   # one bias cell per this much tail current (spec §12.4)
_TPL = yaml.safe_load(synth.TEMPLATE.read_text())   # the row template (docs/template.md)
BIAS_BAND = (_TPL["bias"]["y0"], _TPL["bias"]["y1"])  # the bias line in cell coordinates
ROW_H = _TPL["site"]["height"]


def threads() -> int:
    return int(os.environ.get("NICEL_THREADS") or runs.jobs())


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


def cpu() -> float:
    """CPU seconds (user + system) of every finished child process so far: the steps' own CPU
    time, which, unlike the wall time, does not grow when other jobs share the cores."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def sh(cmd, log: pathlib.Path, **kw) -> tuple[int, float]:
    t0 = time.time()
    with log.open("w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=ROOT, **kw).returncode
    return rc, time.time() - t0


def block_instances(netlist: pathlib.Path = NETLIST) -> dict[str, str]:
    """{instance: cell} of the block's structural Verilog (as the level check reads it)."""
    b = levels.read(netlist)
    return {p.inst: p.cell for pins in b.nets.values() for p in pins}


def tail_ma(cell: str) -> int:
    """Tail current of a cell in mA: the Nx of every current source on VBIAS (npn with its base
    on VBIAS, collector elsewhere; 1 mA per unit, the bias cell's reference density)."""
    n = 0
    for d in cdlmod.parse(lib.cdl(cell)).devices:
        if d.type.startswith("npn") and d.nets.get("B") == "VBIAS" and d.nets.get("C") != "VBIAS":
            n += int(d.params.get("Nx", "1"))
    return n


def lvs_netlist(out: pathlib.Path) -> pathlib.Path:
    """Cells' hand CDL + the block netlist written by OpenROAD (write_cdl), one substrate net
    under all cells (verify.lvs.hierarchical_netlist, as for the arrays)."""
    dst = out / f"{TOP}_lvs.cdl"
    dst.write_text(hierarchical_netlist(lib.netlists(), (out / f"{TOP}.cdl").read_text()))
    return dst


def def_components(def_file: pathlib.Path) -> tuple[int, list[tuple[str, str, float, float, str]]]:
    """(dbu per um, [(instance, master, x, y, orient)]) of the placed components of a DEF."""
    text = def_file.read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    comps = text[text.index("\nCOMPONENTS"):text.index("END COMPONENTS")]
    out = [(n, m, int(x) / dbu, int(y) / dbu, o) for n, m, x, y, o in
           re.findall(r"- (\S+) (\S+)\s.*?\+ (?:PLACED|FIRM|FIXED|COVER) \( (-?\d+) (-?\d+) \) (\S+)", comps)]
    return dbu, out


def bias_spec(def_file: pathlib.Path, dst: pathlib.Path) -> pathlib.Path:
    """The rows of the placed block as klayout/bias_continuity.rb reads them (the JSON
    klayout/abut_array.rb writes for its array): per row its x range, the bias band (template
    y 1.10..1.50, mirrored in a flipped row), every instance by x (name 'inst/master') and every
    abutment between neighbours."""
    r3 = lambda v: round(v, 3)
    _, comps = def_components(def_file)
    width = {}
    rows: dict[float, list] = {}
    for name, master, x, y, o in comps:
        if master not in width:
            width[master] = read_lef(master)[0]
        rows.setdefault(round(y, 3), []).append((x, name, master, o))
    rows_json = []
    for ri, y0 in enumerate(sorted(rows)):
        cells = sorted(rows[y0])
        flipped = cells[0][3] in ("FS", "MX")
        placed = [{"name": f"{n}/{m}", "x0": r3(x), "x1": r3(x + width[m]), "mirrored": False}
                  for x, n, m, _ in cells]
        abuts = [{"x": a["x1"], "left": a["name"], "left_mirrored": False, "right": b["name"],
                  "right_mirrored": False} for a, b in zip(placed, placed[1:])]
        by = (y0 + ROW_H - BIAS_BAND[1], y0 + ROW_H - BIAS_BAND[0]) if flipped else (y0 + BIAS_BAND[0], y0 + BIAS_BAND[1])
        rows_json.append({"index": ri, "y0": r3(y0), "y1": r3(y0 + ROW_H), "flipped": flipped,
                          "x0": placed[0]["x0"], "x1": placed[-1]["x1"], "bias_y0": r3(by[0]),
                          "bias_y1": r3(by[1]), "cells": placed, "abutments": abuts})
    dst.write_text(json.dumps({"top": TOP, "rows": rows_json}, indent=1) + "\n")
    return dst


def cell_lefs() -> str:
    """Every library cell's LEF, as block/flow.tcl and block/merge.sh read them."""
    return " ".join(str(lib.path(c, "lef")) for c in lib.all_cells())


def kit_env() -> dict[str, str]:
    """The kit files block/flow.tcl and block/merge.sh read: its technology LEF, the flow's layer map."""
    return {"NICEL_TECH_LEF": str(kit.require(kit.tech_lef())),
            "NICEL_LAYER_MAP": str(kit.flow_platform() / "sg13g2.map")}


def merge(def_file: pathlib.Path, gds: pathlib.Path, cells: pathlib.Path, log: pathlib.Path) -> tuple[int, float]:
    """block/merge.sh: a routed DEF with the cells' GDS (cells/<cell>/<cell>.gds) -> gds;
    (exit status, seconds)."""
    env = dict(os.environ, NICEL_GDS_DIR=str(cells), NICEL_CELL_LEFS=cell_lefs(), **kit_env())
    return sh(["sh", str(ROOT / "block" / "merge.sh"), str(def_file), str(gds)], log, env=env)


def bias_check(gds: pathlib.Path, spec: pathlib.Path, log: pathlib.Path) -> tuple[int, list[str]]:
    """klayout/bias_continuity.rb on a merged block: (exit status, its OK/BREAK lines)."""
    rc, _ = sh(["klayout", "-b", "-r", str(ROOT / "klayout" / "bias_continuity.rb"), "-rd", f"gds={gds}",
                "-rd", f"json={spec}"], log)
    lines = [l for l in log.read_text().splitlines() if re.match(r"(OK|BREAK) row|bias continuity", l)]
    return rc, lines


def flow_env() -> dict[str, str]:
    """The cells block/flow.tcl places, from their facts: the logic cells (every one must be
    used), the tap, bias and filler cells, every cell's LEF and CDL; the bias cells the
    block's tail current needs."""
    tail = sum(tail_ma(c) for c in block_instances().values())
    return {"NICEL_LOGIC_CELLS": " ".join(lib.logic()), "NICEL_TAP_CELL": lib.one("tap"),
            "NICEL_BIAS_CELL": lib.bias(), "NICEL_FILL_CELL": lib.one("fill"),
            "NICEL_CELL_LEFS": cell_lefs(),
            "NICEL_CELL_CDLS": " ".join(str(lib.cdl(c)) for c in lib.all_cells()),
            "NICEL_TAIL_MA": str(tail), "NICEL_BIAS_NEEDED": str(math.ceil(tail / BIAS_MA_PER_CELL)),
            "NICEL_THREADS": str(threads()), **kit_env()}


def liberty_missing(cells: set[str]) -> list[str]:
    """The block's cells that a corner's Liberty (spec §4.1: lib/<its file>) does not hold."""
    miss = set()
    for corner, row in spec.corners().items():
        lib = ROOT / "lib" / row["liberty"]
        have = set(re.findall(r"^\s*cell \((\S+)\)", lib.read_text(), re.M)) if lib.is_file() else set()
        miss |= {f"{c} ({corner})" for c in cells if c not in have} if lib.is_file() else {f"lib/{row['liberty']}"}
    return sorted(miss)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="block/run.py")
    ap.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "block")
    ap.add_argument("--skip-cells", action="store_true", help="reuse OUT/cells")
    ap.add_argument("--cells", type=pathlib.Path,
                    help="take the cells' GDS from DIR/<cell>/<cell>.gds (a library build, e.g. the "
                         "tests' build/test/cells) instead of building them into OUT/cells")
    a = ap.parse_args(argv)
    kit_env()  # a missing kit stops here, before anything is written
    out = a.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    s = Summary(out / "summary.txt")
    py = str(ROOT / ".venv" / "bin" / "python") if (ROOT / ".venv/bin/python").exists() else sys.executable
    t_all = time.time()

    problems = levels.check(levels.read(NETLIST))
    s["levels"] = "ok" if not problems else f"FAILED {len(problems)}: {problems[0]}"
    if problems:
        return 1

    cells = a.cells.resolve() if a.cells else out / "cells"
    if not a.skip_cells and not a.cells:
        rc, t = sh([py, "-m", "nicel", "build", "--out", str(cells), "-j", str(threads())], out / "cells.log")
        s["cells_seconds"] = f"{t:.1f}"
        if rc:
            s["cells"] = f"FAILED rc={rc} (see {out}/cells.log)"
            return 1

    fenv = flow_env()
    env = dict(os.environ, NICEL_OUT=str(out), **fenv)
    (out / "flow_summary.txt").unlink(missing_ok=True)
    c0 = cpu()
    rc, t = sh(["openroad", "-exit", "-no_init", str(ROOT / "block" / "flow.tcl")], out / "flow.log", env=env)
    fs = out / "flow_summary.txt"
    flow = dict(l.split("=", 1) for l in fs.read_text().splitlines() if "=" in l) if fs.exists() else {}
    for k in ("die_um", "rows", "segments", "row_utilisation", "instances", "logic_cells", "logic_masters",
              "unused_logic_cells", "bias_cells", "straps", "strap_crossings_without_stack", "place_seconds",
              "route_seconds", "route_violations"):
        s[k] = flow.get(k, "?")
    s["tail_mA"] = fenv["NICEL_TAIL_MA"]
    s["bias_needed"] = fenv["NICEL_BIAS_NEEDED"]
    s["flow_seconds"] = f"{t:.1f}"
    s["flow_cpu_seconds"] = f"{cpu() - c0:.1f}"
    if rc:
        s["flow"] = f"FAILED rc={rc} (see {out}/flow.log)"
        return 1

    _, comps = def_components(out / f"{TOP}.def")
    for cls, cell in (("bias", lib.bias()), ("tap", lib.one("tap")), ("fill", lib.one("fill"))):
        s[f"placed_{cls}"] = sum(1 for _, m, *_ in comps if m == cell)

    em = subprocess.run([sys.executable, str(ROOT / "block" / "em_check.py"), str(out / f"{TOP}.def")],
                        capture_output=True, text=True)
    s["em"] = {0: "ok ", 1: "OVER "}.get(em.returncode, "NOT MEASURED ") + " ".join((em.stdout + em.stderr).split())

    gds = out / f"{TOP}.gds"
    rc, t = merge(out / f"{TOP}.def", gds, cells, out / f"{TOP}.merge.log")
    s["merge_seconds"] = f"{t:.1f}"
    if rc:
        s["merge"] = f"FAILED rc={rc} (see {out}/{TOP}.merge.log)"
        return 1

    spec = bias_spec(out / f"{TOP}.def", out / f"{TOP}_bias.json")
    rc, lines = bias_check(gds, spec, out / "bias_continuity.log")
    s["bias"] = "ok" if rc == 0 and lines and lines[-1] == "bias continuity: OK" else \
        "BROKEN " + "; ".join(l for l in lines if l.startswith("BREAK"))[:300]

    cdl = lvs_netlist(out)

    # Two jobs side by side (the kit DRC keeps one core busy for minutes; LVS and STA run on
    # the other); their results are written in this order afterwards.
    def drc_job() -> list[tuple[str, object]]:
        res = []
        r = run_drc(gds, out / "drc", topcell=TOP)
        if r.errors == 1 and any(k.startswith("<DRC run failed") for k in r.by_rule):
            # a KLayout crash after the deck finished (seen once: exit 11 in sg13g2_maximal with
            # empty reports) is a tool failure, not a result: run the same check once more
            res.append(("drc_retry", f"{r.by_rule}"))
            r = run_drc(gds, out / "drc", topcell=TOP)
        res += [("drc_errors", r.errors), ("drc_seconds", f"{r.seconds:.1f}")]
        if r.errors:
            res.append(("drc_rules", ",".join(f"{k}:{v}" for k, v in sorted(r.by_rule.items()))))
        return res

    def lvs_job() -> list[tuple[str, object]]:
        res = []
        r = run_lvs(gds, cdl, out / "lvs", topcell=TOP)
        res += [("lvs", "match" if r.match else "MISMATCH"), ("lvs_seconds", f"{r.seconds:.1f}")]
        if not r.match:
            res.append(("lvs_summary", r.summary[:300]))
        return res + sta_job()

    def sta_job() -> list[tuple[str, object]]:
        res = []
        missing = liberty_missing(set(block_instances().values()))
        if missing:
            # no timing of this block: the report says why (targets.yaml reads no slack from it:
            # a figure not measured, never one of another netlist read as met)
            (out / "sta.txt").write_text(
                "nicel_block STA: pending. The Liberty files do not hold every cell of the block yet:\n  "
                + "\n  ".join(missing) + "\nblock/sta.tcl runs once they do (reads lib/nicel_{typ,slow,fast}_*.lib, "
                "OUT/nicel_block.odb, block/nicel_block.sdc; times in ps).\n")
            return [("sta", "pending: the Liberty lacks " + ", ".join(missing))]
        constraints.write_corners_tcl(out / "corners.tcl")   # the spec §4.1 pairs block/sta.tcl sources
        rc, t = sh(["openroad", "-exit", "-no_init", str(ROOT / "block" / "sta.tcl")], out / "sta.log", env=env)
        txt = (out / "sta.txt").read_text() if (out / "sta.txt").exists() else ""
        m = re.search(r"clock ck ([\d.]+) ps", txt)
        res.append(("sta_period_ps", m.group(1) if m else "?"))
        ws = re.findall(r"^worst slack (max|min) (-?[\d.]+)", txt, re.M)
        res += [(f"sta_ws_{'setup' if k == 'max' else 'hold'}", v) for k, v in ws]
        res += [(f"sta_{c}_{'setup' if k == 'max' else 'hold'}", v)
                for c, k, v in re.findall(r"^corner (\w+) worst slack (max|min) (-?[\d.]+)", txt, re.M)]
        ok = len(ws) == 2 and all(float(v) >= 0 for _, v in ws)
        res += [("sta", f"FAILED rc={rc} (see {out}/sta.log)" if rc else "met" if ok else "VIOLATED"),
                ("sta_seconds", f"{t:.1f}")]
        return res

    with ThreadPoolExecutor(2) as ex:
        jobs = [ex.submit(drc_job), ex.submit(lvs_job)]
        for j in jobs:
            for k, v in j.result():
                s[k] = v
    s["total_seconds"] = f"{time.time() - t_all:.1f}"
    s["total_cpu_seconds"] = f"{cpu():.1f}"
    return 0


if __name__ == "__main__":
    sys.exit(main())
