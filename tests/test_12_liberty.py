"""Liberty, datasheets and index (spec §6, §7): OpenSTA reads the three committed Liberty files
(typ, slow, fast) without warnings, the fast one with its hold checks; the committed files are
what the current layouts give (regeneration check, below); one arc per logic cell re-simulated
at typ by the independent post-layout logic bench (pl.logic_bench: real drive through two
extracted buffers) lands within 10 % of the table, and a copy with that table value halved is
caught; the datasheets and docs/index.md equal the regenerated ones.

Regeneration check (views/libcheck.py check(); the argument why it is as strong as a full
re-characterisation is in its docstring): every cell is built and extracted afresh; each file's
netlist hashes must equal the fresh netlists' (a layout change names the cell), its
characteriser-inputs hash the current one, its content hash its content; the file must be what
the writer makes of its own values; a seeded sample (seed printed; NICEL_LIB_SEED=N repeats a
run) of table points per cell, corner and table kind plus every DC run is re-simulated and must
equal the file at its printed precision. Damaged copies it must catch: one value changed
(content hash), one value changed at a sampled point with the content hash recomputed (the
re-simulation), a stale netlist hash, a changed extracted netlist, stale characteriser inputs, a
changed area."""
import concurrent.futures as cf
import os
import random
import re
import subprocess
import sys

import pytest

from conftest import BUILD, JOBS, ROOT, run_folder

from views import datasheet as ds  # noqa: E402  (views/ is a package: PyPI's `liberty` stays importable)
from views import libcheck as lc  # noqa: E402
from views import liberty as lb  # noqa: E402
from nicel import cells, constraints  # noqa: E402

OUT = BUILD / "liberty"
sim_folder = run_folder(lb.pl, OUT / "sim")
LOGIC = lb.LOGIC
# example cells, picked by their facts
FCCS_BUF = cells.where(cls="buffer", output_stage="fccs")[0]
FCCS_LATCH = cells.where(cls="latch", output_stage="fccs")[0]
REF = cells.reference()
TAP = cells.of_class("tap")[0]


def rel_pin(cell):
    """The related pin of the arc the reports quote (buffer A, latch CK)."""
    return lb.pl.headline(cell)[0]


@pytest.fixture(scope="module")
def pex_dir(library_pex):
    """Every library cell, from the library's one extraction of the cells built afresh from
    their CDLs (conftest)."""
    return library_pex


