"""Every library cell, rebuilt from netlist + rules: kit DRC 0 errors, kit LVS match
against its hand-written CDL; and LVS catches a damaged layout or netlist, among them the two
damages only LVS can catch (spec §10, §11.2): one device's size just past the deck's parameter
tolerance (and just inside it, a match), and two ports swapped on a cell's .SUBCKT line, seen in
a parent that instantiates the cell by position."""
import re
from pathlib import Path

import pytest

from conftest import BUILD, JOBS, ROOT, has_devices, library_netlists
from nicel import array as arr
from nicel import cdl, cells, rules, spec, synth
from verify._common import parallel
from verify.drc import apart_gap, run_drc, run_drc_apart
from verify.lvs import run_lvs

NETLISTS = {n.stem: n for n in library_netlists()}
# example cells, picked by their facts: the first EF latch and the first EF buffer
LATCH = cells.where(cls="latch", output_stage="ef")[0]
BUFFER = cells.where(cls="buffer", output_stage="ef")[0]


def tail_source(cell):
    """The latch's tail current source: the npn with base on VBIAS, collector not a port."""
    c = cdl.parse(NETLISTS[cell])
    return next(d.name for d in c.devices if d.type == "npn13G2" and d.nets["B"] == "VBIAS"
                and d.nets["C"] not in c.ports)


@pytest.fixture(scope="module")
def drc(built_cells):
    """Every cell alone: one kit DRC run with the cells far apart (per cell when it fails)."""
    names = sorted(built_cells)
    return dict(zip(names, run_drc_apart([built_cells[c] for c in names], BUILD / "drc")))


@pytest.fixture(scope="module")
def lvs(built_cells):
    cells = [c for c in sorted(built_cells) if has_devices(NETLISTS[c])]
    res = parallel(lambda c: run_lvs(built_cells[c], NETLISTS[c], BUILD / "lvs" / c, c), cells, None)
    return {r.cell: r for r in res}


@pytest.mark.parametrize("cell", sorted(NETLISTS))
def test_drc_clean(drc, cell):
    r = drc[cell]
    print(f"DRC {cell}: {r.errors} errors ({r.seconds:.1f} s)")
    assert r.errors == 0, f"{cell}: {r.by_rule} (report {r.report})"


@pytest.mark.parametrize("cell", sorted(c for c, n in NETLISTS.items() if has_devices(n)))
def test_lvs_match(lvs, cell):
    r = lvs[cell]
    print(f"LVS {cell}: {r.summary} ({r.seconds:.1f} s)")
    assert r.match, f"{cell}: {r.summary} (lvsdb {r.lvsdb})"


def swap_pins(netlist: Path, device: str, a: int, b: int, out: Path) -> Path:
    """Copy of netlist with nodes a and b of one device swapped."""
    lines = netlist.read_text().splitlines()
    for i, l in enumerate(lines):
        w = l.split()
        if w and w[0] == device:
            w[1 + a], w[1 + b] = w[1 + b], w[1 + a]
            lines[i] = " ".join(w)
            break
    else:
        raise AssertionError(f"{device} not in {netlist}")
    out.write_text("\n".join(lines) + "\n")
    return out


def test_lvs_catches_a_swapped_pin(built_cells, tmp_path):
    """Base and emitter of the latch's tail source swapped in a copy of the netlist."""
    cell = LATCH
    q = tail_source(cell)
    bad = swap_pins(NETLISTS[cell], q, 1, 2, tmp_path / f"{cell}.cdl")
    r = run_lvs(built_cells[cell], bad, BUILD / "lvs_damaged" / cell, cell)
    assert not r.match, f"LVS matched a netlist with {q}'s base and emitter swapped"


def swap_nets(netlist: Path, a: str, b: str, out: Path) -> Path:
    """Copy of netlist with nets a and b exchanged on every device line (ports unchanged)."""
    lines = []
    for l in netlist.read_text().splitlines():
        w = l.split()
        if w and w[0][0] in "QRM":
            l = " ".join({a: b, b: a}.get(x, x) for x in w)
        lines.append(l)
    out.write_text("\n".join(lines) + "\n")
    return out


