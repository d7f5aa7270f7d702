"""Level check of a block netlist against the library's pin-level plan (spec §3.1).

Every Nicel pin has a level in its cell's facts (cells/<cell>/<cell>.yaml): C (collector
level), E (one Vbe lower: an output stage's emitter), supply or bias. A C-level input driven
from an E-level output saturates the receiver, and the reverse puts its pair over the Vce
limit (tests/test_08_schematic.py::test_forbidden_level_pairs_fail measures both), so a net
may join pins of one level only.

    python3 -m nicel levels BLOCK.v|BLOCK.cdl [--top NAME]

reads structural Verilog (by hand) or the CDL OpenROAD writes (write_cdl: `X<inst> nets...
<master>`, pins in the cell CDL's port order) and fails, naming the net and its pins, on
  * a net that joins pins of two levels,
  * an input pin with no driver (no cell output, no block input port on its net, or left open),
  * a net with more loads than its driver's max_fanout,
  * a net with two drivers, an unknown cell, an unknown pin.
Block ports take the level of the pins they join. Prints one line per problem, exit 1.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import cells


class LevelError(Exception):
    pass


@dataclass
class Pin:
    inst: str
    cell: str
    pin: str
    where: str                      # file:line of the instance

    def __str__(self) -> str:
        return f"{self.inst}/{self.pin}"


@dataclass
class Block:
    name: str
    ports: dict[str, str]                                   # port -> input/output/inout
    nets: dict[str, list[Pin]] = field(default_factory=dict)
    open_pins: list[Pin] = field(default_factory=list)     # cell pins left unconnected
    problems: list[str] = field(default_factory=list)


def _strip_comments(text: str) -> str:
    """Verilog comments blanked, line numbers kept."""
    text = re.sub(r"/\*.*?\*/", lambda m: re.sub(r"[^\n]", " ", m.group(0)), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def _pins_of(cell: str) -> dict:
    return cells.facts(cell).pins


def read_verilog(path: Path, top: str | None = None) -> Block:
    text = _strip_comments(path.read_text())
    line = lambda pos: text.count("\n", 0, pos) + 1
    mods = list(re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S))
    if not mods:
        raise LevelError(f"{path}: no module")
    m = next((x for x in mods if x.group(1) == top), None) if top else mods[-1]
    if m is None:
        raise LevelError(f"{path}: no module {top}")
    ports, direction = {}, None
    for item in m.group(2).split(","):
        words = item.split()
        if words and words[0] in ("input", "output", "inout"):
            direction = words[0]
            words = [w for w in words[1:] if w not in ("wire", "logic")]
        if words:
            if direction is None:
                raise LevelError(f"{path}:{line(m.start(2))}: port {words[-1]}: Nicel reads ANSI port lists (input/output/inout)")
            ports[words[-1]] = direction
    b = Block(m.group(1), ports)
    body_at = m.start(3)
    for inst in re.finditer(r"(\w+)\s+(\w+)\s*\((\s*\..*?)\)\s*;", m.group(3), re.S):
        master, name, conns = inst.groups()
        where = f"{path}:{line(body_at + inst.start())}"
        if master in ("input", "output", "inout", "wire", "assign"):
            continue
        try:
            pins = _pins_of(master)
        except cells.FactsError:
            b.problems.append(f"{where}: instance {name}: {master} is not a library cell")
            continue
        seen = set()
        for pm in re.finditer(r"\.(\w+)\s*\(\s*([\w\[\]]*)\s*\)", conns):
            pin, net = pm.groups()
            if pin not in pins:
                b.problems.append(f"{where}: instance {name}: {master} has no pin {pin}")
                continue
            seen.add(pin)
            p = Pin(name, master, pin, where)
            if net:
                b.nets.setdefault(net, []).append(p)
            else:
                b.open_pins.append(p)
        b.open_pins += [Pin(name, master, p, where) for p in pins if p not in seen]
    return b


def read_cdl(path: Path, top: str | None = None) -> Block:
    text = path.read_text()
    lines = []
    for no, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1][1] += " " + raw[1:]
        else:
            lines.append([no, raw])
    b, inside = None, False
    for no, l in lines:
        w = l.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].upper() == ".SUBCKT" and (top is None or w[1] == top) and b is None:
            b, inside = Block(w[1], {p: "inout" for p in w[2:]}), True      # CDL has no directions
        elif w[0].upper() == ".ENDS":
            inside = False
        elif inside and w[0][0] in "Xx":
            nets = [x for x in w[1:] if "=" not in x and x != "/"]
            master, nets, name, where = nets[-1], nets[:-1], w[0][1:], f"{path}:{no}"
            try:
                order = list(_pins_of(master))
            except cells.FactsError:
                b.problems.append(f"{where}: instance {name}: {master} is not a library cell")
                continue
            if len(nets) != len(order):
                b.problems.append(f"{where}: instance {name}: {len(nets)} nets for the {len(order)} pins of {master}")
                continue
            for pin, net in zip(order, nets):
                b.nets.setdefault(net, []).append(Pin(name, master, pin, where))
    if b is None:
        raise LevelError(f"{path}: no .SUBCKT{' ' + top if top else ''}")
    # CDL ports have no direction: a port with no cell output on its net is a block input
    for p in b.ports:
        if not any(_pins_of(x.cell)[x.pin]["direction"] == "output" for x in b.nets.get(p, [])):
            b.ports[p] = "input"
    return b


def check(b: Block) -> list[str]:
    out = list(b.problems)
    for p in b.open_pins:
        f = _pins_of(p.cell)[p.pin]
        if f["direction"] == "input":
            out.append(f"{p.where}: input {p} ({f['level']}-level) is left open: undriven")
    for net, pins in sorted(b.nets.items()):
        facts = {id(p): _pins_of(p.cell)[p.pin] for p in pins}
        levels: dict[str, list[Pin]] = {}
        for p in pins:
            levels.setdefault(facts[id(p)]["level"], []).append(p)
        if len(levels) > 1:
            said = "; ".join(f"{lv}-level {', '.join(map(str, ps))}" for lv, ps in sorted(levels.items()))
            out.append(f"net {net}: joins pins of {len(levels)} levels: {said}")
        if set(levels) & {"supply", "bias"}:
            continue                    # rails and the bias line: shared by every cell, no driver
        drivers = [p for p in pins if facts[id(p)]["direction"] == "output"]
        loads = [p for p in pins if facts[id(p)]["direction"] == "input"]
        port_in = b.ports.get(net) == "input"
        if len(drivers) + port_in > 1:
            out.append(f"net {net}: {len(drivers) + port_in} drivers: "
                       f"{', '.join(map(str, drivers))}{' and block input ' + net if port_in else ''}")
        if loads and not drivers and not port_in:
            out.append(f"net {net}: undriven: inputs {', '.join(map(str, loads))} and no cell output or block input")
        for d in drivers:
            limit = facts[id(d)].get("max_fanout")
            if limit is not None and len(loads) > limit:
                out.append(f"net {net}: {len(loads)} loads on {d} ({d.cell}, max_fanout {limit}): "
                           f"{', '.join(map(str, loads))}")
    return out


def read(path: Path, top: str | None = None) -> Block:
    return read_cdl(path, top) if path.suffix.lower() in (".cdl", ".sp", ".spice") else read_verilog(path, top)


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="nicel levels", description=__doc__.split("\n\n")[0])
    ap.add_argument("netlist", type=Path)
    ap.add_argument("--top")
    a = ap.parse_args(argv)
    try:
        b = read(a.netlist, a.top)
    except (LevelError, OSError) as e:
        print(f"nicel levels: error: {e}", file=sys.stderr)
        return 1
    problems = check(b)
    for p in problems:
        print(p)
    n_pins = sum(len(v) for v in b.nets.values())
    print(f"levels {b.name}: {len(b.nets)} nets, {n_pins} pins, {len(problems)} problem(s)")
    return 1 if problems else 0
