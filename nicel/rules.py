"""Design-rule table for IHP SG13G2, extracted from the kit's KLayout DRC deck.

Where a value comes from (verified against the kit, see below):

* The split rule decks (``rule_decks/{feol,beol,...}/*.drc``, included by
  ``ihp-sg13g2.drc``) read values as ``drc_rules['M1_b']``.  ``drc_rules`` is
  built by ``get_drc_values`` in the deck: the defaults from
  ``rule_decks/sg13g2_tech_default.json`` merged with (overridden per key by)
  the ``drc_rules`` of ``$drc_json``.  ``run_drc.py`` sets ``$drc_json`` to
  ``--drc_json`` if given and existing, else
  ``libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json``, else
  the default JSON.  So per key: user JSON > tech_mod JSON > default JSON.
* Rules no split deck reads from JSON are checked only in
  ``rule_decks/sg13g2_maximal.drc`` with a literal number, written as::

      -> do
          Via1.ext_outside(EdgeSeal).ext_enclosed(Metal2_outside_EdgeSeal, 0.005.um, ...)
      end.().output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")

  The value is the number after the final ``=`` of the description; when the
  check block holds ``<n>.um``/``<n>.um2`` literals, one of them must equal it.

A rule counts as JSON-backed only if its key (``M2.b`` -> ``Mn_b``,
``V2.c`` -> ``Vn_c``) is actually read by a split deck; some keys exist in the
JSON but are never read (e.g. ``M1_d``), the deck then checks the literal in
``sg13g2_maximal.drc``, which is what we report.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import kit

DRC_DIR = kit.rel("libs.tech", "klayout", "tech", "drc")      # paths below PDK_ROOT
DECKS_DIR = f"{DRC_DIR}/rule_decks"
DEFAULT_JSON = f"{DECKS_DIR}/sg13g2_tech_default.json"
TECH_JSON = kit.rel("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")
MAXIMAL_DECK = f"{DECKS_DIR}/sg13g2_maximal.drc"


class RuleError(Exception):
    """A rule is unknown to the deck / the table, or a source is inconsistent."""


class WantedName(str):
    """A rule name remembering where it was read (``file:line``)."""

    origin: str | None = None

    def __new__(cls, value: str, origin: str | None = None):
        obj = super().__new__(cls, value)
        obj.origin = origin
        return obj


def read_wanted(path) -> list[WantedName]:
    """One rule name per line; ``#`` starts a comment; blank lines ignored."""
    out: list[WantedName] = []
    with open(path, encoding="utf-8") as f:
        for n, line in enumerate(f, 1):
            name = line.split("#", 1)[0].strip()
            if not name:
                continue
            if len(name.split()) != 1:
                raise RuleError(f"{path}:{n}: expected one rule name per line, got {name!r}")
            out.append(WantedName(name, f"{path}:{n}"))
    return out


def json_key(rule: str) -> str:
    """Kit rule name -> drc_rules key: M1.b -> M1_b, M3.b -> Mn_b, V2.c1 -> Vn_c1."""
    return _generic_name(rule).replace(".", "_")


# Metal2..Metal5 share Mn_* keys, Via2..Via4 share Vn_* keys.
_NUMBERED = re.compile(r"(M|V)((?<=M)[2-5]|(?<=V)[2-4])(\..+)")


def _generic_name(rule: str) -> str:
    m = _NUMBERED.fullmatch(rule)
    return m.group(1) + "n" + m.group(3) if m else rule


def _rel(path: Path, root: Path) -> str:
    try:
        return path.resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        return path.resolve().as_posix()


