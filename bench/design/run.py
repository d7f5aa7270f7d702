#!/usr/bin/env python3
"""Design benches (schematic level): regenerates reports/design.md.

    python3 bench/design/run.py [-j 4]

Runs every bench of bench/design/benches.py on the proposed CDLs (bench/design/cells/) at the
corners of bench/run_schematic.py CORNERS, writes reports/design.md and exits non-zero if any
check fails (swing band, Vce limit, logic, divider, compatibility, FCCS figures are reported).
Decks and raw data: build/design/ (not committed). ngspice runs single-threaded, -j processes.
"""
import argparse
import concurrent.futures as cf
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lib  # noqa: E402
import benches as B  # noqa: E402
import ft  # noqa: E402
import sweep_fccs as S  # noqa: E402

REPORT = lib.ROOT / "reports" / "design.md"
STAGES = ("ef", "fccs")
DRIVES = (1, 2)
LOADS = ("fo4", "0.3p")
BIAS_N = (1, 8, 16, 32)
BIAS_TOL = 0.05        # tail within 5 % of the one-cell value at every corner: sets N
STAGE_LOADS = ("10f", "0.1p", "0.3p")
BIGCAP = dict(cw="10u", cl="2u", cng=2)   # the larger nmos capacitor of the study (report section 6)
FCCS_SLOPE_TARGET = 0.6


def cellname(kind, stg, n):
    return f"nicel__{kind}_{stg}_{n}"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=lib.rs.runs.jobs())
    args = ap.parse_args()
    t_start = time.time()
    cells, sub = lib.load()
    sub_par = sub + "\n\n" + B.parasitic_subckts(cells, "5f", "3f")
    fails = []
    with cf.ProcessPoolExecutor(args.j) as ex:
        J = {}
        for c in lib.CORNERS:
            for v in (0.5, 1.0):
                J[("ft", c, v)] = ex.submit(ft.ft_curve, c, v)
        for stg in STAGES:
            for n in DRIVES:
                for c in lib.CORNERS:
                    for ld in LOADS:
                        b = cellname("buf", stg, n)
                        J[("buf", stg, n, c, ld)] = ex.submit(B.bench_buf, cells, sub, b, b, c, ld)
                        J[("dlat", stg, n, c, ld)] = ex.submit(B.bench_dlat, cells, sub, cellname("dlat", stg, n), c, ld)
                for c in lib.CORNERS:
                    J[("div", stg, n, c, False)] = ex.submit(B.divider_fmax, cells, sub_par, stg, n, c, False)
                    if n == 2:
                        J[("div", stg, n, c, True)] = ex.submit(B.divider_fmax, cells, sub_par, stg, n, c, True)
                    J[("btog", stg, n, c, 0.9)] = ex.submit(B.buf_toggle, cells, sub, cellname("buf", stg, n), c)
                    J[("btog", stg, n, c, 0.5)] = ex.submit(B.buf_toggle, cells, sub, cellname("buf", stg, n), c,
                                                            need=0.5 * B.SWING)
            for c in lib.CORNERS:
                J[("compat", stg, c)] = ex.submit(B.bench_compat, cells, sub, stg, c)
        J[("compat_bigcap",)] = ex.submit(compat_variant, "bigcap", BIGCAP, "typ")
        for kind in B.P2:
            for stg in STAGES:
                for n in DRIVES:
                    for c in lib.CORNERS:
                        J[("p2", kind, stg, n, c)] = ex.submit(B.bench_p2, cells, sub, kind, stg, n, c)
        for c in lib.CORNERS:
            for nn in BIAS_N:
                J[("bias", c, nn)] = ex.submit(B.bench_bias, cells, sub, c, nn)
        # FCCS vs EF: the drawn FCCS buffers against an EF of the same drive at equal power,
        # every corner; at typ also the FCCS without its nmos capacitor (what the kick adds)
        for n in DRIVES:
            for c in lib.CORNERS:
                J[("fccs", n, c, "drawn")] = ex.submit(S.evaluate, f"drawn{n}_{c}", n, {}, c)
            J[("fccs", n, "typ", "nocap")] = ex.submit(S.evaluate, f"nocap{n}", n, {"cw": None}, "typ")
            J[("fccs", n, "typ", "bigcap")] = ex.submit(S.evaluate, f"bigcap{n}", n, BIGCAP, "typ")
            for ld in STAGE_LOADS:
                J[("stage", "ef", n, ld)] = ex.submit(B.bench_stage, cells, sub, cellname("buf", "ef", n), "typ", ld)
        R = {}
        for k, f in J.items():
            R[k] = f.result()
    lines = report(R, fails, cells)
    import report as rep
    lines += ["## 9. Figures not met", ""] + ([f"- {m}" for m in rep.NOT_MET] or ["- none"])
    lines.append(f"\nRun time: {time.time() - t_start:.0f} s wall with -j {args.j}.")
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if fails:
        print("\nFAILED CHECKS:\n  " + "\n  ".join(fails))
        sys.exit(1)
    print("\nall checks passed")


def compat_variant(tag, kw, corner):
    """bench_compat on FCCS cells (buffers and latches, both drives) with the sizes kw."""
    import copy
    import gen
    base = copy.deepcopy(gen.FCCS)
    d = lib.BUILD / f"cv_{tag}"
    gen.HERE = d
    for n in DRIVES:
        gen.FCCS[n] = dict(base[n], **kw)
        gen.buf_fccs(n)
        gen.dlat_fccs(n)
    cells = {}
    for p in lib.cell_paths():
        if "fccs" not in p.stem:
            cells.update(lib.rs.parse_cdl(p))
    for p in d.glob("cells/*/*.cdl"):
        cells.update(lib.rs.parse_cdl(p))
    sub = "\n\n".join(lib.rs.to_ngspice(c) for c in cells.values())
    return B.bench_compat(cells, sub, "fccs", corner, "_" + tag)


def f1(x, s=1.0, nd=1):
    return "n/a" if x is None else f"{x * s:.{nd}f}"


def report(R, fails, cells):
    from report import write
    return write(R, fails, cells)


if __name__ == "__main__":
    main()
