"""Views read by readers the project did not write: every committed Liberty parses with
liberty-parser (PyPI) and its tables have the shape of their indices; every cell LEF reads
in KLayout's LEF reader (OpenROAD's: test_10). Damaged copies of each are caught."""
import re
from pathlib import Path

import pytest

from conftest import ROOT
from nicel import cells, readers

LIBS = sorted((ROOT / "lib").glob("*.lib"))
LEFS = [cells.path(c, "lef") for c in cells.all_cells()]


def test_there_are_views_to_read():
    assert len(LIBS) >= 2 and len(LEFS) >= 7, (LIBS, LEFS)


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.name)
def test_liberty_parser_reads_committed_liberty(lib):
    assert readers.liberty_problems(lib) == []


def test_klayout_reads_committed_lefs():
    assert readers.lef_problems(LEFS) == []


def damaged_lib(tmp_path, how):
    text = LIBS[0].read_text()
    i = text.index("cell_rise (")
    if how == "brace":                            # the closing brace of one table dropped
        j = text.index("}", i)
        text = text[:j] + text[j + 1:]
    elif how == "row":                            # one row of one table dropped
        m = re.compile(r'\n\s*"[^"\n]*", \\').search(text, i)
        text = text[:m.start()] + text[m.end():]
    elif how == "column":                         # one value dropped from one row
        m = re.compile(r'"([\d.\-]+), ').search(text, i)
        text = text[:m.start()] + '"' + text[m.end():]
    out = tmp_path / f"{how}.lib"
    out.write_text(text)
    return out


def test_unbalanced_brace_is_caught_with_its_line(tmp_path):
    problems = readers.liberty_problems(damaged_lib(tmp_path, "brace"))
    assert len(problems) == 1 and re.match(r".*brace\.lib:\d+: liberty-parser: ", problems[0]), problems


@pytest.mark.parametrize("how", ["row", "column"])
def test_table_of_the_wrong_size_is_caught(tmp_path, how):
    problems = readers.liberty_problems(damaged_lib(tmp_path, how))
    assert len(problems) == 1 and "cell_rise" in problems[0] and "the index gives 5 x 5" in problems[0], problems


def damaged_lef(tmp_path, how):
    src = cells.path(cells.of_class("buffer")[0], "lef")      # the first buffer (facts)
    text = src.read_text()
    if how == "layer":
        text = text.replace("LAYER Metal2 ;", "LAYER Metal9 ;", 1)
    elif how == "end":
        text = text.replace(f"END {src.stem}", f"END {src.stem}_x", 1)
    elif how == "size":
        text = re.sub(r"SIZE ([\d.]+) BY", lambda m: f"SIZE {float(m.group(1)) - 1:.3f} BY", text, count=1)
    out = tmp_path / how / src.name
    out.parent.mkdir()
    out.write_text(text)
    return out


@pytest.mark.parametrize("how,why", [("layer", "layer Metal9 is not a layer of the kit's tech LEF"),
                                     ("end", "KLayout LEF reader: Expected token"),
                                     ("size", "reach outside the macro outline")])
def test_damaged_lef_is_caught(tmp_path, how, why):
    problems = readers.lef_problems([damaged_lef(tmp_path, how)])
    assert len(problems) == 1 and why in problems[0], problems
