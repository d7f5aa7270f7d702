"""Schematic benches (bench/run_schematic.py): every check of the whole bench passes, per cell;
the bench simulates a cell from a given CDL file (--cdl), so damaged copies are caught:
- the latch with D and CK swapped on its devices fails the latch logic check, and the message
  names the wrong sample;
- the FCCS buffer with its feedback resistor RF1 opened: the two differential edges of the buffer
  bench are no longer symmetric (Y's falling edge loses its pull-down burst);
- the slot-vector bench (every logic cell that is not a buffer or a latch: its facts' vectors
  against its Verilog model) on damaged copies written at test time from the library CDL by the
  edits stated in FAULT_CASES (a few base nets changed; the run folder holds them): the
  flip-flop with master and slave clocked on one phase, the reset latch with its reset pair
  swapped, the mux with its select swapped with data input A0, the clock gate's enable latch
  transparent on the wrong phase. Each copy differs from the library CDL in exactly the stated
  base nets, fails the logic check in the slots its damage must show in (found from the
  vectors), and the undamaged cell passes the same check (the whole bench);
- a pair the level plan forbids (spec §3.1), a drive-2 buffer into a drive-2 latch of each
  output stage at every corner: E output into the latch's C-level D, C output into its
  E-level CK. Each fails (wrong logic, a Vce over the limit or a saturated receiver HBT).

How "opened" is modelled: RF1 is removed and M1's gate keeps only its own gate leakage (the
kit's PSP model), which is what an open via/contact leaves. The gate then settles low (M1 off),
so the controlled current source of Y never conducts: Y falls through its resistor alone
(measured, bench/design probe, drive 1 typ 0.3 pF: fall 104 ps vs rise 28 ps; good cell 29.6 /
29.6 ps). The static current drops only ~13 % (1.79 -> 1.56 mA), inside the stated +-20 % band,
so the DC bench alone cannot catch it.
"""
import concurrent.futures as cf
import re
import sys
from pathlib import Path

import pytest

from conftest import BUILD, JOBS, ROOT

sys.path.insert(0, str(ROOT / "bench"))
import run_schematic as rs  # noqa: E402
from nicel import cdl  # noqa: E402
from nicel import cells as lib  # noqa: E402
from nicel import spec  # noqa: E402
from nicel import targets  # noqa: E402

# the design benches' deck writer (bench/design/benches.py, which imports bench/design/lib.py as
# `lib`); the folder leaves sys.path again, its module names (run, report, ...) shadow nothing
DESIGN = str(ROOT / "bench" / "design")
sys.path.insert(0, DESIGN)
import benches as design  # noqa: E402
import lib as design_lib  # noqa: E402
sys.path.remove(DESIGN)

OUT = BUILD / "schematic"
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
# Each fault is the library CDL of the EF drive-1 cell of its class with the base nets of the
# named devices changed (old -> new) and nothing else, written at test time (write_fault) into
# the run folder; `shows` picks, from the cell's own vectors, the slots (previous row, row) in
# which the damage must read wrong against the Verilog model.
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
FAULT_DIR = OUT / "faults"


def fault_cell(cls):
    """The EF drive-1 cell of a class (the one each fault damages)."""
    got = lib.where(cls=cls, output_stage="ef", drive=1)
    assert len(got) == 1, (cls, got)
    return got[0]


def write_fault(cls, dst_dir=FAULT_DIR / "cdl") -> Path:
    """The damaged copy of a class's fault cell: its library CDL with the base of each device of
    FAULT_CASES[cls]["edits"] moved from the stated old net to the new one, as <dst_dir>/<cell>.cdl.
    Each edited device must be an HBT of the library CDL whose base is the stated old net."""
    cell, edits = fault_cell(cls), FAULT_CASES[cls]["edits"]
    good = {d.name: d for d in cdl.parse(lib.cdl(cell)).devices}
    for name, (old, new) in edits.items():
        assert name in good and good[name].type.startswith("npn"), \
            f"{lib.cdl(cell)}: no HBT {name}: the library netlist changed, restate FAULT_CASES[{cls!r}]"
        assert good[name].nets["B"] == old, \
            (f"{lib.cdl(cell)}: {name}'s base is {good[name].nets['B']}, not {old}: the library "
             f"netlist changed, restate FAULT_CASES[{cls!r}]")

    def edit(tok):
        if tok[0] in edits:
            old, new = edits[tok[0]]
            assert tok[2] == old, (cell, tok)        # Q<name> C B E S model ...: the base
            tok = tok[:2] + [new] + tok[3:]
        return tok
    return write_damaged(lib.cdl(cell), dst_dir / f"{cell}.cdl", edit)


