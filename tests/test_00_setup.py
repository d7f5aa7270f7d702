"""Set-up, before everything else: the tools the tests run, the kit, the venv, and runs that
neither share nor race.

- .ci/deps finds every tool here; with one tool (or the kit, or the flow) missing it names
  exactly that one; with none on PATH it asks Debian's packages (a stand-in apt-get that
  records the call) for the packaged ones and stops with one line naming the rest.
- A missing kit (PDK_ROOT without it, or the made-up kit name `nokit`) stops every entry point
  with one line naming the missing path, and nothing is written.
- The venv is Python 3.11 and every Makefile recipe runs it (no bare python3, no $(shell python3)).
- Pools are sized by runs.jobs() ($JOBS, else the usable CPUs); every ngspice run goes through
  nicel.kit.ngspice (one thread); every random draw is seeded; a limit in seconds is a hang
  guard that raises runs.Hung, never a verdict; no test module sets a shared run folder at import.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from nicel import kit, runs

DEPS = ROOT / ".ci" / "deps"
# what .ci/deps runs besides the tools it checks
DEPS_UTILS = ("bash", "sh", "dirname", "cat", "cut", "grep", "sort", "paste", "sed")
# tool -> Debian package .ci/deps asks for (None: not packaged by Debian)
TOOLS = {"klayout": "klayout", "ngspice": "ngspice", "iverilog": "iverilog", "vvp": "iverilog",
         "openroad": None, "sta": None, "make": "make", "git": "git"}


def fake_path(tmp: Path, tools) -> Path:
    """A PATH folder holding .ci/deps' utilities, the named real tools, this Python as python3.11,
    kpex's Python as python3.13 (if 'kpex-python' in tools) and an apt-get that only records."""
    b = tmp / "bin"
    b.mkdir()
    for t in (*DEPS_UTILS, *[t for t in tools if t in TOOLS]):
        os.symlink(shutil.which(t), b / t)
    os.symlink(os.path.realpath(sys.executable), b / "python3.11")
    if "kpex-python" in tools:
        found = subprocess.run(["sh", "extract/kpex_python.sh"], cwd=ROOT, capture_output=True, text=True)
        os.symlink(found.stdout.strip(), b / "python3.13")
    (b / "apt-get").write_text(f'#!/bin/sh\necho "$@" >> {tmp}/apt.log\n')
    (b / "apt-get").chmod(0o755)
    return b


def deps(tmp: Path, bindir: Path, *args, **env):
    e = {"PATH": str(bindir), "PDK_ROOT": str(kit.pdk_root()), "NICEL_KIT_PYTHON": kit.kit_python(),
         "FLOW_HOME": str(kit.flow_platform().parent.parent), **env}
    return runs.run(["/bin/bash", str(DEPS), *args], env=e, cwd=ROOT, capture_output=True, text=True,
                    guard=300)


def missing_line(p) -> str:
    lines = [l for l in p.stderr.splitlines() if l.startswith("deps: missing:")]
    assert p.returncode != 0 and len(lines) == 1, (p.returncode, p.stdout, p.stderr)
    return lines[0]


def test_deps_finds_every_tool_here():
    p = runs.run(["bash", str(DEPS), "--check"], cwd=ROOT, capture_output=True, text=True, guard=300)
    assert p.returncode == 0 and "deps: every tool found" in p.stdout, p.stdout + p.stderr


@pytest.mark.parametrize("gone", [*TOOLS, "kpex-python", "kit-python", "kit", "flow"])
def test_deps_names_the_one_missing_tool(tmp_path, gone):
    b = fake_path(tmp_path, [t for t in [*TOOLS, "kpex-python"] if t != gone])
    env = {"kit-python": {"NICEL_KIT_PYTHON": str(tmp_path / "no-python")}, "kit": {"PDK_ROOT": str(tmp_path / "no-pdk")},
           "flow": {"FLOW_HOME": str(tmp_path / "no-flow")}}.get(gone, {})
    line = missing_line(deps(tmp_path, b, "--check", **env))
    named = line.split(": ", 2)[2].split("; ")
    assert len(named) == 1, line
    want = {"kpex-python": "Python >= 3.12 with venv", "kit-python": str(tmp_path / "no-python"),
            "kit": str(tmp_path / "no-pdk" / kit.NAME), "flow": str(tmp_path / "no-flow")}.get(gone, gone)
    assert want in named[0], line
    assert not (tmp_path / "apt.log").exists()


