"""The block's constraints, the Liberty limits and the corners STA used, against the specification.

    python3 -m nicel constraints [--sdc F] [--lib-dir D] [--sta-report F] [--verilog F] [--spec F]
    python3 -m nicel constraints --write-corners OUT/corners.tcl [--spec F]

Every value is compared with docs/spec.yaml (never with a number written here):
  sdc      block/nicel_block.sdc (hand-written, parsed one command a line: backslash
           continuations, comments; no Tcl interpreter): the input clock's period (spec §12.1
           clock_period: the SDC holds one period, so it must be every corner's), its transition,
           the generated clocks (name, source pin, divide_by, target pins; none other), clock
           uncertainty setup and hold on every clock, the global derates (spec §12.2: cell and
           net delays, early and late), the input delays (ENF*: min and max; every other input
           but the clock: the asynchronous value), the transition of every input but the clock,
           the load of every output (spec §12.3). The ports come from the block netlist
           (block/nicel_block.v). A constraint missing is a mismatch.
  liberty  every lib/nicel_*.lib, and each corner's file of spec §4.1 present: on every output
           pin max_capacitance and max_fanout of the pin's nicel_level (spec §6), and
           default_max_transition (spec §6 max_transition); units 1ps and 1ff.
  corners  the 'corner <c> liberty <file> rc <layer>' lines block/sta.tcl writes near the top
           of its report (OUT/sta.txt; default build/block/sta.txt, `make block`): every corner of spec §4.1 once, each with its
           own Liberty and RC, none else.
  applied  the clock uncertainty and derates OpenSTA held (its write_sdc, copied into the same
           report): each stated, every value as spec §12.1 and §12.2 state.
One line per mismatch (file:line, the item, the spec section), exit 1; else one summary line,
exit 0. --write-corners writes the corner -> Liberty -> RC pairs of spec §4.1 as the Tcl file
block/sta.tcl sources (`set corner_pairs {typ {nicel_typ_2p50V_27C.lib Metal3} ...}`).
"""
from __future__ import annotations

import argparse
import fnmatch
import re
import sys
from pathlib import Path

from . import levels, spec
from .kit import ROOT

SDC = ROOT / "block" / "nicel_block.sdc"
NETLIST = ROOT / "block" / "nicel_block.v"
LIB_DIR = ROOT / "lib"
STA_REPORT = ROOT / "build" / "block" / "sta.txt"     # block/run.py --out build/block (make block)
ENF = "ENF*"                      # the F lane enables (spec §12.3 input_delay_enf)