def sta_report(lib):
    name = lib.stem
    tcl = OUT / f"read_{name}.tcl"
    OUT.mkdir(parents=True, exist_ok=True)
    tcl.write_text(f"read_liberty {lib}\n" + "".join(f"report_lib_cell {name}/{c}\n" for c in lb.ALL) + "exit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def test_one_liberty_per_corner():
    """Every corner of bench/run_schematic.py has its file; names carry no '-'."""
    assert lb.CORNERS == list(lb.rs.CORNERS) and "fast" in lb.CORNERS
    for c in lb.CORNERS:
        assert lb.lib_path(c).exists(), lb.lib_path(c)
        assert "-" not in lb.lib_path(c).name
    assert lb.lib_path("fast").name == "nicel_fast_2p50V_m40C.lib"


@pytest.mark.parametrize("corner", lb.CORNERS)
def test_opensta_reads_liberty_without_warnings(corner):
    rc, text = sta_report(lb.lib_path(corner))
    assert rc == 0, text
    bad = [l for l in text.splitlines() if "warning" in l.lower() or "error" in l.lower()]
    assert not bad, "\n".join(bad)
    for c in lb.ALL:
        assert f"Cell {c}" in text, text
    assert "Latch En to Q" in text and "setup" in text and "hold" in text
    # every check kind and arc kind of the facts is an OpenSTA timing arc role
    roles = {lb.timing_type(t).split("_")[0] for c in LOGIC for t in lb.checks(c)}
    for r in roles:                                   # setup, hold, recovery, removal
        assert f"\n  {r}\n" in text, r
    kinds = {lb.timing_type(a) for c in LOGIC for a in lb.pl.facts(c).arcs()}
    if "clear" in kinds:
        assert "Reg Set/Clr" in text
    if any(k.endswith("_edge") for k in kinds):
        assert "Reg Clk to Q" in text or "Latch En to Q" in text


def test_fast_corner_hold_checks():
    """The fast file carries the checks of every cell with checks (latch, flip-flop, clock gate:
    setup and hold at least; each constraint of its facts, named by the checked pin's own edge:
    both edges of a data pin, the release edge of a reset). Fast is not the fastest
    corner at every table point (the FCCS cells' nmos current source is weaker at -40 C: their
    largest-slew points are slower than typ), so hold is not timed at fast alone: the block STA
    defines every corner and reports the worst min-delay slack over all of them."""
    L = {c: lb.parse_lib(lb.lib_path(c).read_text()) for c in lb.CORNERS}
    inverted = []
    for cell in LOGIC:
        arcs = {c: L[c]["cells"][cell]["arcs"] for c in lb.CORNERS}
        for key, rows in arcs["fast"].items():
            if key[2].startswith("cell_"):
                inverted += [(cell, key, i, j) for i, row in enumerate(rows) for j, v in enumerate(row)
                             if not v < arcs["typ"][key][i][j]]
        if lb.checks(cell):
            con = L["fast"]["cells"][cell]["con"]
            assert {k for k in con} == {(lb.timing_type(chk), e) for chk in lb.checks(cell)
                                        for e in lb.check_edges(cell, chk)}
            assert {t.split("_")[0] for t, _ in con} >= {"setup", "hold"}, con
    print(f"table points where fast is not faster than typ: {len(inverted)}",
          sorted({c for c, *_ in inverted}))
    sta = (ROOT / "block" / "sta.tcl").read_text()
    assert "define_corners {*}$corners" in sta and "source $pairs_file" in sta
    assert list(constraints.corner_pairs()) == lb.CORNERS
    assert "foreach c $corners" in sta
    assert "report_worst_slack -min" in sta and "read_liberty -corner $c" in sta


@pytest.fixture(scope="module")
def seed():
    s = int(os.environ.get("NICEL_LIB_SEED") or lc.SEED)      # fixed unless given
    print(f"\nLiberty regeneration sample seed: {s} (repeat with NICEL_LIB_SEED={s})")
    (OUT / "seed.txt").parent.mkdir(parents=True, exist_ok=True)
    (OUT / "seed.txt").write_text(f"{s}\n")
    return s


@pytest.fixture(scope="module")
def fresh(pex_dir, seed):
    """Fresh netlist hashes and the re-simulated sample of every corner (one pool)."""
    R = lc.resimulate(lb.CORNERS, seed, JOBS, pex_dir)
    return dict(hashes=lc.fresh_hashes(pex_dir), R=R, seed=seed)


def committed(corner):
    return lb.lib_path(corner).read_text()


def problems(fresh, corner, text):
    return lc.check_header(text, corner, fresh["hashes"]) + lc.check_values(text, corner, fresh["R"])


@pytest.mark.parametrize("corner", lb.CORNERS)
def test_committed_liberty_is_regenerated(fresh, corner):
    bad = problems(fresh, corner, committed(corner))
    assert not bad, (f"{lb.lib_path(corner)} is not what the current layouts give (seed "
                     f"{fresh['seed']}; run make liberty):\n  " + "\n  ".join(bad))


def test_sample_covers_every_cell_and_table_kind(seed):
    """Per corner every cell's DC runs and one transient point; per cell with checks one check
    in one of the corners, every corner some; over seeds every check kind and corner is drawn."""
    drawn = set()
    for s in range(seed, seed + 40):
        con = {}
        for corner in lb.CORNERS:
            keys = lc.sample(corner, s)
            assert keys == lc.sample(corner, s)                    # the seed fixes the sample
            for c in lb.ALL:
                mine = [k for k in keys if k[1] == c]
                if c not in LOGIC:
                    assert mine == [("static", c, corner)]
                    continue
                assert {("dc", c, corner, 0), ("dc", c, corner, 1)} <= set(mine)
                assert sum(k[0] == "tran" for k in mine) == 1
                con.setdefault(c, []).extend(k for k in mine if k[0] == "con")
        for c in LOGIC:
            assert len(con.get(c, [])) == (1 if lb.checks(c) else 0), (c, con.get(c))
            drawn |= {(c, k[2], k[3]) for k in con.get(c, [])}
    assert {(c, k["kind"]) for c in LOGIC for k in lb.checks(c)} == {(c, kd) for c, _, kd in drawn}
    assert {co for _, co, _ in drawn} == set(lb.CORNERS)
    assert any(lc.sample("typ", s) != lc.sample("typ", seed) for s in range(seed + 1, seed + 5))
    for corner in lb.CORNERS:                 # every corner re-simulates some check
        assert any(k[0] == "con" for k in lc.sample(corner, seed))


# ---------------------------------------------------------------- damaged copies
def value_line(text, cell, pin, rel, group, row):
    """Index (in text.splitlines()) of table `group` row `row` of a cell's pin/related pin."""
    lines = text.splitlines()
    i = lines.index(f"    pin ({pin}) {{", lines.index(f"  cell ({cell}) {{"))
    cur = None
    for k in range(i, len(lines)):
        m = re.search(r'related_pin : "(\S+)"', lines[k])
        cur = m.group(1) if m else cur
        if cur == rel and lines[k].strip().startswith(f"{group} ("):
            return k + 2 + row
    raise ValueError((cell, pin, rel, group))


def bump(text, cell, pin, rel, group, row, col, delta=0.01):
    """text with one table value changed by delta (at its printed precision)."""
    lines = text.splitlines()
    k = value_line(text, cell, pin, rel, group, row)
    m = re.match(r'(\s*")([^"]*)(".*)', lines[k])
    v = m.group(2).split(", ")
    nd = len(v[col].split(".")[1])
    v[col] = f"{float(v[col]) + delta:.{nd}f}"
    lines[k] = m.group(1) + ", ".join(v) + m.group(3)
    out = "\n".join(lines) + "\n"
    assert out != text
    return out


@pytest.mark.parametrize("corner", lb.CORNERS)
def test_one_changed_value_caught_anywhere(fresh, corner):
    """One value changed at a point outside the sample: the content hash catches it."""
    text = committed(corner)
    sampled = {(k[1], k[3], k[4]) for k in lc.sample(corner, fresh["seed"]) if k[0] == "tran"}
    si, li = next((a, b) for a in range(len(lb.SLEWS)) for b in range(len(lb.LOADS))
                  if (FCCS_BUF, a, b) not in sampled)
    bad = problems(fresh, corner, bump(text, FCCS_BUF, lb.pl.outputs(FCCS_BUF)[1], rel_pin(FCCS_BUF),
                                       "fall_transition", si, li))
    assert any("content hash" in m for m in bad), bad


@pytest.mark.parametrize("corner", lb.CORNERS)
def test_resealed_value_at_sampled_point_caught(fresh, corner):
    """A value changed at a sampled point (delay, transition, power, constraint) with the content
    hash recomputed (a forgery): the re-simulation catches it and names the cell."""
    text = committed(corner)
    tr = [k for k in lc.sample(corner, fresh["seed"]) if k[0] == "tran"]
    cases = []
    # one forged value per table kind (delay, transition, power), each at another cell's point
    for (_, cell, _, si, li), (group, pin) in zip(random.Random(fresh["seed"]).sample(tr, 3),
                                                  [("cell_rise", 0), ("rise_transition", 1), ("fall_power", 0)]):
        rel = rel_pin(cell)
        q, qn = lb.pl.outputs(cell)
        bad_text = bump(text, cell, (q, qn)[pin], rel, group, si, li)
        if group == "cell_rise":
            # Q's rise delay is also QN's fall delay: changed in one place only, the file is not
            # what the writer writes; a forger changes both
            assert any("not what the writer writes" in m and f"cell {cell}" in m
                       for m in lc.check_values(lb.seal(bad_text), corner, fresh["R"]))
            bad_text = bump(bad_text, cell, qn, rel, "cell_fall", si, li)
        cases.append((cell, lb.seal(bad_text)))
    con = next(k for k in lc.sample(corner, fresh["seed"]) if k[0] == "con")
    cell, kind_, dn = con[1], con[3], con[4]
    chk = lb.check_of(cell, kind_)
    lines = text.splitlines()
    i = lines.index(f"    pin ({chk['pin']}) {{", lines.index(f"  cell ({cell}) {{"))
    i = next(k for k in range(i, len(lines)) if f"timing_type : {lb.timing_type(chk)};" in lines[k])
    i = next(k for k in range(i, len(lines)) if lines[k].strip().startswith(
        f"{lb.con_edge(dn)}_constraint"))
    v = float(re.search(r'"([-\d.]+)"', lines[i + 1]).group(1))
    lines[i + 1] = lines[i + 1].replace(f'"{v:.2f}"', f'"{v + 0.01:.2f}"')
    cases.append((cell, lb.seal("\n".join(lines) + "\n")))
    for cell, bad_text in cases:
        assert bad_text != text and lb.content_ok(bad_text)
        assert not lc.check_header(bad_text, corner, fresh["hashes"])
        bad = lc.check_values(bad_text, corner, fresh["R"])
        assert bad and all(m.startswith("re-simulation differs") and f"cell {cell}" in m
                           for m in bad), bad


def test_stale_netlist_hash_caught(fresh):
    """A file whose recorded netlist hash of one cell is not the fresh one (content resealed)."""
    text = committed("typ")
    old = lb.parse_lib(text)["netlists"][FCCS_LATCH]
    bad_text = lb.seal(text.replace(old, "0" * 63 + "1"))
    bad = problems(fresh, "typ", bad_text)
    assert bad and all(m.startswith(f"{FCCS_LATCH}:") for m in bad), bad


def test_changed_layout_caught(fresh, pex_dir):
    """An extracted netlist with one capacitance changed (a layout change) no longer matches the
    committed file, which names the cell; renaming kpex's internal nets and reordering the
    lines (what two kpex runs on one GDS differ by) does not change the hash."""
    cell = REF
    text = lb.pl.pex_path(cell, pex_dir).read_text()
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("Cext_"))
    t = lines[k].split()
    lines[k] = " ".join(t[:3] + [f"{float(t[3][:-1]) * 1.5:g}f"])
    damaged = "\n".join(lines) + "\n"
    hashes = dict(fresh["hashes"], **{cell: lb.netlist_hash(damaged)})
    assert hashes[cell] != fresh["hashes"][cell]
    bad = lc.check_header(committed("typ"), "typ", hashes)
    assert bad and all(m.startswith(f"{cell}:") for m in bad), bad
    # internal nets renamed, device lines reversed: the same netlist
    body = [l for l in text.splitlines() if l and not l.startswith("*")]
    head, devs, tail = body[0], body[1:-1], body[-1]
    nets = sorted({n for l in devs for n in l.split()[1:] if n.startswith("\\$")})
    ren = {n: f"\\$n{len(nets) - i}" for i, n in enumerate(nets)}
    same = "\n".join([head] + [" ".join(ren.get(x, x) for x in l.split()) for l in reversed(devs)] + [tail])
    assert same != text and lb.netlist_hash(same) == fresh["hashes"][cell]
    # two terminals of one npn swapped: a different netlist
    q = next(i for i, l in enumerate(devs) if "npn13G2" in l)
    tk = devs[q].split()
    tk[1], tk[3] = tk[3], tk[1]
    swapped = "\n".join([head] + devs[:q] + [" ".join(tk)] + devs[q + 1:] + [tail])
    assert lb.netlist_hash(swapped) != fresh["hashes"][cell]


