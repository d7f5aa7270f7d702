"""Shared helpers of the design benches (bench/design/): ngspice runs with the kit models,
the proposed CDLs converted by the library's own converter, waveform measurements.

Corners, the CDL reader/converter and the ngspice runner come from bench/run_schematic.py
(CORNERS is the one definition of the corners); nothing here retypes them.
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import run_schematic as rs  # noqa: E402

CORNERS = rs.CORNERS
BUILD = ROOT / "build" / "design"
VEE = rs.VEE                 # spec §2.1
VCE_LIMIT = rs.VCE_LIMIT     # spec §2.2
CELLDIR = HERE / "cells"


def cell_paths():
    return sorted(CELLDIR.glob("*/*.cdl"))


def load(names=None):
    """(cells {name: rs.Cell}, ngspice subckt text) of the proposed cells (all, or names)."""
    cells = {}
    for p in cell_paths():
        if names is None or p.stem in names:
            cells.update(rs.parse_cdl(p))
    text = "\n\n".join(rs.to_ngspice(c) for c in cells.values())
    return cells, text


def run(tag, body, vectors, corner="typ", subckts="", analysis="", timeout=1800):
    """Write and run one deck through the schematic bench's runner (rs.ngspice_run);
    body = circuit lines, analysis = control lines before wrdata. An aborted run is an
    error here, not a silent operating point. Returns {time, vector (lower case): list}."""
    d = BUILD / tag
    d.mkdir(parents=True, exist_ok=True)
    deck = (f"* {tag}\n{rs.header(corner, subckts)}\n{body}\n.control\n"
            f"{analysis}\nwrdata out.txt {' '.join(vectors)}\n.endc\n.end\n")
    data = rs.ngspice_run(d, deck, vectors, timeout=timeout)
    log = (d / "ngspice.log").read_text()
    bad = [m for m in ("simulation(s) aborted", "Timestep too small", "no simulations run") if m in log]
    if bad:
        raise RuntimeError(f"{tag}: ngspice: {bad[0]}, see {d}/ngspice.log")
    return {k.lower(): v for k, v in data.items()}


def hbt_nodes(cells, inst_map):
    """[(label, c_vec, e_vec)] for every HBT of every instance: inst_map = {inst: (cell, {port: net})}."""
    out = []
    for inst, (cname, pmap) in inst_map.items():
        cell = cells[cname]
        for q, c, b, e in cell.hbts:
            cn = pmap.get(c, f"{inst}.{c}").lower()
            en = pmap.get(e, f"{inst}.{e}").lower()
            out.append((f"{inst}.{q}", cn, en))
    return out


def vec(n):
    return "0" if n in ("0", "gnd") else f"v({n})"


def col(data, n):
    if n == "0":
        return [0.0] * len(data["time"])
    return data[vec(n)]


def at(t, y, x):
    for i in range(1, len(t)):
        if t[i] >= x:
            f = (x - t[i - 1]) / (t[i] - t[i - 1]) if t[i] > t[i - 1] else 0
            return y[i - 1] + f * (y[i] - y[i - 1])
    return y[-1]


crossings = rs.crossings
