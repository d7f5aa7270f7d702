#!/usr/bin/env python3
"""Schematic-level benches for the Nicel ECL cells (ngspice + IHP SG13G2 models).

Reads the committed CDL netlists (cells/<cell>/<cell>.cdl), converts them to
ngspice form (Q/R/M lines -> X lines on the kit's model subcircuits, sub! made a
port), fills the deck templates in bench/*.sp and runs all corners in parallel.
Results (decks, raw columns) go to build/bench/; the summary goes to
reports/schematic.md. Exit status is non-zero if a check fails.

Benches by facts class: buffers (buf_tran.sp, buf_dc.sp), latches (dlat_tran.sp), every other
logic cell (flip-flop, latch with reset, mux, clock gate, ...) on the slot-vector bench
(vec_tran.sp: its facts' vectors, logic against its Verilog model run in Icarus on the same
vectors: verilog_sequence / testbench here), the bias cell (bias_dc.sp).

Usage: python3 bench/run_schematic.py [-j N]
"""
import argparse
import concurrent.futures as cf
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nicel import cdl  # noqa: E402  (the one CDL reader)
from nicel import cells as lib  # noqa: E402  (the cells and their facts)
from nicel import spec  # noqa: E402  (every limit and corner: docs/spec.yaml)
from nicel import kit, runs  # noqa: E402  (the kit's paths and ngspice; pool sizes)

BENCH = ROOT / "bench"
BUILD = ROOT / "build" / "bench"
REPORT = ROOT / "reports" / "schematic.md"
SPICEINIT = kit.ngspice_dir() / ".spiceinit"

VEE = spec.value("vee")                  # spec §2.1
VCE_LIMIT = spec.value("vce_max")         # spec §2.2
SWING_NOM = spec.value("swing") / 1e3     # stated single-ended swing (V), spec §3.2


def _tolerance(corner):
    """Relative half-width of a corner's swing band (spec §3.2), which is centred on the swing."""
    lo, hi = spec.value(f"swing_band.{corner}")
    if abs((lo + hi) / 2 - spec.value("swing")) > 1e-9:
        raise SystemExit(f"{spec.SPEC_YAML}: swing_band.{corner} {lo}-{hi} is not centred on the swing")
    return (hi - lo) / 2 / spec.value("swing")


SWING_TOL = _tolerance("typ")              # allowed relative deviation at typ
SWING_TOL_CORNER = _tolerance("slow")      # at slow and fast (one band for both: checked below)
if _tolerance("fast") != SWING_TOL_CORNER:
    raise SystemExit(f"{spec.SPEC_YAML}: the benches take one swing band for slow and fast")
# The process corners (spec §4.1): the one definition every stage reads (schematic benches,
# post-layout benches, Liberty files, datasheets). Section names as in the kit's
# libs.tech/ngspice/models/cornerHBT.lib, cornerRES.lib, cornerMOSlv.lib.
CORNERS = {c: dict(hbt=r["hbt"], res=r["res"], mos=r["mos"], temp=r["temperature"])
           for c, r in spec.corners().items()}


def corner_text(corner):
    """'typ = hbt_typ/res_typ/mos_tt 27 C' for reports."""
    k = CORNERS[corner]
    return f"{corner} = {k['hbt']}/{k['res']}/{k['mos']} {k['temp']} C"


def corners_text():
    """Every corner as in corner_text, '; '-joined; and the non-typ corners as 'slow/fast'."""
    return "; ".join(corner_text(c) for c in CORNERS), "/".join(c for c in CORNERS if c != "typ")
LOADS = {"10f": "10f", "0.3p": "0.3p"}
# Latch logic check: (time, expected Q, what the slot does); Q - QN must be beyond
# +-LOGIC_MARGIN with the expected sign.
LATCH_SAMPLES = [(0.95e-9, 1, "CK=1 D=1 transparent"), (1.95e-9, 0, "CK=1 D=0 transparent"),
                 (2.95e-9, 0, "CK=0 D->1 hold 0"), (3.95e-9, 1, "CK=1 takes D=1"),
                 (4.95e-9, 1, "CK=0 D->0 hold 1"), (5.95e-9, 0, "CK=1 takes D=0")]
LOGIC_MARGIN = 0.1
# Slot-vector bench (bench_vec: every logic cell that is neither a buffer nor a latch): one row
# of the cell's facts `vectors` per slot, Q - QN (and QC - QCN) sampled SAMPLE_BEFORE before the
# end of each slot and read as 1 / 0 beyond +-LOGIC_MARGIN, else x; compared with the cell's
# Verilog model run on the same vectors in Icarus. A flip-flop's power-up state is undefined:
# the model's leading X slots (at most PRE_X_MAX, the slots before the first clock edge) are
# not compared; any other X fails. Values as postlayout/pl.py's slot benches.
VEC_SLOT = 0.5e-9
VEC_SAMPLE_BEFORE = 20e-12
VEC_EDGE = 15e-12
PRE_X_MAX = 1
EF_HI, EF_LO = -0.85, -1.15      # E-level ideal source levels (into the reference buffers)
COL_HI, COL_LO = 0.0, -0.3       # C-level source levels (through 400 ohm + 5 fF)
VEC_TSTEP = "1p"                 # transient step
# ngspice's largest internal step in every transient bench (here and postlayout/): its error
# control still shortens the steps on every edge; against a 1 ps cap the delays moved by
# <= 0.05 ps, 1.8x faster
TMAX = "2p"
# Stated static supply current (mA, typ, DC: average of the two input states): the cell's
# facts (static_current_mA); the margin the DC bench allows either way, in each input state,
# at every corner.
STATIC_MARGIN = 0.20
# A buffer's two differential edges (Y rising / Y falling) differ only by the mismatch of its two
# halves: a larger ratio is one output's pull-down or pull-up damaged (e.g. an FCCS feedback
# resistor open leaves Y without its burst: 0.3 pF fall 104 ps vs rise 28 ps, typ).
EDGE_RATIO_MAX = 1.25
BIAS_FANOUT = [1, 8, 16, 32]


def ngspice_run(d, deck, vectors, timeout=900):
    """Run deck.sp in d (its .control ends in `wrdata out.txt <vectors>`): {time, vector: list}.
    `timeout` (s) is a hang guard: past it, runs.Hung (no verdict)."""
    (d / "out.txt").unlink(missing_ok=True)
    kit.ngspice(d, deck, guard=timeout)
    if not (d / "out.txt").exists():
        raise RuntimeError(f"{d.name}: ngspice produced no output, see {d}/ngspice.log")
    rows = []
    for line in (d / "out.txt").read_text().splitlines():
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            continue
    # wrdata: x y pairs per vector
    data = {"time": [r[0] for r in rows]}
    for i, v in enumerate(vectors):
        data[v] = [r[2 * i + 1] for r in rows]
    return data


# ---------------------------------------------------------------- CDL -> ngspice
class Cell:
    def __init__(self, name, ports, lines):
        self.name, self.ports, self.lines = name, ports, lines
        self.hbts = []      # (inst, c, b, e)
        self.sources = []   # HBT instances with base on VBIAS (current sources)


