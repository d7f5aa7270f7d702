"""Mutation test of the synthesiser's input handling (spec §10).

Every library cell's CDL (nicel.synth.all_netlists(), except the filler: it has no devices
to mutate and no circuit for LVS) is damaged by each of a fixed set of mutation classes, with
a fixed seed (SEED), one mutant per class and cell, written to build/test/mutation/ (never into
the repository). For each mutant exactly one outcome is allowed:

  error  the synthesiser stops with a clean CdlError/SynthError whose message starts with
         `<mutant file>:<line>:`, before anything is built, and leaves no GDS behind;
  clean  a cell is built, and it passes kit DRC (0 errors, verify.drc) and kit LVS (match,
         verify.lvs) against the *mutant* netlist: the cell is what the mutant says.

Anything else fails the test: a cell that builds and fails DRC or LVS (a silent bad cell), a
traceback (any exception that is not CdlError/SynthError), an error without file:line, or a
GDS left behind by a failed build.

Budget (CI may have 2 cores, the file must stay under ~4 min there): every mutant goes through
nicel.synth.build (the classes that must error stop before KLayout, in milliseconds); mutants
that do build are signed off with DRC and LVS, two runs at a time. To bound that, the classes
whose mutants may build (BUILD_CLASSES) run on a seeded choice of cells (random.Random(SEED)):
terminal moved on one seeded cell of every facts class (it found the silent bad cells; the
library has two drives and two output stages of each function), device deleted on two, ports
swapped and very long line on one each (they built clean on every cell and three seeds during
development); the other six classes run on every cell.

The counts per class and outcome are printed (pytest -s) and written to
build/test/mutation/summary.txt. The test can fail: test_a_silent_bad_cell_is_reported switches
the parameter check off (monkeypatch) and classify() reports the cell that an out-of-range rppd
then builds as a silent bad cell (kit DRC and LVS reject it);
test_crashes_and_errors_without_line_are_reported feeds classify() a traceback, an error
without file:line and a failed build that leaves a GDS.
"""
from __future__ import annotations

import random
import re
import shutil
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import pytest

from nicel import cdl, cells, devrules, synth
from verify._common import parallel
from verify.drc import run_drc_apart
from verify.lvs import run_lvs

SEED = 15
OUT = synth.ROOT / "build" / "test" / "mutation"
JOBS = 2   # CI has 2 cores; each DRC/LVS run is one kit process


# ---- mutation classes: (text lines, parsed circuit, rng) -> mutated lines -------------------

def _replace_word(line: str, index: int, new: str) -> str:
    words = line.split()
    words[index] = new
    return " ".join(words)


def param_out_of_range(lines, c, rng, table):
    """A device parameter scaled (x100 or /100, more if needed) until it is outside the kit limit."""
    cands = [(d, p) for d in c.devices for p in d.params if p in table[d.type]["params"]]
    d, p = rng.choice(cands)
    e = table[d.type]["params"][p]
    words = lines[d.line - 1].split()
    i = next(k for k, w in enumerate(words) if w.startswith(p + "="))
    v = d.params[p]
    if e["kind"] == "whole":
        new = "0" if rng.random() < 0.5 else str(int(v) * 100)
    else:
        m = re.fullmatch(r"([0-9.eE+-]+)(\w*)", v)
        x, suffix = float(m.group(1)), m.group(2)
        scale = 1e-12 if e["unit"] == "um2" else 1e-6
        lo = e["equal"]["value"] if e["kind"] == "fixed" else e["min"]["value"]
        hi = e["equal"]["value"] if e["kind"] == "fixed" else e["max"]["value"]
        up = rng.random() < 0.5
        f = 1.0
        while True:
            f = f * 100 if up else f / 100
            si = devrules.spice_number(f"{x * f:g}{suffix}") / scale
            if (si > hi * 1.0001) if up else (si < lo * 0.9999):
                break
        new = f"{x * f:g}{suffix}"
    words[i] = f"{p}={new}"
    lines[d.line - 1] = " ".join(words)
    return lines


