#!/usr/bin/env python3
"""Datasheets (cells/<cell>/<cell>.md) and the library index (docs/index.md), generated from
machine-readable results only: the committed Liberty (lib/nicel_*.lib), reports/postlayout.md
(its tables), the LEF and Verilog views, and the kit's CMOS Liberty for the comparison row.
Figures (delay vs load, SVG) go to build/datasheets/, not committed.

    python3 views/datasheet.py [--out DIR]   # DIR defaults to the repository (cells/, docs/)
"""
import argparse
import functools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from views import liberty as lb  # noqa: E402  (a package: PyPI's `liberty` stays importable)
from nicel.views import read_lef  # noqa: E402
from nicel import spec  # noqa: E402
from nicel import kit as pdk  # noqa: E402  (the kit's paths; `kit` here is a kit cell's figures)

SUPPLY = (spec.value("vcc"), spec.value("vee"))   # spec §2.1
pl = lb.pl
lib_cells = lb.lib_cells          # nicel/cells.py: the cells and their facts
CORNERS = lb.CORNERS              # typ, slow, fast: bench/run_schematic.py CORNERS


def corner_head(c):
    return f"{c} ({lb.rs.CORNERS[c]['temp']} C)"


def per_corner(f):
    """' / '.join of f(corner) over the corners."""
    return " / ".join(f(c) for c in CORNERS)

FIG = ROOT / "build" / "datasheets"
KIT_LIB = ("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")   # below the kit
F_CMP = 1e9                       # clock frequency of the power comparison
CMP_SLEW, CMP_LOAD = 20.0, 40.0   # our table point (ps, fF) for the delay comparison


def kit_name(cell):
    """The kit CMOS cell the datasheet compares with (the cell's facts: kit_cell)."""
    return pl.facts(cell)["kit_cell"]


def function(cell):
    """One line of what the cell does (the cell's facts: function)."""
    return pl.facts(cell)["function"]


# ---------------------------------------------------------------- sources
def postlayout_table(report=None):
    """{(cell, corner): row dict} from the 'Measurements per cell' table of reports/postlayout.md."""
    text = Path(report or ROOT / "reports" / "postlayout.md").read_text()
    sec = text.split("## Measurements per cell", 1)[1].split("\n## ", 1)[0]
    rows = [l for l in sec.splitlines() if l.startswith("| ") and not l.startswith("| cell |")
            and not l.startswith("|---")]
    keys = ["cell", "corner", "swing", "tail", "p", "fo4", "d300", "toggle", "toggle50"]
    out = {}
    for l in rows:
        v = [x.strip() for x in l.strip("|").split("|")]
        out[(v[0], v[1])] = dict(zip(keys, v))
    return out


def postlayout_dc(report=None):
    text = Path(report or ROOT / "reports" / "postlayout.md").read_text()
    out = {}
    bias = re.escape(lib_cells.bias())
    for corner, vb, tail in re.findall(r"\| " + bias + r" \| (\w+) \| [^|]* \| VBIAS ([-\d.]+) V, tail ([\d.]+) mA", text):
        out[corner] = (vb, tail)
    return out


def block(text, head):
    """Body of the group starting at `head` (brace matched)."""
    i = text.index(head)
    j = text.index("{", i)
    n, k = 1, j + 1
    while n:
        n += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
    return text[j + 1:k - 1]


_TOK = re.compile(r'\s*(?:(\w+)\s*\(([^)]*)\)\s*\{'          # group head: name (args) {
                  r'|(\w+)\s*:\s*("[^"]*"|[^;]*?)\s*;'           # simple attribute: name : value ;
                  r'|(\w+)\s*\(([^)]*)\)\s*;'                    # complex attribute: name (args) ;
                  r'|(\}))', re.S)


