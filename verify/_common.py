"""Shared helpers for verify.drc and verify.lvs: the kit's scripts run logged, in parallel."""
from __future__ import annotations

import os
import pathlib
import signal
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

from nicel import kit, runs

REPO = pathlib.Path(__file__).resolve().parent.parent
KIT_PYTHON = kit.kit_python()


def kit_tech() -> pathlib.Path:
    """The kit's KLayout DRC and LVS set-up (checked: a missing kit is one line naming it)."""
    return kit.require(kit.klayout_tech())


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

    `timeout` (s) is a hang guard: past it the whole process group (the kit scripts start
    klayout children) is killed, "nicel: TIMEOUT" is appended to the log and the return code
    is -9; the caller repeats the run or raises runs.Hung, never reads it as a verdict."""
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
    jobs = jobs or runs.jobs()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [ex.submit(fn, it) for it in items]
        for f in futs:
            yield f.result()



def klayout(script, *, cwd=REPO, **rd) -> subprocess.CompletedProcess:
    """Run a KLayout macro headless with the kit's PCell library (see nicel.kit)."""
    from nicel.kit import run_klayout
    return run_klayout(script, cwd=cwd, **rd)
