"""The divide-by-two (spec §8.2): every array of arrays/*/ built by the array builder
from its hand-written netlist (two abutted library latches, the feedback wired over them):
kit DRC 0, kit LVS match against that netlist, kpex, and at the corners typ and slow it divides
at the low and the high input frequency its facts state (arrays/<name>/<name>.yaml), driven by
the extracted library clock buffer from a sine. Damaged copies caught: a divider whose feedback
is not inverted (written here from the EF divider's netlist) does not divide; bad array
netlists are errors naming file and line."""
import concurrent.futures as cf
import re
import sys
from pathlib import Path

import pytest

from conftest import BUILD, JOBS, ROOT, run_folder
from nicel import array as arr
from nicel import cdl
from nicel import cells as lib
from verify.drc import run_drc_apart
from verify.lvs import run_lvs

sys.path.insert(0, str(ROOT / "postlayout"))
sys.path.insert(0, str(ROOT / "extract"))
import divider  # noqa: E402
import kpex  # noqa: E402
import pl  # noqa: E402

OUT = BUILD / "arrays"
sim_folder = run_folder(pl, BUILD / "divider" / "sim")
NAMES = divider.arrays()
CASES = ROOT / "tests" / "cases" / "arrays"
DAMAGED = "nicel_div2_ef_noninv"
CHECK_CORNERS = ("typ", "slow")


def noninverted(src: Path, dst: Path) -> Path:
    """Copy of a divide-by-two netlist named after dst, the master latch's D and DN exchanged:
    the slave's collectors then feed back NOT inverted (XS.QC -> XM.D), so the loop holds its
    state and does not divide."""
    c = arr.read(src)
    ports = {x.name: cdl.parse(lib.cdl(x.cell)).ports for x in c.instances}
    master = next(x for x in c.instances if x.nodes[ports[x.name].index("CK")] == "CK")
    d, dn = ports[master.name].index("D"), ports[master.name].index("DN")
    out = []
    for line in src.read_text().splitlines():
        w = line.split()
        if w[:1] and w[0].upper() == ".SUBCKT":
            line = " ".join([w[0], dst.stem] + w[2:])
        elif w[:1] == [master.name]:
            w[1 + d], w[1 + dn] = w[1 + dn], w[1 + d]
            line = " ".join(w)
        out.append(line)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(f"* {dst.stem}: {src.name} with {master.name}'s D and DN exchanged (tests/test_20_divider.py)\n"
                   + "\n".join(out) + "\n")
    return dst


@pytest.fixture(scope="module")
def built(built_cells):
    """Every array and the damaged divider built from their netlists, and extracted."""
    kpex.ensure_venv()
    bad = noninverted(ROOT / "arrays" / NAMES[0] / f"{NAMES[0]}.cdl", OUT / "cases" / f"{DAMAGED}.cdl")
    nets = [ROOT / "arrays" / n / f"{n}.cdl" for n in NAMES] + [bad]
    gds = {p.stem: arr.build(p, OUT, built=BUILD / "cells") for p in nets}
    with cf.ThreadPoolExecutor(min(len(gds), JOBS)) as ex:
        ext = dict(zip(gds, ex.map(lambda n: kpex.extract_array(n, OUT), gds)))
    return gds, ext


def test_arrays_exist():
    assert len(NAMES) >= 2 and all(n.startswith("nicel_div2_") for n in NAMES), NAMES


@pytest.fixture(scope="module")
def drc(built):
    """Every divider alone, in one kit DRC run (per divider when it has errors)."""
    return dict(zip(NAMES, run_drc_apart([built[0][n] for n in NAMES], OUT / "drc")))


@pytest.mark.parametrize("name", NAMES)
def test_drc_clean(drc, name):
    r = drc[name]
    print(f"DRC {name}: {r.errors} errors ({r.seconds:.1f} s)")
    assert r.errors == 0, r.by_rule


@pytest.mark.parametrize("name", NAMES)
def test_lvs_against_the_hand_netlist(built, name):
    g = built[0][name]
    cdl = g.with_name(f"{name}.lvs.cdl")
    assert re.search(r"(?m)^X", cdl.read_text()), "LVS must compare the hierarchical hand netlist"
    r = run_lvs(g, cdl, OUT / "lvs" / name)
    print(f"LVS {name}: {r.summary}")
    assert r.match, r.summary


@pytest.mark.parametrize("name", NAMES + [DAMAGED])
def test_extracted(built, name):
    r = built[1][name]
    assert r["lvs"] == "LVS match" and not r["errors"], r


def stated(name):
    s = divider.facts(name).get("stated")
    assert s, f"arrays/{name}/{name}.yaml states no frequency range"
    return s


@pytest.fixture(scope="module")
def runs(built):
    """Every divider at its stated low and high frequency at typ and slow; the damaged one at
    the EF divider's stated typ frequencies."""
    J = {}
    with cf.ProcessPoolExecutor(JOBS) as ex:
        for n in NAMES:
            for c in CHECK_CORNERS:
                for f in stated(n)[c]:
                    J[(n, c, f)] = ex.submit(divider.divides, n, c, f * 1e9, divider.pex(n, OUT), f"t_{n}_{c}_{f}")
        for f in stated(NAMES[0])["typ"]:
            J[(DAMAGED, "typ", f)] = ex.submit(divider.divides, DAMAGED, "typ", f * 1e9,
                                                divider.pex(DAMAGED, OUT), f"t_dmg_{f}")
        return {k: v.result() for k, v in J.items()}


@pytest.mark.parametrize("corner", CHECK_CORNERS)
@pytest.mark.parametrize("name", NAMES)
def test_divides_at_stated_frequencies(runs, name, corner):
    for f in stated(name)[corner]:
        ok, sw, nx, p = runs[(name, corner, f)]
        print(f"{name} {corner} {f} GHz: swing {sw * 1e3:.0f} mV, {nx} crossings, {p * 1e3:.2f} mW")
        assert ok, f"{name} does not divide at {f} GHz ({corner}): swing {sw * 1e3:.0f} mV, {nx} crossings"


def test_noninverted_feedback_does_not_divide(runs):
    for f in stated(NAMES[0])["typ"]:
        ok, sw, nx, _ = runs[(DAMAGED, "typ", f)]
        print(f"{DAMAGED} {f} GHz: {nx} crossings, swing {sw * 1e3:.0f} mV")
        assert not ok


@pytest.mark.parametrize("case,msg", [
    ("unknown_cell", r"unknown_cell\.cdl:3: XM: .*no cell nicel__dlat_ef_9"),
    ("node_count", r"node_count\.cdl:3: XM: nicel__dlat_ef_2 has 11 ports .* gives 10 nodes"),
    ("bias_renamed", r"bias_renamed\.cdl:3: XM: pin VBIAS on node VB2"),
    ("undriven", r"undriven\.cdl:4: net NOWHERE: input pin\(s\) XS\.D driven by nothing"),
    ("two_drivers", r"two_drivers\.cdl:4: net Q: two outputs drive it \(XM\.Q, XS\.Q\)"),
    ("mixed", r"mixed\.cdl:4: bad_mixed mixes devices and cell instances"),
])
def test_bad_array_netlist_names_file_and_line(built_cells, tmp_path, case, msg):
    with pytest.raises(arr.ArrayError) as e:
        arr.build(CASES / f"{case}.cdl", tmp_path, built=BUILD / "cells")
    print(e.value)
    assert re.search(msg, str(e.value)), str(e.value)
    assert not list(tmp_path.rglob("*.gds")), "an error must leave no GDS"
