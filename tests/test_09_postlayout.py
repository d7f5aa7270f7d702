"""Post-layout (postlayout/): the logic cells, rebuilt and extracted with kpex from their CDLs,
simulated in ngspice at every corner (typ, slow, fast: bench/run_schematic.py CORNERS) with
the slot vectors and diffed against their Verilog
models run in Icarus with the same vectors; swing within its band (spec §3.2); a short
Monte Carlo per latch resolves a 20 mV overdrive in every sample. Every check is shown to
catch a damaged copy (netlist with a device removed or two ports swapped, a Verilog model with
swapped outputs, load resistors doubled, one input transistor 4x)."""
import concurrent.futures as cf
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import BUILD, JOBS, ROOT, run_folder

sys.path.insert(0, str(ROOT / "extract"))
sys.path.insert(0, str(ROOT / "postlayout"))
import kpex  # noqa: E402
import mc  # noqa: E402
import pl  # noqa: E402
from nicel import cells, targets  # noqa: E402

OUT = BUILD / "postlayout"
sim_folder = run_folder(pl, OUT / "sim")
BUF = cells.reference()                                     # example cells, by their facts
LATCH = cells.where(cls="latch", output_stage="ef")[0]
DATA = cells.facts(LATCH)["state"]["data_in"]
CELLS = [cells.bias(), BUF] + [c for c in pl.LOGIC if c != BUF]
MC_N = 30
MC_SEEDS = mc.ci_seeds(MC_N)                   # the report's CI-sized runs draw the same samples


@pytest.fixture(scope="module")
def pex_dir(library_pex):
    """Every cell the benches use, from the library's one extraction (conftest)."""
    return library_pex


def swap_ports(text, a, b):
    name, ports, body = pl.read_subckt(text)
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return pl.write_subckt(name, ports, body)


def drop_tail(text):
    name, ports, body = pl.read_subckt(text)
    keep = [t for t in body if not (pl.is_npn(t) and t[2] == "VBIAS" and t[1] not in ports)]
    assert len(keep) == len(body) - 1
    return pl.write_subckt(name, ports, keep)


def set_m(text, pick, m):
    name, ports, body = pl.read_subckt(text)
    out, n = [], 0
    for t in body:
        if pick(t, ports):
            t = [x for x in t if not x.startswith("m=")] + [f"m={m}"]
            n += 1
        out.append(t)
    assert n
    return pl.write_subckt(name, ports, out)


def load_resistors(t, ports):      # collector loads: rppd from VCC
    return "rppd" in t and "VCC" in t[1:3]


def d_input(t, ports):             # the npn whose base is the latch's data input D
    return pl.is_npn(t) and t[2] == DATA


@pytest.fixture(scope="module")
def runs(pex_dir):
    """All ngspice runs of this module at once on the machine's cores."""
    rd = lambda c: pl.pex_path(c, pex_dir).read_text()  # noqa: E731
    J = {}
    with cf.ProcessPoolExecutor(JOBS) as ex:
        for c in pl.LOGIC:
            for corner in pl.PL_CORNERS:
                J[("logic", c, corner)] = ex.submit(pl.logic_bench, c, corner, pl.FO4, None,
                                                    f"t_{c}_{corner}", pex_dir)
        J["dmg_tail"] = ex.submit(pl.logic_bench, BUF, "typ", pl.FO4,
                                  drop_tail(rd(BUF)), "t_dmg_tail", pex_dir)
        J["dmg_swap"] = ex.submit(pl.logic_bench, LATCH, "typ", pl.FO4,
                                  swap_ports(rd(LATCH), DATA, cells.facts(LATCH).complement(DATA)),
                                  "t_dmg_swap", pex_dir)
        J["dmg_swing"] = ex.submit(pl.logic_bench, BUF, "typ", pl.FO4,
                                   set_m(rd(BUF), load_resistors, 0.5), "t_dmg_swing", pex_dir)
        for c in mc.STORING:
            for i, (sd, m) in enumerate(MC_SEEDS):
                J[("mc", c, i)] = ex.submit(mc.resolve_worker, c, m, sd, "global",
                                            f"t_mc_{c}_{i}", None, pex_dir, mc.stated_overdrive(c))
        J["dmg_mc"] = ex.submit(mc.resolve_worker, LATCH, 6, 2000, "global", "t_mc_dmg",
                                set_m(rd(LATCH), d_input, 4), pex_dir, mc.stated_overdrive(LATCH))
        return {k: f.result() for k, f in J.items()}