def terminal_moved(lines, c, rng, table):
    """One device terminal moved to another net of the cell."""
    d = rng.choice(c.devices)
    t = rng.choice(list(d.nets))
    nets = sorted({n for x in c.devices for n in x.nets.values()} | set(c.ports))
    new = rng.choice([n for n in nets if n != d.nets[t]])
    k = list(d.nets).index(t)
    lines[d.line - 1] = _replace_word(lines[d.line - 1], 1 + k, new)
    return lines


def device_deleted(lines, c, rng, table):
    """One device line removed (with the match lines that name it)."""
    d = rng.choice(c.devices)
    drop = {d.line - 1} | {no - 1 for _, names, no in c.matches if d.name in names}
    return [l for i, l in enumerate(lines) if i not in drop]


def port_renamed(lines, c, rng, table):
    """One port renamed on the .SUBCKT line only."""
    k = rng.randrange(len(c.ports))
    lines[c.line - 1] = _replace_word(lines[c.line - 1], 2 + k, c.ports[k] + "_R")
    return lines


def ports_swapped(lines, c, rng, table):
    """Two ports swapped on the .SUBCKT line. The cell built from it is the same layout and its
    own LVS pairs pins by name, so it is a clean cell; the swap is a fault only where a parent
    instantiates the cell by position, and there LVS catches it (tests/test_04_cells.py::
    test_lvs_catches_ports_swapped_in_the_subckt_line)."""
    a, b = rng.sample(range(len(c.ports)), 2)
    words = lines[c.line - 1].split()
    words[2 + a], words[2 + b] = words[2 + b], words[2 + a]
    lines[c.line - 1] = " ".join(words)
    return lines


def duplicate_device_name(lines, c, rng, table):
    """One device given the name of another device of the same kind."""
    d = rng.choice([x for x in c.devices if any(y.name[0] == x.name[0] and y is not x for y in c.devices)])
    other = rng.choice([y for y in c.devices if y.name[0] == d.name[0] and y is not d])
    lines[d.line - 1] = _replace_word(lines[d.line - 1], 0, other.name)
    return lines


