"""Block flow (spec §12): the clocking block nicel_block (block/nicel_block.v: input buffer,
divide-by-2/4/8 flip-flops, clock muxes, clock gates, enable latches, lane buffers; >= 40 logic
cells, every cell of the library) routes clean, its merged GDS passes the kit DRC and LVS
against the OpenROAD netlist and the bias-continuity check, the rails and straps are within
their EM limits, STA meets timing at the stated clock with the committed Liberty. One run of
block/run.py. Two damaged copies, made here from that run's output (the flow has no switch that
damages its own output), are each caught: the DEF with one routed wire removed, merged again
(LVS), and the merged GDS with one instance's bias line cut (the bias-continuity check, naming
the instance)."""
import re
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from block import run as block_run
from conftest import BUILD, JOBS, ROOT
from nicel import cells as lib
from nicel import runs
from verify._common import klayout
from verify.lvs import run_lvs

OUT = BUILD / "block"
TOP = block_run.TOP


@pytest.fixture(scope="module")
def block(built_cells):
    """The block from the cells every other stage checks (conftest's session build)."""
    cells = {p.parent.parent for p in built_cells.values()}
    assert len(cells) == 1, cells
    cells_dir = cells.pop()
    p = runs.run([sys.executable, str(ROOT / "block" / "run.py"), "--out", str(OUT),
                  "--cells", str(cells_dir)], capture_output=True, text=True, guard=3600)   # a hang guard
    print(p.stdout[-3000:], p.stderr[-3000:])
    summary = OUT / "summary.txt"
    data = dict(l.split("=", 1) for l in summary.read_text().splitlines() if "=" in l)
    data["_rc"] = p.returncode
    data["_log"] = p.stdout + p.stderr
    data["_cells"] = cells_dir
    return data


def remove_routed_wire(src: Path, dst: Path) -> str:
    """Copy of a routed DEF with the wiring of one signal net removed (its ROUTED part; the
    net and its pins stay); returns the net: ck0, the input clock after the first buffer, or
    else the first routed net of the NETS section."""
    text = src.read_text()
    body = re.search(r"^NETS \d+ ;\n(.*?)^END NETS", text, re.S | re.M).group(1)
    routed = [n for n, b in re.findall(r"^\s*- (\S+)(.*?);\s*$", body, re.S | re.M) if "ROUTED" in b]
    victim = "ck0" if "ck0" in routed else routed[0]
    start = re.search(rf"^\s*- {re.escape(victim)} ", body, re.M).start()
    net = body[start:body.index(";\n", start) + 2]
    dst.write_text(text.replace(net, net[:net.index("+ ROUTED")].rstrip() + " ;\n", 1))
    return victim


def instance_used_once(netlist: Path = block_run.NETLIST) -> tuple[str, str]:
    """(instance, cell): the first instance (by name) of a logic cell the block places once,
    so a cut in that cell's layout damages one placed instance only."""
    inst = block_run.block_instances(netlist)
    count = Counter(inst.values())
    name = sorted(n for n, c in inst.items() if count[c] == 1)[0]
    return name, inst[name]


@pytest.fixture(scope="module")
def damaged(block):
    """Both damaged copies of the routed block, checked side by side (LVS on one core, the
    cut and the bias check on the other)."""
    out = OUT / "damaged"
    out.mkdir(parents=True, exist_ok=True)

    def wire():
        bad_def = out / f"{TOP}_wire_removed.def"
        net = remove_routed_wire(OUT / f"{TOP}.def", bad_def)
        gds = out / "wire_removed" / f"{TOP}.gds"
        gds.parent.mkdir(exist_ok=True)
        rc, _ = block_run.merge(bad_def, gds, block["_cells"], out / "wire_removed.merge.log")
        assert rc == 0, (out / "wire_removed.merge.log").read_text()[-2000:]
        return net, run_lvs(gds, OUT / f"{TOP}_lvs.cdl", out / "lvs_wire_removed", topcell=TOP)

    def bias():
        inst, cell = instance_used_once()
        gds = out / "bias_cut" / f"{TOP}.gds"
        gds.parent.mkdir(exist_ok=True)
        r = klayout("tests/cases/damage_bias_gap.rb", **{"in": OUT / f"{TOP}.gds", "out": gds, "cell": cell,
                                                          "top": TOP, "x": 0.30, "gap": 0.30})
        assert r.returncode == 0, r.stdout + r.stderr
        return inst, block_run.bias_check(gds, OUT / f"{TOP}_bias.json", out / "bias_continuity.log")

    with ThreadPoolExecutor(min(2, JOBS)) as ex:
        w, b = ex.submit(wire), ex.submit(bias)
        return {"wire": w.result(), "bias": b.result()}


