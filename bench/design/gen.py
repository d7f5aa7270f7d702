#!/usr/bin/env python3
"""Writes the proposed CDLs (bench/design/cells/<cell>/<cell>.cdl) from one table of drives.

The CDLs are the deliverable (hand-written style, one .SUBCKT per file, read by nicel/cdl.py);
this script only keeps the drives consistent: every drive's sizes come from DRIVES below.
Run it after changing a size, then `python3 bench/design/run.py`.

Resistor sizing (rppd, measured at typ by bench/design/run.py's rppd check):
R = (70 + 254 l/um) / (w/um) ohm. Current sources: npn13G2 at 1 mA per emitter (Nx) with
150 ohm per emitter (0.15 V degeneration), the density of the bias cell's reference.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
Q = "npn13G2"
NPN = "le=0.9u we=0.07u"

# drive -> sizes.  tail: current source emitters (Nx) and degeneration width (l=0.5u);
# rc: collector load (l=0.5u) for 300 mV; ref: EF pull-down resistor (w=0.5u, l).
DRIVES = {
    1: dict(tail_nx=1, rt_w="1.315u", rc_w="0.655u", ref_l="6u", i_tail=1.0, i_ef=0.5),
    2: dict(tail_nx=2, rt_w="2.63u", rc_w="1.315u", ref_l="2.85u", i_tail=2.0, i_ef=1.0),
}


def R(name, a, b, w, l, kind="rppd"):
    return f"{name} {a} {b} sub! {kind} w={w} l={l}"


def npn(name, c, b, e, nx=1):
    return f"Q{name} {c} {b} {e} sub! {Q} Nx={nx} {NPN}"


def write(cell, header, ports, devices, matches):
    d = HERE / "cells" / cell
    d.mkdir(parents=True, exist_ok=True)
    lines = [f"* {cell}: {header[0]}"] + [f"* {h}" for h in header[1:]]
    lines += [f"* match mirror: {a} {b}" for a, b in matches]
    lines += [f".SUBCKT {cell} {' '.join(ports)}"] + devices + [".ENDS"]
    (d / f"{cell}.cdl").write_text("\n".join(lines) + "\n")


LEVELS = ["Levels (VCC 0, VEE -2.5 V, swing 300 mV): C-level = collector level, high 0 V, low -0.3 V;",
          "E-level = one Vbe lower (emitter-follower level), high ~-0.9 V, low ~-1.2 V."]


def ef_stage(p, cpos, cneg, out, outn, ref_l):
    """Emitter followers from cpos/cneg to out/outn, resistor pull-downs to VEE (no current
    source: no HBT with its collector on the output, so nothing there near the Vce limit)."""
    return [npn("8", "VCC", cpos, out), npn("9", "VCC", cneg, outn),
            R("R4", out, "VEE", "0.5u", ref_l), R("R5", outn, "VEE", "0.5u", ref_l)]


def buf_ef(n):
    p = DRIVES[n]
    cell = f"nicel__buf_ef_{n}"
    hdr = [f"ECL buffer / clock buffer, drive {n}: tail {p['i_tail']} mA, EF {p['i_ef']} mA per output",
           *LEVELS,
           "A/AN: E-level inputs (clock type). Y/YN: E-level outputs (emitter followers; clock",
           "inputs, long wires, heavy loads). YC/YCN: C-level outputs (the logic collectors; data",
           "inputs of latches, light local loads). Y = YC = A (OR), YN = YCN = NOR.",
           "The cascodes Q3/Q4 (bases on VCC) keep the E-level-driven pair under Vce 1.5 V."]
    dev = [npn("1", "k1", "A", "t"), npn("2", "k2", "AN", "t"),
           npn("3", "cyn", "VCC", "k1"), npn("4", "cy", "VCC", "k2"),
           R("R1", "VCC", "cyn", p["rc_w"], "0.5u"), R("R2", "VCC", "cy", p["rc_w"], "0.5u"),
           npn("5", "t", "VBIAS", "e5", p["tail_nx"]), R("R3", "e5", "VEE", p["rt_w"], "0.5u")]
    dev += ef_stage(p, "cy", "cyn", "Y", "YN", p["ref_l"])
    dev.append("R6 VEE sub! ptap1 A=0.6084p P=3.12u")
    dev = [rename(d, {"cy": "YC", "cyn": "YCN"}) for d in dev]
    write(cell, hdr, ["A", "AN", "Y", "YN", "YC", "YCN", "VBIAS", "VCC", "VEE"], dev,
          [("Q1", "Q2"), ("Q3", "Q4"), ("R1", "R2"), ("Q8", "Q9"), ("R4", "R5")])


def dlat_ef(n):
    p = DRIVES[n]
    cell = f"nicel__dlat_ef_{n}"
    hdr = [f"series-gated D latch, drive {n}: tail {p['i_tail']} mA, EF {p['i_ef']} mA per output",
           *LEVELS,
           "D/DN: C-level inputs (data type). CK/CKN: E-level inputs (clock type); transparent",
           "when CK > CKN. QC/QCN: C-level outputs (the latch collectors; D inputs of latches,",
           "light local loads). Q/QN: E-level outputs (emitter followers; clock inputs, long",
           "wires, heavy loads). Hold pair cross-coupled from the collectors."]
    dev = [npn("1", "QCN", "D", "td"), npn("2", "QC", "DN", "td"),
           npn("3", "QCN", "QC", "th"), npn("4", "QC", "QCN", "th"),
           R("R1", "VCC", "QCN", p["rc_w"], "0.5u"), R("R2", "VCC", "QC", p["rc_w"], "0.5u"),
           npn("5", "td", "CK", "t"), npn("6", "th", "CKN", "t"),
           npn("7", "t", "VBIAS", "e7", p["tail_nx"]), R("R3", "e7", "VEE", p["rt_w"], "0.5u")]
    dev += ef_stage(p, "QC", "QCN", "Q", "QN", p["ref_l"])
    dev.append("R6 VEE sub! ptap1 A=0.6084p P=3.12u")
    write(cell, hdr, ["D", "DN", "CK", "CKN", "Q", "QN", "QC", "QCN", "VBIAS", "VCC", "VEE"], dev,
          [("Q1", "Q2"), ("Q3", "Q4"), ("Q5", "Q6"), ("R1", "R2"), ("Q8", "Q9"), ("R4", "R5")])


def rename(line, m):
    t = line.split()
    return " ".join([t[0]] + [m.get(x, x) for x in t[1:]])


def bias():
    cell = "nicel__bias_1"
    hdr = ["VBIAS generator: resistor-fed diode-connected HBT with emitter degeneration,",
           "the reference of every current source: 1 mA per emitter (Nx=1) with 150 ohm",
           "(rppd w=1.315u l=0.5u) per emitter; a cell source of Nx=k with R/k carries k mA.",
           "I(ref) = (VCC - VBIAS) / R1 ~ 1 mA; tracks the rppd corner, so tail x collector",
           "load (the swing) does not."]
    dev = [R("R1", "VCC", "VBIAS", "0.5u", "2.6u"),
           npn("1", "VBIAS", "VBIAS", "e1"), R("R2", "e1", "VEE", "1.315u", "0.5u"),
           "R4 VEE sub! ptap1 A=0.6084p P=3.12u"]
    write(cell, hdr, ["VBIAS", "VCC", "VEE"], dev, [])


if __name__ == "__main__":
    for n in DRIVES:
        buf_ef(n)
        dlat_ef(n)
    bias()
    for p in sorted((HERE / "cells").glob("*/*.cdl")):
        print(p.relative_to(HERE))
