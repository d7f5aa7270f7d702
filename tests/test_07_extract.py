"""Extraction stage (extract/): kpex 2.5D on the reference buffer and the bias cell (picked by
their facts), from the library's one extraction of the cells built from their CDLs
(conftest library_pex); the post-processed netlist has the hand CDL's ports (same order, then sub!) and device
count per model; the extracted buffer simulates in ngspice (DC op, outputs switch on a
differential step); a damaged netlist is caught by the check."""
import json
import sys
from pathlib import Path

import pytest

from conftest import BUILD, ROOT
from nicel import cells

sys.path.insert(0, str(ROOT / "extract"))
import kpex  # noqa: E402

BUF, BIAS = cells.reference(), cells.bias()
CELLS = [BUF, BIAS]
OUT = BUILD / "extract"


@pytest.fixture(scope="module")
def extracted(library_pex):
    """{cell: (pex netlist, hand CDL, notes)} of both cells, from the library's one extraction."""
    def one(cell):
        r = json.loads((library_pex / cell / "result.json").read_text())
        print(f"kpex {cell}: {r['seconds']:.1f} s, {r['lvs']}; {r['notes']}")
        return cell, (Path(r["pex"]), kpex.cdl_of(cell), r["notes"])
    return dict(map(one, CELLS))


@pytest.mark.parametrize("cell", CELLS)
def test_ports_and_device_count(extracted, cell):
    pex, cdl, _ = extracted[cell]
    hand = kpex.read_cell(cdl, cell)
    got = kpex.read_cell(pex, cell)
    assert got.ports == hand.ports + ["sub!"]
    assert got.count() == hand.count()
    assert kpex.check(pex, cdl, cell) == []
    assert got.caps, "no parasitic capacitors extracted"


def test_smoke_dc_and_step(extracted):
    r = kpex.smoke(extracted[BUF][0], extracted[BIAS][0], OUT / "smoke")
    print(r)
    assert -1.6 < r["vbias"] < -1.1                  # one Vbe + degeneration above VEE
    assert 1.0e-3 < abs(r["iee"]) < 5e-3             # buffer + bias cell supply current
    assert r["y0"] - r["yn0"] > 0.2                  # before the step: Y high
    assert r["yn1"] - r["y1"] > 0.2                  # after it: Y low
    assert 0 < r["tdf"] < 50e-12 and 0 < r["tdr"] < 50e-12


def test_damaged_netlist_caught(extracted, tmp_path):
    pex, cdl, _ = extracted[BUF]
    lines = pex.read_text().splitlines()
    i = next(k for k, l in enumerate(lines) if " npn13G2 " in l)
    (tmp_path / "del.sp").write_text("\n".join(lines[:i] + lines[i + 1:]) + "\n")
    errs = kpex.check(tmp_path / "del.sp", cdl)
    assert any("npn13G2" in e for e in errs), errs
    j = next(k for k, l in enumerate(lines) if " rppd " in l)
    lines[j] = lines[j].replace(" rppd ", " rsil ")
    (tmp_path / "type.sp").write_text("\n".join(lines) + "\n")
    errs = kpex.check(tmp_path / "type.sp", cdl)
    assert any("rsil" in e for e in errs) and any("rppd" in e for e in errs), errs
    k = next(k for k, l in enumerate(lines) if l.startswith(".SUBCKT"))
    tok = lines[k].split()
    tok[2], tok[3] = tok[3], tok[2]                 # A <-> AN
    lines[k] = " ".join(tok)
    (tmp_path / "ports.sp").write_text("\n".join(lines) + "\n")
    assert any("ports" in e for e in kpex.check(tmp_path / "ports.sp", cdl))


def test_post_rejects_unknown_parameter(library_pex, tmp_path):
    cell = BIAS
    raw = next((library_pex / cell / "kpex").glob("*/*_k25d_pex_netlist.spice"))
    bad = tmp_path / "raw.spice"
    bad.write_text(raw.read_text().replace(" npn13G2 ", " npn13G2 foo=1 ", 1))
    with pytest.raises(ValueError, match="foo"):
        kpex.post(bad, kpex.cdl_of(cell), tmp_path / "out.sp", cell)
