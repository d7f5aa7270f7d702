#!/usr/bin/env python3
"""Writes the proposed CDLs (bench/design/cells/<cell>/<cell>.cdl) from one table of drives.

The CDLs are the deliverable (hand-written style, one .SUBCKT per file, read by nicel/cdl.py);
this script only keeps the drives consistent: every drive's sizes come from DRIVES below.
Run it after changing a size, then `python3 bench/design/run.py`.

Resistor length <= 5.9 um: the rppd PCell is drawn with its length across the 7.2 um device
row (bbox = l + 1.22 um); longer resistors are two segments in series.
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
    1: dict(tail_nx=1, rt_w="1.315u", rc_w="0.625u", ref_l="5.9u", i_tail=1.0, i_ef=0.5),
    2: dict(tail_nx=2, rt_w="2.63u", rc_w="1.225u", ref_l="2.85u", i_tail=2.0, i_ef=1.0),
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


# FCCS output stage sizes per drive: pull-down Nx (Q8, cascode Q12), mirror diode Nx=1,
# the two series nmos (w, l), feedback resistor RF (w=0.5u, l), static pull-down Rpd (w=0.5u, l)
FCCS = {
    1: dict(pd_nx=2, mw="5u", mng=2, ml="0.13u", rf_l="5.9u", rpd_l="5.9u", re_w="1u"),
    2: dict(pd_nx=4, mw="10u", mng=4, ml="0.13u", rf_l="5.9u", rpd_l="5.9u", re_w="2u"),
}


def fccs_stage(n, cpos, cneg, out, outn):
    """RC-FCCS-APD push-pull outputs with an AND-gated controlled current source (see the
    cell header). Devices for output `out` (pull-up Q8 from cpos); `outn` mirrored."""
    f = FCCS[n]
    dev = []
    for (o, on, c, up, pd, cas, dio, ma, mb, x, nb, m, g, rf, rpd, re1, re2) in (
            (out, outn, cpos, "8", "10", "12", "14", "M1", "M3", "x1", "nb1", "m1", "g1", "RF1", "R4", "R7", "R9"),
            (outn, out, cneg, "9", "11", "13", "15", "M2", "M4", "x2", "nb2", "m2", "g2", "RF2", "R5", "R8", "R10")):
        dev += [npn(up, "VCC", c, o),
                npn(cas, o, on, x, f["pd_nx"]),
                npn(pd, x, nb, f"e{pd}", f["pd_nx"]),
                R(re1, f"e{pd}", "VEE", f["re_w"], "0.5u", "rsil"),
                npn(dio, nb, nb, f"e{dio}"),
                R(re2, f"e{dio}", "VEE", "0.5u", "0.5u", "rsil"),
                f"{mb} {on} {on} {m} sub! sg13_lv_nmos w={f['mw']} l={f['ml']} ng={f['mng']}",
                f"{ma} {m} {g} {nb} sub! sg13_lv_nmos w={f['mw']} l={f['ml']} ng={f['mng']}",
                R(rf, o, g, "0.5u", f["rf_l"]),
                R(rpd, o, f"p{pd}", "0.5u", f["rpd_l"]),
                R(rpd + "B", f"p{pd}", "VEE", "0.5u", f["rpd_l"])]
    return dev


FCCS_NOTE = [
    "Output stage RC-FCCS-APD (per output, Y shown, YN mirrored): pull-up EF Q8 from the",
    "collector; static pull-down only Rpd (R4+R4B, 6.3 kOhm, ~0.25 mA); active pull-down Q10 (cascoded by Q12,",
    "base on YN, for Vce < 1.5 V) is the output of a mirror (diode Q14) whose input current",
    "flows through two series nmos from YN: M3 gated by YN (prompt) and M1 gated by Y through",
    "RF1 (delayed by RF1 x M1's gate). Current flows only while YN is already high and Y's",
    "delayed copy is still high: the falling edge of Y. Static: one of the two gates is low.",
    "RF1 open: M1's gate floats (no burst, or a stuck pull-down)."]


def buf_fccs(n):
    p = DRIVES[n]
    cell = f"nicel__buf_fccs_{n}"
    hdr = [f"ECL buffer / clock buffer, drive {n}: tail {p['i_tail']} mA, FCCS push-pull outputs",
           *LEVELS,
           "A/AN: E-level inputs. Y/YN: E-level outputs (FCCS). YC/YCN: C-level outputs.",
           "Y = YC = A (OR), YN = YCN = NOR. Cascodes Q3/Q4 as in nicel__buf_ef.", *FCCS_NOTE]
    dev = [npn("1", "k1", "A", "t"), npn("2", "k2", "AN", "t"),
           npn("3", "YCN", "VCC", "k1"), npn("4", "YC", "VCC", "k2"),
           R("R1", "VCC", "YCN", p["rc_w"], "0.5u"), R("R2", "VCC", "YC", p["rc_w"], "0.5u"),
           npn("5", "t", "VBIAS", "e5", p["tail_nx"]), R("R3", "e5", "VEE", p["rt_w"], "0.5u")]
    dev += fccs_stage(n, "YC", "YCN", "Y", "YN")
    dev.append("R6 VEE sub! ptap1 A=0.6084p P=3.12u")
    write(cell, hdr, ["A", "AN", "Y", "YN", "YC", "YCN", "VBIAS", "VCC", "VEE"], dev,
          [("Q1", "Q2"), ("Q3", "Q4"), ("R1", "R2")] + FCCS_MATCH)


FCCS_MATCH = [("Q8", "Q9"), ("Q12", "Q13"), ("Q10", "Q11"), ("R7", "R8"), ("Q14", "Q15"),
              ("R9", "R10"), ("M1", "M2"), ("M3", "M4"), ("RF1", "RF2"), ("R4", "R5"), ("R4B", "R5B")]


def dlat_fccs(n):
    p = DRIVES[n]
    cell = f"nicel__dlat_fccs_{n}"
    hdr = [f"series-gated D latch, drive {n}: tail {p['i_tail']} mA, FCCS push-pull outputs",
           *LEVELS,
           "D/DN: C-level inputs. CK/CKN: E-level inputs; transparent when CK > CKN.",
           "QC/QCN: C-level outputs (latch collectors). Q/QN: E-level outputs (FCCS).", *FCCS_NOTE]
    dev = [npn("1", "QCN", "D", "td"), npn("2", "QC", "DN", "td"),
           npn("3", "QCN", "QC", "th"), npn("4", "QC", "QCN", "th"),
           R("R1", "VCC", "QCN", p["rc_w"], "0.5u"), R("R2", "VCC", "QC", p["rc_w"], "0.5u"),
           npn("5", "td", "CK", "t"), npn("6", "th", "CKN", "t"),
           npn("7", "t", "VBIAS", "e7", p["tail_nx"]), R("R3", "e7", "VEE", p["rt_w"], "0.5u")]
    dev += fccs_stage(n, "QC", "QCN", "Q", "QN")
    dev.append("R6 VEE sub! ptap1 A=0.6084p P=3.12u")
    write(cell, hdr, ["D", "DN", "CK", "CKN", "Q", "QN", "QC", "QCN", "VBIAS", "VCC", "VEE"], dev,
          [("Q1", "Q2"), ("Q3", "Q4"), ("Q5", "Q6"), ("R1", "R2")] + FCCS_MATCH)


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
        buf_fccs(n)
        dlat_fccs(n)
    bias()
    for p in sorted((HERE / "cells").glob("*/*.cdl")):
        print(p.relative_to(HERE))
