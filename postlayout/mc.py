#!/usr/bin/env python3
"""Monte Carlo on the extracted latches (spec §9.3), kit statistical model sections.

Statistics (ngspice 45, one process per worker, each sample drawn by `setseed <seed+k>; mc_source` in a .control loop, so runs are reproducible):
  local  = hbt_typ_mismatch (npn13G2 area = agauss(1, 0.1) per instance), mos_tt_mismatch,
           rppd/rsil/rhigh mismatch from a corrected copy of resistors_mod_mismatch.lib (below)
  global = local + sg13g2_hbt_stat.lib and resistors_stat.lib (process parameters drawn once
           per sample, `*_norm` = typ); the MOS has no combined global+local section, so its
           part stays local only.
The kit's resistors_mod_mismatch.lib draws the r3_cmc "number of standard deviations"
nsmm_rsh/nsmm_w/nsmm_l as gauss(1, 1, 1), i.e. mean 1 sigma, not 0: every resistor is shifted
by +1 sigma (rsh +1.5 %, w +0.01 um, l +0.01 um) besides varying. `resistor_check()` measures
it; the benches use a copy under build/postlayout/models with agauss(0, 1, 1).

  python3 postlayout/mc.py report [-n 500] [--nthr 100] [-j 8]   -> reports/mc.md (offsets of
                                    the latches; resolve threshold of every cell storing a state)
  python3 postlayout/mc.py resolve CELL [-n 30]      CI check (20 mV overdrive)
"""
import argparse
import concurrent.futures as cf
import math
import os
import re
import statistics as st
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pl  # noqa: E402

rs = pl.rs
MODELS = rs.kit.ngspice_dir() / "models"
LATCHES = pl.lib_cells.of_class("latch")    # plain latches: the DC offset runs (transparent sweep)
STORING = [c for c in pl.LOGIC if pl.facts(c).get("state")]   # every cell that stores a state
                                            # (latches, flip-flops, clock gates): the resolve runs
OVERDRIVE = rs.spec.value("mc_overdrive") / 1e3   # V, the library's target overdrive (spec §9.3)
CI_J = 4                   # the CI-sized runs' sample blocks (seeds), any number of processes
SIGMAS = 3.5               # a cell's stated overdrive covers this many resolve threshold (a plain
                           # latch's also offset) sigmas and the largest of its long run


def stated_overdrive(cell):
    """The overdrive (V) the latch states it resolves in every sample (its facts)."""
    f = pl.lib_cells.facts(cell)
    if "offset_overdrive_mV" not in f:
        raise SystemExit(f"{pl.lib_cells.path(cell, 'yaml')}: latch without offset_overdrive_mV")
    return f["offset_overdrive_mV"] * 1e-3
CM_D = -0.15               # D common mode (collector level 0 / -0.3 V)
SAMPLE_T = (0.85e-9, 1.85e-9)   # the resolve bench samples Q-QN after capturing +od, then -od
RESOLVE_V = 0.1            # V: |Q-QN| a resolved sample exceeds
THR_MAX, THR_STEPS = 0.128, 9   # resolve threshold bisection: range (V), halvings (0.25 mV)
THR_N = 100                # resolve threshold samples per storing cell (report default; each a 10-run
                           # bisection; they include the 30 CI samples)
HBT_NORM = ["vbic_cje", "vbic_cjc", "vbic_cjcp", "vbic_is", "vbic_ibei", "vbic_re", "vbic_rcx",
            "vbic_rbx", "sgp_mpa_cje", "sgp_mpa_cjc", "sgp_mpa_is", "sgp_mpa_bf", "sgp_mpa_re",
            "sgp_mpa_rb", "sgp_mpa_rc"]


