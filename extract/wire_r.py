#!/usr/bin/env python3
"""Upper bound of each net's wire resistance from kpex's LVS database (runs in the kpex
venv: needs the `klayout` Python module that klayout-pex installs).

  build/kpex-venv/bin/python extract/wire_r.py CELL [CELL ...]

For every net: the net's Metal1/Metal2/Metal3 shapes are merged per layer, each polygon
is cut into horizontal trapezoids (rectangles here) and each piece counts
max(w,h)/min(w,h) squares; squares x sheet resistance, summed over the pieces (all in
series), plus one via resistance per via cluster (vias within 0.3 um of each other are one
cluster of n parallel vias: R_via/n). Sheet and via values are the kit's
libs.tech/parasitics/itf/sg13g2_typ.itf (RPSQ, RPV). Summing every piece in series over-
estimates any terminal-to-terminal path of a tree-shaped net. Device-internal metal
(e.g. the npn13G2 Metal1 strips and its emitter Metal2) is counted too: pessimistic.
Writes build/extract/<cell>/wire_r.json.
"""
import json
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nicel import kit  # noqa: E402  (stdlib only: runs in the kpex venv too)

ITF = kit.itf("typ")

METALS = {"Metal1": "metal1_con", "Metal2": "metal2_con", "Metal3": "metal3_con"}
VIAS = {"Via1": "via1_drw", "Via2": "via2_drw"}


def itf():
    rs, rv = {}, {}
    for line in ITF.read_text().splitlines():
        m = re.match(r"\s*CONDUCTOR\s+(\w+).*RPSQ=([0-9.]+)", line)
        if m:
            rs[m.group(1)] = float(m.group(2))
        m = re.match(r"\s*VIA\s+(\w+).*RPV=([0-9.]+)", line)
        if m:
            rv[m.group(1)] = float(m.group(2))
    return rs, rv


def squares(region: db.Region, dbu: float):
    sq, length = 0.0, 0.0
    for poly in region.merged().each():
        for tr in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = tr.bbox()
            w, h = b.width() * dbu, b.height() * dbu
            if min(w, h) > 0:
                sq += max(w, h) / min(w, h)
                length += max(w, h)
    return sq, length


def main(cells):
    rs, rv = itf()
    for cell in cells:
        d = ROOT / "build/extract" / cell
        lvsdb = next((d / "kpex").glob(f"*/{cell}.lvsdb.gz"))
        l2n = db.LayoutVsSchematic()
        l2n.read(str(lvsdb))
        dbu = l2n.internal_layout().dbu
        top = next(c for c in l2n.netlist().each_circuit() if c.name == cell)
        nets = {}
        for net in top.each_net():
            name = net.expanded_name()
            rec = {}
            total = 0.0
            for ml, ln in METALS.items():
                li = l2n.layer_by_name(ln)
                if li is None:
                    continue
                reg = l2n.shapes_of_net(net, li, True)
                sq, length = squares(reg, dbu)
                r = sq * rs[ml]
                rec[ml] = {"squares": round(sq, 2), "length_um": round(length, 2), "r": round(r, 3)}
                total += r
            for vl, ln in VIAS.items():
                reg = l2n.shapes_of_net(net, l2n.layer_by_name(ln), True)
                n = reg.count()
                if not n:
                    continue
                clusters = reg.sized(int(0.15 / dbu)).merged()
                r = 0.0
                for cl in clusters.each():
                    k = reg.interacting(db.Region(cl)).count()
                    r += rv[vl] / max(k, 1)
                rec[vl] = {"vias": n, "clusters": clusters.count(), "r": round(r, 3)}
                total += r
            rec["r_total"] = round(total, 3)
            nets[name] = rec
        out = d / "wire_r.json"
        out.write_text(json.dumps({"cell": cell, "itf": str(ITF), "sheet": rs, "via": rv,
                                   "nets": nets}, indent=1))
        print(f"{cell}:")
        for name, rec in sorted(nets.items(), key=lambda kv: -kv[1]["r_total"]):
            parts = ", ".join(f"{k} {v.get('length_um', v.get('vias'))}{'um' if 'length_um' in v else ' vias'} {v['r']:.2f}"
                              for k, v in rec.items() if k != "r_total" and v["r"] > 0)
            print(f"  {name:8s} {rec['r_total']:8.2f} ohm  ({parts})")


if __name__ == "__main__":
    main(sys.argv[1:])