def test_deps_installs_what_debian_packages_and_names_the_rest(tmp_path):
    b = fake_path(tmp_path, [])
    empty = tmp_path / "empty"
    empty.mkdir()
    p = deps(tmp_path, b, PDK_ROOT=str(empty), FLOW_HOME=str(empty), NICEL_KIT_PYTHON=str(tmp_path / "no-python"))
    asked = (tmp_path / "apt.log").read_text().split()
    packaged = sorted({*filter(None, TOOLS.values()), "python3-venv"})
    assert asked == ["install", "-y", "-q", *packaged], asked
    line = missing_line(p)
    for t, pkg in TOOLS.items():
        assert (f"{t} (Debian package {pkg} did not install)" if pkg else f"{t} ") in line, (t, line)
    assert str(empty / kit.name()) in line and str(empty / "platforms" / kit.name()) in line, line
    assert str(tmp_path / "no-python") in line, line


def test_deps_check_only_installs_nothing(tmp_path):
    line = missing_line(deps(tmp_path, fake_path(tmp_path, []), "--check"))
    assert "ngspice (Debian package ngspice: bash .ci/deps installs it)" in line, line
    assert not (tmp_path / "apt.log").exists()


# ---------------------------------------------------------------- a missing kit
BUF = sorted((ROOT / "cells").glob("nicel__buf_ef_1/*.cdl"))[0]
ARRAY = sorted((ROOT / "arrays").glob("*/*.cdl"))[0]
ENTRY_POINTS = {   # every stage's command line, each with its output under OUT where it has one
    "build": [sys.executable, "-m", "nicel", "build", str(BUF), "--out", "OUT"],
    "array": [sys.executable, "-m", "nicel", "array", str(ARRAY), "--out", "OUT"],
    "views": [sys.executable, "-m", "nicel", "views", "--build", "OUT"],
    "drc": [sys.executable, "-m", "verify.drc", "x.gds", "--out", "OUT"],
    "lvs": [sys.executable, "-m", "verify.lvs", "x.gds", "--out", "OUT"],
    "schematic": [sys.executable, "bench/run_schematic.py", "--only", BUF.stem, "--corner", "typ", "--build", "OUT"],
    "extract": [sys.executable, "extract/kpex.py", "extract", BUF.stem],
    "postlayout": [sys.executable, "postlayout/pl.py", "report", "--cells", BUF.stem, "--out", "OUT"],
    "liberty": [sys.executable, "views/liberty.py", "char", "-j", "1"],
    "datasheets": [sys.executable, "views/datasheet.py", "--out", "OUT"],
    "block": [sys.executable, "block/run.py", "--out", "OUT"],
}


# where the entry points without an output option write (the others write under OUT only)
DEFAULT_OUT = {"extract": ROOT / "build" / "extract", "liberty": ROOT / "build" / "liberty"}


def tree(root: Path, skip=("build",)) -> dict[str, int]:
    """Every file and folder under root (but .git, the venvs, caches and `skip`): its mtime.
    The repository's build/ is left out (a build running beside the tests writes there): its
    top-level names and the entry point's own default folder are compared instead."""
    out = {}
    for d, dirs, files in os.walk(root):
        dirs[:] = [x for x in dirs if x not in (".git", ".venv", "kpex-venv", "__pycache__", ".pytest_cache")
                   and not (d == str(root) and x in skip)]
        for n in files + dirs:
            p = os.path.join(d, n)
            out[p] = os.lstat(p).st_mtime_ns
    return out


def written(entry) -> dict:
    build = ROOT / "build"
    return {"repo": tree(ROOT), "build": sorted(os.listdir(build)) if build.exists() else [],
            "default": tree(DEFAULT_OUT[entry], ()) if DEFAULT_OUT.get(entry, build / "-").exists() else {}}


@pytest.mark.parametrize("case", ["no kit under PDK_ROOT", "kit nokit"])
@pytest.mark.parametrize("entry", sorted(ENTRY_POINTS))
def test_missing_kit_is_one_line_naming_it_and_nothing_is_written(tmp_path, case, entry):
    empty = tmp_path / "pdk"
    empty.mkdir()
    env = dict(os.environ, PDK_ROOT=str(empty)) if case.startswith("no kit") else dict(os.environ, NICEL_KIT="nokit")
    gone = empty / kit.NAME if case.startswith("no kit") else kit.pdk_root() / "nokit"
    out = tmp_path / "out"
    cmd = [str(out) if a == "OUT" else a for a in ENTRY_POINTS[entry]]
    before = written(entry)
    p = runs.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, guard=600)
    assert p.returncode != 0, (p.stdout, p.stderr)
    err = p.stderr.strip().splitlines()
    assert len(err) == 1 and err[0].startswith(f"nicel: kit file missing: {gone} "), p.stderr
    assert not out.exists() and written(entry) == before


