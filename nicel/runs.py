"""How many runs go at once, and what a run that never ends is (one place for both).

Every pool of workers (KLayout, kpex, ngspice) is sized by jobs(): the JOBS variable the
Makefile passes down, else the CPUs this process may use (its affinity, not the machine's
count: CI runs on 2 cores of a larger machine). A limit in seconds is only ever a guard
against a hang: it raises Hung, which is never read as a verdict (pass or fail) of a check.
"""
from __future__ import annotations

import os
import subprocess


class Hung(RuntimeError):
    """A run still going when its hang guard ran out: no verdict, the run is broken."""


def jobs() -> int:
    """Workers for one pool: $JOBS if set (a positive whole number), else the usable CPUs."""
    v = os.environ.get("JOBS", "").strip()
    if v:
        if not v.isdigit() or int(v) < 1:
            raise SystemExit(f"nicel: JOBS={v!r} is not a positive whole number")
        return int(v)
    return len(os.sched_getaffinity(0))


def hung(what: str, guard: float) -> Hung:
    return Hung(f"hung: {what} still running after its {guard:.0f} s hang guard (no verdict)")


def run(cmd, *, guard: float, what: str | None = None, **kw) -> subprocess.CompletedProcess:
    """subprocess.run(cmd, **kw) with a hang guard of `guard` seconds: past it, Hung."""
    try:
        return subprocess.run(cmd, timeout=guard, **kw)
    except subprocess.TimeoutExpired:
        raise hung(what or " ".join(map(str, cmd[:3])), guard) from None