def fixed_res_lib():
    src = (MODELS / "resistors_mod_mismatch.lib").read_text()
    n = src.count("gauss(1, 1,")
    assert n == 9, f"expected 9 gauss(1, 1, ...) draws in the kit lib, found {n}"
    d = pl.BUILD / "models"
    d.mkdir(parents=True, exist_ok=True)
    out = d / "resistors_mod_mismatch_mean0.lib"
    tmp = d / f".tmp{os.getpid()}"
    tmp.write_text("* copy of the kit's resistors_mod_mismatch.lib, nsmm_* = agauss(0, 1, 1)\n"
                   + src.replace("gauss(1, 1,", "agauss(0, 1,"))
    os.replace(tmp, out)
    return out


def header(mode, reslib=None, seed=1):
    """Model section text for mode local / global / kit (kit = unpatched resistor lib)."""
    L = []
    if mode == "nom":
        L.append(".lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_typ\n.lib cornerMOSlv.lib mos_tt")
    elif mode == "global":
        L.append(".param " + " ".join(f"{p}_norm=1.0" for p in HBT_NORM) + " vbic_tf=1.0")
        L.append(f".include {MODELS}/sg13g2_hbt_stat.lib")
        L.append(f".include {MODELS}/sg13g2_hbt_mod_mismatch.lib")
        L.append(".param rsh_rhigh_norm=1360 rsh_rppd_norm=260.0 rsh_rsil_norm=7.0 "
                 "res_area_norm=1.0 res_rpara_norm=1.0")
        L.append(f".include {MODELS}/resistors_stat.lib")
        L.append(f".include {reslib or fixed_res_lib()}")
    else:
        L.append(".lib cornerHBT.lib hbt_typ_mismatch")
        if mode == "kit":
            L.append(".lib cornerRES.lib res_typ_mismatch")
        else:
            L.append(".param rsh_rhigh=1360 rsh_rppd=260.0 rsh_rsil=7.0 res_area=1.0 res_rpara=1.0")
            L.append(f".include {reslib or fixed_res_lib()}")
    if mode != "nom":
        L.append(".lib cornerMOSlv.lib mos_tt_mismatch")
    L.append(".temp 27\n.options savecurrents=0 reltol=1e-4")
    return "\n".join(L)


def blocks(data, key):
    """Split appended wrdata runs where the x column restarts."""
    xs, ys = data["time"], data[key]
    out, cur = [], []
    for i, x in enumerate(xs):
        if cur and x < cur[-1][0]:
            out.append(cur)
            cur = []
        cur.append((x, ys[i]))
    if cur:
        out.append(cur)
    return out


def dut_inst(cell, dut_text=None, pex_dir=None):
    """Xdut with every port on the node of its lower-case name, the substrate (last port of
    the extracted subckt) on vee: the same deck serves latches with and without QC/QCN."""
    text = dut_text if dut_text is not None else pl.pex_path(cell, pex_dir).read_text()
    ports = pl.read_subckt(text)[1]
    return "Xdut " + " ".join(p.lower() for p in ports[:-1]) + " vee dut"


def lib_text(cell, dut_text=None, pex_dir=None):
    parts = [pl.pex_path(pl.lib_cells.bias(), pex_dir).read_text(),
             dut_text if dut_text is not None else pl.pex_path(cell, pex_dir).read_text()]
    name, ports, body = pl.read_subckt(parts[1])
    parts[1] = pl.write_subckt("dut", ports, body)
    return "\n\n".join(parts)


