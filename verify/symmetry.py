"""Symmetry check of built cells: the Nicel deck klayout/symmetry.drc on the kit LVS result.

    python3 -m verify.symmetry build/cells/a/a.gds[:a.cdl] ... [-j N] [--out build/symmetry]

(--placement plain: cells built with `nicel build --placement plain`, centroid pairs checked
as mirror pairs; the CDL defaults to the GDS path with .cdl; the top cell to the GDS file stem). For a netlist
with `* match ...` lines the kit LVS is run first (its .lvsdb cross-reference is how the deck
finds the matched devices); a netlist without any has nothing to check and no LVS is run.
Prints `SYMMETRY <cell>: <n> violations (<t> s)` per file, then one line per violation, and
exits 1 if any file has a violation or its run failed. The count comes from the .lyrdb report
(items per category) and must agree with the deck's own `nicel-symmetry: ... N violations` line.
"""
from __future__ import annotations

import argparse
import dataclasses
import os
import pathlib
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

from nicel import spec
from ._common import REPO, clean_run_dir, parallel
from .lvs import run_lvs

DECK = REPO / "klayout" / "symmetry.drc"
RULES = REPO / "rules" / "sg13g2.yaml"
CHECKS = ("input", "mirror", "centroid", "route")


@dataclasses.dataclass
class SymmetryResult:
    violations: int
    by_check: dict                  # category -> count (every CHECKS key present)
    report: pathlib.Path | None     # the .lyrdb
    messages: list = dataclasses.field(default_factory=list)   # "category: text"
    seconds: float = 0.0
    cell: str = ""
    groups: int = 0                 # matched groups in the netlist
    lvsdb: pathlib.Path | None = None
    lvs_match: bool | None = None   # None: no LVS run (nothing matched)
    log: pathlib.Path | None = None


def has_matches(netlist: pathlib.Path) -> bool:
    return any(re.match(r"\s*\*\s*match\s+\w+\s*:", l) for l in netlist.read_text().splitlines())


def _yaml_value(path: pathlib.Path, key: str) -> str | None:
    """`key:` then `  value: x` (rules table) or `key: x` at any indent; stdlib only."""
    lines = path.read_text().splitlines()
    for i, l in enumerate(lines):
        m = re.match(rf"\s*{re.escape(key)}\s*:\s*([^#\s{{]*)", l)
        if m:
            if m.group(1):
                return m.group(1)
            for l2 in lines[i + 1:i + 4]:
                m2 = re.match(r"\s*value\s*:\s*([^#\s]+)", l2)
                if m2:
                    return m2.group(1)
    return None


def deck_params() -> dict:
    """Tolerances (the specification) and wire widths (the rule table) of the deck."""
    p = {"grid": "0.005"}
    for rd, rule in (("m1_width", "M1.a"), ("m2_width", "M2.a")):
        v = _yaml_value(RULES, rule) if RULES.exists() else None
        if v:
            p[rd] = v
    # the symmetry tolerances are the specification's (spec §11.3)
    p["route_tol"] = str(spec.value("symmetry_route_tol"))
    p["shape_tol"] = str(spec.value("symmetry_shape_tol"))
    return p


def parse_report(path: pathlib.Path) -> tuple[dict, list]:
    counts = {c: 0 for c in CHECKS}
    msgs = []
    root = ET.parse(path).getroot()
    items = root.find("items")
    for item in (items.findall("item") if items is not None else []):
        cat = (item.findtext("category") or "?").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
        text = ""
        for v in item.iter("value"):
            t = (v.text or "")
            if t.startswith("text: "):
                text = t[len("text: "):].strip().strip("'")
                break
        msgs.append(f"{cat}: {text}")
    return counts, msgs


