#!/usr/bin/env python3
"""fT of npn13G2 (Nx=1) vs collector current at Vce 0.5 V and 1.0 V, typ/slow/fast.
|h21| (AC, common emitter, collector on an ideal source) at 20 GHz x 20 GHz."""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import lib  # noqa: E402  (puts the repository on the path)
from nicel import kit  # noqa: E402

VBE = [0.80 + 0.0075 * i for i in range(41)]   # 0.80 .. 1.10 V
F = 20e9


def ft_curve(corner, vce, nx=1):
    body = (f"Vb b 0 dc 0.8 ac 1\nVc c 0 dc {vce}\nXq c b 0 0 npn13G2 Nx={nx}\n")
    ctrl = []
    for i, v in enumerate(VBE):
        ctrl += [f"alter Vb dc = {v}", "ac lin 1 20G 20G",
                 f"let h{i} = abs(i(Vc)/i(Vb))", f"echo RESULT H $&h{i}",
                 "op", f"let dc{i} = -i(Vc)", f"echo RESULT I $&dc{i}"]
    d = lib.BUILD / f"ft_{corner}_{vce}_{nx}"
    deck = (f"* ft\n{lib.rs.header(corner, '')}\n{body}\n.control\n" + "\n".join(ctrl) +
            "\n.endc\n.end\n")
    p = kit.ngspice(d, deck, guard=600)
    hs = [float(l.split()[2]) for l in p.stdout.splitlines() if l.startswith("RESULT H")]
    ics = [float(l.split()[2]) for l in p.stdout.splitlines() if l.startswith("RESULT I")]
    if len(hs) != len(VBE) or len(ics) != len(VBE):
        raise RuntimeError(f"fT run failed, see {d}/ngspice.log")
    return [(ic, h * F) for ic, h in zip(ics, hs)]  # (Ic, fT)


if __name__ == "__main__":
    for corner in lib.CORNERS:
        for vce in (0.5, 1.0):
            print(corner, vce)
            for ic, ft in ft_curve(corner, vce):
                print(f"  {ic*1e3:7.3f} mA  {ft/1e9:6.1f} GHz")


def summary(curve):
    """(peak fT, Ic at peak, Ic range where fT >= 90 % of peak)."""
    pk = max(curve, key=lambda x: x[1])
    band = [ic for ic, f in curve if f >= 0.9 * pk[1]]
    return pk[1], pk[0], (min(band), max(band))
