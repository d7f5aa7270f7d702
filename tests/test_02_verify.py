"""Verify stage: kit DRC/LVS wrappers, abutment array, bias continuity.

Each check is run on small cells drawn by tests/cases/verify_cells.rb (GDS in
build/verify_cases/) and proved by a damaged copy that it must catch. All DRC/LVS runs
start at once in a pool (first fixture use) so the module takes ~20-30 s.
"""
from __future__ import annotations

import json
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

REPO = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
from verify.drc import run_drc  # noqa: E402
from verify.lvs import run_lvs  # noqa: E402
from verify._common import klayout  # noqa: E402
from conftest import JOBS  # noqa: E402

BUILD = REPO / "build" / "test_02_verify"
CASES = BUILD / "cases"


def gds(name):
    return CASES / name / f"{name}.gds"


def array(name, cells):
    out = BUILD / "array" / f"{name}.gds"
    r = klayout("klayout/abut_array.rb", cells=",".join(str(gds(c)) for c in cells), out=out)
    assert r.returncode == 0, r.stdout + r.stderr
    return out


def continuity(arr):
    return klayout("klayout/bias_continuity.rb", gds=arr)


@pytest.fixture(scope="module")
def runs():
    """Draw the cases, build the arrays, then start every DRC/LVS run in parallel."""
    r = klayout("tests/cases/verify_cells.rb", outdir=CASES)
    assert r.returncode == 0, r.stdout + r.stderr
    arr_good = array("good3", ["vframe_a", "vframe_b", "vlvs_res"])
    pool = ThreadPoolExecutor(max_workers=JOBS)
    f = {}
    f["drc_clean"] = pool.submit(run_drc, gds("vframe_a"), BUILD / "drc" / "vframe_a")
    f["drc_gap"] = pool.submit(run_drc, gds("vframe_m1gap"), BUILD / "drc" / "vframe_m1gap", "vframe_m1gap")
    f["drc_array"] = pool.submit(run_drc, arr_good, BUILD / "drc" / "array", "nicel_abut_array")
    arr_tap = array("tap_hi", ["vtap_hi"])
    f["drc_tap_cell"] = pool.submit(run_drc, gds("vtap_hi"), BUILD / "drc" / "vtap_hi")
    f["drc_tap_array"] = pool.submit(run_drc, arr_tap, BUILD / "drc" / "array_tap_hi", "nicel_abut_array")
    f["drc_cli"] = pool.submit(subprocess.run, [sys.executable, "-m", "verify.drc", "-j", "2", "--out",
                                                str(BUILD / "drc_cli"), str(gds("vframe_b")),
                                                str(gds("vframe_m1gap"))],
                               capture_output=True, text=True, cwd=REPO)
    for cell in ("vlvs_res", "vlvs_nolabel"):
        for v in ("", "_badl", "_badpin", "_subport", "_extraports", "_fewports"):
            if cell == "vlvs_nolabel" and v:
                continue
            f[f"lvs_{cell}{v}"] = pool.submit(run_lvs, gds(cell), CASES / cell / f"{cell}{v}.cdl",
                                              BUILD / "lvs" / f"{cell}{v}", cell)
    c = CASES / "vlvs_res"
    f["lvs_cli"] = pool.submit(subprocess.run, [sys.executable, "-m", "verify.lvs", "--out",
                                                str(BUILD / "lvs_cli"), f"{c}/vlvs_res.gds",
                                                f"{c}/vlvs_res.gds:{c}/vlvs_res_badl.cdl"],
                               capture_output=True, text=True, cwd=REPO)
    yield {"futures": f, "array": arr_good}
    pool.shutdown()


def res(runs, key):
    return runs["futures"][key].result()


# ---------------------------------------------------------------- DRC
def test_drc_clean_frame(runs):
    r = res(runs, "drc_clean")
    assert r.errors == 0, r.by_rule
    assert r.report and r.report.suffix == ".lyrdb"


def test_drc_catches_m1_spacing(runs):
    r = res(runs, "drc_gap")
    assert r.errors >= 1 and r.by_rule.get("M1.b", 0) >= 1, r.by_rule


def test_drc_array_of_abutted_cells_clean(runs):
    r = res(runs, "drc_array")
    assert r.errors == 0, r.by_rule


def test_drc_array_catches_abutment_only_error(runs):
    # a tap 0.05 above y=0 is clean alone but 0.10 from the mirrored tap of the row that
    # shares its VEE rail: the array (3 flipped rows even for one cell) must catch it
    assert res(runs, "drc_tap_cell").errors == 0, res(runs, "drc_tap_cell").by_rule
    r = res(runs, "drc_tap_array")
    assert r.by_rule.get("Act.b", 0) >= 1, r.by_rule


