"""Matching study (postlayout/matching.py): one netlist per study latch, two placements from the
synthesiser (common-centroid as declared, plain with --placement plain). Each layout is kit
DRC clean and matches the kit LVS (units combined into m=2); the symmetry deck passes each for
what it is and catches each as the other (the plain build is the damaged copy for the centroid
check and vice versa); a linear gradient on the centroid pairs leaves the common-centroid latch
without offset and gives the plain one an offset."""
import concurrent.futures as cf
import json
import sys
from pathlib import Path

import pytest

from conftest import BUILD, JOBS, ROOT, run_folder
from nicel import cells as lib
from verify.drc import run_drc_apart
from verify.lvs import run_lvs
from verify.symmetry import run_symmetry

sys.path.insert(0, str(ROOT / "postlayout"))
sys.path.insert(0, str(ROOT / "extract"))
import matching  # noqa: E402
import pl  # noqa: E402

OUT = BUILD / "matching"
sim_folder = run_folder(pl, OUT / "sim")
CENTROID_GROUPS = ("Q1 Q2", "Q3 Q4", "Q5 Q6")


@pytest.fixture(scope="module")
def builds():
    """{(cell, placement): build} for both study latches, built, extracted and located."""
    return {(b["cell"], b["placement"]): b for b in matching.build_all(OUT, 4)}


@pytest.fixture(scope="module")
def bias_pex_dir(library_pex):
    """The extracted bias cell the offset bench instantiates (the library's one extraction)."""
    return library_pex


@pytest.fixture(scope="module")
def checks(builds):
    """DRC, LVS and the symmetry deck (each placement read both ways), in parallel."""
    keys = list(builds)                # every build alone in one kit DRC run (per build on errors)
    jobs = {("drc",) + k: lambda r=r: r for k, r in
            zip(keys, run_drc_apart([builds[k]["gds"] for k in keys], OUT / "verify" / "drc"))}
    for (cell, p), b in builds.items():
        run = OUT / "verify" / p / cell
        jobs[("lvs", cell, p)] = lambda b=b, run=run: run_lvs(b["gds"], b["cdl"], run / "lvs")
        for as_ in ("declared", "plain"):
            extra = {"placement": "plain"} if as_ == "plain" else None
            jobs[("sym", cell, p, as_)] = lambda b=b, run=run, as_=as_, extra=extra: run_symmetry(
                b["gds"], b["cdl"], run / f"sym_{as_}", topcell=b["cell"], extra=extra)
    with cf.ThreadPoolExecutor(JOBS) as ex:
        fs = {k: ex.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in fs.items()}


def cells():
    return [n.stem for n in matching.NETLISTS]


def test_study_netlists_exist():
    """One study latch (two-unit pairs, _m2) per drive-1 library latch (class latch, drive 1 in
    its facts; the study compares placements, not drives)."""
    assert sorted(c.replace("_m2", "_1") for c in cells()) == [c for c in lib.of_class("latch")
                                                               if lib.facts(c)["drive"] == 1]


@pytest.mark.parametrize("placement", list(matching.PLACEMENTS))
@pytest.mark.parametrize("cell", cells())
def test_drc_clean_and_lvs_match(checks, cell, placement):
    d = checks[("drc", cell, placement)]
    assert d.errors == 0, (d.by_rule, d.report)
    lv = checks[("lvs", cell, placement)]
    assert lv.match, lv.summary


@pytest.mark.parametrize("cell", cells())
def test_units_are_placed_as_declared(builds, cell):
    """Centroid: each device's two units mirror each other (centroid on the axis), A inside B.
    Plain: A's units left of the axis, B's right."""
    for p in matching.PLACEMENTS:
        rep = json.loads(Path(str(builds[(cell, p)]["gds"]) + ".json").read_text())
        x = {d["name"]: float(d["trans"].split()[1].split(",")[0]) for d in rep["devices"]}
        axis = rep["width"] / 2
        for g in CENTROID_GROUPS:
            a, b = g.split()
            if p == "centroid":
                assert abs((x[f"{a}.u1"] + x[f"{a}.u2"]) / 2 - axis) < 0.0025
                assert abs((x[f"{b}.u1"] + x[f"{b}.u2"]) / 2 - axis) < 0.0025
            else:
                assert max(x[f"{a}.u1"], x[f"{a}.u2"]) < axis < min(x[f"{b}.u1"], x[f"{b}.u2"])


@pytest.mark.parametrize("cell", cells())
def test_symmetry_deck_passes_each_placement_and_catches_the_other(checks, cell):
    ok_c = checks[("sym", cell, "centroid", "declared")]
    ok_p = checks[("sym", cell, "plain", "plain")]
    assert ok_c.violations == 0 and ok_c.lvs_match, ok_c.messages
    assert ok_p.violations == 0 and ok_p.lvs_match, ok_p.messages
    bad_c = checks[("sym", cell, "plain", "declared")]      # plain layout held to centroid
    for g in CENTROID_GROUPS:
        assert any(m.startswith(f"centroid: match centroid {g}: centroids differ") for m in bad_c.messages), bad_c.messages
    bad_m = checks[("sym", cell, "centroid", "plain")]      # centroid layout held to mirror
    assert bad_m.by_check["mirror"] >= 1, bad_m.messages


def test_gradient_goes_on_every_device_by_position(builds):
    b = builds[(matching.NETLISTS[0].stem, "plain")]
    plain = matching.graded(b, 0.0)
    hot = matching.graded(b, 0.01)
    npn = [l for l in hot.splitlines() if " npn13G2 " in l]
    assert len(npn) == 17 and all(" dtemp=" in l for l in npn)
    assert len({l.split("dtemp=")[1] for l in npn}) > 10          # positions differ
    assert {float(l.split("dtemp=")[1]) for l in plain.splitlines() if " npn13G2 " in l} == {0.0}
    only = matching.graded(b, 0.01, {"Q1"})
    assert sum(" dtemp=" in l for l in only.splitlines()) == 2      # the two units of Q1


def test_centroid_cancels_a_gradient_that_plain_does_not(builds, bias_pex_dir):
    """Offset of the nominal latch with 10 K/mm on the centroid pairs: the plain build (the
    damaged copy) gets > 0.1 mV, the common-centroid one stays within 0.02 mV."""
    pairs = matching.centroid_devices(matching.NETLISTS[0])
    cell = matching.NETLISTS[0].stem
    off = {p: matching.nominal_offset(builds[(cell, p)], matching.GRADIENT, f"grad_{p}", bias_pex_dir, pairs)
           for p in matching.PLACEMENTS}
    assert abs(off["centroid"]) < 20e-6, off
    assert abs(off["plain"]) > 100e-6, off