def test_lvs_catches_d_and_clock_swapped(tmp_path):
    """Fault: the latch laid out with D and CK swapped, checked against the hand CDL."""
    cell = LATCH
    f = cells.facts(cell)
    d, ck = f["state"]["data_in"], f["state"]["enable"]
    (tmp_path / "src").mkdir()
    bad_net = swap_nets(NETLISTS[cell], d, ck, tmp_path / "src" / f"{cell}.cdl")
    gds = synth.build(bad_net, tmp_path / "gds")
    r = run_lvs(gds, NETLISTS[cell], BUILD / "lvs_d_ck_swapped" / cell, cell)
    print(f"LVS {cell} with D and CK swapped in the layout: {r.summary}")
    assert not r.match, "LVS matched a latch whose D and CK are swapped"


def damaged(built_cells, cell, mode, tmp_path):
    from verify._common import klayout
    out = tmp_path / f"{cell}.gds"
    r = klayout("tests/cases/damage_cell.rb", **{"in": built_cells[cell], "out": out, "mode": mode})
    assert r.returncode == 0, r.stderr
    return out


def test_drc_catches_a_spacing_cut_below_its_rule(built_cells, tmp_path):
    """The damaged buffer among clean cells in the one-run check: it alone is named, by rule."""
    cell = BUFFER
    bad = damaged(built_cells, cell, "spacing", tmp_path)
    good, worse = run_drc_apart([built_cells[LATCH], bad], BUILD / "drc_damaged")
    assert worse.cell == cell and worse.by_rule.get("M1.b", 0) >= 1, worse.by_rule
    assert good.cell == LATCH and good.errors == 0, good.by_rule


def test_cells_apart_are_checked_alone(built_cells, tmp_path):
    """The layout of the one-run check holds every cell, apart by more than LU.b."""
    import json
    from verify._common import klayout
    out = tmp_path / "apart.gds"
    assert klayout("klayout/apart.rb", cells=",".join(str(built_cells[c]) for c in sorted(built_cells)),
                   out=out, gap=apart_gap()).returncode == 0
    spec = json.loads(out.with_suffix(".json").read_text())
    assert [c["name"] for c in spec["cells"]] == sorted(built_cells)
    lu = rules.load(ROOT / "rules" / "sg13g2.yaml").get("LU.b")
    assert all(b["x0"] - a["x1"] > lu for a, b in zip(spec["cells"], spec["cells"][1:]))


def test_lvs_catches_a_removed_contact(built_cells, tmp_path):
    cell = BUFFER
    r = run_lvs(damaged(built_cells, cell, "via", tmp_path), NETLISTS[cell], BUILD / "lvs_via" / cell, cell)
    print(f"LVS {cell} with one Via2 removed: {r.summary}")
    assert not r.match


def test_lvs_fails_a_cell_with_its_devices_deleted(built_cells, tmp_path):
    """The kit deck can report a match on an empty layout netlist (IHP-Open-PDK #1197):
    run_lvs's device-count guard fails it whatever the deck says."""
    cell = LATCH
    r = run_lvs(damaged(built_cells, cell, "nodevices", tmp_path), NETLISTS[cell], BUILD / "lvs_nodevices" / cell, cell)
    print(f"LVS {cell} with every device deleted: {r.summary}")
    assert not r.match


def test_lvs_guard_fails_an_empty_layout_netlist_the_deck_matched(lvs, tmp_path):
    """The guard alone, on a copy of a matched lvsdb whose layout circuit lost its devices
    (what the deck left of #1197): 'layout holds 0 npn13g2, the netlist 11' (the latch)."""
    import re
    from verify.lvs import content_problems
    cell = LATCH
    n_npn = sum(d.type == "npn13G2" for d in cdl.parse(NETLISTS[cell]).devices)
    out = cells.facts(cell).outputs()[-1]
    good = lvs[cell].lvsdb
    assert content_problems(good, cell) == []
    text = good.read_text()
    j, h = text.index("\nJ("), text.index("\nH(")
    layout = re.sub(r"^  D\(\d+ D\$.*?^  \)\n", "", text[j:h], flags=re.S | re.M)
    bad = tmp_path / good.name
    bad.write_text(text[:j] + layout + text[h:])
    problems = content_problems(bad, cell)
    assert f"layout holds 0 npn13g2, the netlist {n_npn}" in problems, problems
    ports = text[:j] + re.sub(rf"^  P\(\d+ I\({out}\)\)\n", "", layout, flags=re.M) + text[h:]
    bad.write_text(ports)
    assert any(f"layout lacks port(s) {out}" in p for p in content_problems(bad, cell)), content_problems(bad, cell)


