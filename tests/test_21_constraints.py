"""Block constraints, Liberty limits and STA's corner pairs against the specification
(nicel/constraints.py, `python3 -m nicel constraints`).

The real files match docs/spec.yaml: block/nicel_block.sdc (spec §12.1-12.3), every
lib/nicel_*.lib (spec §6 max_capacitance, max_fanout, max_transition) and the corners STA
reports it used in build/test/block/sta.txt (tests/test_11_block.py's run) (spec §4.1). Damaged copies, written here to tmp_path
from the real files, each one step past a stated value (both sides where a value has two):
each fails with exactly one mismatch, naming the damaged item and its spec section. A copy of
the specification with another value makes the real SDC fail: the checker reads the
specification, not numbers of its own.
"""
import re
import shutil
from pathlib import Path

import pytest
import yaml

from conftest import BUILD, ROOT
from nicel import constraints as con
from nicel import spec

SDC = ROOT / "block" / "nicel_block.sdc"
LIB = ROOT / "lib"
REPORT = BUILD / "block" / "sta.txt"      # written by tests/test_11_block.py
SPEC = ROOT / "docs" / "spec.yaml"


def v(key):
    return spec.value(key)


def g(x) -> str:
    return f"{float(x):g}"


# ---------------------------------------------------------------- the real files
def test_real_sdc_matches_spec():
    assert con.check_sdc(SDC) == []


def test_real_liberty_limits_match_spec():
    """Every output pin of every lib/nicel_*.lib: max_capacitance and max_fanout of its level,
    default_max_transition; each corner's Liberty present."""
    libs = sorted(LIB.glob("nicel_*.lib"))
    assert {p.name for p in libs} >= {r["liberty"] for r in spec.table("corners")}
    assert all(con.check_liberty_file(p)[1] > 0 for p in libs)
    bad = con.check_liberty(LIB)
    assert bad == [], f"{len(bad)} mismatches, first: {bad[:5]}"


def test_real_sta_report_has_the_spec_corner_pairs():
    """build/test/block/sta.txt (tests/test_11_block.py: block/run.py -> block/sta.tcl): every corner of spec §4.1 timed with
    its own Liberty and RC, none else; the uncertainty and derates OpenSTA held as stated."""
    assert REPORT.exists(), f"no {REPORT}: run tests/test_11_block.py first (make block-test)"
    assert con.check_sta_report(REPORT) == []
    assert con.check_sta_applied(REPORT) == []


def test_corners_tcl_holds_the_spec_pairs(tmp_path):
    """What block/sta.tcl sources: corner -> Liberty -> RC layer of spec §4.1, in order."""
    p = con.write_corners_tcl(tmp_path / "corners.tcl")
    body = re.search(r"^set corner_pairs \{(.*)\}$", p.read_text(), re.M).group(1)
    got = re.findall(r"(\S+) \{(\S+) (\S+)\}", body)
    want = [(c, r["liberty"], re.fullmatch(r"kit tech LEF (\w+) RC", r["rc"]).group(1))
            for c, r in spec.corners().items()]
    assert got == want
    sta = (ROOT / "block" / "sta.tcl").read_text()
    assert "source $pairs_file" in sta and "glob" not in sta


# ---------------------------------------------------------------- damaged copies
def sub_one(text: str, pattern: str, new: str) -> str:
    """text with the one match of pattern's group 'v' replaced by new (exactly one match)."""
    hits = list(re.finditer(pattern, text, re.M))
    assert len(hits) == 1, f"the real file holds {len(hits)} matches (not 1) of the text to damage: {pattern}"
    m = hits[0]
    return text[:m.start("v")] + new + text[m.end("v"):]


def drop_line(text: str, pattern: str) -> str:
    return sub_one(text, rf"(?P<v>^{pattern}.*\n)", "")


