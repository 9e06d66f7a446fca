"""Pin access: every signal pin has at least two legal Metal2 access points.

An *access point* of a pin is a point (x, y) with x on one of the template's declared
Metal2 tracks (``template.Template.tracks(cell width)``) and y on the template's
horizontal routing grid (Metal1 pitch = height / ``Y_TRACKS``, first track half a
pitch above the bottom edge) -- or, for a horizontal Metal1 pin, the pin's centre line.

The point is *legal* when a router can land there on Metal2 without breaking a rule:

* on a Metal1 pin: a Via1 cut (``V1.a``) centred on the point, with the centre inside
  the pin's Metal1; its Metal1 pad (the cut grown by ``V1.c1`` along the pin and ``V1.c``
  across) keeps ``M1.b`` to every Metal1 shape not connected to the pin and touches none;
  its Metal2 pad (the cut grown by ``M2.c1`` along the track and ``M2.c`` across) keeps
  ``Mn.b`` to every Metal2 shape not connected to the pin and touches none; the cut keeps
  ``V1.b`` to other Via1 cuts;
* on a Metal2 pin: the pin shape is centred on the track (pins sit on the declared
  tracks) and the point lies inside it; the Metal2 landing pad (as above) keeps ``Mn.b``
  to Metal2 not connected to the pin;
* the pads stay inside the cell's width (a neighbour may sit right beside it).

"Connected" means joined through Metal1, Via1 and Metal2 shapes (touching or
overlapping) to the pin's own shapes.  A signal pin with no legal point is reported as
*reachable only through Metal1*; one with fewer than ``MIN_POINTS`` as too few.

The same count runs on two views of a cell -- the layout (``*.pin`` shapes, labels on
``*.text``, all Metal1/Via1/Metal2) and its LEF (PIN ports and OBS) -- and the two sets
of points must agree, and so must each pin's shapes, layer by layer (``check``).  All rule
values come from ``omsticks.kit``.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from omsticks import kit
from omsticks.layout import template as tmpl
from omsticks.result import Result
from omsticks.views.pins import DBU, METALS, POWER_NETS, CellView

MIN_POINTS = 2
Y_TRACKS = 9          # Metal1 tracks per cell height (docs/template.md: 9 x 0.42 um)


@dataclass(frozen=True)
class Point:
    net: str
    layer: str      # layer of the pin shape it lands on
    x: int          # dbu
    y: int

    def __str__(self) -> str:
        return f"{self.net}@{self.layer}({self.x * DBU:.3f},{self.y * DBU:.3f})"


# ------------------------------------------------------------------ counting

class _Rules:
    def __init__(self):
        r = kit.rules()
        u = lambda x: round(x / DBU)  # noqa: E731
        self.v1_a, self.v1_b, self.v1_c, self.v1_c1 = u(r["V1_a"]), u(r["V1_b"]), u(r["V1_c"]), u(r["V1_c1"])
        self.m1_b = u(r["M1_b"])
        self.m2_b, self.m2_c, self.m2_c1 = u(r["Mn_b"]), u(r["M2_c"]), u(r["M2_c1"])


def _connected(v: CellView, net: str) -> dict[str, db.Region]:
    """Metal of each layer joined to the pin shapes of ``net`` (through Via1)."""
    seed = {k: db.Region() for k in METALS}
    for lay, box in v.pins.get(net, []):
        seed[lay].insert(box)
    got = {k: v.metal[k].interacting(seed[k]) + seed[k] for k in METALS}
    while True:
        n0 = sum(r.count() for r in got.values())
        via = v.metal["Via1"].interacting(got["Metal1"]) + v.metal["Via1"].interacting(got["Metal2"])
        got["Via1"] = (got["Via1"] + via).merged()
        for k in ("Metal1", "Metal2"):
            got[k] = (got[k] + v.metal[k].interacting(got["Via1"]) + v.metal[k].interacting(got[k])).merged()
        if sum(r.count() for r in got.values()) == n0:
            return got


def _clear(pad: db.Box, others: db.Region, space: int) -> bool:
    """``pad`` touches nothing of ``others`` and keeps ``space`` (Euclidean) to it."""
    p = db.Region(pad)
    if not p.interacting(others).is_empty() or not (p & others).is_empty():
        return False
    return p.separation_check(others, space).is_empty()


def y_grid(v: CellView) -> list[int]:
    t = tmpl.get(v.template or "slice")
    pitch = round(t.height / Y_TRACKS / DBU)
    g = round(kit.rules().grid / DBU)
    n = max(1, round(v.height / pitch))
    return [round((pitch // 2 + j * pitch) / g) * g for j in range(n)]


def tracks(v: CellView) -> list[int]:
    t = tmpl.get(v.template or "slice")
    return [round(x / DBU) for x in t.tracks(v.width * DBU)]


def access_points(v: CellView) -> dict[str, list[Point]]:
    """Legal access points of every signal pin (power pins are skipped)."""
    R = _Rules()
    out: dict[str, list[Point]] = {}
    xs, ys = tracks(v), y_grid(v)
    half = R.v1_a // 2
    for net in sorted(v.pins):
        if net in POWER_NETS:
            continue
        own = _connected(v, net)
        other = {k: (v.metal[k] - own[k]).merged() for k in METALS}
        pts = set()
        for lay, box in v.pins[net]:
            horizontal = box.width() >= box.height()
            if lay == "Metal1":
                cand_y = [box.center().y] if horizontal else [y for y in ys if box.bottom <= y <= box.top]
                for x in xs:
                    if not (box.left <= x <= box.right):
                        continue
                    for y in cand_y:
                        cut = db.Box(x - half, y - half, x + half, y + half)
                        ex, ey = (R.v1_c1, R.v1_c) if horizontal else (R.v1_c, R.v1_c1)
                        m1 = cut.enlarged(ex, ey)
                        m2 = cut.enlarged(R.m2_c, R.m2_c1)
                        if m1.left < 0 or m1.right > v.width or m2.left < 0 or m2.right > v.width:
                            continue
                        if (_clear(m1, other["Metal1"], R.m1_b) and _clear(m2, other["Metal2"], R.m2_b)
                                and _clear(cut, other["Via1"], R.v1_b)):
                            pts.add(Point(net, lay, x, y))
            else:
                x = box.center().x
                if x not in xs:
                    continue          # a Metal2 pin off its track has no access points
                for y in ys:
                    if not (box.bottom <= y <= box.top):
                        continue
                    m2 = db.Box(x - half, y - half, x + half, y + half).enlarged(R.m2_c, R.m2_c1)
                    if m2.left < 0 or m2.right > v.width:
                        continue
                    if _clear(m2, other["Metal2"], R.m2_b):
                        pts.add(Point(net, lay, x, y))
        out[net] = sorted(pts, key=lambda p: (p.x, p.y, p.layer))
    return out


def problems(v: CellView, expect: list[str] | None = None) -> list[str]:
    """What is wrong with one view: missing pins, pins with too few points."""
    pts = access_points(v)
    bad = []
    for net in expect or []:
        if net not in v.pins:
            bad.append(f"pin {net} missing")
    for net, p in pts.items():
        if not p:
            bad.append(f"pin {net} reachable only through Metal1 (no legal Metal2 access point)")
        elif len(p) < MIN_POINTS:
            bad.append(f"pin {net} has {len(p)} legal Metal2 access point(s), needs {MIN_POINTS}")
    return bad


def shape_differences(layout_view: CellView, lef_view: CellView) -> list[str]:
    """Each pin's shapes, layer by layer, must cover the same area in the LEF as in the
    layout (a LEF rectangle off the layout's metal is a port a router lands on in vain,
    even where the access-point counts still agree); one line per pin and layer that
    differs, with the first differing box."""
    bad = []
    for net in sorted(set(layout_view.pins) | set(lef_view.pins)):
        for lay in ("Metal1", "Metal2"):
            ra = db.Region([b for l, b in layout_view.pins.get(net, []) if l == lay]).merged()
            rb = db.Region([b for l, b in lef_view.pins.get(net, []) if l == lay]).merged()
            x = ra ^ rb
            if not x.is_empty():
                b = x.bbox()
                where = f"({b.left * DBU:.3f},{b.bottom * DBU:.3f})-({b.right * DBU:.3f},{b.top * DBU:.3f})"
                lef_only = not (rb - ra).is_empty()
                bad.append(f"pin {net}: {lay} shape differs between LEF and layout around {where} "
                           f"({'LEF has metal the layout lacks' if lef_only else 'LEF lacks layout metal'}; "
                           f"regenerate the LEF from the layout)")
    return bad


def check(layout_view: CellView, lef_view: CellView, expect: list[str] | None = None,
          cell: str | None = None) -> Result:
    """Pin access counted on the layout and on the LEF; both must pass and agree."""
    import time
    t0 = time.monotonic()
    a, b = access_points(layout_view), access_points(lef_view)
    bad = [f"layout: {p}" for p in problems(layout_view, expect)]
    bad += [f"LEF: {p}" for p in problems(lef_view, expect)]
    for net in sorted(set(a) | set(b)):
        sa, sb = set(a.get(net, [])), set(b.get(net, []))
        if sa != sb:
            only_a = sorted(sa - sb, key=str)
            only_b = sorted(sb - sa, key=str)
            bad.append(f"pin {net}: LEF and layout disagree ({len(sb)} vs {len(sa)} points; "
                       f"layout only {', '.join(map(str, only_a[:3])) or '-'}; "
                       f"LEF only {', '.join(map(str, only_b[:3])) or '-'})")
    bad += shape_differences(layout_view, lef_view)
    counts = {n: len(p) for n, p in a.items()}
    ok = not bad
    reason = ("; ".join(bad) if bad else
              "access points " + ", ".join(f"{n}={c}" for n, c in counts.items()) + " (LEF = layout)")
    return Result(cell or layout_view.name, "pin-access", ok, time.monotonic() - t0, counts=counts,
                  reason=reason,
                  outputs={"layout": a, "lef": b})
