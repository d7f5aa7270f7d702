"""Every library cell abutted to every other (both orientations, flipped rows), in test chips
under the kit's emitter count per chip (verify/abutment.py): kit DRC clean, and the bias line
continuous across every abutment; a cut bias line is caught."""
import json

import pytest

from conftest import BUILD, library_netlists
from nicel import cells as lib
from verify import abutment
from verify._common import klayout, parallel
from verify.drc import run_drc

ARRAY = BUILD / "array"


def make_array(cells: list, out):
    r = klayout("klayout/abut_array.rb", cells=",".join(str(c) for c in cells), out=out)
    assert r.returncode == 0, r.stdout + r.stderr
    return out


NETS = {n.stem: n for n in library_netlists()}


@pytest.fixture(scope="module")
def arrays(built_cells):
    names = sorted(built_cells)
    return abutment.make_chips([built_cells[c] for c in names], [NETS[c] for c in names], ARRAY)


def test_array_drc_clean(arrays):
    res = list(parallel(lambda g: run_drc(g, ARRAY / "drc" / g.stem, "nicel_abut_array"), arrays, None))
    for g, r in zip(arrays, res):
        print(f"DRC abutment array {g.stem}: {r.errors} errors ({r.seconds:.1f} s)")
    assert all(r.errors == 0 for r in res), [(r.by_rule, str(r.report)) for r in res if r.errors]


def test_chips_cover_every_pair_under_the_emitter_limit(arrays, built_cells):
    """Every row of the whole array in exactly one chip; each chip under npn13G2.bR (the kit
    DRC above would flag a chip over it); every ordered pair of cells abutted, both ways."""
    names = sorted(built_cells)
    chips = abutment.split_rows([NETS[c] for c in names])
    assert sorted(i for ch in chips for i in ch) == list(range(len(names)))
    limit = abutment.emitter_limit()
    e = [abutment.emitters(NETS[c]) for c in names]
    assert all(sum(abutment.row_emitters(e, i) for i in ch) <= limit for ch in chips)
    assert any(len(ch) >= abutment.MIN_ROWS for ch in chips)
    pairs = set()
    for g in arrays:
        for row in json.loads(g.with_suffix(".json").read_text())["rows"]:
            pairs |= {(a["left"], a["left_mirrored"], a["right"], a["right_mirrored"]) for a in row["abutments"]}
    for a in names:
        for b in names:
            assert (a, False, b, False) in pairs or (b, False, a, False) in pairs
            assert {(a, False, b, True), (b, True, a, False)} & pairs or \
                   {(b, False, a, True), (a, True, b, False)} & pairs


def test_emitter_limit_splits_a_damaged_copy():
    """A limit below one row is refused by name; a small limit gives more chips."""
    nets = [NETS[c] for c in sorted(NETS)]
    with pytest.raises(ValueError, match="npn13G2.bR"):
        abutment.split_rows(nets, limit=10)
    assert len(abutment.split_rows(nets, limit=2000)) > len(abutment.split_rows(nets))


def test_bias_continuous_across_every_abutment(arrays):
    for g in arrays:
        r = klayout("klayout/bias_continuity.rb", gds=g)
        print(g.stem, r.stdout.strip().splitlines()[-1] if r.stdout.strip() else "")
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