def _rel(p: Path) -> str:
    p = Path(p)
    try:
        return str(p.resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def _same(a, b) -> bool:
    return a is not None and b is not None and abs(float(a) - float(b)) <= 1e-9 * max(1.0, abs(float(b)))


def _num(word):
    try:
        return float(word)
    except (TypeError, ValueError):
        return None


def _g(v) -> str:
    return f"{float(v):g}" if isinstance(v, (int, float)) else str(v)


class _Spec:
    """The specification values one check reads, with their citations."""

    def __init__(self, path: Path | None):
        self.path = path

    def v(self, key):
        return spec.value(key, self.path)

    def cite(self, key):
        return f"{spec.cite(key.split('.')[0], self.path)} {key}"

    def unit(self, key):
        u = spec.unit(key.split(".")[0], self.path)
        return f" {u}" if u else ""

    def says(self, key, v=None) -> str:
        """'spec §12.1 clock_uncertainty.setup 2 ps'."""
        return f"{self.cite(key)} {_g(self.v(key) if v is None else v)}{self.unit(key)}"


# ---------------------------------------------------------------- corners (spec §4.1)
def rc_layer(rc: str) -> str:
    """The routing layer whose tech-LEF RC block/sta.tcl estimates the wiring with, from a corner's
    rc column ('kit tech LEF Metal3 RC' -> 'Metal3'); any other wording is not known to it."""
    m = re.fullmatch(r"kit tech LEF (\w+) RC", str(rc).strip())
    if not m:
        raise spec.SpecError(f"rc '{rc}': block/sta.tcl knows only 'kit tech LEF <layer> RC' "
                             f"(set_wire_rc -layer <layer>)")
    return m.group(1)


def corner_pairs(spec_path: Path | None = None) -> dict[str, tuple[str, str]]:
    """{corner: (Liberty file name, RC layer)} of spec §4.1, in the stated order."""
    out = {}
    for c, row in spec.corners(spec_path).items():
        lib, layer = str(row["liberty"]), rc_layer(row["rc"])
        for w in (c, lib, layer):
            if not re.fullmatch(r"[\w.+-]+", w):
                raise spec.SpecError(f"corner {c}: '{w}' is not a plain name (Tcl list word)")
        out[str(c)] = (lib, layer)
    return out


def write_corners_tcl(path: Path, spec_path: Path | None = None) -> Path:
    """The pairs for block/sta.tcl: `set corner_pairs {<corner> {<liberty> <rc layer>} ...}`."""
    pairs = corner_pairs(spec_path)
    body = " ".join(f"{c} {{{lib} {layer}}}" for c, (lib, layer) in pairs.items())
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(f"# corner -> Liberty -> RC layer of {spec.cite('corners', spec_path)} corners "
                   f"(python3 -m nicel constraints --write-corners)\nset corner_pairs {{{body}}}\n")
    tmp.replace(path)
    return path


def check_sta_report(report: Path = STA_REPORT, spec_path: Path | None = None) -> list[str]:
    """The corner pairs STA reports it used against spec §4.1 corners: every corner once, with
    its own Liberty and RC layer, no other corner."""
    S = _Spec(spec_path)
    want = corner_pairs(spec_path)
    name = _rel(report)
    cite = S.cite("corners")
    if not Path(report).exists():
        return [f"{name}: no STA report: the corners STA used are not known ({cite}; run block STA)"]
    bad, seen = [], {}
    for i, line in enumerate(Path(report).read_text().splitlines(), 1):
        m = re.fullmatch(r"corner (\S+) liberty (\S+) rc (\S+)\s*", line)
        if not m:
            continue
        c, lib, layer = m.groups()
        if c in seen:
            bad.append(f"{name}:{i}: corner {c} reported twice (first on line {seen[c]}): {cite}")
            continue
        seen[c] = i
        if c not in want:
            bad.append(f"{name}:{i}: corner {c}: not a corner of {cite} ({', '.join(want)})")
            continue
        if lib != want[c][0]:
            bad.append(f"{name}:{i}: corner {c} liberty {lib}: {cite} pairs {c} with {want[c][0]}")
        if layer != want[c][1]:
            bad.append(f"{name}:{i}: corner {c} rc {layer}: {cite} pairs {c} with the kit tech LEF "
                       f"{want[c][1]} RC (rc {want[c][1]})")
    for c, (lib, layer) in want.items():
        if c not in seen:
            bad.append(f"{name}: corner {c}: no line 'corner {c} liberty {lib} rc {layer}': the report "
                       f"shows no timing of this corner of {cite}")
    return bad


def check_sta_applied(report: Path = STA_REPORT, spec_path: Path | None = None) -> list[str]:
    """The clock uncertainty and derates STA held, as block/sta.tcl copies them from OpenSTA's
    write_sdc into its report ('  set_clock_uncertainty -setup 2.0000 ck', '  set_timing_derate
    -cell_delay -early 0.9500'), against spec §12.1 clock_uncertainty and spec §12.2 derates:
    each of them stated, every value as specified."""
    S = _Spec(spec_path)
    name = _rel(report)
    if not Path(report).exists():
        return [f"{name}: no STA report: the uncertainty and derates STA applied are not known "
                f"({S.cite('clock_uncertainty')}, {S.cite('derate_cell')})"]
    bad, seen = [], set()
    for i, line in enumerate(Path(report).read_text().splitlines(), 1):
        m = re.fullmatch(r"  set_clock_uncertainty -(setup|hold) (\S+) (\S+)", line)
        if m:
            k, val, clk = m.groups()
            key = f"clock_uncertainty.{k}"
        else:
            m = re.fullmatch(r"  set_timing_derate -(cell_delay|net_delay) -(early|late) (\S+)", line)
            if not m:
                continue
            t, el, val = m.groups()
            key = f"{'derate_cell' if t == 'cell_delay' else 'derate_net'}.{el}"
        seen.add(key)
        if not _same(_num(val), S.v(key)):
            bad.append(f"{name}:{i}: STA applied{line.rstrip()[1:]}: {S.says(key)}")
    for key in ("clock_uncertainty.setup", "clock_uncertainty.hold", "derate_cell.early", "derate_cell.late",
                "derate_net.early", "derate_net.late"):
        if key not in seen:
            bad.append(f"{name}: the report states no {key} applied by STA: {S.says(key)}")
    return bad


# ---------------------------------------------------------------- SDC (spec §12)
_VALUE_OPTS = {"-name", "-period", "-waveform", "-source", "-divide_by", "-multiply_by", "-master_clock",
               "-edges", "-edge_shift", "-clock", "-reference_pin", "-from", "-to", "-through",
               "-rise_from", "-fall_from", "-rise_to", "-fall_to", "-group"}


def sdc_commands(text: str) -> tuple[list[tuple[int, list[str]]], list[str]]:
    """([(line, words)] of every command, [problems]): a backslash at a line's end continues
    it, '#' at a command's start comments to the line's end, ';' separates commands; words keep
    their braces and brackets."""
    cmds, problems = [], []
    lines = text.split("\n")
    i = 0
    while i < len(lines):
        start, s = i + 1, lines[i]
        while s.endswith("\\") and i + 1 < len(lines):
            i += 1
            s = s[:-1] + " " + lines[i]
        i += 1
        cur, word, depth = [[]], "", 0
        for ch in s:
            if depth == 0 and not word and not cur[-1] and ch == "#":
                break
            if ch in "{[":
                depth += 1
            elif ch in "}]":
                depth -= 1
            if depth == 0 and ch in " \t;":
                if word:
                    cur[-1].append(word)
                    word = ""
                if ch == ";":
                    cur.append([])
            else:
                word += ch
        if word:
            cur[-1].append(word)
        if depth:
            problems.append(f"{start}: unbalanced braces or brackets")
        cmds += [(start, c) for c in cur if c]
    return cmds, problems


def _split(words: list[str]) -> tuple[dict[str, str], set[str], list[str]]:
    """(options with a value, flags, positional words) of a command's words."""
    opts, flags, pos = {}, set(), []
    it = iter(words)
    for w in it:
        if re.fullmatch(r"-[A-Za-z_]\w*", w):
            if w in _VALUE_OPTS:
                opts[w] = next(it, None)
            else:
                flags.add(w)
        else:
            pos.append(w)
    return opts, flags, pos


def _flags(names: list[str], flags: set[str]) -> str:
    """'-late ' : the flags of names the command wrote (none if it wrote none of them)."""
    return "".join(f"-{n} " for n in names if f"-{n}" in flags)


def _objects(word: str | None) -> tuple[str, list[str]]:
    """('get_ports', ['A', 'B']) of '[get_ports {A B}]'; ('', names) of a bare list."""
    if word is None:
        return "", []
    w = word.strip()
    if w.startswith("[") and w.endswith("]"):
        parts = w[1:-1].strip().split(None, 1)
        cmd, rest = (parts[0], parts[1] if len(parts) > 1 else "") if parts else ("", "")
    else:
        cmd, rest = "", w
    return cmd, [n for n in rest.replace("{", " ").replace("}", " ").split() if not n.startswith("-")]


def check_sdc(sdc: Path = SDC, spec_path: Path | None = None, verilog: Path = NETLIST) -> list[str]:
    """block/nicel_block.sdc against spec §12.1-12.3; one line per mismatch (file:line)."""
    S = _Spec(spec_path)
    name = _rel(sdc)
    bad: list[str] = []

    def at(line, msg):
        bad.append(f"{name}:{line}: {msg}")

    def nowhere(msg):
        bad.append(f"{name}: {msg}")

    ports = levels.read(Path(verilog)).ports
    inputs = [p for p, d in ports.items() if d == "input"]
    outputs = [p for p, d in ports.items() if d == "output"]
    cmds, problems = sdc_commands(Path(sdc).read_text())
    for p in problems:
        bad.append(f"{name}:{p}")

    clocks: list[str] = []                      # every clock, in the order created
    master = None                               # (line, name, ports)
    generated: dict[str, tuple] = {}            # name -> (line, source pins, divide_by word, pins)
    transition_clocks: set[str] = set()
    unc_cover = {"setup": set(), "hold": set()}
    derate_cover: set[tuple[str, str]] = set()
    in_delay: dict[tuple[str, str], int] = {}   # (port, min|max) -> line
    in_trans: set[str] = set()
    loads: set[str] = set()

    def clock_objs(word):
        kind, names = _objects(word)
        return list(clocks) if kind == "all_clocks" else names

    def port_objs(word, line):
        kind, names = _objects(word)
        unknown = [n for n in names if n not in ports] if kind == "get_ports" else []
        if unknown:
            at(line, f"get_ports {' '.join(unknown)}: no such port of {_rel(verilog)}")
        return {"all_outputs": outputs, "all_inputs": inputs}.get(kind, names)

    for line, words in cmds:
        cmd, args = words[0], words[1:]
        opts, flags, pos = _split(args)
        if cmd == "create_clock":
            cname = opts.get("-name") or (pos[-1] if pos else "?")
            if master:
                at(line, f"create_clock {cname}: a second input clock ({S.cite('clock_period')} "
                         f"states one, {master[1]}, and the generated clocks)")
                clocks.append(cname)
                continue
            master = (line, cname, _objects(pos[-1] if pos else None)[1])
            clocks.append(cname)
            per = _num(opts.get("-period"))
            want = S.v("clock_period")
            want = want if isinstance(want, dict) else {"every corner": want}
            off = [c for c, v in want.items() if not _same(per, v)]
            if off:
                at(line, f"create_clock {cname} -period {opts.get('-period')}: {S.cite('clock_period')} "
                         f"is {'; '.join(f'{c} {_g(want[c])}' for c in off)}{S.unit('clock_period')} "
                         f"(one SDC period for every corner)")
        elif cmd == "create_generated_clock":
            gname = opts.get("-name") or "?"
            generated[gname] = (line, _objects(opts.get("-source"))[1], opts.get("-divide_by"),
                                _objects(pos[-1] if pos else None)[1])
            clocks.append(gname)
        elif cmd == "set_clock_transition":
            v = pos[0] if pos else None
            objs = clock_objs(pos[1] if len(pos) > 1 else None)
            transition_clocks |= set(objs)
            if not _same(_num(v), S.v("clock_transition")):
                at(line, f"set_clock_transition {v} on {' '.join(objs)}: {S.says('clock_transition')}")
        elif cmd == "set_clock_uncertainty":
            v = pos[0] if pos else None
            objs = clock_objs(pos[1] if len(pos) > 1 else None)
            if any(o in opts for o in ("-from", "-to", "-rise_from", "-fall_from", "-rise_to", "-fall_to")):
                at(line, f"set_clock_uncertainty between clocks: {S.cite('clock_uncertainty')} states one "
                         f"setup and one hold uncertainty on every clock")
                continue
            kinds = [k for k in ("setup", "hold") if f"-{k}" in flags] or ["setup", "hold"]
            for k in kinds:
                unc_cover[k] |= set(objs)
            off = [f"clock_uncertainty.{k}" for k in kinds if not _same(_num(v), S.v(f"clock_uncertainty.{k}"))]
            if off:
                at(line, f"set_clock_uncertainty {_flags(kinds, flags)}{v}: {'; '.join(S.says(k) for k in off)}")
        elif cmd == "set_timing_derate":
            v = _num(pos[0]) if pos else None
            els = [k for k in ("early", "late") if f"-{k}" in flags] or ["early", "late"]
            types = [t for t in ("cell_delay", "net_delay") if f"-{t}" in flags]
            if "-cell_check" in flags:
                at(line, f"set_timing_derate -cell_check: {S.cite('derate_cell')} derates cell and net "
                         f"delays only, no timing check")
            elif not types:
                types = ["cell_delay", "net_delay"]
            limited = sorted(flags & {"-rise", "-fall", "-clock", "-data"}) + pos[1:]
            if limited:
                at(line, f"set_timing_derate {' '.join(limited)}: {S.cite('derate_cell')} states derates "
                         f"of every cell and net delay (no edge, path kind or object)")
                continue
            off = []
            for t in types:
                key = "derate_cell" if t == "cell_delay" else "derate_net"
                for el in els:
                    derate_cover.add((t, el))
                    if not _same(v, S.v(f"{key}.{el}")):
                        off.append(f"{key}.{el}")
            if off:
                at(line, f"set_timing_derate {_flags(els, flags)}{_flags(types, flags)}{pos[0] if pos else '?'}: "
                         f"{'; '.join(S.says(k) for k in off)}")
        elif cmd == "set_input_delay":
            v = pos[0] if pos else None
            objs = port_objs(pos[1] if len(pos) > 1 else None, line)
            ck = opts.get("-clock")
            if ck not in clocks:
                at(line, f"set_input_delay -clock {ck}: not a clock of this SDC ({', '.join(clocks)})")
            kinds = [k for k in ("min", "max") if f"-{k}" in flags] or ["min", "max"]
            enf = [p for p in objs if fnmatch.fnmatchcase(p, ENF)]
            other = [p for p in objs if p not in enf]
            for group, base in ((enf, "input_delay_enf"), (other, "input_delay_async")):
                if not group:
                    continue
                for k in kinds:
                    for p in group:
                        in_delay[(p, k)] = line
                keys = dict.fromkeys(f"{base}.{k}" if base == "input_delay_enf" else base for k in kinds)
                off = [key for key in keys if not _same(_num(v), S.v(key))]
                if off:
                    at(line, f"set_input_delay {_flags(kinds, flags)}{v} on {' '.join(group)}: "
                             f"{'; '.join(S.says(k) for k in off)}")
        elif cmd in ("set_input_transition", "set_load"):     # one value on a set of ports
            key, covered = ("input_transition", in_trans) if cmd == "set_input_transition" else ("output_load", loads)
            v = pos[0] if pos else None
            covered |= set(port_objs(pos[1] if len(pos) > 1 else None, line))
            if not _same(_num(v), S.v(key)):
                at(line, f"{cmd} {v}: {S.says(key)}")

    # the clocks
    if master is None:
        nowhere(f"no create_clock: the input clock of {S.cite('clock_period')} is not constrained")
    elif master[1] not in transition_clocks:
        nowhere(f"no set_clock_transition on {master[1]}: {S.says('clock_transition')}")
    rows = {r["clock"]: r for r in spec.table("generated_clocks", spec_path)}
    gcite = S.cite("generated_clocks")
    for g, r in rows.items():
        if g not in generated:
            nowhere(f"no create_generated_clock -name {g}: {gcite} (source {r['source']}, divide_by "
                    f"{r['divide_by']}, pins {r['pins']})")
            continue
        line, src, div, pins = generated[g]
        if src != str(r["source"]).split():
            at(line, f"create_generated_clock {g} -source {' '.join(src)}: {gcite} source {r['source']}")
        if not _same(_num(div), r["divide_by"]):
            at(line, f"create_generated_clock {g} -divide_by {div}: {gcite} divide_by {r['divide_by']}")
        if sorted(pins) != sorted(str(r["pins"]).split()):
            at(line, f"create_generated_clock {g} pins {' '.join(pins)}: {gcite} pins {r['pins']}")
    for g, (line, *_) in generated.items():
        if g not in rows:
            at(line, f"create_generated_clock {g}: not a generated clock of {gcite} ({', '.join(rows)})")
    for k in ("setup", "hold"):
        left = [c for c in clocks if c not in unc_cover[k]]
        if left:
            nowhere(f"no set_clock_uncertainty -{k} on {' '.join(left)}: {S.says(f'clock_uncertainty.{k}')}")
    for t, key in (("cell_delay", "derate_cell"), ("net_delay", "derate_net")):
        for el in ("early", "late"):
            if (t, el) not in derate_cover:
                nowhere(f"no set_timing_derate -{el} -{t}: {S.says(f'{key}.{el}')}")
    # the ports: every input but the clock's own port has its delays and transition
    clock_ports = set(master[2]) if master else set()
    data_in = [p for p in inputs if p not in clock_ports]
    for k in ("min", "max"):
        for key, group in ((f"input_delay_enf.{k}", [p for p in data_in if fnmatch.fnmatchcase(p, ENF)]),
                           ("input_delay_async", [p for p in data_in if not fnmatch.fnmatchcase(p, ENF)])):
            left = [p for p in group if (p, k) not in in_delay]
            if left:
                nowhere(f"no set_input_delay -{k} on {' '.join(left)}: {S.says(key)}")
    left = [p for p in data_in if p not in in_trans]
    if left:
        nowhere(f"no set_input_transition on {' '.join(left)}: {S.says('input_transition')}")
    left = [p for p in outputs if p not in loads]
    if left:
        nowhere(f"no set_load on {' '.join(left)}: {S.says('output_load')}")
    return bad


# ---------------------------------------------------------------- Liberty (spec §6)
def _strip_c_comments(text: str) -> str:
    """/* */ comments blanked, line numbers kept."""
    return re.sub(r"/\*.*?\*/", lambda m: re.sub(r"[^\n]", " ", m.group(0)), text, flags=re.S)


def liberty_scan(path: Path) -> tuple[dict, list[dict], list[str]]:
    """(library attributes, cells, problems) of a Liberty file by a brace-aware line scan:
    library attributes {name: (value, line)}; each cell {name, line, pins: [{name, line,
    attrs: {name: (value, line)}}]}. Only what the limit check needs."""
    lib_attrs: dict[str, tuple[str, int]] = {}
    cells: list[dict] = []
    problems: list[str] = []
    stack: list[tuple[str, str, int]] = []
    cur_pin = None
    for i, line in enumerate(_strip_c_comments(Path(path).read_text()).split("\n"), 1):
        s = line.strip()
        if not s:
            continue
        m = re.match(r'(\w+)\s*\(\s*"?([^)"]*?)"?\s*\)\s*\{', s)
        if m:
            kind, gname = m.groups()
            parent = stack[-1][0] if stack else None
            stack.append((kind, gname, i))
            if kind == "cell" and parent == "library":
                cells.append({"name": gname, "line": i, "pins": []})
            elif kind == "pin" and parent == "cell" and cells:
                cur_pin = {"name": gname, "line": i, "attrs": {}}
                cells[-1]["pins"].append(cur_pin)
            closes = s.count("}") - (s.count("{") - 1)
        else:
            a = re.match(r"(\w+)\s*:\s*(.*?)\s*;", s) or re.match(r"(\w+)\s*(\(.*\))\s*;", s)
            if a and stack:
                k, v = a.group(1), a.group(2).strip().strip('"')
                if len(stack) == 1:
                    lib_attrs.setdefault(k, (v, i))
                elif stack[-1][0] == "pin" and len(stack) >= 2 and stack[-2][0] == "cell" and cur_pin:
                    cur_pin["attrs"].setdefault(k, (v, i))
            opens = s.count("{")
            for _ in range(opens):
                stack.append(("?", "", i))
            closes = s.count("}")
        for _ in range(max(closes, 0)):
            if not stack:
                problems.append(f"{i}: '}}' closes no group")
                break
            kind, _, _ = stack.pop()
            if kind == "pin":
                cur_pin = None
    if stack:
        problems.append(f"{stack[-1][2]}: group {stack[-1][0]} ({stack[-1][1]}) not closed")
    return lib_attrs, cells, problems


def check_liberty_file(path: Path, spec_path: Path | None = None) -> tuple[list[str], int]:
    """(mismatches, output pins checked) of one Liberty file against spec §6."""
    S = _Spec(spec_path)
    name = _rel(path)
    lib_attrs, cells, problems = liberty_scan(path)
    bad = [f"{name}:{p}" for p in problems]
    top = 1
    units = {"time_unit": ("1ps", "max_transition"), "capacitive_load_unit": ("(1,ff)", "max_capacitance")}
    for k, (want, key) in units.items():
        v, line = lib_attrs.get(k, (None, top))
        if v is None or v.replace(" ", "").lower() != want:
            bad.append(f"{name}:{line}: {k} {v}: {S.cite(key)} is in {S.unit(key).strip()}, the check "
                       f"reads the Liberty in {want}")
    v, line = lib_attrs.get("default_max_transition", (None, None))
    if v is None:
        bad.append(f"{name}: no default_max_transition: {S.says('max_transition')}")
    elif not _same(_num(v), S.v("max_transition")):
        bad.append(f"{name}:{line}: default_max_transition {v}: {S.says('max_transition')}")
    n = 0
    limits = {"max_capacitance": S.v("max_capacitance"), "max_fanout": S.v("max_fanout")}
    for cell in cells:
        for pin in cell["pins"]:
            if pin["attrs"].get("direction", ("",))[0] != "output":
                continue
            n += 1
            where = f"{name}:{pin['line']}: {cell['name']}/{pin['name']}"
            level = pin["attrs"].get("nicel_level", (None,))[0]
            if level is None:
                bad.append(f"{where}: no nicel_level: its {S.cite('max_capacitance')} limits are not known")
                continue
            for key, by_level in limits.items():
                if level not in by_level:
                    bad.append(f"{where}: nicel_level {level}: {S.cite(key)} states no {key} for it")
                    continue
                v, line = pin["attrs"].get(key, (None, None))
                if v is None:
                    bad.append(f"{where}: no {key}: {S.says(f'{key}.{level}')} (level {level})")
                elif not _same(_num(v), by_level[level]):
                    bad.append(f"{name}:{line}: {cell['name']}/{pin['name']} {key} {v}: "
                               f"{S.says(f'{key}.{level}')} (level {level})")
    return bad, n


def check_liberty(lib_dir: Path = LIB_DIR, spec_path: Path | None = None) -> list[str]:
    """Every lib_dir/nicel_*.lib against spec §6; each corner's Liberty of spec §4.1 present."""
    lib_dir = Path(lib_dir)
    bad = []
    for c, (lib, _) in corner_pairs(spec_path).items():
        if not (lib_dir / lib).exists():
            bad.append(f"{_rel(lib_dir)}: no {lib}: the Liberty of {spec.cite('corners', spec_path)} corner {c}")
    for f in sorted(lib_dir.glob("nicel_*.lib")):
        bad += check_liberty_file(f, spec_path)[0]
    return bad


# ---------------------------------------------------------------- command
def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="nicel constraints",
                                 description="the block SDC, the Liberty limits and STA's corners against the specification")
    ap.add_argument("--sdc", type=Path, default=SDC)
    ap.add_argument("--verilog", type=Path, default=NETLIST, help="the block netlist (its ports)")
    ap.add_argument("--lib-dir", type=Path, default=LIB_DIR)
    ap.add_argument("--sta-report", type=Path, default=STA_REPORT)
    ap.add_argument("--spec", type=Path, default=None, help="the specification (default docs/spec.yaml)")
    ap.add_argument("--write-corners", type=Path, metavar="TCL",
                    help="write the corner -> Liberty -> RC pairs for block/sta.tcl and stop")
    a = ap.parse_args(argv)
    try:
        if a.write_corners:
            write_corners_tcl(a.write_corners, a.spec)
            print(f"wrote {a.write_corners}")
            return 0
        bad = check_sdc(a.sdc, a.spec, a.verilog)
        bad += check_liberty(a.lib_dir, a.spec)
        bad += check_sta_report(a.sta_report, a.spec)
        bad += check_sta_applied(a.sta_report, a.spec)
        libs = sorted(Path(a.lib_dir).glob("nicel_*.lib"))
        cites = ", ".join(spec.cite(k, a.spec) for k in ("clock_period", "derate_cell", "input_delay_enf",
                                                          "max_capacitance", "corners"))
    except (spec.SpecError, levels.LevelError, OSError) as e:
        print(f"constraints: {e}", file=sys.stderr)
        return 2
    for b in bad:
        print(b)
    if bad:
        print(f"constraints: {len(bad)} mismatch(es) with the specification", file=sys.stderr)
        return 1
    print(f"constraints: {_rel(a.sdc)}, {len(libs)} Liberty files in {_rel(a.lib_dir)}, the corners of "
          f"{_rel(a.sta_report)}: as stated ({cites})")
    return 0
