"""The design benches: one function per bench, each returning a dict of figures and a list
of failed checks (strings). Decks and raw data go to build/design/<tag>/ (not committed)."""
import math
import lib

SWING = 0.300
TOL = {"typ": 0.10, "slow": 0.25, "fast": 0.25}
LOGIC_MARGIN = 0.1
FO_C = 2          # stated fan-out limit of a C-level output (D inputs of the same or lower drive)
FO_E = 4          # stated fan-out of an E-level output at which FO4 delays are given
EH, EL = -0.9, -1.2   # ideal E-level source levels
CH, CL = 0.0, -0.3    # ideal C-level source levels

PORTS_BUF = "A AN Y YN YC YCN".split()
PORTS_DLAT = "D DN CK CKN Q QN QC QCN".split()


class Deck:
    """Circuit lines plus the instance map used to find every HBT's collector/emitter; one
    bias cell (bias: its name, a key of cells) feeds every instance's VBIAS."""

    def __init__(self, cells, parasitic=None, bias="nicel__bias_1"):
        self.cells, self.lines, self.inst = cells, [], {}
        self.lines += ["Vvee VEE 0 -2.5", "Vvcc VCC 0 0", f"Xbias VBIAS VCC VEE VEE {bias}"]
        self.inst["xbias"] = (bias, {"VBIAS": "vbias", "VCC": "vcc", "VEE": "vee"})
        self.parasitic = parasitic

    def add(self, name, cell, nets, vcc="VCC"):
        """nets: {port: net} for the signal ports; VBIAS/VCC/VEE filled in."""
        ports = self.cells[cell].ports
        full = dict(nets, VBIAS="VBIAS", VCC=vcc, VEE="VEE")
        order = [full[p] for p in ports]
        sub = cell + ("_par" if self.parasitic else "")
        self.lines.append(f"X{name} {' '.join(order)} VEE {sub}")
        self.inst[f"x{name}".lower()] = (cell, {p: n.lower() for p, n in full.items()})

    def __iadd__(self, line):
        self.lines.append(line)
        return self

    def text(self):
        return "\n".join(self.lines)

    def hbts(self):
        return lib.hbt_nodes(self.cells, self.inst)

    def vectors(self, extra=()):
        v = list(extra)
        for _, c, e in self.hbts():
            for n in (c, e):
                if n != "0" and lib.vec(n) not in v:
                    v.append(lib.vec(n))
        return v


def parasitic_subckts(cells, cpar, epar):
    """Copies of the cells (name_par) with cpar on every collector node and epar on every
    emitter/tail node of the logic (nodes that are an HBT collector or emitter, not a rail)."""
    out = []
    for cell in cells.values():
        cn, en = set(), set()
        for q, c, b, e in cell.hbts:
            cn.add(c)
            en.add(e)
        rails = {"VCC", "VEE", "VBIAS"}
        cn, en = cn - rails, (en - cn) - rails
        body = lib.rs.to_ngspice(type(cell)(cell.name, cell.ports, cell.lines))
        body = body.replace(f".subckt {cell.name} ", f".subckt {cell.name}_par ").replace(
            f".ends {cell.name}", "")
        caps = [f"Cpc_{n} {n} 0 {cpar}" for n in sorted(cn)] + [f"Cpe_{n} {n} 0 {epar}" for n in sorted(en)]
        out.append(body + "\n" + "\n".join(caps) + f"\n.ends {cell.name}_par")
    return "\n\n".join(out)


def vce_check(data, deck, tag):
    worst, who, fails = 0.0, "", []
    for label, c, e in deck.hbts():
        vc = lib.col(data, c) if c != "0" else [0.0] * len(data["time"])
        ve = lib.col(data, e) if e != "0" else [0.0] * len(data["time"])
        v = max(a - b for a, b in zip(vc, ve))
        if v > worst:
            worst, who = v, label
        if v >= lib.VCE_LIMIT:
            fails.append(f"{tag}: {label} Vce {v:.3f} V >= {lib.VCE_LIMIT} V")
    return worst, who, fails


def diff(data, a, b):
    return [x - y for x, y in zip(data[lib.vec(a)], data[lib.vec(b)])]


def delays(t, din, dout, t0, window):
    """Delays from each input differential crossing after t0 to the next output crossing of the
    same direction within window: {+1: [...], -1: [...]}."""
    ci, co = lib.crossings(t, din, t0), lib.crossings(t, dout, t0)
    res = {1: [], -1: []}
    for tc, s in ci:
        nxt = [x for x in co if x[0] > tc and x[1] == s]
        if nxt and nxt[0][0] - tc < window:
            res[s].append(nxt[0][0] - tc)
    return res


def pulse(a, b, td, per, tr=15e-12):
    return f"pulse({a} {b} {td} {tr} {tr} {per/2 - tr} {per})"


def swing_check(sw, corner, what, tag):
    tol = TOL[corner]
    if abs(sw - SWING) > tol * SWING:
        return [f"{tag}: {what} swing {sw*1e3:.0f} mV outside {SWING*1e3:.0f} mV +-{tol*100:.0f} %"]
    return []


