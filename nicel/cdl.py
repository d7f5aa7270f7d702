"""Hand-written CDL reader: the one place netlist syntax is understood.

Every error names file:line, because users edit these files by hand.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class CdlError(Exception):
    pass


# device type -> terminal names in CDL order (the 4th/3rd is always the substrate)
DEVICES = {
    "npn13G2": ("C", "B", "E", "S"),
    "rppd": ("PLUS", "MINUS", "S"),
    "rsil": ("PLUS", "MINUS", "S"),
    "sg13_lv_nmos": ("D", "G", "S", "B"),
    "ptap1": ("PLUS", "MINUS"),
    "ntap1": ("PLUS", "MINUS"),
}
REQUIRED = {"npn13G2": ("Nx",), "rppd": ("w", "l"), "rsil": ("w", "l"), "sg13_lv_nmos": ("w", "l")}
PREFIX = {"Q": ("npn13G2",), "R": ("rppd", "rsil", "ptap1", "ntap1"), "M": ("sg13_lv_nmos",)}
SUBSTRATE = "sub!"
# the terminal Nicel never draws a wire to: the PCell sits in the substrate (ptap1: it is the tie)
SUBSTRATE_TERMINAL = {"npn13G2": "S", "rppd": "S", "rsil": "S", "sg13_lv_nmos": "B", "ptap1": "MINUS"}
WELL_TERMINAL = {"ntap1": "MINUS"}   # the ntap1's own n-well: a node of that tap alone
MATCH_KINDS = ("mirror", "centroid")


@dataclass
class Device:
    name: str
    type: str
    nets: dict[str, str]
    params: dict[str, str]
    line: int


@dataclass
class Instance:
    """An X line: an instance of a library cell (array netlists: two latches of a divider)."""
    name: str
    cell: str
    nodes: list[str]
    line: int


@dataclass
class Circuit:
    name: str
    ports: list[str]
    devices: list[Device]
    matches: list[tuple[str, list[str], int]] = field(default_factory=list)
    path: str = ""
    title: str = ""
    line: int = 0  # of the .SUBCKT line
    instances: list[Instance] = field(default_factory=list)

    def device(self, name: str) -> Device:
        return next(d for d in self.devices if d.name == name)


def _logical_lines(text: str):
    """Yield (line number, text) with '+' continuations joined."""
    out: list[list] = []
    for no, raw in enumerate(text.split("\n"), 1):  # numbered as editors do (not splitlines)
        s = raw.rstrip()
        if s.startswith("+") and out:
            out[-1][1] += " " + s[1:]
        else:
            out.append([no, s])
    return out


def parse(path: str | Path) -> Circuit:
    path = Path(path)
    where = lambda no: f"{path}:{no}"
    try:
        raw = path.read_bytes()
    except OSError as e:
        raise CdlError(f"{path}: cannot read netlist ({e.strerror})") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as e:
        line = raw[:e.start].count(b"\n") + 1
        raise CdlError(f"{where(line)}: not UTF-8 text (byte 0x{raw[e.start]:02x})") from None
    name = None
    ports: list[str] = []
    devices: list[Device] = []
    instances: list[Instance] = []
    matches = []
    title = ""
    ended = False
    for no, s in _logical_lines(text):
        t = s.strip()
        if not t:
            continue
        bad = next((ch for ch in t if not ch.isascii() or (not ch.isprintable() and ch != "\t")), None)
        if bad is not None and not t.startswith("*"):
            # net and device names reach GDS labels and the kit LVS: plain ASCII only
            raise CdlError(f"{where(no)}: character {bad!r} (U+{ord(bad):04X}) outside a comment; "
                           f"netlist lines are plain ASCII")
        if t.startswith("*"):
            m = re.match(r"\*\s*match\s+(\w+)\s*:\s*(.*)$", t)
            if m:
                kind, names = m.group(1), m.group(2).split()
                if kind not in MATCH_KINDS:
                    raise CdlError(f"{where(no)}: unknown match kind '{kind}' (use {', '.join(MATCH_KINDS)})")
                if len(names) < 2 or (kind == "mirror" and len(names) != 2):
                    raise CdlError(f"{where(no)}: 'match {kind}' needs {'two' if kind == 'mirror' else 'two or more'} device names")
                matches.append((kind, names, no))
            elif (m := re.match(r"\*\s*place\s+mirror\s*:\s*(.*)$", t)):
                # placement only: two devices mirrored about the cell axis like a matched pair,
                # for devices the kit LVS does not compare (substrate ties), so no matching claim
                names = m.group(1).split()
                if len(names) != 2:
                    raise CdlError(f"{where(no)}: 'place mirror' needs two device names")
                matches.append(("place", names, no))
            elif not title and name is None:
                title = t.lstrip("* ").strip()
            continue
        words = t.split()
        key = words[0].upper()
        if key == ".SUBCKT":
            if name is not None:
                raise CdlError(f"{where(no)}: second .SUBCKT; one cell per file")
            if len(words) < 2:
                raise CdlError(f"{where(no)}: .SUBCKT without a name")
            name, ports, subckt_line = words[1], words[2:], no
            continue
        if key == ".ENDS":
            ended = True
            continue
        if name is None or ended:
            raise CdlError(f"{where(no)}: device line outside .SUBCKT ... .ENDS: '{t}'")
        if key.startswith("X"):
            # an instance of a library cell: X<name> <nodes in the cell's port order> <cell>
            if len(words) < 3 or any("=" in w for w in words):
                raise CdlError(f"{where(no)}: '{words[0]}': an instance is X<name> <nodes...> <cell>, no parameters")
            instances.append(Instance(words[0], words[-1], words[1:-1], no))
            continue
        devices.append(_device(words, where(no), no))
    if name is None:
        raise CdlError(f"{path}:1: no .SUBCKT found")
    if not ended:
        raise CdlError(f"{where(subckt_line)}: .SUBCKT {name} has no .ENDS")
    for i, p in enumerate(ports):
        if p in ports[:i]:
            raise CdlError(f"{where(subckt_line)}: port {p} listed twice")
    if devices and instances:
        raise CdlError(f"{where(devices[0].line)}: {name} mixes devices and cell instances; a cell "
                       f"netlist holds devices, an array netlist instances only")
    seen = {}
    for d in list(devices) + list(instances):
        if d.name in seen:
            raise CdlError(f"{where(d.line)}: device {d.name} already defined at line {seen[d.name]}")
        seen[d.name] = d.line
    for kind, names, no in matches:
        for n in names:
            if n not in seen:
                raise CdlError(f"{where(no)}: match names device {n}, which the netlist does not have")
    if SUBSTRATE in ports:
        raise CdlError(f"{where(subckt_line)}: {SUBSTRATE} is the substrate, not a port of {name}")
    for d in devices:  # the layout draws no wire to these terminals: the netlist must agree
        sub = SUBSTRATE_TERMINAL.get(d.type)
        for t, n in d.nets.items():
            if t == sub and n != SUBSTRATE:
                raise CdlError(f"{where(d.line)}: {d.name}: terminal {t} of {d.type} is the substrate; "
                               f"it must be {SUBSTRATE}, not {n}")
            if t != sub and n == SUBSTRATE:
                raise CdlError(f"{where(d.line)}: {d.name}: terminal {t} on {SUBSTRATE}; only the substrate "
                               f"terminal of a device (or a ptap1) connects to the substrate")
        well = WELL_TERMINAL.get(d.type)
        if well:
            n = d.nets[well]
            other = next((x for x in devices if x is not d and n in x.nets.values()), None)
            if n in ports or other or n == d.nets.get("PLUS"):
                raise CdlError(f"{where(d.line)}: {d.name}: {well} node {n} is the {d.type}'s own n-well; "
                               f"it connects to nothing else"
                               + (f" (also on {other.name}, line {other.line})" if other else ""))
    return Circuit(name, ports, devices, matches, str(path), title, subckt_line, instances)


def _device(words: list[str], where: str, no: int) -> Device:
    inst = words[0]
    prefix = inst[0].upper()
    if prefix not in PREFIX:
        raise CdlError(f"{where}: '{inst}': unknown element prefix '{prefix}' (Nicel reads Q, R and M lines, "
                       f"and X lines in array netlists)")
    pos = [w for w in words[1:] if "=" not in w]
    params = {}
    for w in words[1:]:
        if "=" in w:
            k, _, v = w.partition("=")
            if not k or not v:
                raise CdlError(f"{where}: '{w}': malformed parameter (want name=value)")
            if k in params:
                raise CdlError(f"{where}: '{inst}': parameter {k} given twice")
            params[k] = v
    if not pos:
        raise CdlError(f"{where}: '{inst}' has no device type")
    dtype = pos[-1]
    if dtype not in DEVICES:
        raise CdlError(f"{where}: '{inst}': unknown device '{dtype}' (known: {', '.join(DEVICES)})")
    if dtype not in PREFIX[prefix]:
        raise CdlError(f"{where}: '{inst}': a {dtype} cannot be written with prefix {prefix}")
    terms = DEVICES[dtype]
    nets = pos[:-1]
    if len(nets) != len(terms):
        raise CdlError(f"{where}: '{inst}': {dtype} needs {len(terms)} nodes ({' '.join(terms)}), got {len(nets)}")
    for k in REQUIRED.get(dtype, ()):
        if k not in params:
            raise CdlError(f"{where}: '{inst}': {dtype} needs parameter {k}=")
    return Device(inst, dtype, dict(zip(terms, nets)), params, no)