def pin_attr(cell: str, pin: str, attr: str) -> str:
    """Pattern of one attribute of one pin of one cell (the first such pin after the cell)."""
    return (rf"^  cell \({cell}\) \{{\n(?:(?!^  cell \().*\n)*?    pin \({pin}\) \{{\n"
            rf"(?:(?!^    \}}).*\n)*?      {attr} : (?P<v>[^;]+);")


def sdc(pattern, new):
    return ("sdc", lambda t: sub_one(t, pattern, new))


def lib_change(pattern, new):
    return ("lib", lambda t: sub_one(t, pattern, new))


ENF_MIN = r"^set_input_delay -min (?P<v>\S+) -clock"
ENF_MAX = r"^set_input_delay -max (?P<v>\S+) -clock"
ASYNC = r"^set_input_delay (?P<v>\S+) -clock ck \[get_ports \{CKN"
LATE_CELL = r"^set_timing_derate -late -cell_delay (?P<v>\S+)"
EARLY_NET = r"^set_timing_derate -early -net_delay (?P<v>\S+)"
UNC = r"^set_clock_uncertainty -{} (?P<v>\S+)"
E_PIN, C_PIN = ("nicel__buf_ef_1", "Y"), ("nicel__buf_ef_1", "YC")


def corners_row(c):
    return spec.corners()[c]