# ------------------------------------------------------------------ buffer
def bench_buf(cells, subckts, dut, drv, corner, load):
    """Ideal E-level pulse -> driver buffer drv -> DUT -> load on Y/YN ('fo4': four A inputs of
    buffers of the DUT's drive; '0.3p'); YC/YCN loaded with FO_C latch D inputs."""
    tag = f"buf_{dut}_{corner}_{load}"
    n = dut.split("_")[-1]
    D = Deck(cells)
    D += "Vvccd vccd 0 0"
    D += "Va a0 0 " + pulse(EL, EH, 0.2e-9, 1e-9)
    D += "Van an0 0 " + pulse(EH, EL, 0.2e-9, 1e-9)
    D.add("drv", drv, dict(A="a0", AN="an0", Y="a", YN="an", YC="dyc", YCN="dycn"))
    D.add("dut", dut, dict(A="a", AN="an", Y="y", YN="yn", YC="yc", YCN="ycn"), vcc="vccd")
    if load == "fo4":
        for i in range(FO_E):
            D.add(f"l{i}", f"nicel__buf_ef_{n}", dict(A="y", AN="yn", Y=f"ly{i}", YN=f"lyn{i}",
                                                   YC=f"lyc{i}", YCN=f"lycn{i}"))
    else:
        D += f"Cy y 0 {load}"
        D += f"Cyn yn 0 {load}"
    for i in range(FO_C):
        D.add(f"c{i}", f"nicel__dlat_ef_{n}", dict(D="yc", DN="ycn", CK="a0", CKN="an0", Q=f"cq{i}",
                                                QN=f"cqn{i}", QC=f"cqc{i}", QCN=f"cqcn{i}"))
    vecs = D.vectors(["v(a)", "v(an)", "v(y)", "v(yn)", "v(yc)", "v(ycn)", "i(vvccd)", "i(v.xdut.vammq5)"])
    data = lib.run(tag, D.text(), vecs, corner, subckts, "tran 0.2p 2.2n 0 0.5p")
    t = data["time"]
    dl = delays(t, diff(data, "a", "an"), diff(data, "y", "yn"), 0.3e-9, 0.5e-9)
    dlc = delays(t, diff(data, "a", "an"), diff(data, "yc", "ycn"), 0.3e-9, 0.5e-9)
    st = {}
    for name, ts in (("high", 1.68e-9), ("low", 1.18e-9)):
        st[name] = dict(y=lib.at(t, data["v(y)"], ts) - lib.at(t, data["v(yn)"], ts),
                        yc=lib.at(t, data["v(yc)"], ts) - lib.at(t, data["v(ycn)"], ts),
                        i=-lib.at(t, data["i(vvccd)"], ts), tail=lib.at(t, data["i(v.xdut.vammq5)"], ts),
                        lv={k: lib.at(t, data[f"v({k})"], ts) for k in ("y", "yn", "yc", "ycn")})
    lv = st["high"]["lv"]
    levels = dict(eh=lv["y"], el=lv["yn"], ch=lv["yc"], cl=lv["ycn"])
    fails = []
    if st["high"]["y"] < LOGIC_MARGIN or st["low"]["y"] > -LOGIC_MARGIN:
        fails.append(f"{tag}: logic: Y-YN {st['high']['y']:+.3f}/{st['low']['y']:+.3f} V for A=1/0")
    sw = min(abs(st["high"]["y"]), abs(st["low"]["y"]))
    swc = min(abs(st["high"]["yc"]), abs(st["low"]["yc"]))
    fails += swing_check(sw, corner, "Y", tag) + swing_check(swc, corner, "YC", tag)
    vmax, who, vf = vce_check(data, D, tag)
    alld = dl[1] + dl[-1]
    if not alld:
        fails.append(f"{tag}: no output transition")
    return dict(tag=tag, delay=max(alld) if alld else None,
                delay_c=max(dlc[1] + dlc[-1]) if dlc[1] + dlc[-1] else None,
                swing=sw, swing_c=swc, i=(st["high"]["i"] + st["low"]["i"]) / 2,
                tail=(st["high"]["tail"] + st["low"]["tail"]) / 2, levels=levels,
                vce=vmax, vce_who=who, fails=fails + vf)


# ------------------------------------------------------------------ latch
# Slots of 0.5 ns: (CK, D) and the expected Q at the slot end.
LATCH_SLOTS = [(1, 1, 1), (1, 0, 0), (0, 1, 0), (1, 1, 1), (0, 0, 1), (1, 0, 0), (0, 1, 0), (1, 1, 1)]
SLOT = 0.5e-9


pwl = lib.rs.pwl          # slot values as PWL text (the schematic bench's, one definition)