@pytest.mark.parametrize("corner", pl.PL_CORNERS)
@pytest.mark.parametrize("cell", pl.LOGIC)
def test_logic_vs_verilog_and_swing(runs, cell, corner):
    r = pl.compare(cell, corner, bench=runs[("logic", cell, corner)])
    print(cell, corner, r["spice"], r["verilog"], f"swing {r['swing_min']:.3f}-{r['swing_max']:.3f}")
    # only a flip-flop's power-up slot (before its first clock edge) is left uncompared
    assert r["pre"] == (1 if cells.facts(cell).cls == "flip-flop" else 0)
    assert r["spice"][r["pre"]:] == r["verilog"][r["pre"]:], "extracted netlist disagrees with the Verilog model"
    assert "x" not in r["verilog"][r["pre"]:]
    assert r["logic_ok"]
    assert r["swing_ok"], f"swing outside 300 mV +-{r['tol']*100:.0f} %"
    assert r["delay"] is not None


@pytest.mark.parametrize("dmg,cell", [("dmg_tail", BUF), ("dmg_swap", LATCH)])
def test_damaged_netlist_fails_logic(runs, dmg, cell):
    r = pl.compare(cell, "typ", bench=runs[dmg])
    print(dmg, r["spice"], r["verilog"])
    assert not r["logic_ok"]


def outputs_swapped(cell, vfile, out):
    """Damaged copy of a Verilog model: the cell's two outputs swapped (a wrapper module of the
    cell's name around the original, renamed)."""
    text = Path(vfile).read_text()
    ports = pl.verilog_ports(vfile, cell)
    o = [n for d, n in ports if d == "output"]
    inner = re.sub(r"module\s+" + cell + r"\b", f"module {cell}__inner", text)
    conn = {n: n for _, n in ports}
    conn[o[0]], conn[o[1]] = o[1], o[0]
    wrap = (f"module {cell} (" + ", ".join(f"{d} {n}" for d, n in ports)
            + ");\n  " + f"{cell}__inner i(" + ", ".join(f".{n}({conn[n]})" for _, n in ports)
            + ");\nendmodule\n")
    Path(out).write_text(inner + "\n" + wrap)
    return Path(out)


@pytest.mark.parametrize("cell", pl.LOGIC)
def test_damaged_verilog_fails_logic(runs, cell, tmp_path):
    bad = outputs_swapped(cell, cells.path(cell, "v"), tmp_path / f"{cell}.v")
    r = pl.compare(cell, "typ", bench=runs[("logic", cell, "typ")], vfile=bad)
    print(cell, r["spice"], r["verilog"])
    assert not r["logic_ok"]


def test_unknown_model_slots_fail(runs, tmp_path):
    """The power-up exception covers one slot: a model that stays X for two slots fails."""
    ff = next(c for c in pl.LOGIC if cells.facts(c).cls == "flip-flop")
    src = cells.path(ff, "v").read_text()
    bad = tmp_path / f"{ff}.v"
    bad.write_text(src.replace("always @(posedge CK)", "always @(posedge CK) if ($time > 600)"))
    r = pl.compare(ff, "typ", bench=runs[("logic", ff, "typ")], vfile=bad)
    print(r["spice"], r["verilog"])
    assert r["verilog"].startswith("xx") and not r["logic_ok"]


def test_damaged_swing_caught(runs):
    r = pl.compare(BUF, "typ", bench=runs["dmg_swing"])
    print(r["spice"], r["swing_min"], r["swing_max"])
    assert r["logic_ok"] and not r["swing_ok"]


@pytest.mark.parametrize("cell", mc.STORING)
def test_mc_resolves_overdrive(runs, cell):
    s = [x for i in range(len(MC_SEEDS)) for x in runs[("mc", cell, i)]]
    print(cell, [f"{a*1e3:+.0f}/{b*1e3:+.0f}" for a, b in s])
    assert len(s) == MC_N
    assert len(set(s)) == MC_N, "samples not redrawn"
    assert all(mc.resolved(s))


OFFSETS, THRESHOLDS = "| cell | statistics |", "| cell | samples | threshold"   # reports/mc.md tables


