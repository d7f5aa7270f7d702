#!/usr/bin/env python3
"""Post-layout benches for the Nicel cells: ngspice on the kpex netlists.

Shared parts come from bench/run_schematic.py (corners and their model sections, the stated
swing and its tolerances, the differential-crossing and sampling helpers, the kit .spiceinit);
this module only adds what the extracted netlists need (ammeters on the tail source, decks
built from slot vectors, Icarus testbenches from the same vectors).

Library use:  import pl; pl.logic_bench(...), pl.verilog_sequence(...), ...
Command line: python3 postlayout/pl.py report [-j N]   -> reports/postlayout.md
              python3 postlayout/pl.py efvsfccs [-j N]  -> reports/ef_vs_fccs.md
"""
import argparse
import concurrent.futures as cf
import math
import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import run_schematic as rs  # noqa: E402  (CORNERS, header, crossings, at, SWING_*, SPICEINIT)
lib_cells = rs.lib          # nicel/cells.py: the cells and their facts

BUILD = ROOT / "build" / "postlayout"
PEX_DIR = Path(os.environ.get("NICEL_PEX_DIR", ROOT / "build" / "extract"))
LOGIC = lib_cells.logic()          # the logic cells, from their facts (cells/*/<cell>.yaml)
PL_CORNERS = list(rs.CORNERS)        # every corner (typ, slow, fast), defined once in run_schematic
VEE = rs.VEE
SWING = rs.SWING_NOM
EF_HI, EF_LO = -0.85, -1.15          # E-level inputs (facts level E: buffer A, latch CK)
COL_HI, COL_LO = 0.0, -0.3           # collector-level inputs (facts level C: latch D)
SLOT = rs.VEC_SLOT                   # one test vector per slot (the schematic bench's slots)
SAMPLE_BEFORE = rs.VEC_SAMPLE_BEFORE # sample this long before the end of each slot
EDGE = rs.VEC_EDGE
TMAX = rs.TMAX                       # ngspice's largest internal step (the schematic bench's)
LOGIC_THR = 0.1                      # |Q-QN| above this gives a logic value, else 'x'
PRE_X_MAX = rs.PRE_X_MAX             # model slots before a flip-flop's first edge, not compared
FO4 = "fo4"                          # load: 4 extracted reference-buffer inputs on each output


def facts(cell):
    return lib_cells.facts(cell)


def vectors(cell):
    """The cell's test vectors (one row per slot, true inputs): its facts."""
    return facts(cell)["vectors"]


def kind(cell):
    """'buf' (class buffer) or 'dlat' (class latch): which benches a cell gets."""
    return facts(cell).kind


def stored_input(cell):
    """The input a latch or flip-flop stores (its facts' state: data_in / next_state), or None
    for a cell whose toggle bench is combinational (buffer, mux, clock gate)."""
    st = facts(cell).get("state") or {}
    return st.get("data_in") if st.get("kind") == "latch" else st.get("next_state")


def outputs(cell):
    """(true output, complement output) of the output stage (E level: Y/YN, Q/QN)."""
    f = facts(cell)
    t = next(p for p in f.outputs() if f.level(p) == "E" and "complement" in f.pins[p])
    return (t, f.complement(t))


def c_outputs(cell):
    """(true, complement) collector-level outputs (YC/YCN, QC/QCN), or None."""
    f = facts(cell)
    t = next((p for p in f.outputs() if f.level(p) == "C" and "complement" in f.pins[p]), None)
    return (t, f.complement(t)) if t else None


inst = rs.inst_line   # instance line of an extracted cell by port name (one definition)


def d_load_cell(cell):
    """The latch whose D inputs load a collector-level output (2 per output, reports/design.md):
    the EF latch of the cell's drive."""
    dr = facts(cell)["drive"]
    got = [c for c in lib_cells.where(cls="latch", output_stage="ef") if facts(c)["drive"] == dr]
    return got[0]


def levels(cell, pin):
    """(high, low) of an input pin, from its level in the facts (C: collector, E: one Vbe lower)."""
    return (COL_HI, COL_LO) if facts(cell).level(pin) == "C" else (EF_HI, EF_LO)


def input_nodes(cell):
    """Deck node names of every input pin, in port order (a, an, ...)."""
    return [p.lower() for p in facts(cell).inputs()]


def headline(cell):
    """(input pin, edge or None) of the arc the reports quote as the cell's delay."""
    h = facts(cell).headline()
    return h["from"], h.get("edge")


# ---------------------------------------------------------------- netlists
def pex_path(cell, pex_dir=None):
    return Path(pex_dir or PEX_DIR) / cell / f"{cell}.pex.sp"


def read_subckt(text):
    """(name, ports, body lines) of the single .SUBCKT in a kpex.py output (no continuations)."""
    lines = [l for l in text.splitlines() if l.strip() and not l.startswith("*")]
    hdr = lines[0].split()
    assert hdr[0].upper() == ".SUBCKT", hdr
    return hdr[1], hdr[2:], [l.split() for l in lines[1:] if not l.upper().startswith(".ENDS")]


def write_subckt(name, ports, body):
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + [" ".join(t) for t in body]
                     + [f".ends {name}"])


def is_npn(tok):
    return tok[0][0] in "Xx" and "npn13G2" in tok


def instrument(text, name=None):
    """Extracted subckt with a 0 V ammeter (vtail<i>) in the collector of every tail source:
    an npn with base on VBIAS whose collector is not a port (the EF pull-downs drive ports)."""
    cname, ports, body = read_subckt(text)
    out, n = [], 0
    for tok in body:
        if is_npn(tok) and tok[2] == "VBIAS" and tok[1] not in ports:
            out.append([f"Vtail{n}", tok[1], f"amm_tail{n}", "0"])
            tok = [tok[0], f"amm_tail{n}"] + tok[2:]
            n += 1
        out.append(tok)
    return write_subckt(name or cname, ports, out), n