def bench_dlat(cells, subckts, dut, corner, load):
    """CK from an ideal E-level source through a buffer of the DUT's drive; D from a buffer's
    YC (C-level, as a latch is fed in use), data changing mid-slot. Q/QN load: 'fo4' = four
    buffer A inputs, or '0.3p'. QC/QCN: FO_C latch D inputs."""
    tag = f"dlat_{dut}_{corner}_{load}"
    n = dut.split("_")[-1]
    stg = dut.split("_")[-2]
    ck = [s[0] for s in LATCH_SLOTS]
    dd = [s[1] for s in LATCH_SLOTS]
    # D changes 0.25 ns into its slot (mid-hold when CK=0); CK changes at slot boundaries
    D = Deck(cells)
    D += "Vvccd vccd 0 0"
    D += "Vck k0 0 " + pwl(ck, EH, EL)
    D += "Vckn kn0 0 " + pwl([1 - x for x in ck], EH, EL)
    D += shift_pwl("Vd d0 0 " + pwl(dd, EH, EL), SLOT / 2)
    D += shift_pwl("Vdn dn0 0 " + pwl([1 - x for x in dd], EH, EL), SLOT / 2)
    D.add("ckb", f"nicel__buf_{stg}_{n}", dict(A="k0", AN="kn0", Y="ck", YN="ckn", YC="kc", YCN="kcn"))
    D.add("db", f"nicel__buf_{stg}_{n}", dict(A="d0", AN="dn0", Y="dy", YN="dyn", YC="d", YCN="dn"))
    D.add("dut", dut, dict(D="d", DN="dn", CK="ck", CKN="ckn", Q="q", QN="qn", QC="qc", QCN="qcn"), vcc="vccd")
    if load == "fo4":
        for i in range(FO_E):
            D.add(f"l{i}", f"nicel__buf_ef_{n}", dict(A="q", AN="qn", Y=f"ly{i}", YN=f"lyn{i}",
                                                   YC=f"lyc{i}", YCN=f"lycn{i}"))
    else:
        D += f"Cq q 0 {load}"
        D += f"Cqn qn 0 {load}"
    for i in range(FO_C):
        D.add(f"c{i}", f"nicel__dlat_ef_{n}", dict(D="qc", DN="qcn", CK="ck", CKN="ckn", Q=f"cq{i}",
                                                QN=f"cqn{i}", QC=f"cqc{i}", QCN=f"cqcn{i}"))
    vecs = D.vectors(["v(ck)", "v(ckn)", "v(d)", "v(dn)", "v(q)", "v(qn)", "v(qc)", "v(qcn)", "i(vvccd)",
                      "i(v.xdut.vammq7)"])
    tstop = SLOT * len(LATCH_SLOTS)
    data = lib.run(tag, D.text(), vecs, corner, subckts, f"tran 0.2p {tstop:.4g} 0 0.5p")
    t = data["time"]
    dq, dqc = diff(data, "q", "qn"), diff(data, "qc", "qcn")
    fails, got = [], []
    for i, (c, d, e) in enumerate(LATCH_SLOTS):
        ts = (i + 1) * SLOT - 20e-12
        v, vc = lib.at(t, dq, ts), lib.at(t, dqc, ts)
        got.append(v)
        for what, x in (("Q-QN", v), ("QC-QCN", vc)):
            if not ((x > LOGIC_MARGIN) if e else (x < -LOGIC_MARGIN)):
                fails.append(f"{tag}: slot {i+1} (CK={c} D={d}): {what} {x:+.3f} V, expected Q={e}")
    sw = min(abs(x) for x in got)
    swc = min(abs(lib.at(t, dqc, (i + 1) * SLOT - 20e-12)) for i in range(len(LATCH_SLOTS)))
    fails += swing_check(sw, corner, "Q", tag) + swing_check(swc, corner, "QC", tag)
    # clock-to-Q: rising CK at slot boundaries where Q changes
    ckd = diff(data, "ck", "ckn")
    d_ck = delays(t, ckd, dq, 0.2e-9, 0.3e-9)
    # delays only from rising CK edges (falling ones do not move Q)
    ckr = [tc for tc, s in lib.crossings(t, ckd, 0.2e-9) if s == 1]
    qcr = lib.crossings(t, dq, 0.2e-9)
    ck2q = []
    for tc in ckr:
        nxt = [x for x in qcr if tc < x[0] < tc + 0.3e-9]
        if nxt:
            ck2q.append(nxt[0][0] - tc)
    ii = [-lib.at(t, data["i(vvccd)"], (i + 1) * SLOT - 20e-12) for i in range(len(LATCH_SLOTS))]
    vmax, who, vf = vce_check(data, D, tag)
    if not ck2q:
        fails.append(f"{tag}: no clock-to-Q transition")
    tl = [lib.at(t, data["i(v.xdut.vammq7)"], (i + 1) * SLOT - 20e-12) for i in range(len(LATCH_SLOTS))]
    return dict(tag=tag, delay=max(ck2q) if ck2q else None, swing=sw, swing_c=swc,
                i=sum(ii) / len(ii), tail=sum(tl) / len(tl), vce=vmax, vce_who=who, fails=fails + vf, logic=got)


def shift_pwl(line, dt):
    head, body = line.split("pwl(")
    nums = body.rstrip(")").split()
    pts = [(float(nums[i]), nums[i + 1]) for i in range(0, len(nums), 2)]
    out = [(0.0, pts[0][1])] + [(t + dt, v) for t, v in pts[1:]]
    return head + "pwl(" + " ".join(f"{t:.4g} {v}" for t, v in out) + ")"


