"""The list of unmet figures (``docs/unmet.md``) and the release gate.

A figure the project aims for and does not yet reach is one row of the table in
``docs/unmet.md``: figure, aim, measured, command that measures it.  CI prints the list at
the end of every run (``tests/conftest.py``) and ``tests/test_unmet.py`` checks it against
what the committed views measure (no row-cell figure above the kit's may be missing from it,
and no row may stay once its aim is met).  ``python -m omsticks.release TAG`` (``make release``)
refuses to tag while the list holds a row.

Aims checked against ``docs/compare.md``'s data (``omsticks.views.compare.rows``), per row
cell and corner: width in sites no larger than the kit's cell of the same function, and
delay at the kit's table point no more than the kit's.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from omsticks.errors import InputError, ToolError
from omsticks.paths import DOCS, ROOT

UNMET = DOCS / "unmet.md"
COLUMNS = ("figure", "aim", "measured", "command")


@dataclass(frozen=True)
class Row:
    figure: str
    aim: str
    measured: str
    command: str
    line: int


def read(path: Path = UNMET) -> list[Row]:
    """The rows of the table (the one markdown table with the four columns)."""
    if not path.is_file():
        raise ToolError(f"{path}: the list of unmet figures is missing")
    rows, head = [], None
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        s = raw.strip()
        if not s.startswith("|"):
            continue
        cells = [c.strip() for c in s.strip("|").split("|")]
        if head is None:
            head = tuple(c.lower() for c in cells)
            if head != COLUMNS:
                raise InputError(path, no, 1, f"table header {list(head)}, want {list(COLUMNS)}")
            continue
        if set(s.replace("|", "").strip()) <= set("-: "):
            continue
        if len(cells) != len(COLUMNS) or not all(cells):
            raise InputError(path, no, 1, f"a row needs {len(COLUMNS)} non-empty cells: {raw}")
        rows.append(Row(*cells, line=no))
    if head is None:
        raise InputError(path, 1, 1, f"no table with columns {' | '.join(COLUMNS)}")
    return rows


def row_cell_figures(corners=("tt", "ss")) -> list[tuple[str, str, str]]:
    """(figure, aim, measured) for every row cell and corner above the kit, from our Liberty
    and the kit's (what docs/compare.md shows)."""
    from omsticks.views import compare
    out = []
    for corner in corners:
        for r in compare.rows(corner):
            if r["kit_sites"] is not None and r["sites"] > r["kit_sites"] and corner == corners[0]:
                out.append((f"{r['cell']} width", f"<= {r['kit_sites']} sites ({r['kit']})", f"{r['sites']} sites"))
            d, kd = r.get("d_k"), r.get("kd_k")
            if d is not None and kd is not None and d > kd:
                out.append((f"{r['cell']} delay at the kit point, {corner}",
                            f"<= {kd * 1e3:.1f} ps ({r['kit']})", f"{d * 1e3:.1f} ps"))
    return out


def render(rows: list[Row]) -> str:
    if not rows:
        return "unmet figures: none"
    w = [max(len(c), *(len(getattr(r, c)) for r in rows)) for c in COLUMNS]
    lines = [f"unmet figures: {len(rows)} (no release while any remains)",
             "  ".join(c.ljust(n) for c, n in zip(COLUMNS, w))]
    lines += ["  ".join(getattr(r, c).ljust(n) for c, n in zip(COLUMNS, w)) for r in rows]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m omsticks.release",
                                 description="tag a release, only while docs/unmet.md lists no figure")
    ap.add_argument("tag", nargs="?", help="the git tag to create (e.g. v0.2.0)")
    a = ap.parse_args(argv)
    try:
        rows = read(UNMET)
    except (ToolError, InputError) as e:
        print(f"release: {e}", file=sys.stderr)
        return 2
    if rows:
        print(render(rows))
        print(f"release refused: {UNMET} holds {len(rows)} unmet figure(s)", file=sys.stderr)
        return 1
    if not a.tag:
        print("release: no unmet figure; give the tag to create", file=sys.stderr)
        return 2
    subprocess.run(["git", "tag", "-a", a.tag, "-m", f"omsticks {a.tag}"], cwd=ROOT, check=True)
    print(f"tagged {a.tag}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
