"""Compatibility bench on extracted cells (spec §3.1, postlayout/compat.py): every
(output level, input level) pair the pin-level plan allows, an extracted driver into an
extracted receiver, in both output stages at typ, slow and fast: logic, swing, receiver
levels and Vce; a latch drives a latch (QC into D) in every chain. A damaged chain with a pair
the plan forbids (a buffer's E-level Y into a latch's D), reconnected here in a copy of the
chain, must fail."""
import concurrent.futures as cf
import copy
import sys

import pytest

from conftest import BUILD, JOBS, ROOT, run_folder

sys.path.insert(0, str(ROOT / "postlayout"))
import compat  # noqa: E402
import pl  # noqa: E402
from nicel import cells  # noqa: E402

OUT = BUILD / "postlayout"            # the same extraction directory as test_09
sim_folder = run_folder(pl, OUT / "sim")


@pytest.fixture(scope="module")
def pex_dir(library_pex):
    """The cells the chains use, from the library's one extraction (conftest)."""
    pl.PEX_DIR = library_pex
    return pl.PEX_DIR


def e_output_into_d(chain: compat.Chain) -> compat.Chain:
    """A copy of the chain with the last latch's D/DN taken from the data buffer's E-level Y/YN
    instead of its C-level YC/YCN (a pair spec §3.1 forbids); the pair it judged on YC/YCN is
    judged on Y/YN."""
    bad = copy.deepcopy(chain)
    bufs = [p for _, c, p in bad.insts if cells.facts(c).cls == "buffer"]
    latch, drv = next((p, b) for _, c, p in bad.insts if cells.facts(c).cls == "latch"
                      for b in bufs if b["YC"] == p["D"])
    old = (latch["D"], latch["DN"])
    latch["D"], latch["DN"] = drv["Y"], drv["YN"]
    bad.pairs = [(w, drv["Y"], drv["YN"], lvl) if (a, b) == old else (w, a, b, lvl) for w, a, b, lvl in bad.pairs]
    assert old != (latch["D"], latch["DN"]) and (drv["Y"], drv["YN"], "C") in [p[1:] for p in bad.pairs]
    return bad


@pytest.fixture(scope="module")
def chains(pex_dir):
    with cf.ProcessPoolExecutor(JOBS) as ex:
        J = {(s, c): ex.submit(compat.chain, s, c) for s in compat.stages() for c in pl.rs.CORNERS}
        J[("damaged", "typ")] = ex.submit(compat.run, e_output_into_d(compat.build("ef", "typ")),
                                          "compat_ef_typ_e_into_d")
        return {k: f.result() for k, f in J.items()}


def test_both_stages_every_corner(chains):
    assert {s for s, _ in chains} >= {"ef", "fccs"}
    assert {c for _, c in chains} >= set(pl.rs.CORNERS)


@pytest.mark.parametrize("stage", ["ef", "fccs"])
def test_every_allowed_pair_passes(chains, stage):
    for corner in pl.rs.CORNERS:
        r = chains[(stage, corner)]
        kinds = {x["what"].split()[0] for x in r["rows"]}
        assert kinds == {"E->E", "C->C"}, kinds
        assert any("QC ->" in x["what"] and "D" in x["what"] for x in r["rows"])   # latch into latch
        assert r["fails"] == [], r["fails"]


def test_e_output_into_d_is_caught(chains):
    r = chains[("damaged", "typ")]
    assert r["fails"], "a buffer's E-level output on a latch D passed the bench"
    # caught for the reason that names it: the D net outside the C-level window, Vce over the limit
    assert any("YC -> " in f and "C-level window" in f for f in r["fails"]), r["fails"]
    assert any("Vce" in f for f in r["fails"]), r["fails"]


def test_a_hung_simulation_is_no_verdict(pex_dir, monkeypatch):
    """An ngspice run past its hang guard stops the bench as "hung"; it is never read as a
    failed check (nor as a passed one)."""
    def hangs(tag, *a, **k):
        raise pl.rs.runs.hung(f"ngspice in {tag}", 3600)
    monkeypatch.setattr(pl, "ngspice", hangs)
    with pytest.raises(pl.rs.runs.Hung, match="^hung: "):
        compat.run(compat.build("ef", "typ"), "compat_hung")
