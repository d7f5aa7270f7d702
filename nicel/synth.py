"""Synthesiser driver: netlist + rule table + template -> one GDS cell, via KLayout Ruby.

Python checks everything a user can get wrong (and names file:line); the Ruby macros
only do geometry. Output is written under a temporary name and renamed, so a failed
build never leaves a GDS behind.
"""
from __future__ import annotations

import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from . import cdl, devrules, kit, runs
from .kit import run_klayout

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "sg13g2.yaml"
DEVICE_TABLE = ROOT / "rules" / "devices.yaml"   # parameter limits from the kit's PCells
TEMPLATE = ROOT / "template" / "ecl_row.yaml"
BUILD_MACRO = "klayout/build_cell.rb"


class SynthError(Exception):
    pass


def load_template(path: Path = TEMPLATE) -> dict:
    return yaml.safe_load(path.read_text())


def load_rule_values(path: Path = RULES) -> dict[str, float]:
    table = yaml.safe_load(path.read_text())
    return {name: entry["value"] for name, entry in table.items()}


def frame_nets(tpl: dict) -> set[str]:
    return set(tpl["rails"]) | {tpl["bias"]["net"]}


def check_params(c: cdl.Circuit, table: dict) -> None:
    """Every device parameter against the kit's limits (rules/devices.yaml), before anything
    is drawn: a value the PCell would clamp, snap or ignore is an error, never a substitution."""
    for d in c.devices:
        where = f"{c.path}:{d.line}"
        try:
            devrules.check_device(d.type, d.name, d.params, table, where)
        except devrules.DeviceRuleError as e:
            raise SynthError(str(e)) from None
        if d.type == "sg13_lv_nmos" and d.params.get("ng", "1") != "1":
            lim = table[d.type]["params"]["ng"]["max"]
            raise SynthError(f"{where}: {d.name} ({d.type}): ng={d.params['ng']}: Nicel lays out single-finger "
                             f"nmos only (klayout/nicel/devices.rb), kit limit max {lim['value']} "
                             f"({lim['source']}: {lim['key']})")


PLACEMENTS = ("declared", "plain")  # plain: a `match centroid` pair is drawn as a mirror pair


def multiplier(d: cdl.Device, c: cdl.Circuit) -> int:
    v = d.params.get("m", "1")
    if not v.isdigit() or int(v) < 1:
        raise SynthError(f"{c.path}:{d.line}: {d.name}: m={v}: the multiplier must be a whole number >= 1")
    return int(v)


def unit_names(d: cdl.Device, m: int) -> list[str]:
    """A device with m=k is drawn as k parallel units; the kit LVS combines them back (m)."""
    return [d.name] if m == 1 else [f"{d.name}.u{i}" for i in range(1, m + 1)]


def placement_pairs(c: cdl.Circuit, units: dict[str, list[str]], placement: str) -> list[list[str]]:
    """Pairs of units to mirror about the cell axis, innermost first.

    mirror A B: unit i of A faces unit i of B (A left, B right).
    centroid A B (m even): each device's units are mirrored onto each other, so both centroids
    lie on the axis; A and B alternate outward (A B B A ...). With placement=plain the same
    pair is drawn as a mirror pair instead: the reference a common-centroid layout beats."""
    pairs = []
    for kind, names, line in c.matches:
        where = f"{c.path}:{line}"
        if kind == "centroid" and len(names) != 2:
            raise SynthError(f"{where}: match centroid: Nicel places centroid pairs (two devices), got {len(names)}")
        a, b = (units[n] for n in names)
        if len(a) != len(b):
            raise SynthError(f"{where}: match {kind} {' '.join(names)}: the devices have different m ({len(a)} vs {len(b)})")
        if kind in ("mirror", "place") or placement == "plain":
            pairs += [[x, y] for x, y in zip(a, b)]
            continue
        if len(a) % 2:
            raise SynthError(f"{where}: match centroid {' '.join(names)}: needs an even m on both devices "
                             f"(units are mirrored onto each other), got m={len(a)}")
        halves = [[a[i], a[i + 1]] for i in range(0, len(a), 2)], [[b[i], b[i + 1]] for i in range(0, len(b), 2)]
        for i in range(len(halves[0])):
            order = (0, 1) if i % 2 == 0 else (1, 0)
            pairs += [halves[k][i] for k in order]
    return pairs


