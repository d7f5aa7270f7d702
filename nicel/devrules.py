"""Device parameter limits for IHP SG13G2, read from the kit's own PCell code and tech file.

The synthesiser passes a netlist device's parameters to a kit PCell (library SG13_dev).
Every parameter it accepts is listed in ACCEPTED below, with *where* its limits live in
the kit; the numbers themselves are only ever read from there (``rules/devices.yaml`` is
generated, ``make rules/devices.yaml``):

* ``sg13g2_tech.json`` (``techParams``): the file the PCells read (``sg13_tech.py`` loads
  ``<techName>_tech.json``), e.g. ``rppd_minW`` (read by ``rppd_code.py``), ``nmos_minL``,
  ``grid`` (the PCells snap w and l to it with ``GridFix``).
* The PCell class itself (``ihp/<cell>_code.py``), e.g. ``specs('Nx', 1, ...,
  RangeConstraint(1, 10))`` in ``npn13G2_code.py``.

Parameters Nicel does not pass to the PCell are *fixed*: the PCell draws its default
whatever the netlist says, so a netlist value must equal that default:

* npn13G2 ``le``/``we``: Nicel passes only ``Nx``; the PCell draws ``specs('le', ...)`` and
  ``specs('we', ...)``. The tech file says the same: the device is fixed-size
  (``npn13G2_minWE == npn13G2_maxWE`` etc.; the PCell swaps le and we internally, so the
  tech file's WE is the netlist's le). If the two sources disagree extraction fails.
* ptap1 / ntap1: Nicel passes nothing; the PCell draws ``<cell>_defW x <cell>_defL``, with
  ``A = defL*defW`` and ``P = 2*defL + 2*defW`` as in ``ptap1_code.py``.

A kit file that lacks a key, or a PCell line that is not found, is a DeviceRuleError naming
the file and the key.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

import yaml

from . import kit
from .rules import write_atomic

PCELL_LIB = kit.rel("libs.tech", "klayout", "python", "sg13g2_pycell_lib")   # below PDK_ROOT
TECH = f"{PCELL_LIB}/sg13g2_tech.json"


def pcell_code(cell: str) -> str:
    return f"{PCELL_LIB}/ihp/{cell}_code.py"


class DeviceRuleError(Exception):
    """A kit source lacks what a limit is read from, or a netlist value breaks a limit."""


# Netlist device -> kit PCell name and {parameter: how its limits are read}.
#   ("length"|"width", {"min": key, "max": key}) range in um from techParams, on the kit grid
#   ("whole", {...}): whole number; limits from techParams keys or ("range", spec name)
#   ("fixed", how): the value the PCell draws: ("spec", name, crosscheck keys) or
#                   ("tech", key) / ("area", keyW, keyL) / ("perimeter", keyW, keyL)
ACCEPTED = {
    "npn13G2": ("npn13G2", {
        "Nx": ("whole", ("range", "Nx")),
        # the PCell swaps le and we (npn13G2_code.py 'tmp = le'): WE in the tech file is le here
        "le": ("fixed", ("spec", "le", ("npn13G2_minWE", "npn13G2_maxWE"))),
        "we": ("fixed", ("spec", "we", ("npn13G2_minLE", "npn13G2_maxLE"))),
    }),
    "rppd": ("rppd", {
        "w": ("length", {"min": "rppd_minW", "max": "rppd_maxW"}),
        "l": ("length", {"min": "rppd_minL", "max": "rppd_maxL"}),
    }),
    "rsil": ("rsil", {
        "w": ("length", {"min": "rsil_minW", "max": "rsil_maxW"}),
        "l": ("length", {"min": "rsil_minL", "max": "rsil_maxL"}),
    }),
    "sg13_lv_nmos": ("nmos", {
        "w": ("length", {"min": "nmos_minW", "max": "nmos_maxW"}),
        "l": ("length", {"min": "nmos_minL", "max": "nmos_maxL"}),
        "ng": ("whole", {"max": "nmos_maxNG"}),
    }),
    "ptap1": ("ptap1", {
        "w": ("fixed", ("tech", "ptap1_defW")),
        "l": ("fixed", ("tech", "ptap1_defL")),
        "A": ("fixed", ("area", "ptap1_defW", "ptap1_defL")),
        "P": ("fixed", ("perimeter", "ptap1_defW", "ptap1_defL")),
    }),
    "ntap1": ("ntap1", {
        "w": ("fixed", ("tech", "ntap1_defW")),
        "l": ("fixed", ("tech", "ntap1_defL")),
        "A": ("fixed", ("area", "ntap1_defW", "ntap1_defL")),
        "P": ("fixed", ("perimeter", "ntap1_defW", "ntap1_defL")),
    }),
}
# Handled by the synthesiser itself (m=k: k parallel units), not passed to a PCell.
SYNTH_PARAMS = ("m",)

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?", re.I)


def spice_number(text: str) -> float | None:
    """'0.5u' -> 5e-07; '1meg' -> 1e6; None if the text is not a SPICE number."""
    m = _NUMBER.fullmatch(str(text).strip())
    if not m:
        return None
    return float(m.group(1)) * _SCALE[m.group(2).lower()] if m.group(2) else float(m.group(1))


def _clean(x: float) -> float:
    return float(f"{x:.12g}")


class _Kit:
    def __init__(self, root: Path):
        self.root = root
        self.tech_path = root / TECH
        try:
            self.tech = json.loads(self.tech_path.read_text(encoding="utf-8"))["techParams"]
        except (OSError, ValueError, KeyError) as e:
            raise DeviceRuleError(f"cannot read techParams from {self.tech_path}: {e!r}") from None
        self.code: dict[str, list[str]] = {}

    def key(self, key: str) -> str:
        if key not in self.tech:
            raise DeviceRuleError(f"{TECH}: techParams has no key {key} (is PDK_ROOT={self.root} right?)")
        return str(self.tech[key])

    def number(self, key: str, scale: float) -> float:
        v = spice_number(self.key(key))
        if v is None:
            raise DeviceRuleError(f"{TECH}: techParams {key} = {self.tech[key]!r} is not a number")
        return _clean(v / scale)

    def lines(self, cell: str) -> list[str]:
        if cell not in self.code:
            p = self.root / pcell_code(cell)
            try:
                self.code[cell] = p.read_text(encoding="utf-8").splitlines()
            except OSError as e:
                raise DeviceRuleError(f"cannot read PCell code {p}: {e.strerror}") from None
        return self.code[cell]

    def spec(self, cell: str, name: str) -> tuple[int, re.Match]:
        """The `specs('<name>', default, 'label'[, constraint])` line of a PCell."""
        pat = re.compile(r"\s*specs\(\s*'" + re.escape(name) + r"'\s*,\s*([^,]+?)\s*,\s*(['\"])[^'\"]*\2\s*"
                         r"(?:,\s*(\w+)\(([^)]*)\))?\s*\)\s*(#.*)?")
        for i, line in enumerate(self.lines(cell), 1):
            m = pat.fullmatch(line)
            if m:
                return i, m
        raise DeviceRuleError(f"{pcell_code(cell)}: no specs('{name}', ...) line in PCell {cell}")


def _limit(value, source: str, key: str) -> dict:
    return {"value": value, "source": source, "key": key}


def _entry(kit: _Kit, dtype: str, cell: str, param: str, kind: str, how) -> dict:
    if kind in ("length", "width"):
        out = {"kind": "range", "unit": "um"}
        for bound in ("min", "max"):
            out[bound] = _limit(kit.number(how[bound], 1e-6), TECH, how[bound])
        out["grid"] = _limit(_clean(float(kit.key("grid"))), TECH, "grid")
        if out["min"]["value"] > out["max"]["value"]:
            raise DeviceRuleError(f"{TECH}: {how['min']} > {how['max']}")
        return out
    if kind == "whole":
        out = {"kind": "whole", "unit": ""}
        if isinstance(how, tuple) and how[0] == "range":
            line, m = kit.spec(cell, how[1])
            if m.group(3) != "RangeConstraint":
                raise DeviceRuleError(f"{pcell_code(cell)}:{line}: specs('{how[1]}') has no RangeConstraint")
            lo, _, hi = m.group(4).partition(",")
            try:
                lo, hi = int(lo), int(hi)
            except ValueError:
                raise DeviceRuleError(f"{pcell_code(cell)}:{line}: RangeConstraint({m.group(4)}) "
                                      f"is not a range of whole numbers") from None
            key = f"line {line}: {line_text(kit, cell, line)}"
            out["min"] = _limit(lo, pcell_code(cell), key)
            out["max"] = _limit(hi, pcell_code(cell), key)
        else:
            for bound, k in how.items():
                v = kit.key(k)
                if not v.isdigit():
                    raise DeviceRuleError(f"{TECH}: techParams {k} = {v!r} is not a whole number")
                out[bound] = _limit(int(v), TECH, k)
        return out
    # fixed: the value the PCell draws
    src = how[0]
    if src == "spec":
        _, name, cross = how
        line, m = kit.spec(cell, name)
        v = spice_number(m.group(1).strip("'\""))
        if v is None:
            raise DeviceRuleError(f"{pcell_code(cell)}:{line}: default of {name} is not a number: {m.group(1)}")
        value = _clean(v / 1e-6)
        for k in cross:  # the tech file must agree that the device is fixed at this size
            if kit.number(k, 1e-6) != value:
                raise DeviceRuleError(f"{TECH}: {k} = {kit.key(k)} disagrees with the {name} the PCell draws "
                                      f"({pcell_code(cell)}:{line}: {value} um)")
        return {"kind": "fixed", "unit": "um",
                "equal": _limit(value, pcell_code(cell), f"line {line}: {line_text(kit, cell, line)}"),
                "note": f"Nicel does not pass {name}; the tech file fixes it too: {' = '.join(cross)}"}
    if src == "tech":
        return {"kind": "fixed", "unit": "um", "equal": _limit(kit.number(how[1], 1e-6), TECH, how[1]),
                "note": f"Nicel does not pass {param}; the PCell draws its default"}
    w, l = kit.number(how[1], 1e-6), kit.number(how[2], 1e-6)
    if src == "area":
        return {"kind": "fixed", "unit": "um2", "equal": _limit(_clean(w * l), TECH, f"{how[1]} * {how[2]}"),
                "note": f"Nicel passes no size; the default tap's area, defA in {pcell_code(cell).rsplit('/', 1)[1]}"}
    return {"kind": "fixed", "unit": "um", "equal": _limit(_clean(2 * w + 2 * l), TECH, f"2*{how[1]} + 2*{how[2]}"),
            "note": f"Nicel passes no size; the default tap's perimeter, defP in {pcell_code(cell).rsplit('/', 1)[1]}"}


def line_text(kit: _Kit, cell: str, line: int) -> str:
    return kit.lines(cell)[line - 1].strip()


def extract(pdk_root=None) -> dict:
    """{device: {pcell, params: {param: entry}}} read from the kit under pdk_root."""
    kit = _Kit(Path(pdk_root) if pdk_root is not None else kit.pdk_root())
    table = {}
    for dtype, (cell, params) in ACCEPTED.items():
        table[dtype] = {"pcell": cell, "params": {p: _entry(kit, dtype, cell, p, kind, how)
                                                  for p, (kind, how) in params.items()}}
    return table


HEADER = ("# Generated by `python3 -m nicel.devrules` from the IHP SG13G2 PCell code and tech file.\n"
          "# Do not edit: regenerate with make rules/devices.yaml.\n"
          "# Every netlist parameter the synthesiser accepts, with the kit's limits; each limit names\n"
          "# its source (file under $PDK_ROOT) and key (techParams key, or the PCell line).\n")


def render(table: dict) -> str:
    return HEADER + yaml.safe_dump(table, sort_keys=False, allow_unicode=True, width=1000)


def load(path) -> dict:
    try:
        data = yaml.safe_load(Path(path).read_text(encoding="utf-8"))
    except (OSError, yaml.YAMLError) as e:
        raise DeviceRuleError(f"cannot read device table {path}: {e}") from None
    if not isinstance(data, dict) or not all(isinstance(v, dict) and "params" in v for v in data.values()):
        raise DeviceRuleError(f"device table {path} is not a mapping of devices with params")
    return data


# ---- checking a netlist device --------------------------------------------------------

def _fmt(x) -> str:
    return f"{x:g}" if isinstance(x, float) else str(x)


def _src(lim: dict) -> str:
    return f"{lim['source']}: {lim['key']}"


def check_device(dtype: str, name: str, params: dict[str, str], table: dict, where: str) -> None:
    """Raise DeviceRuleError `where: NAME (type): p=v: why, kit limit L (source)` for the first
    parameter of a device that the kit PCell would not draw as written."""
    dev = table.get(dtype)
    if dev is None:
        raise DeviceRuleError(f"{where}: {name} ({dtype}): no limits for this device in the device table")
    accepted = dev["params"]
    for p, v in params.items():
        head = f"{where}: {name} ({dtype}): {p}={v}"
        if p in SYNTH_PARAMS:
            continue
        e = accepted.get(p)
        if e is None:
            raise DeviceRuleError(f"{head}: not a parameter Nicel passes to the {dev['pcell']} PCell, "
                                  f"so it would be ignored (accepted: {', '.join(list(accepted) + list(SYNTH_PARAMS))})")
        unit = e["unit"]
        if e["kind"] == "whole":
            if not v.isdigit():
                raise DeviceRuleError(f"{head}: not a whole number, kit limit "
                                      + ", ".join(f"{b} {e[b]['value']} ({_src(e[b])})" for b in ("min", "max") if b in e))
            x = int(v)
            if x < e.get("min", {"value": 1})["value"]:
                lim = e.get("min")
                raise DeviceRuleError(f"{head}: below the kit minimum, kit limit min "
                                      + (f"{lim['value']} ({_src(lim)})" if lim else "1"))
            if "max" in e and x > e["max"]["value"]:
                raise DeviceRuleError(f"{head}: above the kit maximum, kit limit max {e['max']['value']} ({_src(e['max'])})")
            continue
        x = spice_number(v)
        if x is None:
            raise DeviceRuleError(f"{head}: not a number (SPICE form like 0.5u), kit limit "
                                  + (f"= {_fmt(e['equal']['value'])} {unit} ({_src(e['equal'])})" if e["kind"] == "fixed"
                                     else f"min {_fmt(e['min']['value'])} {unit} ({_src(e['min'])})"))
        x = x / (1e-12 if unit == "um2" else 1e-6)
        if e["kind"] == "fixed":
            want = e["equal"]["value"]
            if not math.isclose(x, want, rel_tol=1e-9, abs_tol=1e-12):
                raise DeviceRuleError(f"{head}: ignored, the PCell draws {p} = {_fmt(want)} {unit} "
                                      f"({e['note']}), kit limit = {_fmt(want)} {unit} ({_src(e['equal'])})")
            continue
        lo, hi, grid = e["min"], e["max"], e["grid"]
        tol = 1e-9 * max(1.0, abs(x))
        if x < lo["value"] - tol:
            raise DeviceRuleError(f"{head}: below the kit minimum (the PCell would draw a different size), "
                                  f"kit limit min {_fmt(lo['value'])} {unit} ({_src(lo)})")
        if x > hi["value"] + tol:
            raise DeviceRuleError(f"{head}: above the kit maximum, kit limit max {_fmt(hi['value'])} {unit} ({_src(hi)})")
        steps = x / grid["value"]
        if abs(steps - round(steps)) > 1e-6:
            raise DeviceRuleError(f"{head}: not on the kit grid (the PCell would snap it), "
                                  f"kit limit grid {_fmt(grid['value'])} {unit} ({_src(grid)})")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m nicel.devrules",
                                 description="Extract the SG13G2 device parameter limits from the kit's PCells.")
    ap.add_argument("--out", required=True, help="YAML table to write (atomically)")
    ap.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT or /opt/pdk")
    a = ap.parse_args(argv)
    try:
        write_atomic(a.out, render(extract(a.pdk_root)))
    except (DeviceRuleError, OSError) as e:
        print(f"nicel.devrules: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