def test_stale_inputs_caught(fresh):
    """A file characterised with other inputs (content resealed), and the inputs hash follows the
    corner settings."""
    text = committed("fast")
    old = lb.parse_lib(text)["inputs"]
    bad = problems(fresh, "fast", lb.seal(text.replace(old, "f" * 64)))
    assert any("characteriser inputs changed" in m for m in bad), bad
    other = dict(lb.rs.CORNERS["fast"], temp=-39)
    assert lb.inputs_hash("fast", other) != lb.inputs_hash("fast")


def test_inputs_hash_follows_the_characterised_facts(monkeypatch):
    """A cell's characterised facts (here its timing arcs) are in the inputs hash; what no
    characterisation reads (its post-layout test vectors, its stated MC overdrive) is not."""
    cell, h0 = LOGIC[0], lb.inputs_hash("typ")
    real = lb.lib_cells.facts

    def changed(key, value):
        return lambda c: cells.Facts({**real(c), key: value}) if c == cell else real(c)
    for key, value in (("vectors", []), ("offset_overdrive_mV", 99), ("kit_cell", "x")):
        assert key in lb.NOT_CHARACTERISED
        monkeypatch.setattr(lb.lib_cells, "facts", changed(key, value))
        assert lb.inputs_hash("typ") == h0, key
    monkeypatch.setattr(lb.lib_cells, "facts", changed("timing", []))
    assert lb.inputs_hash("typ") != h0


