"""LVS of GDS files against CDL netlists with the IHP SG13G2 KLayout deck.

    python3 -m verify.lvs build/cells/a/a.gds[:a.cdl] ... [-j N] [--out build/lvs]

(the CDL defaults to the GDS path with .cdl; the top cell to the GDS file stem). Prints
`LVS <cell>: match (3.9 s)` or `LVS <cell>: MISMATCH (...)` per file, exits 1 on any mismatch.

Match detection (run_lvs.py exits 0 on a mismatch, so its exit code means nothing):
  match = the KLayout LVS log says "Congratulations! Netlists match." and never
          "Netlists don't match", AND the lvsdb exists and its cross-reference section
          gives every circuit pair status 1 (match) or W (match with warning) and holds no
          error message M(E ...) (a port mismatch, e.g. sub! declared as a port, leaves the
          circuit status at 1 with only an M(E) entry; flag_missing_ports fails it),
  AND the layout netlist in the lvsdb holds, flattened through its subcircuits, the
          reference netlist's device count per model (both as the deck combined them) and
          every port of the reference top circuit: the kit's LVS can report a match on an empty
          layout netlist (IHP-Open-PDK #1197), so a match is never taken on nothing.
"""
from __future__ import annotations

import argparse
import dataclasses
import pathlib
import re
import sys

from ._common import REPO, KIT_PYTHON, kit_tech, clean_run_dir, run_logged, parallel

OK_STATUS = {"1", "W", "match", "warning"}


@dataclasses.dataclass
class LvsResult:
    match: bool
    summary: str
    seconds: float
    cell: str = ""
    lvsdb: pathlib.Path | None = None
    log: pathlib.Path | None = None


def xref_status(lvsdb: pathlib.Path) -> tuple[list[tuple[str, str, str]], list[str]]:
    """(circuit pairs with status, error messages) from the Z(...) cross-reference of an lvsdb."""
    text = lvsdb.read_text(errors="replace")
    m = re.search(r"^Z\($", text, re.M) or re.search(r"^(?:Z|xref)\(", text, re.M)
    if not m:
        return [], ["no cross-reference section in lvsdb"]
    xref = text[m.start():]
    pairs = re.findall(r"^ (?:X|circuit)\((\S+) (\S+) (\S+)", xref, re.M)
    msgs = re.findall(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)", xref)
    msgs = [m.replace("\\'", "'") for m in msgs]
    return pairs, msgs


