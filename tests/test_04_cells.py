"""Every library cell, rebuilt from netlist + rules: kit DRC 0 errors, kit LVS match
against its hand-written CDL; and LVS catches a damaged netlist."""
from pathlib import Path

import pytest

from conftest import BUILD, ROOT, has_devices, library_netlists
from nicel import cdl, cells, rules, synth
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
