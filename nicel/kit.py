"""Where the kit is, and how its KLayout macros are run (one place for both)."""
from __future__ import annotations

import os
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def klayout_path() -> Path:
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout"


def run_klayout(script, *, cwd=ROOT, **rd) -> subprocess.CompletedProcess:
    """Run a KLayout macro headless with the kit's PCell library on the path.

    The kit's PCell code writes fixed file names into TMPDIR, so every run gets its own."""
    cmd = [os.environ.get("KLAYOUT", "klayout"), "-zz", "-r", str(ROOT / script)]
    for k, v in rd.items():
        cmd += ["-rd", f"{k}={v}"]
    with tempfile.TemporaryDirectory(prefix="nicel-") as td:
        env = dict(os.environ, KLAYOUT_PATH=str(klayout_path()), TMPDIR=td)
        return subprocess.run(cmd, capture_output=True, text=True, cwd=cwd, env=env)
