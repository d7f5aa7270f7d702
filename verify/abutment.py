"""The abutment array (klayout/abut_array.rb: every ordered pair of cells abutted, both
orientations) split into test chips, each under the kit's recommended npn13G2 emitter count
per chip (rule npn13G2.bR, read from rules/sg13g2.yaml). With 19 cells the whole array holds
some 15,000 emitters: one chip would break that rule, so each chip takes consecutive rows.

    chips = split_rows(netlists)                      # [[first-cell index of each row], ...]
    make_chips(gds_files, netlists, out_dir)          # -> [out_dir/nicel_abut_array_<k>.gds]
"""
from __future__ import annotations

from pathlib import Path

from nicel import cdl, rules
from ._common import REPO, klayout

MIN_ROWS = 3      # a chip of three rows shares both rails (VCC rows 0/1, VEE rows 1/2)


def emitters(netlist) -> int:
    """npn13G2 emitters a cell draws: Nx per device, times its m units."""
    c = cdl.parse(netlist)
    return sum(int(d.params["Nx"]) * int(d.params.get("m", "1")) for d in c.devices
               if d.type == "npn13G2")


def row_emitters(e: list[int], i: int) -> int:
    """Emitters in row i of abut_array.rb (cells c0..c(n-1) with e[k] emitters): ci sits
    2(n-i)+1 times between the others, and each cj (j >= i, ci itself too) twice."""
    n = len(e)
    return (2 * (n - i) + 1) * e[i] + 2 * sum(e[i:])


def emitter_limit() -> float:
    """The kit's recommended npn13G2 emitters per chip (npn13G2.bR of the rule table)."""
    return rules.load(REPO / "rules" / "sg13g2.yaml").get("npn13G2.bR")


def split_rows(netlists: list, limit: float | None = None) -> list[list[int]]:
    """Rows of the array (by first-cell index, cells in the given order) grouped into chips,
    consecutive rows, each chip's emitters <= limit (default: emitter_limit())."""
    limit = limit if limit is not None else emitter_limit()
    e = [emitters(n) for n in netlists]
    n = len(e)
    rows = list(range(n)) if n >= MIN_ROWS else [r % n for r in range(MIN_ROWS)]
    chips, cur, load = [], [], 0
    for i in rows:
        r = row_emitters(e, i)
        if r > limit:
            raise ValueError(f"row of {Path(netlists[i]).stem} alone holds {r} emitters, over the "
                             f"kit's {limit:.0f} per chip (npn13G2.bR)")
        if cur and load + r > limit:
            chips.append(cur)
            cur, load = [], 0
        cur.append(i)
        load += r
    chips.append(cur)
    return chips


def make_chips(gds_files: list, netlists: list, out_dir: Path, limit: float | None = None) -> list[Path]:
    """One abutment array GDS per chip of split_rows (gds_files and netlists in one order)."""
    out = []
    for k, rows in enumerate(split_rows(netlists, limit)):
        g = Path(out_dir) / f"nicel_abut_array_{k}.gds"
        r = klayout("klayout/abut_array.rb", cells=",".join(str(c) for c in gds_files),
                    rows=",".join(map(str, rows)), out=g)
        if r.returncode:
            raise RuntimeError(f"abut_array.rb failed for chip {k}: {r.stdout}{r.stderr}")
        out.append(g)
    return out