def parse_cdl(path):
    """{name: Cell} from a hand CDL, read by nicel.cdl (device lines back as tokens)."""
    c = cdl.parse(path)
    lines = [[d.name, *d.nets.values(), d.type, *(f"{k}={v}" for k, v in d.params.items())]
             for d in c.devices]
    return {c.name: Cell(c.name, c.ports, lines)}


def to_ngspice(cell):
    """Return ngspice subckt text; HBT collectors of current sources get an ammeter."""
    out = [f".subckt {cell.name} {' '.join(cell.ports)} subn"]
    for tok in cell.lines:
        name = tok[0]
        kind = name[0].upper()
        nodes = ["subn" if n == "sub!" else n for n in tok]
        params = {k: v for k, v in (p.split("=") for p in tok if "=" in p)}
        if kind == "Q":
            c, b, e, s, model = nodes[1:6]
            cell.hbts.append((name, c, b, e))
            cn = c
            if b == "VBIAS":
                cn = f"amm_{name}"
                out.append(f"Vamm{name} {c} {cn} 0")
                cell.sources.append(name)
            out.append(f"X{name} {cn} {b} {e} {s} {model} Nx={params.get('Nx', '1')}")
        elif kind == "R":
            model = [t for t in tok if "=" not in t][-1]
            if model in ("ptap1", "ntap1"):
                out.append(f"X{name} {nodes[1]} {nodes[2]} {model}")
            else:
                out.append(f"X{name} {nodes[1]} {nodes[2]} {nodes[3]} {model} "
                           f"w={params['w']} l={params['l']}")
        elif kind == "M":
            d, g, s, b, model = nodes[1:6]
            out.append(f"X{name} {d} {g} {s} {b} {model} w={params['w']} "
                       f"l={params['l']} ng={params.get('ng', '1')}"
                       + (f" m={params['m']}" if "m" in params else ""))
        else:
            raise SystemExit(f"{cell.name}: unsupported device line {' '.join(tok)}")
    out.append(f".ends {cell.name}")
    return "\n".join(out)


def load_cells(cdl_overrides=()):
    """The library cells from cells/<cell>/<cell>.cdl; each file in cdl_overrides then
    replaces (or adds) the cells it defines, e.g. a damaged copy written by a test."""
    cells = {}
    for c in lib.all_cells():
        cells.update(parse_cdl(lib.cdl(c)))
    for p in cdl_overrides:
        cells.update(parse_cdl(Path(p)))
    text = "\n\n".join(to_ngspice(c) for c in cells.values())
    return cells, text


def header(corner, subckts):
    k = CORNERS[corner]
    return (f".lib cornerHBT.lib {k['hbt']}\n.lib cornerRES.lib {k['res']}\n"
            f".lib cornerMOSlv.lib {k['mos']}\n.temp {k['temp']}\n"
            f".options savecurrents=0 reltol=1e-4\n\n{subckts}\n")


def instances(deck, cells):
    """Instances of our cells in a deck: list of (inst, cell, {port: net})."""
    res = []
    for line in deck.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Xx" and tok[-1] in cells:
            cell = cells[tok[-1]]
            nets = tok[1:-1]
            res.append((tok[0].lower(), cell, dict(zip(cell.ports + ["subn"], nets))))
    return res


def netname(inst, pmap, node):
    if node in pmap:
        n = pmap[node].lower()
    else:
        n = f"{inst}.{node}".lower()
    return n


def vec(n):
    return "0" if n in ("0", "gnd") else f"v({n})"


# ---------------------------------------------------------------- running
def run_deck(tag, template, fill, cells, subckts, corner, extra_vectors, build=None):
    d = Path(build or BUILD) / tag
    d.mkdir(parents=True, exist_ok=True)
    fill = dict(dict(bias=lib.bias(), ref=lib.reference(), tmax=TMAX), **fill)
    deck0 = template.format(header="{header}", out="{out}", vectors="{vectors}", **fill)
    insts = instances(deck0, cells)
    vecs = list(extra_vectors)
    hbt_nodes = []
    for inst, cell, pmap in insts:
        for q, c, b, e in cell.hbts:
            cn, en = netname(inst, pmap, c), netname(inst, pmap, e)
            hbt_nodes.append((inst, cell.name, q, cn, en))
            for n in (cn, en):
                if n not in ("0",) and vec(n) not in vecs:
                    vecs.append(vec(n))
        for q in cell.sources:
            vecs.append(f"i(v.{inst}.vamm{q.lower()})")
    deck = deck0.replace("{header}", header(corner, subckts)).replace(
        "{out}", "out.txt").replace("{vectors}", " ".join(vecs))
    data = ngspice_run(d, deck, vecs)
    # A transient that stops short of its end (ngspice: "Timestep too small ... simulation(s)
    # aborted") keeps the points it had: no figure of it is a measurement. It is run once more
    # from a zero state (uic: the supplies and sources applied at t = 0, a power-up), its log
    # kept as ngspice_op_start.log, and with the largest step capped at the step itself (a
    # damaged cell's transient can stop short under the TMAX cap); data["_start"] says which
    # start the data is from and data["_aborted"] whether it still stopped short. Both are
    # failed checks (run_failures).
    tstop = tran_stop(deck)
    data["_start"], data["_tstop"] = "op", tstop
    if tstop and not reached(data, tstop):
        (d / "ngspice_op_start.log").write_text((d / "ngspice.log").read_text())
        deck = re.sub(r"(?m)^tran\s+(\S+)\s+(\S+)(?:\s+0\s+\S+)?\s*$", r"tran \1 \2 0 \1 uic", deck, count=1)
        data = ngspice_run(d, deck, vecs)
        data["_start"], data["_tstop"] = "uic", tstop
    data["_aborted"] = bool(tstop) and not reached(data, tstop)
    data["_t_end"] = data["time"][-1] if data["time"] else 0.0
    data["_hbt"] = hbt_nodes
    return data


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(x):
    """A SPICE number with an optional scale suffix ('6n', '6.0000e-09', '1meg') as a float."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", x.lower())
    if not m:
        raise ValueError(f"not a SPICE number: {x}")
    return float(m.group(1)) * SPICE_SCALE.get(m.group(2) or "", 1.0)


def tran_stop(deck):
    """The stop time of a deck's `tran <step> <stop> ...` line, or None (no transient)."""
    m = re.search(r"(?m)^\s*tran\s+(\S+)\s+(\S+)", deck)
    return spice_number(m.group(2)) if m else None


def reached(data, tstop):
    """True if a transient's data reach its stop time."""
    return bool(data["time"]) and data["time"][-1] >= tstop * (1 - 1e-6)


def run_info(data):
    """How a transient ran: start ('op' or 'uic'), aborted, end time and stop time."""
    return dict(start=data["_start"], aborted=data["_aborted"], t_end=data["_t_end"],
                tstop=data["_tstop"])


def run_failures(r):
    """Failed checks of how one transient run ran (a result dict holding run_info)."""
    out = []
    if r.get("start") == "uic":
        out.append(f"{r['tag']}: transient from the operating point aborted (see its "
                   "ngspice_op_start.log); the figures are from a zero-state start (uic)")
    if r.get("aborted"):
        out.append(f"{r['tag']}: transient aborted at {r['t_end'] * 1e9:.3f} ns of "
                   f"{r['tstop'] * 1e9:.3f} ns (see its ngspice.log): its figures are not measured")
    return out


