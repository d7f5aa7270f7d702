"""A new cell needs only its folder. A copy of one library cell's folder
(picked by its facts: the first buffer that is not the benches' reference) under another name,
its subckt, Verilog module and facts renamed, goes into a temporary cells directory given by
NICEL_CELLS after the library's; no file of the pipeline is touched. The pipeline then picks it
up: the synthesiser builds it (and lists it among the library's netlists), kit DRC 0, kit LVS
match, kpex extraction, the post-layout logic check against its Verilog model at typ with the
stated swing (the report rows of reports/postlayout.md, for this cell), LEF (pins on the GDS
pin shapes, directions from the facts), Liberty for one corner (typ, a 2 x 2 table instead of
5 x 5: read by liberty-parser with its table shapes checked and by OpenSTA), datasheet.
A folder that is not a whole description is refused: no facts file, facts whose pins are not
the CDL's ports, an unknown class, a cell name in two directories."""
import argparse
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import BUILD, JOBS, ROOT, run_folder

sys.path.insert(0, str(ROOT / "extract"))
sys.path.insert(0, str(ROOT / "postlayout"))
import kpex  # noqa: E402
import pl  # noqa: E402
from views import datasheet as ds  # noqa: E402
from views import liberty as lb  # noqa: E402
from nicel import cells, readers, synth, views  # noqa: E402
from nicel.synth import load_template  # noqa: E402
from verify.drc import run_drc  # noqa: E402
from verify.lvs import run_lvs  # noqa: E402

OUT = BUILD / "new_cell"
sim_folder = run_folder(pl, OUT / "sim")
SRC = next(c for c in cells.of_class("buffer") if not cells.facts(c).get("bench_reference"))
NEW = SRC.rsplit("_", 1)[0] + "_copy_1"


def copy_cell(src: str, new: str, dst_dir):
    """dst_dir/<new>/ with the CDL, facts and Verilog of src, every mention of src renamed."""
    d = dst_dir / new
    d.mkdir(parents=True)
    for ext in ("cdl", "yaml", "v"):
        text = cells.path(src, ext).read_text()
        assert src in text or ext == "yaml"
        (d / f"{new}.{ext}").write_text(re.sub(rf"\b{re.escape(src)}\b", new, text))
    return d


@pytest.fixture(scope="module")
def cell_dir(tmp_path_factory):
    """The temporary cells directory holding only the new cell's folder; NICEL_CELLS names the
    library's directory and this one for the whole module."""
    d = tmp_path_factory.mktemp("cells")
    copy_cell(SRC, NEW, d)
    old = os.environ.get("NICEL_CELLS")
    os.environ["NICEL_CELLS"] = os.pathsep.join([str(ROOT / "cells"), str(d)])
    yield d
    if old is None:
        del os.environ["NICEL_CELLS"]
    else:
        os.environ["NICEL_CELLS"] = old


def test_the_folder_is_the_whole_description(cell_dir):
    """Nothing but the folder was added: the cell is listed, found by folder, with its facts."""
    assert sorted(p.name for p in (cell_dir / NEW).iterdir()) == sorted(f"{NEW}.{e}" for e in ("cdl", "v", "yaml"))
    assert NEW in cells.all_cells() and NEW in cells.logic()
    assert cells.facts(NEW).cls == cells.facts(SRC).cls
    assert cells.cdl(NEW) in synth.all_netlists()
    p = subprocess.run([sys.executable, "-m", "nicel", "cells", "--logic"], cwd=ROOT, capture_output=True,
                       text=True, env=dict(os.environ))
    assert p.returncode == 0 and NEW in p.stdout.split(), p.stdout + p.stderr


@pytest.fixture(scope="module")
def built(cell_dir):
    return synth.build(cells.cdl(NEW), OUT / "cells" / NEW)


