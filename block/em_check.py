"""Rail EM estimate for the routed block (block/flow.tcl): python3 block/em_check.py X.def

Model (stated, not extracted): each placed library cell draws its static supply current,
the largest over the committed Liberty files (lib/nicel_*.lib: cell_leakage_power, the DC
supply power at VCC - VEE = 2.5 V; the fast corner's is the largest for the logic cells; taps
and fillers 0), spread evenly along its width (its LEF) from both rails; a rail segment between
two straps of its net (every strap has a via stack on every crossing with its own rails)
splits its injected current at the point of zero flow, so the largest current in the
segment is at most the current injected into it. Rails are Metal1 1.6 um (cell rail +
pdngen followpin), limit 1 mA/um (kit tech LEF DCCURRENTDENSITY) -> 1.6 mA.
Prints worst segment current and exits 1 if above the limit."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nicel import cells as lib  # noqa: E402
from nicel.views import read_lef  # noqa: E402

LIMIT = 1.6 * 1.0
SUPPLY = 2.5                     # V, VCC - VEE


def static_ma(libs=None) -> dict[str, float]:
    """{cell: static supply current mA}: the largest cell_leakage_power (uW) of the Liberty files."""
    out: dict[str, float] = {}
    for f in libs or sorted((ROOT / "lib").glob("nicel_*.lib")):
        for cell, p in re.findall(r"\n  cell \((\S+)\) \{\n    area : [\d.]+;\n    cell_leakage_power : ([-\d.]+);",
                                  f.read_text()):
            out[cell] = max(out.get(cell, 0.0), float(p) / SUPPLY * 1e-3)
    if not out:
        raise SystemExit("em_check: no lib/nicel_*.lib to take the cells' static currents from")
    return out


def main(argv) -> int:
    text = open(argv[0]).read()
    cur = static_ma()
    I = {c: cur[c] for c in lib.all_cells() if cur.get(c)}
    W = {c: read_lef(c)[0] for c in I}
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    cells = [(m, int(x) / dbu, int(y) / dbu) for m, x, y in
             re.findall(r"- \S+ (\S+) \+ (?:PLACED|FIRM|FIXED) \( (-?\d+) (-?\d+) \)", text)]
    sn = text[text.index("SPECIALNETS"):text.index("END SPECIALNETS")]
    worst = (0, "")
    for net in ("VCC", "VEE"):
        body = re.search(rf"- {net} .*?;\n", sn, re.S).group(0)
        xs = sorted({int(a) / dbu for a, y0, y1 in re.findall(r"ROUTED Metal4 \d+ \+ SHAPE STRIPE \( (\d+) (\d+) \) \( \d+ (\d+) \)", body)
                     } | {int(a) / dbu for a in re.findall(r"NEW Metal4 \d+ \+ SHAPE STRIPE \( (\d+) \d+ \) \( \d+ \d+ \)", body)})
        rails = sorted({int(y) / dbu for y in re.findall(r"Metal1 1600 \+ SHAPE FOLLOWPIN \( \d+ (\d+) \)", body)})
        for yb in rails:
            rows = [c for c in cells if abs(c[2] - yb) < 0.01 or abs(c[2] + 18.9 - yb) < 0.01]
            for a, b in zip(xs, xs[1:]):
                inj = sum(I[m] / W[m] * max(0.0, min(b, x + W[m]) - max(a, x)) for m, x, y in rows if m in I)
                if inj > worst[0]:
                    worst = (inj, f"{net} rail y={yb:.2f} between straps x={a:.2f}..{b:.2f}")
    print(f"em_worst_rail_mA={worst[0]:.3f} ({worst[1]}) limit={LIMIT:.2f}")
    return 0 if worst[0] <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