def col(data, n):
    if n == "0":
        return [0.0] * len(data["time"])
    return data[vec(n)] if vec(n) in data else data[n]


def vce_max(data):
    """Max Vce per HBT over the whole run: {(inst, q): (vce, cell)}."""
    res = {}
    for inst, cname, q, cn, en in data["_hbt"]:
        vc, ve = col(data, cn), col(data, en)
        res[(inst, q)] = (max(a - b for a, b in zip(vc, ve)), cname)
    return res


def at(data, key, t):
    ts = data["time"]
    for i in range(1, len(ts)):
        if ts[i] >= t:
            f = (t - ts[i - 1]) / (ts[i] - ts[i - 1]) if ts[i] > ts[i - 1] else 0
            return data[key][i - 1] + f * (data[key][i] - data[key][i - 1])
    return data[key][-1]


def crossings(t, y, t0=0.0):
    res = []
    for i in range(1, len(t)):
        if t[i] < t0:
            continue
        if (y[i - 1] < 0 <= y[i]) or (y[i - 1] > 0 >= y[i]):
            f = -y[i - 1] / (y[i] - y[i - 1])
            res.append((t[i - 1] + f * (t[i] - t[i - 1]), 1 if y[i] > y[i - 1] else -1))
    return res


def diff(data, a, b):
    return [x - y for x, y in zip(col(data, a), col(data, b))]


def tail_source(cell):
    """The tail current source of a cell: the HBT with base on VBIAS whose collector is not a
    port (the EF pull-downs, base on VBIAS too, drive output ports)."""
    return next(q for q, c, b, e in cell.hbts if b == "VBIAS" and c not in cell.ports).lower()


def ef_source(cell):
    """The first emitter-follower pull-down source: base on VBIAS, collector an output port;
    None when the pull-downs are resistors (no current source on VBIAS)."""
    return next((q for q, c, b, e in cell.hbts if b == "VBIAS" and c in cell.ports), "").lower() or None


# ---------------------------------------------------------------- benches
def bench_buf(dut, corner, load, cells, subckts, build=None):
    tpl = (BENCH / "buf_tran.sp").read_text()
    tag = f"buf_{dut}_{corner}_{load}"
    data = run_deck(tag, tpl, dict(dut=dut, cl=LOADS[load]), cells, subckts, corner,
                    ["v(a2)", "v(an2)", "v(y)", "v(yn)", "i(vvccd)"], build)
    t = data["time"]
    din = crossings(t, diff(data, "a2", "an2"), 0.3e-9)
    dout = crossings(t, diff(data, "y", "yn"), 0.3e-9)
    tp = {1: [], -1: []}
    for tc, s in din:
        nxt = [x for x in dout if x[0] > tc and x[1] == s]
        if nxt and nxt[0][0] - tc < 0.9e-9:
            tp[s].append(nxt[0][0] - tc)
    # static states: just before each input edge (t = 2.45n: A high; 3.45n: A low)
    st = {}
    for name, ts in (("Ahigh", 2.45e-9), ("Alow", 3.45e-9)):
        st[name] = dict(y=at(data, "v(y)", ts), yn=at(data, "v(yn)", ts),
                        i=-at(data, "i(vvccd)", ts),
                        tail=at(data, f"i(v.xdut.vamm{tail_source(cells[dut])})", ts))
    return dict(tag=tag, tp=tp, st=st, vce=vce_max(data), **run_info(data))


def bench_dlat(dut, corner, load, cells, subckts, build=None):
    tpl = (BENCH / "dlat_tran.sp").read_text()
    tag = f"dlat_{dut}_{corner}_{load}"
    data = run_deck(tag, tpl, dict(dut=dut, cl=LOADS[load]), cells, subckts, corner,
                    ["v(d)", "v(dn)", "v(ck)", "v(ckn)", "v(q)", "v(qn)", "i(vvccd)"], build)
    t = data["time"]
    dq = diff(data, "q", "qn")
    # logic check: Q - QN at the end of each 1 ns slot (see bench/dlat_tran.sp)
    data["__dq"] = dq
    logic = [(ts, e, at(data, "__dq", ts)) for ts, e, _ in LATCH_SAMPLES]
    ok = all((v > LOGIC_MARGIN) if e else (v < -LOGIC_MARGIN) for _, e, v in logic)
    # delays: D->Q (transparent, edge at 1.0n falling D) and CK->Q (edges 3.0n rise, 5.0n fall)
    ckc = crossings(t, diff(data, "ck", "ckn"), 0.3e-9)
    dc = crossings(t, diff(data, "d", "dn"), 0.3e-9)
    qc = crossings(t, dq, 0.3e-9)

    def after(tc, s):
        nxt = [x for x in qc if x[0] > tc and x[1] == s]
        return nxt[0][0] - tc if nxt and nxt[0][0] - tc < 0.9e-9 else None
    ck_edges = [x for x in ckc if x[1] == 1 and 2.9e-9 < x[0] < 5.5e-9]
    d_edges = [x for x in dc if 0.9e-9 < x[0] < 1.2e-9]
    tp = {"ck_lh": after(ck_edges[0][0], 1) if ck_edges else None,
          "ck_hl": after(ck_edges[1][0], -1) if len(ck_edges) > 1 else None,
          "d_hl": after(d_edges[0][0], -1) if d_edges else None}
    st = {}
    for name, ts in (("Qhigh", 0.95e-9), ("Qlow", 1.95e-9)):
        st[name] = dict(y=at(data, "v(q)", ts), yn=at(data, "v(qn)", ts),
                        i=-at(data, "i(vvccd)", ts), tail=at(data, f"i(v.xdut.vamm{tail_source(cells[dut])})", ts))
    return dict(tag=tag, tp=tp, st=st, vce=vce_max(data), logic=logic, logic_ok=ok, **run_info(data))


# ---------------------------------------------------------------- slot-vector bench
def pin_pair(dut, level):
    """(true, complement) output pair of a cell at a level (E: the output stage, C: the
    collectors), from its facts; None if it has none."""
    f = lib.facts(dut)
    t = next((p for p in f.outputs() if f.level(p) == level and "complement" in f.pins[p]), None)
    return (t, f.complement(t)) if t else None


def inst_line(name, cell, nodes):
    """Instance of a library cell: port -> node from nodes (by port name), supplies and bias on
    vbias/vcc/vee, any other port on its own node <name>_<port>; substrate on vee."""
    std = {"VBIAS": "vbias", "VCC": "vcc", "VEE": "vee"}
    return f"{name} " + " ".join(nodes.get(p) or std.get(p) or f"{name.lower()}_{p.lower()}"
                                 for p in lib.facts(cell).ports()) + f" vee {cell}"


def headline_alone(f, vec, k):
    """Slot k of vec changes the headline input of facts f and no other input: the slots a
    headline delay is measured in (here and in postlayout/pl.py)."""
    pin = f.headline()["from"]
    a, b = vec[k - 1], vec[k]
    return a[pin] != b[pin] and all(a[p] == b[p] for p in f.true_inputs() if p != pin)


