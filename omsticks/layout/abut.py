"""Abutment arrays and tap sandwiches of compacted cells (for the DRC of abutment).

Cells are placed on their prBoundary pitch; odd rows are mirrored about their
horizontal centre line so that neighbouring rows share a rail, as rows of a
standard-cell block do.
"""
from __future__ import annotations

import klayout.db as db

from omsticks import kit
from omsticks.errors import ToolError


def _boundary(cell: db.Cell, layout: db.Layout) -> db.Box:
    L = kit.layers()
    li = layout.find_layer(*L.ld("prBoundary.boundary"))
    if li is None or cell.shapes(li).is_empty():
        raise ToolError(f"cell {cell.name} has no prBoundary: cannot abut it")
    return cell.bbox_per_layer(li)




def row(layout: db.Layout, name: str, cells: list[db.Cell]) -> db.Cell:
    """Cells side by side, left to right, on their boundaries."""
    top = layout.create_cell(name)
    x = 0
    for c in cells:
        b = _boundary(c, layout)
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Point(x - b.left, -b.bottom))))
        x += b.width()
    return top


def grid(layout: db.Layout, name: str, cell: db.Cell, nx: int, ny: int) -> db.Cell:
    """nx columns by ny rows of one cell; odd rows mirrored so that rails are shared."""
    top = layout.create_cell(name)
    b = _boundary(cell, layout)
    for j in range(ny):
        for i in range(nx):
            x = i * b.width() - b.left
            if j % 2 == 0:
                t = db.Trans(db.Point(x, j * b.height() - b.bottom))
            else:
                # mirror about x-axis (M0), then move up so the cell's bottom edge is on top
                t = db.Trans(db.Trans.M0, db.Vector(x, (j + 1) * b.height() + b.bottom))
            top.insert(db.CellInstArray(cell.cell_index(), t))
    return top