def test_drc_cli(runs):
    p = res(runs, "drc_cli")
    assert p.returncode == 1, p.stdout + p.stderr
    assert re.search(r"^DRC vframe_b: 0 errors \(\d+\.\d s\)$", p.stdout, re.M), p.stdout
    assert re.search(r"^DRC vframe_m1gap: 1 errors", p.stdout, re.M), p.stdout
    assert "M1.b: 1" in p.stdout


# ---------------------------------------------------------------- LVS
def test_lvs_match(runs):
    r = res(runs, "lvs_vlvs_res")
    assert r.match, r.summary


@pytest.mark.parametrize("variant", ["_badl", "_badpin"])
def test_lvs_catches_damaged_netlist(runs, variant):
    r = res(runs, f"lvs_vlvs_res{variant}")
    assert not r.match and "Netlists don't match" in r.summary, r.summary


def test_lvs_sub_must_not_be_a_port(runs):
    # the substrate is an internal net: declaring sub! as a port is a (port) mismatch,
    # reported only as an M(E) message, with the circuit status still 1
    r = res(runs, "lvs_vlvs_res_subport")
    assert not r.match and "Port mismatch" in r.summary, r.summary


def test_lvs_port_list_leniency(runs):
    # documented kit behaviour (verify/README.md): extra schematic ports on device-less
    # nets (VCC, VBIAS) and a missing schematic port (VEE) both still match
    assert res(runs, "lvs_vlvs_res_extraports").match
    assert res(runs, "lvs_vlvs_res_fewports").match


def test_lvs_labels_only_on_text_layers(runs):
    # "A" on TEXT 63/0 is not a pin: net A is unnamed in the layout -> mismatch
    r = res(runs, "lvs_vlvs_nolabel")
    assert not r.match, r.summary


def test_lvs_cli(runs):
    p = res(runs, "lvs_cli")
    assert p.returncode == 1, p.stdout + p.stderr
    assert re.search(r"^LVS vlvs_res: match \(\d+\.\d s\)$", p.stdout, re.M), p.stdout
    assert re.search(r"^LVS vlvs_res vs vlvs_res_badl.cdl: MISMATCH", p.stdout, re.M), p.stdout


# ---------------------------------------------------------------- abutment array
def test_array_covers_every_pair_both_orientations(runs):
    spec = json.loads(runs["array"].with_suffix(".json").read_text())
    names = [c["name"] for c in spec["cells"]]
    seen = set()
    for row in spec["rows"]:
        assert row["x1"] == pytest.approx(sum(c["x1"] - c["x0"] for c in row["cells"]))
        for t in row["abutments"]:
            le = "L" if t["left_mirrored"] else "R"     # edge of the left cell at x
            re_ = "R" if t["right_mirrored"] else "L"   # edge of the right cell at x
            seen.add(((t["left"], le), (t["right"], re_)))
    for a in names:
        for b in names:
            assert ((a, "R"), (b, "L")) in seen, (a, b)                                # a | b
            assert ((a, "R"), (b, "R")) in seen or ((b, "R"), (a, "R")) in seen, (a, b)  # a | M(b)
            assert ((a, "L"), (b, "L")) in seen or ((b, "L"), (a, "L")) in seen, (a, b)  # M(a) | b
    rows = spec["rows"]
    assert [r["flipped"] for r in rows] == [i % 2 == 1 for i in range(len(rows))]
    for lo, hi in zip(rows, rows[1:]):
        assert lo["y1"] == pytest.approx(hi["y0"])
    assert rows[1]["bias_y0"] == pytest.approx(rows[1]["y1"] - 1.50)


# ---------------------------------------------------------------- bias continuity
def test_bias_continuity_ok(runs):
    p = continuity(runs["array"])
    assert p.returncode == 0, p.stdout + p.stderr
    assert "BREAK" not in p.stdout


def test_bias_continuity_catches_gap(runs):
    p = continuity(array("bias_gap", ["vframe_a", "vbias_gap"]))
    assert p.returncode == 1, p.stdout + p.stderr
    # the 0.30 cut at cell-local x 1.50..1.80, as is and mirrored
    assert re.search(r"BREAK row 0 x 10\.140\.\.10\.440: .*inside vbias_gap placed at x=8\.640, "
                     r"cell-local x 1\.500\.\.1\.800", p.stdout), p.stdout
    assert re.search(r"inside vbias_gap \(mirrored\).*cell-local x 1\.500\.\.1\.800", p.stdout), p.stdout


def test_bias_continuity_catches_short_line_at_abutment(runs):
    p = continuity(array("bias_short", ["vframe_a", "vbias_short"]))
    assert p.returncode == 1
    assert "at abutment x=12.480 between vbias_short and vframe_a" in p.stdout, p.stdout


def test_bias_continuity_catches_thin_line_at_abutment(runs):
    p = continuity(array("bias_thin", ["vframe_a", "vbias_thin"]))
    assert p.returncode == 1
    assert re.search(r"not full height.*at abutment x=12\.480 between vbias_thin and vframe_a", p.stdout), p.stdout
