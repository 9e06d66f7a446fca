"""A lab as data: ``labs/labN/lab.toml`` read into a ``Lab``; ``Check`` is one graded line.

``lab.toml`` names the lab's cell and template, the files a submission holds (``submit``,
``optional``), the lab's own netlist and bench, the corners, the abutment arrays, pin
directions, the points of each check (``[points]``, checks among ``CHECKS``) and, for labs
graded on race skew, the measured skew file (``skew_from``) and its corner.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from omsticks.errors import ToolError
from omsticks.paths import LABS, ROOT

CHECKS = ("compaction", "netlist", "drc", "lvs", "sim", "skew", "pin_access")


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