class _Deck:
    """Everything read from the kit once per extract() call."""

    def __init__(self, root: Path, drc_json=None):
        self.root = root
        default = root / DEFAULT_JSON
        if not default.is_file():
            raise RuleError(f"default rule JSON not found: {default} (is PDK_ROOT={root} right?)")
        # run_drc.py: [--drc_json, tech_mod, default], first existing file wins.
        cands = ([Path(drc_json)] if drc_json else []) + [root / TECH_JSON, default]
        chosen = next(p for p in cands if p.is_file())
        self.values: dict[str, tuple[float, str]] = {}
        layers = [default] + ([chosen] if chosen.resolve() != default.resolve() else [])
        for p in layers:  # later layers override (deck: default_rules.merge(tech_rules))
            try:
                data = json.loads(p.read_text(encoding="utf-8"))
            except (OSError, ValueError) as e:
                raise RuleError(f"cannot read rule JSON {p}: {e}") from e
            for k, v in (data.get("drc_rules") or {}).items():
                self.values[k] = (v, _rel(p, root))

        # Keys read by the split decks, with the file reading them.
        self.reads: dict[str, Path] = {}
        self.texts: dict[Path, list[str]] = {}
        decks = root / DECKS_DIR
        for p in sorted(decks.rglob("*.drc")):
            lines = p.read_text(encoding="utf-8").splitlines()
            self.texts[p] = lines
            for line in lines:
                for k in re.findall(r"drc_rules\[['\"]([^'\"]+)['\"]\]", line):
                    self.reads.setdefault(k, p)

        # sg13g2_maximal.drc: .output("NAME", "description = 0.05")
        self.maximal: dict[str, tuple[int, str, list[str]]] = {}
        mpath = root / MAXIMAL_DECK
        lines = self.texts.get(mpath)
        if lines is None:
            raise RuleError(f"deck file not found: {mpath}")
        block_start = 0
        for i, line in enumerate(lines):
            if line.startswith("->"):
                block_start = i
            for m in re.finditer(r'\.output\("([^"]+)",\s*"([^"]*)"\)', line):
                self.maximal.setdefault(m.group(1), (i + 1, m.group(2), lines[block_start:i + 1]))

    def comment_description(self, path: Path, rule: str) -> str | None:
        """'# Rule M1.b: Min. Metal1 space or notch is 0.18µm' -> 'Min. Metal1 space or notch'."""
        lines = self.texts[path]
        pat = re.compile(r"\s*# Rule " + re.escape(_generic_name(rule)) + r"\s*:\s*(.*)")
        for i, line in enumerate(lines):
            m = pat.fullmatch(line)
            if not m:
                continue
            text = [m.group(1).strip()]
            for nxt in lines[i + 1:]:
                s = nxt.strip()
                if not s.startswith("#") or s.startswith("# Rule"):
                    break
                text.append(s.lstrip("#").strip())
            d = " ".join(t for t in text if t)
            d = re.sub(r"\s+is\s+[0-9.]+\s*(µm|um)?\.?\s*$", "", d).strip()
            d = re.sub(r"\s+", " ", d)
            return _concrete(d, rule)
        return None


def _concrete(desc: str, rule: str) -> str:
    """Generic Mn/Vn text -> the concrete layer of this rule."""
    m = _NUMBERED.fullmatch(rule)
    if m:
        n = m.group(2)
        desc = re.sub(r"\bMetal\(?n\)?", f"Metal{n}", desc)
        desc = re.sub(r"\bVian?\b", f"Via{n}", desc)
    return desc


def _unit(desc: str, block: list[str] | None = None) -> str:
    if "number of" in desc.lower():       # chip-level counts (npn13G2.bR: emitters per chip)
        return "count"
    if "area" in desc.lower() or (block and any(".um2" in b for b in block)):
        return "um2"
    return "um"


def _lookup(deck: _Deck, rule: str) -> dict:
    key = json_key(rule)
    if key in deck.reads and key in deck.values:
        value, src = deck.values[key]
        reader = deck.reads[key]
        desc = deck.comment_description(reader, rule)
        if desc is None:
            m = deck.maximal.get(rule)
            desc = re.sub(r"\s*=\s*[0-9.]+\s*$", "", m[1]) if m else ""
        return {"value": float(value), "unit": _unit(desc), "source": src,
                "key": key, "description": desc}
    if rule in deck.maximal:
        lineno, text, block = deck.maximal[rule]
        where = f"{MAXIMAL_DECK}:{lineno}"
        m = re.fullmatch(r"(.*?)\s*=\s*([0-9]+(?:\.[0-9]+)?)\s*", text)
        if not m:
            raise RuleError(f"rule {rule}: no '= <number>' at the end of its description "
                            f"in {where}: {text!r}")
        value = float(m.group(2))
        literals = {float(x) for b in block
                    for x in re.findall(r"(?<![\w.])([0-9]+(?:\.[0-9]+)?)\.um2?\b", b)}
        if literals and value not in literals:
            raise RuleError(f"rule {rule}: description says {value} but the check in {where} "
                            f"uses {sorted(literals)}")
        desc = m.group(1)
        return {"value": value, "unit": _unit(desc, block), "source": MAXIMAL_DECK,
                "key": f'line {lineno}: .output("{rule}", ...)', "description": desc}
    hint = ""
    if key in deck.values:
        hint = f" (JSON key {key} exists but no deck rule reads it)"
    raise RuleError(f"rule {rule} is not in the SG13G2 DRC deck{hint}")


