"""Views read by readers the project did not write: every committed Liberty parses with
liberty-parser (PyPI) and its tables have the shape of their indices; every cell LEF reads
in KLayout's LEF reader (OpenROAD's: test_10). Damaged copies of each are caught."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from nicel import cells, readers

LIBS = sorted((ROOT / "lib").glob("*.lib"))
LEFS = [cells.path(c, "lef") for c in cells.all_cells()]


def test_there_are_views_to_read():
    assert len(LIBS) >= 2 and len(LEFS) >= 7, (LIBS, LEFS)


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.name)
def test_liberty_parser_reads_committed_liberty(lib):
    assert readers.liberty_problems(lib) == []


def test_klayout_reads_committed_lefs():
    assert readers.lef_problems(LEFS) == []


def damaged_lib(tmp_path, how):
    text = LIBS[0].read_text()
    i = text.index("cell_rise (")
    if how == "brace":                            # the closing brace of one table dropped
        j = text.index("}", i)
        text = text[:j] + text[j + 1:]
    elif how == "row":                            # one row of one table dropped
        m = re.compile(r'\n\s*"[^"\n]*", \\').search(text, i)
        text = text[:m.start()] + text[m.end():]
    elif how == "column":                         # one value dropped from one row
        m = re.compile(r'"([\d.\-]+), ').search(text, i)
        text = text[:m.start()] + '"' + text[m.end():]
    out = tmp_path / f"{how}.lib"
    out.write_text(text)
    return out


def test_unbalanced_brace_is_caught_with_its_line(tmp_path):
    problems = readers.liberty_problems(damaged_lib(tmp_path, "brace"))
    assert len(problems) == 1 and re.match(r".*brace\.lib:\d+: liberty-parser: ", problems[0]), problems


@pytest.mark.parametrize("how", ["row", "column"])
def test_table_of_the_wrong_size_is_caught(tmp_path, how):
    problems = readers.liberty_problems(damaged_lib(tmp_path, how))
    assert len(problems) == 1 and "cell_rise" in problems[0] and "the index gives 5 x 5" in problems[0], problems


def damaged_lef(tmp_path, how):
    src = cells.path(cells.of_class("buffer")[0], "lef")      # the first buffer (facts)
    text = src.read_text()
    if how == "layer":
        text = text.replace("LAYER Metal2 ;", "LAYER Metal9 ;", 1)
    elif how == "end":
        text = text.replace(f"END {src.stem}", f"END {src.stem}_x", 1)
    elif how == "size":
        text = re.sub(r"SIZE ([\d.]+) BY", lambda m: f"SIZE {float(m.group(1)) - 1:.3f} BY", text, count=1)
    out = tmp_path / how / src.name
    out.parent.mkdir()
    out.write_text(text)
    return out


@pytest.mark.parametrize("how,why", [("layer", "layer Metal9 is not a layer of the kit's tech LEF"),
                                     ("end", "KLayout LEF reader: Expected token"),
                                     ("size", "reach outside the macro outline")])
def test_damaged_lef_is_caught(tmp_path, how, why):
    problems = readers.lef_problems([damaged_lef(tmp_path, how)])
    assert len(problems) == 1 and why in problems[0], problems


# ---------------------------------------------------------------- storage elements, clock gates, clears
_STRUCTURE = r'''
import json, sys
from liberty.parser import parse_liberty
lib = parse_liberty(open(sys.argv[1]).read())
s = lambda v: str(v).strip('"')
out = {}
for c in lib.get_groups("cell"):
    d = dict(attrs={a.name: s(a.value) for a in c.attributes}, groups={}, pins={})
    for g in c.groups:
        if g.group_name in ("latch", "ff", "statetable"):
            d["groups"][g.group_name] = dict({a.name: s(a.value) for a in g.attributes}, args=[s(x) for x in g.args])
        if g.group_name == "pin":
            d["pins"][s(g.args[0])] = dict(
                attrs={a.name: s(a.value) for a in g.attributes},
                timing=[dict({a.name: s(a.value) for a in t.attributes}, tables=sorted(x.group_name for x in t.groups))
                        for t in g.get_groups("timing")])
    out[s(c.args[0])] = d
print(json.dumps(out))
'''


def structure(lib):
    """What liberty-parser (a fresh interpreter: the project's views/liberty.py must not shadow
    it) reads of every cell: attributes, latch / ff / statetable groups, pins with their timing
    groups (attributes and table names)."""
    r = subprocess.run([sys.executable, "-c", _STRUCTURE, str(lib)], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr[-2000:]
    return json.loads(r.stdout)


def state_problems(S):
    """The facts' storage element, clock gate and clear arcs against what liberty-parser read."""
    out = []
    for cell in cells.logic():
        f, c = cells.facts(cell), S.get(cell)
        if c is None:
            out.append(f"{cell}: not in the file")
            continue
        st = f.get("state") or {}
        if st.get("kind") in ("latch", "ff"):
            keys = ("enable", "data_in", "clear", "preset", "clocked_on", "next_state")
            want = dict({k: st[k] for k in keys if k in st}, args=st["names"])
            if c["groups"].get(st["kind"]) != want:
                out.append(f"{cell}: {st['kind']} group {c['groups'].get(st['kind'])}, the facts say {want}")
        if st.get("kind") == "clock gate":
            pins = c["pins"]
            if c["attrs"].get("clock_gating_integrated_cell") != "latch_posedge":
                out.append(f"{cell}: no clock_gating_integrated_cell latch_posedge")
            if c["groups"].get("statetable", {}).get("args") != [f"{st['enable']} {st['data_in']}", st["names"][0]]:
                out.append(f"{cell}: statetable {c['groups'].get('statetable')}")
            for pin, attr in ((st["enable"], "clock_gate_clock_pin"), (st["data_in"], "clock_gate_enable_pin")):
                if pins.get(pin, {}).get("attrs", {}).get(attr) != "true":
                    out.append(f"{cell}: pin {pin} without {attr}")
            for o in f.outputs():
                want = "true" if "complement" in f.pins[o] else None
                if pins[o]["attrs"].get("clock_gate_out_pin") != want:
                    out.append(f"{cell}: pin {o} clock_gate_out_pin {pins[o]['attrs'].get('clock_gate_out_pin')}")
        for arc in f.arcs():
            if cells.ARC_KINDS[arc["kind"]] != "clear":
                continue
            for o in f.outputs():
                comp = "complement_of" in f.pins[o]
                t = [x for x in c["pins"][o]["timing"] if x.get("related_pin") == arc["from"]]
                e = "rise" if comp else "fall"
                want = [dict(related_pin=arc["from"], timing_type="preset" if comp else "clear",
                             tables=sorted([f"cell_{e}", f"{e}_transition"]))]
                if [{k: x.get(k) for k in ("related_pin", "timing_type", "tables")} for x in t] != want:
                    out.append(f"{cell}: {arc['from']} -> {o}: {t}, expected {want}")
        for chk in f.checks():
            tt = cells.CHECK_KINDS[chk["kind"]].format(edge=cells.EDGES[chk["edge"]])
            if not any(x.get("timing_type") == tt and x.get("related_pin") == chk["clock"]
                       for x in c["pins"][chk["pin"]]["timing"]):
                out.append(f"{cell}: no {tt} check of {chk['pin']} against {chk['clock']}")
    return out


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.name)
def test_liberty_parser_reads_state_clock_gate_and_clear(lib):
    assert state_problems(structure(lib)) == []


