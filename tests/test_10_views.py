"""Library views: committed LEF equals the one regenerated from source, OpenROAD reads it
with the kit's tech LEF without warnings, and its pins sit on the GDS pin shapes."""
import subprocess

import pytest

from conftest import BUILD, ROOT, library_netlists
from nicel import cells, kit, views
from nicel.synth import load_template
from verify._common import parallel

CELLS = sorted(n.stem for n in library_netlists())


def committed_lef(cell):
    return cells.path(cell, "lef")


@pytest.fixture(scope="module")
def fresh_lefs(built_cells):
    out = BUILD / "views"
    out.mkdir(parents=True, exist_ok=True)
    site = load_template()["site"]["name"]
    lefs = parallel(lambda c: views.write_lef(built_cells[c], cells.folder(c), site, out / f"{c}.lef"), CELLS, None)
    return dict(zip(CELLS, lefs))


@pytest.fixture(scope="module")
def pin_problems(built_cells):
    """views.check_lef_pins of every committed LEF against its built GDS (one KLayout run each)."""
    return dict(zip(CELLS, parallel(lambda c: views.check_lef_pins(committed_lef(c), built_cells[c]), CELLS, None)))


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_is_regenerated(fresh_lefs, cell):
    assert committed_lef(cell).read_text() == fresh_lefs[cell].read_text(), \
        f"{committed_lef(cell)} differs from the LEF of the built cell: run python3 -m nicel views"


def test_committed_site_lef_is_regenerated():
    assert views.SITE_LEF.read_text() == views.site_lef(load_template())


def test_openroad_reads_lefs_without_warnings(tmp_path):
    tech = kit.tech_lef()
    tcl = tmp_path / "read.tcl"
    tcl.write_text("\n".join(f"read_lef {p}" for p in [tech, views.SITE_LEF, *map(committed_lef, CELLS)]) + "\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    text = p.stdout + p.stderr
    assert p.returncode == 0, text
    assert "created 1 library cells" in text
    bad = [l for l in text.splitlines() if "[WARNING" in l or "[ERROR" in l]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("cell", CELLS)
def test_lef_pins_on_gds_pin_shapes(pin_problems, cell):
    assert pin_problems[cell] == []


def test_lef_pin_moved_off_its_shape_is_caught(built_cells, tmp_path):
    cell = cells.of_class("buffer")[0]                    # the first buffer (facts)
    y = cells.facts(cell).outputs()[0]
    text = committed_lef(cell).read_text().splitlines()
    i = next(i for i, l in enumerate(text) if l.strip() == f"PIN {y}")
    j = next(k for k in range(i, len(text)) if text[k].strip().startswith("RECT"))
    x0, y0, x1, y1 = map(float, text[j].split()[1:5])
    text[j] = f"        RECT {x0 + 1:.3f} {y0:.3f} {x1 + 1:.3f} {y1:.3f} ;"
    bad = tmp_path / f"{cell}.lef"
    bad.write_text("\n".join(text) + "\n")
    problems = views.check_lef_pins(bad, built_cells[cell])
    assert any(f"pin {y}" in p and f"on no labelled {y} shape" in p for p in problems), problems


KIT_GDS = kit.stdcell("gds", "sg13g2_stdcell.gds")


def kit_xor(gds_files):
    from verify._common import klayout
    return klayout("klayout/kit_xor.rb", cells=",".join(map(str, gds_files)), kit=KIT_GDS)


def test_no_cell_equals_a_kit_cell(built_cells):
    r = kit_xor(built_cells.values())
    print(r.stdout.strip())
    assert r.returncode == 0 and "EQUAL" not in r.stdout, r.stdout + r.stderr


def test_kit_xor_catches_a_renamed_kit_cell(tmp_path):
    from verify._common import klayout
    copy = tmp_path / "copy.gds"
    assert klayout("tests/cases/kit_cell_copy.rb", kit=KIT_GDS, out=copy).returncode == 0
    r = kit_xor([copy])
    assert r.returncode != 0 and "EQUAL renamed_kit_cell sg13g2_buf_1" in r.stdout, r.stdout + r.stderr


def verilog_port_problems(cell, vfile):
    """The Verilog model's ports against the facts' pins (port order, directions): problems."""
    import re
    text = vfile.read_text()
    m = re.search(r"module\s+" + cell + r"\s*\((.*?)\);", text, re.S)
    if not m:
        return [f"no module {cell} in {vfile}"]
    got = [(w[0], w[-1]) for w in (p.split() for p in m.group(1).split(","))]
    want = [(pf["direction"], p) for p, pf in cells.facts(cell).pins.items()]
    return [] if got == want else [f"{vfile.name}: ports {got}, facts {want}"]


@pytest.mark.parametrize("cell", CELLS)
def test_verilog_model_ports_are_the_facts_pins(cell):
    """The hand-written Verilog model (found by folder) has the facts' pins, in port order, with
    the facts' directions (the LEF takes its directions from the facts)."""
    assert verilog_port_problems(cell, cells.path(cell, "v")) == []


def test_verilog_check_catches_a_wrong_direction(tmp_path):
    """A model whose true output is declared an input disagrees with the facts."""
    cell = cells.logic()[0]
    out = cells.facts(cell).outputs()[0]
    bad = tmp_path / f"{cell}.v"
    text = cells.path(cell, "v").read_text()
    bad.write_text(text.replace(f"output {out},", f"input {out},", 1).replace(f"output reg {out},", f"input {out},", 1))
    assert bad.read_text() != text
    assert verilog_port_problems(cell, bad)
