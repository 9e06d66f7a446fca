"""Control cells for the sign-off wrappers: one clean nMOS device and broken copies.

Every size is derived from the kit's rule table (``omsticks.kit.rules()``) and every
layer from the kit's layer table (``omsticks.kit.layers()``); no number is retyped.

The clean cell ``ctl_nmos`` is an sg13_lv_nmos with one source and one drain contact,
a poly gate contacted beside the channel, and a ptap (substrate tap) on its left.
Pins D, G, S, B are Metal1 pin shapes with text on Metal1.text.

Broken copies (same top name, so one schematic serves all):
  * ``spacing``    : an extra Metal1 shape at M1.b minus one grid step from the B pad
  * ``nocontact``  : the drain contact removed
Broken schematics:
  * ``wrong_w``    : W larger by 2x
  * ``swapped``    : gate and source pins swapped on the device
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from omsticks import kit

TOP = "ctl_nmos"


@dataclass
class Geometry:
    w: float     # channel width, um
    l: float     # channel length, um


def _up(x: float, grid: float) -> float:
    """Round up to the grid (against float noise)."""
    return round(math.ceil(round(x / grid, 6)) * grid, 6)


def _len_for_area(area: float, width: float, grid: float) -> float:
    return _up(area / width, grid)


def build_layout(variant: str = "clean") -> tuple[db.Layout, Geometry]:
    """Build the control layout; variant in ('clean', 'spacing', 'nocontact', 'notap')."""
    if variant not in ("clean", "spacing", "nocontact", "notap"):
        raise ValueError(variant)
    L = kit.layers()
    R = kit.rules()
    g = R.grid
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)

    def li(name):
        a, b = L.ld(name)
        return ly.layer(a, b)

    activ, poly, cont, m1 = li("Activ"), li("GatPoly"), li("Cont"), li("Metal1")
    m1pin, m1txt, psd = li("Metal1.pin"), li("Metal1.text"), li("pSD")

    def box(layer, x0, y0, x1, y1):
        top.shapes(layer).insert(db.DBox(x0, y0, x1, y1))

    def pin(name, x0, y0, x1, y1):
        box(m1pin, x0, y0, x1, y1)
        top.shapes(m1txt).insert(db.DText(name, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))

    cnt = R["Cnt.a"]                     # contact size
    cenc = R["Cnt.c"]                    # Activ enclosure of Cont
    lch = R["Gat.a"]                     # channel length = min gate length
    w = _up(cnt + 2 * cenc, g)           # narrowest width that takes a contact
    sd = _up(max(cenc + cnt + R["Cnt.f"], R["Act.c"]), g)   # source/drain extension
    endcap = R["M1.c1"]
    m1len = max(_len_for_area(R["M1.d"], cnt, g), cnt + 2 * endcap)

    # nMOS active, channel in x between sd and sd+lch
    ax0, ax1 = 0.0, round(2 * sd + lch, 6)
    box(activ, ax0, 0.0, ax1, w)
    gx0, gx1 = sd, round(sd + lch, 6)

    # S/D contacts, Metal1 pads running down from the contact
    cy0, cy1 = cenc, round(cenc + cnt, 6)
    sx0 = cenc
    dx0 = round(ax1 - cenc - cnt, 6)
    pads = {}
    for name, x0 in (("S", sx0), ("D", dx0)):
        x1 = round(x0 + cnt, 6)
        if not (variant == "nocontact" and name == "D"):
            box(cont, x0, cy0, x1, cy1)
        ytop = round(cy1 + endcap, 6)
        ybot = round(ytop - m1len, 6)
        box(m1, x0, ybot, x1, ytop)
        pin(name, x0, ybot, x1, ytop)
        pads[name] = (x0, ybot, x1, ytop)
    sd_m1_top = round(cy1 + endcap, 6)

    # gate: poly from Gat.c below Activ up to a contact pad above Activ
    penc = R["Cnt.d"]                    # GatPoly enclosure of Cont
    gcy0 = _up(max(w + R["Cnt.e"], sd_m1_top + R["M1.b"] + endcap), g)
    gcx_mid = (gx0 + gx1) / 2
    gcx0 = round(_up(gcx_mid - cnt / 2, g), 6)
    gcx1 = round(gcx0 + cnt, 6)
    gcy1 = round(gcy0 + cnt, 6)
    box(poly, gx0, -R["Gat.c"], gx1, gcy0)
    box(poly, gcx0 - penc, gcy0 - penc, gcx1 + penc, gcy1 + penc)
    box(cont, gcx0, gcy0, gcx1, gcy1)
    gm1y0 = round(gcy0 - endcap, 6)
    box(m1, gcx0, gm1y0, gcx1, round(gm1y0 + m1len, 6))
    pin("G", gcx0, gm1y0, gcx1, round(gm1y0 + m1len, 6))

    if variant == "notap":          # no substrate tap at all: LU.b must fire
        return ly, Geometry(w=w, l=lch)

    # ptap on the left: Activ under pSD, contact, Metal1 pad labelled B
    tap_h = max(_len_for_area(R["Act.d"], cnt + 2 * cenc, g), cnt + 2 * cenc)
    gap = _up(max(R["Act.b"], R["pSD.c"] + R["pSD.d"]), g)
    tx1 = round(ax0 - gap, 6)
    tx0 = round(tx1 - (cnt + 2 * cenc), 6)
    ty0 = 0.0
    ty1 = round(ty0 + tap_h, 6)
    box(activ, tx0, ty0, tx1, ty1)
    pe = R["pSD.c"]
    box(psd, tx0 - pe, ty0 - pe, tx1 + pe, ty1 + pe)
    tcx0 = round(tx0 + cenc, 6)
    tcy0 = round(ty0 + cenc, 6)
    box(cont, tcx0, tcy0, tcx0 + cnt, tcy0 + cnt)
    bx0, bx1 = tcx0, round(tcx0 + cnt, 6)
    by1 = round(tcy0 + cnt + endcap, 6)
    by0 = round(by1 - m1len, 6)
    box(m1, bx0, by0, bx1, by1)
    pin("B", bx0, by0, bx1, by1)

    if variant == "spacing":
        # a Metal1 shape one grid step closer than M1.b to the B pad
        sp = round(R["M1.b"] - g, 6)
        ex1 = round(bx0 - sp, 6)
        box(m1, ex1 - cnt, by0, ex1, by1)

    return ly, Geometry(w=w, l=lch)


def write_gds(path: Path, variant: str = "clean") -> Geometry:
    ly, geo = build_layout(variant)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return geo


def _fmt(x: float) -> str:
    return f"{x:.3f}".rstrip("0").rstrip(".") + "u"


def cdl_text(geo: Geometry, variant: str = "clean") -> str:
    """CDL for the KLayout LVS deck: an M device line."""
    w = geo.w * 2 if variant == "wrong_w" else geo.w
    pins = "D G S B" if variant != "swapped" else "D S G B"
    return (f".SUBCKT {TOP} D G S B\n"
            f"M1 {pins} sg13_lv_nmos W={_fmt(w)} L={_fmt(geo.l)} ng=1 m=1\n"
            f".ENDS\n")


def spice_text(geo: Geometry, variant: str = "clean") -> str:
    """X-line SPICE for netgen."""
    w = geo.w * 2 if variant == "wrong_w" else geo.w
    pins = "D G S B" if variant != "swapped" else "D S G B"
    return (f".subckt {TOP} D G S B\n"
            f"XM1 {pins} sg13_lv_nmos w={_fmt(w)} l={_fmt(geo.l)} ng=1 m=1\n"
            f".ends\n")


def build_all(out: Path) -> dict[str, Path]:
    """Write every control into ``out``; returns name -> path."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    files: dict[str, Path] = {}
    geo = None
    for v in ("clean", "spacing", "nocontact"):
        p = out / v / f"{TOP}.gds"
        geo = write_gds(p, v) if v == "clean" else (write_gds(p, v) or geo)
        files[f"gds_{v}"] = p
    for v in ("clean", "wrong_w", "swapped"):
        c = out / f"{TOP}_{v}.cdl"
        c.write_text(cdl_text(geo, v))
        files[f"cdl_{v}"] = c
        s = out / f"{TOP}_{v}.spice"
        s.write_text(spice_text(geo, v))
        files[f"spice_{v}"] = s
    return files


if __name__ == "__main__":
    import sys
    for k, v in build_all(Path(sys.argv[1] if len(sys.argv) > 1 else "build/controls")).items():
        print(k, v)