def pwl(values, hi, lo, slot=VEC_SLOT, edge=VEC_EDGE):
    """PWL source text: values[k] (1 = hi) from the start of slot k, edges of `edge`."""
    pts = [(0.0, hi if values[0] else lo)]
    for i in range(1, len(values)):
        if values[i] != values[i - 1]:
            t = i * slot
            pts += [(t, hi if values[i - 1] else lo), (t + edge, hi if values[i] else lo)]
    return "pwl(" + " ".join(f"{t:.4e} {v}" for t, v in pts) + ")"


def vec_sources(dut, vec):
    """Input sources of the slot-vector bench: for each true input (port order) and its
    complement (opposite), E-level pins through two reference buffers in series from an ideal
    source, C-level pins through 400 ohm + 5 fF. The DUT pin nodes are the pins' lower-case
    names."""
    f, ref = lib.facts(dut), lib.reference()
    fr = lib.facts(ref)
    ra = fr.true_inputs()[0]
    rn = fr.complement(ra)
    ro, ron = pin_pair(ref, "E")
    L = []
    for p in f.true_inputs():
        vals = [row[p] for row in vec]
        inv = [1 - v for v in vals]
        pl, nl = p.lower(), f.complement(p).lower()
        if f.level(p) == "C":
            L += [f"V{pl} {pl}0 0 {pwl(vals, COL_HI, COL_LO)}",
                  f"V{nl} {nl}0 0 {pwl(inv, COL_HI, COL_LO)}",
                  f"R{pl} {pl}0 {pl} 400", f"R{nl} {nl}0 {nl} 400",
                  f"C{pl} {pl} 0 5f", f"C{nl} {nl} 0 5f"]
        elif f.level(p) == "E":
            L += [f"V{pl} {pl}0 0 {pwl(vals, EF_HI, EF_LO)}",
                  f"V{nl} {nl}0 0 {pwl(inv, EF_HI, EF_LO)}",
                  inst_line(f"X{pl}1", ref, {ra: f"{pl}0", rn: f"{nl}0", ro: f"{pl}1", ron: f"{nl}1"}),
                  inst_line(f"X{pl}2", ref, {ra: f"{pl}1", rn: f"{nl}1", ro: pl, ron: nl})]
        else:
            raise ValueError(f"{dut}: input {p} has level {f.level(p)}: no source for it")
    return "\n".join(L)


def vec_dut_line(dut):
    """The DUT: every port on the node of its lower-case name, VCC on vccd (its own ammeter)."""
    nodes = {"VCC": "vccd", "VBIAS": "vbias", "VEE": "vee"}
    return "Xdut " + " ".join(nodes.get(p, p.lower()) for p in lib.facts(dut).ports()) + f" vee {dut}"


def sources(cell):
    """The current sources of a cell that are not output pull-downs: HBTs with base on VBIAS
    whose collector is not a port (every tail, a reset detector's source, ...)."""
    return [q.lower() for q, c, b, e in cell.hbts if b == "VBIAS" and c not in cell.ports]


def logic_value(v):
    return "1" if v > LOGIC_MARGIN else "0" if v < -LOGIC_MARGIN else "x"


def bench_vec(dut, corner, load, cells, subckts, build=None, vfile=None):
    """Slot-vector bench of any logic cell (its facts' vectors, bench/vec_tran.sp): samples of
    the E-level and C-level output pairs at the end of every slot, the cell's Verilog model on
    the same vectors, delays of the headline arc, static current and tails at the sample
    times, max Vce of every HBT of the deck over the whole run."""
    f = lib.facts(dut)
    vec = f["vectors"]
    tstop = len(vec) * VEC_SLOT
    tpl = (BENCH / "vec_tran.sp").read_text()
    tag = f"vec_{dut}_{corner}_{load}"
    y, yn = (p.lower() for p in pin_pair(dut, "E"))
    cp = pin_pair(dut, "C")
    yc, ycn = (p.lower() for p in cp) if cp else (None, None)
    srcs = sources(cells[dut])
    ins = [p.lower() for p in f.inputs()]
    vecs = [f"v({n})" for n in ins + [y, yn] + ([yc, ycn] if cp else [])] + ["i(vvccd)"]
    data = run_deck(tag, tpl, dict(dut=dut, cl=LOADS[load], slot=f"{VEC_SLOT * 1e9:g} ns",
                                   sources=vec_sources(dut, vec), dut_line=vec_dut_line(dut),
                                   y=y, yn=yn, tstop=f"{tstop:.4e}", tstep=VEC_TSTEP),
                    cells, subckts, corner, vecs, build)
    t = data["time"]
    d = Path(build or BUILD) / tag
    model = verilog_sequence(dut, vec, vfile, d / "verilog")
    out = dict(tag=tag, vec=vec, model=model, vce=vce_max(data), sources=srcs, **run_info(data))
    if out["aborted"]:
        # ngspice kept the points it had: no sample is a measurement
        out.update(samples=[], tp={1: [], -1: []}, arc=f.headline())
        return out
    data["__dq"] = diff(data, y, yn)
    if cp:
        data["__dqc"] = diff(data, yc, ycn)
    samples = []
    for k in range(len(vec)):
        ts = (k + 1) * VEC_SLOT - VEC_SAMPLE_BEFORE
        v = at(data, "__dq", ts)
        vc = at(data, "__dqc", ts) if cp else None
        samples.append(dict(t=ts, dq=v, dqc=vc, i=-at(data, "i(vvccd)", ts),
                            tails=[at(data, f"i(v.xdut.vamm{q})", ts) for q in srcs]))
    # headline arc: every slot in which its input alone changes (with the stated edge) and the
    # model's output changes; delay from the DUT input crossing to the next output crossing
    h = f.headline()
    pin, edge = h["from"], h.get("edge")
    din = crossings(t, diff(data, pin.lower(), f.complement(pin).lower()), 0.0)
    dout = crossings(t, data["__dq"], 0.0)
    tp = {1: [], -1: []}
    for k in range(1, len(vec)):
        b = vec[k]
        if not headline_alone(f, vec, k):
            continue
        if edge and b[pin] != (1 if edge == "rise" else 0):
            continue
        m0, m1 = model[k - 1], model[k]
        if "x" in (m0, m1) or m0 == m1:
            continue
        s_in, s_out = (1 if b[pin] else -1), (1 if m1 == "1" else -1)
        tin = next((tc for tc, s in din if s == s_in and k * VEC_SLOT <= tc < (k + 1) * VEC_SLOT), None)
        if tin is None:
            continue
        tq = next((tc for tc, s in dout if s == s_out and tin < tc < (k + 1) * VEC_SLOT), None)
        if tq is not None:
            tp[s_out].append(tq - tin)
    out.update(aborted=False, samples=samples, tp=tp, arc=h)
    return out


# ---------------------------------------------------------------- Verilog model (Icarus)
def verilog_ports(vfile, module):
    """[(direction, name)] of a Verilog module's ANSI port list."""
    text = Path(vfile).read_text()
    m = re.search(r"module\s+" + re.escape(module) + r"\s*\((.*?)\);", text, re.S)
    if not m:
        raise ValueError(f"{vfile}: no module {module}")
    return [(w[0], w[-1]) for w in (part.split() for part in m.group(1).split(","))]