def one_cell(kind):
    return next(c for c in cells.logic() if (cells.facts(c).get("state") or {}).get("kind") == kind
                and (kind != "latch" or "clear" in cells.facts(c)["state"]))


@pytest.mark.parametrize("how", ["clear", "enable_pin", "clear_table"])
def test_damaged_state_is_caught(tmp_path, how):
    """A latch group without its clear, a clock gate's enable without clock_gate_enable_pin, and
    a clear arc given a rise table: each is one problem naming the cell."""
    text = LIBS[0].read_text()
    cell = one_cell("clock gate" if how == "enable_pin" else "latch")
    i = text.index(f"  cell ({cell}) {{")
    j = text.index("\n  }\n", i)
    body = text[i:j]
    if how == "clear":
        new = re.sub(r'\n      clear : "[^"]*";', "", body, count=1)
    elif how == "enable_pin":
        new = body.replace("\n      clock_gate_enable_pin : true;", "", 1)
    else:
        new = re.sub(r"(timing_type : clear;\n)(\s*)cell_fall", r"\1\2cell_rise", body, count=1)
    assert new != body
    bad = tmp_path / LIBS[0].name
    bad.write_text(text[:i] + new + text[j:])
    assert readers.liberty_problems(bad) == []            # still a valid Liberty
    problems = state_problems(structure(bad))
    assert len(problems) == 1 and problems[0].startswith(f"{cell}:"), problems
