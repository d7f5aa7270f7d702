#!/usr/bin/env python3
"""Extraction stage: klayout-pex (2.5D, C only) on built cells, then post-processing into
netlists ngspice runs with the IHP SG13G2 models as installed.

Python 3.11 standard library only; kpex itself runs from its own venv (KPEX, see
extract/extract.mk).

  kpex.py extract [-j N] [CELL ...]   kpex + post + check for every cell (or CELLs), built first
  kpex.py post RAW.spice CDL OUT      post-process one kpex netlist
  kpex.py check PEX CDL               device count per model and port order vs the CDL
  kpex.py smoke [PEX_BUF] [PEX_BIAS]  DC op + differential step of the extracted reference buffer
  kpex.py rc                          wire-resistance bound (needs wire_r.py results)

Output per cell: build/extract/<cell>/<cell>.pex.sp (+ kpex/ run dir, kpex.log).
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nicel import cells as lib  # noqa: E402  (the cells, found by folder, and their facts)
from nicel import kit, runs  # noqa: E402  (the kit's paths and ngspice; pool sizes)

BUILD = ROOT / "build"
OUT = BUILD / "extract"
MODELS = kit.ngspice_dir() / "models"
KPEX = Path(os.environ.get("KPEX", ROOT / "build/kpex-venv/bin/kpex"))
SUB = "sub!"

# Devices the CDLs use -> number of nodes on the kit's ngspice subcircuit.
# ptap1/ntap1 are 2-node subckts (fixed R), rppd/rsil 3 (bn), npn13G2 4 (bn),
# LV/HV MOS 4 (d g s b).
DEVICE_NODES = {"npn13G2": 4, "rppd": 3, "rsil": 3, "rhigh": 3, "ptap1": 2, "ntap1": 2,
                "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4}


# ------------------------------------------------------------------ netlist reading
_VENV_LOCK = threading.Lock()


def ensure_venv() -> None:
    """The kpex venv, made through extract.mk's own target when missing (~30 s). Safe to call
    from several threads at once: one makes it, the others wait (two makes would clash)."""
    with _VENV_LOCK:
        if not KPEX.exists():
            mk = ROOT / "extract" / "extract.mk"
            ver = next(l.split(":=")[1].strip() for l in mk.read_text().splitlines()
                       if l.startswith("KPEX_VERSION"))
            subprocess.run(["make", "-f", str(mk), f"build/kpex-venv/.ok-{ver}"], cwd=ROOT, check=True)
        if not KPEX.exists():
            raise RuntimeError(f"kpex venv not made: {KPEX} missing")


def logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


class Sub:
    """One .subckt: ports, device lines (tokens), capacitors (tokens), other lines."""

    def __init__(self, name: str, ports: list[str]):
        self.name, self.ports = name, ports
        self.devices: list[list[str]] = []
        self.caps: list[list[str]] = []

    def model_of(self, tok: list[str]) -> str:
        return [t for t in tok if "=" not in t][-1]

    def nodes_of(self, tok: list[str]) -> list[str]:
        return [t for t in tok[1:] if "=" not in t][:-1]

    def count(self) -> dict[str, int]:
        res: dict[str, int] = {}
        for tok in self.devices:
            m = self.model_of(tok)
            mult = int(float(params(tok).get("m", "1")))
            res[m] = res.get(m, 0) + mult
        return res


def params(tok: list[str]) -> dict[str, str]:
    return dict(t.split("=", 1) for t in tok if "=" in t)


def read_subckts(path: Path) -> dict[str, Sub]:
    """Subcircuits of a CDL or kpex SPICE file (first level only)."""
    subs: dict[str, Sub] = {}
    cur: Sub | None = None
    for line in logical_lines(path.read_text()):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].upper()
        if key == ".SUBCKT":
            cur = Sub(tok[1], tok[2:])
        elif key == ".ENDS":
            if cur is not None:
                subs[cur.name] = cur
            cur = None
        elif cur is not None:
            if key[0] == "C":
                cur.caps.append(tok)
            elif key[0] in "XQRMD":
                cur.devices.append(tok)
            else:
                raise ValueError(f"{path}: unexpected line in {cur.name}: {line}")
    return subs


def read_cell(path: Path, cell: str) -> Sub:
    subs = read_subckts(path)
    if cell not in subs:
        raise ValueError(f"{path}: no .subckt {cell}")
    return subs[cell]


_kit_params: dict[str, set[str]] = {}


def kit_params(model: str) -> set[str]:
    """Parameter names the kit's ngspice subckt for `model` declares (on .subckt or .param)."""
    if not _kit_params:
        for lib in MODELS.glob("*.lib"):
            name = None
            for line in logical_lines(lib.read_text(errors="replace")):
                tok = line.split()
                if not tok:
                    continue
                k = tok[0].lower()
                if k == ".subckt":
                    name = tok[1]
                    _kit_params.setdefault(name, set()).update(
                        t.split("=")[0].lower() for t in tok[2:] if "=" in t)
                elif k == ".ends":
                    name = None
                elif k == ".param" and name:
                    _kit_params[name].update(
                        m.group(1).lower() for m in re.finditer(r"(\w+)\s*=", line[6:]))
    return _kit_params.get(model, set())