def scale_ef(text, k):
    """EF output current scaled by k: each pull-down from an output port to VEE gets m=k
    (parallel copies; k<1 is a proportionally weaker device): the pull-down resistor (an rppd
    between an output port and VEE), or in the older form an npn with base on VBIAS and
    collector on an output port, with its emitter resistor. Wiring capacitance as extracted."""
    cname, ports, body = read_subckt(text)
    emit = set()
    for tok in body:
        if is_npn(tok) and tok[2] == "VBIAS" and tok[1] in ports:
            emit.add(tok[3])
    out, hits = [], 0
    for tok in body:
        ends = {tok[1], tok[2]} if len(tok) > 2 else set()
        hit = (is_npn(tok) and tok[2] == "VBIAS" and tok[1] in ports) or (
            "rppd" in tok and "VEE" in ends and (ends & emit or ends & (set(ports) - {"VEE", "VCC", "VBIAS"})))
        if hit:
            tok = [t for t in tok if not t.startswith("m=")] + [f"m={k:g}"]
            hits += 1
        out.append(tok)
    assert hits, f"{cname}: no EF pull-down found"
    return write_subckt(cname, ports, out)


def library(dut, dut_text=None, pex_dir=None):
    """Subckt text of every extracted cell the decks use, plus the DUT as `dut` (instrumented)."""
    parts = []
    for c in dict.fromkeys((lib_cells.bias(), lib_cells.reference()) +
                           ((d_load_cell(dut),) if c_outputs(dut) else ())):
        parts.append(pex_path(c, pex_dir).read_text())
    text = dut_text if dut_text is not None else pex_path(dut, pex_dir).read_text()
    sub, ntail = instrument(text, "dut")
    parts.append(sub)
    return "\n\n".join(parts), ntail


# ---------------------------------------------------------------- ngspice
def ngspice(tag, deck, vectors, timeout=900, init_extra=""):
    """Run a deck whose .control writes `wrdata out.txt <vectors>`; {vector: list}. `timeout` (s)
    is a hang guard (runs.Hung)."""
    d = BUILD / tag
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(rs.SPICEINIT, d / ".spiceinit")
    if init_extra:
        with open(d / ".spiceinit", "a") as f:
            f.write("\n" + init_extra + "\n")
    return rs.ngspice_run(d, deck, vectors, timeout)


def supplies():
    return ("Vvee vee 0 -2.5\nVvcc vcc 0 0\nVvccd vccd 0 0\n"
            f"Xbias vbias vcc vee vee {lib_cells.bias()}\n")


def load_lines(out, load, cell=None):
    """E-level output pair: FO4 (four extracted reference-buffer inputs) or a capacitor on each.
    With `cell` given and a collector-level output pair on it: two extracted latch D inputs on
    that pair as well (its stated load, reports/design.md), their clocks held transparent."""
    a, b = out
    ref = lib_cells.reference()
    fr = facts(ref)
    ra = fr.true_inputs()[0]
    if load == FO4:
        L = [inst(f"Xl{i}{j}", ref, {ra: a, fr.complement(ra): b}) for i in range(2) for j in range(2)]
    else:
        L = [f"Cl1 {a} 0 {load}", f"Cl2 {b} 0 {load}"]
    co = c_outputs(cell) if cell else None
    if co:
        lat = d_load_cell(cell)
        fl = facts(lat)
        dp = fl["state"]["data_in"]
        ck = fl["state"]["enable"]
        L.append(f"Vldck ldck 0 {EF_HI}\nVldckn ldckn 0 {EF_LO}")
        L += [inst(f"Xd{i}", lat, {dp: co[0].lower(), fl.complement(dp): co[1].lower(),
                                   ck: "ldck", fl.complement(ck): "ldckn"}) for i in range(2)]
    return "\n".join(L)


pwl = rs.pwl                         # PWL source text of slot values (one definition)


def drive(cell, vec):
    """Input sources (the true pin of each input pair, in port order). E-level inputs (A, CK)
    come through two extracted reference buffers from an ideal source; collector-level inputs
    (D) through 400 ohm + 5 fF (a logic-stage collector)."""
    L = []
    ref = lib_cells.reference()
    ra = facts(ref).true_inputs()[0]
    rn = facts(ref).complement(ra)
    ro, ron = outputs(ref)
    for p in facts(cell).true_inputs():
        vals = [r[p] for r in vec]
        pl, nl = p.lower(), facts(cell).complement(p).lower()
        if facts(cell).level(p) == "C":
            L += [f"V{pl} {pl}0 0 {pwl(vals, COL_HI, COL_LO)}",
                  f"V{nl} {nl}0 0 {pwl([1 - v for v in vals], COL_HI, COL_LO)}",
                  f"R{pl} {pl}0 {pl} 400\nR{nl} {nl}0 {nl} 400\nC{pl} {pl} 0 5f\nC{nl} {nl} 0 5f"]
        else:
            L += [f"V{pl} {pl}0 0 {pwl(vals, EF_HI, EF_LO)}",
                  f"V{nl} {nl}0 0 {pwl([1 - v for v in vals], EF_HI, EF_LO)}",
                  inst(f"X{pl}1", ref, {ra: f"{pl}0", rn: f"{nl}0", ro: f"{pl}1", ron: f"{nl}1"}),
                  inst(f"X{pl}2", ref, {ra: f"{pl}1", rn: f"{nl}1", ro: pl, ron: nl})]
    return "\n".join(L)


def dut_line(cell):
    """The DUT instance: every port on the node of its lower-case name, VCC on vccd (the
    DUT's own supply ammeter), the substrate (last port of the extracted subckt) on vee."""
    nodes = {"VCC": "vccd"}
    return "Xdut " + " ".join(nodes.get(p, p.lower()) for p in facts(cell).ports()) + " vee dut"