def testbench(cell, vec, vfile, slot_ps=int(round(VEC_SLOT * 1e12)),
              before_ps=int(round(VEC_SAMPLE_BEFORE * 1e12))):
    """Icarus testbench: each slot sets every true input of the row and its complement
    (opposite), waits until `before_ps` before the slot's end and prints 'S <k> <out0> <out1>'
    (the model's first two outputs: the true output and its complement)."""
    f = lib.facts(cell)
    ports = verilog_ports(vfile, cell)
    ins = [n for d, n in ports if d == "input"]
    outs = [n for d, n in ports if d == "output"]
    comp = {p: f.complement(p) for p in f.true_inputs()}
    L = ["`timescale 1ps/1fs", "module tb;"]
    L += [f"  reg {n};" for n in ins] + [f"  wire {n};" for n in outs]
    L.append(f"  {cell} dut(" + ", ".join(f".{n}({n})" for n in ins + outs) + ");")
    L.append("  initial begin")
    for k, row in enumerate(vec):
        for n in ins:
            if n in row:
                L.append(f"    {{{n}, {comp[n]}}} = 2'b{row[n]}{1 - row[n]};")
        L.append(f"    #{slot_ps - before_ps} $display(\"S {k} %b %b\", {outs[0]}, {outs[1]});")
        L.append(f"    #{before_ps};")
    L += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def verilog_sequence(cell, vec=None, vfile=None, d=None):
    """The cell's Verilog model (cells/<cell>/<cell>.v, or vfile) in Icarus on the slot vectors
    (default: its facts' vectors): one '0' / '1' / 'x' per slot ('x' also when the two outputs
    are not complementary). Testbench and build files go to d."""
    vec = vec or lib.facts(cell)["vectors"]
    vfile = Path(vfile or lib.path(cell, "v"))
    d = Path(d or BUILD / f"verilog_{cell}")
    d.mkdir(parents=True, exist_ok=True)
    (d / "tb.v").write_text(testbench(cell, vec, vfile))
    subprocess.run(["iverilog", "-g2012", "-o", str(d / "tb.vvp"), str(vfile), str(d / "tb.v")],
                   check=True, capture_output=True, text=True)
    p = subprocess.run(["vvp", "-n", str(d / "tb.vvp")], check=True, capture_output=True, text=True)
    seq = {}
    for line in p.stdout.splitlines():
        if line.startswith("S "):
            _, k, a, b = line.split()
            seq[int(k)] = a if (a, b) in (("1", "0"), ("0", "1")) else "x"
    return "".join(seq.get(k, "?") for k in range(len(vec)))


def vec_logic_failures(r, dut):
    """Wrong slots of one slot-vector run against the Verilog model, as text naming the slot,
    its inputs, the output pair, the sampled value and the model's value. The model's leading
    X slots (at most PRE_X_MAX) are not compared; every other X fails."""
    model = r["model"]
    pre = min(len(model) - len(model.lstrip("x")), PRE_X_MAX)
    E, C = pin_pair(dut, "E"), pin_pair(dut, "C")
    out = []
    for k, s in enumerate(r["samples"]):
        if k < pre:
            continue
        row = " ".join(f"{p}={v}" for p, v in r["vec"][k].items())
        m = model[k]
        if m not in "01":
            out.append(f"{r['tag']}: slot {k + 1} ({row}): model gives {m.upper()} (only the first "
                       f"{PRE_X_MAX} slot before the first clock edge may be X)")
            continue
        for pair, v in ((E, s["dq"]), (C, s["dqc"])):
            if pair is None or v is None:
                continue
            got = logic_value(v)
            if got != m:
                out.append(f"{r['tag']}: slot {k + 1} ({row}): {pair[0]}-{pair[1]} = {v:+.3f} V "
                           f"reads {got.upper()}, model {pair[0]}={m}")
    return out


def bench_bias(n, corner, cells, subckts, build=None):
    tpl = (BENCH / "bias_dc.sp").read_text()
    loads = ["Va a 0 -0.85", "Van an 0 -1.15"]
    for i in range(n):
        ref_ = cells[lib.reference()]
        nodes = dict(zip(lib.facts(lib.reference()).true_inputs(), ["a"]))
        nodes.update({lib.facts(lib.reference()).complement(p): "an" for p in list(nodes)})
        loads.append(f"Xl{i} " + " ".join(nodes.get(p) or {"VBIAS": "vbl", "VCC": "vcc", "VEE": "vee"}.get(p)
                                          or f"l{i}_{p.lower()}" for p in ref_.ports) + f" vee {lib.reference()}")
    tag = f"bias_{corner}_n{n}"
    data = run_deck(tag, tpl, dict(n=n, loads="\n".join(loads)), cells, subckts, corner,
                    ["v(vbias)", "i(vbl)"], build)
    ref = cells[lib.reference()]
    tails = [data[f"i(v.xl{i}.vamm{tail_source(ref)})"][0] for i in range(n)]
    efs = [data[f"i(v.xl{i}.vamm{ef_source(ref)})"][0] for i in range(n)] if ef_source(ref) else [None]
    return dict(tag=tag, vbias=data["v(vbias)"][0], tail_first=tails[0], tail_last=tails[-1],
                ef=efs[0], ibase=data["i(vbl)"][0] / n, vce=vce_max(data))


def bench_static(dut, corner, cells, subckts, build=None):
    """DC supply current of a buffer in both input states (op point, no load)."""
    tpl = (BENCH / "buf_dc.sp").read_text()
    tag = f"static_{dut}_{corner}"
    data = run_deck(tag, tpl, dict(dut=dut), cells, subckts, corner,
                    ["i(vvcch)", "i(vvccl)", "v(yh)", "v(ynh)", "v(yl)", "v(ynl)"], build)
    ih, il = -data["i(vvcch)"][0], -data["i(vvccl)"][0]
    return dict(tag=tag, i_hi=ih, i_lo=il, i=(ih + il) / 2,
                swing=min(abs(data["v(yh)"][0] - data["v(ynh)"][0]),
                          abs(data["v(yl)"][0] - data["v(ynl)"][0])), vce=vce_max(data))


def static_limits(dut):
    """(low, high) limits (A) for the DC current in each input state: stated +- STATIC_MARGIN."""
    i = stated_static_ma(dut) * 1e-3
    return i * (1 - STATIC_MARGIN), i * (1 + STATIC_MARGIN)


def stated_static_ma(dut):
    """The stated static supply current of a cell (its facts' static_current_mA), or None."""
    return lib.facts(dut).get("static_current_mA")


# ---------------------------------------------------------------- main
def bufs():
    """The buffers and the latches of the library (facts class), by name."""
    return tuple(lib.of_class("buffer"))


def dlats():
    return tuple(lib.of_class("latch"))


def vec_cells():
    """Every other logic cell (flip-flop, latch with reset, mux, clock gate, ...), by name: the
    slot-vector bench (bench_vec), generic from the facts."""
    return tuple(c for c in lib.logic() if lib.facts(c).kind not in ("buf", "dlat"))


def bench_cells():
    """Every logic cell, in report order: buffers, latches, then the slot-vector cells."""
    return bufs() + dlats() + vec_cells()


def kind(dut):
    """'buf', 'dlat' or 'vec': which bench a cell gets, from its facts (class buffer, latch, or
    any other logic class: the slot-vector bench)."""
    f = lib.facts(dut)
    if not f.logic:
        raise ValueError(f"{dut}: class {f.cls}: no schematic bench for it (not a logic cell)")
    return f.kind if f.kind in ("buf", "dlat") else "vec"