def test_changed_area_caught(fresh):
    """A resealed file with one cell's area changed is not what the writer writes."""
    text = committed("slow")
    m = re.search(r"  cell \(" + TAP + r"\) \{\n    area : ([\d.]+);", text)
    bad_text = lb.seal(text.replace(m.group(0), m.group(0).replace(m.group(1), f"{float(m.group(1)) + 1:.4f}")))
    bad = problems(fresh, "slow", bad_text)
    assert any("not what the writer writes" in m and TAP in m for m in bad), bad


# ---------------------------------------------------------------- re-simulation by pl.logic_bench
@pytest.fixture(scope="module")
def resim_runs(pex_dir):
    text = lb.lib_path("typ").read_text()
    with cf.ProcessPoolExecutor(min(JOBS, len(LOGIC))) as ex:
        R = list(ex.map(lb.resim, LOGIC, [text] * len(LOGIC), [pex_dir] * len(LOGIC)))
    return dict(zip(LOGIC, R))


@pytest.mark.parametrize("cell", LOGIC)
def test_resimulated_arc_within_10_percent(resim_runs, cell):
    r = resim_runs[cell]
    assert r["ok"], r


def damage(text, cell, slew, load):
    """The Liberty with the cell_rise value of the cell's true output and true clock/data
    input halved at the table point nearest to (slew, load)."""
    L = lb.parse_lib(text)
    si = min(range(len(L["index_1"])), key=lambda i: abs(L["index_1"][i] - slew))
    li = min(range(len(L["index_2"])), key=lambda i: abs(L["index_2"][i] - load))
    rel = rel_pin(cell)
    out = lb.pl.outputs(cell)[0]
    head = text.index(f"  cell ({cell}) {{")
    pin = text.index(f"    pin ({out}) {{", head)
    tm = text.index(f'related_pin : "{rel}";', pin)
    cr = text.index("cell_rise (delay_5x5)", tm)
    rows_start = text.index("values (", cr)
    rows_end = text.index(");", rows_start)
    block = text[rows_start:rows_end]
    rows = block.split('"')[1::2]
    v = rows[si].split(", ")
    v[li] = f"{float(v[li]) / 2:.2f}"
    new = block.replace(f'"{rows[si]}"', f'"{", ".join(v)}"', 1)
    return text[:rows_start] + new + text[rows_end:]


