"""DRC of one or more GDS files with the IHP SG13G2 KLayout deck.

    python3 -m verify.drc build/cells/a/a.gds build/cells/b/b.gds [-j N] [--out build/drc]

prints `DRC <cell>: <n> errors (<t> s)` per file (plus the rule counts) and exits 1 if any
file has an error or its run failed. The result comes from the *.lyrdb reports (items per
category), never from the exit code alone; a run that produced no report counts as an error.
"""
from __future__ import annotations

import argparse
import dataclasses
import pathlib
import re
import sys
import xml.etree.ElementTree as ET

from nicel import rules, runs, spec
from ._common import REPO, KIT_PYTHON, kit_tech, clean_run_dir, klayout, run_logged, parallel


DRC_TIMEOUT = 600  # s, a hang guard (runs.Hung); the abutment array takes ~40 s, a cell ~15 s


@dataclasses.dataclass
class DrcResult:
    errors: int
    by_rule: dict
    report: pathlib.Path | None     # the main *.lyrdb (None if the run wrote none)
    seconds: float
    cell: str = ""
    returncode: int = 0
    log: pathlib.Path | None = None


def parse_lyrdb(path: pathlib.Path) -> dict:
    """Count <item>s per <category> of one KLayout report database."""
    counts: dict[str, int] = {}
    root = ET.parse(path).getroot()
    items = root.find("items")
    if items is None:
        return counts
    for item in items.findall("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def run_drc(gds, run_dir, topcell: str | None = None, extra_args: list[str] | None = None) -> DrcResult:
    gds = pathlib.Path(gds).resolve()
    run_dir = pathlib.Path(run_dir).resolve()
    cmd = [KIT_PYTHON, str(kit_tech() / "drc" / "run_drc.py"), f"--path={gds}",
           f"--run_dir={run_dir}", *spec.value("drc_options").split()]   # spec §11.1
    clean_run_dir(run_dir, ("*.lyrdb", "*.log"))
    if topcell:
        cmd.append(f"--topcell={topcell}")
    cmd += extra_args or []
    # KLayout 0.30.8 sometimes segfaults (exit 11) or hangs in the kit's maximal deck when
    # many multi-threaded runs share the machine: each run gets 2 threads, a time limit, and
    # a crashed or hung run (no verdict) is repeated, at most twice. Violations are never
    # retried away: only a run that died with signal 11 or timed out is run again.
    cmd.append("--density_thr=2")  # run_drc.py's thread count for every deck, not only density
    for attempt in range(3):
        rc, secs, log = run_logged(cmd, run_dir, "nicel_drc_stdout.log", timeout=DRC_TIMEOUT)
        text = log.read_text(errors="replace")
        if not re.search(r"non-zero exit status -?11\b|nicel: TIMEOUT", text):
            break
        clean_run_dir(run_dir, ("*.lyrdb",))
    else:
        if "nicel: TIMEOUT" in text:
            raise runs.hung(f"kit DRC of {gds.name} (3 runs, see {log})", DRC_TIMEOUT)
    by_rule: dict[str, int] = {}
    reports = sorted(run_dir.glob("*.lyrdb"))
    for rep in reports:
        try:
            for k, v in parse_lyrdb(rep).items():
                by_rule[k] = by_rule.get(k, 0) + v
        except ET.ParseError:
            by_rule["<unreadable report %s>" % rep.name] = 1
    if not reports:
        by_rule["<no DRC report written, rc=%d>" % rc] = 1
    elif rc != 0 and not by_rule:
        by_rule["<DRC run failed, rc=%d>" % rc] = 1
    return DrcResult(errors=sum(by_rule.values()), by_rule=by_rule,
                     report=reports[0] if reports else None, seconds=secs,
                     cell=topcell or gds.stem, returncode=rc, log=log)


def apart_gap() -> float:
    """Gap (um) between cells checked alone in one layout: twice the longest interaction our
    layers meet in the kit deck (LU.b, the latch-up distance to a substrate tie)."""
    return 2 * rules.load(REPO / "rules" / "sg13g2.yaml").get("LU.b")


def run_drc_apart(gds_files, run_dir, jobs: int | None = None) -> list[DrcResult]:
    """Kit DRC of many cells, each alone: one run on a layout holding them side by side, far
    apart (klayout/apart.rb); clean, every cell is clean. Any error there, and each cell is run
    on its own (in parallel) so that the result names the cell. Results in the order of
    gds_files, each named by its file stem."""
    gds_files = [pathlib.Path(g) for g in gds_files]
    run_dir = pathlib.Path(run_dir)
    apart = run_dir / "nicel_apart.gds"
    r = klayout("klayout/apart.rb", cells=",".join(str(g) for g in gds_files), out=apart,
                gap=apart_gap()) if len(gds_files) > 1 else None
    if r is not None and r.returncode == 0:
        res = run_drc(apart, run_dir / "nicel_apart", "nicel_apart")
        if res.errors == 0:
            return [dataclasses.replace(res, cell=g.stem) for g in gds_files]
    return list(parallel(lambda ig: run_drc(ig[1], run_dir / f"{ig[0]}_{ig[1].stem}", ig[1].stem),
                         list(enumerate(gds_files)), jobs))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m verify.drc", description=__doc__.split("\n\n")[0])
    ap.add_argument("gds", nargs="+")
    ap.add_argument("-j", "--jobs", type=int, default=None, help="parallel runs (default: $JOBS, else the usable CPUs)")
    ap.add_argument("--out", default=str(REPO / "build" / "drc"), help="run dirs: OUT/<cell>/")
    ap.add_argument("--topcell", default=None, help="top cell (default: GDS file stem)")
    a = ap.parse_args(argv)
    kit_tech()  # a missing kit stops here, before anything is written

    def one(g):
        cell = a.topcell or pathlib.Path(g).stem
        return run_drc(g, pathlib.Path(a.out) / cell, topcell=cell)

    bad = 0
    for r in parallel(one, a.gds, a.jobs):
        print(f"DRC {r.cell}: {r.errors} errors ({r.seconds:.1f} s)", flush=True)
        if r.errors:
            bad += 1
            for k, v in sorted(r.by_rule.items()):
                print(f"    {k}: {v}")
            print(f"    report: {r.report or r.log}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
