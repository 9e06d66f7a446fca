"""A tile's layout: the library's slice cells abutted on the slice template (docs/tiles.md).

Rows, bottom up: row 0 holds the WTAC, row k the switches of CDL tap k; odd rows are flipped
about x so that neighbouring rows share a rail.  Columns, left to right:

* ``rl_pwr`` in every row: the VDD and VSS straps (Metal2) that tie the rails of all rows;
* the CDL column: ``rl_clkin`` in row 0 (the clock pin, on the WTAC's CLK line), then one
  delay element a tap row, ``rl_cdlu`` in plain rows and ``rl_cdld`` (drawn the other way up)
  in flipped rows, so that the chain runs up and each element drives its row's Metal1 line;
  a tile that says ``cdl dual`` takes the dual-rail cells of ``COLUMN["dual"]`` instead (its
  start ``rl_clkdr`` makes the true/false pair from CLK);
* the lane: ``rl_wtac`` in row 0; above it each race line's column: the true line's cells
  mirrored about y with their race line on the WTAC's TL track, the false line's plain on
  its FL track; ``rl_fill`` in every gap, carrying the row's CDL line.  A tile that says
  ``balance`` puts a dummy (``DUMMY_OF`` the other line's cell) on the line without a switch
  in every tap row, so both lines carry the same drains up to the last tap.

Which cell stands for an entry is data (``CELL_OF``, ``SIZED_OF``, ``TERM_CELL``, ``TERM_OF``,
``DUMMY_OF``); every cell is compacted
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

PWR, WTAC, FILL = "rl_pwr", "rl_wtac", "rl_fill"
END_FILL = "rl_fille"      # the last cell of a lane's tap row: its line stops short of the next lane
SEP = "rl_sep"             # rails only: rows above a race logic's last tap, the link row's gaps
# the link row of a cascade and the WTAC row's CDL cell of a cascaded race logic: the first
# lane's outputs onto the lines CO and CB; under each next CDL column an inverter of CB (AND
# cascade, M-AND3: the next CDL starts on 1) or CO (OR cascade, M-OR3: starts on 0); under its
# WTAC the static AND that combines the result so far with the new one; the outputs at the end
LINK = {"first": "rl_lnkw", "and": "rl_lnka", "or": "rl_lnko", "gand": "rl_lnkga", "gor": "rl_lnkgo",
        "out": "rl_lnkout", "cascin": "rl_cascin"}
# the CDL column of each kind (TileDesc.cdl): the element of the plain ("up") and the flipped
# ("down") rows, the WTAC row's start, the element's (input, output) pin of each rail, and the
# start's output pins in rail order.  Every cell of a column has one width.
COLUMN = {
    "pair": {"up": "rl_cdlu", "down": "rl_cdld", "start": "rl_clkin",
             "rails": (("CIN", "COUT"),), "start_out": ("CLK",)},
    "dual": {"up": "rl_cdldru", "down": "rl_cdldrd", "start": "rl_clkdr",
             "rails": (("TIN", "TOUT"), ("FIN", "FOUT")), "start_out": ("TOUT", "FOUT")},
    # the same line drawn on 16 sites: six true pMOS fingers over six false nMOS fingers, a
    # faster tap (issue 15)
    "dual16": {"up": "rl_cdldfu", "down": "rl_cdldfd", "start": "rl_clkdf",
               "rails": (("TIN", "TOUT"), ("FIN", "FOUT")), "start_out": ("TOUT", "FOUT")},
}
CLKIN = COLUMN["pair"]["start"]
CDL_CELL = {False: COLUMN["pair"]["up"], True: COLUMN["pair"]["down"]}     # by "row flipped"
CELL_OF = {"in": "rl_inswitch", "inn": "rl_inswitchn", "in2": "rl_inswitch2", "inn2": "rl_inswitchn2",
           "none": "rl_pass"}
# a tile that says ``size 4 2 1 0.5``: the switch of a one-input entry at a tap of size 4 or 2
# (stacks in parallel, two on one drain) or 0.5 (one stack of L 0.45 nMOS); a two-input entry
# (X|Y) keeps its cell, one stack an input
SIZED_OF = {("in", 4): "rl_inswitch_4", ("inn", 4): "rl_inswitchn_4",
            ("in", 2): "rl_inswitch_2", ("inn", 2): "rl_inswitchn_2",
            ("in", 0.5): "rl_inswitch_h", ("inn", 0.5): "rl_inswitchn_h"}
# the dummy that balances a tap row: the drains the other line's cell puts on its line, gates off
DUMMY_OF = {"rl_inswitch": "rl_dummy", "rl_inswitchn": "rl_dummy", "rl_inswitchn2": "rl_dummy",
            "rl_inswitch_h": "rl_dummy", "rl_inswitchn_h": "rl_dummy",
            "rl_inswitch_4": "rl_dummy4", "rl_inswitchn_4": "rl_dummy4",
            "rl_inswitch2": "rl_dummy2", "rl_inswitch_2": "rl_dummy2", "rl_inswitchn_2": "rl_dummy2",
            "rl_term": "rl_dummy", "rl_switch": "rl_dummy", "rl_term_w": "rl_dummy", "rl_switch_w": "rl_dummy",
            "rl_term_s": "rl_dummy"}
# the termination switch: rl_term's race line leaves at its bottom edge only, so a flipped
# row (whose bottom is drawn at the top) takes rl_switch, the same nMOS with its line edge to edge
TERM_CELL = {False: "rl_term", True: "rl_switch"}
# the weaker terminations a tile may ask for (``term weak|series``), by "row flipped":
# weak: one nMOS W 0.40 / L 0.26 (still 1.3x a unit input switch's speed: that is two nMOS in
# series); series: two nMOS of L 0.45 in series (0.6x), its race line edge to edge
TERM_OF = {"weak": {False: "rl_term_w", True: "rl_switch_w"},
           "series": {False: "rl_term_s", True: "rl_term_s"}}
WTAC_LINE = {"T": "TL", "F": "FL"}
DBU = 0.001


@dataclass
class Placed:
    cell: str
    row: int
    x: int                 # dbu, left edge
    mirror: bool = False   # about y (the true line's column)
    role: str = ""         # what it stands for: "pwr", "cdl", "wtac", "T", "F", "fill", "link"
    lane: int = 0          # the race logic (0 = the first)
    tap: int = 0           # the CDL tap of a tap row (1, 2, ...), 0 elsewhere
    flipped: bool = False  # the row is flipped about x


@dataclass
class TileLayout:
    name: str
    gds: Path
    width: int             # dbu
    height: int
    rows: int
    placed: list[Placed]
    pins: dict[str, tuple[str, db.Box]] = field(default_factory=dict)   # net -> (layer, box)
    # inner nets a simulation may want to watch (not pins): the first race logic's race lines
    # TL, FL (its WTAC's inputs) and CDL taps TAP1.. (each element's output), Metal2 shapes
    probes: dict[str, tuple[str, db.Box]] = field(default_factory=dict)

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
    """Every cell's place; returns (placements, tile width in dbu).

    One race logic: rows 0 (WTAC) and 1.. (taps).  A cascade (``[race R2 after R1 ...]``):
    one lane a race logic, side by side, each with its CDL column, below them the link row
    (row 0, flipped) that combines the results and starts each next CDL (``LINK``)."""
    first: dict[str, object] = {}
    for r in d.races:
        for k, ln, e in r.switches():
            for name, _ in e.pins():
                if name in first:
                    raise ToolError(f"{d.path}:{e.line}:{e.col}: input '{name}' drives a second switch (first at "
                                    f"line {first[name].line}): the tile layout gives an input one switch, one pin, so far")
                first[name] = e
    col = COLUMN[d.cdl]
    cascade = len(d.races) > 1
    if cascade and d.lane != "wtac":
        raise ToolError(f"{d.path}: 'lane {d.lane}' in a cascade: the link row's cells are the WTAC's width")
    if cascade and d.cdl != "pair":
        raise ToolError(f"{d.path}: 'cdl {d.cdl}' in a cascade: the link row starts a next CDL of two inverters "
                        f"a tap only (rl_cascin, rl_lnka, rl_lnko); no dual-rail start of a cascaded race logic is drawn")
    wp, wd, ww = src.width(PWR), src.width(col["up"]), src.width(WTAC)
    column = [col["down"], col["start"]] + ([LINK["cascin"], LINK["and"], LINK["or"]] if cascade else [])
    for other in column:
        if src.width(other) != wd:
            raise ToolError(f"{d.name}: the CDL column needs cells of one width: {other} is "
                            f"{src.width(other) * DBU:.2f} um, {col['up']} {wd * DBU:.2f} um")
    for other in ([LINK["first"], LINK["gand"], LINK["gor"]] if cascade else []):
        if src.width(other) != ww:
            raise ToolError(f"{d.name}: the link row needs {other} as wide as {WTAC} "
                            f"({src.width(other) * DBU:.2f} um, not {ww * DBU:.2f} um)")
    _check_chain(d, src)
    base = 1 if cascade else 0            # the WTAC row
    rows = base + 1 + max(len(r.taps) for r in d.races)
    placed: list[Placed] = []
    x = wp
    for lane, r in enumerate(d.races):
        got, w = _lane(d, r, lane, x, base, rows, src)
        placed += got
        x += w
    width = x
    if cascade:
        wo = src.width(LINK["out"])
        placed.append(Placed(LINK["out"], 0, width, role="link", flipped=True))
        placed += [Placed(SEP, row, xx, role="fill", flipped=_flipped(row, base))
                   for row in range(1, rows) for xx in range(width, width + wo, src.width(SEP))]
        width += wo
    placed += [Placed(PWR, row, 0, role="pwr", flipped=_flipped(row, base)) for row in range(rows)]
    return placed, width


def _flipped(row: int, base: int) -> bool:
    """Rows alternate, the WTAC row (``base``) plain, so that neighbouring rows share a rail."""
    return (row - base) % 2 == 1


def _lane(d: TileDesc, r, lane: int, cx: int, base: int, rows: int, src: CellSource) -> tuple[list[Placed], int]:
    """One race logic's CDL column (at ``cx``) and lane, every row; and their width.  The lane
    is the WTAC's width; with ``lane grow`` a false-line cell that would overlap the true
    line's is mirrored, its body right of its track, and the lane is as wide as its widest row."""
    col = COLUMN[d.cdl]
    wd, ww = src.width(col["up"]), src.width(WTAC)
    x0 = cx + wd
    out: list[Placed] = []
    if base:            # the link row
        if lane == 0:
            out += [Placed(SEP, 0, xx, role="fill", flipped=True) for xx in range(cx, x0, src.width(SEP))]
            out.append(Placed(LINK["first"], 0, x0, role="link", lane=lane, flipped=True))
        else:
            out.append(Placed(LINK[r.op], 0, cx, role="link", lane=lane, flipped=True))
            out.append(Placed(LINK["g" + r.op], 0, x0, role="link", lane=lane, flipped=True))
    out += [Placed(col["start"] if lane == 0 else LINK["cascin"], base, cx, role="cdl", lane=lane),
            Placed(WTAC, base, x0, role="wtac", lane=lane)]
    track = {ln: x0 + src.pin_x(WTAC, WTAC_LINE[ln]) for ln in LINES}
    top = {ln: max((k for k, l, _ in r.switches() if l == ln), default=0) for ln in LINES}
    for ln in LINES:
        if not top[ln]:
            raise ToolError(f"{d.path}: race logic {r.name}: the {ln} line has no switch: the WTAC would see it float")
    fill_w, end_w = src.width(FILL), src.width(END_FILL)
    grow = d.lane == "grow"
    rows_out: dict[int, tuple[bool, list[Placed]]] = {}
    ends: dict[int, int] = {}
    seps: list[int] = []
    for k in range(1, rows - base):
        row = base + k
        flipped = _flipped(row, base)
        if k > len(r.taps):      # above this race logic's last tap: rails only
            seps.append(row)
            continue
        out.append(Placed(col["down" if flipped else "up"], row, cx, role="cdl", lane=lane, tap=k, flipped=flipped))
        items = []
        for ln in LINES:
            name = line_cell(d, r.taps[k - 1], ln, k, flipped, k > top[ln])
            if name is None:
                continue            # above the line's last switch: fill only
            w, rl = src.width(name), src.pin_x(name, "RL")
            mirror = ln == "T"
            x = track[ln] - (w - rl) if mirror else track[ln] - rl
            if ln == "F" and grow and items and x < items[0].x + src.width(items[0].cell):
                mirror, x = True, track[ln] - (w - rl)      # its body right of its track
            items.append(Placed(name, row, x, mirror, role=ln, lane=lane, tap=k, flipped=flipped))
        items.sort(key=lambda p: p.x)
        rows_out[row] = (flipped, [])
        edge = x0
        for p in items:
            if p.x < edge:
                what = "the CDL column" if edge == x0 else f"the {items[0].role} line's {items[0].cell}"
                why = "even turned right of its track (lane grow)" if grow and p.role == "F" else "the lane is the WTAC's width"
                raise ToolError(f"{d.path}: {_where(d, r, k)}: {p.cell} on the {p.role} line would overlap {what} "
                                f"by {(edge - p.x) * DBU:.2f} um ({why})")
            rows_out[row][1].append(p)
            edge = p.x + src.width(p.cell)
        ends[row] = edge
        if not grow and edge + end_w > x0 + ww:
            over = edge + end_w - x0 - ww
            raise ToolError(f"{d.path}: {_where(d, r, k)}: {items[-1].cell} ends {over * DBU:.2f} um too far right "
                            f"(the lane is the WTAC's width and ends with {END_FILL})")
    # the lane's width: the WTAC's, or (lane grow) what its widest row needs, in whole fill cells
    lw = max([ww] + [e + end_w - x0 for e in ends.values()])
    lw = -(-lw // fill_w) * fill_w
    for row, (flipped, items) in sorted(rows_out.items()):
        edge = x0
        for p in items:
            out += _fill(row, edge, p.x, fill_w, d.name, flipped, lane)
            out.append(p)
            edge = p.x + src.width(p.cell)
        out += _fill(row, edge, x0 + lw - end_w, fill_w, d.name, flipped, lane)
        out.append(Placed(END_FILL, row, x0 + lw - end_w, role="fill", lane=lane, flipped=flipped))
    for row in seps:
        out += [Placed(SEP, row, xx, role="fill", lane=lane, flipped=_flipped(row, base))
                for xx in range(cx, x0 + lw, src.width(SEP))]
    if lw > ww:                # the WTAC row beyond the WTAC: rails only
        out += [Placed(SEP, base, xx, role="fill", lane=lane) for xx in range(x0 + ww, x0 + lw, src.width(SEP))]
    return out, wd + lw


def switch_cell(d: TileDesc, e, k: int, flipped: bool) -> str | None:
    """The cell of entry ``e`` at tap ``k``: its switch (sized by the tile's ``size`` line), the
    termination (weak where the tile says ``term weak``), None for ``.``."""
    if e.kind == "term":
        return TERM_OF.get(d.term, TERM_CELL)[flipped]
    if e.kind == "none":
        return None
    return SIZED_OF.get((e.kind, d.size_at(k)), CELL_OF[e.kind])


def line_cell(d: TileDesc, row: dict, ln: str, k: int, flipped: bool, above: bool) -> str | None:
    """The cell on line ``ln`` of tap row ``k`` (``row``: the tap's entries): the entry's cell
    (``switch_cell``), or where the entry is ``.``: the dummy of the other line's cell in a
    balanced tile, ``rl_pass`` below the line's last switch, None (fill) above it."""
    own = switch_cell(d, row[ln], k, flipped)
    if own:
        return own
    other = switch_cell(d, row["F" if ln == "T" else "T"], k, flipped)
    if d.balanced and other:
        return DUMMY_OF[other]
    return None if above else CELL_OF["none"]


def _where(d: TileDesc, r, k: int) -> str:
    return f"tap {k}" if len(d.races) == 1 else f"race logic {r.name}, tap {k}"


def _fill(row: int, a: int, b: int, w: int, name: str, flipped: bool, lane: int) -> list[Placed]:
    if (b - a) % w:
        raise ToolError(f"{name}: row {row}: a gap of {(b - a) * DBU:.3f} um is not a whole number of {FILL} cells")
    return [Placed(FILL, row, x, role="fill", lane=lane, flipped=flipped) for x in range(a, b, w)]


def _check_chain(d: TileDesc, src: CellSource) -> None:
    """The CDL chain meets from row to row: the clock's track in rl_clkin is the first
    element's input (drawn at its top: the element is flipped), each element's output the
    next one's input."""
    col = COLUMN[d.cdl]
    up, dn = col["up"], col["down"]
    pairs = []
    for (i, o), so in zip(col["rails"], col["start_out"]):
        pairs += [(col["start"], so, dn, i), (dn, o, up, i), (up, o, dn, i)]
    if len(d.races) > 1:     # a cascaded CDL starts from the link row's inverter through rl_cascin
        pairs += [(LINK["cascin"], "TRIG", dn, "CIN")] + [(LINK[op], "TRIG", LINK["cascin"], "TRIG")
                                                          for op in sorted({r.op for r in d.races[1:]})]
    for a, na, b, nb in pairs:
        if src.pin_x(a, na) != src.pin_x(b, nb):
            raise ToolError(f"{d.name}: the CDL chain breaks: {a}.{na} at x = {src.pin_x(a, na) * DBU:.2f} um, "
                            f"{b}.{nb} at x = {src.pin_x(b, nb) * DBU:.2f} um (align them with 'track')")


def _trans(p: Placed, w: int, h: int) -> db.Trans:
    flipped = p.flipped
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
    rows = (1 if len(d.races) > 1 else 0) + 1 + max(len(r.taps) for r in d.races)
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
    cascade = len(d.races) > 1
    for p, t in zip(placed, trans):
        if p.role == "pwr" and p.row == 0:
            pins["VDD"] = ("Metal2", _pin_box(src, p, "VDD", t))
            pins["VSS"] = ("Metal2", _pin_box(src, p, "VSS", t))
        elif p.cell == COLUMN[d.cdl]["start"] and p.lane == 0:
            pins["CLK"] = ("Metal2", _pin_box(src, p, "CLK", t))
        elif (p.cell == WTAC and not cascade) or p.cell == LINK["out"]:
            for net in d.outputs:
                pins[net] = ("Metal2", _pin_box(src, p, net, t))
        elif p.role in LINES:
            e = d.races[p.lane].taps[p.tap - 1][p.role]
            for name, pin in e.pins():
                pins[name] = ("Metal2", _pin_box(src, p, pin, t))
    probes: dict[str, tuple[str, db.Box]] = {}
    out_pin = COLUMN[d.cdl]["rails"][0][1]
    for p, t in zip(placed, trans):
        if p.lane == 0 and p.cell == WTAC:
            probes.update({net: ("Metal2", _pin_box(src, p, net, t)) for net in ("TL", "FL")})
        elif p.lane == 0 and p.role == "cdl" and p.tap:
            probes[f"TAP{p.tap}"] = ("Metal2", _pin_box(src, p, out_pin, t))
    missing = [n for n in d.ports if n not in pins]
    if missing:
        raise ToolError(f"{d.name}: no pin shape for {', '.join(missing)}")
    for net in d.ports:
        lay, box = pins[net]
        top.shapes(ly.layer(*L.ld(f"{lay}.pin"))).insert(box)
        top.shapes(ly.layer(*L.ld(f"{lay}.text"))).insert(db.Text(net, db.Trans(box.center())))
    top.shapes(ly.layer(*L.ld("prBoundary.boundary"))).insert(db.Box(0, 0, width, rows * h))
    gds = write_gds(ly, Path(out_gds))
    return TileLayout(d.name, gds, width, rows * h, rows, placed, pins, probes)


def with_probes(tl: TileLayout, out_gds: str | Path) -> Path:
    """A copy of the tile's GDS whose probes are labelled pins too (Magic then makes ports of
    them, so a simulation can watch the race lines and the taps); geometry unchanged."""
    from omsticks.layout.compact import write_gds
    L = kit.layers()
    ly = db.Layout()
    ly.read(str(tl.gds))
    top = ly.cell(tl.name)
    for net, (lay, box) in tl.probes.items():
        top.shapes(ly.layer(*L.ld(f"{lay}.pin"))).insert(box)
        top.shapes(ly.layer(*L.ld(f"{lay}.text"))).insert(db.Text(net, db.Trans(box.center())))
    return write_gds(ly, Path(out_gds))
