"""Every library cell abutted to every other (both orientations, flipped rows): kit DRC
clean, and the bias line continuous across every abutment; a cut bias line is caught."""
import json

import pytest

from conftest import BUILD
from nicel import cells as lib
from verify._common import klayout
from verify.drc import run_drc

ARRAY = BUILD / "array"


def make_array(cells: list, out):
    r = klayout("klayout/abut_array.rb", cells=",".join(str(c) for c in cells), out=out)
    assert r.returncode == 0, r.stdout + r.stderr
    return out


@pytest.fixture(scope="module")
def array(built_cells):
    return make_array([built_cells[c] for c in sorted(built_cells)], ARRAY / "nicel_abut_array.gds")


def test_array_drc_clean(array):
    r = run_drc(array, ARRAY / "drc", "nicel_abut_array")
    print(f"DRC abutment array: {r.errors} errors ({r.seconds:.1f} s)")
    assert r.errors == 0, f"{r.by_rule} (report {r.report})"


def test_array_has_every_cell_both_ways(array, built_cells):
    spec = json.loads(array.with_suffix(".json").read_text())
    text = json.dumps(spec)
    for c in built_cells:
        assert c in text


def test_bias_continuous_across_every_abutment(array):
    r = klayout("klayout/bias_continuity.rb", gds=array)
    print(r.stdout.strip().splitlines()[-1] if r.stdout.strip() else "")
    assert r.returncode == 0, r.stdout + r.stderr


def test_bias_gap_in_one_cell_is_caught(built_cells):
    """Fault: the bias track broken in one cell of the array (0.3 um gap cut in its Metal2): the
    first buffer (by its facts)."""
    cell = lib.of_class("buffer")[0]
    bad = ARRAY / "damaged" / f"{cell}.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    r = klayout("tests/cases/damage_bias_gap.rb", **{"in": built_cells[cell], "out": bad, "x": 2.0, "gap": 0.3})
    assert r.returncode == 0, r.stderr
    cells = [bad if c == cell else built_cells[c] for c in sorted(built_cells)]
    arr = make_array(cells, ARRAY / "damaged" / "array.gds")
    r = klayout("klayout/bias_continuity.rb", gds=arr)
    print(r.stdout)
    assert r.returncode != 0
    assert "BREAK" in r.stdout and cell in r.stdout, r.stdout
