"""Liberty, datasheets and index (issue 5): OpenSTA reads both committed Liberty files without
warnings; they equal the ones regenerated from source (every cell built and extracted afresh,
the full characterisation re-run: ~2 min on 8 cores); one arc per logic cell re-simulated at typ
by the independent post-layout logic bench (pl.logic_bench: real drive through two extracted
buffers) lands within 10 % of the table, and a copy with that table value halved is caught;
the datasheets and docs/index.md equal the regenerated ones."""
import concurrent.futures as cf
import os
import subprocess
import sys

import pytest

from conftest import BUILD, ROOT
from nicel import synth

sys.path.insert(0, str(ROOT / "extract"))
sys.path.insert(0, str(ROOT / "views"))
import kpex  # noqa: E402
import liberty as lb  # noqa: E402
import datasheet as ds  # noqa: E402

OUT = BUILD / "liberty"
lb.pl.BUILD = OUT / "sim"


def kpex_venv():
    if not kpex.KPEX.exists():
        mk = ROOT / "extract" / "extract.mk"
        ver = next(l.split(":=")[1].strip() for l in mk.read_text().splitlines()
                   if l.startswith("KPEX_VERSION"))
        subprocess.run(["make", "-f", str(mk), f"build/kpex-venv/.ok-{ver}"], cwd=ROOT, check=True)
    assert kpex.KPEX.exists()


@pytest.fixture(scope="module")
def pex_dir():
    """Every library cell built and extracted afresh from its CDL (in parallel)."""
    kpex_venv()

    def one(cell):
        cdl = kpex.cdl_of(cell)
        gds = synth.build(cdl, OUT / "cells" / cell)
        raw, _, _ = kpex.run_kpex(gds, cell, cdl, OUT / "extract" / cell)
        kpex.post(raw, cdl, OUT / "extract" / cell / f"{cell}.pex.sp", cell)
    with cf.ThreadPoolExecutor(len(lb.ALL)) as ex:
        list(ex.map(one, lb.ALL))
    return OUT / "extract"


def sta_report(lib):
    name = lib.stem
    tcl = OUT / f"read_{name}.tcl"
    OUT.mkdir(parents=True, exist_ok=True)
    tcl.write_text(f"read_liberty {lib}\n" + "".join(f"report_lib_cell {name}/{c}\n" for c in lb.ALL) + "exit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


@pytest.mark.parametrize("corner", lb.CORNERS)
def test_opensta_reads_liberty_without_warnings(corner):
    rc, text = sta_report(lb.lib_path(corner))
    assert rc == 0, text
    bad = [l for l in text.splitlines() if "warning" in l.lower() or "error" in l.lower()]
    assert not bad, "\n".join(bad)
    for c in lb.ALL:
        assert f"Cell {c}" in text, text
    assert "Latch En to Q" in text and "setup" in text and "hold" in text


@pytest.fixture(scope="module")
def regenerated(pex_dir):
    data = lb.characterise(lb.ALL, lb.CORNERS, os.cpu_count(), pex_dir)
    return {c: lb.liberty_text(c, data[c]) for c in lb.CORNERS}


def strip_dates(text):
    return [l for l in text.splitlines() if "date" not in l.lower()]


@pytest.mark.parametrize("corner", lb.CORNERS)
def test_committed_liberty_is_regenerated(regenerated, corner):
    committed = lb.lib_path(corner).read_text()
    assert strip_dates(committed) == strip_dates(regenerated[corner]), \
        f"{lb.lib_path(corner)} differs from the regenerated Liberty: run make liberty"


LOGIC = lb.LOGIC


@pytest.fixture(scope="module")
def resim_runs(pex_dir):
    text = lb.lib_path("typ").read_text()
    with cf.ProcessPoolExecutor(len(LOGIC)) as ex:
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
    rel = "A" if lb.pl.kind(cell) == "buf" else "CK"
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
    r2 = lb.resim(cell, bad, pex_dir, tag=f"resim_damaged_{cell}")
    assert not r2["ok"], r2


def test_datasheets_and_index_are_regenerated(tmp_path):
    res = ds.generate(tmp_path)
    assert len(res) == len(lb.ALL) + 1
    for rel, text in res.items():
        assert (ROOT / rel).read_text() == text, f"{rel} differs from the regenerated one: run make datasheets"
