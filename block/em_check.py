"""Rail EM estimate for the routed block (block/flow.tcl): python3 block/em_check.py X.def

Model (stated, not extracted): each placed cell draws its static current (fast corner,
reports/schematic.md: EF buffer/latch 1.84 mA, FCCS 1.09 mA; bias cell taken as 1.0 mA,
taps/fillers 0) spread evenly along its width from both rails; a rail segment between two
straps of its net (every strap has a via stack on every crossing with its own rails)
splits its injected current at the point of zero flow, so the largest current in the
segment is at most the current injected into it. Rails are Metal1 1.6 um (cell rail +
pdngen followpin), limit 1 mA/um (kit tech LEF DCCURRENTDENSITY) -> 1.6 mA.
Prints worst segment current and exits 1 if above the limit."""
import re, sys
I = {"nicel__buf_ef_1": 1.84, "nicel__dlat_ef_1": 1.84, "nicel__buf_fccs_1": 1.09,
     "nicel__dlat_fccs_1": 1.09, "nicel__bias_1": 1.0}
W = {"nicel__buf_ef_1": 92.64, "nicel__dlat_ef_1": 108.96, "nicel__buf_fccs_1": 165.12,
     "nicel__dlat_fccs_1": 181.44, "nicel__bias_1": 21.6}
LIMIT = 1.6 * 1.0
text = open(sys.argv[1]).read()
dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
cells = [(m, int(x) / dbu, int(y) / dbu) for m, x, y in
         re.findall(r"- \S+ (nicel__\w+) \+ (?:PLACED|FIRM|FIXED) \( (-?\d+) (-?\d+) \)", text)]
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
            inj = sum(I.get(m, 0) / W[m] * max(0.0, min(b, x + W[m]) - max(a, x)) for m, x, y in rows if m in I)
            if inj > worst[0]:
                worst = (inj, f"{net} rail y={yb:.2f} between straps x={a:.2f}..{b:.2f}")
print(f"em_worst_rail_mA={worst[0]:.3f} ({worst[1]}) limit={LIMIT:.2f}")
sys.exit(0 if worst[0] <= LIMIT else 1)