def extract(wanted: list[str], pdk_root=None, drc_json=None) -> dict:
    """Return {rule: {value, unit, source, key, description}} for each wanted rule.

    Raises RuleError naming the rule (and file:line if the name came from
    read_wanted) when the deck lacks it.
    """
    root = Path(pdk_root) if pdk_root is not None else kit.pdk_root()
    deck = _Deck(root, drc_json)
    out: dict[str, dict] = {}
    for name in wanted:
        try:
            out[str(name)] = _lookup(deck, str(name))
        except RuleError as e:
            origin = getattr(name, "origin", None)
            raise RuleError(f"{origin}: {e}" if origin else str(e)) from None
    return out


HEADER = ("# Generated by `python3 -m nicel.rules` from the IHP SG13G2 KLayout DRC deck.\n"
          "# Do not edit: change rules/wanted.txt and regenerate (make rules/sg13g2.yaml).\n"
          "# source: file under $PDK_ROOT; key: drc_rules JSON key, or the deck line.\n")


def render(table: dict) -> str:
    body = {name: {"value": e["value"], "unit": e["unit"], "source": e["source"],
                   "key": e["key"], "description": e["description"]}
            for name, e in table.items()}
    return HEADER + yaml.safe_dump(body, sort_keys=False, allow_unicode=True, width=1000)


def write_atomic(path, text: str) -> None:
    path = Path(path)
    fd, tmp = tempfile.mkstemp(dir=path.parent or ".", prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w", encoding="utf-8") as f:
            f.write(text)
            f.flush()
            os.fsync(f.fileno())
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    except BaseException:
        try:
            os.unlink(tmp)
        except FileNotFoundError:
            pass
        raise


@dataclass
class Rules:
    path: str
    entries: dict

    def get(self, name: str) -> float:
        e = self.entries.get(name)
        if e is None:
            raise RuleError(f"rule {name} is not in the rule table {self.path} "
                            f"(add it to rules/wanted.txt and regenerate)")
        return float(e["value"])

    def __contains__(self, name: str) -> bool:
        return name in self.entries

    def names(self) -> list[str]:
        return list(self.entries)


def load(path) -> Rules:
    try:
        with open(path, encoding="utf-8") as f:
            data = yaml.safe_load(f)
    except (OSError, yaml.YAMLError) as e:
        raise RuleError(f"cannot read rule table {path}: {e}") from e
    if not isinstance(data, dict):
        raise RuleError(f"rule table {path} is not a mapping of rule names")
    for name, e in data.items():
        if not isinstance(e, dict) or not isinstance(e.get("value"), (int, float)):
            raise RuleError(f"rule table {path}: entry {name} has no numeric value")
    return Rules(str(path), data)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m nicel.rules",
                                 description="Extract the SG13G2 rule table from the DRC deck.")
    ap.add_argument("--wanted", required=True, help="file with one rule name per line")
    ap.add_argument("--out", required=True, help="YAML table to write (atomically)")
    ap.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT or /opt/pdk")
    ap.add_argument("--drc-json", default=None, help="like run_drc.py --drc_json")
    a = ap.parse_args(argv)
    try:
        table = extract(read_wanted(a.wanted), a.pdk_root, a.drc_json)
        write_atomic(a.out, render(table))
    except (RuleError, OSError) as e:
        print(f"nicel.rules: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