BENCHES = {"buf": bench_buf, "dlat": bench_dlat, "vec": bench_vec}


def submit_all(ex, cells, subckts, duts=None, corners=None, bias=True, build=None, loads=None):
    """Submit the benches of duts (default: every logic cell) to executor ex, at the corners
    and loads given (default: every one of CORNERS and LOADS)."""
    jobs = {}
    duts = [d for d in (duts or bench_cells()) if d in cells]
    for corner in (corners or CORNERS):
        for dut in duts:
            for load in (loads or LOADS):
                k = kind(dut)
                jobs[(k, dut, corner, load)] = ex.submit(BENCHES[k], dut, corner, load, cells,
                                                         subckts, build)
            if stated_static_ma(dut) is not None:
                jobs[("static", dut, corner)] = ex.submit(bench_static, dut, corner, cells,
                                                          subckts, build)
        if bias:
            for n in BIAS_FANOUT:
                jobs[("bias", n, corner)] = ex.submit(bench_bias, n, corner, cells, subckts, build)
    return jobs


def run(duts=None, cdl_overrides=(), corners=None, bias=True, build=None, jobs=8, loads=None):
    """Run the benches; returns (results, {subject: [failed check, ...]}, report lines).
    Subjects are cell names (the bias cell for the fan-out test); a subject with no
    failed check has an empty list."""
    cells, subckts = load_cells(cdl_overrides)
    if loads and set(loads) != set(LOADS) and any(kind(d) != "vec" for d in (duts or bench_cells())):
        raise ValueError("a buffer or latch row needs every load (LOADS); loads= is for "
                         "slot-vector cells only")
    Path(build or BUILD).mkdir(parents=True, exist_ok=True)
    with cf.ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = submit_all(ex, cells, subckts, duts, corners, bias, build, loads)
        res = {k: f.result() for k, f in futs.items()}
    fails = {}
    lines = report(res, fails)
    return res, fails, lines


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=runs.jobs())
    ap.add_argument("--cdl", action="append", default=[],
                    help="simulate the cells of this CDL file instead of the library's "
                         "(repeatable); only those cells run and no report is written")
    ap.add_argument("--only", default="", help="run only benches of cells whose name contains "
                    "this (no report)")
    ap.add_argument("--corner", default="", help="with --only/--cdl: one corner")
    ap.add_argument("--build", default="", help=f"work directory (default {BUILD})")
    args = ap.parse_args()
    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice not found")
    kit.require(SPICEINIT)  # a missing kit stops here, before anything is written
    partial = bool(args.cdl or args.only)
    duts = None
    if partial:
        given = [c for p in args.cdl for c in parse_cdl(Path(p))] if args.cdl else list(bench_cells())
        duts = [c for c in given if args.only in c and c in bench_cells()]
        if not duts:
            raise SystemExit("no logic cell to simulate")
    res, fails, lines = run(duts, args.cdl, [args.corner] if args.corner and partial else None,
                            bias=not partial, build=args.build or None, jobs=args.j)
    if not partial:
        REPORT.parent.mkdir(parents=True, exist_ok=True)
        REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    bad = [f"{c}: {m}" for c, ms in fails.items() for m in ms]
    if bad:
        print("\nFAILED CHECKS:\n  " + "\n  ".join(bad))
        sys.exit(1)
    print("\nall checks passed")


def fmt(x, scale=1.0, nd=1):
    return "n/a" if x is None else f"{x * scale:.{nd}f}"


def logic_failures(r):
    """Wrong latch samples of one latch run, as text naming the sample."""
    out = []
    for i, ((ts, e, v), (_, _, what)) in enumerate(zip(r["logic"], LATCH_SAMPLES)):
        good = (v > LOGIC_MARGIN) if e else (v < -LOGIC_MARGIN)
        if not good:
            out.append(f"sample {i + 1} at {ts * 1e9:.2f} ns ({what}): Q-QN = {v:+.3f} V, "
                       f"expected Q={e} (Q-QN {'>' if e else '<'} {'+' if e else '-'}{LOGIC_MARGIN} V)")
    return out


def buf_delay(r):
    v = [x for s in (1, -1) for x in r["tp"][s]]
    return max(v) if v else None


def dlat_delay(r):
    v = [r["tp"]["ck_lh"], r["tp"]["ck_hl"]]
    return None if None in v else max(v)