@pytest.mark.parametrize("cell", LOGIC)
def test_resim_catches_halved_delay(resim_runs, cell, pex_dir):
    r = resim_runs[cell]
    bad = damage(lb.lib_path("typ").read_text(), cell, r["slew"], r["load"])
    assert bad != lb.lib_path("typ").read_text()
    r2 = lb.resim_compare(cell, r["bench"], bad)    # the same simulation, the damaged table
    assert not r2["ok"], r2


def test_datasheets_and_index_are_regenerated(tmp_path):
    res = ds.generate(tmp_path)
    assert len(res) == len(lb.ALL) + 1
    for rel, text in res.items():
        assert (ROOT / rel).read_text() == text, f"{rel} differs from the regenerated one: run make datasheets"


# ---------------------------------------------------------------- checks, single-edge arcs, clock gate
def test_constraint_edges_and_names(monkeypatch):
    """Every check of the facts, on an ideal cell (the output takes the checked pin's value 5 ps
    before the clock edge; no simulation): the bench moves the pin from !v to v (v: the new
    value, both for a data pin, the release value for a recovery / removal), the bisection
    finds +5 ps for a before-edge check (setup, recovery, clock gating setup) and -5 ps for an
    after-edge one (hold, removal, clock gating hold), and the constraint is named by the
    checked pin's own edge (a hold of D falling is hold fall_constraint)."""
    W = 5e-12
    got = []
    for cell in [c for c in LOGIC if lb.checks(c)]:
        for chk in lb.checks(cell):
            calls = []

            def ideal(c, corner, before, after, t, pex_dir=None, tag=None, kind_=None, chk=chk, calls=calls):
                calls.append((before, after))
                v = after if t <= -W else before
                return 0.3 if lb.check_out(chk, v) else -0.3
            monkeypatch.setattr(lb, "capture", ideal)
            vals = lb.con_values(cell, chk)
            assert vals == [0, 1] or (lb.check_async(chk) and len(vals) == 1), (cell, chk, vals)
            for v in vals:
                calls.clear()
                x = lb.constraint(cell, "typ", chk["kind"], v)
                assert set(calls) == {(1 - v, v)}, (cell, chk, calls)
                assert abs(x - (W if lb.check_before(chk) else -W)) < 0.5e-12, (cell, chk, x)
                d = lb.assemble({("con", cell, "typ", chk["kind"], v): x})["typ"][cell]["con"]
                assert d == {f"{chk['kind']}_{'rise' if v else 'fall'}": x}
                got.append((cell, chk["kind"], v))
    kinds = {k for _, k, _ in got}
    assert {"setup", "hold"} <= kinds, kinds
    # a recovery / removal check: one edge, the release (the held stored input reaches the output)
    for cell, k, v in got:
        chk = lb.check_of(cell, k)
        if lb.check_async(chk):
            assert lb.con_values(cell, chk) == [v]
            assert lb.check_out(chk, v) == chk["others"][lb.stored_pin(cell)]