def offset_worker(cell, n, seed, mode, tag, pex_dir=None, dut_text=None):
    """n samples: DC sweep of D (transparent latch, D-DN from -300 to +300 mV in 2 mV steps):
    offset = D-DN at Q = QN (linear interpolation); swing = Q-QN at the two ends."""
    deck = "\n".join([f"* MC offset {cell} {mode}", header(mode, seed=seed), lib_text(cell, dut_text, pex_dir),
                      f"Vvee vee 0 -2.5\nVvcc vcc 0 0\nXbias vbias vcc vee vee {pl.lib_cells.bias()}",
                      f"Vck ck 0 {pl.EF_HI}\nVckn ckn 0 {pl.EF_LO}",
                      f"Vd d 0 {CM_D}\nBdn dn 0 V={2 * CM_D}-v(d)",
                      dut_inst(cell, dut_text, pex_dir),
                      ".control\nset appendwrite\nlet k = 0",
                      f"while k < {n}",
                      f"  let sd = {seed} + k\n  setseed $&sd\n  mc_source",
                      "  dc Vd -0.3 0 0.001",
                      "  wrdata out.txt v(q)-v(qn) v(vbias)",
                      "  let k = k + 1\nend\n.endc\n.end\n"])
    d = pl.ngspice(tag, deck, ["dq", "vbias"], timeout=3600)
    res = []
    vb = [b[0][1] for b in blocks(d, "vbias")]
    for k, blk in enumerate(blocks(d, "dq")):
        off = None
        for (x0, y0), (x1, y1) in zip(blk, blk[1:]):
            if (y0 < 0) != (y1 < 0):
                xc = x0 + (x1 - x0) * (-y0) / (y1 - y0)
                off = 2 * (xc - CM_D)
                break
        if len(blk) != 301:
            continue                      # a sample whose sweep did not complete
        lo, hi = blk[0][1], blk[-1][1]
        res.append(dict(off=off, sw_hi=hi, sw_lo=-lo, vbias=vb[k]))
    return res


def capture_pins(cell):
    """(stored input, its clock, clock level while the input passes) of a cell that stores a
    state, from its facts: a latch passes D while CK is high (captures as CK falls); a
    flip-flop's master and a clock gate's enable latch pass while CK is low (capture as it rises)."""
    f = pl.facts(cell)
    st_ = f["state"]
    if st_["kind"] == "ff":
        return st_["next_state"], st_["clocked_on"], 0
    return st_["data_in"], st_["enable"], 1 if st_["kind"] == "latch" else 0


def resolve_deck(cell, n, seed, mode, body, dut_text=None, pex_dir=None, od=OVERDRIVE):
    """The resolve bench for n samples drawn from seed, `body` the .control lines run on each
    ({q}, {qn}: the output nodes):
    the output preset to the opposite value, the stored input (D, EN) set to +-od/2 around the
    common mode while it passes, the clock makes its capturing edge (a latch's CK falls, a
    flip-flop's or clock gate's CK rises, so the output shows the stored value after it); the
    output difference must then have the sign of the input and > RESOLVE_V at SAMPLE_T. od is
    the DC source Vod (node mc_od), which body may alter. The cell's held inputs (facts
    held_inputs: a reset released) are static."""
    e = 15e-12
    d_pts = [(0, -0.3, 0), (0.3e-9, -0.3, 0), (0.3e-9 + e, CM_D, .5), (0.9e-9, CM_D, .5),
             (0.9e-9 + e, 0.0, 0), (1.3e-9, 0.0, 0), (1.3e-9 + e, CM_D, -.5)]   # (t, V at od 0, dV/dod)
    dpin, cpin, passing = capture_pins(cell)
    ck_pts = [(t, v if passing else 1 - v) for t, v in
              [(0, 1), (0.6e-9, 1), (0.6e-9 + e, 0), (1.0e-9, 0), (1.0e-9 + e, 1), (1.6e-9, 1), (1.6e-9 + e, 0)]]

    def P(pts):
        return "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in pts) + ")"
    f = pl.facts(cell)
    c, cn = cpin.lower(), f.complement(cpin).lower()
    d, dn_ = dpin.lower(), f.complement(dpin).lower()
    q, qn = (x.lower() for x in pl.outputs(cell))
    ck = [(t, pl.EF_HI if v else pl.EF_LO) for t, v in ck_pts]
    ckn = [(t, pl.EF_LO if v else pl.EF_HI) for t, v in ck_pts]
    held = []
    for p, v in (f.get("held_inputs") or {}).items():
        if p == dpin:
            continue                      # the stored input is this bench's stimulus
        hi, lo = pl.levels(cell, p)
        held.append(f"Vh{p.lower()} {p.lower()} 0 {hi if v else lo}\n"
                    f"Vh{f.complement(p).lower()} {f.complement(p).lower()} 0 {lo if v else hi}")
    return "\n".join([f"* MC resolve {cell} {mode}", header(mode, seed=seed),
                      lib_text(cell, dut_text, pex_dir),
                      f"Vvee vee 0 -2.5\nVvcc vcc 0 0\nXbias vbias vcc vee vee {pl.lib_cells.bias()}",
                      f"Vck {c} 0 {P(ck)}\nVckn {cn} 0 {P(ckn)}", *held,
                      f"Vod mc_od 0 {od}\nVda mc_a 0 {P([(t, v) for t, v, _ in d_pts])}\n"
                      f"Vdb mc_b 0 {P([(t, k) for t, _, k in d_pts])}\nBd d0 0 V=v(mc_a)+v(mc_od)*v(mc_b)\n"
                      f"Bdn dn0 0 V={2 * CM_D}-v(d0)\nRd d0 {d} 400\nRdn dn0 {dn_} 400",
                      dut_inst(cell, dut_text, pex_dir) + f"\nCq {q} 0 10f\nCqn {qn} 0 10f",
                      ".control\nset appendwrite\nlet k = 0", f"while k < {n}",
                      f"  let sd = {seed} + k\n  setseed $&sd\n  mc_source", body.format(q=q, qn=qn),
                      "  let k = k + 1\nend\n.endc\n.end\n"])


