#!/usr/bin/env python3
"""Regeneration check of the committed Liberty files: are lib/nicel_<corner>_*.lib what
the current layouts give? Without re-characterising everything (a full `make liberty` is ~30 min
of one core per corner): the provenance hashes every file records (views/liberty.py) are checked
against fresh extractions, and a seeded sample of table points is re-simulated. check() states
why this is as strong as the full re-characterisation. Kept out of views/liberty.py on purpose:
that file's source is a characteriser input (hashed into every Liberty), this one is not.

    python3 views/libcheck.py [--seed N] [-j N] [--corners ...]   (make liberty-check)
        against build/extract; exit 1 with the problems named by cell and table
"""
import argparse
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from views import liberty as lb  # noqa: E402  (a package: PyPI's `liberty` stays importable)
pl = lb.pl
ROOT = lb.ROOT
SEED = 1   # the sample's seed unless one is given (--seed, NICEL_LIB_SEED): fixed, so a run repeats

def sample(corner, seed):
    """Job keys (as in lb.jobs()) re-simulated by check() for one corner: per logic cell, one
    seeded (slew, load) point (one transient gives every arc's delay, transitions and energy at
    its point: the delay, transition and power tables are all compared there) and, in the
    corner the cell's turn gives it (every corner has checks), one seeded check of its facts (setup, hold, recovery,
    removal, clock gating setup / hold) at one seeded edge of the checked pin (a 12-run
    bisection); in full: every cell's DC runs (input capacitance, leakage; static power and
    VBIAS of bias/tap/fill)."""
    rng = random.Random(f"nicel-liberty:{seed}:{corner}")
    crng = random.Random(f"nicel-liberty:{seed}:checks")     # one draw for all corners
    turn = crng.randrange(len(lb.CORNERS))   # cells with checks take the corners in turn
    keys = []
    for c in lb.ALL:
        if not lb.is_logic(c):
            keys.append(("static", c, corner))
            continue
        keys += [("dc", c, corner, 0), ("dc", c, corner, 1),
                 ("tran", c, corner, rng.randrange(len(lb.SLEWS)), rng.randrange(len(lb.LOADS)))]
        chks = lb.checks(c)
        if not chks:
            continue
        at, chk = lb.CORNERS[turn % len(lb.CORNERS)], crng.choice(chks)
        turn += 1
        vals = lb.con_values(c, chk)
        dn = vals[crng.randrange(len(vals))]
        if at == corner:
            keys.append(("con", c, corner, chk["kind"], dn))
    return list(dict.fromkeys(keys))


def resimulate(corners, seed, ncpu, pex_dir=None):
    """The sample of every corner, simulated in one pool: {job key: result}."""
    J = lb.jobs(lb.ALL, corners)
    return lb.run_jobs({k: J[k] for c in corners for k in sample(c, seed)}, ncpu, pex_dir)


def fresh_hashes(pex_dir=None):
    """{cell: canonical netlist hash} of the extracted netlists in pex_dir."""
    return {c: lb.netlist_hash(pl.pex_path(c, pex_dir).read_text()) for c in lb.ALL}


def check_header(text, corner, hashes, inputs=None):
    """Problems (list of text; empty = fine) with a Liberty file's provenance: its content hash
    (any edit after writing), its characteriser-inputs hash against the current one (inputs,
    default lb.inputs_hash(corner)) and each netlist hash against the fresh extraction (hashes,
    from fresh_hashes), naming the cell whose layout changed."""
    bad = []
    if not lb.content_ok(text):
        bad.append("content hash does not match: the file was changed after it was written")
    L = lb.parse_lib(text)
    want = inputs or lb.inputs_hash(corner)
    if L["inputs"] != want:
        bad.append(f"characteriser inputs changed (file {L['inputs']}, now {want}): "
                   "liberty.py, its bench building blocks, the corner settings, kit models or ngspice")
    need = sorted({n for c in lb.ALL for n in lb.netlists_used(c)})
    for n in need:
        if L["netlists"].get(n) != hashes[n]:
            bad.append(f"{n}: netlist hash {L['netlists'].get(n)} in the file, {hashes[n]} from the "
                       "fresh extraction: the layout changed, the Liberty is stale (make liberty)")
    return bad


def check_values(text, corner, R):
    """Problems with a Liberty file's values: the file must be exactly what the writer writes
    from its own values read back (lb.data_from_lib: every value, the area from the LEF, the
    format), and exactly what it writes once the fresh results R (keys as in lb.jobs(); the
    sample, from lb.run_jobs) replace those values: every re-simulated value equals the file's
    at its printed precision. Differences are named by cell and table."""
    data0 = lb.data_from_lib(text)
    bad = []
    t0 = lb.liberty_text(corner, data0)
    if t0 != text:
        bad += [f"not what the writer writes from its own values: {m}" for m in line_diff(text, t0)
                if "content sha256" not in m]
    R = {k: v for k, v in R.items() if k[2] == corner}
    t1 = lb.liberty_text(corner, lb.assemble(R, {corner: data0})[corner])
    bad += [f"re-simulation differs: {m}" for m in line_diff(t0, t1) if "content sha256" not in m]
    return bad


