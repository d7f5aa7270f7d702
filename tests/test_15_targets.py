"""The list of stated figures (targets.yaml, nicel/targets.py) and the release (nicel/release.py).

- the list parses; every row's extractor runs on the real reports;
- a damaged copy of each source (the row's value moved outside its target) puts the row in the
  not-met list; a hand-typed current value is rejected; a missing source is "not measured";
- no test of the suite skips or xfails (a skipping file in tests/cases is caught);
- `python3 -m nicel release` refuses while rows are not met, naming them, with no archive left;
  with an empty not-met list the writer produces an archive of the expected views.
"""
import glob
import re
import shutil
import subprocess
import sys
import tarfile
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nicel.kit import ROOT  # noqa: E402

from nicel import cells, release, runs, spec, targets  # noqa: E402

CASES = ROOT / "tests" / "cases" / "targets"
ROWS = targets.load(ROOT / "targets.yaml")


# ---------------------------------------------------------------- the list
def test_list_parses():
    assert len(ROWS) >= 30
    assert len({r.id for r in ROWS}) == len(ROWS)
    for r in ROWS:
        assert r.extract in targets.EXTRACTORS
        assert r.stated and r.figure
        targets.parse_target(r.target)


def test_list_names_the_stated_figures():
    ids = {r.id for r in ROWS}
    for need in ("swing_schematic_typ", "swing_schematic_slow", "swing_schematic_fast",
                 "vce_max_typ", "vce_max_slow", "vce_max_fast", "tail_fast_drive",
                 *(f"{k}_{c}" for k in ("divider_fmax_half_swing", "divider_fmax_full_swing",
                                         "latch_toggle", "swing_postlayout", "vce_max")
                   for c in spec.corners()),
                 "fccs_output_static_current",
                 "fccs_pulldown_burst", "fccs_slope_equal_power", "mc_long_yield",
                 "wire_c_collector", "wire_c_emitter_tail", "latch_area_per_device",
                 "resim_within_10pct", "ci_time_2cores", "drives_buf_latch", "logic_cells"):
        assert need in ids


def _exists(src):
    return bool(glob.glob(str(ROOT / src))) if any(c in src for c in "*?[") else (ROOT / src).exists()


@pytest.mark.parametrize("row", ROWS, ids=[r.id for r in ROWS])
def test_extractor_works_on_real_reports(row):
    res = targets.evaluate(row, ROOT)
    if _exists(row.source):
        # the file was read: either values, or a reason naming what it lacks (not "does not exist")
        assert res.status in ("met", "not met") or "does not exist" not in res.reason, res.reason
        if res.status in ("met", "not met"):
            assert res.values and all(isinstance(v, (float, int, str)) for v in res.values)
    elif row.extract in targets.ABSENT_OK:      # a thing not there yet: named, not built
        assert res.status == "not built" and res.reason, res
    else:
        assert res.status == "not measured" and "does not exist" in res.reason


def test_every_existing_report_gives_figures():
    """Each committed source file yields at least one measured row (its parser is not dead)."""
    by_source = {}
    for r in ROWS:
        if _exists(r.source) and r.source.startswith(("reports/", "cells/")):
            res = targets.evaluate(r, ROOT)
            by_source.setdefault(r.source, []).append(
                res.status != "not measured" or not res.reason.startswith(("no table", "no match", "no file")))
    assert by_source
    for src, read in by_source.items():
        assert any(read), src


def test_equal_power_slope_ratio_from_the_report(tmp_path):
    """The EF/FCCS slope ratio is only a figure at equal static power: the committed report
    has none (not measured); a copy with the EF's static power set equal to the FCCS's gives
    the ratio of the two slopes."""
    row = next(r for r in ROWS if r.id == "fccs_slope_equal_power")
    # the committed report measures the ratio at equal static power (its own column): read as is
    full = (ROOT / row.source).read_text()
    col = targets.table_column(ROOT, row.source, "slope ratio at equal static power")
    assert col and sorted(targets.evaluate(row, ROOT).values) == sorted(col)
    # without that table the delay table alone is not an equal-power comparison ...
    src = tmp_path / row.source
    src.parent.mkdir(parents=True)
    text = re.sub(r"## Equal static power.*?(?=\n## )", "", full, flags=re.S)
    assert "slope ratio at equal static power" not in text
    src.write_text(text)
    assert targets.evaluate(row, tmp_path).reason.startswith("no equal-power comparison")
    # ... unless the EF's static power is set equal to the FCCS's
    rows = {r["cell"]: r for t in targets.md_tables(text) if "slope ps/pF" in t["header"] for r in t["rows"]}
    fccs = {c: r for c, r in rows.items() if "_fccs_" in c}
    assert fccs
    src.write_text(_edit_tables(text, "P static mW", {"cell": r".*_ef_.*"},
                                lambda old, r: rows[r["cell"].replace("_ef_", "_fccs_")]["P static mW"]))
    res = targets.evaluate(row, tmp_path)
    want = sorted(float(r["slope ps/pF"]) / float(rows[c.replace("_fccs_", "_ef_")]["slope ps/pF"])
                  for c, r in fccs.items())
    assert res.status != "not measured" and sorted(res.values) == pytest.approx(want)