def _sexpr(text: str) -> list:
    """The lvsdb's nested NAME(...) form as lists: ['NAME', arg, ..., [child], ...]."""
    tok = re.compile(r"\s*(?:([A-Za-z]*)\(|(\))|'((?:[^'\\]|\\.)*)'|([^\s()']+))")
    root, stack, pos = ["ROOT"], [], 0
    cur = root
    while pos < len(text):
        m = tok.match(text, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        opener, close, quoted, atom = m.groups()
        if opener is not None:
            node = [opener]
            cur.append(node)
            stack.append(cur)
            cur = node
        elif close:
            cur = stack.pop() if stack else root
        elif quoted is not None:
            cur.append(quoted.replace("\\'", "'"))
        elif atom is not None:
            cur.append(atom)
    return root


def _circuits(section: list, classes: dict[str, str]) -> dict[str, tuple[list[str], list[tuple[str, str]]]]:
    """{circuit: (port names, [('D', model) | ('X', circuit)])} of one lvsdb netlist section."""
    out, order = {}, []
    for c in section[1:]:
        if isinstance(c, list) and c[0] == "X" and len(c) > 1:
            ports = [next((x[1] for x in q[1:] if isinstance(x, list) and x[0] == "I"), "")
                     for q in c[2:] if isinstance(q, list) and q[0] == "P"]
            items = []
            for q in c[2:]:
                if isinstance(q, list) and q[0] in ("D", "X") and len(q) > 2 and isinstance(q[2], str):
                    items.append((q[0], classes.get(q[2], q[2]) if q[0] == "D" else q[2]))
            out[c[1]] = ([p.upper() for p in ports], items)
            order.append(c[1])
    for name, (_, items) in out.items():              # subcircuits given by index
        items[:] = [(k, order[int(w) - 1] if k == "X" and w.isdigit() and int(w) <= len(order) else w)
                    for k, w in items]
    return out


def _flat_counts(circuits: dict, top: str) -> dict[str, int]:
    memo: dict[str, dict[str, int]] = {}

    def flat(name: str, seen: tuple = ()) -> dict[str, int]:
        if name not in memo:
            out: dict[str, int] = {}
            for kind, what in circuits[name][1]:
                sub = flat(what, seen + (name,)) if kind == "X" and what in circuits and what not in seen \
                    else ({} if kind == "X" else {what.lower(): 1})
                for k, v in sub.items():
                    out[k] = out.get(k, 0) + v
            memo[name] = out
        return memo[name]

    return flat(top)


def content_problems(lvsdb: pathlib.Path, top: str) -> list[str]:
    """Why the layout netlist of an lvsdb cannot stand for the reference (empty: it can).

    Both netlists as the deck compared them (after its device combination), flattened
    through their subcircuits: device count per model equal; every port the reference top
    circuit keeps a pin of the layout top circuit. (The deck drops ports on device-less nets
    from both sides, e.g. a tap cell's VBIAS line; those are checked by the pin-label check
    of the views stage, tests/test_10_views.py.)"""
    tree = _sexpr(lvsdb.read_text(errors="replace"))
    sections = {n[0]: n for n in tree[1:] if isinstance(n, list)}
    if "J" not in sections or "H" not in sections:
        return ["lvsdb holds no layout or no reference netlist"]
    lay_classes = {n[1]: n[2] for n in sections["J"][1:]
                   if isinstance(n, list) and n[0] == "D" and len(n) > 2 and isinstance(n[2], str)}
    lay, ref = _circuits(sections["J"], lay_classes), _circuits(sections["H"], {})
    ltop = next((k for k in lay if k.upper() == top.upper()), None)
    rtop = next((k for k in ref if k.upper() == top.upper()), None)
    if rtop is None:
        return [f"reference netlist has no circuit {top}"]
    if ltop is None:
        return [f"layout netlist has no circuit {top} (empty layout?)"]
    lc, rc = _flat_counts(lay, ltop), _flat_counts(ref, rtop)
    out = [f"layout holds {lc.get(m, 0)} {m}, the netlist {rc.get(m, 0)}"
           for m in sorted(set(lc) | set(rc)) if lc.get(m, 0) != rc.get(m, 0)]
    missing = [p for p in ref[rtop][0] if p not in lay[ltop][0]]
    if missing:
        out.append(f"layout lacks port(s) {' '.join(missing)} of {top}")
    return out


SUB_NET = "nicel_sub"


def hierarchical_netlist(cell_cdls, top_text: str) -> str:
    """The LVS netlist of a layout made of library cells (a block, an array): every cell's
    hand CDL with sub! appended as its last port, then the top netlist with every X instance
    on the top-internal net nicel_sub there.

    Every cell's ptap ties VEE to the substrate net sub!, local to the cell's .SUBCKT. In the
    layout the substrate is one net under all the cells, so the extractor gives every cell a
    substrate port; this gives the schematic the same one substrate net, internal to the top
    as in the layout (.GLOBAL sub! made it a top port and failed the strict port check)."""
    parts = []
    for p in cell_cdls:
        parts.append("\n".join(l + " sub!" if l.upper().startswith(".SUBCKT") else l
                               for l in pathlib.Path(p).read_text().splitlines()))
    top = []
    for l in re.sub(r"\n\+", " ", top_text).splitlines():   # continuation lines joined
        if l[:1].upper() == "X":
            *nets, master = l.split()
            l = " ".join(nets + [SUB_NET, master])
        top.append(l)
    parts.append("\n".join(top))
    return "\n".join(parts) + "\n"


def run_lvs(gds, cdl, run_dir, topcell: str | None = None, extra_args: list[str] | None = None) -> LvsResult:
    gds = pathlib.Path(gds).resolve()
    cdl = pathlib.Path(cdl).resolve()
    run_dir = pathlib.Path(run_dir).resolve()
    topcell = topcell or gds.stem
    cmd = [KIT_PYTHON, str(kit_tech() / "lvs" / "run_lvs.py"), f"--layout={gds}",
           f"--netlist={cdl}", f"--run_dir={run_dir}", "--run_mode=deep", f"--topcell={topcell}"]
    cmd += extra_args or []
    clean_run_dir(run_dir, ("*.lvsdb", "*.log", "*.cir"))
    rc, secs, out = run_logged(cmd, run_dir, "nicel_lvs_stdout.log")
    logs = [p for p in run_dir.glob("*.log")]
    logtext = "\n".join(p.read_text(errors="replace") for p in logs)
    said_match = "Congratulations! Netlists match." in logtext
    said_mismatch = "Netlists don't match" in logtext
    dbs = sorted(run_dir.glob("*.lvsdb"))
    problems = []
    if not dbs:
        problems.append(f"no lvsdb written (rc={rc})")
        pairs, msgs = [], []
    else:
        pairs, msgs = xref_status(dbs[0])
        problems += content_problems(dbs[0], topcell)
        if not pairs:
            problems.append("no circuit pairs in lvsdb cross-reference")
        for a, b, st in pairs:
            if st not in OK_STATUS:
                problems.append(f"circuit {a} <-> {b}: status {st}")
    if msgs:
        problems.append(f"{len(msgs)} error message(s) in lvsdb cross-reference")
    if said_mismatch:
        problems.append("log: Netlists don't match")
    if not said_match:
        problems.append("log: no 'Netlists match' line")
    match = not problems
    if match:
        summary = "match"
    else:
        summary = "; ".join(problems + msgs[:6]) + (f" (+{len(msgs) - 6} more)" if len(msgs) > 6 else "")
    return LvsResult(match=match, summary=summary, seconds=secs, cell=topcell,
                     lvsdb=dbs[0] if dbs else None, log=out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m verify.lvs", description=__doc__.split("\n\n")[0])
    ap.add_argument("gds", nargs="+", help="X.gds or X.gds:X.cdl")
    ap.add_argument("-j", "--jobs", type=int, default=None, help="parallel runs (default: $JOBS, else the usable CPUs)")
    ap.add_argument("--out", default=str(REPO / "build" / "lvs"), help="run dirs: OUT/<cell>/")
    a = ap.parse_args(argv)
    kit_tech()  # a missing kit stops here, before anything is written

    def one(arg):
        g, _, c = arg.partition(":")
        g = pathlib.Path(g)
        c = pathlib.Path(c) if c else g.with_suffix(".cdl")
        tag = g.stem if c.stem == g.stem else f"{g.stem}__{c.stem}"   # one run dir per pair
        r = run_lvs(g, c, pathlib.Path(a.out) / tag, topcell=g.stem)
        if tag != g.stem:
            r.cell = f"{g.stem} vs {c.name}"
        return r

    bad = 0
    for r in parallel(one, a.gds, a.jobs):
        if r.match:
            print(f"LVS {r.cell}: match ({r.seconds:.1f} s)", flush=True)
        else:
            bad += 1
            print(f"LVS {r.cell}: MISMATCH ({r.seconds:.1f} s): {r.summary}", flush=True)
            print(f"    lvsdb: {r.lvsdb or r.log}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
