"""A tile's layout: the library's slice cells abutted on the slice template (docs/tiles.md).

Rows, bottom up: row 0 holds the WTAC, row k the switches of CDL tap k; odd rows are flipped
about x so that neighbouring rows share a rail.  Columns, left to right:

* ``rl_pwr`` in every row: the VDD and VSS straps (Metal2) that tie the rails of all rows;
* the CDL column: ``rl_clkin`` in row 0 (the clock pin, on the WTAC's CLK line), then one
  delay element a tap row, ``rl_cdlu`` in plain rows and ``rl_cdld`` (drawn the other way up)
  in flipped rows, so that the chain runs up and each element drives its row's Metal1 line;
* the lane: ``rl_wtac`` in row 0; above it each race line's column: the true line's cells
  mirrored about y with their race line on the WTAC's TL track, the false line's plain on
  its FL track; ``rl_fill`` in every gap, carrying the row's CDL line.

Which cell stands for an entry is data (``CELL_OF``, ``TERM_CELL``); every cell is compacted
from its stick file (a student's own stick file of the same name comes first, ``search``),
and every placement is derived from the cells' own pin shapes, never retyped.  Anything that
does not fit (a cell over its neighbour, a chain that does not meet) is an error naming the
tile, the row and the cells.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from omsticks import kit
from omsticks.errors import ToolError
from omsticks.paths import CELLS
from omsticks.tiles.desc import LINES, TileDesc

PWR, CLKIN, WTAC, FILL = "rl_pwr", "rl_clkin", "rl_wtac", "rl_fill"
CDL_CELL = {False: "rl_cdlu", True: "rl_cdld"}           # by "row flipped"
CELL_OF = {"in": "rl_inswitch", "inn": "rl_inswitchn", "none": "rl_pass"}
# the termination switch: rl_term's race line leaves at its bottom edge only, so a flipped
# row (whose bottom is drawn at the top) takes rl_switch, the same nMOS with its line edge to edge
TERM_CELL = {False: "rl_term", True: "rl_switch"}
WTAC_LINE = {"T": "TL", "F": "FL"}
DBU = 0.001


@dataclass
class Placed:
    cell: str
    row: int
    x: int                 # dbu, left edge
    mirror: bool = False   # about y (the true line's column)
    role: str = ""         # what it stands for: "pwr", "cdl", "wtac", "T", "F", "fill"


@dataclass
class TileLayout:
    name: str
    gds: Path
    width: int             # dbu
    height: int
    rows: int
    placed: list[Placed]
    pins: dict[str, tuple[str, db.Box]] = field(default_factory=dict)   # net -> (layer, box)

    def count(self) -> dict[str, int]:
        out: dict[str, int] = {}
        for p in self.placed:
            out[p.cell] = out.get(p.cell, 0) + 1
        return out


class CellSource:
    """Compacts the cells a tile uses, each once: a stick file ``<cell>.stk`` or
    ``<cell>/<cell>.stk`` in one of the ``search`` folders first (a student's own), else
    the library's ``cells/<cell>/<cell>.stk``."""

    def __init__(self, search: list[Path] | tuple = ()):
        self.search = [Path(s) for s in search]
        self._done: dict[str, object] = {}

    def path(self, name: str) -> Path:
        for d in self.search:
            for p in (d / f"{name}.stk", d / name / f"{name}.stk"):
                if p.is_file():
                    return p
        p = CELLS / name / f"{name}.stk"
        if not p.is_file():
            raise ToolError(f"no stick file for cell '{name}' (looked in {', '.join(map(str, self.search)) or '-'} "
                            f"and {CELLS})")
        return p

    def get(self, name: str):
        from omsticks.layout.compact import compact
        if name not in self._done:
            self._done[name] = compact(self.path(name))
        return self._done[name]

    def width(self, name: str) -> int:
        return round(self.get(name).width / DBU)

    def pin_x(self, name: str, net: str) -> int:
        """x (dbu, cell coordinates) of the cell's Metal2 pin ``net``: its track."""
        c = self.get(name)
        for lay, box in c.pin_shapes.get(net, []):
            if lay == "Metal2":
                return round(box.center().x * c.layout.dbu / DBU)
        raise ToolError(f"cell {name} has no Metal2 pin {net} (a tile needs it on a track)")


def plan(d: TileDesc, src: CellSource) -> tuple[list[Placed], int]:
    """Every cell's place; returns (placements, tile width in dbu)."""
    first: dict[str, object] = {}
    for k, ln, e in d.switches():
        if e.kind in ("in", "inn"):
            if e.input in first:
                raise ToolError(f"{d.path}:{e.line}:{e.col}: input '{e.input}' drives a second switch (first at line "
                                f"{first[e.input].line}): the tile layout gives an input one switch, one pin, so far")
            first[e.input] = e
    fill_w = src.width(FILL)
    wp, wd = src.width(PWR), src.width(CDL_CELL[False])
    for other in (CDL_CELL[True], CLKIN):
        if src.width(other) != wd:
            raise ToolError(f"{d.name}: the CDL column needs cells of one width: {other} is "
                            f"{src.width(other) * DBU:.2f} um, {CDL_CELL[False]} {wd * DBU:.2f} um")
    _check_chain(d, src)
    x0 = wp + wd
    ww = src.width(WTAC)
    width = x0 + ww
    track = {ln: x0 + src.pin_x(WTAC, WTAC_LINE[ln]) for ln in LINES}
    top = {ln: max((k for k, l, _ in d.switches() if l == ln), default=0) for ln in LINES}
    for ln in LINES:
        if not top[ln]:
            raise ToolError(f"{d.path}: the {ln} line has no switch: the WTAC would see it float")
    placed = [Placed(PWR, 0, 0, role="pwr"), Placed(CLKIN, 0, wp, role="cdl"), Placed(WTAC, 0, x0, role="wtac")]
    for k, row in enumerate(d.taps, 1):
        flipped = k % 2 == 1
        placed += [Placed(PWR, k, 0, role="pwr"), Placed(CDL_CELL[flipped], k, wp, role="cdl")]
        items = []
        for ln in LINES:
            e = row[ln]
            if e.kind == "term":
                name = TERM_CELL[flipped]
            elif e.kind == "none" and k > top[ln]:
                continue            # above the line's last switch: fill only
            else:
                name = CELL_OF[e.kind]
            w, rl = src.width(name), src.pin_x(name, "RL")
            mirror = ln == "T"
            x = track[ln] - (w - rl) if mirror else track[ln] - rl
            items.append(Placed(name, k, x, mirror, role=ln))
        items.sort(key=lambda p: p.x)
        edge = x0
        for p in items:
            if p.x < edge:
                what = "the CDL column" if edge == x0 else f"the {items[0].role} line's {items[0].cell}"
                raise ToolError(f"{d.path}: tap {k}: {p.cell} on the {p.role} line would overlap {what} "
                                f"by {(edge - p.x) * DBU:.2f} um (the lane is the WTAC's width)")
            placed += _fill(k, edge, p.x, fill_w, d.name)
            placed.append(p)
            edge = p.x + src.width(p.cell)
        if edge > width:
            raise ToolError(f"{d.path}: tap {k}: {items[-1].cell} ends {(edge - width) * DBU:.2f} um past the WTAC's right edge")
        placed += _fill(k, edge, width, fill_w, d.name)
    return placed, width


def _fill(row: int, a: int, b: int, w: int, name: str) -> list[Placed]:
    if (b - a) % w:
        raise ToolError(f"{name}: row {row}: a gap of {(b - a) * DBU:.3f} um is not a whole number of {FILL} cells")
    return [Placed(FILL, row, x, role="fill") for x in range(a, b, w)]


def _check_chain(d: TileDesc, src: CellSource) -> None:
    """The CDL chain meets from row to row: the clock's track in rl_clkin is the first
    element's input (drawn at its top: the element is flipped), each element's output the
    next one's input."""
    up, dn = CDL_CELL[False], CDL_CELL[True]
    pairs = [(CLKIN, "CLK", dn, "CIN"), (dn, "COUT", up, "CIN"), (up, "COUT", dn, "CIN")]
    for a, na, b, nb in pairs:
        if src.pin_x(a, na) != src.pin_x(b, nb):
            raise ToolError(f"{d.name}: the CDL chain breaks: {a}.{na} at x = {src.pin_x(a, na) * DBU:.2f} um, "
                            f"{b}.{nb} at x = {src.pin_x(b, nb) * DBU:.2f} um (align them with 'track')")


def _trans(p: Placed, w: int, h: int) -> db.Trans:
    flipped = p.row % 2 == 1
    if flipped and p.mirror:
        return db.Trans(db.Trans.R180, db.Vector(p.x + w, (p.row + 1) * h))
    if flipped:
        return db.Trans(db.Trans.M0, db.Vector(p.x, (p.row + 1) * h))
    if p.mirror:
        return db.Trans(db.Trans.M90, db.Vector(p.x + w, p.row * h))
    return db.Trans(db.Vector(p.x, p.row * h))


def _pin_box(src: CellSource, p: Placed, net: str, t: db.Trans) -> db.Box:
    c = src.get(p.cell)
    f = c.layout.dbu / DBU
    for lay, box in c.pin_shapes.get(net, []):
        if lay == "Metal2":
            return box.transformed(db.ICplxTrans(f)).transformed(t)
    raise ToolError(f"cell {p.cell} has no Metal2 pin {net}")


def build(d: TileDesc, out_gds: str | Path, search: list[Path] | tuple = ()) -> TileLayout:
    """Compact the cells, place them, flatten, label the tile's pins and write the GDS."""
    from omsticks.layout.compact import write_gds
    src = CellSource(search)
    placed, width = plan(d, src)
    L = kit.layers()
    h = round(src.get(WTAC).height / DBU)
    rows = len(d.taps) + 1
    ly = db.Layout()
    ly.dbu = DBU
    top = ly.create_cell(d.name)
    drop = {L.ld(f"{m}.{k}") for m in ("Metal1", "Metal2") for k in ("text", "pin")} | {L.ld("prBoundary.boundary")}
    made: dict[str, db.Cell] = {}
    for name in sorted({p.cell for p in placed}):
        c = src.get(name)
        if c.layout.dbu != DBU:
            raise ToolError(f"cell {name}: database unit {c.layout.dbu}, expected {DBU}")
        cc = ly.create_cell(f"{d.name}__{name}")
        cc.copy_tree(c.top)
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if (info.layer, info.datatype) in drop:
                cc.shapes(li).clear()
        made[name] = cc
    trans = []
    for p in placed:
        t = _trans(p, src.width(p.cell), h)
        trans.append(t)
        top.insert(db.CellInstArray(made[p.cell].cell_index(), t))
    top.flatten(-1, True)          # prunes the copied cells: the tile is flat
    # the tile's pins: Metal2 shapes of its cells, labelled at their centres
    pins: dict[str, tuple[str, db.Box]] = {}
    for p, t in zip(placed, trans):
        if p.role == "pwr" and p.row == 0:
            pins["VDD"] = ("Metal2", _pin_box(src, p, "VDD", t))
            pins["VSS"] = ("Metal2", _pin_box(src, p, "VSS", t))
        elif p.cell == CLKIN:
            pins["CLK"] = ("Metal2", _pin_box(src, p, "CLK", t))
        elif p.cell == WTAC:
            for net in d.outputs:
                pins[net] = ("Metal2", _pin_box(src, p, net, t))
        elif p.role in LINES:
            e = d.taps[p.row - 1][p.role]
            if e.kind in ("in", "inn"):
                pins[e.input] = ("Metal2", _pin_box(src, p, "IN", t))
    missing = [n for n in d.ports if n not in pins]
    if missing:
        raise ToolError(f"{d.name}: no pin shape for {', '.join(missing)}")
    for net in d.ports:
        lay, box = pins[net]
        top.shapes(ly.layer(*L.ld(f"{lay}.pin"))).insert(box)
        top.shapes(ly.layer(*L.ld(f"{lay}.text"))).insert(db.Text(net, db.Trans(box.center())))
    top.shapes(ly.layer(*L.ld("prBoundary.boundary"))).insert(db.Box(0, 0, width, rows * h))
    gds = write_gds(ly, Path(out_gds))
    return TileLayout(d.name, gds, width, rows * h, rows, placed, pins)