def test_known_values_read_from_the_reports():
    """Cross-check two extractors against an independent reading of the committed files."""
    text = (ROOT / "reports" / "schematic.md").read_text()
    hdr = next(l for l in text.splitlines() if l.startswith("| cell | corner | swing V"))
    i = [c.strip() for c in hdr.strip("|").split("|")].index("swing V")
    names = "|".join(map(re.escape, cells.all_cells()))
    typ = [float(l.strip("|").split("|")[i]) for l in text.splitlines()
           if re.match(r"\| (" + names + r") \| typ \| 0\.\d+ \|", l)]
    r = targets.evaluate(next(x for x in ROWS if x.id == "swing_schematic_typ"), ROOT)
    assert sorted(r.values) == pytest.approx(sorted(1000 * v for v in typ))   # V in the report, mV in the row
    latch = cells.where(cls="latch", output_stage="ef")[0]      # the first EF latch (facts)
    lef = cells.path(latch, "lef").read_text()
    w, h = map(float, re.search(r"SIZE (\S+) BY (\S+)", lef).groups())
    n = targets.cdl_devices(cells.cdl(latch))
    assert n == 14  # 9 npn13G2 + 5 rppd; the ptap1 is not counted
    r = targets.evaluate(next(x for x in ROWS if x.id == "latch_area_per_device"), ROOT)
    assert any(abs(v - w * h / n) < 1e-9 for v in r.values)


# ---------------------------------------------------------------- damaged copies
def _bad_value(target):
    op, t = targets.parse_target(target)
    if op == "within":
        return t[1] + (t[1] - t[0]) + 1
    if isinstance(t[0], str):
        return "damaged"
    if op in (">=", ">"):
        return t[0] - abs(t[0]) * 0.5 - 1
    if op in ("<=", "<"):
        return t[0] + abs(t[0]) * 0.5 + 1
    return t[0] + 1


def _edit_tables(text, column, where, new_cell):
    """Set column to new_cell(old) in every row of every table holding column (and the where
    columns) whose where cells match; columns found by header name."""
    lines, out, hdr, n = text.splitlines(), [], None, 0
    for k, l in enumerate(lines):
        if l.strip().startswith("|") and k + 1 < len(lines) and re.fullmatch(r"\s*\|(\s*:?-+:?\s*\|)+\s*", lines[k + 1]):
            hdr = [c.strip().lower() for c in l.strip().strip("|").split("|")]
            out.append(l)
            continue
        if hdr and l.strip().startswith("|") and not re.fullmatch(r"\s*\|(\s*:?-+:?\s*\|)+\s*", l):
            cells = [c.strip() for c in l.strip().strip("|").split("|")]
            cells += [""] * (len(hdr) - len(cells))
            if column.lower() in hdr and all(c.lower() in hdr for c in where) and all(
                    re.fullmatch(rx, cells[hdr.index(c.lower())]) for c, rx in where.items()):
                cells[hdr.index(column.lower())] = new_cell(cells[hdr.index(column.lower())], dict(zip(hdr, cells)))
                n += 1
            out.append("| " + " | ".join(cells) + " |")
            continue
        if not l.strip().startswith("|"):
            hdr = None
        out.append(l)
    assert n, f"damage found no row for {column} {where}"
    return "\n".join(out) + "\n"


