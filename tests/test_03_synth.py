"""Synthesiser input handling: every bad input is one clear error naming file:line, and
leaves no GDS behind; good input builds from netlist + rules alone."""
import json
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def build(netlist, out, *extra):
    return subprocess.run([sys.executable, "-m", "nicel", "build", str(netlist), "--out", str(out), *extra],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("case, where, words", [
    ("malformed.cdl", ":10:", "malformed parameter"),
    ("unknown_device.cdl", ":9:", "unknown device 'npn14G9'"),
    ("pin_not_in_template.cdl", ":4:", "port ZZ has no place in template"),
    ("missing_node.cdl", ":7:", "needs 3 nodes"),
    ("missing_param.cdl", ":7:", "needs parameter l="),
    ("bad_multiplier.cdl", ":5:", "m=1.5: the multiplier must be a whole number"),
    ("centroid_odd_m.cdl", ":2:", "needs an even m on both devices"),
    # device parameters against the kit's PCell limits (rules/devices.yaml)
    ("rppd_too_narrow.cdl", ":10:", "R3 (rppd): w=0.05u: below the kit minimum (the PCell would draw a different "
     "size), kit limit min 0.5 um (ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json: rppd_minW)"),
    ("npn_le_ignored.cdl", ":9:", "Q3 (npn13G2): le=9u: ignored, the PCell draws le = 0.9 um"),
    ("npn_le_ignored.cdl", ":9:", "kit limit = 0.9 um (ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/"
     "ihp/npn13G2_code.py: line 42: specs('le', '0.9u'"),
    ("nmos_too_short.cdl", ":11:", "M1 (sg13_lv_nmos): l=0.01u: below the kit minimum (the PCell would draw a "
     "different size), kit limit min 0.13 um (ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/"
     "sg13g2_tech.json: nmos_minL)"),
    ("npn_nx_too_many.cdl", ":9:", "Q3 (npn13G2): Nx=11: above the kit maximum, kit limit max 10 (ihp-sg13g2/"
     "libs.tech/klayout/python/sg13g2_pycell_lib/ihp/npn13G2_code.py: line 40: specs('Nx', 1, 'x-Multiplier', "
     "RangeConstraint(1, 10)))"),
    ("rsil_off_grid.cdl", ":12:", "R5 (rsil): l=2.0012u: not on the kit grid (the PCell would snap it), "
     "kit limit grid 0.005 um"),
    ("tap_area_ignored.cdl", ":13:", "R9 (ptap1): A=1.2p: ignored, the PCell draws A = 0.6084 um2"),
    ("param_ignored.cdl", ":7:", "R1 (rppd): b=2: not a parameter Nicel passes to the rppd PCell"),
    ("nmos_multifinger.cdl", ":11:", "M1 (sg13_lv_nmos): ng=2: Nicel lays out single-finger nmos only"),
    # found by the mutation test (test_14): each built a cell that failed kit LVS
    ("substrate_not_sub.cdl", ":9:", "Q3: terminal S of npn13G2 is the substrate; it must be sub!, not T"),
    ("nbsp.cdl", ":5:", "character '\\xa0' (U+00A0) outside a comment; netlist lines are plain ASCII"),
    ("ntap_well_shared.cdl", ":14:", "R10: MINUS node G1 is the ntap1's own n-well; it connects to nothing else"),
    ("signal_on_sub.cdl", ":12:", "R5: terminal MINUS on sub!; only the substrate terminal"),
    ("param_twice.cdl", ":10:", "'R3': parameter w given twice"),
])
def test_bad_netlist_is_one_clear_error(tmp_path, case, where, words):
    p = build(CASES / "bad" / case, tmp_path)
    assert p.returncode != 0
    errors = [l for l in p.stderr.splitlines() if "error" in l]
    assert len(errors) == 1, p.stderr
    assert f"{case}{where}" in errors[0] and words in errors[0], errors[0]
    assert not list(tmp_path.rglob("*.gds"))


def test_rule_missing_from_table_names_the_rule(tmp_path):
    table = yaml.safe_load((ROOT / "rules" / "sg13g2.yaml").read_text())
    del table["V2.c1"]
    rules = tmp_path / "rules.yaml"
    rules.write_text(yaml.safe_dump(table))
    out = tmp_path / "out"
    (out / "pair").mkdir(parents=True)
    (out / "pair" / "pair.gds").write_text("stale")  # an older build must not survive a failed one
    p = build(CASES / "pair.cdl", out, "--rules", str(rules))
    assert p.returncode != 0
    assert "rule V2.c1 is not in the rule table" in p.stderr
    assert not list(out.rglob("*.gds")) and not list(out.rglob("*.json"))  # a log may stay, no GDS or job


def test_same_devices_other_arrangement_builds(tmp_path):
    """The layout comes from the netlist: reordering its lines gives another, still valid, cell."""
    lines = (CASES / "pair.cdl").read_text().splitlines()
    body = [l for l in lines if l and l[0] in "QRM"]
    head = [l for l in lines if l not in body and not l.startswith(".ENDS")]
    shuffled = tmp_path / "pair.cdl"
    shuffled.write_text("\n".join(head + body[::-1] + [".ENDS", ""]))
    a, b = build(CASES / "pair.cdl", tmp_path / "a"), build(shuffled, tmp_path / "b")
    assert a.returncode == 0 and b.returncode == 0, a.stderr + b.stderr
    ra = json.loads((tmp_path / "a" / "pair" / "pair.gds.json").read_text())
    rb = json.loads((tmp_path / "b" / "pair" / "pair.gds.json").read_text())
    assert [d["name"] for d in ra["devices"]] != [d["name"] for d in rb["devices"]]


def test_mirror_pairs_are_symmetric_about_the_axis(tmp_path):
    assert build(CASES / "pair.cdl", tmp_path).returncode == 0
    rep = json.loads((tmp_path / "pair" / "pair.gds.json").read_text())
    pos = {d["name"]: d["trans"].split() for d in rep["devices"]}
    axis = rep["width"] / 2
    for a, b in (("Q1", "Q2"), ("R1", "R2")):
        (ra, pa), (rb, pb) = pos[a], pos[b]
        xa, ya = map(float, pa.split(","))
        xb, yb = map(float, pb.split(","))
        assert {ra, rb} == {"r0", "m90"} and ya == yb
        assert abs((xa + xb) / 2 - axis) < 0.0025, (a, b, xa, xb, axis)
