"""Array stage: library cells abutted in one row and wired over the cells.

An array netlist is hand-written CDL whose lines are X instances of library cells
(``X<name> <nodes in the cell's port order> <cell>``), in placement order, left to right:

    .SUBCKT nicel_div2_ef CK CKN Q QN VBIAS VCC VEE
    XM QCS QCSN CK CKN QM QMN QCM QCMN VBIAS VCC VEE nicel__dlat_ef_2
    XS QCM QCMN CKN CK Q QN QCSN QCS VBIAS VCC VEE nicel__dlat_ef_2
    .ENDS

The cells abut (their rails and the bias line run through, as in any row); every other net
is drawn by klayout/build_array.rb above the cells' own Metal1-3: a Via3 on each of its pin
windows, a Metal4 stub up or down to the net's own Metal5 line, one line per net. The supply
and bias pins of every instance must be on the array's VCC/VEE/VBIAS (abutment joins them).

    python3 -m nicel array X.cdl [--out build/arrays]
      -> build/arrays/<name>/<name>.gds, <name>.lvs.cdl (the hand netlist with the cells'
         CDL: what the kit LVS compares), <name>.flat.cdl (flattened, for kpex)

Every error names the netlist file and line; nothing is left half-written.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

from . import cdl, cells, kit
from .kit import ROOT, run_klayout
from .synth import RULES, TEMPLATE, SynthError, load_rule_values, load_template, frame_nets

OUT = ROOT / "build" / "arrays"
BUILT = ROOT / "build" / "cells"
MACRO = "klayout/build_array.rb"
# the rules the over-the-cell wiring draws with (rules/wanted.txt)
WIRE_RULES = ("V3.a", "V3.c", "V3.c1", "M4.a", "M4.b", "M4.c", "M4.c1", "M4.d",
              "V4.a", "V4.c", "V4.c1", "M5.a", "M5.b", "M5.c", "M5.c1", "M5.d")


class ArrayError(Exception):
    pass


def read(netlist: Path) -> cdl.Circuit:
    try:
        c = cdl.parse(netlist)
    except cdl.CdlError as e:
        raise ArrayError(str(e)) from None
    if not c.instances:
        raise ArrayError(f"{c.path}:{c.line}: {c.name} has no X instances; a cell netlist is built "
                         f"with `python3 -m nicel build`")
    return c


def make_job(c: cdl.Circuit, tpl: dict, rules: dict, built: Path = BUILT) -> dict:
    """The job build_array.rb draws: instances (cell GDS, left to right), the nets to wire
    ({net: [[instance, pin], ...]}) and the array's ports."""
    frame = frame_nets(tpl)
    insts, pins_on = [], {}
    for x in c.instances:
        at = f"{c.path}:{x.line}"
        try:
            f = cells.facts(x.cell)
        except cells.FactsError as e:
            raise ArrayError(f"{at}: {x.name}: {e}") from None
        ports = f.ports()
        if len(x.nodes) != len(ports):
            raise ArrayError(f"{at}: {x.name}: {x.cell} has {len(ports)} ports ({' '.join(ports)}), "
                             f"the line gives {len(x.nodes)} nodes")
        gds = built / x.cell / f"{x.cell}.gds"
        if not gds.is_file():
            raise ArrayError(f"{at}: {x.name}: {gds} is not built (make cells)")
        for p, n in zip(ports, x.nodes):
            if p in frame or n in frame:
                if p != n:  # rails and the bias line join by abutment: same net, same name
                    raise ArrayError(f"{at}: {x.name}: pin {p} on node {n}; rails and the bias line "
                                     f"join by abutment, so {p} must be on {p}")
                continue
            pins_on.setdefault(n, []).append((x.name, p, f.pins[p]["direction"], at))
        insts.append({"name": x.name, "cell": x.cell, "gds": str(gds)})
    nets = {}
    for n, pins in pins_on.items():
        drivers = [p for p in pins if p[2] == "output"]
        if n not in c.ports and not drivers:
            raise ArrayError(f"{pins[0][3]}: net {n}: input pin(s) "
                             f"{', '.join(f'{i}.{p}' for i, p, _, _ in pins)} driven by nothing")
        if len(drivers) > 1:
            raise ArrayError(f"{drivers[1][3]}: net {n}: two outputs drive it "
                             f"({', '.join(f'{i}.{p}' for i, p, _, _ in drivers)})")
        if len(pins) > 1 or n in c.ports:
            nets[n] = [[i, p] for i, p, _, _ in pins]
    for p in c.ports:
        if p not in frame and p not in nets:
            raise ArrayError(f"{c.path}:{c.line}: port {p} is on no instance pin")
    return {"array": c.name, "netlist": c.path, "instances": insts, "nets": nets,
            "ports": c.ports, "template": tpl, "rules": {k: rules[k] for k in WIRE_RULES}}


