import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from nicel import cdl, synth  # noqa: E402

BUILD = ROOT / "build" / "test"


def library_netlists() -> list[Path]:
    return synth.all_netlists()


def has_devices(netlist: Path) -> bool:
    return bool(cdl.parse(netlist).devices)


@pytest.fixture(scope="session")
def built_cells() -> dict[str, Path]:
    """Every library cell built once from its netlist: {cell: gds}."""
    nets = library_netlists()
    with ThreadPoolExecutor(os.cpu_count()) as ex:
        gds = list(ex.map(lambda n: synth.build(n, BUILD / "cells" / n.stem), nets))
    return {n.stem: g for n, g in zip(nets, gds)}