def make_job(c: cdl.Circuit, tpl: dict, rules: dict, rules_file: Path, placement: str = "declared") -> dict:
    at = f"{c.path}:{c.line}"
    frame = frame_nets(tpl)
    tracks = tpl["channel"]["fixed_tracks"]
    used = {n for d in c.devices for n in d.nets.values()}
    for p in c.ports:
        if p not in frame and p not in tracks:
            raise SynthError(f"{at}: port {p} has no place in template {tpl['name']} "
                             f"(not a rail, not the bias line, no fixed track)")
        if p not in frame and p not in used:
            raise SynthError(f"{at}: port {p} is connected to no device")
    units = {d.name: unit_names(d, multiplier(d, c)) for d in c.devices}
    # the two nets on the same terminal of a matched pair run on adjacent channel tracks
    nets = {d.name: d.nets for d in c.devices}
    net_pairs = {}                       # frozenset -> [x, y], first seen order kept
    for _, (a, b, *_), _ in c.matches:
        for t in nets[a]:
            x, y = nets[a][t], nets[b][t]
            if x != y:
                net_pairs.setdefault(frozenset((x, y)), [x, y])
    return {
        "cell": c.name,
        "netlist": c.path,
        "ports": c.ports,
        "rules": rules,
        "rules_file": str(rules_file),
        "template": tpl,
        "pairs": placement_pairs(c, units, placement),
        "net_pairs": list(net_pairs.values()),
        "devices": [{"name": u, "type": d.type, "nets": d.nets,
                     "params": {k: v for k, v in d.params.items() if k != "m"},
                     "where": f"{c.path}:{d.line}"} for d in c.devices for u in units[d.name]],
    }


def build(netlist: Path, out_dir: Path, rules_file: Path = RULES, template: Path = TEMPLATE,
          placement: str = "declared", device_table: Path = DEVICE_TABLE) -> Path:
    """Build one cell; returns the GDS path. Raises SynthError / CdlError with file:line."""
    c = cdl.parse(netlist)
    if c.instances:
        raise SynthError(f"{c.path}:{c.instances[0].line}: {c.name} instantiates cells: an array "
                         f"netlist, built with `python3 -m nicel array`")
    try:
        table = devrules.load(device_table)
    except devrules.DeviceRuleError as e:
        raise SynthError(str(e)) from None
    check_params(c, table)
    job = make_job(c, load_template(template), load_rule_values(rules_file), rules_file, placement)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{c.name}.gds"
    tmp = out_dir / f".{c.name}.tmp.gds"
    job_file = out_dir / f"{c.name}.job.json"
    for stale in (gds, Path(str(gds) + ".json"), tmp, Path(str(tmp) + ".json")):
        stale.unlink(missing_ok=True)
    job_file.write_text(json.dumps(job, indent=1))
    p = run_klayout(BUILD_MACRO, job=job_file, out=tmp)
    ok = p.returncode == 0 and tmp.exists()
    if not ok:
        job_file.unlink(missing_ok=True)
        tmp.unlink(missing_ok=True)
        Path(str(tmp) + ".json").unlink(missing_ok=True)
        (out_dir / f"{c.name}.klayout.log").write_text(p.stdout + p.stderr)  # for the PCell's own traceback
        msg = [l[len("nicel: "):] for l in p.stderr.splitlines() if l.startswith("nicel:")]
        if not msg:
            raise SynthError(f"{c.path}:{c.line}: KLayout failed (log {out_dir / f'{c.name}.klayout.log'}):\n"
                             f"{p.stderr[-2000:]}")
        raise SynthError(_file_line(msg[0], c))
    os.replace(Path(str(tmp) + ".json"), Path(str(gds) + ".json"))
    os.replace(tmp, gds)
    return gds


def _file_line(msg: str, c: cdl.Circuit) -> str:
    """build_cell.rb reports '<netlist>: <why>'; <why> starts with '<netlist>:<line>:' when a device
    is at fault. Give every error one file:line: the device's, else the .SUBCKT line (the cell)."""
    head = f"{c.path}: "
    rest = msg[len(head):] if msg.startswith(head) else msg
    return rest if re.match(re.escape(c.path) + r":\d+: ", rest) else f"{c.path}:{c.line}: {rest}"


def all_netlists() -> list[Path]:
    """Every library cell's CDL, found by folder (nicel/cells.py: cells/*/, or $NICEL_CELLS)."""
    from . import cells
    return cells.netlists()


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="nicel build", description="build cells from their CDL netlists")
    ap.add_argument("netlists", nargs="*", type=Path, help="CDL files (default: every cell, cells/*/ or $NICEL_CELLS)")
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "cells")
    ap.add_argument("--rules", type=Path, default=RULES)
    ap.add_argument("--template", type=Path, default=TEMPLATE)
    ap.add_argument("-j", "--jobs", type=int, default=runs.jobs())
    ap.add_argument("--placement", choices=PLACEMENTS, default="declared",
                    help="plain: draw `match centroid` pairs as mirror pairs (for comparison)")
    a = ap.parse_args(argv)
    kit.require(kit.klayout_path())  # a missing kit stops here, before anything is written
    nets = a.netlists or all_netlists()
    failed = 0

    def one(n: Path):
        t = time.time()
        try:
            g = build(n, a.out / n.stem, a.rules, a.template, a.placement)
            return True, f"built {g.relative_to(Path.cwd()) if g.is_relative_to(Path.cwd()) else g} ({time.time() - t:.1f} s)"
        except (SynthError, cdl.CdlError) as e:
            return False, f"nicel: error: {e}"

    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        for i, (ok, msg) in enumerate(ex.map(one, nets), 1):
            print(f"[{i}/{len(nets)}] {msg}", file=sys.stdout if ok else sys.stderr, flush=True)
            failed += not ok
    return 1 if failed else 0