def parse_groups(text):
    """A Liberty group body as nested dicts: {'attrs': {name: value}, 'complex': {name: args},
    'groups': [(name, args, body)]} (comments and line continuations removed, quotes kept off)."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")

    def body(pos):
        node = dict(attrs={}, complex={}, groups=[])
        while True:
            m = _TOK.match(text, pos)
            if not m:
                if text[pos:].strip():
                    raise ValueError(f"Liberty: cannot read {text[pos:pos + 60]!r}")
                return node, len(text)
            pos = m.end()
            if m.group(1):
                sub, pos = body(pos)
                node["groups"].append((m.group(1), m.group(2).strip().strip('"'), sub))
            elif m.group(3):
                node["attrs"][m.group(3)] = m.group(4).strip('"')
            elif m.group(5):
                node["complex"][m.group(5)] = m.group(6)
            else:
                return node, pos
    return body(0)[0]


def groups(node, name):
    return [(a, b) for n, a, b in node["groups"] if n == name]


def kit_table(g):
    """(index_1, index_2, rows) of a kit table group (its own index_1 / index_2)."""
    fl = lambda s: [float(x) for x in s.replace('"', "").split(",")]  # noqa: E731
    rows = [fl(r) for r in re.findall(r'"([^"]*)"', g["complex"]["values"])]
    i2 = g["complex"].get("index_2")
    return fl(g["complex"]["index_1"]), fl(i2) if i2 else None, rows


def kit_roles(cell_node):
    """{input pin: role} of a kit cell, from its Liberty: clock (clock / clock_gate_clock_pin),
    enable (clock_gate_enable_pin), reset (named in the ff / latch group's clear or preset),
    select (in an output function both plain and negated), else data; in the file's pin order."""
    pins = {n: b for n, b in groups(cell_node, "pin")}
    ctl = " ".join(b["attrs"].get(k, "") for g in ("ff", "latch") for _, b in groups(cell_node, g)
                   for k in ("clear", "preset"))
    funcs = " ".join(b["attrs"].get(k, "") for b in pins.values() for k in ("function", "state_function"))
    out = {}
    for n, b in pins.items():
        if b["attrs"].get("direction") != "input":
            continue
        word = r"(?<![\w])" + re.escape(n) + r"(?![\w])"
        neg = re.search(r"!\s*" + word + r"|" + word + r"'", funcs)
        plain = re.search(r"(?<![!\w])" + re.escape(n) + r"(?![\w'])", funcs)
        if b["attrs"].get("clock") == "true" or b["attrs"].get("clock_gate_clock_pin") == "true":
            out[n] = "clock"
        elif b["attrs"].get("clock_gate_enable_pin") == "true":
            out[n] = "enable"
        elif re.search(word, ctl):
            out[n] = "reset"
        elif neg and plain:
            out[n] = "select"
        else:
            out[n] = "data"
    return out


@functools.lru_cache(maxsize=None)
def kit_text():
    return pdk.require(pdk.path(*KIT_LIB)).read_text()


def kit_cell(name, cell):
    """The kit cell `name` against our `cell`: its arc that plays our headline arc's part, found
    by the role of our headline input in the facts (the kit input of that role, the same rank
    among the inputs of that role, e.g. our CK -> the kit's clock pin GATE / CLK, our A0 -> the
    kit's first data input), the kit output with a timing arc of the same timing_type from it
    (its true output: the first in the file), that arc's delay tables, the output's internal
    power from that input and the input's min_pulse_width."""
    node = parse_groups(block(kit_text(), f"cell ({name})"))
    f = pl.facts(cell)
    h = f.headline()
    role = f.pins[h["from"]]["role"]
    rank = [p for p in f.true_inputs() if f.pins[p]["role"] == role].index(h["from"])
    roles = kit_roles(node)
    cand = [p for p, r in roles.items() if r == role]
    if rank >= len(cand):
        raise ValueError(f"{name}: no kit input plays the part of {cell}'s {h['from']} (role {role}; "
                         f"kit roles {roles})")
    kin = cand[rank]
    want = lb.timing_type(h)
    for kout, pb in groups(node, "pin"):
        if pb["attrs"].get("direction") != "output":
            continue
        arc = next((t for _, t in groups(pb, "timing") if t["attrs"].get("related_pin") == kin
                    and t["attrs"].get("timing_type", "combinational") == want), None)
        if arc:
            break
    else:
        raise ValueError(f"{name}: no {want} arc from {kin} (our {h['from']}) to an output")
    T = {g: kit_table(b) for g in ("cell_rise", "cell_fall") for _, b in groups(arc, g)}
    pw = next((b for _, b in groups(pb, "internal_power") if b["attrs"].get("related_pin") == kin), None)
    for g in ("rise_power", "fall_power"):
        T.update({g: kit_table(b) for _, b in groups(pw, g)} if pw else {})
    mpw = None
    kb = dict(groups(node, "pin"))[kin]
    for _, t in groups(kb, "timing"):
        if t["attrs"].get("timing_type") == "min_pulse_width":
            mpw = kit_table(next(b for _, b in groups(t, "rise_constraint") + groups(t, "fall_constraint")))[2][0][0]
            break
    edge = f"{lib_cells.EDGES[h['edge']]} " if h.get("edge") else ""
    return dict(area=float(node["attrs"]["area"]), leak_pw=float(node["attrs"]["cell_leakage_power"]),
                tables=T, mpw_ns=mpw, kin=kin, arc=f"{kin} {edge}to {kout}")


def kit_point(t, key, x, y):
    i1, i2, rows = t[key]
    return lb.interp(i1, i2, rows, x, y)


def lib_data(paths=None):
    """{corner: parsed Liberty} of the committed files (or paths: {corner: file})."""
    paths = paths or {c: lb.lib_path(c) for c in lb.CORNERS}
    return {corner: lb.parse_lib(Path(p).read_text()) for corner, p in paths.items()}


# ---------------------------------------------------------------- figures
def slope_and_points(L, cell, rel, slew=CMP_SLEW):
    c = L["cells"][cell]
    out = pl.outputs(cell)[0]
    pts = []
    for ld in L["index_2"]:
        pts.append((ld, max(lb.interp(L["index_1"], L["index_2"], c["arcs"][(out, rel, k)], slew, ld)
                           for k in ("cell_rise", "cell_fall"))))
    xs, ys = [p[0] * 1e-15 for p in pts], [p[1] for p in pts]
    b, a = pl.lsq(xs, ys)
    return b * 1e-12, a, pts                 # ps/pF, intercept ps, points (fF, ps)


# ---------------------------------------------------------------- pages
def fnum(x, nd=1):
    return "n/a" if x is None else f"{x:.{nd}f}"


def function_table(cell):
    """The facts' truth table (header row, rows) as markdown; an empty entry stays blank."""
    head, *rows = pl.facts(cell)["truth_table"]
    md = lambda r: "|" + "".join(f" {x} |" if str(x) else " |" for x in r)  # noqa: E731
    return [md(head), "|" + "---|" * len(head)] + [md(r) for r in rows]


def headline(cell):
    """(related pin, text) of the delay arc the datasheet quotes: 'A to Y', 'CK rising to Q'."""
    h = pl.facts(cell).headline()
    return h["from"], f"{h['from']} {'rising ' if h.get('edge') == 'rise' else 'falling ' if h.get('edge') else ''}to {h['to']}"


def logic_page(cell, LIB, PLR, kit):
    w, h, pins = read_lef(cell)
    rel, arc = headline(cell)
    L = [f"# {cell}", "",
         "Generated by `make datasheets` (`python3 views/datasheet.py`) from lib/nicel_*.lib, "
         "reports/postlayout.md, the LEF/Verilog views and the kit's CMOS Liberty. Do not edit.", "",
         f"**Function:** {function(cell)}. Differential pins: each pair is complementary; "
         f"the true pin of each pair ({', '.join(lb.ins(cell))}) carries the timing arcs, its complement capacitance only.", "",
         "## Function table", ""] + function_table(cell) + ["", "## Pins", "",
         f"| pin | direction | use | level | max fan-out | input capacitance {' / '.join(CORNERS)} fF |",
         "|---|---|---|---|---|---|"]
    for p, d, u in pins:
        ct = LIB["typ"]["cells"][cell]["cap"].get(p)
        cap = per_corner(lambda c: fnum(LIB[c]["cells"][cell]["cap"].get(p), 2)) if ct else "-"
        pf = pl.facts(cell).pins[p]
        L.append(f"| {p} | {d.lower()} | {u.lower()} | {pf['level']} | {pf.get('max_fanout', '-')} | {cap} |")
    L += ["", "Levels: C = collector level (high 0 V, low -0.3 V), E = one Vbe lower (an output "
          "stage's emitter, ~-0.9 / -1.2 V). A net joins pins of one level only (`python3 -m nicel levels`): "
          "C outputs (QC/QCN, YC/YCN) drive latch D inputs on local wiring, E outputs drive clock and "
          "buffer inputs, long wires and heavy loads."]
    L += ["", "## Key figures", "",
          f"Size (LEF): {w:.3f} x {h:.3f} um = {w * h:.1f} um2. Supply VCC = {SUPPLY[0]:g} V, VEE = {SUPPLY[1]:g} V; bias: "
          f"VBIAS line from {lib_cells.bias()} (shared by the row).", "",
          "| figure | " + " | ".join(corner_head(c) for c in CORNERS) + " | source |",
          "|---|" + "---|" * len(CORNERS) + "---|"]
    missing = [c for c in CORNERS if (cell, c) not in PLR]
    if missing:
        raise KeyError(f"reports/postlayout.md has no measurements of {cell} at {', '.join(missing)}: "
                       "run make postlayout")
    P = {c: PLR[(cell, c)] for c in CORNERS}
    S = {c: slope_and_points(LIB[c], cell, rel) for c in CORNERS}
    rows = [("swing (min over the logic run) mV", "swing", "reports/postlayout.md"),
            ("tail current mA", "tail", "reports/postlayout.md"),
            ("static power mW", "p", "reports/postlayout.md"),
            (f"delay at FO4 ({arc}, 4 x {lib_cells.reference()} inputs per output) ps", "fo4", "reports/postlayout.md"),
            (f"delay at 0.3 pF ({arc}) ps", "d300", "reports/postlayout.md"),
            ("max toggle rate GHz", "toggle", "reports/postlayout.md")]
    for name, k, src in rows:
        L.append(f"| {name} | " + " | ".join(P[c][k] for c in CORNERS) + f" | {src} |")
    L.append(f"| delay vs load slope ({arc}, {CMP_SLEW:g} ps slew) ps/pF | "
             + " | ".join(f"{S[c][0]:.1f}" for c in CORNERS)
             + f" | Liberty, fit over {', '.join(f'{x:g}' for x in LIB['typ']['index_2'])} fF |")
    L.append("| delay at zero load (fit intercept) ps | " + " | ".join(f"{S[c][1]:.1f}" for c in CORNERS)
             + " | Liberty |")
    for chk in pl.facts(cell).checks():
        # setup, hold, recovery, removal, clock gating setup / hold: each constraint named by
        # the checked pin's own edge (a recovery / removal: its release edge only)
        k = lb.timing_type(chk)
        es = [e for e in ("rise", "fall") if e in lb.check_edges(cell, chk)]
        t = f"{chk['kind']} {chk['pin']} to {chk['clock']} {lib_cells.EDGES[chk['edge']]}"
        v = {c: LIB[c]["cells"][cell]["con"] for c in CORNERS}
        L.append(f"| {t} ({chk['pin']} {' / '.join(es)}) ps | "
                 + " | ".join(" / ".join(f"{v[c][(k, e)]:.2f}" for e in es) for c in CORNERS)
                 + " | Liberty |")
    L += ["", f"Delay vs load figure: build/datasheets/{cell}_delay.svg (`make datasheets`).", ""]
    pl.svg_plot(FIG / f"{cell}_delay.svg", {c: S[c][2] for c in CORNERS}, "load fF", "delay ps")
    L += comparison(cell, LIB, PLR, kit, rel)
    return "\n".join(L) + "\n"


def ours_cmp(cell, LIB, PLR, rel):
    c = LIB["typ"]["cells"][cell]
    out = pl.outputs(cell)[0]
    I1, I2 = LIB["typ"]["index_1"], LIB["typ"]["index_2"]
    d = max(lb.interp(I1, I2, c["arcs"][(out, rel, k)], CMP_SLEW, CMP_LOAD) for k in ("cell_rise", "cell_fall"))
    d3 = max(lb.interp(I1, I2, c["arcs"][(out, rel, k)], CMP_SLEW, 300.0) for k in ("cell_rise", "cell_fall"))
    return dict(area=c["area"], d=d, d3=d3, p=c["leakage"] * 1e-3, tog=PLR[(cell, "typ")]["toggle"])


def kit_cmp(name, cell):
    k = kit_cell(name, cell)
    T = k["tables"]
    x, y = CMP_SLEW * 1e-3, CMP_LOAD * 1e-3       # ns, pF
    # the kit arc that plays our headline arc's part (kit_cell: by the role of our input pin)
    d = max(kit_point(T, "cell_rise", x, y), kit_point(T, "cell_fall", x, y)) * 1e3
    d3 = max(kit_point(T, "cell_rise", x, 0.3), kit_point(T, "cell_fall", x, 0.3)) * 1e3
    e = (kit_point(T, "rise_power", x, y) + kit_point(T, "fall_power", x, y)) * 1e-12  # J
    vdd = 1.2
    p = k["leak_pw"] * 1e-12 + F_CMP * e + F_CMP * CMP_LOAD * 1e-15 * vdd ** 2
    tog = 1 / (2 * k["mpw_ns"] * 1e-9) if k["mpw_ns"] else 1 / (2 * d * 1e-12)
    return dict(area=k["area"], d=d, d3=d3, p=p * 1e3, tog=f"{tog / 1e9:.1f}", arc=k["arc"],
                togm=f"1/(2 x min_pulse_width of {k['kin']})" if k["mpw_ns"] else "1/(2 x delay)")


def comparison(cell, LIB, PLR, kit, rel):
    o, k = ours_cmp(cell, LIB, PLR, rel), kit
    name = kit_name(cell)
    return ["## Against the kit's CMOS cell", "",
            f"| cell | area um2 | delay {CMP_SLEW:g} ps / {CMP_LOAD:g} fF ps | delay {CMP_SLEW:g} ps / 0.3 pF ps | "
            f"power at {F_CMP / 1e9:g} GHz mW | max toggle GHz |", "|---|---|---|---|---|---|",
            f"| {cell} (typ, 2.5 V) | {o['area']:.1f} | {o['d']:.1f} | {o['d3']:.1f} | {o['p']:.3f} | {o['tog']} |",
            f"| {name} (typ 1.2 V 25 C) | {k['area']:.1f} | {k['d']:.1f} | {k['d3']:.1f} | {k['p']:.3f} | {k['tog']} |",
            "",
            f"Method: delays = max(cell_rise, cell_fall) interpolated in each Liberty at {CMP_SLEW:g} ps input "
            f"slew and {CMP_LOAD:g} fF / 0.3 pF load ({headline(cell)[1]} / {k['arc']}; "
            "the kit's slew index is 20-80 % like ours, its delay at 50 % of VDD, ours at the differential crossing). "
            f"Power: ours = static power (cell_leakage_power; the ECL cell's supply current does not depend on "
            f"the toggle rate, internal energies are within noise); kit = leakage + {F_CMP / 1e9:g} GHz x "
            f"(rise + fall internal energy at the same table point) + {F_CMP / 1e9:g} GHz x {CMP_LOAD:g} fF x (1.2 V)^2. "
            f"Max toggle: ours from reports/postlayout.md (FO4, bisection); kit {k['togm']}. "
            f"Kit file: $PDK_ROOT/{pdk.rel(*KIT_LIB)}.", ""]


def other_page(cell, LIB, DC):
    w, h, pins = read_lef(cell)
    L = [f"# {cell}", "",
         "Generated by `make datasheets` (`python3 views/datasheet.py`) from lib/nicel_*.lib, "
         "reports/postlayout.md and the LEF view. Do not edit.", "",
         f"**Function:** {function(cell)}. No logic: in the Liberty with area and leakage only, "
         "dont_use and dont_touch (placed by the flow, never by synthesis).", "",
         "## Pins", "", "| pin | direction | use | level |", "|---|---|---|---|"]
    L += [f"| {p} | {d.lower()} | {u.lower()} | {pl.facts(cell).pins[p]['level']} |" for p, d, u in pins]
    L += ["", "## Key figures", "",
          f"Size (LEF): {w:.3f} x {h:.3f} um = {w * h:.2f} um2. Supply VCC = {SUPPLY[0]:g} V, VEE = {SUPPLY[1]:g} V.", "",
          "| figure | " + " | ".join(corner_head(c) for c in CORNERS) + " | source |",
          "|---|" + "---|" * len(CORNERS) + "---|",
          "| static power mW | " + " | ".join(f"{LIB[c]['cells'][cell]['leakage'] * 1e-3:.3f}" for c in CORNERS)
          + " | Liberty (cell_leakage_power) |"]
    if pl.facts(cell).cls == "bias":
        L.append(f"| VBIAS V / tail current set in one {lib_cells.reference()} mA | "
                 + " | ".join(f"{DC[c][0]} / {DC[c][1]}" for c in CORNERS) + " | reports/postlayout.md |")
    L.append("")
    return "\n".join(L)


def delay_arcs(cells):
    """'buffer A to Y, latch CK rising to Q, ...': the headline arc of each logic class among the
    cells (the facts; in the order of the classes), the arcs of one class joined by ' or '."""
    out = []
    for k in lib_cells.LOGIC_CLASSES:
        arcs = list(dict.fromkeys(headline(c)[1] for c in cells if lib_cells.facts(c).cls == k))
        if arcs:
            out.append(f"{k} {' or '.join(arcs)}")
    return ", ".join(out)


def index_page(LIB, PLR, cells):
    L = ["# Nicel cell library index", "",
         f"Generated by `make datasheets` (`python3 views/datasheet.py`). Typ corner ({lb.rs.CORNERS['typ']['temp']} C, VEE = {SUPPLY[1]:g} V) "
         f"unless stated; corners {lb.rs.corners_text()[0]}. Sources: lib/nicel_*.lib, "
         f"reports/postlayout.md, LEF. Delay: {delay_arcs(cells)}, at the differential crossing.", "",
         f"| cell | function | size um | P static mW | delay FO4 {' / '.join(CORNERS)} ps | "
         f"delay 0.3 pF {' / '.join(CORNERS)} ps | slope ps/pF | max toggle GHz | true-input cap fF | datasheet |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        w, h, _ = read_lef(cell)
        c = LIB["typ"]["cells"][cell]
        link = f"[{cell}.md](../cells/{cell}/{cell}.md)"
        if lib_cells.facts(cell).logic:
            P = PLR[(cell, "typ")]
            rel = headline(cell)[0]
            s = slope_and_points(LIB["typ"], cell, rel)[0]
            L.append(f"| {cell} | {function(cell).split(': ')[0]} | {w:.2f} x {h:.2f} | {P['p']} | "
                     f"{per_corner(lambda c: PLR[(cell, c)]['fo4'])} | "
                     f"{per_corner(lambda c: PLR[(cell, c)]['d300'])} | {s:.0f} | {P['toggle']} | "
                     f"{c['cap'][rel]:.2f} | {link} |")
        else:
            L.append(f"| {cell} | {function(cell).split(': ')[0]} | {w:.2f} x {h:.2f} | {c['leakage'] * 1e-3:.3f} "
                     f"| - | - | - | - | - | {link} |")
    L.append("")
    return "\n".join(L)


def generate(out_root=None, cells=None, libs=None, report=None):
    """{relative path: text} of the datasheets of the cells (default every cell) and the index;
    written into each cell's folder and docs/ (out_root None), else under out_root. libs:
    {corner: Liberty file} (default the committed lib/*.lib; the pages show those corners),
    report: the post-layout report (default reports/postlayout.md)."""
    global CORNERS
    FIG.mkdir(parents=True, exist_ok=True)
    cells = cells or lb.ALL
    LIB, PLR, DC = lib_data(libs), postlayout_table(report), postlayout_dc(report)
    saved, CORNERS = CORNERS, list(LIB)
    try:
        res = {}
        where = {}
        for cell in cells:
            key = f"cells/{cell}/{cell}.md"
            where[key] = lib_cells.folder(cell) / f"{cell}.md"
            if cell in lib_cells.logic():
                res[key] = logic_page(cell, LIB, PLR, kit_cmp(kit_name(cell), cell))
            else:
                res[key] = other_page(cell, LIB, DC)
        res["docs/index.md"] = index_page(LIB, PLR, cells)
    finally:
        CORNERS = saved
    for k, v in res.items():
        p = Path(out_root) / k if out_root else where.get(k, ROOT / k)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(v)
    return res


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=None, help="write under DIR (default: the cells' folders, docs/)")
    a = ap.parse_args(argv)
    pdk.require(pdk.path(*KIT_LIB))  # a missing kit stops here, before anything is written
    for k in generate(a.out):
        print(f"wrote {k}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