def mc_rows(text, head, cell):
    """A cell's rows ({column: text}) of the reports/mc.md table whose header line starts with head."""
    return [r for t in targets.md_tables(text) if ("| " + " | ".join(t["header"])).startswith(head)
            for r in t["rows"] if r["cell"] == cell]


def overdrive_problems(text, cell):
    """The stated overdrive against reports/mc.md: above every offset of a plain latch's long runs
    and >= SIGMAS x its offset sigma; above every resolve threshold of each storing cell's long
    run (>= THR_N samples) and >= SIGMAS x its threshold sigma."""
    od = mc.stated_overdrive(cell) * 1e3
    off, thr = mc_rows(text, OFFSETS, cell), mc_rows(text, THRESHOLDS, cell)
    P = [f"{cell} not in the offset table of reports/mc.md (make mc)"] if cell in mc.LATCHES and not off else []
    P += [] if thr else [f"{cell} not in the resolve threshold table of reports/mc.md (make mc)"]
    for what, rows, sd, mx in (("offset", off, "offset sigma mV", "max abs(offset) mV"),
                               ("threshold", thr, "threshold sigma mV", "max threshold mV")):
        for r in rows:
            s, m = float(r[sd]), float(r[mx])
            P += [f"stated {od:g} mV < {mc.SIGMAS} x {what} sigma {s:g} mV"] if not od >= mc.SIGMAS * s else []
            P += [f"stated {od:g} mV <= largest {what} {m:g} mV"] if not od > m else []
    P += [f"{cell}: {r['samples']} threshold samples < {mc.THR_N}" for r in thr if int(r["samples"]) < mc.THR_N]
    return P


@pytest.mark.parametrize("cell", mc.STORING)
def test_stated_overdrive_covers_long_mc(cell):
    """The overdrive a cell that stores a state states is above every resolve threshold of its
    long run and covers SIGMAS x the threshold sigma; a plain latch's also above every offset of
    its 500-sample runs and SIGMAS x its offset sigma (reports/mc.md)."""
    assert overdrive_problems((ROOT / "reports" / "mc.md").read_text(), cell) == []


FF = next(c for c in mc.STORING if cells.facts(c).cls == "flip-flop")


def damaged(text, head, cell, col, value):
    """reports/mc.md with column col of cell's rows of the table under head set to value."""
    lines = text.splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith(head))
    k = [h.strip() for h in lines[i].split("|")].index(col)
    for j in range(i + 2, len(lines)):
        if not lines[j].startswith("|"):
            break
        if lines[j].startswith(f"| {cell} |"):
            lines[j] = "|".join(x if n != k else f" {value} " for n, x in enumerate(lines[j].split("|")))
    return "\n".join(lines)


@pytest.mark.parametrize("head,cell,col,value", [
    (OFFSETS, LATCH, "max abs(offset) mV", lambda od: f"{od + 1:.1f}"),
    (THRESHOLDS, FF, "max threshold mV", lambda od: f"{od + 0.25:.2f}"),
    (THRESHOLDS, LATCH, "max threshold mV", lambda od: f"{od:.2f}"),
    (THRESHOLDS, FF, "threshold sigma mV", lambda od: f"{od / mc.SIGMAS + 0.01:.2f}"),
    (THRESHOLDS, FF, "samples", lambda od: "30")])
def test_stated_overdrive_check_can_fail(head, cell, col, value):
    """A report row with an offset or a resolve threshold at or above the stated overdrive, a
    threshold sigma above its SIGMAS share, or a short threshold run is caught."""
    text = (ROOT / "reports" / "mc.md").read_text()
    bad = damaged(text, head, cell, col, value(mc.stated_overdrive(cell) * 1e3))
    assert bad != text and overdrive_problems(bad, cell) and not overdrive_problems(text, cell)


def test_stated_overdrive_missing_threshold_caught():
    """A report without the resolve threshold table fails every cell that stores a state."""
    text = (ROOT / "reports" / "mc.md").read_text()
    bad = "\n".join(l for l in text.splitlines() if not l.startswith(THRESHOLDS))
    assert all(overdrive_problems(bad, c) for c in mc.STORING)


def test_mc_damaged_offset_caught(runs):
    s = runs["dmg_mc"]
    print([f"{a*1e3:+.0f}/{b*1e3:+.0f}" for a, b in s])
    assert len(s) == 6 and not any(mc.resolved(s))