@pytest.fixture(scope="module")
def fault_runs():
    """Every fault, written from the library CDL into the run folder, on the slot-vector bench in
    one run: typ, 10 fF only."""
    cells = [fault_cell(c) for c in FAULT_CASES]
    files = [write_fault(c) for c in FAULT_CASES]
    res, fails, _ = rs.run(cells, files, corners=["typ"], bias=False, build=FAULT_DIR,
                           loads=["10f"])
    return res, fails


@pytest.mark.parametrize("cls", list(FAULT_CASES))
def test_fault_copy_is_the_stated_damage(cls):
    """The copy write_fault writes is the library CDL with exactly the stated base nets changed:
    same subckt, ports, devices in order, types, parameters and every other net."""
    cell, case = fault_cell(cls), FAULT_CASES[cls]
    good, bad = cdl.parse(lib.cdl(cell)), cdl.parse(write_fault(cls))
    assert bad.name == good.name and bad.ports == good.ports
    gd, bd = {d.name: d for d in good.devices}, {d.name: d for d in bad.devices}
    assert list(gd) == list(bd)
    changed = set()
    for name, d in gd.items():
        b = bd[name]
        assert (b.type, b.params) == (d.type, d.params), name
        want = dict(d.nets)
        if name in case["edits"]:
            old, new = case["edits"][name]
            assert d.nets["B"] == old, f"{cell} {name}: base is {d.nets['B']}, not {old}"
            want["B"] = new
        assert dict(b.nets) == want, f"{name}: {dict(b.nets)} != {want}"
        if dict(b.nets) != dict(d.nets):
            changed.add(name)
    assert changed == set(case["edits"]), (changed, set(case["edits"]))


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


# ---------------------------------------------------------------- forbidden level pairs
# The level plan (spec §3.1) joins a C output to C inputs and an E output to E inputs only. A
# pair across levels is planted here, in a deck of this test, to show it fails: the library's
# drive-2 buffer of an output stage driving the drive-2 latch of the same stage, DC in both
# driver states (a transient of these decks does not converge: the forward-biased junctions
# carry mA and the self-heating model reaches NaN).
FORBIDDEN = ("E->C", "C->E")
SAT_VCE, SAT_VBC = 0.2, 0.4     # saturated: Vce below 0.2 V with the B-C junction forward > 0.4 V


def forbidden_cells(stage):
    """(buffer, latch) of drive 2 of an output stage, found by their facts."""
    buf = lib.where(cls="buffer", output_stage=stage, drive=2)
    lat = lib.where(cls="latch", output_stage=stage, drive=2)
    assert len(buf) == 1 and len(lat) == 1, (stage, buf, lat)
    return buf[0], lat[0]


