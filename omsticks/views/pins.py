"""A cell's pins and metal, read from its layout or from its LEF (one ``CellView`` type).

``view_from_layout`` reads the ``Metal1.pin``/``Metal2.pin`` boxes named by ``*.text`` labels
and all Metal1/Via1/Metal2; a pin is all the metal of its layer joined to the pin shape (the
GDS pin shape is a rectangle around the label, which is what Magic needs for a port).
``view_from_lef`` reads one MACRO: SIZE, SITE, PIN ports, OBS.  ``directions`` tells a pin's
LEF direction from the schematic.  Pin access (``omsticks.signoff.pinaccess``) counts access
points on either view; the LEF writer (``omsticks.views.lef``) writes from the layout view.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from omsticks import kit
from omsticks.errors import InputError, ToolError

POWER_NETS = {"VDD": "POWER", "VSS": "GROUND"}
METALS = ("Metal1", "Via1", "Metal2")
DBU = 0.001

@dataclass
class CellView:
    """A cell as pin access sees it; all boxes in dbu (1 nm)."""
    name: str
    width: int
    height: int
    template: str
    pins: dict[str, list[tuple[str, db.Box]]] = field(default_factory=dict)   # net -> [(layer, box)]
    metal: dict[str, db.Region] = field(default_factory=dict)                 # layer -> all shapes
    source: str = ""



def boxes(region: db.Region) -> list[db.Box]:
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_simple if hasattr(db.Polygon, "TD_simple") else 0):
            out.append(t.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))



def view_from_layout(gds: str | Path | db.Layout, cell: str, template: str) -> CellView:
    """Read pins (``Metal1.pin``/``Metal2.pin`` boxes named by ``*.text`` labels) and metal."""
    L = kit.layers()
    if isinstance(gds, db.Layout):
        ly = gds
    else:
        ly = db.Layout()
        ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ToolError(f"{gds}: no cell '{cell}'")
    f = ly.dbu / DBU

    def region(key):
        li = ly.find_layer(*L.ld(key))
        if li is None:
            return db.Region()
        r = db.Region(top.begin_shapes_rec(li))
        return r.transformed(db.ICplxTrans(f)) if f != 1 else r

    v = CellView(cell, 0, 0, template, source=str(gds))
    bl = ly.find_layer(*L.ld("prBoundary.boundary"))
    bb = db.Region(top.begin_shapes_rec(bl)).bbox() if bl is not None else top.bbox()
    bb = bb.transformed(db.ICplxTrans(f)) if f != 1 else bb
    v.width, v.height = bb.width(), bb.height()
    for k in METALS:
        v.metal[k] = region(k).merged()
    for lay in ("Metal1", "Metal2"):
        pins = region(f"{lay}.pin")
        ti = ly.find_layer(*L.ld(f"{lay}.text"))
        texts = []
        if ti is not None:
            it = top.begin_shapes_rec(ti)
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    p = it.trans() * s.text.trans.disp
                    texts.append((s.text.string, db.Point(round(p.x * f), round(p.y * f))))
                it.next()
        for poly in pins.each():
            box = poly.bbox()
            names = sorted({t for t, p in texts if box.contains(p)})
            # the pin is all the metal of this layer joined to the pin shape (the GDS pin
            # shape is a rectangle around the label, which is what Magic needs for a port)
            whole = v.metal[lay].interacting(db.Region(box))
            for n in names:
                for b in boxes(whole) or [box]:
                    v.pins.setdefault(n, []).append((lay, b))
    return v


_NUM = r"[-+]?\d+(?:\.\d+)?"


def view_from_lef(text: str, cell: str | None = None, template: str | None = None,
                  path: str = "<lef>") -> CellView:
    """Read one MACRO (the first, or ``cell``) of a LEF text: SIZE, SITE, PIN ports, OBS."""
    lines = text.splitlines()
    i = 0
    v = None
    layer = None
    mode = None     # "pin", "obs"
    pin = None
    for no, raw in enumerate(lines, 1):
        s = raw.split("#", 1)[0].strip()
        if not s:
            continue
        tok = s.rstrip(";").split()
        kw = tok[0].upper()
        if v is None:
            if kw == "MACRO" and len(tok) > 1 and (cell is None or tok[1] == cell):
                v = CellView(tok[1], 0, 0, template or "", source=path)
            continue
        if kw == "END" and len(tok) > 1 and tok[1] == v.name:
            break
        if kw == "SIZE":
            m = re.match(rf"SIZE\s+({_NUM})\s+BY\s+({_NUM})", s, re.I)
            if not m:
                raise InputError(path, no, 1, f"unreadable SIZE: '{s}'")
            v.width, v.height = round(float(m.group(1)) / DBU), round(float(m.group(2)) / DBU)
        elif kw == "SITE" and template is None:
            v.template = {"omsticks_slice": "slice", "omsticks_row": "row"}.get(tok[1], tok[1])
        elif kw == "PIN":
            mode, pin = "pin", tok[1]
        elif kw == "OBS":
            mode, pin = "obs", None
        elif kw == "END" and mode == "pin" and len(tok) > 1 and tok[1] == pin:
            mode, pin = None, None
        elif kw == "END" and mode == "obs" and len(tok) == 1:
            mode = None
        elif kw == "LAYER":
            layer = tok[1]
        elif kw == "RECT":
            nums = re.findall(_NUM, s[4:])
            if len(nums) != 4:
                raise InputError(path, no, raw.upper().find("RECT") + 1, f"RECT needs 4 numbers: '{s}'")
            x1, y1, x2, y2 = (round(float(n) / DBU) for n in nums)
            box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
            if layer not in METALS:
                continue
            v.metal.setdefault(layer, db.Region()).insert(box)
            if mode == "pin" and layer in ("Metal1", "Metal2"):
                v.pins.setdefault(pin, []).append((layer, box))
    if v is None:
        raise InputError(path, 1, 1, f"no MACRO {cell or ''}".rstrip())
    for k in METALS:
        v.metal[k] = v.metal.get(k, db.Region()).merged()
    return v



def directions(pins: list[str], devices) -> dict[str, str]:
    """INPUT for a port that only reaches gates, OUTPUT for one on a drain or source, FEEDTHRU
    for one that reaches no device of the cell (a line that passes through it, as the link
    row's CO in rl_lnka)."""
    out = {}
    for p in pins:
        if p in POWER_NETS:
            out[p] = "INOUT"
            continue
        on_sd = any(p in (d.d, d.s) for d in devices)
        on_g = any(p == d.g for d in devices)
        if on_sd:
            out[p] = "OUTPUT"
        elif on_g:
            out[p] = "INPUT"
        else:
            out[p] = "FEEDTHRU"
    return out

