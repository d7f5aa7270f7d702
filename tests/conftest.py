import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from nicel import cdl, runs, synth  # noqa: E402

sys.path.insert(0, str(ROOT / "extract"))
import kpex  # noqa: E402

BUILD = ROOT / "build" / "test"
# Workers of every pool in the tests: $JOBS (make test passes it), else the usable CPUs.
JOBS = runs.jobs()


def run_folder(module, path: Path):
    """An autouse fixture giving `module.BUILD` (where its benches write each run's deck) the
    folder `path` while one test module runs, and back after it. Set at import instead, every
    module would run in the folder of the last module collected."""
    @pytest.fixture(autouse=True, scope="module")
    def _run_folder():
        old, module.BUILD = module.BUILD, Path(path)
        yield
        module.BUILD = old
    return _run_folder


def library_netlists() -> list[Path]:
    return synth.all_netlists()


def has_devices(netlist: Path) -> bool:
    return bool(cdl.parse(netlist).devices)


@pytest.fixture(scope="session")
def built_cells() -> dict[str, Path]:
    """Every library cell built once from its netlist: {cell: gds}."""
    nets = library_netlists()
    with ThreadPoolExecutor(JOBS) as ex:
        gds = list(ex.map(lambda n: synth.build(n, BUILD / "cells" / n.stem), nets))
    return {n.stem: g for n, g in zip(nets, gds)}


@pytest.fixture(scope="session")
def library_pex(built_cells) -> Path:
    """Every library cell of built_cells extracted once with kpex (post-processed and checked)
    into build/test/pex/<cell>: the directory, the one pex_dir of every later stage."""
    kpex.ensure_venv()
    out = BUILD / "pex"

    def one(cell):
        r = kpex.extract_one(cell, built_cells[cell], None, out / cell)
        assert not r["errors"], (cell, r["errors"])
    with ThreadPoolExecutor(JOBS) as ex:
        list(ex.map(one, sorted(built_cells)))
    return out


# Time per stage (test module, numbered bottom-up), printed at the end of every run.
_STAGE_TIME: dict[str, float] = {}


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    import time
    t = time.monotonic()
    yield
    key = Path(str(item.fspath)).stem
    _STAGE_TIME[key] = _STAGE_TIME.get(key, 0.0) + time.monotonic() - t


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    tr.section("time per stage")
    for k in sorted(_STAGE_TIME):
        tr.write_line(f"{k:28s} {_STAGE_TIME[k]:7.1f} s")
    tr.write_line(f"{'total':28s} {sum(_STAGE_TIME.values()):7.1f} s")
    tr.write_line(f"cores: {len(os.sched_getaffinity(0))}, workers per pool: {JOBS}")