def test_flow_ran(block):
    assert block["_rc"] == 0, block["_log"][-2000:]
    assert block["levels"] == "ok"


def test_forty_logic_cells_every_library_cell(block):
    """>= 40 logic cells placed; every logic cell of the library among them; the bias, tap and
    filler cells placed by the flow."""
    assert int(block["logic_cells"]) >= 40, block["logic_cells"]
    assert block["unused_logic_cells"] == "none"
    assert int(block["logic_masters"]) == len(lib.logic())
    assert int(block["rows"]) >= 2
    for cls in ("bias", "tap", "fill"):
        assert int(block[f"placed_{cls}"]) > 0, cls


def test_bias_rule(block):
    """One bias cell per spec §12.4 bias_ma_per_cell of tail current (8 drive-2 cells)."""
    assert int(block["bias_needed"]) >= 1
    assert int(block["bias_cells"]) >= int(block["bias_needed"]), (block["bias_cells"], block["tail_mA"])


def test_router_violations_zero(block):
    assert block["route_violations"] == "0"


def test_rail_em_within_limit(block):
    assert block["em"].startswith("ok"), block["em"]


def test_drc_clean(block):
    assert block["drc_errors"] == "0", block.get("drc_rules")


def test_lvs_match(block):
    assert block["lvs"] == "match", block.get("lvs_summary")


def test_bias_line_continuous(block):
    assert block["bias"] == "ok", block["bias"]


def test_removed_wire_fails_lvs(damaged):
    """The routed wiring of one net (ck0) removed from the DEF, merged as the flow merges: the
    same LVS that matched the block fails it."""
    net, r = damaged["wire"]
    print(f"LVS with {net}'s wiring removed: {r.summary}")
    assert not r.match, f"LVS matched the block with {net}'s wiring removed"


def test_cut_bias_line_is_caught_naming_the_instance(damaged):
    """A 0.3 um gap cut in the VBIAS Metal2 line of one placed instance (cell x 0.30..0.60, left
    of every device: devices keep 0.75 um from the cell edge), so its current sources and
    everything right of it in its row lose the row's line: the bias-continuity check fails,
    naming the instance."""
    inst, (rc, lines) = damaged["bias"]
    brk = [l for l in lines if l.startswith("BREAK")]
    print("\n".join(lines))
    assert rc != 0 and brk, lines
    assert any(f"inside {inst}/" in l for l in brk), brk


def test_sta_met(block):
    # The Liberty is committed: without it (or without a cell of the block in it) STA cannot
    # run, and that is a failure, not a skip.
    assert list(ROOT.glob("lib/nicel_typ_*.lib")), "no lib/nicel_typ_*.lib: STA cannot run"
    assert block["sta"] == "met", block.get("sta")
    for c in ("typ", "slow", "fast"):
        assert float(block[f"sta_{c}_setup"]) >= 0 and float(block[f"sta_{c}_hold"]) >= 0, c


def test_level_check_passes_on_the_routed_netlist(block, monkeypatch):
    """The CDL OpenROAD wrote for the routed block (the netlist LVS compares against). Its
    22000 pins (7000 fillers) ask the facts of a few cells over and over: the lookup is
    memoised for this test (nicel.cells looks for the cell's folder on every call)."""
    import functools
    from nicel import levels
    monkeypatch.setattr(levels, "_pins_of", functools.lru_cache(maxsize=None)(levels._pins_of))
    b = levels.read(OUT / "nicel_block.cdl")
    assert levels.check(b) == [] and len(b.nets) > 100, (b.name, len(b.nets))
