"""Views stage: library files generated from the built cells (LEF now; Liberty later).

    python3 -m nicel views [--build build/cells]   -> cells/<cell>/<cell>.lef, lib/nicel_site.lef
"""
from __future__ import annotations

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells
from . import kit, runs
from .kit import ROOT, run_klayout
from .synth import TEMPLATE, load_template

SITE_LEF = ROOT / "lib" / "nicel_site.lef"


class ViewError(Exception):
    pass


def outputs(cell_dir: Path) -> list[str]:
    """Output pins, from the cell's facts (cells/<cell>/<cell>.yaml: pin directions)."""
    return cells.facts(cell_dir.name).outputs()


def site_lef(tpl: dict) -> str:
    s = tpl["site"]
    return (f"# Nicel row site, from {TEMPLATE.relative_to(ROOT)}. Generated: python3 -m nicel views\n"
            f"VERSION 5.8 ;\nSITE {s['name']}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n"
            f"  SIZE {s['width']:.3f} BY {s['height']:.3f} ;\nEND {s['name']}\nEND LIBRARY\n")


def write_lef(gds: Path, cell_dir: Path, site: str, out: Path | None = None) -> Path:
    out = out or cell_dir / f"{cell_dir.name}.lef"
    tmp = out.with_suffix(".lef.tmp")
    f = cells.facts(cell_dir.name)
    levels = ",".join(f"{q}:{f.level(q)}" for q in f.ports())
    p = run_klayout("klayout/lef.rb", gds=gds, out=tmp, site=site, outputs=",".join(outputs(cell_dir)),
                    levels=levels)
    if p.returncode != 0 or not tmp.exists():
        tmp.unlink(missing_ok=True)
        raise ViewError(f"{gds}: LEF generation failed: {(p.stdout + p.stderr).strip()[-500:]}")
    tmp.replace(out)
    return out


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="nicel views")
    ap.add_argument("--build", type=Path, default=ROOT / "build" / "cells")
    a = ap.parse_args(argv)
    kit.require(kit.klayout_path())  # a missing kit stops here, before anything is written
    tpl = load_template()
    SITE_LEF.write_text(site_lef(tpl))
    folders = [cells.folder(c) for c in cells.all_cells()]
    failed = 0

    def one(d: Path):
        gds = a.build / d.name / f"{d.name}.gds"
        if not gds.exists():
            return False, f"nicel: error: {gds} is not built (run make cells)"
        try:
            lef = write_lef(gds, d, tpl['site']['name'])
            return True, f"wrote {lef.relative_to(ROOT) if lef.is_relative_to(ROOT) else lef}"
        except ViewError as e:
            return False, f"nicel: error: {e}"

    with ThreadPoolExecutor(runs.jobs()) as ex:
        for i, (ok, msg) in enumerate(ex.map(one, folders), 1):
            print(f"[{i}/{len(folders)}] {msg}", file=sys.stdout if ok else sys.stderr, flush=True)
            failed += not ok
    return 1 if failed else 0


def read_lef(cell: str) -> tuple[float, float, list[tuple[str, str, str]]]:
    """(width, height, [(pin, direction, use)]) of a committed cell LEF."""
    text = cells.path(cell, "lef").read_text()
    w, h = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text).groups()
    pins = re.findall(r"PIN (\S+)\s+DIRECTION (\w+) ;\s+USE (\w+) ;", text)
    return float(w), float(h), pins


def lef_pins(text: str) -> dict[str, list[tuple]]:
    """PIN rectangles of a one-macro LEF: {net: [(layer, x0, y0, x1, y1)]}."""
    pins: dict[str, list[tuple]] = {}
    net = layer = None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "PIN":
            net = w[1]
            pins[net] = []
        elif w[0] == "END" and len(w) > 1 and w[1] == net:
            net = None
        elif net and w[0] == "LAYER":
            layer = w[1]
        elif net and w[0] == "RECT":
            pins[net].append((layer, *map(float, w[1:5])))
    return pins


def check_lef_pins(lef: Path, gds: Path) -> list[str]:
    """Every LEF pin rectangle must be a labelled pin shape of the same net in the GDS, and
    every labelled GDS pin must be in the LEF. Returns the problems (empty = agree)."""
    js = gds.with_suffix(".pins.json")
    p = run_klayout("klayout/pins.rb", gds=gds, out=js)
    if p.returncode != 0:
        return [f"{gds}: cannot read pins: {(p.stdout + p.stderr).strip()[-300:]}"]
    import json
    want = {n: {(l, *(round(v, 3) for v in r)) for l, *r in rects} for n, rects in json.loads(js.read_text()).items()}
    have = {n: set(rects) for n, rects in lef_pins(lef.read_text()).items()}
    problems = []
    for n in sorted(set(want) | set(have)):
        for r in sorted(have.get(n, set()) - want.get(n, set())):
            problems.append(f"{lef.name}: pin {n} {r[0]} rect {r[1:]} is on no labelled {n} shape of {gds.name}")
        for r in sorted(want.get(n, set()) - have.get(n, set())):
            problems.append(f"{lef.name}: pin {n} lacks the {r[0]} shape {r[1:]} of {gds.name}")
    return problems