def run_symmetry(gds, netlist, run_dir, lvsdb=None, topcell: str | None = None,
                 extra: dict | None = None) -> SymmetryResult:
    """Run the deck on one cell. lvsdb: reuse a kit LVS result of this gds vs netlist, else
    the kit LVS is run into run_dir/lvs (only if the netlist has match lines)."""
    t0 = time.monotonic()
    gds = pathlib.Path(gds).resolve()
    netlist = pathlib.Path(netlist).resolve()
    run_dir = pathlib.Path(run_dir).resolve()
    topcell = topcell or gds.stem
    clean_run_dir(run_dir, ("*.lyrdb", "*.log"))
    lvs_match = None
    if lvsdb is None and has_matches(netlist):
        lr = run_lvs(gds, netlist, run_dir / "lvs", topcell=topcell)
        lvsdb, lvs_match = lr.lvsdb, lr.match
    report = run_dir / f"{topcell}_symmetry.lyrdb"
    params = {**deck_params(), **(extra or {})}
    cmd = ["klayout", "-b", "-r", str(DECK), "-rd", f"gds={gds}", "-rd", f"netlist={netlist}",
           "-rd", f"report={report}", "-rd", f"cell={topcell}"]
    if lvsdb:
        cmd += ["-rd", f"lvsdb={pathlib.Path(lvsdb).resolve()}"]
    for k, v in params.items():
        cmd += ["-rd", f"{k}={v}"]
    log = run_dir / "nicel_symmetry.log"
    tmp = run_dir / "tmp"          # private TMPDIR: the kit's PCell library writes fixed names there
    tmp.mkdir(exist_ok=True)
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir, env={**os.environ, "TMPDIR": str(tmp)})
    log.write_text(p.stdout + p.stderr)
    m = re.search(r"^nicel-symmetry: \S+: (\d+) matched groups, (\d+) violations$", p.stdout, re.M)
    if report.exists():
        by_check, msgs = parse_report(report)
    else:
        by_check, msgs = {c: 0 for c in CHECKS}, []
    n = sum(by_check.values())
    if not m or not report.exists():
        by_check["<deck failed, rc=%d>" % p.returncode] = 1
        msgs.append(f"deck failed (rc={p.returncode}): {(p.stderr or p.stdout)[-800:]}")
        n = sum(by_check.values())
    elif int(m.group(2)) != n or (p.returncode != 0) != (n > 0):
        by_check["<deck output disagrees with report>"] = 1
        msgs.append(f"deck said {m.group(2)} violations (rc={p.returncode}), report holds {n}")
        n += 1
    return SymmetryResult(violations=n, by_check=by_check, report=report if report.exists() else None,
                          messages=msgs, seconds=time.monotonic() - t0, cell=topcell,
                          groups=int(m.group(1)) if m else 0,
                          lvsdb=pathlib.Path(lvsdb) if lvsdb else None, lvs_match=lvs_match, log=log)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m verify.symmetry", description=__doc__.split("\n\n")[0])
    ap.add_argument("gds", nargs="+", help="X.gds or X.gds:X.cdl")
    ap.add_argument("-j", "--jobs", type=int, default=None, help="parallel runs (default: $JOBS, else the usable CPUs)")
    ap.add_argument("--out", default=str(REPO / "build" / "symmetry"), help="run dirs: OUT/<cell>/")
    ap.add_argument("--placement", choices=("declared", "plain"), default="declared",
                    help="plain: the cells were built with `nicel build --placement plain`")
    a = ap.parse_args(argv)
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")

    tags: dict[str, int] = {}

    def tag_of(arg):
        g, _, c = arg.partition(":")
        g = pathlib.Path(g)
        c = pathlib.Path(c) if c else g.with_suffix(".cdl")
        tag = g.stem if c.stem == g.stem else f"{g.stem}__{c.stem}"
        tags[tag] = tags.get(tag, 0) + 1
        return g, c, tag if tags[tag] == 1 else f"{tag}.{tags[tag]}"   # one run dir per argument

    jobs = [tag_of(x) for x in a.gds]

    def one(job):
        g, c, tag = job
        if not g.exists() or not c.exists():
            return SymmetryResult(violations=1, by_check={"<missing input>": 1}, report=None,
                                  messages=[f"missing input: {g if not g.exists() else c}"], cell=g.stem)
        return run_symmetry(g, c, pathlib.Path(a.out) / tag, topcell=g.stem,
                            extra={"placement": a.placement} if a.placement != "declared" else None)

    bad = 0
    for r in parallel(one, jobs, a.jobs):
        lvs = "" if r.lvs_match is None else (", LVS match" if r.lvs_match else ", LVS MISMATCH")
        print(f"SYMMETRY {r.cell}: {r.violations} violations, {r.groups} matched groups{lvs} "
              f"({r.seconds:.1f} s)", flush=True)
        if r.violations:
            bad += 1
            for msg in r.messages:
                print(f"    {msg}")
            print(f"    report: {r.report or r.log}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