def _damage(row, root):
    """Move the row's measured value outside its target in the copy under root."""
    a, src, bad = row.args, root / row.source, _bad_value(row.target)
    op = targets.parse_target(row.target)[0]
    ex = row.extract
    where = targets.where_regex(root, a.get("where"))      # facts queries -> the cells' names
    if ex == "table_column":
        scale = a.get("scale", 1.0)
        src.write_text(_edit_tables(src.read_text(), a["column"], where,
                                    lambda old, r: f"{bad / scale:.6g}"))
    elif ex == "table_count":
        if op in (">=", ">"):   # fewer rows: the selecting cells no longer match
            col = next(iter(where))
            src.write_text(_edit_tables(src.read_text(), col, where, lambda old, r: "damaged"))
        else:                   # a bad cell in every selected row
            src.write_text(_edit_tables(src.read_text(), a["column"], where,
                                        lambda old, r: "damaged"))
    elif ex == "outside_limits":
        col = a["columns"][0]
        src.write_text(_edit_tables(src.read_text(), col, where,
                                    lambda old, r: "99.999"))
    elif ex == "mc_yield":
        col = f"abs(offset) >= {a['overdrive_mv']:g} mV"
        src.write_text(_edit_tables(src.read_text(), col, {}, lambda old, r: r["samples"]))
    elif ex in ("regex", "regex_ratio"):
        text = src.read_text()
        flags = re.M | (re.S if ex == "regex_ratio" else 0)
        m = re.search(a["pattern"], text, flags)
        g = a.get("num", 1)
        if ex == "regex":
            v = bad / a.get("scale", 1.0)
        else:
            v = bad * float(m.group(a.get("den", 2))) / a.get("scale", 1.0)
        src.write_text(text[:m.start(g)] + f"{v:.6g}" + text[m.end(g):])
    elif ex in ("keyval", "ci_time"):
        key = a.get("key", "seconds")
        text = src.read_text()
        src.write_text(re.sub(rf"^{key}=.*$", f"{key}={bad}", text, flags=re.M))
    elif ex == "fccs_equal_power_slope_ratio":
        text = src.read_text()
        src.write_text(_edit_tables(text, "slope ps/pF", {"cell": r".*_fccs_.*"}, lambda old, r: "1e6"))
    elif ex == "lef_area_per_device":
        for lef in root.glob(row.source):
            lef.write_text(re.sub(r"SIZE\s+\S+\s+BY", "SIZE 99999.000 BY", lef.read_text()))
    elif ex == "cell_built":          # one view of the cell gone
        (src / f"{a['cell']}.lef").unlink()
    elif ex == "fault_caught":        # the test that plants the fault gone
        src.write_text(re.sub(rf"^def {re.escape(a['test'])}\(", "def renamed_away(", src.read_text(), flags=re.M))
    elif ex in ("drives_per_family", "family_count", "file_count"):
        import yaml
        for p in sorted(root.glob(row.source)):
            f = p / f"{p.name}.yaml"
            x = yaml.safe_load(f.read_text()) if p.is_dir() and f.is_file() else {}
            if ex == "file_count" or (x.get("class") in a.get("classes", [])
                                      and (ex == "family_count" or x.get("drive") != 1)):
                shutil.rmtree(p) if p.is_dir() else p.unlink()
    else:
        raise AssertionError(f"no damage for extractor {ex}")


def _copy_sources(dst):
    for r in ROWS:
        for p in (glob.glob(str(ROOT / r.source)) if any(c in r.source for c in "*?[") else [ROOT / r.source]):
            p = Path(p)
            if not p.exists():
                continue
            q = dst / p.relative_to(ROOT)
            q.parent.mkdir(parents=True, exist_ok=True)
            if p.is_dir():
                shutil.copytree(p, q, dirs_exist_ok=True)
            else:
                shutil.copy2(p, q)
            if p.suffix == ".lef":  # the CDL beside it gives the device count, the facts the class
                shutil.copy2(p.with_suffix(".cdl"), q.with_suffix(".cdl"))
                shutil.copy2(p.with_suffix(".yaml"), q.with_suffix(".yaml"))
    shutil.copy2(ROOT / "targets.yaml", dst / "targets.yaml")


@pytest.mark.parametrize("row", ROWS, ids=[r.id for r in ROWS])
def test_damaged_source_puts_row_in_not_met(row, tmp_path):
    _copy_sources(tmp_path)
    before = targets.evaluate(row, tmp_path)
    assert before.status == targets.evaluate(row, ROOT).status  # the copy reads like the original
    if before.met:
        _damage(row, tmp_path)
    after = targets.evaluate(row, tmp_path)       # (the other rows: test_damage_touches_only_its_row)
    assert not after.met
    assert row.id in targets.format_not_met([after])


def test_damage_touches_only_its_row(tmp_path):
    """Damaging one met row leaves the other met rows met (damage is not a broken file)."""
    _copy_sources(tmp_path)
    met = [r for r in ROWS if targets.evaluate(r, ROOT).met]
    assert met, "no row met: nothing to damage"
    row = next(r for r in met if r.id == "vce_max_slow")
    _damage(row, tmp_path)
    still = {r.row.id for r in targets.evaluate_all(tmp_path) if r.met}
    assert row.id not in still
    assert {"vce_max_typ", "vce_max_fast", "swing_schematic_typ"} <= still


