"""Router view of the cell LEFs for the block flow (build/block/lef/<cell>.lef).

    python3 block/lef_view.py OUTDIR

The committed cell LEFs (cells/<cell>/<cell>.lef, generated from the GDS) are copied
unchanged except for one thing: a signal pin whose Metal3 trunk is longer than MAX_PIN um
(the FCCS outputs: one trunk across ~150 um of the cell) keeps as its PIN PORT only a
window of WINDOW um at the middle of the trunk; the rest of the trunk becomes two Metal3 OBS pieces abutting it
of the macro. Reason: TritonRoute's pin-access pattern search runs a DRC worker per pair
of access points of neighbouring pins; with two 150 um pins it did not finish in 20 min
(a 0.7 um pin cell routes in < 1 s). The GDS is untouched, so LVS/DRC see the real trunk;
the router simply connects to the window, which lies on the same metal.
"""
from __future__ import annotations

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAX_PIN = 8.0
WINDOW = 1.44      # three Metal4 pitches


def patch(text: str) -> tuple[str, list[str]]:
    lines = text.splitlines()
    out, moved, notes = [], [], []
    pin, layer = None, None
    for line in lines:
        s = line.strip()
        m = re.match(r"PIN (\S+)", s)
        if m:
            pin = m.group(1)
        elif s.startswith("END ") and pin and s == f"END {pin}":
            pin = None
        if s.startswith("LAYER"):
            layer = s.split()[1]
        r = re.match(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", s)
        if r and pin and layer == "Metal3":
            x0, y0, x1, y1 = map(float, r.groups())
            if x1 - x0 > MAX_PIN:
                xm = round(((x0 + x1) / 2) / 0.005) * 0.005
                w0, w1 = xm - WINDOW / 2, xm + WINDOW / 2
                indent = line[: len(line) - len(line.lstrip())]
                out.append(f"{indent}RECT {w0:.3f} {y0:.3f} {w1:.3f} {y1:.3f} ;")
                moved.append(f"      RECT {x0:.3f} {y0:.3f} {w0:.3f} {y1:.3f} ;")
                moved.append(f"      RECT {w1:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;")
                notes.append(f"{pin}: Metal3 pin {x1 - x0:.2f} um -> window {w0:.3f}..{w1:.3f}, trunk as OBS")
                continue
        out.append(line)
    if moved:
        i = next((k for k, l in enumerate(out) if l.strip() == "OBS"), None)
        if i is None:     # no OBS yet: add one before END <macro>
            j = max(k for k, l in enumerate(out) if l.startswith("END ") and "LIBRARY" not in l)
            out[j:j] = ["  OBS", "    LAYER Metal3 ;", *moved, "  END"]
        else:
            out[i + 1:i + 1] = ["    LAYER Metal3 ;", *moved]
    return "\n".join(out) + "\n", notes


def main(argv: list[str]) -> int:
    outdir = pathlib.Path(argv[1] if len(argv) > 1 else ROOT / "build" / "block" / "lef")
    outdir.mkdir(parents=True, exist_ok=True)
    for lef in sorted(ROOT.glob("cells/*/*.lef")):
        text, notes = patch(lef.read_text())
        (outdir / lef.name).write_text(text)
        for n in notes:
            print(f"lef_view {lef.stem} {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