# ---------------------------------------------------------------- faults only LVS can catch
# spec §11.2: the kit deck compares every primary device parameter with a relative tolerance
# (lvs_param_tolerance). One device's size is scaled in a copy of the hand CDL just past it on
# either side (x (1 +- 2 tol): must mismatch) and just inside it (x (1 +- tol / 2): must still
# match), and the layout is compared with the copy by LVS alone; an npn13G2's Nx (an integer)
# one up and one down must mismatch. The cell: the first FCCS buffer (by its facts), which holds
# every device model of the library.
TOL = spec.value("lvs_param_tolerance")
SIZE_CELL = cells.where(cls="buffer", output_stage="fccs")[0]
SIZES = [("rppd", "w"), ("rsil", "l"), ("sg13_lv_nmos", "w"), ("sg13_lv_nmos", "l")]
SIDES = {"past above": 1 + 2 * TOL, "past below": 1 - 2 * TOL,
         "inside above": 1 + TOL / 2, "inside below": 1 - TOL / 2}
NX_STEPS = {"past above": 1, "past below": -1}


def resized(netlist: Path, model: str, param: str, change, out: Path) -> tuple[str, Path]:
    """Copy of netlist with param of the first device of model for which change(old value) is
    not None changed to it; returns (device, copy). The value keeps its unit suffix, written to
    12 significant digits."""
    lines = netlist.read_text().splitlines()
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) > 2 and w[0][0] in "QRM" and model in w:
            for j, x in enumerate(w):
                m = re.fullmatch(rf"({param})=([0-9.eE+-]+)([a-zA-Z]*)", x)
                new = change(float(m.group(2))) if m else None
                if new is not None:
                    w[j] = f"{m.group(1)}={new:.12g}{m.group(3)}"
                    lines[i] = " ".join(w)
                    out.write_text("\n".join(lines) + "\n")
                    return w[0], out
    raise AssertionError(f"no {model} with {param}= in {netlist}")


@pytest.fixture(scope="module")
def size_runs(built_cells, tmp_path_factory):
    """LVS of the cell's layout against every resized copy: {(model, param, side): (device,
    result)} for one size past the tolerance a copy; {side: (devices, result)} for the copy with
    every size of SIZES just inside it at once (each parameter is compared on its own, so the
    one copy stands for each)."""
    src, gds = NETLISTS[SIZE_CELL], built_cells[SIZE_CELL]
    past = {(m, p, s): (lambda v, k=SIDES[s]: v * k) for m, p in SIZES for s in SIDES if s.startswith("past")}
    for side, step in NX_STEPS.items():        # an integer: no "inside"; Nx stays >= 1
        past[("npn13G2", "Nx", side)] = lambda v, step=step: v + step if v + step >= 1 else None
    tmp = tmp_path_factory.mktemp("resized")

    def run(key):
        d = tmp / "_".join(key).replace(" ", "_")
        d.mkdir()
        bad, devs = src, []
        for m, p, change in ([key[:2] + (past[key],)] if key in past else
                             [(m, p, lambda v, k=SIDES[key]: v * k) for m, p in SIZES]):
            dev, bad = resized(bad, m, p, change, d / f"{SIZE_CELL}.cdl")
            devs.append(f"{dev}'s {p}")
        return key, (", ".join(devs), run_lvs(gds, bad, d / "lvs", SIZE_CELL))
    return dict(parallel(run, list(past) + [s for s in SIDES if s.startswith("inside")], JOBS))


@pytest.mark.parametrize("side", [s for s in SIDES if s.startswith("past")])
@pytest.mark.parametrize("model,param", SIZES + [("npn13G2", "Nx")])
def test_lvs_catches_a_device_size_past_tolerance(size_runs, model, param, side):
    dev, r = size_runs[(model, param, side)]
    print(f"LVS {SIZE_CELL} with {dev} {side} the tolerance: {r.summary}")
    assert not r.match, f"LVS matched {SIZE_CELL} with {dev} changed {side} spec §11.2's tolerance"