def resolve_worker(cell, n, seed, mode, tag, dut_text=None, pex_dir=None, od=OVERDRIVE):
    """n samples of the resolve bench (resolve_deck) at od: [(Q-QN at SAMPLE_T)]."""
    deck = resolve_deck(cell, n, seed, mode, "  tran 2p 1.9n\n  wrdata out.txt v({q})-v({qn})", dut_text, pex_dir, od)
    d = pl.ngspice(tag, deck, ["dq"], timeout=3600)
    out = []
    for blk in blocks(d, "dq"):
        data = {"time": [x for x, _ in blk], "dq": [y for _, y in blk]}
        out.append(tuple(rs.at(data, "dq", t) for t in SAMPLE_T))
    return out


def threshold_worker(cell, n, seed, mode, tag, dut_text=None, pex_dir=None):
    """n samples: the resolve threshold, the smallest overdrive the resolve bench resolves in
    both polarities, by bisection in ngspice: one transient at THR_MAX, then THR_STEPS halvings
    of [0, THR_MAX] (monotonic resolution assumed); the smallest resolving od found (V), inf
    if THR_MAX does not resolve."""
    body = "\n".join(["  save {q} {qn}\n  let lo = 0\n  let hi = " + str(THR_MAX) + "\n  let od = hi\n  let i = 0",
                      f"  while i <= {THR_STEPS}", "    alter vod dc = $&od\n    tran 2p 1.9n",
                      "    let dq = v({q}) - v({qn})\n    let a = 0\n    let b = 0",
                      *(f"    meas tran {x} find dq at={t:.3e}" for x, t in zip("ab", SAMPLE_T)),
                      f"    if a > {RESOLVE_V} & b < -{RESOLVE_V}\n      let hi = od\n    else\n      let lo = od\n    end",
                      "    let od = (lo + hi) / 2\n    let i = i + 1\n  end", "  wrdata out.txt hi lo"])
    d = pl.ngspice(tag, resolve_deck(cell, n, seed, mode, body, dut_text, pex_dir), ["hi", "lo"], timeout=7200)
    return [h if l < h else math.inf for h, l in zip(d["hi"], d["lo"])]