# ------------------------------------------------------------------ divide-by-two
def divider_run(cells, subckts, stg, n, corner, f, par, tagx=""):
    """Two latches (stage stg, drive n): L2 = D from L1's QC, L1 = D from L2's QC inverted;
    clock from a library clock buffer (same stage, drive 2) fed by an ideal sine (E-level,
    300 mV peak-to-peak per side). Each latch's Q/QN loaded by one buffer A input (drive 1).
    par: 5 fF on every collector node and 3 fF on every emitter/tail node of every cell.
    Returns (ok, why, vce, vce_who)."""
    tag = f"div_{stg}_{n}_{corner}_{'par' if par else 'nopar'}_{f/1e9:.1f}G{tagx}"
    T = 1 / f
    settle, window = 12, 16
    D = Deck(cells, parasitic=par)
    D += f"Va a0 0 sin(-1.05 0.15 {f} 0 0 0)"
    D += f"Van an0 0 sin(-1.05 -0.15 {f} 0 0 0)"
    D.add("ckb", f"nicel__buf_{stg}_2", dict(A="a0", AN="an0", Y="ck", YN="ckn", YC="kc", YCN="kcn"))
    D.add("l1", f"nicel__dlat_{stg}_{n}", dict(D="m2cn", DN="m2c", CK="ck", CKN="ckn", Q="q1", QN="qn1",
                                              QC="m1c", QCN="m1cn"))
    D.add("l2", f"nicel__dlat_{stg}_{n}", dict(D="m1c", DN="m1cn", CK="ckn", CKN="ck", Q="q2", QN="qn2",
                                              QC="m2c", QCN="m2cn"))
    for i, (a, b) in enumerate((("q1", "qn1"), ("q2", "qn2"))):
        D.add(f"o{i}", "nicel__buf_ef_1", dict(A=a, AN=b, Y=f"oy{i}", YN=f"oyn{i}", YC=f"oc{i}", YCN=f"ocn{i}"))
    D += "Ik 0 m1c pulse(0 0.5m 0 2p 2p 10p 1)"   # start-up kick out of the balanced point
    vecs = D.vectors(["v(q2)", "v(qn2)", "v(ck)", "v(ckn)"])
    tstop = (settle + window) * T
    data = lib.run(tag, D.text(), vecs, corner, subckts, f"tran {T/200:.4g} {tstop:.4g} 0 {T/100:.4g}")
    t = data["time"]
    dq = diff(data, "q2", "qn2")
    t0 = settle * T
    cr = [x for x in lib.crossings(t, dq, t0)]
    vmax, who, vf = vce_check(data, D, tag)
    why = ""
    if len(cr) != window and not (len(cr) == window - 1 or len(cr) == window + 1):
        why = f"{len(cr)} output crossings in {window} input periods"
    else:
        gaps = [b[0] - a[0] for a, b in zip(cr, cr[1:])]
        bad = [g for g in gaps if not 0.6 * T < g < 1.4 * T]
        if bad:
            why = f"output half-period {min(bad)/T:.2f}-{max(bad)/T:.2f} T"
        else:
            pts = [t0] + [c[0] for c in cr] + [tstop]
            peaks = []
            for a, b in zip(pts, pts[1:]):
                seg = [abs(v) for tt, v in zip(t, dq) if a <= tt <= b]
                if seg and b - a > 0.5 * T:
                    peaks.append(max(seg))
            if peaks and min(peaks) < 0.150:
                why = f"output peak {min(peaks)*1e3:.0f} mV < 150 mV"
    return (why == ""), why, vmax, who, vf


def divider_fmax(cells, subckts, stg, n, corner, par, lo=20e9, hi=300e9, steps=8):
    """Bisection (log) of the highest input frequency that divides; also the Vce seen."""
    ok, why, vm, who, vf = divider_run(cells, subckts, stg, n, corner, lo, par)
    if not ok:
        return dict(fmax=None, why=f"fails at {lo/1e9:.0f} GHz: {why}", vce=vm, vce_who=who, fails=vf)
    vmax, vwho, fails = vm, who, list(vf)
    last = lo
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        ok, why, vm, who, vf = divider_run(cells, subckts, stg, n, corner, mid, par)
        if vm > vmax:
            vmax, vwho = vm, who
        if ok:
            lo, last = mid, mid
            fails += vf
        else:
            hi = mid
    return dict(fmax=last, why="", vce=vmax, vce_who=vwho, fails=fails)


# ------------------------------------------------------------------ output-stage probe
def probe_subckt(cells, cell):
    """The cell's ngspice text with an ammeter (Vpdy) in series with output Y's pull-down:
    FCCS: the active pull-down Q10's collector plus Rpd R4; EF: R4. Named <cell>_probe."""
    text = lib.rs.to_ngspice(type(cells[cell])(cell, cells[cell].ports, cells[cell].lines))
    text = text.replace(f".subckt {cell} ", f".subckt {cell}_probe ").replace(f".ends {cell}", f".ends {cell}_probe")
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0] == "XR4":        # Y's resistor pull-down (both stages)
            out += ["Vpdr Y pdr 0", " ".join([tok[0], "pdr"] + tok[2:])]
        elif tok and tok[0] == "XQ10" and "fccs" in cell:   # active pull-down of Y
            out += ["Vpda x1 pda 0", " ".join([tok[0], "pda"] + tok[2:])]
        else:
            out.append(line)
    return "\n".join(out)


