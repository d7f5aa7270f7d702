"""Where the kit is, and how its tools are run: the one place that names the kit.

The kit is the folder NAME under $PDK_ROOT (default /opt/pdk). The library is drawn for
IHP SG13G2 only; $NICEL_KIT names another folder for the kit (a test gives a made-up name
to see the error). Every stage asks here for the kit's paths; an entry point calls require()
before it writes anything, so a missing kit is one line naming the missing path.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import runs

ROOT = Path(__file__).resolve().parent.parent
NAME = "ihp-sg13g2"          # the kit this library is drawn for (its folder under PDK_ROOT)
KPEX_PDK = "ihp_sg13g2"      # klayout-pex's name for the kit's technology (kpex --pdk)


class KitMissing(SystemExit):
    """The kit, or a file of it a stage needs, is not where PDK_ROOT and the kit name say."""


def name() -> str:
    return os.environ.get("NICEL_KIT") or NAME


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def rel(*parts) -> str:
    """A kit file's path below PDK_ROOT, as reports and rule tables cite it."""
    return "/".join([name(), *map(str, parts)])


def path(*parts) -> Path:
    """A kit path (not checked: see require)."""
    return pdk_root() / rel(*parts)


def require(want: Path) -> Path:
    """`want` (a path of the kit's), raising KitMissing naming the first missing path: the
    kit folder, then `want`."""
    for p in (path(), want):
        if not p.exists():
            raise KitMissing(f"nicel: kit file missing: {p} (PDK_ROOT={pdk_root()}, kit {name()}; "
                             f"set PDK_ROOT to the folder holding {name()})")
    return want


def klayout_path() -> Path:
    """KLAYOUT_PATH for the kit's PCells (library SG13_dev)."""
    return path("libs.tech", "klayout")


def klayout_tech() -> Path:
    """The kit's KLayout DRC and LVS set-up (run_drc.py, run_lvs.py)."""
    return path("libs.tech", "klayout", "tech")


def ngspice_dir() -> Path:
    """The kit's ngspice models, OSDI files and .spiceinit."""
    return path("libs.tech", "ngspice")


def stdcell(*parts) -> Path:
    """A file of the kit's CMOS standard cells (tech LEF, GDS, Liberty)."""
    return path("libs.ref", "sg13g2_stdcell", *parts)


def tech_lef() -> Path:
    return stdcell("lef", "sg13g2_tech.lef")


def itf(corner="typ") -> Path:
    """The kit's interconnect technology file of a corner (typ, ...)."""
    return path("libs.tech", "parasitics", "itf", f"sg13g2_{corner}.itf")


def flow_platform() -> Path:
    """The OpenROAD flow's platform of the kit."""
    return Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow") / "platforms" / name()


def kit_python() -> str:
    """The Python that runs the kit's run_drc.py and run_lvs.py (it has the klayout module)."""
    return os.environ.get("NICEL_KIT_PYTHON") or os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"


def run_klayout(script, *, cwd=ROOT, **rd) -> subprocess.CompletedProcess:
    """Run a KLayout macro headless with the kit's PCell library on the path.

    The kit's PCell code writes fixed file names into TMPDIR, so every run gets its own."""
    cmd = [os.environ.get("KLAYOUT", "klayout"), "-zz", "-r", str(ROOT / script)]
    for k, v in rd.items():
        cmd += ["-rd", f"{k}={v}"]
    with tempfile.TemporaryDirectory(prefix="nicel-") as td:
        env = dict(os.environ, KLAYOUT_PATH=str(require(klayout_path())), TMPDIR=td)
        return subprocess.run(cmd, capture_output=True, text=True, cwd=cwd, env=env)


def spice_env() -> dict:
    """ngspice's environment: the kit's .spiceinit reads PDK_ROOT and PDK. One thread per
    ngspice: the benches run as parallel processes, and libgomp's default active wait made
    4+ concurrent ngspice runs ~20x slower on a loaded 8-core machine."""
    return dict(os.environ, PDK=name(), PDK_ROOT=str(pdk_root()),
                OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")


def ngspice(d, deck: str, *, guard: float) -> subprocess.CompletedProcess:
    """Run `deck` as d/deck.sp with the kit's .spiceinit (copied unless d has one), one thread;
    stdout and stderr also to d/ngspice.log. Still running after `guard` s: runs.Hung."""
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    if not (d / ".spiceinit").exists():
        shutil.copy(require(ngspice_dir() / ".spiceinit"), d / ".spiceinit")
    (d / "deck.sp").write_text(deck)
    p = runs.run(["ngspice", "-b", "deck.sp"], guard=guard, what=f"ngspice in {d}", cwd=d,
                 env=spice_env(), capture_output=True, text=True)
    (d / "ngspice.log").write_text(p.stdout + p.stderr)
    return p