@pytest.fixture(scope="module")
def signed_off(built, library_pex):
    """Kit DRC and LVS of the new cell and kpex of it, in parallel, beside the library's
    extracted cells its benches use; {drc, lvs, extract, pex_dir}."""
    with cf.ThreadPoolExecutor(min(3, JOBS)) as ex:
        drc = ex.submit(run_drc, built, OUT / "drc", NEW)
        lvs = ex.submit(run_lvs, built, cells.cdl(NEW), OUT / "lvs", NEW)
        kpex.ensure_venv()
        new = ex.submit(kpex.extract_one, NEW, built, None, OUT / "extract" / NEW)
        res = dict(drc=drc.result(), lvs=lvs.result(), extract=new.result())
    # the benches also use the bias cell, the reference buffer and the latches that load a
    # collector-level output pair (pl.d_load_cell): the library's one extraction of them
    for c in dict.fromkeys((cells.bias(), cells.reference(), pl.d_load_cell(NEW), pl.d_load_cell(cells.reference()))):
        (OUT / "extract" / c).mkdir(parents=True, exist_ok=True)
        shutil.copy2(library_pex / c / f"{c}.pex.sp", OUT / "extract" / c / f"{c}.pex.sp")
    res["pex_dir"] = OUT / "extract"
    return res


def test_drc_clean(signed_off):
    r = signed_off["drc"]
    assert r.errors == 0, f"{r.by_rule} (report {r.report})"


def test_lvs_match(signed_off):
    r = signed_off["lvs"]
    assert r.match, f"{r.summary} (lvsdb {r.lvsdb})"


def test_extracted(signed_off):
    r = signed_off["extract"]
    assert r["lvs"] == "LVS match" and not r["errors"] and r["caps"] > 0, r


@pytest.fixture(scope="module")
def postlayout(signed_off, monkeypatch_module):
    """reports/postlayout.md for the new cell at typ (pl.py report --cells NEW --corners typ)."""
    monkeypatch_module.setattr(pl, "PEX_DIR", signed_off["pex_dir"])
    monkeypatch_module.setattr(pl, "BUILD", OUT / "sim")
    out = OUT / "postlayout.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    rc = pl.cmd_report(argparse.Namespace(j=JOBS, cells=[NEW], corners=["typ"], out=str(out)))
    return rc, out


@pytest.fixture(scope="module")
def monkeypatch_module():
    mp = pytest.MonkeyPatch()
    yield mp
    mp.undo()


def test_postlayout_logic_vs_verilog(postlayout):
    rc, out = postlayout
    text = out.read_text()
    row = next(l for l in text.splitlines() if l.startswith(f"| {NEW} | typ | fo4 |"))
    print(row)
    assert rc == 0 and "FAILED" not in text, text[-1500:]
    assert "| yes |" in row and row.rstrip().endswith("| ok |"), row
    assert f"| {NEW} | typ |" in text.split("## Measurements per cell", 1)[1]


@pytest.fixture(scope="module")
def lef(built, cell_dir):
    return views.write_lef(built, cells.folder(NEW), load_template()["site"]["name"])


def test_lef(lef, built, cell_dir):
    assert lef == cell_dir / NEW / f"{NEW}.lef"
    assert views.check_lef_pins(lef, built) == []
    assert readers.lef_problems([lef]) == []
    _, _, pins = views.read_lef(NEW)
    for p, d, u in pins:
        if u == "SIGNAL":
            assert d.lower() == cells.facts(NEW).pins[p]["direction"], (p, d)


