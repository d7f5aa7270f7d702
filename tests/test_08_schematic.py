"""Schematic benches (bench/run_schematic.py): every check of the whole bench passes, per cell;
the bench simulates a cell from a given CDL file (--cdl), so damaged copies are caught:
- the latch with D and CK swapped on its devices fails the latch logic check, and the message
  names the wrong sample;
- the FCCS buffer with its feedback resistor RF1 opened: the two differential edges of the buffer
  bench are no longer symmetric (Y's falling edge loses its pull-down burst);
- the slot-vector bench (every logic cell that is not a buffer or a latch: its facts' vectors
  against its Verilog model) on hand-made damaged copies in tests/cases/faults/: the flip-flop
  with master and slave clocked on one phase, the reset latch with its reset pair swapped, the
  mux with its select swapped with data input A0, the clock gate's enable latch transparent on
  the wrong phase. Each fails the logic check in the slots its damage must show in (found from
  the vectors), the undamaged cell passes the same check (the whole bench).

How "opened" is modelled: RF1 is removed and M1's gate keeps only its own gate leakage (the
kit's PSP model), which is what an open via/contact leaves. The gate then settles low (M1 off),
so the controlled current source of Y never conducts: Y falls through its resistor alone
(measured, bench/design probe, drive 1 typ 0.3 pF: fall 104 ps vs rise 28 ps; good cell 29.6 /
29.6 ps). The static current drops only ~13 % (1.79 -> 1.56 mA), inside the stated +-20 % band,
so the DC bench alone cannot catch it.
"""
import re
import sys
from pathlib import Path

import pytest

from conftest import BUILD, ROOT

sys.path.insert(0, str(ROOT / "bench"))
import run_schematic as rs  # noqa: E402
from nicel import cdl  # noqa: E402
from nicel import cells as lib  # noqa: E402
from nicel import targets  # noqa: E402

OUT = BUILD / "schematic"
FAULTS = ROOT / "tests" / "cases" / "faults"
BIAS = lib.bias()
SUBJECTS = list(rs.bench_cells()) + [BIAS]


@pytest.fixture(scope="module")
def whole_bench():
    """The whole bench (every corner, load, DC and fan-out test), run once (~25 s)."""
    return rs.run(build=OUT / "all")


@pytest.mark.parametrize("subject", SUBJECTS)
def test_bench_checks_pass(whole_bench, subject):
    res, fails, lines = whole_bench
    assert any(k[1] == subject for k in res if k[0] in ("buf", "dlat", "vec", "static")) or \
        subject == BIAS
    assert fails.get(subject, []) == [], "\n".join(fails[subject])


def test_bench_covers_every_check(whole_bench):
    """Every logic cell ran at every corner and load (buffers and latches on their benches,
    every other logic cell on the slot-vector bench, each from the operating point to the end,
    every slot sampled); buffers have a DC static run."""
    res, fails, lines = whole_bench
    for dut in lib.logic():
        kind = rs.kind(dut)
        assert dut in rs.bench_cells()
        for corner in rs.CORNERS:
            for load in rs.LOADS:
                r = res[(kind, dut, corner, load)]
                assert r["start"] == "op" and not r["aborted"], r["tag"]
                if kind == "vec":
                    assert len(r["samples"]) == len(r["model"]) == len(lib.facts(dut)["vectors"])
            if dut in rs.bufs():
                assert ("static", dut, corner) in res
    assert rs.vec_cells(), "no logic cell of another class than buffer and latch"
    for corner in rs.CORNERS:
        for n in rs.BIAS_FANOUT:
            assert ("bias", n, corner) in res
    assert "## EF vs FCCS output stage" in lines


def test_report_rows_read_by_targets(whole_bench, tmp_path):
    """Every logic cell has one row per corner in the main table, which the targets rows
    swing_schematic_* and vce_max_* read (reports/schematic.md, columns 'swing V' and 'max Vce
    V'), with a number in each of those and in the delay columns."""
    res, fails, lines = whole_bench
    (tmp_path / "schematic.md").write_text("\n".join(lines) + "\n")
    for dut in rs.bench_cells():
        for corner in rs.CORNERS:
            for column in ("swing V", "max Vce V", "delay 10 fF ps", "delay 0.3 pF ps"):
                got = targets.table_column(tmp_path, "schematic.md", column,
                                           where={"cell": re.escape(dut), "corner": corner},
                                           section="schematic-level results")
                assert len(got) == 1, (dut, corner, column, got)