def lvs_cdl(c: cdl.Circuit, out: Path) -> Path:
    """The hand netlist with the subckt of every cell it instantiates, one substrate net under
    all of them (verify.lvs.hierarchical_netlist): what the kit LVS compares."""
    from verify.lvs import hierarchical_netlist
    used = dict.fromkeys(x.cell for x in c.instances)
    out.write_text(hierarchical_netlist([cells.cdl(u) for u in used], Path(c.path).read_text()))
    return out


def flat_cdl(c: cdl.Circuit, out: Path) -> Path:
    """The array flattened to devices (instance-prefixed names): kpex's LVS and its port
    order check compare a flat netlist."""
    lines = [f"* {c.name}: {c.path} flattened by nicel.array", f".SUBCKT {c.name} {' '.join(c.ports)}"]
    for x in c.instances:
        sub = cdl.parse(cells.cdl(x.cell))
        node = dict(zip(sub.ports, x.nodes))
        for d in sub.devices:
            nets = [n if n == cdl.SUBSTRATE else node.get(n, f"{x.name}_{n}") for n in d.nets.values()]
            params = " ".join(f"{k}={v}" for k, v in d.params.items())
            lines.append(f"{d.name[0]}{x.name}_{d.name} {' '.join(nets)} {d.type} {params}".rstrip())
    lines.append(".ENDS")
    out.write_text("\n".join(lines) + "\n")
    return out


def build(netlist: Path, out_root: Path = OUT, rules_file: Path = RULES,
          template: Path = TEMPLATE, built: Path = BUILT) -> Path:
    """Build one array; returns its GDS. Raises ArrayError naming file:line."""
    c = read(Path(netlist))
    job = make_job(c, load_template(template), load_rule_values(rules_file), built)
    d = out_root / c.name
    d.mkdir(parents=True, exist_ok=True)
    gds, tmp = d / f"{c.name}.gds", d / f".{c.name}.tmp.gds"
    for stale in (gds, Path(f"{gds}.json"), tmp, Path(f"{tmp}.json")):
        stale.unlink(missing_ok=True)
    jf = d / f"{c.name}.job.json"
    jf.write_text(json.dumps(job, indent=1))
    p = run_klayout(MACRO, job=jf, out=tmp)
    if p.returncode != 0 or not tmp.exists():
        for f in (tmp, Path(f"{tmp}.json"), jf):
            f.unlink(missing_ok=True)
        (d / f"{c.name}.klayout.log").write_text(p.stdout + p.stderr)
        msg = [l[len("nicel: "):] for l in p.stderr.splitlines() if l.startswith("nicel: ")]
        raise ArrayError(f"{c.path}:{c.line}: " + (msg[0] if msg else f"KLayout failed ({d / (c.name + '.klayout.log')})"))
    lvs_cdl(c, d / f"{c.name}.lvs.cdl")
    flat_cdl(c, d / f"{c.name}.flat.cdl")
    os.replace(Path(f"{tmp}.json"), Path(f"{gds}.json"))
    os.replace(tmp, gds)
    return gds


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="nicel array", description="abut library cells and wire them over the cells")
    ap.add_argument("netlists", nargs="+", type=Path)
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    kit.require(kit.klayout_path())  # a missing kit stops here, before anything is written
    rc = 0
    for n in a.netlists:
        try:
            print(f"built {build(n, a.out)}")
        except (ArrayError, SynthError, cells.FactsError) as e:
            print(f"nicel: error: {e}", file=sys.stderr)
            rc = 1
    return rc
