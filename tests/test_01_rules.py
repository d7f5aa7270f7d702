"""Rule table tests: the committed rules/sg13g2.yaml must match the kit's deck.

pytest style; also runs without pytest: python3 tests/test_01_rules.py
"""
import json
import re
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from nicel import kit  # noqa: E402
from nicel import rules as R  # noqa: E402

PDK_ROOT = kit.pdk_root()
TABLE = REPO / "rules" / "sg13g2.yaml"
WANTED = REPO / "rules" / "wanted.txt"
MISSING = REPO / "tests" / "cases" / "rules_missing.txt"
KLAYOUT = kit.klayout_path()


def _regenerate(out: Path) -> int:
    return R.main(["--wanted", str(WANTED), "--out", str(out), "--pdk-root", str(PDK_ROOT)])


def _same_as_regenerated(table: Path, tmp: Path) -> bool:
    fresh = tmp / "fresh.yaml"
    assert _regenerate(fresh) == 0
    return fresh.read_text(encoding="utf-8") == table.read_text(encoding="utf-8")


def _raises_rule_error(fn, *args):
    try:
        fn(*args)
    except R.RuleError as e:
        return str(e)
    raise AssertionError(f"{fn.__name__}{args} did not raise RuleError")


def test_regenerated_table_equals_committed(tmp_path):
    assert _same_as_regenerated(TABLE, tmp_path), (
        "rules/sg13g2.yaml differs from what the deck gives: run make rules/sg13g2.yaml")


def test_damaged_table_is_caught(tmp_path):
    text = TABLE.read_text(encoding="utf-8")
    damaged, n = re.subn(r"(M1\.b:\n  value: )([0-9.]+)", lambda m: m.group(1) + "0.17", text)
    assert n == 1 and damaged != text
    bad = tmp_path / "sg13g2.yaml"
    bad.write_text(damaged, encoding="utf-8")
    assert not _same_as_regenerated(bad, tmp_path)
    assert R.load(bad).get("M1.b") == 0.17  # the damage is really in the value


def test_missing_rule_names_rule_and_line(tmp_path):
    msg = _raises_rule_error(R.extract, R.read_wanted(MISSING), PDK_ROOT)
    assert "M1.zz" in msg
    assert f"{MISSING}:2" in msg
    # The CLI fails with one line on stderr and leaves no output file behind.
    out = tmp_path / "t.yaml"
    assert R.main(["--wanted", str(MISSING), "--out", str(out), "--pdk-root", str(PDK_ROOT)]) == 1
    assert not out.exists() and list(tmp_path.iterdir()) == []


def test_missing_rule_in_list_without_file():
    msg = _raises_rule_error(R.extract, ["M1.a", "Foo.q"], PDK_ROOT)
    assert "Foo.q" in msg


def test_failed_regeneration_keeps_old_table(tmp_path):
    out = tmp_path / "t.yaml"
    out.write_text("old\n", encoding="utf-8")
    assert R.main(["--wanted", str(MISSING), "--out", str(out), "--pdk-root", str(PDK_ROOT)]) == 1
    assert out.read_text(encoding="utf-8") == "old\n"
    assert [p.name for p in tmp_path.iterdir()] == ["t.yaml"]


def test_load_get_and_unknown_rule():
    table = R.load(TABLE)
    assert isinstance(table.get("M1.b"), float)
    msg = _raises_rule_error(table.get, "M9.q")
    assert "M9.q" in msg and str(TABLE) in msg