# id -> (kind, damage, words the one mismatch names, spec key it cites)
DAMAGES = {
    "period_up": (*sdc(r"^create_clock .*-period (?P<v>\S+)", g(v("clock_period.typ") + 1)),
                  ["create_clock ck", "-period"], "clock_period"),
    "period_down": (*sdc(r"^create_clock .*-period (?P<v>\S+)", g(v("clock_period.typ") - 1)),
                    ["create_clock ck", "-period"], "clock_period"),
    "clock_transition": (*sdc(r"^set_clock_transition (?P<v>\S+)", g(v("clock_transition") + 1)),
                         ["set_clock_transition"], "clock_transition"),
    "late_cell_derate_down": (*sdc(LATE_CELL, g(v("derate_cell.late") - 0.01)),
                              ["-late -cell_delay"], "derate_cell"),
    "late_cell_derate_up": (*sdc(LATE_CELL, g(v("derate_cell.late") + 0.01)),
                            ["-late -cell_delay"], "derate_cell"),
    "early_net_derate_down": (*sdc(EARLY_NET, g(v("derate_net.early") - 0.01)),
                              ["-early -net_delay"], "derate_net"),
    "early_net_derate_up": (*sdc(EARLY_NET, g(v("derate_net.early") + 0.01)),
                            ["-early -net_delay"], "derate_net"),
    "early_net_derate_missing": ("sdc", lambda t: drop_line(t, r"set_timing_derate -early -net_delay"),
                                 ["no set_timing_derate -early -net_delay"], "derate_net"),
    "setup_uncertainty_up": (*sdc(UNC.format("setup"), g(v("clock_uncertainty.setup") + 1)),
                             ["set_clock_uncertainty -setup"], "clock_uncertainty"),
    "setup_uncertainty_down": (*sdc(UNC.format("setup"), g(v("clock_uncertainty.setup") - 1)),
                               ["set_clock_uncertainty -setup"], "clock_uncertainty"),
    "hold_uncertainty_up": (*sdc(UNC.format("hold"), g(v("clock_uncertainty.hold") + 1)),
                            ["set_clock_uncertainty -hold"], "clock_uncertainty"),
    "hold_uncertainty_down": (*sdc(UNC.format("hold"), g(v("clock_uncertainty.hold") - 1)),
                              ["set_clock_uncertainty -hold"], "clock_uncertainty"),
    "hold_uncertainty_missing": ("sdc", lambda t: drop_line(t, r"set_clock_uncertainty -hold"),
                                 ["no set_clock_uncertainty -hold"], "clock_uncertainty"),
    "enf_min_delay_up": (*sdc(ENF_MIN, g(v("input_delay_enf.min") + 1)),
                         ["set_input_delay -min", "ENF0"], "input_delay_enf"),
    "enf_max_delay_down": (*sdc(ENF_MAX, g(v("input_delay_enf.max") - 1)),
                           ["set_input_delay -max", "ENF0"], "input_delay_enf"),
    "async_delay_up": (*sdc(ASYNC, g(v("input_delay_async") + 1)),
                       ["set_input_delay", "ENM01"], "input_delay_async"),
    "ck4_divide_by": (*sdc(r"^create_generated_clock -name ck4 .*-divide_by (?P<v>\S+)",
                           g(next(r for r in spec.table("generated_clocks") if r["clock"] == "ck4")["divide_by"] * 2)),
                      ["ck4 -divide_by"], "generated_clocks"),
    "input_transition": (*sdc(r"^set_input_transition (?P<v>\S+)", g(v("input_transition") + 1)),
                         ["set_input_transition"], "input_transition"),
    "output_load": (*sdc(r"^set_load (?P<v>\S+)", g(v("output_load") - 1)), ["set_load"], "output_load"),
    "e_pin_max_capacitance_up": (*lib_change(pin_attr(*E_PIN, "max_capacitance"), g(v("max_capacitance.E") + 1)),
                                 ["nicel__buf_ef_1/Y max_capacitance"], "max_capacitance"),
    "e_pin_max_capacitance_down": (*lib_change(pin_attr(*E_PIN, "max_capacitance"), g(v("max_capacitance.E") - 1)),
                                   ["nicel__buf_ef_1/Y max_capacitance"], "max_capacitance"),
    "c_pin_max_capacitance_up": (*lib_change(pin_attr(*C_PIN, "max_capacitance"), g(v("max_capacitance.C") + 1)),
                                 ["nicel__buf_ef_1/YC max_capacitance"], "max_capacitance"),
    "e_pin_max_fanout_up": (*lib_change(pin_attr(*E_PIN, "max_fanout"), str(v("max_fanout.E") + 1)),
                            ["nicel__buf_ef_1/Y max_fanout"], "max_fanout"),
    "c_pin_max_fanout_down": (*lib_change(pin_attr(*C_PIN, "max_fanout"), str(v("max_fanout.C") - 1)),
                              ["nicel__buf_ef_1/YC max_fanout"], "max_fanout"),
    "default_max_transition_up": (*lib_change(r"^  default_max_transition : (?P<v>[^;]+);", g(v("max_transition") + 1)),
                                  ["default_max_transition"], "max_transition"),
    "default_max_transition_down": (*lib_change(r"^  default_max_transition : (?P<v>[^;]+);", g(v("max_transition") - 1)),
                                    ["default_max_transition"], "max_transition"),
    "typ_paired_with_slow_liberty": ("report", lambda t: sub_one(
        t, rf"^corner typ liberty (?P<v>{re.escape(corners_row('typ')['liberty'])}) rc",
        corners_row("slow")["liberty"]), ["corner typ liberty"], "corners"),
    "fast_corner_missing": ("report", lambda t: drop_line(t, r"corner fast liberty "),
                            ["corner fast"], "corners"),
    "applied_late_cell_derate": ("applied", lambda t: sub_one(
        t, r"^  set_timing_derate -cell_delay -late (?P<v>\S+)$", f"{v('derate_cell.late') - 0.01:.4f}"),
        ["set_timing_derate -cell_delay -late"], "derate_cell"),
    "applied_hold_uncertainty_missing": ("applied", lambda t: re.sub(
        r"^  set_clock_uncertainty -hold .*\n", "", t, flags=re.M), ["clock_uncertainty.hold"], "clock_uncertainty"),
    "typ_rc_layer_changed": ("report", lambda t: sub_one(t, r"^corner typ liberty \S+ rc (?P<v>\S+)$", "Metal4"),
                             ["corner typ rc Metal4"], "corners"),
}