def split(n, j):
    """n samples over j workers: [(index of the worker's first sample, its sample count)]."""
    per = [n // j + (1 if i < n % j else 0) for i in range(j)]
    return [(sum(per[:i]), m) for i, m in enumerate(per)]


def ci_seeds(n, chunks=1):
    """[(first seed, samples)] of n samples in CI_J blocks, block i drawn from seed 1000 + 100 * i
    on (tests/test_09_postlayout.py's 30 samples are the first of each block), each block cut
    into chunks runs."""
    assert n <= 100 * CI_J, "blocks of 100 seeds"
    return [(1000 + 100 * i + k, c) for i, (_, m) in enumerate(split(n, CI_J)) for k, c in split(m, chunks) if c]


def resolve(cell, n=30, j=4, mode="global", dut_text=None, tagp="mcres", pex_dir=None, od=OVERDRIVE):
    """[(dq sampled after resolving +od, after -od)] for n samples (ci_seeds) over j processes."""
    with cf.ProcessPoolExecutor(j) as ex:
        fs = [ex.submit(resolve_worker, cell, m, sd, mode, f"{tagp}_{cell}_{i}", dut_text, pex_dir, od)
              for i, (sd, m) in enumerate(ci_seeds(n))]
        return [x for f in fs for x in f.result()]


def resolved(samples):
    return [a > RESOLVE_V and b < -RESOLVE_V for a, b in samples]


def resistor_check(n=400):
    """Mean and sigma of a rppd 0.5u x 2u (nsmm draws) with the kit lib and the corrected copy."""
    res = {}
    for mode in ("kit", "local"):
        deck = "\n".join([f"* rppd mismatch check {mode}", header(mode),
                          "V1 a 0 1\nXr a 0 0 rppd w=0.5u l=2u",
                          ".control\nset appendwrite\nlet k = 0", f"while k < {n}",
                          "  let sd = 5 + k\n  setseed $&sd\n  mc_source",
                          "  dc V1 1 1 1\n  wrdata out.txt 1/i(V1)", "  let k = k + 1\nend",
                          ".endc\n.end\n"])
        d = pl.ngspice(f"rescheck_{mode}", deck, ["r"])
        r = [-x for x in d["r"]]
        res[mode] = (st.mean(r), st.stdev(r))
    deck = "\n".join(["* rppd nominal", ".lib cornerRES.lib res_typ", "V1 a 0 1\nXr a 0 0 rppd w=0.5u l=2u",
                      ".control\ndc V1 1 1 1\nwrdata out.txt 1/i(V1)\n.endc\n.end\n"])
    res["nominal"] = (-pl.ngspice("rescheck_nom", deck, ["r"])["r"][0], 0.0)
    return res


def hbt_position_terms():
    """Position-dependent instance/model parameters in the kit's statistical model files:
    x/y position, distance, gradient, LOD (sa/sb/sd) or well-proximity (sca/scb/scc) terms,
    assigned on a non-comment line."""
    pat = re.compile(r"\b(xpos|ypos|sa|sb|sd|sca|scb|scc|dist\w*|gradient\w*)\s*=", re.I)
    hits = {}
    for f in ("sg13g2_hbt_mod_mismatch.lib", "sg13g2_hbt_mod.lib", "sg13g2_hbt_stat.lib",
              "resistors_mod_mismatch.lib", "resistors_stat.lib", "sg13g2_moslv_mod_mismatch.lib",
              "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod.lib"):
        t = (MODELS / f).read_text(encoding="latin-1").splitlines()
        hits[f] = sorted({m.group(1).lower() for l in t if not l.lstrip().startswith("*")
                          for m in pat.finditer(l.split(";")[0])})
    return hits


def sig(xs):
    return st.mean(xs), st.stdev(xs)


def cmd_report(a):
    t0 = time.time()
    pl.BUILD.mkdir(parents=True, exist_ok=True)
    fixed_res_lib()
    jobs = {}
    with cf.ProcessPoolExecutor(a.j) as ex:
        for cell in LATCHES:
            for mode in ("local", "global"):
                for i, (k, m) in enumerate(split(a.n, a.j)):     # seeds 7000 + sample index, any -j
                    jobs[(cell, mode, i)] = ex.submit(offset_worker, cell, m, 7000 + k, mode,
                                                      f"mcoff_{cell}_{mode}_{i}")
        for cell in STORING:
            for i, (sd, m) in enumerate(ci_seeds(a.nthr, a.j)):      # the CI-sized runs' samples and more
                jobs[(cell, "thr", i)] = ex.submit(threshold_worker, cell, m, sd, "global", f"mcthr_{cell}_{i}")
            jobs[(cell, "thrnom")] = ex.submit(threshold_worker, cell, 1, 1, "nom", f"mcthr_{cell}_nom")
        rc = ex.submit(resistor_check)
        for cell in LATCHES:
            jobs[(cell, "nom")] = ex.submit(offset_worker, cell, 1, 1, "nom", f"mcoff_{cell}_nom")
        R = {k: f.result() for k, f in jobs.items()}
        rc = rc.result()
    t_off = time.time() - t0
    res30 = {c: resolve(c, 30, a.j, "global") for c in STORING}
    res30s = {c: resolve(c, 30, a.j, "global", tagp="mcst", od=stated_overdrive(c)) for c in STORING}
    el = time.time() - t0
    L = ["# Monte Carlo on the extracted latches", "",
         "Generated by `make mc` (`python3 postlayout/mc.py report`): kpex netlists "
         "(build/extract), extracted bias cell (also varied), typ corner 27 C, VCC 0 / VEE -2.5 V.", "",
         "Statistics: **local** = hbt_typ_mismatch (each npn13G2: area = agauss(1, 0.1)), "
         "mos_tt_mismatch, resistor mismatch from a corrected copy of resistors_mod_mismatch.lib; "
         "**global+local** = local plus sg13g2_hbt_stat.lib and resistors_stat.lib (process "
         "parameters, `*_norm` = typ); the MOS (FCCS pull-down switch only) has no global+local "
         "section and stays local.", "",
         "Offset: latch transparent (CK = -0.85, CKN = -1.15 V), D/DN swept differentially about "
         f"{CM_D} V from -300 to +300 mV (2 mV steps, linear interpolation); offset = D-DN at which Q = QN. Swing: Q-QN with "
         "D-DN = +-300 mV (Q high / Q low).", "",
         "| cell | statistics | samples | offset mean mV | offset sigma mV | swing Q high mean / sigma mV "
         "| swing Q low mean / sigma mV | VBIAS sigma mV | abs(offset) >= 20 mV | max abs(offset) mV | stated overdrive mV "
         "| abs(offset) >= stated |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell in LATCHES:
        for mode in ("local", "global"):
            xs = [r for i in range(a.j) for r in R[(cell, mode, i)]]
            offs = [r["off"] for r in xs if r["off"] is not None]
            nmiss = len(xs) - len(offs)
            mo, so = sig(offs)
            mh, sh = sig([r["sw_hi"] for r in xs])
            ml, sl = sig([r["sw_lo"] for r in xs])
            L.append(f"| {cell} | {'local' if mode == 'local' else 'global+local'} | {len(xs)}"
                     f"{f' ({nmiss} no crossing)' if nmiss else ''} | {mo*1e3:.2f} | {so*1e3:.2f} | "
                     f"{mh*1e3:.1f} / {sh*1e3:.2f} | {ml*1e3:.1f} / {sl*1e3:.2f} | {st.stdev([r['vbias'] for r in xs])*1e3:.2f} | "
                     f"{sum(abs(o) >= OVERDRIVE for o in offs)} | {max(abs(o) for o in offs)*1e3:.1f} | "
                     f"{stated_overdrive(cell)*1e3:.0f} | "
                     f"{sum(abs(o) >= stated_overdrive(cell) for o in offs)} |")
    allo = [r["off"] for k, v in R.items() if k[1] in ("local", "global") for r in v if r["off"] is not None]
    so_all = st.pstdev(allo)
    nbig = sum(abs(o) >= OVERDRIVE for o in allo)
    L += ["", f"{OVERDRIVE*1e3:.0f} mV is {OVERDRIVE/so_all:.1f} sigma of the pooled offset "
          f"({so_all*1e3:.2f} mV); {nbig} of {len(allo)} DC samples above exceed it. So the 20 mV "
          "overdrive is resolved with about that yield, not guaranteed; the CI check below uses "
          "fixed seeds (reproducible). The swing sigma (~5.5 %) is the tail current's and the "
          "load resistors': VBIAS varies with the bias cell's own mismatch (sigma column) and "
          "~0.3 V sits across the tail emitter resistor, so 9 mV of VBIAS alone is ~3 % of the "
          "tail current; the rest is tail HBT, tail and load resistor mismatch (estimate, not "
          "separated by runs)."]
    L += ["", "Nominal (no variation) extracted netlists, same sweep: " + "; ".join(
        f"{c}: offset {R[(c, 'nom')][0]['off']*1e3:+.3f} mV, swing {R[(c, 'nom')][0]['sw_hi']*1e3:.1f} / "
        f"{R[(c, 'nom')][0]['sw_lo']*1e3:.1f} mV" for c in LATCHES) + "."]
    L += ["", f"CI-sized runs (global+local, 30 samples per cell that stores a state): output preset "
          "opposite, the stored input (D, EN) at +-od differential while it passes, the clock makes its "
          "capturing edge (latch: CK falls; flip-flop, clock gate: CK rises), the output difference "
          "after it must have the input's sign and exceed 0.1 V. "
          f"At the library target od = {OVERDRIVE*1e3:.0f} mV (targets.yaml):", ""]
    for c in STORING:
        ok = resolved(res30[c])
        worst = min(min(x, -y) for x, y in res30[c])
        L.append(f"- {c}: {sum(ok)}/{len(ok)} resolved both polarities; smallest |Q-QN| {worst*1e3:.0f} mV")
    L += ["", f"At each cell's stated overdrive (its facts offset_overdrive_mV: above every resolve "
          f"threshold of its long run and >= {SIGMAS} x its threshold sigma, section 'Resolve threshold'; "
          f"a plain latch's also above every offset and >= {SIGMAS} x its offset sigma above; what "
          "tests/test_09_postlayout.py checks, every sample):", ""]
    for c in STORING:
        ok = resolved(res30s[c])
        L.append(f"- {c}: od {stated_overdrive(c)*1e3:.0f} mV: {sum(ok)}/{len(ok)} samples resolve both polarities")
    L += ["", "## Resolve threshold", "",
          f"Every cell that stores a state, global+local, {a.nthr} samples ({CI_J} blocks, block i from seed "
          "1000 + 100 i on: the CI-sized runs' samples above and more): the "
          "resolve threshold of a sample is the smallest overdrive the CI-sized bench above resolves in "
          f"both polarities (Q-QN beyond +-{RESOLVE_V*1e3:.0f} mV after each capture), found by bisection "
          f"in ngspice: one transient at {THR_MAX*1e3:.0f} mV, then {THR_STEPS} halvings of "
          f"[0, {THR_MAX*1e3:.0f}] mV, the smallest resolving overdrive found reported "
          f"({THR_MAX/2**THR_STEPS*1e3:.2f} mV steps; inf: {THR_MAX*1e3:.0f} mV does not resolve). It "
          "includes what the DC offset above does not: the capture's hold pair, the clock pair, the "
          "regeneration within the sampling time, and a flip-flop's slave and a clock gate's AND. "
          "Nominal: the same bench without variation.", "",
          "| cell | samples | threshold mean mV | threshold sigma mV | max threshold mV | nominal threshold mV "
          f"| stated overdrive mV | every threshold below stated | stated >= {SIGMAS} sigma |",
          "|---|---|---|---|---|---|---|---|---|"]
    for c in STORING:
        th = [x for i in range(len(ci_seeds(a.nthr, a.j))) for x in R[(c, "thr", i)]]
        od = stated_overdrive(c)
        mt, stt = sig(th) if all(map(math.isfinite, th)) else (math.inf, math.inf)
        L.append(f"| {c} | {len(th)} | {mt*1e3:.2f} | {stt*1e3:.2f} | {max(th)*1e3:.2f} | "
                 f"{R[(c, 'thrnom')][0]*1e3:.2f} | {od*1e3:.0f} | {'yes' if max(th) < od else 'no'} | "
                 f"{'yes' if od >= SIGMAS * stt else 'no'} |")
    nom = rc["nominal"][0]
    L += ["", "## Kit resistor mismatch section: mean shifted", "",
          f"rppd w=0.5u l=2u, typ, {400} samples each: nominal {nom:.1f} ohm; kit "
          f"res_typ_mismatch mean {rc['kit'][0]:.1f} ohm (sigma {rc['kit'][1]:.2f}), corrected copy "
          f"mean {rc['local'][0]:.1f} ohm (sigma {rc['local'][1]:.2f}). The kit draws nsmm_rsh/w/l "
          "as gauss(1, 1, 1) (mean 1 sigma); the copy under build/postlayout/models uses "
          "agauss(0, 1, 1). Used for every figure above. Matched pairs shift together, so the "
          "offset is hardly affected; absolute values (swing, tail current) are.", "",
          "## Placement: plain vs common-centroid", "",
          "Reported above: the library latches, whose matched pairs are single devices mirrored "
          "about the cell axis (one device cannot be split about a common centroid). The plain vs "
          "common-centroid comparison is made on study latches with two-unit pairs, both layouts "
          "built by the synthesiser from one netlist: reports/matching.md (`make mc` writes both). "
          "Position-dependent terms in the kit's statistical models (searched for x/y position, "
          "distance, gradient, LOD sa/sb/sd, well-proximity sca/scb/scc parameters on non-comment lines):", ""]
    for f, h in hbt_position_terms().items():
        L.append(f"- {f}: {', '.join(h) if h else 'none'}")
    L += ["", "The mismatch draws are per instance and independent of position (HBT area factor "
          "agauss(1, 0.1) regardless of size or place; resistor sigma from w, l; MOS Pelgrom in "
          "W*L). So in simulation plain and common-centroid placements differ only through the "
          "extracted parasitics (wiring capacitance, which does not enter a DC offset; wire "
          "resistance is bounded in extract/README.md) and through a gradient, which the kit does "
          "not model: reports/matching.md applies a stated linear temperature gradient by device "
          "position.",
          "", f"Run time: {el:.0f} s wall with -j {a.j} (offset and threshold runs {t_off:.0f} s)."]
    (pl.ROOT / "reports" / "mc.md").write_text("\n".join(L) + "\n")
    print("\n".join(L))
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("cmd", choices=["report", "resolve"])
    ap.add_argument("cell", nargs="?")
    ap.add_argument("-n", type=int, default=500)
    ap.add_argument("-j", type=int, default=rs.runs.jobs())
    ap.add_argument("--nthr", type=int, default=THR_N, help="resolve threshold samples per storing cell")
    a = ap.parse_args(argv)
    rs.kit.require(rs.SPICEINIT)  # a missing kit stops here, before anything is written
    pl.BUILD.mkdir(parents=True, exist_ok=True)
    if a.cmd == "resolve":
        r = resolve(a.cell, a.n, a.j)
        print(r, sum(resolved(r)), "/", len(r))
        return 0 if all(resolved(r)) else 1
    return cmd_report(a)


if __name__ == "__main__":
    sys.exit(main())
