#!/usr/bin/env python3
"""FCCS output-stage sizing sweep (drive given): for each size set, the buffer's delay at
10 fF/0.1 pF/0.3 pF, the pull-down currents and the slope against an EF of equal static power.
Study aid behind the sizes in gen.py FCCS; prints a table (not part of the report run).

    python3 bench/design/sweep_fccs.py [drive]"""
import concurrent.futures as cf
import copy
import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lib  # noqa: E402
import benches as B  # noqa: E402
import gen  # noqa: E402

LOADS = ("10f", "0.1p", "0.3p")
BASE = copy.deepcopy(gen.FCCS)   # the drawn sizes; every variant starts from them


def variant(tag, n, kw):
    d = lib.BUILD / f"var_{tag}"
    gen.HERE = d
    gen.FCCS[n] = dict(BASE[n], **kw)
    gen.buf_fccs(n)
    cells = {}
    for p in lib.cell_paths():
        if "fccs" not in p.stem:
            cells.update(lib.rs.parse_cdl(p))
    cells.update(lib.rs.parse_cdl(d / f"cells/nicel__buf_fccs_{n}/nicel__buf_fccs_{n}.cdl"))
    return cells, "\n\n".join(lib.rs.to_ngspice(c) for c in cells.values())


def evaluate(tag, n, kw, corner="typ"):
    """Figures of the FCCS buffer of drive n with sizes kw (over the drawn ones), and the slope
    of an EF of the same drive at the same static power."""
    cells, sub = variant(tag, n, kw)
    fc = {ld: B.bench_stage(cells, sub, f"nicel__buf_fccs_{n}", corner, ld, tagx="_" + tag) for ld in LOADS}
    e10 = B.bench_stage(cells, sub, f"nicel__buf_ef_{n}", corner, "10f", tagx="_" + tag)
    i_tail = e10["i"] - e10["ipd_hi"] - e10["ipd_lo"]
    txt, cc = B.ef_equal_power(cells, f"nicel__buf_ef_{n}", fc["10f"]["i"], i_tail, f"nicel__buf_efeq_{n}")
    cells[cc.name] = cc
    eq = {ld: B.bench_stage(cells, sub, cc.name, corner, ld, tagx="_" + tag) for ld in ("0.1p", "0.3p")}
    d = {ld: max(r["rise"], r["fall"]) for ld, r in fc.items()}
    de = {ld: max(r["rise"], r["fall"]) for ld, r in eq.items()}
    s_f = (d["0.3p"] - d["0.1p"]) / 0.2e-12
    s_e = (de["0.3p"] - de["0.1p"]) / 0.2e-12
    r = fc["0.3p"]
    return tag, kw, dict(P=r["i"] * 2.5, i=r["i"], eq_i=eq["0.3p"]["i"], de=de, d=d,
                         under={ld: x["under"] for ld, x in fc.items()}, settle={ld: x["settle"] for ld, x in fc.items()},
                         ef_hi=e10["ipd_hi"], ef_lo=e10["ipd_lo"], ef_i=e10["i"], hi=r["ipd_hi"], lo=r["ipd_lo"], pk=r["ipd_peak"], d10=d["10f"],
                         d3=d["0.3p"], sf=s_f, se=s_e)


if __name__ == "__main__":
    n = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    grid = dict(mw=["5u", "10u"], ml=["0.13u", "0.2u", "0.3u"], pd_nx=[2, 4, 6], rpd_l=["5.9u", "2.9u"])
    combos = [dict(zip(grid, v)) for v in itertools.product(*grid.values())]
    with cf.ProcessPoolExecutor(lib.rs.runs.jobs()) as ex:
        js = [ex.submit(evaluate, f"s{n}_{i}", n, dict(kw, mng=4 if kw["mw"] == "10u" else 2))
              for i, kw in enumerate(combos)]
        rows = [j.result() for j in js]
    print("mw ml pd_nx rpd_l | P mW | ipd hi/lo/peak mA | d10 ps | d0.3p ps | slope FCCS/EFeq ps/pF | ratio")
    for tag, kw, r in sorted(rows, key=lambda x: x[2]["sf"] / x[2]["se"]):
        print(f"{kw['mw']} {kw['ml']} {kw['pd_nx']} {kw['rpd_l']} | {r['P']*1e3:.2f} | {r['hi']*1e3:.3f}/{r['lo']*1e3:.3f}/"
              f"{r['pk']*1e3:.3f} | {r['d10']*1e12:.1f} | {r['d3']*1e12:.1f} | {r['sf']*1e-12:.0f}/{r['se']*1e-12:.0f} | "
              f"{r['sf']/r['se']:.2f}")