def report(res, fails):
    """Report lines; failed checks are added to fails[subject]."""
    def fail(subject, msg):
        fails.setdefault(subject, []).append(msg)

    def vce_check(subject, r):
        """Fail every HBT of run r at or over the limit; return (max Vce, its instance)."""
        vmax, worst = 0, ""
        for (inst, q), (v, cname) in r["vce"].items():
            if v > vmax:
                vmax, worst = v, f"{inst}.{q}"
            if v >= VCE_LIMIT:
                fail(subject, f"{r['tag']}: {cname} {inst}.{q} Vce {v:.3f} V >= {VCE_LIMIT} V"
                     + (" (zero-state start: the run includes the power-up)" if r.get("start") == "uic" else ""))
        return vmax, worst

    ctext, others = corners_text()
    L = ["# Nicel schematic-level results (ngspice, IHP SG13G2 models)", "",
         "Generated by `python3 bench/run_schematic.py` (decks and raw data in build/bench/).",
         f"Supplies VCC = 0 V, VEE = {VEE} V. Corners: {ctext}.",
         f"Stated swing {SWING_NOM*1e3:.0f} mV single-ended, tolerance +-{SWING_TOL*100:.0f} % "
         f"at typ and +-{SWING_TOL_CORNER*100:.0f} % at {others}. Vce limit {VCE_LIMIT} V "
         "(every HBT of the deck, DUT and drivers, over the whole run).",
         f"Delay = max(tpLH, tpHL) at the differential crossing, DUT driven by two {lib.reference()} "
         "(buffers, clock) or a 400 ohm collector-level source (latch data); load on each output. "
         "Every other logic cell: the delay of its headline arc on the slot-vector bench (section "
         "'Slot-vector benches').",
         "Static current = DUT current from VCC (all of it returns to VEE), power = I x 2.5 V, "
         "average of the two static states of the transient run.", ""]
    L.append("| cell | corner | swing V | tail mA | Istatic mA | P mW | delay 10 fF ps | "
             "delay 0.3 pF ps | max Vce V | logic |")
    L.append("|---|---|---|---|---|---|---|---|---|---|")
    summary = {}
    BUFS, DLATS, VECS = bufs(), dlats(), vec_cells()
    for kind, dut in [("buf", d) for d in BUFS] + [("dlat", d) for d in DLATS]:
        for corner in CORNERS:
            r10 = res.get((kind, dut, corner, "10f"))
            r3 = res.get((kind, dut, corner, "0.3p"))
            if r10 is None:
                continue
            sts = list(r10["st"].values())
            swing = min(abs(s["y"] - s["yn"]) for s in sts)
            tail = sum(s["tail"] for s in sts) / len(sts)
            ist = sum(s["i"] for s in sts) / len(sts)
            dly = buf_delay if kind == "buf" else dlat_delay
            vmax, worst = max(vce_check(dut, r) for r in (r10, r3))
            for m in (m for r in (r10, r3) for m in run_failures(r)):
                fail(dut, m)
            tol = SWING_TOL if corner == "typ" else SWING_TOL_CORNER
            if abs(swing - SWING_NOM) > tol * SWING_NOM:
                fail(dut, f"{corner}: swing {swing:.3f} V off {SWING_NOM} V by > {tol*100:.0f} %")
            logic = "-"
            if kind == "dlat":
                bad = [f"{r['tag']}: " + m for r in (r10, r3) for m in logic_failures(r)]
                logic = "FAIL" if bad else "ok"
                for m in bad:
                    fail(dut, "latch logic check failed: " + m)
            d10, d3 = dly(r10), dly(r3)
            if d10 is None or d3 is None:
                fail(dut, f"{corner}: no output transition")
            elif kind == "buf":
                for r in (r10, r3):
                    if not (r["tp"][1] and r["tp"][-1]):
                        fail(dut, f"{r['tag']}: an output edge missing (Y rising {len(r['tp'][1])}, "
                                  f"Y falling {len(r['tp'][-1])} edges)")
                        continue
                    up, dn = max(r["tp"][1]), max(r["tp"][-1])
                    if max(up, dn) > EDGE_RATIO_MAX * min(up, dn):
                        fail(dut, f"{r['tag']}: edges not symmetric: Y rising {up*1e12:.1f} ps, Y falling "
                                  f"{dn*1e12:.1f} ps (ratio over {EDGE_RATIO_MAX}: one output's pull-up or "
                                  "pull-down damaged?)")
            summary[(dut, corner)] = dict(i=ist, d10=d10, d3=d3, vmax=vmax, swing=swing)
            L.append(f"| {dut} | {corner} | {swing:.3f} | {tail*1e3:.3f} | {ist*1e3:.2f} | "
                     f"{ist*2.5e3:.2f} | {fmt(d10, 1e12)} | {fmt(d3, 1e12)} | {vmax:.3f} ({worst}) | {logic} |")
    for dut in VECS:
        for corner in CORNERS:
            r10, r3 = res.get(("vec", dut, corner, "10f")), res.get(("vec", dut, corner, "0.3p"))
            if r10 is None:
                continue
            line, summ = vec_row(dut, corner, r10, r3, fail, vce_check)
            L.append(line)
            if summ:
                summary[(dut, corner)] = summ
    if any(k[0] == "dlat" for k in res):
        L += ["", "Latch delay is clock-to-Q (max of Q rising and falling at the CK crossing). "
              "Latch D->Q (transparent, Q falling) at 10 fF / 0.3 pF, typ:"]
        for dut in DLATS:
            a, b = res.get(("dlat", dut, "typ", "10f")), res.get(("dlat", dut, "typ", "0.3p"))
            if a and b:
                L.append(f"- {dut}: {fmt(a['tp']['d_hl'], 1e12)} ps / {fmt(b['tp']['d_hl'], 1e12)} ps")
        L += ["", "Latch logic check (Q-QN in V at the end of each slot; expected "
              "1,0,0(hold),1,1(hold),0), typ 10 fF:"]
        for dut in DLATS:
            a = res.get(("dlat", dut, "typ", "10f"))
            if a:
                L.append(f"- {dut}: " + ", ".join(f"{v:+.3f}" for _, _, v in a["logic"]))
    L += vec_details(res, VECS)
    st_keys = [k for k in res if k[0] == "static"]
    if st_keys:
        L += ["", "## Static supply current, DC (op point, no load, ideal inputs -0.85/-1.15 V)", "",
              f"Limits = stated static current +- {STATIC_MARGIN*100:.0f} %, for the current in "
              "each input state at every corner (above: excess static current; below: an output "
              "stage without its current).", "",
              "| cell | corner | I (A high) mA | I (A low) mA | I avg mA | P mW | stated mA | limits mA | max Vce V |",
              "|---|---|---|---|---|---|---|---|---|"]
        for dut in BUFS:
            for corner in CORNERS:
                r = res.get(("static", dut, corner))
                if r is None:
                    continue
                lo, lim = static_limits(dut)
                vm, _ = vce_check(dut, r)
                for state, i in (("A high", r["i_hi"]), ("A low", r["i_lo"])):
                    if i > lim:
                        fail(dut, f"{corner}: excess static current, DC {state} {i*1e3:.3f} mA > "
                                  f"limit {lim*1e3:.3f} mA (stated {stated_static_ma(dut):.2f} mA "
                                  f"+ {STATIC_MARGIN*100:.0f} %)")
                    if i < lo:
                        fail(dut, f"{corner}: static current too low (an output stage without "
                                  f"current?), DC {state} {i*1e3:.3f} mA < limit {lo*1e3:.3f} mA "
                                  f"(stated {stated_static_ma(dut):.2f} mA - {STATIC_MARGIN*100:.0f} %)")
                L.append(f"| {dut} | {corner} | {r['i_hi']*1e3:.3f} | {r['i_lo']*1e3:.3f} | "
                         f"{r['i']*1e3:.3f} | {r['i']*2.5e3:.2f} | {stated_static_ma(dut):.2f} | "
                         f"{lo*1e3:.2f} - {lim*1e3:.2f} | {vm:.3f} |")
    L += comparison(summary)
    bias_keys = [k for k in res if k[0] == "bias"]
    if bias_keys:
        L += ["", f"## Bias cell DC test ({lib.bias()} feeding N {lib.reference()})", "",
              "| corner | N | VBIAS V | tail mA (first cell) | tail mA (last cell) | EF source mA | VBIAS load uA/cell | max Vce V |",
              "|---|---|---|---|---|---|---|---|"]
        for corner in CORNERS:
            for n in BIAS_FANOUT:
                r = res.get(("bias", n, corner))
                if r is None:
                    continue
                vm, _ = vce_check(lib.bias(), r)
                L.append(f"| {corner} | {n} | {r['vbias']:.3f} | {r['tail_first']*1e3:.3f} | "
                         f"{r['tail_last']*1e3:.3f} | {'-' if r['ef'] is None else f'{r_ef_ma(r):.3f}'} | {r['ibase']*1e6:.2f} | {vm:.3f} |")
    return L


def vec_pre(r):
    """Slots not compared in a slot-vector run: the model's leading X slots, at most PRE_X_MAX."""
    m = r["model"]
    return min(len(m) - len(m.lstrip("x")), PRE_X_MAX)


def vec_delay(r):
    v = r["tp"][1] + r["tp"][-1]
    return max(v) if v else None