def bench_stage(cells, subckts, dut, corner, cl, extra_sub="", dutcell=None, tagx=""):
    """DUT buffer (probe copy) driven like bench_buf, load cl on Y/YN. Returns delays (rise and
    fall of Y at the differential crossing), the pull-down current of Y (static with Y high,
    Y low, and the peak on Y's falling edge) and the DUT's static supply current."""
    dutcell = dutcell or dut
    tag = f"stage_{dut}_{corner}_{cl}{tagx}"
    n = dutcell.split("_")[-1]
    sub = subckts + "\n\n" + probe_subckt(cells, dutcell) + "\n" + extra_sub
    D = Deck(cells)
    D += "Vvccd vccd 0 0"
    D += "Va a0 0 " + pulse(EL, EH, 0.2e-9, 1e-9)
    D += "Van an0 0 " + pulse(EH, EL, 0.2e-9, 1e-9)
    D.add("drv", f"nicel__buf_ef_2", dict(A="a0", AN="an0", Y="a", YN="an", YC="dyc", YCN="dycn"))
    D += f"Xdut a an y yn yc ycn VBIAS vccd VEE VEE {dut}_probe"
    D += f"Cy y 0 {cl}"
    D += f"Cyn yn 0 {cl}"
    pv = ["i(v.xdut.vpdr)"] + (["i(v.xdut.vpda)"] if "fccs" in dutcell else [])
    vecs = D.vectors(["v(a)", "v(an)", "v(y)", "v(yn)", "i(vvccd)"] + pv)
    data = lib.run(tag, D.text(), vecs, corner, sub, "tran 0.2p 2.2n 0 0.5p")
    t = data["time"]
    ipd = [sum(x) for x in zip(*[data[v] for v in pv])]
    dl = delays(t, diff(data, "a", "an"), diff(data, "y", "yn"), 0.3e-9, 0.5e-9)
    hi, lo = 1.68e-9, 1.18e-9
    pk = max(v for tt, v in zip(t, ipd) if 1.7e-9 < tt < 2.0e-9)   # Y falls at 1.7 ns
    # settling of Y after its fall: undershoot below the level at 2.19 ns and the time from the
    # input edge until Y stays within 10 mV of that level
    y = data["v(y)"]
    yend = lib.at(t, y, 2.19e-9)
    seg = [(tt, v) for tt, v in zip(t, y) if 1.7e-9 <= tt <= 2.19e-9]
    under = yend - min(v for _, v in seg)
    last_out = max((tt for tt, v in seg if abs(v - yend) > 0.010), default=1.7e-9)
    settle = last_out - 1.7e-9
    return dict(tag=tag, rise=max(dl[1]) if dl[1] else None, fall=max(dl[-1]) if dl[-1] else None,
                ipd_hi=lib.at(t, ipd, hi), ipd_lo=lib.at(t, ipd, lo), ipd_peak=pk, under=under, settle=settle,
                i=(-lib.at(t, data["i(vvccd)"], hi) - lib.at(t, data["i(vvccd)"], lo)) / 2)


# ------------------------------------------------------------------ compatibility
COMPAT_F = 4e9        # clock of the compatibility chain
COMPAT_DATA = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]


def half_peaks(t, y, t0, t1):
    """Settled |y| of each interval between zero crossings inside [t0, t1] (whole intervals):
    the value at 90 % of the interval, just before the next edge (overshoot not counted)."""
    cr = [c[0] for c in lib.crossings(t, y, t0) if c[0] < t1]
    res = [abs(lib.at(t, y, a + 0.9 * (b - a))) for a, b in zip(cr, cr[1:])]
    return cr, res


