"""Originality proof: no cell of ours equals or contains a cell of the kit's sg13g2_stdcell.

For each cell of our GDS (its top cells, or the cells named), the flattened
Activ, GatPoly and Metal1 drawing geometry is compared with every cell of the
kit's ``sg13g2_stdcell.gds`` under all 8 orientations (R0, R90, R180, R270 and
the mirrored M0, M45, M90, M135, KLayout's names):

* **equal**: with the bounding boxes of the three-layer union aligned, the XOR
  of each of the three layers is empty (a pure copy, moved by any amount);
* **contains**: the kit cell has all three layers non-empty and, at some
  offset, kit NOT ours is empty on all three layers (a copy with shapes
  added).  Offsets tried are those that put a vertex of the kit cell's Activ
  onto a vertex of our Activ, so a copy moved by any amount on any grid is
  found as long as one Activ corner of it survives the merge with what was
  added.

Cheap filters (areas, bounding-box sizes) run before any XOR.  Layer numbers
come from the kit's layer table (``kit.layers()``); everything is compared in
the kit GDS's database unit.
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from omsticks import kit
from omsticks.errors import ToolError
from omsticks.result import Result

LAYERS = ("Activ", "GatPoly", "Metal1")
KIT_GDS = f"{kit.STDCELL}/gds/sg13g2_stdcell.gds"
STEP = "xor"

# KLayout's 8 fixed orientations: (name, rotation code, mirror)
ORIENTATIONS = [(str(db.Trans(r, m, 0, 0)).split()[0].upper(), r, m)
                for m in (False, True) for r in range(4)]


@dataclass
class Shapes:
    """The three layers of one cell (merged), in kit database units."""
    name: str
    regions: tuple[db.Region, ...]
    areas: tuple[int, ...]
    bbox: db.Box                       # of the three-layer union

    @property
    def all_nonempty(self) -> bool:
        return all(not r.is_empty() for r in self.regions)


def _shapes(name: str, regions: list[db.Region]) -> Shapes:
    regs = tuple(r.merged() for r in regions)
    bbox = db.Box()
    for r in regs:
        bbox += r.bbox()
    return Shapes(name, regs, tuple(r.area() for r in regs), bbox)


def _layer_indexes(layout: db.Layout) -> list[int | None]:
    tab = kit.layers()
    out = []
    for name in LAYERS:
        l, d = tab.ld(name)
        out.append(layout.find_layer(l, d))
    return out


def _cell_shapes(layout: db.Layout, cell: db.Cell, scale: float) -> Shapes:
    regs = []
    for li in _layer_indexes(layout):
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        if scale != 1.0:
            r = r.transformed(db.ICplxTrans(scale))
        regs.append(r)
    return _shapes(cell.name, regs)


@dataclass
class KitCell:
    name: str
    orient: list[tuple[str, Shapes]]   # one per orientation
    areas: tuple[int, ...]
    size: tuple[int, int]              # union bbox width, height (R0)


@lru_cache(maxsize=4)
def _kit_cells(path: str) -> tuple[float, tuple[KitCell, ...]]:
    ly = db.Layout()
    ly.read(path)
    out = []
    for c in ly.each_cell():
        base = _cell_shapes(ly, c, 1.0)
        if all(a == 0 for a in base.areas):
            continue
        orient = []
        for oname, rot, mir in ORIENTATIONS:
            t = db.Trans(rot, mir, 0, 0)
            orient.append((oname, _shapes(c.name, [r.transformed(t) for r in base.regions])))
        out.append(KitCell(c.name, orient, base.areas, (base.bbox.width(), base.bbox.height())))
    out.sort(key=lambda k: k.name)
    return ly.dbu, tuple(out)


def kit_gds(root=None) -> Path:
    return kit.kit_file(KIT_GDS, root)


def _vertices(region: db.Region) -> list[db.Point]:
    pts = []
    for p in region.each():
        pts.extend(p.each_point_hull())
        for h in range(p.holes()):
            pts.extend(p.each_point_hole(h))
    return pts


def _contained_at(k: Shapes, ours: Shapes, d: db.Vector) -> bool:
    t = db.Trans(d)
    for kr, orr in zip(k.regions, ours.regions):
        if not (kr.transformed(t) - orr).is_empty():
            return False
    return True


def _equal_at(k: Shapes, ours: Shapes, d: db.Vector) -> bool:
    t = db.Trans(d)
    return all((kr.transformed(t) ^ orr).is_empty() for kr, orr in zip(k.regions, ours.regions))


def _boxes(region: db.Region) -> list[tuple[int, int, int, int]]:
    return [(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.each())]


def _boxes_fit(kboxes, oboxes, dx: int, dy: int) -> bool:
    """Necessary for containment: every kit polygon, being connected, moved by
    (dx, dy) lies inside one merged polygon of ours, so inside its bbox."""
    for l, b, r, t in kboxes:
        l, b, r, t = l + dx, b + dy, r + dx, t + dy
        for ol, ob, or_, ot in oboxes:
            if ol <= l and ob <= b and r <= or_ and t <= ot:
                break
        else:
            return False
    return True


def _find_containment(k: Shapes, ours: Shapes, our_pts, our_boxes) -> db.Vector | None:
    """An offset d with k moved by d inside ours on all three layers, or None."""
    kb, ob = k.bbox, ours.bbox
    # d must keep the moved kit bbox inside ours
    lo_x, hi_x = ob.left - kb.left, ob.right - kb.right
    lo_y, hi_y = ob.bottom - kb.bottom, ob.top - kb.top
    if lo_x > hi_x or lo_y > hi_y:
        return None
    kpts = [(p.x, p.y) for p in _vertices(k.regions[0])]
    votes: dict[tuple[int, int], int] = {}
    for px, py in kpts:
        for qx, qy in our_pts:
            dx, dy = qx - px, qy - py
            if lo_x <= dx <= hi_x and lo_y <= dy <= hi_y:
                votes[(dx, dy)] = votes.get((dx, dy), 0) + 1
    kboxes = [_boxes(r) for r in k.regions]
    # most-voted offsets first: a copy puts most of its corners on ours
    for (dx, dy), _ in sorted(votes.items(), key=lambda kv: -kv[1]):
        if not all(_boxes_fit(kbs, obs, dx, dy) for kbs, obs in zip(kboxes, our_boxes)):
            continue
        d = db.Vector(dx, dy)
        if _contained_at(k, ours, d):
            return d
    return None


def compare(ours: Shapes, kit_cells) -> tuple[str, str, str, db.Vector] | None:
    """(kind, kit cell, orientation, offset) of the first kit cell ours equals or contains."""
    ow, oh = ours.bbox.width(), ours.bbox.height()
    # 1. equality: same areas, same bbox size (either way round), XOR at aligned bboxes
    for kc in kit_cells:
        if kc.areas != ours.areas or sorted(kc.size) != sorted((ow, oh)):
            continue
        for oname, ks in kc.orient:
            if (ks.bbox.width(), ks.bbox.height()) != (ow, oh):
                continue
            d = ours.bbox.p1 - ks.bbox.p1
            if _equal_at(ks, ours, d):
                return "equals", kc.name, oname, d
    # 2. containment, largest kit cells first (so the report names the biggest copy)
    our_pts = None
    for kc in sorted(kit_cells, key=lambda k: -sum(k.areas)):
        if not kc.orient[0][1].all_nonempty:
            continue
        if any(a < b for a, b in zip(ours.areas, kc.areas)):
            continue
        if max(kc.size) > max(ow, oh) or min(kc.size) > min(ow, oh):
            continue
        if our_pts is None:
            our_pts = [(p.x, p.y) for p in _vertices(ours.regions[0])]
            our_boxes = [_boxes(r) for r in ours.regions]
        for oname, ks in kc.orient:
            if ks.bbox.width() > ow or ks.bbox.height() > oh:
                continue
            d = _find_containment(ks, ours, our_pts, our_boxes)
            if d is not None:
                kind = "equals" if _equal_at(ks, ours, d) else "contains"
                return kind, kc.name, oname, d
    return None


def check_original(gds, cells=None, kit_path=None) -> list[Result]:
    """One Result per cell of ``gds`` (its top cells, or ``cells``): ok unless it
    equals or contains a cell of the kit's sg13g2_stdcell."""
    gds = Path(gds)
    if not gds.is_file():
        raise ToolError(f"{gds}: no such GDS file")
    kp = str(kit_path or kit_gds())
    kdbu, kit_cells = _kit_cells(kp)
    ly = db.Layout()
    ly.read(str(gds))
    if cells:
        targets = []
        for n in cells:
            c = ly.cell(n)
            if c is None:
                raise ToolError(f"{gds}: no cell named '{n}'")
            targets.append(c)
    else:
        targets = list(ly.top_cells())
    scale = ly.dbu / kdbu
    out = []
    for c in targets:
        t0 = time.perf_counter()
        ours = _cell_shapes(ly, c, scale)
        hit = compare(ours, kit_cells)
        dt = time.perf_counter() - t0
        if hit is None:
            out.append(Result(c.name, STEP, True, dt,
                              reason=f"no kit cell equal or contained ({len(kit_cells)} kit cells x 8 orientations)"))
        else:
            kind, kname, oname, d = hit
            out.append(Result(
                c.name, STEP, False, dt,
                reason=f"{kind} kit cell {kname} ({oname}, offset {d.x * kdbu:.3f},{d.y * kdbu:.3f} um) "
                       f"on {'+'.join(LAYERS)}",
                outputs={"kind": kind, "kit_cell": kname, "orientation": oname,
                         "offset_um": (d.x * kdbu, d.y * kdbu)}))
    return out


def add_parser(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser(
        "xor", help="prove no cell equals or contains a kit sg13g2_stdcell cell (Activ, GatPoly, Metal1)")
    p.add_argument("gds", metavar="GDS")
    p.add_argument("--cell", action="append", dest="cells", metavar="NAME",
                   help="check this cell (repeatable); default: the top cells")
    p.set_defaults(func=run)
    return p


def run(args) -> int:
    results = check_original(args.gds, args.cells)
    for r in results:
        print(r.line(), flush=True)
    return 0 if all(r.ok for r in results) else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="omsticks")
    sub = ap.add_subparsers(dest="cmd", required=True)
    add_parser(sub)
    args = ap.parse_args(argv)
    try:
        return args.func(args)
    except ToolError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
