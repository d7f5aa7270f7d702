"""Schematic benches (bench/run_schematic.py): every check of the whole bench passes, per cell;
the bench simulates a cell from a given CDL file (--cdl), so damaged copies are caught:
- the latch with D and CK swapped on its devices fails the latch logic check, and the message
  names the wrong sample;
- the FCCS buffer with its feedback resistor RF1 opened: the two differential edges of the buffer
  bench are no longer symmetric (Y's falling edge loses its pull-down burst).

How "opened" is modelled: RF1 is removed and M1's gate keeps only its own gate leakage (the
kit's PSP model), which is what an open via/contact leaves. The gate then settles low (M1 off),
so the controlled current source of Y never conducts: Y falls through its resistor alone
(measured, bench/design probe, drive 1 typ 0.3 pF: fall 104 ps vs rise 28 ps; good cell 29.6 /
29.6 ps). The static current drops only ~13 % (1.79 -> 1.56 mA), inside the stated +-20 % band,
so the DC bench alone cannot catch it.
"""
import sys
from pathlib import Path

import pytest

from conftest import BUILD, ROOT

sys.path.insert(0, str(ROOT / "bench"))
import run_schematic as rs  # noqa: E402
from nicel import cells as lib  # noqa: E402

OUT = BUILD / "schematic"
BIAS = lib.bias()
SUBJECTS = list(rs.bufs() + rs.dlats()) + [BIAS]


@pytest.fixture(scope="module")
def whole_bench():
    """The whole bench (every corner, load, DC and fan-out test), run once (~25 s)."""
    return rs.run(build=OUT / "all")


@pytest.mark.parametrize("subject", SUBJECTS)
def test_bench_checks_pass(whole_bench, subject):
    res, fails, lines = whole_bench
    assert any(k[1] == subject for k in res if k[0] in ("buf", "dlat", "static")) or \
        subject == BIAS
    assert fails.get(subject, []) == [], "\n".join(fails[subject])


def test_bench_covers_every_check(whole_bench):
    """Every buffer/latch ran at every corner and load; buffers have a DC static run."""
    res, fails, lines = whole_bench
    for dut in rs.bufs() + rs.dlats():
        kind = "buf" if dut in rs.bufs() else "dlat"
        for corner in rs.CORNERS:
            for load in rs.LOADS:
                assert (kind, dut, corner, load) in res
            if dut in rs.bufs():
                assert ("static", dut, corner) in res
    for corner in rs.CORNERS:
        for n in rs.BIAS_FANOUT:
            assert ("bias", n, corner) in res
    assert "## EF vs FCCS output stage" in lines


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