def forbidden_pair(stage, corner, kind, build):
    """One forbidden pair, both driver states (A high, A low), operating point each:
    'E->C': the buffer's E-level output pair into the latch's C-level data pair, the latch held
            transparent (its E-level enable pair high from ideal sources): Q must follow A;
    'C->E': the buffer's C-level output pair into the latch's E-level enable pair, the data
            pair held high (ideal C-level sources).
    Per state: Q - QN, the deck's highest Vce (design.vce_check: every HBT of every instance)
    with its failed checks, and the lowest Vce of a saturated receiver (latch) HBT."""
    buf, lat = forbidden_cells(stage)
    fb, fl = lib.facts(buf), lib.facts(lat)
    cells = {}
    for c in (buf, lat, lib.bias()):
        cells.update(rs.parse_cdl(lib.cdl(c)))
    subckts = "\n\n".join(rs.to_ngspice(c) for c in cells.values())    # also lists each cell's HBTs
    a = fb.true_inputs()[0]
    ye, yc, q = rs.pin_pair(buf, "E"), rs.pin_pair(buf, "C"), rs.pin_pair(lat, "E")
    d, ck = fl["state"]["data_in"], fl["state"]["enable"]
    assert (fl.level(d), fl.level(ck)) == ("C", "E"), (lat, d, ck)
    drive = dict(zip((d, fl.complement(d)), ("dy", "dyn"))) if kind == "E->C" else \
        dict(zip((ck, fl.complement(ck)), ("dc", "dcn")))
    held = (ck, design.EH, design.EL) if kind == "E->C" else (d, design.CH, design.CL)
    design_lib.BUILD = Path(build)            # design_lib.run writes each deck to BUILD/<tag>
    tag = f"forbid_{kind.replace('->', '')}_{stage}_{corner}"
    res = {}
    for state in (1, 0):
        D = design.Deck(cells, bias=lib.bias())
        D += f"Va a0 0 {design.EH if state else design.EL}"
        D += f"Van an0 0 {design.EL if state else design.EH}"
        D.add("bd", buf, {a: "a0", fb.complement(a): "an0", ye[0]: "dy", ye[1]: "dyn",
                          yc[0]: "dc", yc[1]: "dcn"})
        pin, hi, lo = held
        D += f"Vh h 0 {hi}"
        D += f"Vhn hn 0 {lo}"
        nets = {p: f"l_{p.lower()}" for p in fl.ports() if fl.level(p) not in ("supply", "bias")}
        nets.update(drive, **{pin: "h", fl.complement(pin): "hn", q[0]: "q", q[1]: "qn"})
        D.add("l", lat, nets)
        pm = D.inst["xl"][1]
        node = {x: pm.get(x, f"xl.{x}").lower() for _, c_, b_, e_ in cells[lat].hbts for x in (c_, b_, e_)}
        vecs = D.vectors(["v(q)", "v(qn)"])
        vecs += [design_lib.vec(n) for n in dict.fromkeys(node.values())
                 if n != "0" and design_lib.vec(n) not in vecs]
        data = design_lib.run(f"{tag}_{state}", D.text(), vecs, corner, subckts, "op")
        vmax, who, over = design.vce_check(data, D, f"{tag}_{state}")

        def v(n):
            return 0.0 if n == "0" else data[design_lib.vec(n)][0]
        sat = [(v(node[c_]) - v(node[e_]), f"xl.{name} (Vbc {v(node[b_]) - v(node[c_]):.2f} V)")
               for name, c_, b_, e_ in cells[lat].hbts if v(node[b_]) - v(node[c_]) > SAT_VBC]
        res[state] = dict(dq=data["v(q)"][0] - data["v(qn)"][0], vce=vmax, vce_who=who, over=over,
                          sat=min(sat, default=(float("inf"), "")))
    return res


@pytest.fixture(scope="module")
def forbidden_runs():
    """Every forbidden pair of every output stage at every corner, one process per pair, each
    deck in its own folder under build/test/schematic/forbidden."""
    keys = [(s, c, k) for s in spec.value("output_stages") for c in rs.CORNERS for k in FORBIDDEN]
    with cf.ProcessPoolExecutor(min(len(keys), JOBS)) as ex:
        futs = {key: ex.submit(forbidden_pair, *key, OUT / "forbidden") for key in keys}
        return {key: f.result() for key, f in futs.items()}


@pytest.mark.parametrize("kind", FORBIDDEN)
@pytest.mark.parametrize("corner", list(rs.CORNERS))
@pytest.mark.parametrize("stage", spec.value("output_stages"))
def test_forbidden_level_pairs_fail(forbidden_runs, stage, corner, kind):
    """A net joining pins of two levels (spec §3.1) must fail, so the level plan is not a
    convention: an E output (one Vbe below the collectors) on a latch's C-level data pair
    forward-biases the base-collector junctions of the data pair (E->C); a C output (at the
    collector level) on the E-level clock pair of the series-gated tree drives the lower pair's
    bases up to the upper pair's emitters (C->E). Failing = wrong logic (E->C: the transparent
    latch's Q does not follow A), a Vce over the limit (spec §2.2) anywhere in the deck, or a
    receiver HBT saturated (Vce < 0.2 V with its base-collector junction forward biased by more
    than 0.4 V)."""
    res = forbidden_runs[(stage, corner, kind)]
    wrong = [s for s, r in res.items()
             if kind == "E->C" and not (r["dq"] > design.LOGIC_MARGIN if s else r["dq"] < -design.LOGIC_MARGIN)]
    over = [m for r in res.values() for m in r["over"]]
    sat = min(r["sat"] for r in res.values())
    figures = "; ".join(f"A={s}: Q-QN {r['dq']:+.3f} V, max Vce {r['vce']:.3f} V ({r['vce_who']}), "
                        + (f"lowest Vce of a saturated receiver HBT {r['sat'][0]:.3f} V, {r['sat'][1]}"
                           if r["sat"][1] else f"no receiver HBT with Vbc > {SAT_VBC} V") for s, r in res.items())
    print(f"{stage} {corner} {kind}: {figures}")
    assert wrong or over or sat[0] < SAT_VCE, \
        f"forbidden pair {kind} ({stage}, {corner}) not caught: {figures}"
