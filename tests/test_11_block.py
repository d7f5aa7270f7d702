"""Block flow (issue 6): the nicel_block routes clean, its merged GDS passes the kit DRC and
LVS against the OpenROAD netlist, STA meets timing with the committed Liberty, and a DEF with
one routed wire removed fails LVS. One run of block/run.py --damage (~1 min on 8 cores)."""
import pathlib
import subprocess
import sys

import pytest

from conftest import BUILD, ROOT

OUT = BUILD / "block"


@pytest.fixture(scope="module")
def block():
    p = subprocess.run([sys.executable, str(ROOT / "block" / "run.py"), "--out", str(OUT), "--damage"],
                       capture_output=True, text=True, timeout=480)
    print(p.stdout[-3000:], p.stderr[-3000:])
    summary = OUT / "summary.txt"
    data = dict(l.split("=", 1) for l in summary.read_text().splitlines() if "=" in l)
    data["_rc"] = p.returncode
    data["_log"] = p.stdout + p.stderr
    return data


def test_flow_ran(block):
    assert block["_rc"] == 0, block["_log"][-2000:]
    assert int(block["logic_cells"]) == 8


def test_router_violations_zero(block):
    assert block["route_violations"] == "0"


def test_rail_em_within_limit(block):
    assert block["em"].startswith("ok"), block["em"]


def test_drc_clean(block):
    assert block["drc_errors"] == "0", block.get("drc_rules")


def test_lvs_match(block):
    assert block["lvs"] == "match", block.get("lvs_summary")


def test_removed_wire_fails_lvs(block):
    assert block["damaged_net"] and block["damaged_merge_rc"] == "0"
    assert block["lvs_damaged"] == "MISMATCH"


def test_sta_met(block):
    # The Liberty is committed: without it STA cannot run, and that is a failure, not a skip.
    assert list(ROOT.glob("lib/nicel_typ_*.lib")), "no lib/nicel_typ_*.lib: STA cannot run"
    assert block["sta"] == "met", block.get("sta")


def test_level_check_passes_on_the_routed_netlist(block):
    """The CDL OpenROAD wrote for the routed block (the netlist LVS compares against)."""
    from nicel import levels
    b = levels.read(OUT / "nicel_block.cdl")
    assert levels.check(b) == [] and len(b.nets) > 10, (b.name, len(b.nets))