# ---------------------------------------------------------------- logic bench
def logic_bench(cell, corner, load=FO4, dut_text=None, tag=None, pex_dir=None, vec=None):
    """Slot vectors on the extracted DUT; returns samples (logic, |Q-QN|, I, tail) per slot
    and delays at the differential crossing."""
    vec = vec or vectors(cell)
    lib, ntail = library(cell, dut_text, pex_dir)
    o = [x.lower() for x in outputs(cell)]
    oc = [x.lower() for x in (c_outputs(cell) or ())]
    tstop = len(vec) * SLOT
    deck = "\n".join([f"* post-layout logic bench {cell} {corner} load {load}",
                      rs.header(corner, lib), supplies(), drive(cell, vec), dut_line(cell),
                      load_lines(o, load, cell)])
    ins = input_nodes(cell)
    vecs = [f"v({n})" for n in ins + o + oc] + ["i(vvccd)"] + [f"i(v.xdut.vtail{i})" for i in range(ntail)]
    deck += f"\n.control\ntran 1p {tstop:.4e} 0 {TMAX}\nwrdata out.txt {' '.join(vecs)}\n.endc\n.end\n"
    tag = tag or f"logic_{cell}_{corner}_{load}"
    data = ngspice(tag, deck, vecs)
    t = data["time"]
    dq = [a - b for a, b in zip(data[f"v({o[0]})"], data[f"v({o[1]})"])]
    data["dq"] = dq
    if oc:
        data["dqc"] = [a - b for a, b in zip(data[f"v({oc[0]})"], data[f"v({oc[1]})"])]
    samples = []
    for k in range(len(vec)):
        ts = (k + 1) * SLOT - SAMPLE_BEFORE
        v = rs.at(data, "dq", ts)
        vc = rs.at(data, "dqc", ts) if oc else None
        samples.append(dict(t=ts, dq=v, logic="1" if v > LOGIC_THR else "0" if v < -LOGIC_THR else "x",
                            dqc=vc, logic_c=None if vc is None else
                            "1" if vc > LOGIC_THR else "0" if vc < -LOGIC_THR else "x",
                            i=-rs.at(data, "i(vvccd)", ts),
                            tail=sum(rs.at(data, f"i(v.xdut.vtail{i})", ts) for i in range(ntail))))
    qc = rs.crossings(t, dq, 0.05e-9)

    def after(tc):
        nxt = [x for x in qc if x[0] > tc]
        return (nxt[0][0] - tc, nxt[0][1]) if nxt and nxt[0][0] - tc < SLOT * 0.9 else (None, 0)
    tp = {1: [], -1: []}
    pin, edge = headline(cell)          # buffer A -> Y; latch CK rising -> Q
    trig, trign = pin.lower(), facts(cell).complement(pin).lower()
    for tc, s in rs.crossings(t, [x - y for x, y in zip(data[f"v({trig})"], data[f"v({trign})"])], 0.05e-9):
        if edge and s != (1 if edge == "rise" else -1):
            continue            # clock-to-Q: the stated (opening) clock edge only
        # an arc event only where the headline input alone changes and the output changes (as
        # the schematic slot bench): a slot where another input (a reset) changes with it is not
        k = int(tc // SLOT)
        if not (1 <= k < len(vec)) or not rs.headline_alone(facts(cell), vec, k) or \
                samples[k]["logic"] == samples[k - 1]["logic"]:
            continue
        dt, qs = after(tc)
        if dt is not None:
            tp[qs].append(dt)
    dly = max(tp[1] + tp[-1]) if tp[1] and tp[-1] else None
    return dict(cell=cell, corner=corner, load=load, samples=samples, tp=tp, delay=dly,
                ntail=ntail)


# ---------------------------------------------------------------- Verilog side
verilog_ports = rs.verilog_ports      # the Icarus testbench and run: one definition, shared
testbench = rs.testbench              # with the schematic slot-vector bench


def verilog_sequence(cell, vec=None, vfile=None, tag=None):
    """The Verilog model in Icarus on the slot vectors: one '0'/'1'/'x' per slot."""
    return rs.verilog_sequence(cell, vec, vfile, BUILD / (tag or f"verilog_{cell}"))


def compare(cell, corner, bench=None, vfile=None, **kw):
    """Spice (extracted) vs Verilog sequences, plus the swing check. Returns a result dict."""
    r = bench or logic_bench(cell, corner, **kw)
    spice = "".join(s["logic"] for s in r["samples"])
    ver = verilog_sequence(cell, vfile=vfile, tag=f"verilog_{cell}_{corner}_{os.getpid()}")
    # a flip-flop's power-up state is undefined in the model and the circuit alike: the slots
    # before its first clock edge (an X prefix of the model's sequence, at most one slot) are
    # not compared; an X anywhere else fails
    pre = min(len(ver) - len(ver.lstrip("x")), PRE_X_MAX)
    tol = rs.SWING_TOL if corner == "typ" else rs.SWING_TOL_CORNER
    sw = [abs(s["dq"]) for s in r["samples"][pre:]]
    swing_ok = all(abs(x - SWING) <= tol * SWING for x in sw)
    out = dict(r, spice=spice, verilog=ver, logic_ok=(spice[pre:] == ver[pre:] and "x" not in ver[pre:]),
               swing_min=min(sw), swing_max=max(sw), swing_ok=swing_ok, tol=tol, pre=pre)
    if r["samples"] and r["samples"][0].get("dqc") is not None:
        # the collector-level pair: the same logic (Verilog: QC = Q) and the stated swing
        sc = "".join(s["logic_c"] for s in r["samples"])
        swc = [abs(s["dqc"]) for s in r["samples"][pre:]]
        out.update(spice_c=sc, swing_c_min=min(swc), swing_c_max=max(swc))
        out["logic_ok"] = out["logic_ok"] and sc[pre:] == ver[pre:]
        out["swing_ok"] = swing_ok and all(abs(x - SWING) <= tol * SWING for x in swc)
    return out


# ---------------------------------------------------------------- toggle rate / average power
def toggle_bench(cell, corner, f, load=FO4, dut_text=None, tag=None, periods=6):
    """Combinational (buffer, mux, clock gate): ideal sine of the stated swing on the headline
    input, at its level, straight into the DUT, the other inputs held (facts held_inputs);
    passes if the output differential peaks both ways reach 270 mV (the typ tolerance, at every
    corner) over the last 2 periods.
    Latch, flip-flop: ideal sine clock at EF level (high in the first half period), the stored
    input at collector level toggling every clock cycle at 3/4 of the period (mid-hold; a latch
    transparent while CK is high captures it at the next falling edge, a rising-edge flip-flop
    at the next rising edge: the same D either way); passes if Q-QN at the end of every period
    (periods 2..) has the sign of the D captured and >= 50 % of 300 mV.
    Also returns the DUT's average supply power over the last 2 periods."""
    lib, ntail = library(cell, dut_text)
    o = [x.lower() for x in outputs(cell)]
    T = 1.0 / f
    amp = SWING / 2
    pin = headline(cell)[0]                        # buffer: A; latch, flip-flop: the clock CK
    mid = sum(levels(cell, pin)) / 2
    a, an = pin.lower(), facts(cell).complement(pin).lower()
    src = (f"V{a} {a} 0 sin({mid} {amp} {f:.6e})\nV{an} {an} 0 sin({mid} {-amp} {f:.6e})")
    for p, v in (facts(cell).get("held_inputs") or {}).items():
        hi, lo = levels(cell, p)
        src += (f"\nV{p.lower()} {p.lower()} 0 {hi if v else lo}"
                f"\nV{facts(cell).complement(p).lower()} {facts(cell).complement(p).lower()} 0 {lo if v else hi}")
    dp = stored_input(cell)
    if dp:
        tr = max(0.05 * T, 2e-12)
        d, dn = dp.lower(), facts(cell).complement(dp).lower()
        hi, lo = levels(cell, dp)
        src += (f"\nV{d} {d}0 0 pulse({hi} {lo} {0.75 * T:.4e} {tr:.3e} {tr:.3e} {T - tr:.4e} {2 * T:.4e})\n"
                f"V{dn} {dn}0 0 pulse({lo} {hi} {0.75 * T:.4e} {tr:.3e} {tr:.3e} {T - tr:.4e} {2 * T:.4e})\n"
                f"R{d} {d}0 {d} 400\nR{dn} {dn}0 {dn} 400\nC{d} {d} 0 5f\nC{dn} {dn} 0 5f")
    deck = "\n".join([f"* toggle bench {cell} {corner} {f:.3e} Hz", rs.header(corner, lib), supplies(),
                      src, dut_line(cell), load_lines(o, load, cell)])
    vecs = [f"v({o[0]})", f"v({o[1]})", "i(vvccd)"]
    step = T / 100
    deck += (f"\n.control\ntran {step:.3e} {periods * T:.4e} 0 {step:.3e}\n"
             f"wrdata out.txt {' '.join(vecs)}\n.endc\n.end\n")
    data = ngspice(tag or f"toggle_{cell}_{corner}_{load}_{f / 1e9:.2f}G", deck, vecs)
    t = data["time"]
    dq = [a - b for a, b in zip(data[vecs[0]], data[vecs[1]])]
    data["dq"] = dq
    t0 = (periods - 2) * T
    # average power over the last 2 periods (trapezoid)
    e = sum(0.5 * (data["i(vvccd)"][i] + data["i(vvccd)"][i - 1]) * (t[i] - t[i - 1])
            for i in range(1, len(t)) if t[i - 1] >= t0)
    pavg = -e / (t[-1] - t0) * abs(VEE)
    if not dp:
        win = [v for tt, v in zip(t, dq) if tt >= t0]
        ok = min(max(win), -min(win)) >= (1 - rs.SWING_TOL) * SWING   # 270 mV at every corner
        metric = min(max(win), -min(win))
    else:
        ok, metric = True, 1e9
        for n in range(2, periods):
            want = 1 if n % 2 == 0 else -1      # D high in even periods
            v = rs.at(data, "dq", n * T + 0.95 * T)
            metric = min(metric, want * v)
            ok &= want * v >= 0.5 * SWING
    return dict(ok=ok, metric=metric, pavg=pavg)


def max_toggle(cell, corner, lo=2e9, hi=300e9, steps=7, load=FO4, thr=None):
    """Bisection (log scale) for the highest passing frequency; returns (f_pass, f_fail).
    thr: pass when the bench's metric >= thr (V) instead of its own criterion."""
    def ok(f):
        # own run directory per criterion: the buffers' two bisections run in parallel and start
        # at the same frequencies (one directory for both let one read the other's half-written data)
        tag = f"toggle{'' if thr is None else f'_thr{thr * 1e3:.0f}'}_{cell}_{corner}_{load}_{f / 1e9:.2f}G"
        r = toggle_bench(cell, corner, f, load, tag=tag)
        return r["ok"] if thr is None else r["metric"] >= thr
    if not ok(lo):
        return (None, lo)
    if ok(hi):
        return (hi, None)
    for _ in range(steps):
        f = math.sqrt(lo * hi)
        if ok(f):
            lo = f
        else:
            hi = f
    return (lo, hi)


# ---------------------------------------------------------------- non-logic cells
def bias_dc(corner):
    """Extracted bias cell driving one extracted reference buffer: VBIAS and the tail it sets."""
    ref = lib_cells.reference()
    lib, ntail = library(ref)
    src = "\n".join(f"V{p.lower()} {p.lower()} 0 {EF_HI}\nV{q.lower()} {q.lower()} 0 {EF_LO}"
                    for p in facts(ref).true_inputs() for q in [facts(ref).complement(p)])
    deck = "\n".join(["* bias DC", rs.header(corner, lib), supplies(), src, dut_line(ref),
                      ".control\nop\nwrdata out.txt v(vbias) i(v.xdut.vtail0) i(vvcc)\n.endc\n.end\n"])
    d = ngspice(f"bias_{corner}", deck, ["v(vbias)", "i(v.xdut.vtail0)", "i(vvcc)"])
    return dict(vbias=d["v(vbias)"][0], tail=d["i(v.xdut.vtail0)"][0])


def passive_dc(cell, corner):
    """tap/fill: 1 V across each port pair in turn (others at 0 V): conductance matrix entries."""
    name, ports, _ = read_subckt(pex_path(cell).read_text())
    lib = pex_path(cell).read_text()
    res = {}
    for i, p in enumerate(ports):
        for q in ports[i + 1:]:
            deck = "\n".join([f"* {cell} DC", rs.header(corner, lib),
                              f"Vp np 0 1\nVq nq 0 0"] +
                             [f"Vz{k} nz{k} 0 0" for k in range(len(ports))] +
                             [f"Xc " + " ".join("np" if x == p else "nq" if x == q else f"nz{k}"
                                                 for k, x in enumerate(ports)) + f" {name}",
                              ".control\nop\nwrdata out.txt i(vp)\n.endc\n.end\n"])
            tag = f"dc_{cell}_{corner}_{i}_{ports.index(q)}".replace("!", "")
            d = ngspice(tag, deck, ["i(vp)"])
            ia = abs(d["i(vp)"][0])
            res[(p, q)] = 1.0 / ia if ia > 1e-12 else math.inf
    return res


# ---------------------------------------------------------------- reports
def fmt(x, s=1.0, nd=1):
    return "n/a" if x is None else f"{x * s:.{nd}f}"


def cmd_report(a):
    """reports/postlayout.md (a.out) for the logic cells a.cells (default every one) at the
    corners a.corners (default every one)."""
    t0 = time.time()
    fails = []
    LOGIC = a.cells or lib_cells.logic()
    PL_CORNERS = a.corners or list(rs.CORNERS)
    bias, ref = lib_cells.bias(), lib_cells.reference()
    with cf.ProcessPoolExecutor(a.j) as ex:
        J = {}
        for c in LOGIC:
            for corner in PL_CORNERS:
                J[("logic", c, corner, FO4)] = ex.submit(compare, c, corner, load=FO4)
                J[("logic", c, corner, "0.3p")] = ex.submit(compare, c, corner, load="0.3p")
                J[("tog", c, corner)] = ex.submit(max_toggle, c, corner)
                if kind(c) == "buf":
                    J[("tog50", c, corner)] = ex.submit(max_toggle, c, corner, thr=0.5 * SWING)
        for corner in PL_CORNERS:
            J[("bias", corner)] = ex.submit(bias_dc, corner)
            for c in lib_cells.of_class("tap", "fill"):
                if pex_path(c).exists():
                    J[("dc", c, corner)] = ex.submit(passive_dc, c, corner)
        R = {k: f.result() for k, f in J.items()}
    el = time.time() - t0
    L = ["# Nicel post-layout results (kpex 2.5D netlists, ngspice 45)", "",
         "Generated by `make postlayout` (`python3 postlayout/pl.py report`; decks and data in "
         "build/postlayout/). Netlists: build/extract/<cell>/<cell>.pex.sp (C-only kpex extraction, "
         f"see extract/README.md); VBIAS from the extracted {bias} in every deck.",
         f"Corners (spec §4.1): {rs.corners_text()[0]}. VCC = {rs.spec.value('vcc'):g}, VEE = {rs.VEE:g} V.",
         f"Drive: A and CK at EF level (-0.85/-1.15 V) through two extracted {ref} from an "
         "ideal source; D at collector level (0/-0.3 V) from 400 ohm + 5 fF.",
         f"FO4 = each output loaded by the A/AN inputs of four extracted {ref}. Swing = "
         f"|Q-QN| at every sample of the logic run (stated 300 mV, +-{rs.SWING_TOL*100:.0f} % typ, "
         f"+-{rs.SWING_TOL_CORNER*100:.0f} % {rs.corners_text()[1]}; spec §3.2). Static power = DUT current "
         "from VCC x 2.5 V, averaged over the samples. Delay = max(tpLH, tpHL) at the differential "
         "crossing (latch: rising CK to Q).", "",
         "## Logic vs Verilog", "",
         f"Each cell is driven by its slot vectors ({SLOT*1e9:.1f} ns per slot, sampled "
         f"{SAMPLE_BEFORE*1e12:.0f} ps before the slot end, 1 if Q-QN > {LOGIC_THR} V, 0 if < "
         f"-{LOGIC_THR} V, else x); the Verilog model runs the same vectors in Icarus "
         "(generated testbench, `iverilog -g2012`) and the two sequences are diffed.", "",
         "| cell | corner | load | vectors | ngspice (extracted) | Verilog | match | swing min-max mV | swing ok |",
         "|---|---|---|---|---|---|---|---|---|"]
    for c in LOGIC:
        vec = vectors(c)
        vs = ",".join("".join(str(r[k]) for k in sorted(r)) for r in vec)
        for corner in PL_CORNERS:
            for load in (FO4, "0.3p"):
                r = R[("logic", c, corner, load)]
                if not r["logic_ok"]:
                    fails.append(f"{c} {corner} {load}: logic {r['spice']} vs Verilog {r['verilog']}")
                if not r["swing_ok"]:
                    fails.append(f"{c} {corner} {load}: swing {r['swing_min']:.3f}-{r['swing_max']:.3f} V")
                L.append(f"| {c} | {corner} | {load} | {vs if load == FO4 and corner == 'typ' else ''} | "
                         f"{r['spice']} | {r['verilog']} | {'yes' if r['logic_ok'] else 'NO'} | "
                         f"{r['swing_min']*1e3:.0f}-{r['swing_max']*1e3:.0f} | {'ok' if r['swing_ok'] else 'FAIL'} |")
    L += ["", "Vector columns: buffer A; latch CK,D per slot (alphabetical).", "",
          "## Measurements per cell", "",
          "| cell | corner | swing mV | tail mA | P static mW | delay FO4 ps | delay 0.3 pF ps | max toggle GHz | buffer: 150 mV at GHz |",
          "|---|---|---|---|---|---|---|---|---|"]
    for c in LOGIC:
        for corner in PL_CORNERS:
            r, r3 = R[("logic", c, corner, FO4)], R[("logic", c, corner, "0.3p")]
            ss = r["samples"]
            tail = sum(s["tail"] for s in ss) / len(ss)
            p = sum(s["i"] for s in ss) / len(ss) * abs(VEE)
            fp, ff = R[("tog", c, corner)]
            def tgs(fp, ff):
                return (f">= {fp/1e9:.0f}" if ff is None else f"< {ff/1e9:.0f}" if fp is None
                        else f"{fp/1e9:.1f}")
            tg = tgs(fp, ff)
            tg50 = tgs(*R[("tog50", c, corner)]) if ("tog50", c, corner) in R else "-"
            L.append(f"| {c} | {corner} | {r['swing_min']*1e3:.0f} | {tail*1e3:.3f} | {p*1e3:.2f} | "
                     f"{fmt(r['delay'], 1e12)} | {fmt(r3['delay'], 1e12)} | {tg} | {tg50} |")
    L += ["", "Max toggle (bisection on a log scale between 2 and 300 GHz, 7 steps, FO4 load): "
          "buffer = highest frequency of a sine input of the stated swing at which the output "
          "differential still reaches 270 mV both ways (300 mV - 10 %, at every corner); latch = highest clock "
          "frequency (ideal sine clock at EF level, D toggling every cycle mid-hold) at which Q-QN "
          "at the end of every hold phase has the captured sign and >= 150 mV (the last passing "
          "frequency of the bisection is given). Last column: buffer output reaching 150 mV both ways "
          "(50 % of the swing, the latch's criterion).", "",
          "## Non-logic cells (DC)", "",
          "| cell | corner | test | result |", "|---|---|---|---|"]
    for corner in PL_CORNERS:
        b = R[("bias", corner)]
        L.append(f"| {bias} | {corner} | extracted bias cell feeding one extracted "
                 f"{ref} | VBIAS {b['vbias']:.3f} V, tail {b['tail']*1e3:.3f} mA |")
        for c in lib_cells.of_class("tap", "fill"):
            if ("dc", c, corner) in R:
                m = R[("dc", c, corner)]
                s = ", ".join(f"{p}-{q} {'open' if math.isinf(v) else f'{v:.1f} ohm'}"
                              for (p, q), v in m.items())
                L.append(f"| {c} | {corner} | 1 V across each port pair (DC resistance) | {s} |")
    L += ["", f"Run time: {el:.0f} s wall with -j {a.j}."]
    if fails:
        L += ["", "FAILED: " + "; ".join(fails)]
    out = Path(a.out) if a.out else ROOT / "reports" / "postlayout.md"
    out.write_text("\n".join(L) + "\n")
    print("\n".join(L))
    return 1 if fails else 0


SWEEP = ["10f", "50f", "100f", "300f", "500f"]
F_AVG = 5e9          # stated toggle rate for average power (clock / input sine)
L_AVG = "50f"


def fF(s):
    return float(s[:-1]) * {"f": 1e-15, "p": 1e-12}[s[-1]]


def lsq(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    return b, my - b * mx


def ef_match(ef, target, corner="typ"):
    """k (EF pull-down current scale) at which the EF cell's delay at 0.3 pF equals target."""
    text = pex_path(ef).read_text()

    def d(k):
        r = logic_bench(ef, corner, "0.3p", dut_text=scale_ef(text, k), tag=f"efk_{ef}_{k:.4f}")
        return r["delay"], sum(s["i"] for s in r["samples"]) / len(r["samples"]) * abs(VEE)
    lo, hi = 0.125, 8.0
    dlo, dhi = d(lo)[0], d(hi)[0]
    if not (dhi <= target <= dlo):
        return dict(k=None, note=f"target {target*1e12:.1f} ps outside EF range "
                    f"{dhi*1e12:.1f}-{dlo*1e12:.1f} ps for k in [{lo}, {hi}]")
    for _ in range(7):
        k = math.sqrt(lo * hi)
        dk = d(k)[0]
        if dk > target:
            lo = k
        else:
            hi = k
    k = math.sqrt(lo * hi)
    dk, p = d(k)
    return dict(k=k, delay=dk, p=p)


def ef_power_match(ef, target_p, corner="typ"):
    """k (EF pull-down scale) at which the EF cell's static power (logic run, 10 fF) equals
    target_p; then its delay at every SWEEP load and the slope of the linear fit."""
    text = pex_path(ef).read_text()

    def run(k, ld="10f"):
        return logic_bench(ef, corner, ld, dut_text=scale_ef(text, k), tag=f"efp_{ef}_{k:.4f}_{ld}")

    def pw(k):
        r = run(k)
        return sum(x["i"] for x in r["samples"]) / len(r["samples"]) * abs(VEE)
    lo, hi = 0.0625, 4.0
    plo, phi = pw(lo), pw(hi)
    if not (plo <= target_p <= phi):
        return dict(k=None, note=f"target {target_p*1e3:.2f} mW outside EF range {plo*1e3:.2f}-{phi*1e3:.2f} mW")
    for _ in range(8):
        k = math.sqrt(lo * hi)
        if pw(k) < target_p:
            lo = k
        else:
            hi = k
    k = math.sqrt(lo * hi)
    p = pw(k)
    ds = [run(k, ld)["delay"] for ld in SWEEP]
    b, a0 = lsq([fF(x) for x in SWEEP], ds)
    return dict(k=k, p=p, delays=ds, slope=b)


def pulldown_probe(cell, corner="typ", load="50f"):
    """Pull-down current of the true output (Y/Q): every resistor from it towards VEE that does
    not end on an nmos gate, and every npn with its collector on it (the FCCS active pull-down),
    each through a 0 V ammeter. Returns (static with the output high, static low, peak on the
    output's falling edge) from the logic run (A)."""
    out = outputs(cell)[0]
    name, ports, body = read_subckt(pex_path(cell).read_text())
    gates = {t[2] for t in body if t[0][0] in "Xx" and "sg13_lv_nmos" in t}
    new, amm = [], []
    for tok in body:
        res = tok[0][0] in "Xx" and ("rppd" in tok or "rsil" in tok)
        if res and out in tok[1:3]:
            other = tok[2] if tok[1] == out else tok[1]
            if other not in gates:
                k = len(amm)
                new.append([f"Vpd{k}", out, f"amm_pd{k}", "0"])
                tok = [tok[0]] + [f"amm_pd{k}" if x == out else x for x in tok[1:3]] + tok[3:]
                amm.append(k)
        elif is_npn(tok) and tok[1] == out:
            k = len(amm)
            new.append([f"Vpd{k}", out, f"amm_pd{k}", "0"])
            tok = [tok[0], f"amm_pd{k}"] + tok[2:]
            amm.append(k)
        new.append(tok)
    assert amm, f"{cell}: no pull-down on {out}"
    text = write_subckt(name, ports, new)
    vec = vectors(cell)
    lib, ntail = library(cell, text)
    o = [x.lower() for x in outputs(cell)]
    deck = "\n".join([f"* pull-down probe {cell} {corner} {load}", rs.header(corner, lib), supplies(),
                      drive(cell, vec), dut_line(cell), load_lines(o, load, cell)])
    vecs = [f"v({o[0]})", f"v({o[1]})"] + [f"i(v.xdut.vpd{k})" for k in amm]
    deck += f"\n.control\ntran 0.5p {len(vec) * SLOT:.4e}\nwrdata out.txt {' '.join(vecs)}\n.endc\n.end\n"
    d = ngspice(f"pd_{cell}_{corner}_{load}", deck, vecs)
    ipd = [sum(d[f"i(v.xdut.vpd{k})"][i] for k in amm) for i in range(len(d["time"]))]
    d["ipd"] = ipd
    d["dq"] = [a - b for a, b in zip(d[vecs[0]], d[vecs[1]])]
    hi, lo, peak = [], [], 0.0
    for k in range(len(vec)):
        ts = (k + 1) * SLOT - SAMPLE_BEFORE
        (hi if rs.at(d, "dq", ts) > 0 else lo).append(rs.at(d, "ipd", ts))
    for tc, sg in rs.crossings(d["time"], d["dq"], 0.05e-9):
        if sg < 0:
            w = [x for t, x in zip(d["time"], ipd) if tc - 30e-12 <= t <= tc + 60e-12]
            peak = max([peak] + w)
    return (sum(hi) / len(hi), sum(lo) / len(lo), peak)


def svg_plot(path, series, xl, yl, w=640, h=420):
    """Minimal line plot (stdlib only; no plotting package is installed)."""
    pts = [p for v in series.values() for p in v]
    x0, x1 = 0, max(x for x, _ in pts)
    y0, y1 = 0, max(y for _, y in pts) * 1.1
    X = lambda x: 60 + (x - x0) / (x1 - x0) * (w - 80)  # noqa: E731
    Y = lambda y: h - 40 - (y - y0) / (y1 - y0) * (h - 60)  # noqa: E731
    col = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd"]
    o = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{w}" height="{h}" font-size="11">',
         f'<rect width="{w}" height="{h}" fill="white"/>',
         f'<line x1="60" y1="{h-40}" x2="{w-20}" y2="{h-40}" stroke="black"/>',
         f'<line x1="60" y1="{h-40}" x2="60" y2="20" stroke="black"/>',
         f'<text x="{w/2}" y="{h-8}">{xl}</text><text x="5" y="15">{yl}</text>']
    for k in range(6):
        xv, yv = x0 + k * (x1 - x0) / 5, y0 + k * (y1 - y0) / 5
        o.append(f'<text x="{X(xv)-10:.0f}" y="{h-25}">{xv:.0f}</text>')
        o.append(f'<text x="25" y="{Y(yv)+4:.0f}">{yv:.0f}</text>')
    for i, (name, v) in enumerate(series.items()):
        c = col[i % len(col)]
        o.append(f'<polyline fill="none" stroke="{c}" points="'
                 + " ".join(f"{X(x):.1f},{Y(y):.1f}" for x, y in v) + '"/>')
        o.append(f'<text x="70" y="{30 + 14 * i}" fill="{c}">{name}</text>')
    Path(path).write_text("\n".join(o + ["</svg>"]) + "\n")


def cmd_efvsfccs(a):
    t0 = time.time()
    EFF = lib_cells.stage_pairs()         # (EF cell, FCCS cell) per function and drive
    with cf.ProcessPoolExecutor(a.j) as ex:
        J = {}
        for pair in EFF:
            for c in pair:
                for ld in SWEEP:
                    J[("d", c, ld)] = ex.submit(logic_bench, c, "typ", ld)
                J[("avg", c)] = ex.submit(toggle_bench, c, "typ", F_AVG, L_AVG, None,
                                          f"avg_{c}", 8)
                J[("tog", c)] = ex.submit(max_toggle, c, "typ", thr=0.5 * SWING)
        R = {k: f.result() for k, f in J.items()}
        M, PW, PD = {}, {}, {}
        for ef, fc in EFF:
            M[ef] = ex.submit(ef_match, ef, R[("d", fc, "300f")]["delay"])
            pfc = sum(x["i"] for x in R[("d", fc, "10f")]["samples"]) / len(R[("d", fc, "10f")]["samples"]) * abs(VEE)
            PW[ef] = ex.submit(ef_power_match, ef, pfc)
            for c in (ef, fc):
                PD[c] = ex.submit(pulldown_probe, c)
        M = {k: f.result() for k, f in M.items()}
        PW = {k: f.result() for k, f in PW.items()}
        PD = {k: f.result() for k, f in PD.items()}
    el = time.time() - t0
    L = ["# EF vs RC-FCCS output stages after extraction", "",
         "Generated by `make ef-vs-fccs` (`python3 postlayout/pl.py efvsfccs`): extracted netlists, "
         "typ corner (hbt_typ/res_typ/mos_tt, 27 C), drive and delay definition as in "
         "reports/postlayout.md (buffer: A to Y; latch: rising CK to Q), ideal capacitor on each "
         f"output. Plot build/postlayout/ef_vs_fccs_delay.svg, data ef_vs_fccs_*.csv (not committed).", "",
         "| cell | " + " | ".join(f"{s}F ps" for s in SWEEP) + " | slope ps/pF | intercept ps | "
         f"P static mW | P avg mW ({F_AVG/1e9:.0f} GHz, {L_AVG}F) | logic |",
         "|---|" + "---|" * (len(SWEEP) + 5)]
    slopes = {}
    for pair in EFF:
        for c in pair:
            ds = [R[("d", c, s)]["delay"] for s in SWEEP]
            ok = all(R[("d", c, s)]["samples"] and
                     "".join(x["logic"] for x in R[("d", c, s)]["samples"]) ==
                     verilog_sequence(c) for s in SWEEP)
            b, a0 = lsq([fF(s) for s in SWEEP], ds)
            slopes[c] = (b, a0)
            ss = R[("d", c, "10f")]["samples"]
            p = sum(x["i"] for x in ss) / len(ss) * abs(VEE)
            slopes[c] += (p,)
            L.append(f"| {c} | " + " | ".join(fmt(x, 1e12) for x in ds) +
                     f" | {b:.1f} | {a0*1e12:.1f} | {p*1e3:.2f} | {R[('avg', c)]['pavg']*1e3:.2f} | "
                     f"{'ok' if ok else 'MISMATCH'} |")
            with open(BUILD / f"ef_vs_fccs_{c}.csv", "w") as f:
                f.write("load_F,delay_s\n" + "".join(f"{fF(s)},{d}\n" for s, d in zip(SWEEP, ds)))
    svg_plot(BUILD / "ef_vs_fccs_delay.svg",
             {c: [(fF(s) * 1e15, R[("d", c, s)]["delay"] * 1e12) for s in SWEEP
                  if R[("d", c, s)]["delay"]] for pair in EFF for c in pair},
             "load fF", "delay ps")
    L += ["", "## Equal delay at 0.3 pF", "",
          "Method: the EF cell's output pull-down (the resistor from each output to VEE) is scaled "
          "by k (instance m=k, wiring capacitance as extracted) and k is bisected (log scale, 7 steps) until the EF delay at "
          "0.3 pF equals the FCCS cell's; the FCCS cell is as drawn.", "",
          "| pair | FCCS delay 0.3 pF ps | FCCS P static mW | EF k | EF delay ps | EF P static mW |",
          "|---|---|---|---|---|---|"]
    for ef, fc in EFF:
        m = M[ef]
        dfc = R[("d", fc, "300f")]["delay"]
        pfc = slopes[fc][2]
        if m["k"] is None:
            L.append(f"| {ef} / {fc} | {fmt(dfc, 1e12)} | {pfc*1e3:.2f} | - | {m['note']} | - |")
        else:
            L.append(f"| {ef} / {fc} | {fmt(dfc, 1e12)} | {pfc*1e3:.2f} | {m['k']:.3f} | "
                     f"{fmt(m['delay'], 1e12)} | {m['p']*1e3:.2f} |")
    L += ["", "## Equal static power: delay-vs-load slope (spec §9.2)", "",
          "Method: the EF cell's output pull-down (its resistor to VEE) is scaled by k (m=k) and k "
          "bisected (log scale, 8 steps) until the EF cell's static power (logic run, 10 fF) equals the "
          "FCCS cell's; that EF then runs the same load sweep, and both slopes are linear fits over "
          f"{', '.join(SWEEP)}. Target (spec §9.2): ratio <= 0.6.", "",
          "| pair | FCCS P static mW | EF k | EF P static mW | FCCS slope ps/pF | EF slope at equal power ps/pF | slope ratio at equal static power | target <= 0.6 |",
          "|---|---|---|---|---|---|---|---|"]
    for ef, fc in EFF:
        m = PW[ef]
        if m["k"] is None:
            L.append(f"| {ef} / {fc} | {slopes[fc][2]*1e3:.2f} | - | {m['note']} | {slopes[fc][0]:.1f} | - | - | not measured |")
            continue
        ratio = slopes[fc][0] / m["slope"]
        L.append(f"| {ef} / {fc} | {slopes[fc][2]*1e3:.2f} | {m['k']:.3f} | {m['p']*1e3:.2f} | {slopes[fc][0]:.1f} | "
                 f"{m['slope']:.1f} | {ratio:.2f} | {'met' if ratio <= 0.6 else 'NOT met'} |")
    L += ["", "## Output-stage currents (spec §9.2)", "",
          "Pull-down current of the true output (Y/Q) in the logic run at 50 fF per output (typ): every "
          "resistor from the output towards VEE and (FCCS) the active pull-down npn, each through a 0 V "
          "ammeter in the extracted netlist: static with the output high and low (mean over the slots), "
          "and the peak within 30 ps before to 60 ps after each falling crossing. Static output-stage "
          "current = the cell's supply current minus its tail current (both outputs; logic run, 10 fF).", "",
          "| cell | output-stage static mA | vs EF of the drive | pull-down Y high mA | Y low mA | peak on fall mA | burst / static (Y high) |",
          "|---|---|---|---|---|---|---|"]
    for ef, fc in EFF:
        st = {}
        for c in (ef, fc):
            ss = R[("d", c, "10f")]["samples"]
            st[c] = sum(x["i"] - x["tail"] for x in ss) / len(ss)
        for c in (ef, fc):
            h, l_, pk = PD[c]
            L.append(f"| {c} | {st[c]*1e3:.3f} | {st[c]/st[ef]:.2f}x | {h*1e3:.3f} | {l_*1e3:.3f} | {pk*1e3:.3f} | "
                     f"{pk/h if h > 0 else float('nan'):.1f} |")
    L += ["", "## Where FCCS wins and loses", ""]
    for ef, fc in EFF:
        se, sf = slopes[ef][0], slopes[fc][0]          # s/F = ps/pF
        d10e, d10f = R[("d", ef, "10f")]["delay"], R[("d", fc, "10f")]["delay"]
        pe, pf = slopes[ef][2], slopes[fc][2]
        m = M[ef]
        eq = ("" if m["k"] is None else
              f" At equal delay at 0.3 pF the EF needs {m['p']*1e3:.2f} mW vs {pf*1e3:.2f} mW for FCCS "
              f"({'FCCS cheaper' if pf < m['p'] else 'EF cheaper'}).")
        ie, i_f = slopes[ef][1], slopes[fc][1]
        cx = (i_f - ie) / (se - sf) if se != sf else None
        xs = ("" if cx is None or cx <= 0 else
              f" The linear fits cross at {cx*1e15:.0f} fF: FCCS is faster above it, EF below.")
        tf, te = R[("tog", fc)][0], R[("tog", ef)][0]
        tgl = ("" if not (tf and te) else
               f" Highest rate with >= 150 mV out at FO4 (as in reports/postlayout.md): "
               f"{tf/1e9:.1f} vs {te/1e9:.1f} GHz ({'FCCS' if tf > te else 'EF'} higher).")
        L.append(f"- {fc} vs {ef}: slope {sf:.0f} vs {se:.0f} ps/pF "
                 f"({'FCCS' if sf < se else 'EF'} lower); 10 fF delay {d10f*1e12:.1f} vs {d10e*1e12:.1f} ps; "
                 f"static power {pf*1e3:.2f} vs {pe*1e3:.2f} mW.{xs}{eq}{tgl}")
    L += ["", f"Run time: {el:.0f} s wall with -j {a.j}."]
    (ROOT / "reports" / "ef_vs_fccs.md").write_text("\n".join(L) + "\n")
    print("\n".join(L))
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("cmd", choices=["report", "efvsfccs"])
    ap.add_argument("-j", type=int, default=rs.runs.jobs())
    ap.add_argument("--cells", nargs="*", default=None, help="report: these logic cells only")
    ap.add_argument("--corners", nargs="*", default=None, help="report: these corners only")
    ap.add_argument("--out", default=None, help="report: write here instead of reports/postlayout.md")
    a = ap.parse_args(argv)
    rs.kit.require(rs.SPICEINIT)  # a missing kit stops here, before anything is written
    BUILD.mkdir(parents=True, exist_ok=True)
    return {"report": cmd_report, "efvsfccs": cmd_efvsfccs}[a.cmd](a)


if __name__ == "__main__":
    sys.exit(main())