def vec_row(dut, corner, r10, r3, fail, vce_check):
    """Main-table row of a slot-vector cell at one corner (the loads that ran: r3 is None in a
    10 fF-only run), its failed checks, and its summary entry for the EF vs FCCS comparison
    (None if a run aborted)."""
    runs = [r for r in (r10, r3) if r is not None]
    vmax, worst = max(vce_check(dut, r) for r in runs)
    for m in (m for r in runs for m in run_failures(r)):
        fail(dut, m)
    if any(r["aborted"] for r in runs):
        return (f"| {dut} | {corner} | n/a | n/a | n/a | n/a | n/a | n/a | {vmax:.3f} ({worst}) | "
                f"aborted |"), None
    tol = SWING_TOL if corner == "typ" else SWING_TOL_CORNER
    for r in runs:
        sw = [abs(s["dq"]) for s in r["samples"][vec_pre(r):]]
        lo, hi = min(sw), max(sw)
        for what, x in (("smallest", lo), ("largest", hi)):
            if abs(x - SWING_NOM) > tol * SWING_NOM:
                fail(dut, f"{r['tag']}: {what} sampled swing {x:.3f} V off {SWING_NOM} V by "
                          f"> {tol*100:.0f} %")
    bad = [m for r in runs for m in vec_logic_failures(r, dut)]
    for m in bad:
        fail(dut, "logic check failed (vs Verilog model): " + m)
    samp = r10["samples"][vec_pre(r10):]
    swing = min(abs(s["dq"]) for s in samp)
    tail = sum(sum(s["tails"]) for s in samp) / len(samp)
    ist = sum(s["i"] for s in samp) / len(samp)
    d10, d3 = vec_delay(r10), (vec_delay(r3) if r3 else None)
    for r in runs:
        if vec_delay(r) is None:
            fail(dut, f"{r['tag']}: no output transition of the headline arc "
                      f"{r['arc']['from']} -> {r['arc']['to']}")
    logic = ("FAIL" if bad else "ok") + (" (uic start)" if any(r["start"] == "uic" for r in runs) else "")
    line = (f"| {dut} | {corner} | {swing:.3f} | {tail*1e3:.3f} | {ist*1e3:.2f} | {ist*2.5e3:.2f} | "
            f"{fmt(d10, 1e12)} | {fmt(d3, 1e12)} | {vmax:.3f} ({worst}) | {logic} |")
    return line, dict(i=ist, d10=d10, d3=d3, vmax=vmax, swing=swing)


def vec_details(res, vecs):
    """Report section of the slot-vector benches: what they drive, per run the headline-arc
    edges, the current sources and the sampled sequences against the model."""
    rows = []
    for dut in vecs:
        for corner in CORNERS:
            for load in LOADS:
                r = res.get(("vec", dut, corner, load))
                if r is None:
                    continue
                if r["aborted"]:
                    rows.append(f"| {dut} | {corner} | {load} | - | n/a | n/a | n/a | aborted | "
                                f"{r['model']} | aborted |")
                    continue
                arc = r["arc"]
                pre = vec_pre(r)
                seq = "".join(logic_value(s["dq"]) for s in r["samples"])
                seqc = "".join(logic_value(s["dqc"]) for s in r["samples"]) if r["samples"][0]["dqc"] is not None else "-"
                up = max(r["tp"][1]) if r["tp"][1] else None
                dn = max(r["tp"][-1]) if r["tp"][-1] else None
                tails = " + ".join(f"{sum(s['tails'][i] for s in r['samples'][pre:]) / len(r['samples'][pre:]) * 1e3:.3f}"
                                   for i in range(len(r["sources"])))
                ok = ("FAIL" if vec_logic_failures(r, dut) else "ok") + (" (uic start)" if r["start"] == "uic" else "")
                rows.append(f"| {dut} | {corner} | {load} | {arc['from']} -> {arc['to']}"
                            f"{' (' + arc['edge'] + ')' if arc.get('edge') else ''} | {fmt(up, 1e12)} | "
                            f"{fmt(dn, 1e12)} | {tails} | {seq} / {seqc} | {r['model']} | {ok} |")
    if not rows:
        return []
    return ["", "## Slot-vector benches (every logic cell that is not a buffer or a latch)", "",
            f"Each cell's facts `vectors`, one row per {VEC_SLOT * 1e9:g} ns slot (bench/vec_tran.sp): "
            f"true inputs and their complements opposite, E-level pins through two {lib.reference()} "
            f"from an ideal {EF_HI}/{EF_LO} V source, C-level pins {COL_HI:g}/{COL_LO} V through "
            "400 ohm + 5 fF; the load on each E-level output. Q-QN (E pair) and QC-QCN (C pair, "
            f"unloaded) sampled {VEC_SAMPLE_BEFORE * 1e12:.0f} ps before each slot's end "
            f"(1 / 0 beyond +-{LOGIC_MARGIN} V, else x) and compared with the cell's Verilog model "
            "on the same vectors (Icarus); the model's leading X slots (a flip-flop before its "
            f"first clock edge, at most {PRE_X_MAX}) are not compared, every other X fails. Swing, "
            "static current and tails in the table above: at the compared sample times, 10 fF; "
            "tail = sum of the cell's current sources (base on VBIAS, collector inside the cell; "
            "each listed below). Delay = the headline arc of the facts, max over the edges "
            "below: every slot where its input alone changes (with the arc's edge) and the model's "
            "output changes, from the DUT input crossing to the output crossing.", "",
            "| cell | corner | load | headline arc | Q rise ps | Q fall ps | sources mA | "
            "sampled E / C | model | logic |",
            "|---|---|---|---|---|---|---|---|---|---|"] + rows


def r_ef_ma(r):
    return r["ef"] * 1e3


def comparison(summary):
    """EF vs FCCS output stage, from the measured figures."""
    rows = []
    for ef, fc in lib.stage_pairs():
        for corner in CORNERS:
            a, b = summary.get((ef, corner)), summary.get((fc, corner))
            if not a or not b or None in (a["d3"], b["d3"], a["d10"], b["d10"]):
                continue
            rows.append(f"| {lib.short(fc)} vs {lib.short(ef)} | {corner} | "
                        f"{b['d3']*1e12:.1f} / {a['d3']*1e12:.1f} ({(b['d3']/a['d3']-1)*100:+.0f} %) | "
                        f"{b['d10']*1e12:.1f} / {a['d10']*1e12:.1f} ({(b['d10']/a['d10']-1)*100:+.0f} %) | "
                        f"{b['i']*2.5e3:.2f} / {a['i']*2.5e3:.2f} ({(b['i']/a['i']-1)*100:+.0f} %) |")
    if not rows:
        return []
    return ["", "## EF vs FCCS output stage", "",
            "| pair | corner | delay 0.3 pF ps FCCS / EF | delay 10 fF ps FCCS / EF | static P mW FCCS / EF |",
            "|---|---|---|---|---|"] + rows + ["", *fccs_notes()]


def fccs_notes():
    """What the FCCS output stage does, measured: notes on the FCCS buffer (its CDL header)."""
    fccs = next(c for c in bufs() if lib.facts(c)["output_stage"] == "fccs")
    return [FCCS_NOTES[0].format(fccs=fccs)] + FCCS_NOTES[1:]


FCCS_NOTES = [
    "What the FCCS stage does: see the header of the {fccs} CDL (the RC-FCCS-APD output stage "
    "of spec §1.2: EF pull-up, a weak static pull-down resistor, an active pull-down mirror fed "
    "by two series nmos gated by the complementary output and by the own output through RF, and "
    "an nmos capacitor kick). Its design figures are in reports/design.md section 6, its figures "
    "after extraction (output-stage static current, pull-down burst, slope at equal static power) "
    "in reports/ef_vs_fccs.md; this table gives the schematic delays and static power only.",
]


if __name__ == "__main__":
    main()
