"""The symmetry deck (klayout/symmetry.drc via verify.symmetry): every library cell passes; a
symmetric case passes; each asymmetry it claims to find is caught, with the reason, on a
damaged copy of a built cell (tests/cases/sym_damage.rb) or a netlist naming another group."""
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import BUILD, ROOT, library_netlists
from nicel import synth
from verify._common import parallel
from verify.symmetry import run_symmetry

CASES = ROOT / "tests" / "cases"
PAIR = CASES / "pair.cdl"
OUT = BUILD / "symmetry"
NETLISTS = {n.stem: n for n in library_netlists()}


def damage(gds: Path, out: Path, at, **mode) -> Path:
    """Copy of gds with the PCell instance at point `at` (um) moved, or a Metal2 spur added."""
    (k, v), = mode.items()
    cmd = ["klayout", "-b", "-r", str(CASES / "sym_damage.rb"), "-rd", f"gds={gds}", "-rd", f"out={out}",
           "-rd", "at=%.3f,%.3f" % tuple(at), "-rd", f"{k}={v}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    assert p.returncode == 0 and out.exists(), p.stdout + p.stderr
    return out


@pytest.fixture(scope="module")
def pair_gds() -> Path:
    return synth.build(PAIR, OUT / "src" / "pair")


@pytest.fixture(scope="module")
def results(built_cells, pair_gds):
    """Every symmetry run of this module, in parallel: {name: SymmetryResult}."""
    # where the synthesiser put the pair's devices: only to aim the damage (the deck never reads it)
    devs = {d["name"]: d for d in json.loads(Path(str(pair_gds) + ".json").read_text())["devices"]}
    q1 = [float(v) for v in devs["Q1"]["trans"].split()[1].split(",")]
    q2 = [float(v) for v in devs["Q2"]["trans"].split()[1].split(",")]
    pitch = abs(q2[0] - q1[0])          # the pair's own device pitch (origin to origin)
    d = OUT / "damaged"
    jobs = {f"lib:{c}": (g, NETLISTS[c]) for c, g in built_cells.items()}
    jobs["pair"] = (pair_gds, PAIR)
    jobs["shift_grid1"] = (damage(pair_gds, d / "shift_grid1" / "pair.gds", q2, move="0.005,0"), PAIR)
    jobs["shift_grid2"] = (damage(pair_gds, d / "shift_grid2" / "pair.gds", q2, move="0.01,0"), PAIR)
    jobs["shift_y"] = (damage(pair_gds, d / "shift_y" / "pair.gds", q2, move="0,0.01"), PAIR)
    jobs["shift_pitch"] = (damage(pair_gds, d / "shift_pitch" / "pair.gds", q2, move=f"{pitch},0"), PAIR)
    jobs["spur_1"] = (damage(pair_gds, d / "spur_1" / "pair.gds", q2, spur="1.0"), PAIR)
    jobs["spur_0.3"] = (damage(pair_gds, d / "spur_0.3" / "pair.gds", q2, spur="0.3"), PAIR)
    jobs["centroid"] = (pair_gds, CASES / "sym_centroid.cdl")
    jobs["pair_axis"] = (pair_gds, CASES / "sym_cross.cdl")
    names = sorted(jobs)
    res = parallel(lambda n: run_symmetry(jobs[n][0], jobs[n][1], OUT / "run" / n.replace(":", "_"),
                                          topcell=Path(jobs[n][0]).stem), names, None)
    out = dict(zip(names, res))
    out["_pitch"] = pitch
    return out


def show(r):
    print(f"SYMMETRY {r.cell}: {r.violations} violations ({r.seconds:.1f} s)")
    for m in r.messages:
        print("   ", m)


@pytest.mark.parametrize("cell", sorted(NETLISTS))
def test_library_cell_is_symmetric(results, cell):
    r = results[f"lib:{cell}"]
    show(r)
    assert r.violations == 0, f"{cell}: {r.messages} (report {r.report})"


def test_symmetric_pair_passes(results):
    r = results["pair"]
    show(r)
    assert r.groups == 2 and r.lvs_match
    assert r.violations == 0, r.messages
    assert r.report and r.report.exists()


def test_one_grid_step_is_tolerated(results):
    """Q2 moved by one grid step (0.005 um): within the stated tolerance, no violation."""
    r = results["shift_grid1"]
    show(r)
    assert r.violations == 0, r.messages


def test_grid_shift_in_x_is_caught(results):
    """Q2 moved by two grid steps (0.01 um) along x: off the mirror image of Q1."""
    r = results["shift_grid2"]
    show(r)
    assert r.by_check["mirror"] == 1, r.messages
    msg = next(m for m in r.messages if m.startswith("mirror:"))
    assert "mirror Q1 Q2" in msg and "dx=+0.010" in msg and "not the mirror image" in msg
    assert "terminal geometry differs: C/" in msg      # the kit's 1 nm collector outline too


def test_grid_shift_in_y_is_caught(results):
    r = results["shift_y"]
    show(r)
    assert r.by_check["mirror"] == 1, r.messages
    assert any("dy=+0.010" in m for m in r.messages)


def test_pitch_shift_is_caught(results):
    """Q2 moved by one device pitch lands off its wiring: the kit LVS no longer matches, so the
    deck refuses to guess device identities and says why."""
    r = results["shift_pitch"]
    show(r)
    assert r.violations >= 1 and r.by_check["input"] >= 1
    assert any("do not match" in m and "no symmetry check was made" in m for m in r.messages)


@pytest.mark.parametrize("case,spur", [("spur_1", 1.0), ("spur_0.3", 0.3)])
def test_routing_asymmetry_is_caught(results, case, spur):
    """A Metal2 spur on Q2's collector stub: longer than the track offset explains."""
    r = results[case]
    show(r)
    assert r.by_check["route"] == 1 and r.violations == 1, r.messages
    msg = r.messages[0]
    assert "route Q1 Q2, terminal C" in msg
    m = re.search(r"they differ by ([0-9.]+) um > 0.050 um", msg)
    assert m and abs(float(m.group(1)) - spur) < 0.011, msg


def test_centroid_group_is_checked(results):
    """`match centroid: Q1 Q2` on the mirror-placed pair: two centroids one device pitch apart,
    their mean on the cell axis: the deck computes both and flags the group."""
    r = results["centroid"]
    show(r)
    assert r.by_check["centroid"] == 1 and r.by_check["mirror"] == 0, r.messages
    msg = next(m for m in r.messages if m.startswith("centroid:"))
    m = re.search(r"match centroid Q1 Q2: centroids differ by up to ([0-9.]+) um from their mean \(([0-9.]+),", msg)
    assert m, msg
    assert abs(float(m.group(1)) - results["_pitch"] / 2) <= 0.005, msg
    axis = re.search(r"cell axis x=([0-9.]+)", results["shift_grid2"].messages[0]).group(1)
    assert abs(float(m.group(2)) - float(axis)) <= 0.005, msg


def test_pair_of_unmirrored_devices_is_caught(results):
    """A mirror pair naming two devices not placed as a pair (Q1, Q3): wrong axis, reported."""
    r = results["pair_axis"]
    show(r)
    assert r.by_check["mirror"] == 1, r.messages
    assert any("mirror Q1 Q3" in m and "pair axis x=" in m for m in r.messages)
