"""Shared helpers for verify.drc and verify.lvs (stdlib only)."""
from __future__ import annotations

import os
import pathlib
import signal
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

REPO = pathlib.Path(__file__).resolve().parent.parent
KIT_PYTHON = os.environ.get("NICEL_KIT_PYTHON", "/opt/eda/bin/python")


def kit_tech() -> pathlib.Path:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    return pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def clean_run_dir(run_dir: pathlib.Path, patterns: tuple[str, ...]) -> None:
    """Remove stale reports of an earlier run so that they are never parsed again."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for pat in patterns:
        for p in run_dir.glob(pat):
            if p.is_file():
                p.unlink()


def run_logged(cmd: list[str], run_dir: pathlib.Path, log_name: str,
               timeout: float | None = None) -> tuple[int, float, pathlib.Path]:
    """Run cmd, output to run_dir/log_name; return (returncode, seconds, log path).

    On timeout the whole process group (the kit scripts start klayout children) is killed,
    "nicel: TIMEOUT" is appended to the log and the return code is -9."""
    log = run_dir / log_name
    t0 = time.monotonic()
    with open(log, "w") as fh:
        p = subprocess.Popen(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=run_dir, start_new_session=True)
        try:
            rc = p.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            fh.write(f"\nnicel: TIMEOUT after {timeout:.0f} s\n")
            rc = -9
    return rc, time.monotonic() - t0, log


def parallel(fn, items, jobs: int | None):
    """Run fn(item) for all items, jobs at a time (each fn spawns its own process)."""
    jobs = jobs or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [ex.submit(fn, it) for it in items]
        for f in futs:
            yield f.result()



def klayout(script, *, cwd=REPO, **rd) -> subprocess.CompletedProcess:
    """Run a KLayout macro headless with the kit's PCell library (see nicel.kit)."""
    from nicel.kit import run_klayout
    return run_klayout(script, cwd=cwd, **rd)