def test_capture_refuses_a_floating_input(monkeypatch):
    """A check whose bench would leave an input floating (its others dropped) is refused before
    any simulation, naming the input."""
    cell, chk = next((c, t) for c in LOGIC for t in lb.checks(c) if t.get("others"))
    bare = [dict(t, others={}) if t is chk else t for t in lb.checks(cell)]
    monkeypatch.setattr(lb, "checks", lambda c: bare if c == cell else lb.pl.facts(c).checks())
    with pytest.raises(ValueError, match="neither clock, checked pin nor held") as e:
        lb.capture(cell, "typ", 0, 1, -10e-12, kind_=chk["kind"])
    assert all(p in str(e.value) for p in chk["others"])


@pytest.mark.parametrize("corner", lb.CORNERS)
def test_single_edge_arcs_have_their_edge_only(corner):
    """A clear arc (facts) has the true output's fall tables only and the complement output's
    rise tables only (a preset arc there); every other arc both."""
    L = lb.parse_lib(committed(corner))
    text = committed(corner)
    n = 0
    for cell in LOGIC:
        arcs = L["cells"][cell]["arcs"]
        for pair in (lb.pl.outputs(cell), lb.pl.c_outputs(cell)):
            if not pair:
                continue
            q, qn = pair
            for arc in lb.pl.facts(cell).arcs():
                es = lb.arc_edges(arc)
                for pin, mine in ((q, es), (qn, [lb.OPP[e] for e in es])):
                    have = {e for e in ("rise", "fall") if (pin, arc["from"], f"cell_{e}") in arcs}
                    trans = {e for e in ("rise", "fall") if (pin, arc["from"], f"{e}_transition") in arcs}
                    assert have == trans == set(mine), (cell, pin, arc, have, trans)
                n += len(es) == 1
    if any(lb.timing_type(a) == "clear" for c in LOGIC for a in lb.pl.facts(c).arcs()):
        assert n and "timing_type : clear;" in text and "timing_type : preset;" in text