def test_values_match_json_parsed_independently():
    # The deck's precedence: tech_mod JSON over the default JSON, key by key.
    default = json.loads((KLAYOUT / "tech/drc/rule_decks/sg13g2_tech_default.json")
                         .read_text())["drc_rules"]
    tech = json.loads((KLAYOUT / "python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
                      .read_text())["drc_rules"]
    merged = {**default, **tech}
    table = R.load(TABLE)
    for name, key in [("M1.a", "M1_a"), ("M1.b", "M1_b"), ("M2.b", "Mn_b"), ("M3.b", "Mn_b"),
                      ("V1.c", "V1_c"), ("V2.a", "Vn_a"), ("Cnt.c", "Cnt_c"),
                      ("Gat.a", "Gat_a"), ("LU.b", "LU_b"), ("NW.b", "NW_b")]:
        assert table.get(name) == float(merged[key]), name
        assert table.entries[name]["key"] == key
    # Rules that only the maximal deck checks: value is the literal in its .output line.
    deck = (KLAYOUT / "tech/drc/rule_decks/sg13g2_maximal.drc").read_text()
    for name in ["M2.c1", "Gat.c", "Rppd.c", "M1.d"]:
        m = re.search(r'\.output\("' + re.escape(name) + r'", "[^"]*= ([0-9.]+)"\)', deck)
        assert m, name
        assert table.get(name) == float(m.group(1)), name


def test_every_wanted_rule_is_in_table():
    names = [str(n) for n in R.read_wanted(WANTED)]
    table = R.load(TABLE)
    assert table.names() == names
    for e in table.entries.values():
        assert set(e) == {"value", "unit", "source", "key", "description"}
        assert (PDK_ROOT / e["source"]).is_file()


def test_mn_vn_key_mapping():
    assert [R.json_key(n) for n in ["M1.b", "M2.b", "M5.a", "V1.c1", "V2.c1", "V4.a", "Cnt.a"]] \
        == ["M1_b", "Mn_b", "Mn_a", "V1_c1", "Vn_c1", "Vn_a", "Cnt_a"]



# ---- device parameter limits (rules/devices.yaml) from the kit's PCell code and tech file ----

from nicel import devrules as D  # noqa: E402

DEVICES = REPO / "rules" / "devices.yaml"


def _kit_copy(tmp: Path, edit_file: str, old: str, new: str) -> Path:
    """A PDK root holding copies of the kit files devrules reads, one of them damaged."""
    root = tmp / "pdk"
    files = [D.TECH] + [D.pcell_code(cell) for cell, _ in D.ACCEPTED.values()]
    for rel in files:
        dst = root / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        text = (PDK_ROOT / rel).read_text(encoding="utf-8")
        if rel == edit_file:
            assert text.count(old) == 1, (rel, old)
            text = text.replace(old, new)
        dst.write_text(text, encoding="utf-8")
    return root


def _raises_device_rule_error(fn, *args):
    try:
        fn(*args)
    except D.DeviceRuleError as e:
        return str(e)
    raise AssertionError(f"{fn.__name__}{args} did not raise DeviceRuleError")


def test_device_table_regenerated_equals_committed(tmp_path):
    fresh = tmp_path / "devices.yaml"
    assert D.main(["--out", str(fresh), "--pdk-root", str(PDK_ROOT)]) == 0
    assert fresh.read_text(encoding="utf-8") == DEVICES.read_text(encoding="utf-8"), (
        "rules/devices.yaml differs from what the kit gives: run make rules/devices.yaml")


def test_device_table_damaged_is_caught(tmp_path):
    text = DEVICES.read_text(encoding="utf-8")
    damaged = text.replace("value: 0.13\n", "value: 0.12\n", 1)
    assert damaged != text
    assert D.render(D.extract(PDK_ROOT)) == text and D.render(D.extract(PDK_ROOT)) != damaged


def test_device_limits_match_kit_parsed_independently():
    tech = json.loads((PDK_ROOT / D.TECH).read_text())["techParams"]
    t = D.load(DEVICES)
    um = lambda s: float(s.replace("u", "e-6").replace("m", "e-3")) * 1e6  # noqa: E731
    assert t["rppd"]["params"]["w"]["min"]["value"] == um(tech["rppd_minW"]) == 0.5
    assert t["rsil"]["params"]["l"]["max"]["value"] == round(um(tech["rsil_maxL"]), 6)
    assert t["sg13_lv_nmos"]["params"]["l"]["min"]["value"] == um(tech["nmos_minL"])
    assert t["sg13_lv_nmos"]["params"]["w"]["grid"]["value"] == tech["grid"]
    code = (PDK_ROOT / D.pcell_code("npn13G2")).read_text()
    lo, hi = re.search(r"specs\('Nx'.*RangeConstraint\((\d+), (\d+)\)", code).groups()
    nx = t["npn13G2"]["params"]["Nx"]
    assert (nx["min"]["value"], nx["max"]["value"]) == (int(lo), int(hi))
    le = re.search(r"specs\('le', '([0-9.]+)u'", code).group(1)
    assert t["npn13G2"]["params"]["le"]["equal"]["value"] == float(le)
    assert t["ptap1"]["params"]["A"]["equal"]["value"] == round(um(tech["ptap1_defW"]) * um(tech["ptap1_defL"]), 9)
    for dev in t.values():
        for e in dev["params"].values():
            for b in ("min", "max", "grid", "equal"):
                if b in e:
                    assert (PDK_ROOT / e[b]["source"]).is_file()


def test_kit_tech_file_without_a_key_is_a_clear_error(tmp_path):
    root = _kit_copy(tmp_path, D.TECH, '"rppd_minW"', '"rppd_minW_gone"')
    msg = _raises_device_rule_error(D.extract, root)
    assert "rppd_minW" in msg and "sg13g2_tech.json" in msg, msg
    out = tmp_path / "devices.yaml"
    assert D.main(["--out", str(out), "--pdk-root", str(root)]) == 1
    assert not out.exists()


def test_kit_pcell_without_its_constraint_is_a_clear_error(tmp_path):
    root = _kit_copy(tmp_path, D.pcell_code("npn13G2"), ", RangeConstraint(1, 10))", ")")
    msg = _raises_device_rule_error(D.extract, root)
    assert "npn13G2_code.py" in msg and "RangeConstraint" in msg, msg


def test_kit_sources_that_disagree_are_a_clear_error(tmp_path):
    # the PCell draws le=0.9u; a tech file saying the fixed emitter is another size must stop extraction
    tech = json.loads((PDK_ROOT / D.TECH).read_text())["techParams"]
    old = f'"npn13G2_maxWE": "{tech["npn13G2_maxWE"]}"'
    root = _kit_copy(tmp_path, D.TECH, old, '"npn13G2_maxWE": "1.2u"')
    msg = _raises_device_rule_error(D.extract, root)
    assert "npn13G2_maxWE" in msg and "disagrees" in msg, msg


if __name__ == "__main__":  # fallback runner when pytest is not installed
    import inspect
    failed = 0
    for name, fn in list(globals().items()):
        if name.startswith("test_") and callable(fn):
            with tempfile.TemporaryDirectory() as d:
                args = [Path(d)] if inspect.signature(fn).parameters else []
                try:
                    fn(*args)
                    print(f"PASS {name}")
                except Exception as e:  # noqa: BLE001
                    failed += 1
                    print(f"FAIL {name}: {e!r}")
    sys.exit(1 if failed else 0)
