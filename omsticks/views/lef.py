"""LEF for compacted cells: one MACRO per cell, plus the SITE fragment of the templates.

``macro_lef(gds_or_layout, cell, kind)`` writes

* ``CLASS CORE`` with ``SITE omsticks_row`` for row cells (periphery) and ``CLASS CORE``
  with ``SITE omsticks_slice`` for slices (``kind="block"`` gives ``CLASS BLOCK``, for
  arrays delivered as macros);
* ``SIZE`` from the cell's ``prBoundary``;
* one ``PIN`` per label on ``Metal1.text``/``Metal2.text``: the ``Metal1.pin``/
  ``Metal2.pin`` boxes under the label as ``PORT`` rectangles; ``USE POWER``/``GROUND``
  for VDD/VSS, else ``SIGNAL``; ``DIRECTION`` from ``directions`` (default ``INOUT``);
* ``OBS``: all Metal1, Via1 and Metal2 of the cell less the pin boxes, as rectangles.

Coordinates in um with three decimals; every list is sorted, so the same layout gives
the same text.  ``site_lef()`` gives the two SITE definitions (sizes from the template).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from omsticks.layout import template as tmpl
from omsticks.paths import LIBDIR
from omsticks.views.pins import DBU, METALS, POWER_NETS, boxes, directions, view_from_layout

SITES = {"slice": "omsticks_slice", "row": "omsticks_row"}


def _um(v: int) -> str:
    return f"{v * DBU:.3f}"


def _rect(b: db.Box) -> str:
    return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"



def site_lef() -> str:
    out = []
    for kind, name in SITES.items():
        t = tmpl.get(kind)
        out += [f"SITE {name}", "  CLASS CORE ;", "  SYMMETRY Y ;" if kind == "slice" else "  SYMMETRY X Y ;",
                f"  SIZE {t.site:.3f} BY {t.height:.3f} ;", f"END {name}", ""]
    return "\n".join(out)


def macro_lef(gds: str | Path | db.Layout, cell: str, kind: str = "slice",
              directions: dict[str, str] | None = None) -> str:
    template = "row" if kind == "row" else "slice"
    v = view_from_layout(gds, cell, template)
    directions = directions or {}
    cls = "BLOCK" if kind == "block" else "CORE"
    o = [f"MACRO {cell}", f"  CLASS {cls} ;", "  ORIGIN 0.000 0.000 ;", f"  FOREIGN {cell} 0.000 0.000 ;",
         f"  SIZE {_um(v.width)} BY {_um(v.height)} ;", "  SYMMETRY X Y ;" if kind == "row" else "  SYMMETRY Y ;"]
    if cls == "CORE":
        o.append(f"  SITE {SITES[template]} ;")
    pinreg = {k: db.Region() for k in METALS}
    for net in sorted(v.pins):
        use = POWER_NETS.get(net, "SIGNAL")
        d = directions.get(net, "INOUT")
        o += [f"  PIN {net}", f"    DIRECTION {d} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            o.append("    SHAPE ABUTMENT ;")
        o.append("    PORT")
        for lay in ("Metal1", "Metal2"):
            bs = sorted((b for l, b in v.pins[net] if l == lay), key=lambda b: (b.bottom, b.left, b.top, b.right))
            if not bs:
                continue
            o.append(f"      LAYER {lay} ;")
            for b in bs:
                o.append(f"        {_rect(b)}")
                pinreg[lay].insert(b)
        o += ["    END", f"  END {net}"]
    obs = []
    for lay in METALS:
        rest = v.metal[lay] - pinreg[lay]
        bs = boxes(rest)
        if bs:
            obs.append(f"    LAYER {lay} ;")
            obs += [f"      {_rect(b)}" for b in bs]
    if obs:
        o += ["  OBS"] + obs + ["  END"]
    o.append(f"END {cell}")
    return "\n".join(o) + "\n"


def lef_file(macros: list[str], sites: bool = True) -> str:
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    body = [site_lef()] if sites else []
    return "\n".join(head + body + macros) + "END LIBRARY\n"


def write(path: str | Path, text: str) -> Path:
    p = Path(path)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


LIBRARY_LEF = LIBDIR / "omsticks.lef"


def library_lef(build_dir: str | Path) -> str:
    """The LEF of every cell of the library (SITE definitions and one MACRO per cell).

    Cells are rebuilt from their stick files into ``build_dir``; pin directions come from
    the hand-written schematics (a port that reaches only gates is an INPUT, one on a drain
    or source an OUTPUT)."""
    from omsticks import catalog
    from omsticks.schematic import netlists
    macros = []
    for spec in catalog.cells():
        catalog.build(spec, Path(build_dir))
        n = netlists.schematic(spec.dir, Path(build_dir) / spec.name / "sch")
        dirs = directions(n.pins, n.devices) if n.devices else {}
        gds = Path(build_dir) / spec.name / f"{spec.name}.gds"
        macros.append(macro_lef(gds, spec.name, spec.kind, dirs))
    return lef_file(macros)