def clock_gate_design(tmp_path):
    """A flip-flop whose collector-level output drives a clock gate's enable, both clocked by the
    port ck (cells, pins and levels from the facts): structural Verilog in tmp_path."""
    cg = cells.where(cls="clock gate")[0]
    ff = cells.where(cls="flip-flop")[0]
    fg, fd = lb.pl.facts(cg), lb.pl.facts(ff)
    ck, en = fg["state"]["enable"], fg["state"]["data_in"]
    fck, d = fd["state"]["clocked_on"], fd["state"]["next_state"]
    q, qn = lb.pl.c_outputs(ff)
    assert fg.level(en) == fd.level(q)                # a net joins pins of one level only
    y, yn = lb.pl.outputs(cg)
    v = tmp_path / "gate.v"
    v.write_text(
        "module gate (ck, ckn, d, dn, y, yn);\n  input ck, ckn, d, dn;\n  output y, yn;\n  wire en, enn;\n"
        f"  {ff} ff (.{d}(d), .{fd.complement(d)}(dn), .{fck}(ck), .{fd.complement(fck)}(ckn), "
        f".{q}(en), .{qn}(enn));\n"
        f"  {cg} cg (.{en}(en), .{fg.complement(en)}(enn), .{ck}(ck), .{fg.complement(ck)}(ckn), "
        f".{y}(y), .{yn}(yn));\nendmodule\n")
    return v, cg, en


def sta_gate(tmp_path, lib, v, en):
    tcl = tmp_path / "gate.tcl"
    tcl.write_text(f"read_liberty {lib}\nread_verilog {v}\nlink_design gate\n"
                   "create_clock -name clk -period 1000 [get_ports ck]\n"
                   "set_input_delay 0 -clock clk [get_ports {d dn}]\n"
                   f"report_checks -to cg/{en} -path_delay max\nputs ====\n"
                   f"report_checks -to cg/{en} -path_delay min\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    out = p.stdout + p.stderr
    assert not [l for l in out.splitlines() if "warning" in l.lower() or "error" in l.lower()], out
    return out.split("====")


def test_opensta_times_the_clock_gate_enable(tmp_path):
    """OpenSTA on the typ Liberty: the clock gate's enable, driven by a flip-flop on the same
    clock, is a clock gating check end-point with the library's setup (max) and hold (min) time
    on EN against CK rising; in a copy of the Liberty without the enable's timing checks the
    check is gone (no path to EN)."""
    v, cg, en = clock_gate_design(tmp_path)
    mx, mn = sta_gate(tmp_path, lb.lib_path("typ"), v, en)
    for part, what in ((mx, "library setup time"), (mn, "library hold time")):
        assert f"cg/{en} ({cg})" in part and what in part, part
        assert "clock gating-check end-point" in part and "Startpoint: ff" in part, part
    con = lb.parse_lib(committed("typ"))["cells"][cg]["con"]
    assert re.search(r"(-?[\d.]+)\s+[-\d.]+\s+library setup time", mx).group(1) in \
        {f"{-x:.2f}" for (t, _), x in con.items() if t.startswith("setup_")}, (con, mx)
    # damaged copy: the enable's timing groups dropped
    text = committed("typ")
    i = text.index(f"  cell ({cg}) {{")
    j = text.index(f"    pin ({en}) {{", i)
    k = text.index("\n    }\n", j)
    pin = re.sub(r"\n      timing \(\) \{.*?\n      \}", "", text[j:k], flags=re.S)
    assert pin != text[j:k] and "timing ()" not in pin
    bad = tmp_path / "no_enable_check.lib"
    bad.write_text(text[:j] + pin + text[k:])
    mx, mn = sta_gate(tmp_path, bad, v, en)
    for part in (mx, mn):
        assert "No paths found" in part and "library setup time" not in part \
            and "library hold time" not in part, part


def test_kit_comparison_by_role():
    """The datasheet compares each logic cell's headline arc with the kit cell's arc from the
    input of the same role (clock: GATE / CLK; data: A, A0; ...) to its true output."""
    for cell in LOGIC:
        name = ds.kit_name(cell)
        k = ds.kit_cell(name, cell)
        node = ds.parse_groups(ds.block(ds.kit_text(), f"cell ({name})"))
        h = lb.pl.facts(cell).headline()
        assert ds.kit_roles(node)[k["kin"]] == lb.pl.facts(cell).pins[h["from"]]["role"], (cell, k)
        assert {"cell_rise", "cell_fall", "rise_power", "fall_power"} <= set(k["tables"]), (cell, k)