@pytest.fixture(scope="module")
def liberty(signed_off, lef, monkeypatch_module):
    """Liberty for typ with a 2 x 2 table (slews 10, 40 ps; loads 15, 100 fF), the new cell and
    the bias cell (VBIAS level); written to OUT."""
    monkeypatch_module.setattr(lb, "SLEWS", [10, 40])
    monkeypatch_module.setattr(lb, "LOADS", [15, 100])
    monkeypatch_module.setattr(lb, "CON_SLEW", 1)          # setup/hold table point: 40 ps, 15 fF
    monkeypatch_module.setattr(lb, "CON_LOAD", 0)
    monkeypatch_module.setattr(pl, "BUILD", OUT / "lib_sim")
    names = [cells.bias(), NEW]
    data = lb.characterise(names, ["typ"], JOBS, signed_off["pex_dir"])["typ"]
    out = OUT / "nicel_new_typ.lib"
    out.write_text(lb.liberty_text("typ", data, names))
    return out


def test_liberty_one_corner(liberty):
    assert readers.liberty_problems(liberty) == []
    L = lb.parse_lib(liberty.read_text())
    c = L["cells"][NEW]
    q = cells.facts(NEW).outputs()[0]
    rel = cells.facts(NEW).headline()["from"]
    rows = c["arcs"][(q, rel, "cell_rise")]
    assert len(rows) == 2 and all(len(r) == 2 and all(v > 0 for v in r) for r in rows), rows
    assert rows[0][1] > rows[0][0]                    # more load, more delay
    tcl = OUT / "read_new.tcl"
    tcl.write_text(f"read_liberty {liberty}\nreport_lib_cell {lb.libname('typ')}/{NEW}\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    text = p.stdout + p.stderr
    assert p.returncode == 0 and f"Cell {NEW}" in text, text
    assert not [l for l in text.splitlines() if "warning" in l.lower() or "error" in l.lower()], text


def test_datasheet(liberty, postlayout):
    res = ds.generate(OUT / "datasheets", cells=[NEW], libs={"typ": liberty}, report=postlayout[1])
    page = res[f"cells/{NEW}/{NEW}.md"]
    assert (OUT / "datasheets" / "cells" / NEW / f"{NEW}.md").read_text() == page
    assert page.startswith(f"# {NEW}\n") and cells.facts(NEW)["function"] in page
    assert f"| {cells.facts(NEW)['kit_cell']} (typ" in page and "| typ (27 C) |" in page
    assert "n/a" not in page.split("## Key figures", 1)[1].split("## Against", 1)[0], page


# ---------------------------------------------------------------- folders that are not a cell
def facts_error(tmp_path, monkeypatch, edit):
    d = copy_cell(SRC, NEW, tmp_path)
    edit(d / f"{NEW}.yaml")
    monkeypatch.setenv("NICEL_CELLS", os.pathsep.join([str(ROOT / "cells"), str(tmp_path)]))
    with pytest.raises(cells.FactsError) as e:
        cells.facts(NEW)
    return str(e.value)


def test_folder_without_facts_is_refused(tmp_path, monkeypatch):
    msg = facts_error(tmp_path, monkeypatch, lambda f: f.unlink())
    assert "no facts file" in msg and NEW in msg, msg


def test_facts_pins_not_the_cdl_ports_are_refused(tmp_path, monkeypatch):
    out = cells.facts(SRC).outputs()[0]
    msg = facts_error(tmp_path, monkeypatch, lambda f: f.write_text(
        re.sub(rf"^  {out}:.*\n", "", f.read_text(), count=1, flags=re.M)))
    assert "are not the CDL ports" in msg, msg


def test_unknown_class_is_refused(tmp_path, monkeypatch):
    msg = facts_error(tmp_path, monkeypatch, lambda f: f.write_text(
        re.sub(r"^class: .*$", "class: widget", f.read_text(), count=1, flags=re.M)))
    assert "class 'widget' is not one of" in msg, msg


def test_a_cell_in_two_directories_is_refused(tmp_path, monkeypatch):
    shutil.copytree(cells.folder(SRC), tmp_path / SRC)
    monkeypatch.setenv("NICEL_CELLS", os.pathsep.join([str(ROOT / "cells"), str(tmp_path)]))
    with pytest.raises(cells.FactsError, match=f"cell {SRC} in two directories"):
        cells.all_cells()