@pytest.mark.parametrize("side", [s for s in SIDES if s.startswith("inside")])
def test_lvs_matches_device_sizes_just_inside_tolerance(size_runs, side):
    """The tolerance's inner side: the copies above fail for their size, not for being copies."""
    devs, r = size_runs[side]
    print(f"LVS {SIZE_CELL} with {devs} x {SIDES[side]!r}: {r.summary}")
    assert r.match, r.summary


# Two ports swapped on a cell's .SUBCKT line. KLayout's LVS pairs the pins of the circuit it
# compares by their nets' topology and names, never by their order on the .SUBCKT line, so the
# cell's own LVS cannot see this damage (its layout and the damaged netlist still match: shown
# below). The order matters where a parent instantiates the cell by position (an X line): the
# parent's LVS, against the cells' hand CDL with the damaged .SUBCKT line, must fail. The parent:
# the first divide-by-two array (arrays/), built here from its hand netlist.
PORT_SWAPS = [("CK", "CKN"),      # a differential pair: the parent's clock inverted (a port-name mismatch)
              ("Q", "QC")]        # two ports of different kinds: E-level output and collector


def subckt_ports_swapped(text: str, cell: str, a: str, b: str) -> str:
    """text with ports a and b exchanged on the .SUBCKT line of cell, nothing else."""
    out, n = [], 0
    for line in text.splitlines():
        w = line.split()
        if len(w) > 2 and w[0].upper() == ".SUBCKT" and w[1] == cell:
            i, j = w.index(a), w.index(b)
            w[i], w[j] = w[j], w[i]
            line, n = " ".join(w), n + 1
        out.append(line)
    assert n == 1, f"{cell}: {n} .SUBCKT lines"
    return "\n".join(out) + "\n"


@pytest.fixture(scope="module")
def port_swap_runs(built_cells, tmp_path_factory):
    """{swap or 'none': parent LVS result} and the child's own LVS on the CK/CKN copy ('cell')."""
    parent = sorted((ROOT / "arrays").glob("*/*.cdl"))[0]
    gds = arr.build(parent, BUILD / "lvs_ports_swapped", built=BUILD / "cells")
    ref = gds.with_name(f"{gds.stem}.lvs.cdl")
    child = arr.read(parent).instances[0].cell
    tmp = tmp_path_factory.mktemp("ports_swapped")
    cases = {"none": ref.read_text()} | {f"{a}/{b}": subckt_ports_swapped(ref.read_text(), child, a, b)
                                         for a, b in PORT_SWAPS}

    def run(key):
        if key == "cell":
            bad = tmp / "cell" / f"{child}.cdl"
            bad.parent.mkdir()
            bad.write_text(subckt_ports_swapped(NETLISTS[child].read_text(), child, *PORT_SWAPS[0]))
            return key, run_lvs(built_cells[child], bad, BUILD / "lvs_ports_swapped" / "cell", child)
        bad = tmp / key.replace("/", "_") / ref.name
        bad.parent.mkdir()
        bad.write_text(cases[key])
        return key, run_lvs(gds, bad, BUILD / "lvs_ports_swapped" / key.replace("/", "_"), gds.stem)
    return dict(parallel(run, list(cases) + ["cell"], JOBS)) | {"_child": child, "_parent": gds.stem}


@pytest.mark.parametrize("a,b", PORT_SWAPS)
def test_lvs_catches_ports_swapped_in_the_subckt_line(port_swap_runs, a, b):
    runs = port_swap_runs
    assert runs["none"].match, f"{runs['_parent']} does not match its own netlist: {runs['none'].summary}"
    r = runs[f"{a}/{b}"]
    print(f"LVS {runs['_parent']} with {a}/{b} swapped on {runs['_child']}'s .SUBCKT line: {r.summary}")
    assert not r.match, f"the parent's LVS matched {runs['_child']} with {a} and {b} swapped on its .SUBCKT line"


def test_cell_lvs_alone_pairs_ports_by_name(port_swap_runs):
    """Why the parent is needed: the cell's own layout still matches the copy whose .SUBCKT line
    has CK and CKN swapped (pins are paired by name and topology)."""
    r = port_swap_runs["cell"]
    assert r.match, f"{port_swap_runs['_child']} alone: {r.summary}"