def bench_compat(cells, subckts, stg, corner, tagx=""):
    """Every allowed (output level, input level) pair, driver cell into receiver cell, in one
    chain of stage stg, mixing drives (a drive-1 output into drive-2 inputs is the heavy case):
      E->E  ideal -> B1 (buf_1) -> B2 (buf_2)            buffer Y into buffer A
      E->E  B2.Y -> divider D1 (dlat_2) CK               buffer Y into latch CK
      C->C  D1: L1.QC -> L2.D, L2.QCN -> L1.D             latch QC into latch D (latch drives latch)
      E->E  D1.L2.Q -> divider D2 (dlat_1) CK             latch Q into latch CK
      C->C  D2: latch_1 QC -> latch_1 D
      E->E  D2.L2.Q -> B3 (buf_2) A                      latch Q into buffer A
      C->C  B4 (buf_1, data pattern) YC -> L3 (dlat_2) D  buffer YC into latch D, L3 clocked by B2
    Checks: D1 divides by 2, D2 by 4, B3 follows D2, L3 captures the data pattern; the swing of
    every driven net in the band; Vce."""
    tag = f"compat_{stg}_{corner}{tagx}"
    T = 1 / COMPAT_F
    D = Deck(cells)
    D += "Va a0 0 " + pulse(EL, EH, 0.0, T)
    D += "Van an0 0 " + pulse(EH, EL, 0.0, T)
    # data for L3: changes at the middle of CK low (CK high in the first half of each period)
    D += shift_pwl("Vd d0 0 " + pwl(COMPAT_DATA, EH, EL, slot=T), 0.75 * T)
    D += shift_pwl("Vdn dn0 0 " + pwl([1 - x for x in COMPAT_DATA], EH, EL, slot=T), 0.75 * T)
    b = f"nicel__buf_{stg}_"
    l = f"nicel__dlat_{stg}_"
    D.add("b1", b + "1", dict(A="a0", AN="an0", Y="y1", YN="yn1", YC="yc1", YCN="ycn1"))
    D.add("b2", b + "2", dict(A="y1", AN="yn1", Y="ck", YN="ckn", YC="yc2", YCN="ycn2"))
    D.add("d1a", l + "2", dict(D="u2cn", DN="u2c", CK="ck", CKN="ckn", Q="u1", QN="u1n", QC="u1c", QCN="u1cn"))
    D.add("d1b", l + "2", dict(D="u1c", DN="u1cn", CK="ckn", CKN="ck", Q="u2", QN="u2n", QC="u2c", QCN="u2cn"))
    D.add("d2a", l + "1", dict(D="w2cn", DN="w2c", CK="u2", CKN="u2n", Q="w1", QN="w1n", QC="w1c", QCN="w1cn"))
    D.add("d2b", l + "1", dict(D="w1c", DN="w1cn", CK="u2n", CKN="u2", Q="w2", QN="w2n", QC="w2c", QCN="w2cn"))
    D.add("b3", b + "2", dict(A="w2", AN="w2n", Y="y3", YN="yn3", YC="yc3", YCN="ycn3"))
    D.add("b4", b + "1", dict(A="d0", AN="dn0", Y="y4", YN="yn4", YC="yc4", YCN="ycn4"))
    D.add("l3", l + "2", dict(D="yc4", DN="ycn4", CK="ck", CKN="ckn", Q="q3", QN="q3n", QC="q3c", QCN="q3cn"))
    D += "Ik1 0 u1c pulse(0 0.5m 0 2p 2p 20p 1)"
    D += "Ik2 0 w1c pulse(0 0.5m 0 2p 2p 20p 1)"
    nets = {"E->E buf_1 Y -> buf_2 A": ("y1", "yn1"), "E->E buf_2 Y -> dlat_2 CK": ("ck", "ckn"),
            "C->C dlat_2 QC -> dlat_2 D": ("u1c", "u1cn"), "E->E dlat_2 Q -> dlat_1 CK": ("u2", "u2n"),
            "C->C dlat_1 QC -> dlat_1 D": ("w1c", "w1cn"), "E->E dlat_1 Q -> buf_2 A": ("w2", "w2n"),
            "C->C buf_1 YC -> dlat_2 D": ("yc4", "ycn4")}
    extra = [lib.vec(x) for p in nets.values() for x in p] + [lib.vec(x) for x in ("y3", "yn3", "q3", "q3n", "u2c", "u2cn")]
    vecs = D.vectors(extra)
    n = len(COMPAT_DATA)
    tstop = n * T
    data = lib.run(tag, D.text(), vecs, corner, subckts, f"tran 0.5p {tstop:.4g} 0 1p")
    t = data["time"]
    fails, rows = [], []
    t0 = 4 * T      # after the dividers have started
    for what, (a, bb) in nets.items():
        y = diff(data, a, bb)
        cr, pk = half_peaks(t, y, t0, tstop)
        sw = min(pk) if pk else 0.0
        swmax = max(pk) if pk else 0.0
        rows.append((what, sw, swmax))
        tol = TOL[corner]
        if not pk or sw < (1 - tol) * SWING or swmax > (1 + tol) * SWING:
            fails.append(f"{tag}: {what}: settled swing {sw*1e3:.0f}-{swmax*1e3:.0f} mV outside "
                         f"{SWING*1e3:.0f} mV +-{tol*100:.0f} %")
    # logic: D1 toggles once per clock period, D2 once per two, B3 follows D2
    def count(a, bb):
        return len(lib.crossings(t, diff(data, a, bb), t0))
    periods = (tstop - t0) / T
    c1, c2, c3 = count("u2", "u2n"), count("w2", "w2n"), count("y3", "yn3")
    logic = []
    if abs(c1 - periods) > 1:
        logic.append(f"divider 1 (dlat_2 QC->D): {c1} output edges in {periods:.0f} clock periods")
    if abs(c2 - periods / 2) > 1:
        logic.append(f"divider 2 (clocked by dlat_2 Q): {c2} output edges in {periods:.0f} clock periods")
    if abs(c3 - c2) > 1:
        logic.append(f"buffer after divider 2: {c3} edges, divider {c2}")
    # L3: Q at the end of each CK-high half equals the data of that period
    dq = diff(data, "q3", "q3n")
    bad = 0
    for i in range(2, n):
        v = lib.at(t, dq, i * T + 0.5 * T - 15e-12)
        if not ((v > LOGIC_MARGIN) if COMPAT_DATA[i - 1] else (v < -LOGIC_MARGIN)):
            bad += 1
    if bad:
        logic.append(f"latch fed by buffer YC: {bad} wrong samples of {n - 2}")
    fails += [f"{tag}: logic: {m}" for m in logic]
    vmax, who, vf = vce_check(data, D, tag)
    return dict(tag=tag, rows=rows, logic_ok=not logic, vce=vmax, vce_who=who, fails=fails + vf)


# ------------------------------------------------------------------ bias fan-out
def bench_bias(cells, subckts, corner, n, cell="nicel__dlat_ef_2"):
    """One bias cell feeding n latches (static, op point): VBIAS and the tail current of the
    first and the last latch."""
    tag = f"bias_{corner}_{n}_{cell}"
    D = Deck(cells)
    D += f"Vd1 dh 0 {CH}"
    D += f"Vd2 dl 0 {CL}"
    D += f"Vk1 kh 0 {EH}"
    D += f"Vk2 kl 0 {EL}"
    D += "Vbl VBIAS vbl 0"
    for i in range(n):
        D.lines.append(f"X{i} dh dl kh kl q{i} qn{i} qc{i} qcn{i} vbl VCC VEE VEE {cell}")
    vecs = ["v(vbias)", "v(vbl)", "i(vbl)", "i(v.x0.vammq7)", f"i(v.x{n-1}.vammq7)"]
    data = lib.run(tag, D.text(), vecs, corner, subckts, "op")
    return dict(tag=tag, n=n, vbias=data["v(vbl)"][0], first=data["i(v.x0.vammq7)"][0],
                last=data[f"i(v.x{n-1}.vammq7)"][0], ib=data["i(vbl)"][0] / n)