def line_diff(a, b, most=20):
    """Differing lines of two Liberty texts of the same shape, each named by cell, pin and group."""
    la, lb_ = a.splitlines(), b.splitlines()
    if len(la) != len(lb_):
        return [f"{len(la)} lines vs {len(lb_)}"]
    out, ctx = [], {}
    for i, (x, y) in enumerate(zip(la, lb_)):
        for key, pat in (("cell", r"^  cell \((\S+)\)"), ("pin", r"^    pin \((\S+)\)"),
                         ("rel", r'related_pin : "(\S+)"'), ("group", r"^\s+(\w+) \(\w+\) \{$")):
            m = re.search(pat, x)
            if m:
                ctx[key] = m.group(1)
        if x != y:
            where = " ".join(f"{k} {ctx[k]}" for k in ("cell", "pin", "rel", "group") if k in ctx)
            out.append(f"line {i + 1} ({where}): {x.strip()!r} vs {y.strip()!r}")
    return out[:most] + ([f"... {len(out) - most} more"] if len(out) > most else [])


def check(corners, seed, ncpu, pex_dir=None, texts=None):
    """The regeneration check of the committed files (texts: {corner: text}, default the files in
    lib/) against fresh netlists in pex_dir: {corner: problems}.

    Why this is as strong as re-characterising everything and comparing the files:
    a file's values are a deterministic function F(netlists, inputs) (ngspice single-threaded;
    equal inputs give equal printed values, which the sample itself confirms on every run; the
    names kpex gives internal nets, which differ from run to run and which the netlist hash
    ignores, do not change them: the earlier committed typ and slow files came out value for
    value the same from another extraction). A
    committed file can differ from F(fresh netlists, current inputs) only in one of three ways:
    (1) it was characterised from other netlists or other inputs: the netlist and inputs hashes
        it records were taken at characterisation time (carried through the char_*.json cache,
        and the writer refuses a cache mixing hashes), so they differ from the fresh ones, which
        check_header catches with certainty and names the cell; a stale cache cannot be dressed
        up by `make liberty-lib`;
    (2) it was changed after writing (a hand edit, a merge, a damaged copy: one value or many):
        the content hash no longer matches, caught with certainty whatever value changed and
        wherever, sampled or not;
    (3) the hashes are right but F itself differs from what the hashes name: an input the hash
        misses, another ngspice build, nondeterminism. Such a cause acts on the simulations, not
        on one table entry, so it shows at every point of a table kind; the sample re-simulates,
        for every cell and corner, one transient point (every transient table kind is read from
        it), for every cell with checks one check (a bisection through the capture bench, which
        all check kinds share) in one corner, and every DC run, and requires the printed values
        to be equal.
    The one thing outside (1)-(3) is a deliberate forgery: values changed and the content hash
    recomputed by hand. Against that the sample is a random audit: a forged transient point is
    re-simulated with probability 1/25 per run (the seed differs per run and is printed), a
    forged check value with 1/(3 x checks x edges) of the cell, a forged DC value (capacitance,
    leakage, VBIAS) always; a forged table (all its points) at once. check_values also
    requires the file to be exactly what the writer makes of its own values (format, area from
    the current LEF, every value parsed back), so nothing in it escapes the parse."""
    hashes = fresh_hashes(pex_dir)
    texts = texts or {c: lb.lib_path(c).read_text() for c in corners}
    R = resimulate(corners, seed, ncpu, pex_dir)
    return {c: check_header(texts[c], c, hashes) + check_values(texts[c], c, R) for c in corners}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--seed", type=int, default=SEED, help=f"sample seed (default {SEED}; printed)")
    ap.add_argument("-j", type=int, default=pl.rs.runs.jobs())
    ap.add_argument("--corners", nargs="*", default=lb.CORNERS)
    a = ap.parse_args(argv)
    pl.rs.kit.require(pl.rs.SPICEINIT)  # a missing kit stops here, before anything is written
    print(f"regeneration check of {', '.join(a.corners)} against {pl.PEX_DIR}, seed {a.seed}")
    res = check(a.corners, a.seed, a.j)
    for corner, bad in res.items():
        print(f"{lb.lib_path(corner).relative_to(ROOT)}: " + ("ok" if not bad else "\n  ".join(["FAIL"] + bad)))
    return 1 if any(res.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
