"""A lab as data: ``labs/labN/lab.toml`` read into a ``Lab``; ``Check`` is one graded line.

``lab.toml`` names the lab's cell and template, the files a submission holds (``submit``,
``optional``), the lab's own netlist and bench, the corners, the abutment arrays, pin
directions, the points of each check (``[points]``, checks among ``CHECKS``) and, for labs
graded on race skew, the measured skew file (``skew_from``) and its corner.

A lab with ``kind = "tile"`` (Lab 3) is graded on race tiles instead of one cell: its
``[tiles.<name>]`` tables name each tile, the Boolean ``function`` it must compute (a Verilog
expression over the tile's inputs, evaluated by iverilog) and the kit cell of the same
function (``kit``, for the datasheet); ``submit`` holds the ``<name>.tile`` files, ``optional``
the stick files of tile cells a student may draw; ``[points]`` are per tile, among
``TILE_CHECKS``.  ``load_lab`` returns a ``TileLab`` for it (``omsticks.labs.tilegrade``).
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from omsticks.errors import ToolError
from omsticks.paths import LABS, ROOT

CHECKS = ("compaction", "netlist", "drc", "lvs", "sim", "skew", "pin_access")
TILE_CHECKS = ("description", "drc", "lvs", "truth_table", "pin_access")


@dataclass
class Lab:
    number: int
    dir: Path
    cell: str
    kind: str
    submit: list[str]
    optional: list[str]
    netlist: Path
    bench: Path
    corners: list[str]
    arrays: list[str]
    directions: dict[str, str]
    points: dict[str, int]
    title: str = ""
    skew_from: Path | None = None
    skew_corner: str = "ss"

    def check_names(self) -> list[str]:
        """The graded checks in their order (grade table, grades.csv)."""
        return [k for k in CHECKS if k in self.points]


@dataclass
class TileLab:
    number: int
    dir: Path
    title: str
    tiles: dict[str, dict[str, str]]     # name -> {"function": ..., "kit": ...}
    submit: list[str]
    optional: list[str]
    corners: list[str]
    points: dict[str, int]               # per tile, checks among TILE_CHECKS
    kind: str = "tile"

    def check_names(self) -> list[str]:
        """``<tile>:<check>`` for every tile and check, tiles in lab.toml's order."""
        return [f"{t}:{k}" for t in self.tiles for k in TILE_CHECKS if k in self.points]

    def reference(self, tile: str) -> Path:
        return self.dir / "reference" / f"{tile}.tile"


@dataclass
class Check:
    check: str
    points: float
    max: float
    reason: str


def load_lab(n: int, labs: Path = LABS) -> Lab:
    d = Path(labs) / f"lab{n}"
    f = d / "lab.toml"
    if not f.is_file():
        raise ToolError(f"no lab {n}: {f} missing")
    try:
        t = tomllib.loads(f.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ToolError(f"{f}: {e}") from None
    pts = {k: int(v) for k, v in t.get("points", {}).items()}
    if t.get("kind") == "tile":
        return _tile_lab(n, d, f, t, pts)
    unknown = set(pts) - set(CHECKS)
    if unknown or not pts:
        raise ToolError(f"{f}: [points] must name checks among {', '.join(CHECKS)} (got {sorted(pts)})")
    if "skew" in pts and "skew_from" not in t:
        raise ToolError(f"{f}: [points] has 'skew' but no skew_from (the measured skew file)")
    return Lab(int(t.get("lab", n)), d, t["cell"], t.get("kind", "slice"), list(t["submit"]),
               list(t.get("optional", [])), d / t["netlist"], d / t["bench"],
               list(t.get("corners", ["tt", "ss"])), list(t.get("arrays", [])),
               dict(t.get("directions", {})), pts, t.get("title", ""),
               ROOT / t["skew_from"] if "skew_from" in t else None, t.get("skew_corner", "ss"))


def _tile_lab(n: int, d: Path, f: Path, t: dict, pts: dict[str, int]) -> TileLab:
    unknown = set(pts) - set(TILE_CHECKS)
    if unknown or not pts:
        raise ToolError(f"{f}: [points] must name checks among {', '.join(TILE_CHECKS)} (got {sorted(pts)})")
    tiles = {k: dict(v) for k, v in t.get("tiles", {}).items()}
    if not tiles:
        raise ToolError(f"{f}: a tile lab needs [tiles.<name>] tables")
    for k, v in tiles.items():
        if not v.get("function"):
            raise ToolError(f"{f}: [tiles.{k}] has no function")
        if f"{k}.tile" not in t.get("submit", []):
            raise ToolError(f"{f}: submit must hold {k}.tile")
        if not (d / "reference" / f"{k}.tile").is_file():
            raise ToolError(f"{f}: no reference/{k}.tile")
    return TileLab(int(t.get("lab", n)), d, t.get("title", ""), tiles, list(t["submit"]),
                   list(t.get("optional", [])), list(t.get("corners", ["tt", "ss"])), pts)


def safe(fn, *a):
    """``fn(*a)``, or the error it raised as the value: a bad submission never ends a grade
    in a traceback (every grader runs its checks through this)."""
    try:
        return fn(*a)
    except ToolError as e:
        return e
    except Exception as e:  # noqa: BLE001 - a bad submission never ends in a traceback
        return RuntimeError(f"grader could not run this check: {type(e).__name__}: {e}")