def test_hand_typed_value_rejected():
    with pytest.raises(targets.TargetsError, match="hand-typed current value"):
        targets.load(CASES / "hand_typed.yaml")
    p = subprocess.run([sys.executable, "-m", "nicel", "targets", "--file", str(CASES / "hand_typed.yaml")],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2 and "hand-typed" in p.stderr


def test_every_row_takes_its_limit_from_the_specification():
    """Each row cites a section of docs/spec.yaml; a literal limit, or a key the specification
    does not hold, is refused by name; a changed specification value moves the row's verdict."""
    for r in ROWS:
        assert r.cites and r.stated.startswith("spec §"), r.id
    with pytest.raises(targets.TargetsError, match=r"target '<= 1.5' does not take its value from the specification"):
        targets.load(CASES / "literal_target.yaml")
    with pytest.raises(targets.TargetsError, match=r"unknown_spec_key.yaml: row 1 \(vce_max_typ\): .*no key 'vce_maximum'"):
        targets.load(CASES / "unknown_spec_key.yaml")


def test_target_follows_the_specification(tmp_path):
    """The same report judged against a specification whose Vce limit is just below the highest
    typical Vce: the row is not met; just above: met. The limit is the specification's."""
    row = next(r for r in ROWS if r.id == "vce_max_typ")
    vmax = max(targets.evaluate(row, ROOT).values)
    for limit, met in ((vmax - 0.001, False), (vmax + 0.001, True)):
        sp = tmp_path / f"spec_{limit:.3f}.yaml"
        sp.write_text(re.sub(r"vce_max: \{value: [\d.]+,", f"vce_max: {{value: {limit:.3f},",
                             (ROOT / "docs" / "spec.yaml").read_text()))
        r = next(x for x in targets.load(ROOT / "targets.yaml", sp) if x.id == "vce_max_typ")
        assert r.target == f"<= {limit:.3f}"
        assert targets.evaluate(r, ROOT).met is met


def test_scope_rows_name_what_is_not_built():
    """One row per cell and fault in scope; a cell without its folder or a view, a fault without
    its test, is "not built" and in the list."""
    ids = {r.id for r in ROWS}
    for c in spec.cells_in_scope():
        assert f"built_{c}" in ids
    for f in spec.table("faults"):
        assert f"fault_{f['caught by'].partition('::')[2]}" in ids
    res = {r.row.id: r for r in targets.evaluate_all(ROOT)}
    for c in spec.cells_in_scope():
        assert res[f"built_{c}"].met == (c in cells.all_cells()), c
    bad = targets.format_not_met(list(res.values()))
    for rid, r in res.items():
        if r.status == "not built":
            assert f"  {rid}: " in bad and "not built (" in bad


def test_cell_without_one_corner_is_not_built(tmp_path):
    """A cell whose folder holds every view but whose cell group one corner's Liberty lacks is
    not built, naming that corner alone; with every corner it is built."""
    row = next(r for r in ROWS if r.id == "built_nicel__dlat_ef_1")
    shutil.copytree(ROOT / row.source, tmp_path / row.source)
    (tmp_path / "lib").mkdir()
    corners = list(spec.corners().items())
    for c, r in corners:
        shutil.copy2(ROOT / "lib" / r["liberty"], tmp_path / "lib" / r["liberty"])
    assert targets.evaluate(row, tmp_path).met
    for c, r in corners:
        lib = tmp_path / "lib" / r["liberty"]
        text = lib.read_text()
        lib.write_text(text.replace("\n  cell (nicel__dlat_ef_1) {", "\n  cell (nicel__dlat_ef_9) {"))
        res = targets.evaluate(row, tmp_path)
        assert res.status == "not built" and res.reason == f"missing Liberty {c} ({r['liberty']})", res.reason
        lib.write_text(text)


def test_missing_source_not_measured():
    rows = targets.load(CASES / "missing_source.yaml")
    res = targets.evaluate(rows[0], ROOT)
    assert res.status == "not measured" and "does not exist" in res.reason
    bad = targets.not_met(ROOT, CASES / "missing_source.yaml")
    assert [r.row.id for r in bad] == ["figure_from_missing_report"]
    assert "figures not yet met: 1" in targets.format_not_met(bad)


def test_command_prints_rows_and_not_met_list():
    p = subprocess.run([sys.executable, "-m", "nicel", "targets"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    for r in ROWS:
        assert re.search(rf"^{re.escape(r.id)}\s", p.stdout, re.M), r.id
    tail = p.stdout[p.stdout.index("figures not yet met:"):]
    bad = targets.not_met(ROOT)
    assert (tail.strip() == "figures not yet met: none") == (not bad)
    for r in bad:
        assert r.row.id in tail


def test_ci_time_counts_two_core_passing_runs_only(tmp_path):
    row = next(r for r in ROWS if r.id == "ci_time_2cores")
    f = tmp_path / row.source
    f.parent.mkdir(parents=True)
    f.write_text("seconds=1500\ncores=2\nstatus=0\n")
    assert targets.evaluate(row, tmp_path).met
    f.write_text("seconds=1500\ncores=8\nstatus=0\n")
    assert targets.evaluate(row, tmp_path).status == "not measured"
    f.write_text("seconds=1500\ncores=2\nstatus=1\n")
    assert targets.evaluate(row, tmp_path).status == "not measured"
    f.write_text("seconds=2800\ncores=2\nstatus=0\n")
    assert targets.evaluate(row, tmp_path).status == "not met"


# ---------------------------------------------------------------- nothing skipped
_SKIP = re.compile(r"pytest\.(skip|xfail|importorskip)\b|mark\.(skip|skipif|xfail)\b")


def skipping(path):
    return [f"{path.name}:{i}" for i, l in enumerate(path.read_text().splitlines(), 1)
            if _SKIP.search(l) and not l.lstrip().startswith("#") and "_SKIP" not in l]


def test_no_test_skips():
    found = [s for f in sorted((ROOT / "tests").glob("test_*.py")) for s in skipping(f)]
    assert not found, f"tests must fail, not skip: {found}"
    assert skipping(CASES / "skipping_case.py")  # the damaged copy is caught


# ---------------------------------------------------------------- release
def test_release_refuses_while_rows_not_met(tmp_path):
    bad = targets.not_met(ROOT)
    assert bad, "the list is empty: the refusal cannot be shown"
    out = tmp_path / "release"
    p = runs.run([sys.executable, "-m", "nicel", "release", "--out", str(out)], cwd=ROOT,
                 capture_output=True, text=True, guard=600)      # a hang guard, no verdict
    assert p.returncode != 0
    assert "release refused" in p.stderr
    for r in bad:
        assert r.row.id in p.stderr
    assert "release: make" not in p.stdout
    assert not out.exists() or not any(out.iterdir())


def test_release_writer_archive(tmp_path, monkeypatch):
    monkeypatch.setattr(targets, "not_met", lambda *a, **k: [])
    out = tmp_path / "release"
    path = release.run(ROOT, out, steps=[])
    ver = release.version(ROOT)
    assert path == out / f"nicel-{ver}.tar.gz"
    assert [p.name for p in out.iterdir()] == [path.name]  # no temporary file left
    with tarfile.open(path) as tar:
        names = set(tar.getnames())
        readme = tar.extractfile(f"nicel-{ver}/README.md").read().decode()
    top = f"nicel-{ver}/"
    names_ = cells.all_cells()
    assert names_
    for c in names_:
        for ext in ("lef", "v", "md", "cdl", "yaml"):
            if (ROOT / "cells" / c / f"{c}.{ext}").exists():
                assert f"{top}cells/{c}/{c}.{ext}" in names
        assert f"{top}cells/{c}/{c}.lef" in names and f"{top}cells/{c}/{c}.cdl" in names
        assert f"{top}cells/{c}/{c}.yaml" in names
    assert "## Pin levels" in readme
    for lib in list((ROOT / "lib").glob("*.lib")) + list((ROOT / "lib").glob("*.lef")):
        assert f"{top}lib/{lib.name}" in names
    assert f"{top}rules/sg13g2.yaml" in names and f"{top}TARGETS.txt" in names
    assert not [n for n in names if n.startswith(top + "build/") or n.endswith(".gds")]
    assert f"VEE = {spec.value('vee'):g} V" in readme and f"Vce limit (spec §2.2): {spec.value('vce_max'):g} V" in readme
    assert "## Pin tracks" in readme and "## 2. Supply and headroom" in readme
    assert f"{top}docs/spec.md" in names


def test_release_writer_leaves_nothing_half_written(tmp_path, monkeypatch):
    out = tmp_path / "release"

    def broken_add(self, *a, **k):
        raise OSError("disk full")
    monkeypatch.setattr(tarfile.TarFile, "add", broken_add)
    with pytest.raises(OSError):
        release.write_archive(ROOT, out, "0.0.0-test")
    assert not any(out.iterdir())