# ---------------------------------------------------------------- the venv and the recipes
def bare_python(text: str) -> list[str]:
    """Recipe lines (and $(shell ...) calls) of a makefile that run a Python other than the venv's
    $(PYTHON): a bare python/python3. The venv itself is made by $(PYTHON_BASE), kpex's by its own."""
    bad = []
    for i, l in enumerate(text.splitlines(), 1):
        if (l.startswith("\t") or "$(shell" in l) and re.search(r"(^|[\s;&|(`@])python3?(\.\d+)?(\s|$)", l):
            bad.append(f"{i}: {l.strip()}")
    return bad


MAKEFILES = [ROOT / "Makefile", *sorted(ROOT.glob("*/*.mk"))]


@pytest.mark.parametrize("mk", MAKEFILES, ids=lambda p: str(p.relative_to(ROOT)))
def test_every_recipe_runs_the_venv_python(mk):
    assert bare_python(mk.read_text()) == []


@pytest.mark.parametrize("line", ["\tpython3 views/liberty.py write", "X = $(shell python3 -m nicel cells)",
                                  "\tcd x && python views/a.py", "\t@python3.13 -m y"])
def test_a_recipe_with_a_bare_python_is_caught(line):
    assert bare_python("all:\n" + line + "\n") != []


def test_the_venv_is_python_3_11():
    mk = (ROOT / "Makefile").read_text()
    assert re.search(r"^PYTHON_BASE \?= python3\.11$", mk, re.M) and "$(PYTHON_BASE) -m venv $(VENV)" in mk
    assert Path(sys.prefix) == ROOT / ".venv" and sys.version_info[:2] == (3, 11), (sys.prefix, sys.version)


# ---------------------------------------------------------------- runs
def test_jobs_honour_JOBS_else_the_usable_cpus(monkeypatch):
    monkeypatch.setenv("JOBS", "3")
    assert runs.jobs() == 3
    monkeypatch.delenv("JOBS")
    assert runs.jobs() == len(os.sched_getaffinity(0))
    for bad in ("0", "two", "-1"):
        monkeypatch.setenv("JOBS", bad)
        with pytest.raises(SystemExit, match="JOBS"):
            runs.jobs()


def test_a_run_past_its_hang_guard_is_hung_not_a_verdict():
    with pytest.raises(runs.Hung, match=r"^hung: sleep infinity still running"):
        runs.run(["sleep", "infinity"], guard=0.5)


def test_ngspice_runs_one_thread_through_the_kit():
    env = kit.spice_env()
    assert env["OMP_NUM_THREADS"] == "1" and env["PDK"] == kit.name()


SOURCES = [p for d in ("nicel", "bench", "postlayout", "views", "extract", "block", "verify", "tests")
           for p in sorted((ROOT / d).rglob("*.py"))]


def grep(pattern, files=SOURCES, skip=()):
    rx = re.compile(pattern)
    return [f"{p.relative_to(ROOT)}:{i}: {l.strip()}" for p in files if p not in skip
            for i, l in enumerate(p.read_text().splitlines(), 1) if rx.search(l) and not l.lstrip().startswith("#")]


def test_every_ngspice_run_goes_through_the_kit():
    assert grep(r"""["']ngspice["'],\s*["']-b["']""", skip=[ROOT / "nicel" / "kit.py"]) == []


def test_every_random_draw_is_seeded():
    # random.Random(seed) only: no SystemRandom, no draw from the module's unseeded generator
    this = [Path(__file__)]
    assert grep(r"SystemRandom|random\.(random|choice|choices|sample|shuffle|randrange|randint|uniform|seed)\(", skip=this) == []
    assert grep(r"random\.Random\(\s*\)", skip=this) == []


def test_no_test_judges_by_seconds():
    this = Path(__file__)
    tests = [p for p in SOURCES if p.parent.name == "tests" and p != this]
    assert grep(r"assert.*(monotonic|time\.time|perf_counter)", tests) == []
    # a subprocess limit in seconds is a hang guard: runs.run(..., guard=S), which raises Hung
    assert grep(r"timeout=", tests) == []


def test_no_test_module_sets_a_shared_run_folder_at_import():
    # conftest.run_folder gives each module its folder while it runs, and back
    tests = [p for p in SOURCES if p.parent.name == "tests"]
    assert grep(r"^\w[\w.]*\.BUILD\s*=", tests) == []