# ------------------------------------------------------------------ buffer toggle
def buf_toggle_run(cells, subckts, dut, corner, f):
    """Ideal sine of the stated swing (E-level, 300 mV p-p per side) at A/AN, FO4 on Y/YN:
    settled output swing (min over the last 8 half-periods of |Y-YN| peaks)."""
    tag = f"btog_{dut}_{corner}_{f/1e9:.1f}G"
    n = dut.split("_")[-1]
    T = 1 / f
    D = Deck(cells)
    D += f"Va a 0 sin(-1.05 0.15 {f} 0 0 0)"
    D += f"Van an 0 sin(-1.05 -0.15 {f} 0 0 0)"
    D.add("dut", dut, dict(A="a", AN="an", Y="y", YN="yn", YC="yc", YCN="ycn"))
    for i in range(FO_E):
        D.add(f"l{i}", f"nicel__buf_ef_{n}", dict(A="y", AN="yn", Y=f"ly{i}", YN=f"lyn{i}", YC=f"lyc{i}", YCN=f"lycn{i}"))
    data = lib.run(tag, D.text(), ["v(y)", "v(yn)"], corner, subckts,
                   f"tran {T/200:.4g} {12*T:.4g} 0 {T/100:.4g}")
    t = data["time"]
    y = diff(data, "y", "yn")
    pk = []
    for k in range(8):
        a, b = (4 + k / 2) * T, (4.5 + k / 2) * T
        pk.append(max(abs(v) for tt, v in zip(t, y) if a <= tt <= b))
    return min(pk)


def buf_toggle(cells, subckts, dut, corner, lo=5e9, hi=300e9, steps=7, need=0.9 * SWING):
    if buf_toggle_run(cells, subckts, dut, corner, lo) < need:
        return None
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        if buf_toggle_run(cells, subckts, dut, corner, mid) >= need:
            lo = mid
        else:
            hi = mid
    return lo


def ef_equal_power(cells, ef_cell, i_target, i_tail, tagname):
    """ngspice text of a copy of ef_cell (named tagname) whose pull-down resistors R4/R5 are
    lengthened so that its static current is i_target (A): a comparison device, not a cell."""
    c = cells[ef_cell]
    i_each = max((i_target - i_tail) / 2, 20e-6)
    r = 1.45 / i_each
    l = max((r * 0.5 - 70) / 254, 0.5)
    lines = []
    for tok in c.lines:
        if tok[0] in ("R4", "R5"):
            tok = [x if not x.startswith("l=") else f"l={l:.3f}u" for x in tok]
        lines.append(tok)
    cc = type(c)(tagname, c.ports, lines)
    return lib.rs.to_ngspice(cc), cc


# ------------------------------------------------------------------ phase-2 cells
# Per kind: input pins (pair, level, when it changes: 's' slot start, 'm' mid-slot), output pair,
# slots (input values), and a model giving the expected output at each slot end.
P2 = {
    "dlatr": dict(inputs=[("CK", "E", "s"), ("D", "C", "m"), ("R", "E", "m")], out=("Q", "QN", "QC", "QCN"),
                  slots=[(1, 1, 1), (1, 1, 0), (0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 1, 0), (1, 1, 1),
                         (1, 1, 0), (0, 0, 0), (1, 0, 0)]),
    "dff": dict(inputs=[("CK", "E", "s"), ("D", "C", "m")], out=("Q", "QN", "QC", "QCN"),
                slots=[(0, 1), (1, 0), (0, 0), (1, 1), (0, 1), (1, 1), (0, 0), (1, 0), (0, 1), (1, 1)]),
    "mux2": dict(inputs=[("S", "E", "s"), ("A0", "C", "s"), ("A1", "C", "s")], out=("Y", "YN", "YC", "YCN"),
                 slots=[(0, 0, 1), (0, 1, 0), (1, 0, 1), (1, 1, 0), (0, 1, 1), (1, 0, 0), (0, 0, 0), (1, 1, 1)]),
    "cgate": dict(inputs=[("CK", "E", "s"), ("EN", "C", "m")], out=("Y", "YN", "YC", "YCN"),
                  slots=[(0, 1), (1, 0), (0, 0), (1, 1), (0, 1), (1, 1), (0, 0), (1, 0), (0, 1), (1, 0)]),
}


def p2_model(kind, slots):
    """Expected output at each slot end (None where undefined), from the events in time order."""
    ins = P2[kind]["inputs"]
    cur = {}
    q, m, en = None, None, None
    exp = []
    for vals in slots:
        for phase in ("s", "m"):
            prev_ck = cur.get("CK")
            for (pin, _, when), v in zip(ins, vals):
                if when == phase:
                    cur[pin] = v
            if kind == "dlatr":
                if cur.get("R"):
                    q = 0
                elif cur.get("CK"):
                    q = cur.get("D")
            elif kind == "dff":
                if prev_ck == 0 and cur["CK"] == 1:
                    q = m
                if cur["CK"] == 0 and "D" in cur:
                    m = cur["D"]
            elif kind == "mux2":
                q = cur["A1"] if cur["S"] else cur["A0"]
            elif kind == "cgate":
                if cur["CK"] == 0 and "EN" in cur:
                    en = cur["EN"]
                q = (cur["CK"] and en) if en is not None else (0 if cur["CK"] == 0 else None)
        exp.append(q)
    return exp