def write_damaged(src: Path, dst: Path, edit) -> Path:
    lines, removed = [], set()
    for line in src.read_text().splitlines():
        tok = line.split()
        if tok and tok[0][0] in "QRM":
            new = edit(tok)
            if new is None:
                removed.add(tok[0])
                continue
            line = " ".join(new)
        lines.append(line)
    # a removed device leaves the matched pairs it was in (the netlist would name a ghost)
    lines = [l for l in lines if not (l.startswith("* match") and removed & set(l.split()))]
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines) + "\n")
    return dst


def test_fault_latch_d_ck_swapped(tmp_path):
    cell = lib.where(cls="latch", output_stage="ef")[0]        # the first EF latch
    st = lib.facts(cell)["state"]
    swap = {st["data_in"]: st["enable"], st["enable"]: st["data_in"]}
    bad = write_damaged(lib.cdl(cell), tmp_path / f"{cell}.cdl",
                        lambda tok: [swap.get(t, t) for t in tok])
    assert bad.read_text() != lib.cdl(cell).read_text()
    res, fails, _ = rs.run([cell], [bad], corners=["typ"], bias=False, build=OUT / "fault_dlat")
    # the samples are measured: each run reached its end (the transient from the operating point
    # of this damaged latch aborts at its first step; bench/run_schematic.py then starts it from
    # a zero state, and says so in a failed check of its own)
    assert all(not r["aborted"] and r["t_end"] >= r["tstop"] * (1 - 1e-6) for r in res.values())
    logic = [m for m in fails.get(cell, []) if "latch logic check failed" in m]
    print("\n".join(logic))
    assert logic, f"D/CK swap not caught: {fails.get(cell)}"
    assert all("sample " in m and "expected Q=" in m and "Q-QN = " in m for m in logic)


def test_fault_fccs_feedback_resistor_open(tmp_path):
    cell = lib.where(cls="buffer", output_stage="fccs")[0]     # the first FCCS buffer
    src = lib.cdl(cell)
    assert any(l.split()[:1] == ["RF1"] for l in src.read_text().splitlines())
    bad = write_damaged(src, tmp_path / f"{cell}.cdl",
                        lambda tok: None if tok[0] == "RF1" else tok)
    assert "RF1" not in [l.split()[0] for l in bad.read_text().splitlines() if l.strip()]
    _, fails, _ = rs.run([cell], [bad], corners=["typ"], bias=False, build=OUT / "fault_rf_bench")
    sym = [m for m in fails.get(cell, []) if "edges not symmetric" in m]
    print("\n".join(sym))
    assert sym, fails.get(cell)


# ---------------------------------------------------------------- slot-vector bench faults
# Each hand-made fault in tests/cases/faults/<cell>.cdl is the library CDL of the EF drive-1 cell
# of its class with the base nets of the named devices changed (old -> new) and nothing else;
# `shows` picks, from the cell's own vectors, the slots (previous row, row) in which the damage
# must read wrong against the Verilog model.
FAULT_CASES = {
    # (a) master on the slave's phase: both transparent while CK is high, a latch: D changing
    # while CK stays high reaches Q (the flip-flop holds)
    "flip-flop": dict(edits={"Q5": ("CKN", "CK"), "Q6": ("CK", "CKN")},
                      shows=lambda a, b: a["CK"] == b["CK"] == 1 and a["D"] != b["D"]),
    # (b) reset pair inputs swapped: the reset acts while R is low, so a transparent D = 1 with
    # R = 0 reads 0
    "latch with reset": dict(edits={"Q8": ("RN", "R"), "Q9": ("R", "RN")},
                             shows=lambda a, b: b["R"] == 0 and b["CK"] == 1 and b["D"] == 1),
    # (c) select and A0 swapped: with S = 0 and A0 = 1, A0 selects A1 = 0 (the mux passes A0 = 1)
    "mux": dict(edits={"Q1": ("A0", "S"), "Q2": ("A0N", "SN"), "Q5": ("SN", "A0N"), "Q6": ("S", "A0")},
                shows=lambda a, b: b["S"] == 0 and b["A0"] == 1 and b["A1"] == 0),
    # (d) enable latch transparent while CK is high: EN changing while CK stays high reaches Y
    "clock gate": dict(edits={"Q5": ("CKN", "CK"), "Q6": ("CK", "CKN")},
                       shows=lambda a, b: a["CK"] == b["CK"] == 1 and a["EN"] != b["EN"]),
}


