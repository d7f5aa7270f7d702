"""Level check (nicel/levels.py): every net of a block joins pins of one level, every input
is driven, no driver has more loads than its max_fanout. The block's Verilog passes (its
routed CDL: test_11); damaged copies and the project's own cases are caught."""
import re
import subprocess
import sys

from conftest import ROOT
from nicel import levels

BLOCK_V = ROOT / "block" / "nicel_block.v"
CASES = ROOT / "tests" / "cases" / "levels"


def test_block_verilog_passes():
    b = levels.read(BLOCK_V)
    assert levels.check(b) == []
    assert sum(len(p) for p in b.nets.values()) > 40


def test_latch_d_moved_to_an_e_level_output_is_caught(tmp_path):
    """u_lat1's D/DN taken from lat0's E-level outputs (s0/s0n) instead of its C-level QC/QCN."""
    text = BLOCK_V.read_text()
    bad_text = re.sub(r"(u_lat1 \(\.D\()m0\), \.DN\(m0n\)", r"\1s0), .DN(s0n)", text)
    assert bad_text != text
    bad = tmp_path / "nicel_block.v"
    bad.write_text(bad_text)
    problems = levels.check(levels.read(bad))
    assert "net s0: joins pins of 2 levels: C-level u_lat1/D; E-level u_lat0/Q, u_ob0/A" in problems, problems
    # s0 and s0n; m0/m0n now carry lat0's QC/QCN alone: outputs with no load are allowed
    assert len(problems) == 2, problems


def test_undriven_open_fanout_and_two_drivers_are_caught():
    problems = levels.check(levels.read(CASES / "fanout_and_drivers.v"))
    want = [r"fanout_and_drivers\.v:11: input u_b6/AN \(E-level\) is left open: undriven",
            r"net ck0: 5 loads on u_root/Y \(nicel__buf_ef_1, max_fanout 4\)",
            r"net n2: 2 drivers: u_b1/Y, u_b2/Y",
            r"net n9: undriven: inputs u_l0/D and no cell output or block input"]
    for w in want:
        assert any(re.search(w, p) for p in problems), (w, problems)
    assert len(problems) == 7, problems


def test_cdl_as_openroad_writes_it():
    problems = levels.check(levels.read(CASES / "write_cdl_style.cdl"))
    assert problems == ["net s0: joins pins of 2 levels: C-level u_lat1/D; E-level u_lat0/Q"], problems


def test_unknown_cell_and_pin_name_file_and_line():
    problems = levels.check(levels.read(CASES / "unknown.v"))
    assert any(re.search(r"unknown\.v:5: instance u0: nicel__nope_1 is not a library cell", p) for p in problems), problems
    assert any(re.search(r"unknown\.v:6: instance u1: nicel__buf_ef_1 has no pin Z", p) for p in problems), problems


def test_command_line_exit_status():
    ok = subprocess.run([sys.executable, "-m", "nicel", "levels", str(BLOCK_V)], capture_output=True, text=True, cwd=ROOT)
    bad = subprocess.run([sys.executable, "-m", "nicel", "levels", str(CASES / "fanout_and_drivers.v")],
                         capture_output=True, text=True, cwd=ROOT)
    assert ok.returncode == 0 and "0 problem(s)" in ok.stdout, ok.stdout + ok.stderr
    assert bad.returncode == 1 and "7 problem(s)" in bad.stdout, bad.stdout + bad.stderr