def damaged_run(kind, damage, tmp_path) -> list[str]:
    """The checker of kind on a copy of the real file(s) with one damage."""
    if kind == "sdc":
        bad = tmp_path / "nicel_block.sdc"
        bad.write_text(damage(SDC.read_text()))
        return con.check_sdc(bad)
    if kind == "lib":
        d = tmp_path / "lib"
        d.mkdir()
        for p in LIB.glob("nicel_*.lib"):
            shutil.copy(p, d / p.name)
        typ = d / corners_row("typ")["liberty"]
        typ.write_text(damage(typ.read_text()))
        return con.check_liberty(d)
    bad = tmp_path / "sta.txt"
    bad.write_text(damage(REPORT.read_text()))
    return (con.check_sta_applied if kind == "applied" else con.check_sta_report)(bad)


@pytest.mark.parametrize("name", list(DAMAGES))
def test_damaged_copies_each_fail_alone(name, tmp_path):
    kind, damage, words, key = DAMAGES[name]
    bad = damaged_run(kind, damage, tmp_path)
    assert len(bad) == 1, bad[:6]
    for w in words + [spec.cite(key), key]:
        assert w in bad[0], (w, bad[0])


def test_command_names_the_mismatch_and_exits_1(tmp_path, capsys):
    bad = tmp_path / "nicel_block.sdc"
    bad.write_text(DAMAGES["period_up"][1](SDC.read_text()))
    assert con.main(["--sdc", str(bad)]) == 1
    out = capsys.readouterr().out
    line = next(n for n, l in enumerate(SDC.read_text().splitlines(), 1) if l.startswith("create_clock"))
    assert f"{bad}:{line}: create_clock ck -period" in out and spec.cite("clock_period") in out


# ---------------------------------------------------------------- against the spec, not literals
def spec_copy(tmp_path, name, change) -> Path:
    """A copy of docs/spec.yaml, its entries ({key: entry}) changed by change, in tmp_path/name."""
    doc = yaml.safe_load(SPEC.read_text())
    change({k: e for s in _sections(doc["sections"]) for k, e in (s.get("values") or {}).items()})
    p = tmp_path / name
    p.write_text(yaml.safe_dump(doc, sort_keys=False, allow_unicode=True))
    return p


def _sections(secs):
    for s in secs or []:
        yield s
        yield from _sections(s.get("sections"))


def test_checker_reads_the_spec_values(tmp_path):
    """The real SDC against a specification with another period at one corner fails, naming
    clock_period and that corner; the unchanged copy passes (the copy is read, not docs/)."""
    assert con.check_sdc(SDC, spec_path=spec_copy(tmp_path, "same.yaml", lambda e: None)) == []
    period = spec_copy(tmp_path, "period.yaml", lambda e: e["clock_period"]["value"].update(
        typ=e["clock_period"]["value"]["typ"] + 1))
    bad = con.check_sdc(SDC, spec_path=period)
    assert len(bad) == 1 and "clock_period" in bad[0] and "typ" in bad[0] and "slow" not in bad[0], bad
    derate = spec_copy(tmp_path, "derate.yaml", lambda e: e["derate_net"]["value"].update(late=1.2))
    bad = con.check_sdc(SDC, spec_path=derate)
    assert len(bad) == 1 and "-late -net_delay" in bad[0] and "derate_net.late 1.2" in bad[0], bad


def test_checker_reads_the_spec_corners(tmp_path):
    """The real STA report against a specification that pairs typ with another Liberty fails,
    naming corner typ's Liberty."""
    assert REPORT.exists(), f"no {REPORT}: run tests/test_11_block.py first (make block-test)"
    other = spec_copy(tmp_path, "corners.yaml", 
                      lambda e: next(r for r in e["corners"]["value"] if r["corner"] == "typ").update(
                          liberty="nicel_other.lib"))
    bad = con.check_sta_report(REPORT, spec_path=other)
    assert len(bad) == 1 and "corner typ liberty" in bad[0] and "nicel_other.lib" in bad[0], bad