# ------------------------------------------------------------------ post-processing
def post(raw: Path, cdl: Path, out: Path, cell: str | None = None, inner_ports: bool = False) -> list[str]:
    """Write `out` from kpex's netlist `raw`; returns notes on what was changed.

    - .subckt ports reordered to the hand CDL's order, then sub! last (as
      bench/run_schematic.py's to_ngspice() adds `subn`), so benches can swap netlists.
      A CDL port the layout does not have (no label/shape) becomes a floating port.
    - kpex's extra ports (none seen except sub!) are an error.
    - Device lines are checked (model known, node count, parameters the kit's subckt
      declares; `m` is ngspice's instance multiplier); nothing in them is rewritten.
    """
    cell = cell or cdl.parent.name
    hand = read_cell(cdl, cell)
    pex = read_cell(raw, cell)
    notes: list[str] = []
    extra = [p for p in pex.ports if p not in hand.ports and p != SUB]
    if extra and not inner_ports:
        raise ValueError(f"{cell}: kpex ports not in the CDL: {extra}")
    if extra:
        # an array: kpex makes a port of every labelled sub-cell pin the top leaves open (the
        # master latch's unused Q/QN); they stay internal nodes of the subckt
        notes.append(f"sub-cell pins left open in the array, kept as internal nodes: {extra}")
    missing = [p for p in hand.ports if p not in pex.ports]
    if missing:
        notes.append(f"ports absent from the layout, left floating: {missing}")
    new_ports = hand.ports + [SUB]
    if pex.ports != new_ports:
        notes.append(f"ports reordered: {' '.join(pex.ports)} -> {' '.join(new_ports)}")
    for tok in pex.devices:
        m = pex.model_of(tok)
        if m not in DEVICE_NODES:
            raise ValueError(f"{cell}: unknown device model in {' '.join(tok)}")
        if len(pex.nodes_of(tok)) != DEVICE_NODES[m]:
            raise ValueError(f"{cell}: {m} needs {DEVICE_NODES[m]} nodes: {' '.join(tok)}")
        if tok[0][0] not in "Xx":
            raise ValueError(f"{cell}: kit models are subcircuits, expected X line: {' '.join(tok)}")
        unknown = [k for k in params(tok) if k.lower() != "m" and k.lower() not in kit_params(m)]
        if unknown:
            raise ValueError(f"{cell}: {m} has no parameter(s) {unknown}: {' '.join(tok)}")
    src = raw.read_text().splitlines()
    head = [l for l in src[:12] if l.startswith("*")]
    lines = head + [f"* post-processed by extract/kpex.py from {raw.name}"]
    lines += [f"* {n}" for n in notes]
    lines.append(f".SUBCKT {cell} {' '.join(new_ports)}")
    lines += [" ".join(t) for t in pex.devices]
    lines += [" ".join(t) for t in pex.caps]
    lines.append(f".ENDS {cell}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return notes


def check(pex_path: Path, cdl: Path, cell: str | None = None) -> list[str]:
    """Differences between the extracted netlist and the hand CDL: [] when they agree."""
    cell = cell or cdl.parent.name
    hand = read_cell(cdl, cell)
    pex = read_cell(pex_path, cell)
    errs = []
    if pex.ports[:len(hand.ports)] != hand.ports:
        errs.append(f"ports {pex.ports} != CDL {hand.ports} (+ {SUB})")
    h, p = hand.count(), pex.count()
    for m in sorted(set(h) | set(p)):
        if h.get(m, 0) != p.get(m, 0):
            errs.append(f"{m}: CDL {h.get(m, 0)} devices, extracted {p.get(m, 0)}")
    return errs


# ------------------------------------------------------------------ running kpex
def built_cells() -> dict[str, Path]:
    return {g.stem: g for g in sorted((BUILD / "cells").glob("*/*.gds"))
            if g.parent.name == g.stem}


def cdl_of(cell: str) -> Path:
    return lib.cdl(cell)


def units_cdl(cdl: Path, out_dir: Path) -> Path:
    """The CDL kpex's LVS compares against: a device with m=k as k units. kpex's bundled copy
    of the LVS deck does not combine parallel devices (the kit's deck does, and matches m=k)."""
    text = cdl.read_text()
    if not re.search(r"(?im)^[QRM]\S*\s.*\sm=(\d+)", text):
        return cdl
    out = []
    for line in text.splitlines():
        m = re.match(r"([QRM]\S*)(\s.*?)\s+m=(\d+)(.*)$", line, re.I)
        if m and int(m.group(3)) > 1:
            out += [f"{m.group(1)}_u{i}{m.group(2)}{m.group(4)}" for i in range(1, int(m.group(3)) + 1)]
        else:
            out.append(line)
    dst = out_dir / f"{cdl.stem}.units.cdl"
    out_dir.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst


def run_kpex(gds: Path, cell: str, cdl: Path, out_dir: Path, mode: str = "CC",
             extra: list[str] | None = None) -> tuple[Path, float, str]:
    """One kpex 2.5D run: (raw netlist, seconds, log tail). Raises on failure."""
    run = out_dir / "kpex"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    cmd = [str(KPEX), "extract", "--pdk", kit.KPEX_PDK, "--gds", str(gds), "--cell", cell,
           "--2.5D", "--mode", mode, "--out-dir", str(run)]
    if cdl.exists():
        cmd += ["--schematic", str(units_cdl(cdl, out_dir))]   # kpex's LVS then compares, see "Netlists match"
    cmd += extra or []
    t0 = time.time()
    env = dict(os.environ, COLUMNS="200")
    p = subprocess.run(cmd, capture_output=True, text=True, env=env)
    dt = time.time() - t0
    log = p.stdout + p.stderr
    (out_dir / "kpex.log").write_text(" ".join(cmd) + "\n" + log)
    raws = list(run.glob("*/*_k25d_pex_netlist.spice"))
    if p.returncode != 0 or not raws:
        errs = [l for l in log.splitlines() if "ERROR" in l or "Error" in l]
        raise RuntimeError(f"{cell}: kpex failed (rc {p.returncode}), {out_dir}/kpex.log: "
                           + " | ".join(errs[-3:]))
    lvs = "LVS match" if "Netlists match" in log else "LVS: no match reported"
    return raws[0], dt, lvs


def extract_one(cell: str, gds: Path, cdl: Path | None = None, d: Path | None = None,
                inner_ports: bool = False) -> dict:
    """kpex + post + check of one built cell into d (default build/extract/<cell>); an array
    (inner_ports) may leave sub-cell pins open."""
    d = d or OUT / cell
    cdl = cdl or cdl_of(cell)
    raw, dt, lvs = run_kpex(gds, cell, cdl, d)
    res = {"cell": cell, "seconds": round(dt, 1), "lvs": lvs, "raw": str(raw)}
    if cdl.exists():
        out = d / f"{cell}.pex.sp"
        res["notes"] = post(raw, cdl, out, cell, inner_ports)
        res["errors"] = check(out, cdl, cell)
        res["pex"] = str(out)
        res["caps"] = len(read_cell(out, cell).caps)
    (d / "result.json").write_text(json.dumps(res, indent=1))
    return res


def cmd_extract(a) -> int:
    cells = built_cells()
    if not cells:
        print("no built cells under build/cells: run `make` first", file=sys.stderr)
        return 2
    names = a.cells or lib.all_cells()         # every cell (cells/*/ or $NICEL_CELLS)
    bad = 0
    for c in [n for n in names if n not in cells]:
        print(f"FAIL {c}: not built (no build/cells/{c}/{c}.gds): run `make cells`")
        bad += 1
    names = [n for n in names if n in cells]
    t0 = time.time()
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        futs = {ex.submit(extract_one, c, cells[c]): c for c in names}
        for f in cf.as_completed(futs):
            c = futs[f]
            try:
                r = f.result()
            except Exception as e:  # noqa: BLE001
                print(f"FAIL {c}: {e}")
                bad += 1
                continue
            ok = not r.get("errors")
            bad += not ok
            print(f"{'ok  ' if ok else 'FAIL'} {c}: {r['seconds']} s, {r['lvs']}, "
                  f"{r.get('caps', 0)} caps -> {r.get('pex', r['raw'])}")
            for n in r.get("notes", []):
                print(f"     {n}")
            for e in r.get("errors", []):
                print(f"     {e}")
    print(f"{len(names)} cells in {time.time() - t0:.1f} s")
    return 1 if bad else 0


# ------------------------------------------------------------------ ngspice
def ngspice(deck: str, d: Path, timeout: int = 120) -> str:
    """Run deck in d (kit set-up, one thread); its log. `timeout` (s) is a hang guard."""
    p = kit.ngspice(d, deck, guard=timeout)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed, {d}/ngspice.log")
    return p.stdout + p.stderr


def meas(log: str) -> dict[str, float]:
    res = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        res[m.group(1).lower()] = float(m.group(2))
    return res


SMOKE = """* extracted buffer smoke test: DC op + differential step
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerMOSlv.lib mos_tt
.temp 27
.include {buf}
.include {bias}
Vvee vee 0 -2.5
Vvcc vcc 0 0
Xbias vbias vcc vee vee {bias_cell}
Va a 0 pulse({hi} {lo} 0.2n 15p 15p 0.485n 1n)
Van an 0 pulse({lo} {hi} 0.2n 15p 15p 0.485n 1n)
Xdut a an y yn yc ycn vbias vcc vee vee {buf_cell}
Cy y 0 {cl}
Cyn yn 0 {cl}
.control
op
print v(vbias) v(y) v(yn) i(vvee)
tran 0.5p 1.2n
meas tran y0 find v(y) at=0.18n
meas tran yn0 find v(yn) at=0.18n
meas tran y1 find v(y) at=0.65n
meas tran yn1 find v(yn) at=0.65n
let din = v(a)-v(an)
let dout = v(y)-v(yn)
meas tran tdf trig din val=0 fall=1 targ dout val=0 fall=1
meas tran tdr trig din val=0 rise=1 targ dout val=0 rise=1
.endc
.end
"""


def smoke(buf: Path, bias: Path, d: Path, cl: str = "10f") -> dict[str, float]:
    """Op point (VCC 0, VEE -2.5 V, VBIAS from the bias cell) and a 300 mV differential step."""
    deck = SMOKE.format(buf=buf.resolve(), bias=bias.resolve(), hi=-0.85, lo=-1.15, cl=cl,
                        buf_cell=lib.reference(), bias_cell=lib.bias())
    log = ngspice(deck, d)
    r = meas(log)
    for k, pat in (("vbias", r"v\(vbias\)\s*=\s*([-+0-9.eE]+)"),
                   ("iee", r"i\(vvee\)\s*=\s*([-+0-9.eE]+)")):
        m = re.search(pat, log)
        if m:
            r[k] = float(m.group(1))
    return r


def cmd_smoke(a) -> int:
    ref, b = lib.reference(), lib.bias()
    buf = Path(a.buf or OUT / ref / f"{ref}.pex.sp")
    bias = Path(a.bias or OUT / b / f"{b}.pex.sp")
    r = smoke(buf, bias, OUT / "smoke")
    print(json.dumps(r, indent=1))
    ok = (r.get("y0", 0) - r.get("yn0", 0)) > 0.2 and (r.get("yn1", 0) - r.get("y1", 0)) > 0.2
    print("outputs switch" if ok else "FAIL: outputs do not switch")
    return 0 if ok else 1


# ------------------------------------------------------------------ RC bound
def add_wire_r(pex: Path, cell: str, rnet: dict[str, float], out: Path,
               rmin: float = 0.0) -> int:
    """Copy of `pex` with each net's wire resistance R as a star: R/2 from every device
    terminal and from the port to the net's node (which keeps the caps). Any
    terminal-to-terminal path sees R, the series sum of all the net's wire pieces, so
    this over-estimates a real tree. Returns the number of resistors added."""
    s = read_cell(pex, cell)
    added = []
    ports = list(s.ports)
    devs = []
    for i, tok in enumerate(s.devices):
        tok = list(tok)
        for j in range(1, len(tok)):
            n = tok[j]
            if "=" in n or j > len(s.nodes_of(s.devices[i])):
                break
            r = rnet.get(n, 0.0)
            if n != SUB and r > rmin:
                t = f"{n}__w{i}_{j}"
                added.append(f"Rw{len(added)} {t} {n} {r / 2:.4g}")
                tok[j] = t
        devs.append(tok)
    for k, n in enumerate(ports):
        r = rnet.get(n, 0.0)
        if n != SUB and r > rmin:
            t = f"{n}__wp"
            added.append(f"Rw{len(added)} {t} {n} {r / 2:.4g}")
            ports[k] = t
    lines = [f"* {pex.name} + wire resistance star per net (extract/kpex.py rc)",
             f".SUBCKT {cell} {' '.join(ports)}"]
    lines += [" ".join(t) for t in devs] + added + [" ".join(t) for t in s.caps]
    lines.append(f".ENDS {cell}")
    out.write_text("\n".join(lines) + "\n")
    return len(added)


def cmd_rc(a) -> int:
    cell, bcell = lib.reference(), lib.bias()
    d = OUT / "rc"
    rjson = OUT / cell / "wire_r.json"
    supplies = ("VCC", "VEE")   # rails: see README (IR estimate), not a series-sum star
    rnet = {k: v["r_total"] for k, v in json.loads(rjson.read_text())["nets"].items()
            if k not in supplies}
    pex = OUT / cell / f"{cell}.pex.sp"
    bias = OUT / bcell / f"{bcell}.pex.sp"
    rbias = {k: v["r_total"] for k, v in
             json.loads((OUT / bcell / "wire_r.json").read_text())["nets"].items()
             if k not in supplies}
    rc_buf = d / f"{cell}.rc.sp"
    rc_bias = d / f"{bcell}.rc.sp"
    d.mkdir(parents=True, exist_ok=True)
    add_wire_r(pex, cell, rnet, rc_buf)
    add_wire_r(bias, bcell, rbias, rc_bias)
    rc_in = d / f"{cell}.rc_internal.sp"     # outputs Y/YN without R: the internal nets only
    add_wire_r(pex, cell, {k: v for k, v in rnet.items() if k not in ("Y", "YN")}, rc_in)
    sch = d / "schematic.sp"      # the hand CDLs as bench/run_schematic.py converts them
    sys.path.insert(0, str(ROOT / "bench"))
    import run_schematic  # noqa: E402
    sch.write_text(run_schematic.load_cells()[1] + "\n")
    jobs = []
    for cl in ("10f", "0.3p"):
        jobs += [(cl, "schematic (hand CDL)", sch, sch), (cl, "C only (kpex 2.5D)", pex, bias), (cl, "C + wire R, all nets", rc_buf, rc_bias),
                 (cl, "C + wire R, all but Y/YN", rc_in, rc_bias)]
    with cf.ThreadPoolExecutor(len(jobs)) as ex:
        res = list(ex.map(lambda j: smoke(j[2], j[3], d / f"{j[0]}_{jobs.index(j)}", j[0]), jobs))
    print("| load | netlist | tpd fall (ps) | tpd rise (ps) | high - low (mV) | VBIAS (V) | I(VEE) (mA) |")
    print("|---|---|---|---|---|---|---|")
    for (cl, tag, _, _), r in zip(jobs, res):
        print(f"| {cl} | {tag} | {r['tdf'] * 1e12:.2f} | {r['tdr'] * 1e12:.2f} | "
              f"{(r['y0'] - r['y1']) * 1e3:.1f} | {r['vbias']:.4f} | {abs(r['iee']) * 1e3:.3f} |")
    return 0


def extract_array(name: str, root: Path = BUILD / "arrays") -> dict:
    """kpex on a built array (nicel.array): compared with its flattened netlist; the sub-cell
    pins it leaves open stay internal nodes."""
    d = root / name
    return extract_one(name, d / f"{name}.gds", d / f"{name}.flat.cdl", d / "extract", inner_ports=True)


def cmd_array(a) -> int:
    ensure_venv()
    rc = 0
    for n in a.names:
        r = extract_array(n)
        bad = r.get("errors") or r["lvs"] != "LVS match"
        print(f"{'FAIL' if bad else 'ok  '} {n}: {r['seconds']} s, {r['lvs']}, {r.get('caps')} caps -> {r.get('pex')}"
              + "".join(f"\n     {x}" for x in r.get("errors", []) + r.get("notes", [])))
        rc |= bool(bad)
    return rc


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sp = ap.add_subparsers(dest="cmd", required=True)
    e = sp.add_parser("extract")
    e.add_argument("-j", "--jobs", type=int, default=runs.jobs())
    e.add_argument("cells", nargs="*")
    p = sp.add_parser("post")
    p.add_argument("raw", type=Path)
    p.add_argument("cdl", type=Path)
    p.add_argument("out", type=Path)
    c = sp.add_parser("check")
    c.add_argument("pex", type=Path)
    c.add_argument("cdl", type=Path)
    s = sp.add_parser("smoke")
    s.add_argument("buf", nargs="?")
    s.add_argument("bias", nargs="?")
    sp.add_parser("rc")
    ar = sp.add_parser("array", help="extract built arrays (build/arrays/<name>, python3 -m nicel array)")
    ar.add_argument("names", nargs="+")
    a = ap.parse_args(argv)
    kit.require(MODELS)  # a missing kit stops here, before anything is written
    if a.cmd == "extract":
        return cmd_extract(a)
    if a.cmd == "array":
        return cmd_array(a)
    if a.cmd == "post":
        for n in post(a.raw, a.cdl, a.out):
            print(n)
        return 0
    if a.cmd == "check":
        errs = check(a.pex, a.cdl)
        for e_ in errs:
            print(e_)
        return 1 if errs else 0
    if a.cmd == "smoke":
        return cmd_smoke(a)
    if a.cmd == "rc":
        return cmd_rc(a)
    return 2


if __name__ == "__main__":
    sys.exit(main())
