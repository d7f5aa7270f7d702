"""The library's views read by readers the project did not write.

Users load our Liberty into other tools and our LEF into other readers; the project's own
writers and OpenSTA/OpenROAD are not the only judges:

* Liberty: liberty-parser (PyPI) must parse every file; then every table's `values` must
  have the shape its own index_1/index_2 (or its lu_table_template's) give.
* LEF: KLayout's LEF reader (klayout/read_lef.rb), with the kit's tech LEF and our site
  LEF, must read every cell LEF: one macro named as the file, every pin and OBS shape inside
  its outline (SIZE), and only layers the tech LEF defines. (OpenROAD's reader: tests/test_10_views.py.)

    python3 -m nicel readers [FILE.lib|FILE.lef ...]   (default: lib/*.lib, every cell's LEF)

prints one line per problem ("<file>:<line>: why" where the reader gives a line), exit 1
on any.
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

from . import kit
from .kit import ROOT, run_klayout

SITE_LEF = ROOT / "lib" / "nicel_site.lef"


def _floats(v) -> list[float]:
    vals = v if isinstance(v, list) else [v]
    return [float(x) for s in vals for x in str(s).strip('"').split(",") if x.strip()]


def _attr(group, name):
    try:
        return group[name]
    except (KeyError, IndexError):
        return None


def liberty_problems(path: Path) -> list[str]:
    """liberty-parser in a fresh interpreter: a process that has imported the project's
    views/liberty.py as `liberty` (sys.path) would shadow the PyPI package."""
    r = subprocess.run([sys.executable, "-c", "import json, sys; from nicel.readers import _liberty_problems; "
                        "print(json.dumps(_liberty_problems(sys.argv[1])))", str(path)],
                       capture_output=True, text=True, cwd=ROOT)
    if r.returncode != 0:
        return [f"{path}: liberty-parser run failed: {r.stderr.strip()[-500:]}"]
    return json.loads(r.stdout)


def _liberty_problems(path) -> list[str]:
    from liberty.parser import parse_liberty
    path = Path(path)
    text = path.read_text(errors="replace")
    try:
        lib = parse_liberty(text)
    except Exception as e:   # the parser's own exception types vary by version
        m = re.search(r"line (\d+)", str(e))
        return [f"{path}:{m.group(1) if m else '?'}: liberty-parser: {str(e).splitlines()[0][:200]}"]
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for t in lib.get_groups(kind):
            templates[str(t.args[0])] = [len(_floats(_attr(t, k))) if _attr(t, k) is not None else None
                                         for k in ("index_1", "index_2")]
    out = []

    def walk(group, where):
        for g in group.groups:
            here = f"{where}/{g.group_name}({','.join(map(str, g.args))})"
            values = _attr(g, "values")
            if values is not None and g.args and str(g.args[0]) != "scalar":
                dims = templates.get(str(g.args[0]))
                if dims is None:
                    out.append(f"{path}: {here}: template {g.args[0]} is not defined")
                else:
                    own = [len(_floats(_attr(g, k))) if _attr(g, k) is not None else d
                           for k, d in zip(("index_1", "index_2"), dims)]
                    rows = values if isinstance(values, list) else [values]
                    shape = [len(rows), {len(_floats(r)) for r in rows}]
                    want_rows, want_cols = (own[0], own[1]) if own[1] else (1, own[0])
                    if shape[0] != want_rows or shape[1] != {want_cols}:
                        out.append(f"{path}: {here}: values {shape[0]} rows x {sorted(shape[1])} columns, "
                                   f"the index gives {want_rows} x {want_cols}")
            walk(g, here)

    walk(lib, f"library({lib.args[0]})")
    if not lib.get_groups("cell"):
        out.append(f"{path}: no cell groups")
    return out


def tech_layers(tech: Path) -> set[str]:
    return set(re.findall(r"^LAYER\s+(\S+)", tech.read_text(), re.M))


def lef_problems(paths: list[Path]) -> list[str]:
    """KLayout's LEF reader on every cell LEF (one klayout run)."""
    tech = kit.require(kit.tech_lef())
    r = run_klayout("klayout/read_lef.rb", tech=f"{tech},{SITE_LEF}", lefs=",".join(map(str, paths)))
    if r.returncode != 0:
        return [f"klayout/read_lef.rb failed: {r.stderr[-1000:]}"]
    known = tech_layers(tech) | {"OUTLINE"}
    seen, out = set(), []
    for line in r.stdout.splitlines():
        if line.startswith("ERROR "):
            f, _, why = line[6:].partition(": ")
            m = re.search(r"line=(\d+)", why)
            out.append(f"{f}:{m.group(1) if m else '?'}: KLayout LEF reader: {why}")
            seen.add(f)
        elif line.startswith("LEF "):
            f, _, js = line[4:].partition(" ")
            seen.add(f)
            got, p = json.loads(js), Path(f)
            names = [c["name"] for c in got["cells"]]
            if names != [p.stem]:
                out.append(f"{f}: KLayout read macros {names}, expected [{p.stem}]")
                continue
            bbox, shapes = got["cells"][0]["bbox"], got["cells"][0]["shapes"]
            if not bbox or not shapes:
                out.append(f"{f}: KLayout read no outline or no shapes")
            elif not (bbox[0] - 1e-3 <= shapes[0] and bbox[1] - 1e-3 <= shapes[1]
                      and shapes[2] <= bbox[2] + 1e-3 and shapes[3] <= bbox[3] + 1e-3):
                out.append(f"{f}: pin/OBS shapes {shapes} reach outside the macro outline {bbox} (SIZE)")
            for layer in sorted({l.split(".")[0] for l in got["layers"]} - known):
                out.append(f"{f}: layer {layer} is not a layer of the kit's tech LEF")
    for p in paths:
        if str(p) not in seen:
            out.append(f"{p}: KLayout's LEF reader said nothing about it")
    return out


def default_views() -> list[Path]:
    from . import cells
    return sorted((ROOT / "lib").glob("*.lib")) + [cells.path(c, "lef") for c in cells.all_cells()]


def main(argv: list[str]) -> int:
    files = [Path(a) for a in argv] or default_views()
    problems = [p for f in files if f.suffix == ".lib" for p in liberty_problems(f)]
    lefs = [f for f in files if f.suffix == ".lef"]
    if lefs:
        problems += lef_problems(lefs)
    for p in problems:
        print(p)
    print(f"readers: {len(files)} views, {len(problems)} problem(s)")
    return 1 if problems else 0