def line_cut(lines, c, rng, table):
    """A device line cut in half (the second half on a line of its own)."""
    d = rng.choice(c.devices)
    s = lines[d.line - 1]
    return lines[:d.line - 1] + [s[:len(s) // 2], s[len(s) // 2:]] + lines[d.line:]


def non_ascii(lines, c, rng, table):
    """A non-ASCII character inserted into a device or .SUBCKT line."""
    no = rng.choice([d.line for d in c.devices] + [c.line]) - 1
    s = lines[no]
    at = rng.randrange(1, len(s))
    lines[no] = s[:at] + rng.choice(["\u00b5", "\u00e9", "\u00a0", "\u2013", "\u03a9"]) + s[at:]
    return lines


def long_line(lines, c, rng, table):
    """An internal net renamed, everywhere, to a 5000-character name (very long device lines)."""
    internal = sorted({n for d in c.devices for n in d.nets.values()} - set(c.ports) - {cdl.SUBSTRATE})
    old = rng.choice(internal)
    new = "n" + "x" * 4999
    for d in c.devices:
        if old in d.nets.values():
            words = lines[d.line - 1].split()
            lines[d.line - 1] = " ".join(new if (0 < k <= len(d.nets) and w == old) else w
                                         for k, w in enumerate(words))
    return lines


def unknown_model(lines, c, rng, table):
    """A device's model replaced by one Nicel does not know (kit models among them)."""
    d = rng.choice(c.devices)
    k = 1 + len(d.nets)
    new = rng.choice(["npn13G3", "npn13G2L", "rppd_x", "sg13_hv_nmos", "rhigh", "pnpMPA"])
    lines[d.line - 1] = _replace_word(lines[d.line - 1], k, new)
    return lines


CLASSES = {f.__name__: f for f in (param_out_of_range, terminal_moved, device_deleted, port_renamed,
                                   ports_swapped, duplicate_device_name, line_cut, non_ascii,
                                   long_line, unknown_model)}
# classes whose mutants may build, and on how many seeded cells each runs (None: every cell)
# "class": one seeded cell of every facts class (buffer, latch, bias, tap ...): the library has
# two drives and two output stages of each logic function, built by the same code
BUILD_CLASSES = {"terminal_moved": "class", "device_deleted": 2, "ports_swapped": 1, "long_line": 1}


@dataclass
class Mutant:
    cls: str
    cell: str
    path: Path
    out: Path
    outcome: str = ""     # error | clean | FAIL:...
    detail: str = ""
    gds: Path | None = None


def mutable_netlists() -> list[Path]:
    return [n for n in synth.all_netlists() if cdl.parse(n).devices]


def make_mutants(root: Path, seed: int = SEED, every_cell: bool = False) -> list[Mutant]:
    """One mutant per class and cell; BUILD_CLASSES on their seeded cells unless every_cell."""
    rng = random.Random(seed)
    table = devrules.load(synth.DEVICE_TABLE)
    nets = mutable_netlists()
    out = []
    for name, fn in CLASSES.items():
        k = BUILD_CLASSES.get(name)
        if k == "class" and not every_cell:
            by_cls = {}
            for n in nets:
                by_cls.setdefault(cells.facts(n.stem).cls, []).append(n)
            chosen = sorted(rng.choice(v) for _, v in sorted(by_cls.items()))
        else:
            chosen = sorted(rng.sample(nets, k)) if k and not every_cell else nets
        for n in chosen:
            c = cdl.parse(n)
            lines = n.read_text().split("\n")
            mutated = fn(list(lines), c, rng, table)
            assert mutated != lines, (name, n)
            d = root / name / c.name
            shutil.rmtree(d, ignore_errors=True)
            d.mkdir(parents=True)
            p = d / f"{c.name}.cdl"
            p.write_text("\n".join(mutated))
            out.append(Mutant(name, c.name, p, d / "out"))
    return out


def build_one(m: Mutant) -> Mutant:
    """Outcome of the synthesiser on one mutant (sign-off comes after)."""
    try:
        m.gds = synth.build(m.path, m.out)
    except (cdl.CdlError, synth.SynthError) as e:
        msg = str(e)
        left = list(m.out.rglob("*.gds")) if m.out.exists() else []
        if left:
            m.outcome, m.detail = "FAIL:gds left behind", f"{msg} / {left}"
        elif not re.match(re.escape(str(m.path)) + r":\d+: ", msg) or "\n" in msg:
            m.outcome, m.detail = "FAIL:error without file:line", msg
        else:
            m.outcome, m.detail = "error", msg
    except Exception as e:  # noqa: BLE001 -- a traceback is a finding, reported as such
        import traceback
        m.outcome, m.detail = "FAIL:traceback", "".join(traceback.format_exception(e))[-1500:]
    return m


def sign_off(m: Mutant, drc) -> Mutant:
    lvs = run_lvs(m.gds, m.path, m.out / "lvs", m.cell)
    if drc.errors == 0 and lvs.match:
        m.outcome, m.detail = "clean", f"DRC 0, LVS match ({drc.seconds + lvs.seconds:.0f} s)"
    else:
        m.outcome = "FAIL:silent bad cell"
        m.detail = f"DRC {drc.errors} {drc.by_rule}; LVS {lvs.summary}"
    return m


def classify(mutants: list[Mutant], jobs: int = JOBS) -> list[Mutant]:
    mutants = list(parallel(build_one, mutants, jobs))
    built = [m for m in mutants if m.gds is not None and not m.outcome]
    if built:                      # kit DRC of every built mutant alone, in one run when clean
        drc = run_drc_apart([m.gds for m in built], OUT / "drc", jobs)
        list(parallel(lambda md: sign_off(*md), list(zip(built, drc)), jobs))
    return mutants


def summary(mutants: list[Mutant]) -> str:
    outcomes = sorted({m.outcome for m in mutants})
    count = Counter((m.cls, m.outcome) for m in mutants)
    w = max(len(c) for c in CLASSES)
    rows = [f"{'class':{w}s} " + " ".join(f"{o:>10s}" for o in outcomes)]
    for cls in CLASSES:
        rows.append(f"{cls:{w}s} " + " ".join(f"{count[(cls, o)]:>10d}" for o in outcomes))
    total = Counter(m.outcome for m in mutants)
    rows.append(f"{'total':{w}s} " + " ".join(f"{total[o]:>10d}" for o in outcomes))
    rows.append("")
    rows += [f"{m.cls} {m.cell}: {m.outcome}: {m.detail.splitlines()[0] if m.detail else ''}"[:400]
             for m in mutants]
    return "\n".join(rows) + "\n"


def test_every_mutant_is_an_error_or_a_clean_cell():
    t = time.monotonic()
    mutants = classify(make_mutants(OUT))
    text = summary(mutants) + f"seed {SEED}; {len(mutants)} mutants; {time.monotonic() - t:.0f} s\n"
    (OUT / "summary.txt").write_text(text)
    print("\n" + text)
    assert {m.cls for m in mutants} == set(CLASSES)
    bad = [m for m in mutants if m.outcome not in ("error", "clean")]
    assert not bad, "\n".join(f"{m.cls} {m.path}: {m.outcome}: {m.detail}" for m in bad)
    # the classes that can only be wrong input never build
    for m in mutants:
        if m.cls not in BUILD_CLASSES:
            assert m.outcome == "error", (m.cls, m.path, m.detail)


def test_a_silent_bad_cell_is_reported(monkeypatch):
    """With the kit-limit check off, a too-narrow rppd goes to the PCell, which draws something
    else than the netlist says: the mutation test must report that cell as a silent bad cell."""
    monkeypatch.setattr(synth, "check_params", lambda c, table: None)
    src = cells.cdl(cells.bias())          # the bias cell (its facts: class bias)
    d = OUT / "proof" / src.stem
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    p = d / src.name
    p.write_text(re.sub(r"(?m)^(R2 e1 VEE sub! rppd) w=\S+", r"\1 w=0.05u", src.read_text()))
    assert p.read_text() != src.read_text()
    (m,) = classify([Mutant("param_out_of_range", src.stem, p, d / "out")])
    print(f"\nproof: {m.outcome}: {m.detail}")
    assert m.outcome == "FAIL:silent bad cell", (m.outcome, m.detail)


def test_crashes_and_errors_without_line_are_reported(monkeypatch, tmp_path):
    """classify() never counts a crash, an error without file:line or a left-over GDS as 'error'."""
    src = cells.cdl(cells.of_class("tap")[0])
    p = tmp_path / src.name
    p.write_text(src.read_text())

    def crash(netlist, out):
        raise KeyError("boom")

    def no_line(netlist, out):
        raise synth.SynthError(f"{netlist}: something failed")

    def leaves_gds(netlist, out):
        out.mkdir(parents=True, exist_ok=True)
        (out / "x.gds").write_text("")
        raise synth.SynthError(f"{netlist}:3: something failed")

    def good_error(netlist, out):
        raise cdl.CdlError(f"{netlist}:3: something failed")

    got = {}
    for fn in (crash, no_line, leaves_gds, good_error):
        monkeypatch.setattr(synth, "build", fn)
        got[fn.__name__] = build_one(Mutant("x", src.stem, p, tmp_path / fn.__name__)).outcome
    assert got == {"crash": "FAIL:traceback", "no_line": "FAIL:error without file:line",
                   "leaves_gds": "FAIL:gds left behind", "good_error": "error"}, got