def bench_p2(cells, subckts, kind, stg, n, corner):
    """Function check of a phase-2 cell: every input pair from a nicel__buf_ef_2 (E-level pins
    from its Y, C-level pins from its YC), ideal E-level sources; outputs loaded with FO4 buffer
    inputs (E-level) and two latch D inputs (C-level). Q-QN and QC-QCN at every slot end against
    the model; swing band; Vce; for the clock gate, the output must not move inside a clock-high
    slot (glitch)."""
    spec = P2[kind]
    cell = f"nicel__{kind}_{stg}_{n}"
    tag = f"p2_{cell}_{corner}"
    slots = spec["slots"]
    D = Deck(cells)
    nets = {}
    for k, (pin, lvl, when) in enumerate(spec["inputs"]):
        vals = [s[k] for s in slots]
        pts = []
        for i, v in enumerate(vals):
            t = i * SLOT + (SLOT / 2 if when == "m" else 0.0)
            pts.append((t, v))
        def src(inv):
            out = [(0.0, EH if (pts[0][1] ^ inv) else EL)]
            for (t, v), (_, pv) in zip(pts[1:], pts):
                if v != pv:
                    out += [(t, EH if (pv ^ inv) else EL), (t + 15e-12, EH if (v ^ inv) else EL)]
            return "pwl(" + " ".join(f"{a:.4g} {b}" for a, b in out) + ")"
        D += f"Vi{pin} i{pin} 0 {src(0)}"
        D += f"Vi{pin}n i{pin}n 0 {src(1)}"
        D.add(f"b{pin}", "nicel__buf_ef_2", dict(A=f"i{pin}", AN=f"i{pin}n", Y=f"e{pin}", YN=f"e{pin}n",
                                                  YC=f"c{pin}", YCN=f"c{pin}n"))
        nets[pin] = (f"e{pin}", f"e{pin}n") if lvl == "E" else (f"c{pin}", f"c{pin}n")
    pm = {}
    for pin, _, _ in spec["inputs"]:
        pm[pin], pm[pin + "N"] = nets[pin]
    o, on, oc, ocn = spec["out"]
    pm.update({o: "o", on: "on", oc: "oc", ocn: "ocn"})
    D.add("dut", cell, pm)
    for i in range(FO_E):
        D.add(f"l{i}", f"nicel__buf_ef_{n}", dict(A="o", AN="on", Y=f"ly{i}", YN=f"lyn{i}", YC=f"lyc{i}", YCN=f"lycn{i}"))
    for i in range(FO_C):
        D.add(f"c{i}", f"nicel__dlat_ef_{n}", dict(D="oc", DN="ocn", CK="eCK" if "CK" in nets else "eS",
                                                  CKN="eCKn" if "CK" in nets else "eSn", Q=f"cq{i}",
                                                  QN=f"cqn{i}", QC=f"cqc{i}", QCN=f"cqcn{i}"))
    vecs = D.vectors(["v(o)", "v(on)", "v(oc)", "v(ocn)"])
    tstop = SLOT * len(slots)
    data = lib.run(tag, D.text(), vecs, corner, subckts, f"tran 0.2p {tstop:.4g} 0 0.5p")
    t = data["time"]
    dq, dqc = diff(data, "o", "on"), diff(data, "oc", "ocn")
    exp = p2_model(kind, slots)
    fails, got = [], []
    for i, e in enumerate(exp):
        ts = (i + 1) * SLOT - 20e-12
        v, vc = lib.at(t, dq, ts), lib.at(t, dqc, ts)
        got.append(v)
        if e is None:
            continue
        for what, x in ((f"{o}-{on}", v), (f"{oc}-{ocn}", vc)):
            if not ((x > LOGIC_MARGIN) if e else (x < -LOGIC_MARGIN)):
                fails.append(f"{tag}: slot {i+1} inputs {slots[i]}: {what} {x:+.3f} V, expected {e}")
    defined = [(i, e) for i, e in enumerate(exp) if e is not None]
    sw = min(abs(got[i]) for i, _ in defined)
    fails += swing_check(sw, corner, o, tag)
    if kind == "cgate":   # glitch: inside every clock-high slot, after 80 ps, the output keeps its sign
        for i, s in enumerate(slots):
            if s[0] == 1 and exp[i] is not None:
                seg = [v for tt, v in zip(t, dq) if i * SLOT + 80e-12 <= tt <= (i + 1) * SLOT]
                bad = [v for v in seg if not ((v > LOGIC_MARGIN) if exp[i] else (v < -LOGIC_MARGIN))]
                if bad:
                    fails.append(f"{tag}: glitch in clock-high slot {i+1} (EN {s[1]}): {o}-{on} reached "
                                 f"{(min(bad) if exp[i] else max(bad)):+.3f} V")
    vmax, who, vf = vce_check(data, D, tag)
    return dict(tag=tag, kind=kind, stg=stg, n=n, corner=corner, got=got, exp=exp, swing=sw,
                vce=vmax, vce_who=who, fails=fails + vf)