def fault_cell(cls):
    """The EF drive-1 cell of a class (the one each fault damages)."""
    got = lib.where(cls=cls, output_stage="ef", drive=1)
    assert len(got) == 1, (cls, got)
    return got[0]


@pytest.fixture(scope="module")
def fault_runs():
    """Every hand-made fault on the slot-vector bench in one run: typ, 10 fF only."""
    cells = [fault_cell(c) for c in FAULT_CASES]
    files = [FAULTS / f"{c}.cdl" for c in cells]
    res, fails, _ = rs.run(cells, files, corners=["typ"], bias=False, build=OUT / "faults",
                           loads=["10f"])
    return res, fails


@pytest.mark.parametrize("cls", list(FAULT_CASES))
def test_fault_file_is_the_stated_damage(cls):
    """The hand-made copy is the library CDL with exactly the stated base nets changed."""
    cell, case = fault_cell(cls), FAULT_CASES[cls]
    good, bad = cdl.parse(lib.cdl(cell)), cdl.parse(FAULTS / f"{cell}.cdl")
    assert bad.name == good.name and bad.ports == good.ports
    gd, bd = {d.name: d for d in good.devices}, {d.name: d for d in bad.devices}
    assert list(gd) == list(bd)
    for name, d in gd.items():
        b = bd[name]
        assert (b.type, b.params) == (d.type, d.params), name
        want = dict(d.nets)
        if name in case["edits"]:
            old, new = case["edits"][name]
            assert d.nets["B"] == old, f"{cell} {name}: base is {d.nets['B']}, not {old}: remake the fault"
            want["B"] = new
        assert dict(b.nets) == want, f"{name}: {dict(b.nets)} != {want}"


@pytest.mark.parametrize("cls", list(FAULT_CASES))
def test_fault_caught_by_logic_check(cls, fault_runs, whole_bench):
    cell, case = fault_cell(cls), FAULT_CASES[cls]
    vec = lib.facts(cell)["vectors"]
    must = [k + 1 for k in range(1, len(vec)) if case["shows"](vec[k - 1], vec[k])]
    assert must, f"{cell}: no slot of its vectors exercises the damage"
    # the undamaged cell passes the same check (typ, 10 fF, from the whole bench)
    good = whole_bench[0][("vec", cell, "typ", "10f")]
    assert good["start"] == "op" and not good["aborted"]
    assert rs.vec_logic_failures(good, cell) == []
    # the damaged one: a whole run (from the operating point or, where that aborts, from a zero
    # state), and the logic check names the slots the damage must show in
    res, fails = fault_runs
    r = res[("vec", cell, "typ", "10f")]
    assert not r["aborted"] and len(r["samples"]) == len(vec), r["tag"]
    logic = [m for m in fails.get(cell, []) if m.startswith("logic check failed (vs Verilog model)")]
    print("\n".join(logic))
    y = rs.pin_pair(cell, "E")
    named = {int(m.group(1)) for m in (re.search(rf"slot (\d+) \(.*?\): {y[0]}-{y[1]} = [-+]\d", x)
                                       for x in logic) if m}
    assert set(must) <= named, f"{cell}: slots {must} not all caught: {fails.get(cell)}"
    assert rs.vec_logic_failures(r, cell) == [m.split(": ", 1)[1] for m in logic]
