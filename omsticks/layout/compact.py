"""The compactor: a parsed stick grid to DRC-clean polygons, with klayout.db.

Method: virtual-grid compaction with a constraint graph (as in the classic stick
compactors, and LibreCell's lclayout in spirit).  Every grid column has an x and every
grid row a y, unknown.  Every point and every stick segment between two neighbouring
points becomes a rectangle whose edges are a grid line plus a fixed offset (half a
wire width, a contact pad, a gate length...), all read from the kit's rule table.
A spacing rule between two rectangles is then a *difference constraint* between two
grid lines (x_j - x_i >= d).  We solve for the smallest coordinates with a longest-path
(Bellman-Ford) pass over the constraint graph, check every pair of rectangles against
the rule table, add a constraint for each pair that is too close (in x or y, whichever
needs the smaller push), and repeat until no pair is too close.  Minimum areas are met
by growing the pads of a small shape and solving again.  Templates add fixed lines
(rails at y = 0 and y = height, Metal2 columns on their tracks, the cell width on the
site grid, the NWell edge).  Everything is integer (units of the kit's 5 nm grid) and
iterated in a fixed order, so the same stick file gives the same GDS bytes.
"""
from __future__ import annotations

import math
import threading
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from omsticks import kit
from omsticks.layout import template as tmpl
from omsticks.errors import InputError, ToolError
from omsticks.layout.sticks import ACTIV, CUTS_FRONT, GATES, POLY, StickCell, diff_type, parse

# layer keys used inside the compactor -> kit layer names
LAYER = {"activ": "Activ", "poly": "GatPoly", "cont": "Cont", "m1": "Metal1",
         "via1": "Via1", "m2": "Metal2"}


@dataclass
class Rect:
    layer: str
    comp: int                 # physical component on this layer (same comp never spaced)
    cls: str                  # activ class: n, p, t, w; 'N'/'P' for a gate's Activ; else ""
    cl: int
    cr: int
    rb: int
    rt: int
    dl: int
    dr: int
    db: int
    dt: int
    owner: tuple = ()         # (r, c) of the gate that owns it, for gate exemptions
    pos: tuple = ()           # grid point (row from top, col) for messages
    node: bool = True
    boundary_free: str = ""   # sides that run to the cell edge: "l", "r", "b", "t"
    rail: bool = False        # a VDD/VSS rail (drawn at the template's rail width)
    rail_tap: bool = False    # row template: a tap (or its contact) centred on a rail

    def box(self, X, Y):
        return (X[self.cl] + self.dl, Y[self.rb] + self.db, X[self.cr] + self.dr, Y[self.rt] + self.dt)


@dataclass
class Compacted:
    cell: StickCell
    layout: db.Layout
    top: db.Cell
    width: float
    height: float
    seconds: float = 0.0
    iterations: int = 0
    pin_shapes: dict[str, list[tuple[str, db.Box]]] = field(default_factory=dict)
    grid: tuple[list[float], list[float]] = ((), ())   # um: x of each column, y of each row (row 1 first)


class Rules:
    """The rule values the compactor uses, in grid units, each read from the kit."""

    def __init__(self, root=None):
        r = kit.rules(root)
        self.grid = r.grid
        self.u = lambda v: int(math.ceil(round(v / self.grid, 6)))   # um -> grid units (up)
        self.h = lambda v: int(math.ceil(round(v / self.grid / 2, 6)))  # half, rounded up
        u, h = self.u, self.h
        self.r = r
        self.act_a, self.act_b, self.act_c = u(r["Act_a"]), u(r["Act_b"]), u(r["Act_c"])
        self.gat_a, self.gat_b, self.gat_c, self.gat_d = u(r["Gat_a"]), u(r["Gat_b"]), u(r["Gat_c"]), u(r["Gat_d"])
        self.cnt_a, self.cnt_b, self.cnt_c, self.cnt_d = u(r["Cnt_a"]), u(r["Cnt_b"]), u(r["Cnt_c"]), u(r["Cnt_d"])
        self.cnt_e, self.cnt_f = u(r["Cnt_e"]), u(r["Cnt_f"])
        self.m1_a, self.m1_b, self.m1_c1 = u(r["M1_a"]), u(r["M1_b"]), u(r["M1_c1"])
        self.m1_e = max(self.m1_b, u(r["M1_e"]))
        self.v1_a, self.v1_b, self.v1_c1 = u(r["V1_a"]), u(r["V1_b"]), u(r["V1_c1"])
        self.m2_a, self.m2_b, self.m2_c1 = u(r["Mn_a"]), u(r["Mn_b"]), u(r["M2_c1"])
        self.psd_c, self.psd_d, self.psd_d1 = u(r["pSD_c"]), u(r["pSD_d"]), u(r["pSD_d1"])
        self.psd_i, self.psd_j, self.psd_b = u(r["pSD_i"]), u(r["pSD_j"]), u(r["pSD_b"])
        self.nw_b, self.nw_c, self.nw_d, self.nw_e, self.nw_f = (u(r["NW_b"]), u(r["NW_c"]), u(r["NW_d"]),
                                                                  u(r["NW_e"]), u(r["NW_f"]))
        self.area = {"activ": r["Act_d"], "poly": r["Gat_e"], "m1": r["M1_d"], "m2": r["Mn_d"]}
        self.psd_area = r["pSD_k"]
        self.space = {"activ": self.act_b, "poly": self.gat_b, "cont": self.cnt_b, "m1": self.m1_b,
                      "via1": self.v1_b, "m2": self.m2_b}
        # Activ against Activ of another type: the wells and implants between them
        A = self.act_b
        nw_np = max(A, self.nw_c + self.nw_d, self.psd_c + self.psd_d)
        self.act_cls = {
            ("n", "n"): A, ("p", "p"): A, ("t", "t"): A, ("w", "w"): A,
            ("n", "p"): nw_np, ("n", "t"): max(A, self.psd_c + self.psd_d),
            ("n", "w"): max(A, self.nw_e + self.nw_d), ("p", "t"): max(A, self.nw_c + self.nw_f),
            ("p", "w"): max(A, self.psd_c + self.psd_d1), ("t", "w"): max(A, self.nw_e + self.nw_f,
                                                                           self.psd_c + self.psd_d1),
        }

    def activ_space(self, a: Rect, b: Rect) -> int:
        ca, cb = a.cls.lower(), b.cls.lower()
        s = self.act_cls.get((ca, cb)) or self.act_cls.get((cb, ca)) or self.act_b
        # pSD around a p-type Activ against an NFET gate, and pSD around a PFET gate
        if (a.cls == "N" and cb in "pt") or (b.cls == "N" and ca in "pt"):
            s = max(s, self.psd_c + self.psd_j)
        if (a.cls == "P" and cb in "nw") or (b.cls == "P" and ca in "nw"):
            s = max(s, self.psd_i + (self.psd_d if "n" in (ca, cb) else self.psd_d1))
        return s


class _Graph:
    """Difference constraints pos[v] >= pos[u] + w, solved by longest path."""

    def __init__(self, n: int, names=None):
        self.n = n
        self.edges: dict[tuple[int, int], int] = {}
        self.why: dict[tuple[int, int], str] = {}
        self.pair: dict[tuple[int, int], tuple] = {}
        self.names = names or (lambda i: f"v{i}")
        self.mirror = None     # 'mirror' cells: (u, v, w) -> the mirrored constraint or None

    def add(self, u: int, v: int, w: int, why: str = "", pair=None) -> bool:
        got = self._add(u, v, w, why, pair)
        if self.mirror is not None:
            m = self.mirror(u, v, w)
            if m is not None:
                got = self._add(*m, (why + " (mirrored)") if why else "mirrored", pair) or got
        return got

    def _add(self, u: int, v: int, w: int, why: str = "", pair=None) -> bool:
        k = (u, v)
        if u == v or self.edges.get(k, -10**12) >= w:
            return False
        self.edges[k] = w
        if why:
            self.why[k] = why
        if pair is not None:
            self.pair[k] = pair
        return True

    def solve(self, src: int) -> list[int]:
        pos = [0] * self.n
        pred: dict[int, int] = {}
        edges = sorted(self.edges.items())
        last = None
        for _ in range(self.n + 1):
            changed = False
            for (u, v), w in edges:
                if pos[u] + w > pos[v]:
                    pos[v] = pos[u] + w
                    pred[v] = u
                    changed = True
                    last = v
            if not changed:
                return pos
        # walk back into the cycle and name its constraints
        v = last
        for _ in range(self.n):
            v = pred[v]
        cyc, u = [], v
        edges_in = []
        while True:
            p = pred[u]
            edges_in.append((p, u))
            cyc.append(f"{self.names(p)} -> {self.names(u)} >= {self.edges[(p, u)] * 0.005:.3f} um"
                       + (f" ({self.why[(p, u)]})" if (p, u) in self.why else ""))
            u = p
            if u == v or len(cyc) > self.n:
                break
        err = ToolError("constraints cannot all hold; the conflicting chain is: " + "; ".join(reversed(cyc)))
        err.cycle = edges_in
        raise err


def _geom_components(cell: StickCell):
    """Physical components per layer (Activ joins across gates; taps stay apart)."""
    from omsticks.layout.sticks import _UF
    uf = _UF()
    F, A, B = cell.planes["front"], cell.planes["metal1"], cell.planes["metal2"]
    pts = {}
    for r in range(cell.rows):
        for c in range(cell.cols):
            if F[r][c] in ACTIV:
                pts[("activ", r, c)] = 1
            if F[r][c] in POLY:
                pts[("poly", r, c)] = 1
            if A[r][c] != ".":
                pts[("m1", r, c)] = 1
            if B[r][c] != ".":
                pts[("m2", r, c)] = 1
    for (lay, r, c) in pts:
        uf.find((lay, r, c))
        for dr, dc in ((0, 1), (1, 0)):
            q = (lay, r + dr, c + dc)
            if q in pts:
                uf.union((lay, r, c), q)
    ids: dict = {}
    comp = {}
    for p in sorted(pts):
        root = uf.find(p)
        comp[p] = ids.setdefault(root, len(ids))
    return comp


class Compactor:
    def __init__(self, cell: StickCell, root=None):
        self.cell = cell
        self.R = Rules(root)
        self.t = tmpl.get(cell.template) if cell.template != "none" else None
        self.grow: dict[tuple[str, int, int], int] = {}   # extra half-size per node (area fix)

    # -- rectangles -------------------------------------------------------------------
    def _row(self, r: int) -> int:
        return self.cell.rows - 1 - r   # bottom-up index

    def _gate_dev(self):
        out = {}
        for d in self.cell.devices:
            for g in d.gates:
                out[g] = d
        return out

    def build_rects(self) -> list[Rect]:
        cell, R = self.cell, self.R
        F, A, B = cell.planes["front"], cell.planes["metal1"], cell.planes["metal2"]
        comp = _geom_components(cell)
        self.comp = comp
        gates = self._gate_dev()
        self.gates = gates
        rects: list[Rect] = []
        h = R.h

        def gw(d):  # gate width per finger (um)
            return d.w / d.ng

        # half sizes of each node, per layer: (hx, hy)
        size: dict[tuple[str, int, int], tuple[int, int]] = {}
        cls: dict[tuple[int, int], str] = {}
        for r in range(cell.rows):
            for c in range(cell.cols):
                f = F[r][c]
                if f in ACTIV:
                    t = diff_type(cell, r, c)
                    cls[(r, c)] = f if f in GATES else t
                    if f in GATES:
                        d = gates[(r, c)]
                        size[("activ", r, c)] = (h(d.l), h(gw(d)))
                    elif f in "xtw":
                        pad = R.cnt_a + 2 * R.cnt_c
                        hy = (pad + 1) // 2
                        if f == "x":
                            for cc in (c - 1, c + 1):
                                if 0 <= cc < cell.cols and (r, cc) in gates:
                                    hy = max(hy, h(gw(gates[(r, cc)])))
                        size[("activ", r, c)] = ((pad + 1) // 2, hy)
                    else:
                        hy = (R.act_a + 1) // 2
                        for cc in (c - 1, c + 1):
                            if 0 <= cc < cell.cols and (r, cc) in gates:
                                hy = max(hy, h(gw(gates[(r, cc)])))
                        size[("activ", r, c)] = ((R.act_a + 1) // 2, hy)
                if f in POLY:
                    if f in GATES:
                        d = gates[(r, c)]
                        size[("poly", r, c)] = (h(d.l), h(gw(d)) + R.gat_c)
                    elif f == "k":
                        pad = R.cnt_a + 2 * R.cnt_d
                        size[("poly", r, c)] = ((pad + 1) // 2, (pad + 1) // 2)
                    else:
                        size[("poly", r, c)] = ((R.gat_a + 1) // 2, (R.gat_a + 1) // 2)
                if A[r][c] != ".":
                    hw = (R.m1_a + 1) // 2
                    if f in CUTS_FRONT:
                        hw = max(hw, (R.cnt_a + 2 * R.m1_c1 + 1) // 2)
                    if B[r][c] == "v":
                        hw = max(hw, (R.v1_a + 2 * R.v1_c1 + 1) // 2)
                    size[("m1", r, c)] = (hw, hw)
                if B[r][c] != ".":
                    hw = (R.m2_a + 1) // 2
                    if B[r][c] == "v":
                        hw = max(hw, (R.v1_a + 2 * R.m2_c1 + 1) // 2)
                    size[("m2", r, c)] = (hw, hw)
        # one height along a diffusion run (its widest point), so that no notch opens
        # beside a gate; a gate keeps its own W
        for r in range(cell.rows):
            c = 0
            while c < cell.cols:
                if ("activ", r, c) not in size or F[r][c] in "tw":
                    c += 1
                    continue
                run = []
                while c < cell.cols and ("activ", r, c) in size and F[r][c] not in "tw":
                    run.append(c)
                    c += 1
                hy = max(size[("activ", r, cc)][1] for cc in run)
                for cc in run:
                    if F[r][cc] not in GATES:
                        size[("activ", r, cc)] = (size[("activ", r, cc)][0], hy)
        for k, g in self.grow.items():
            hx, hy = size[k]
            size[k] = (hx + g[0], hy + g[1])
        self.size = size

        rail_rows = set()
        if self.t:
            rail_rows = {0, cell.rows - 1}
        for (lay, r, c), (hx, hy) in sorted(size.items()):
            rb = self._row(r)
            cl = cls.get((r, c), "") if lay == "activ" else ""
            owner = (r, c) if (r, c) in gates and lay in ("activ", "poly") else ()
            rect = Rect(lay, comp[(lay, r, c)], cl, c, c, rb, rb, -hx, hx, -hy, hy, owner, (r, c))
            rects.append(rect)
            # sticks to the right and below
            for dr, dc in ((0, 1), (1, 0)):
                q = (lay, r + dr, c + dc)
                if q not in size:
                    continue
                if lay == "activ" and (F[r][c] in "tw") != (F[r + dr][c + dc] in "tw"):
                    continue
                qx, qy = size[q]
                if dc:  # horizontal segment
                    hh = min(hy, qy)
                    e = Rect(lay, comp[(lay, r, c)], cl, c, c + 1, rb, rb, 0, 0, -hh, hh, (), (r, c), False)
                    if lay == "activ":
                        o = (r, c) if (r, c) in gates else ((r, c + 1) if (r, c + 1) in gates else ())
                        e.owner = o
                        e.cls = cl if cl not in "NP" or not cl else cls.get((r, c + 1), cl)
                        if e.cls in ("N", "P"):
                            e.cls = diff_type(cell, r, c + 1) if (r, c) in gates else diff_type(cell, r, c)
                else:
                    hw = min(hx, qx)
                    e = Rect(lay, comp[(lay, r, c)], cl, c, c, rb - 1, rb, -hw, hw, 0, 0, (), (r, c), False)
                    if lay == "poly":
                        o = (r, c) if (r, c) in gates else ((r + 1, c) if (r + 1, c) in gates else ())
                        e.owner = o
                    if lay == "activ" and e.cls in ("N", "P"):
                        e.cls = diff_type(cell, r + 1, c)
                rects.append(e)
        # cuts
        for r in range(cell.rows):
            for c in range(cell.cols):
                rb = self._row(r)
                if F[r][c] in CUTS_FRONT:
                    hc = (R.cnt_a + 1) // 2
                    rects.append(Rect("cont", -1, "k" if F[r][c] == "k" else "a", c, c, rb, rb, -hc, hc, -hc, hc,
                                      (), (r, c)))
                if B[r][c] == "v":
                    hv = (R.v1_a + 1) // 2
                    rects.append(Rect("via1", -1, "", c, c, rb, rb, -hv, hv, -hv, hv, (), (r, c)))
        # template: rails and sticks that reach the edge run to the cell boundary
        if self.t:
            for rect in rects:
                if rect.layer in ("m1", "m2"):
                    r0 = cell.rows - 1 - rect.rb
                    if (rect.layer == "m1" and rect.rb == rect.rt and rect.rb in rail_rows
                            and self._full_row("metal1", r0)):
                        rect.boundary_free += "lr"
                    if (rect.layer == "m1" and rect.node
                            and (self._full_row("metal1", r0) or self._line_row(r0))
                            and self._is_edge_stick("metal1", rect, horizontal=True)):
                        rect.boundary_free += ("l" if rect.cl == 0 else "") + ("r" if rect.cr == cell.cols - 1 else "")
                    if rect.layer == "m2" and rect.node and self._is_edge_stick("metal2", rect, horizontal=False):
                        rect.boundary_free += ("b" if rect.rb == 0 else "") + ("t" if rect.rt == cell.rows - 1 else "")
            # rails are modelled at their drawn width
            hr = R.h(self.t.rail_width)
            for rect in rects:
                if (rect.layer == "m1" and rect.rb == rect.rt and rect.rb in rail_rows
                        and self._full_row("metal1", cell.rows - 1 - rect.rb)):
                    rect.db, rect.dt = -hr, hr
                    rect.rail = True
            # a stick segment that ends in a free node is free on that side too
            free = {(r.layer, r.cl, r.rb): r.boundary_free for r in rects if r.node}
            for rect in rects:
                if rect.node or rect.layer not in ("m1", "m2"):
                    continue
                if rect.cl != rect.cr:
                    rect.boundary_free += "l" if "l" in free.get((rect.layer, rect.cl, rect.rb), "") else ""
                    rect.boundary_free += "r" if "r" in free.get((rect.layer, rect.cr, rect.rb), "") else ""
                    if "lr" in free.get((rect.layer, rect.cl, rect.rb), "") and rect.rb in rail_rows:
                        rect.boundary_free = "lr"
                else:
                    rect.boundary_free += "b" if "b" in free.get((rect.layer, rect.cl, rect.rb), "") else ""
                    rect.boundary_free += "t" if "t" in free.get((rect.layer, rect.cl, rect.rt), "") else ""
        if self.t and self.t.name == "row":
            self._mark_rail_taps(rects)
        return rects

    def _mark_rail_taps(self, rects):
        """Row template: substrate taps sit on the VSS rail and NWell taps on the VDD rail
        (centred on the cell edge, shared with the flipped row beyond it); a tap anywhere
        else is an error, and so is a tap diffusion that leaves its rail row."""
        cell = self.cell
        F = cell.planes["front"]
        for r in range(cell.rows):
            for c in range(cell.cols):
                f = F[r][c]
                if f not in "tw":
                    continue
                want = cell.rows - 1 if f == "t" else 0
                if r != want:
                    where = "bottom (VSS)" if f == "t" else "top (VDD)"
                    raise cell.err("front", r, c, f"row template: a {'substrate' if f == 't' else 'NWell'} "
                                   f"tap '{f}' sits on the {where} rail row, not on row {r + 1} "
                                   "(docs/template.md)")
        for rect in rects:
            if rect.layer in ("activ", "cont") and rect.rb == rect.rt:
                r = cell.rows - 1 - rect.rb
                if F[r][rect.cl] in "tw" and F[r][rect.cr] in "tw" and r in (0, cell.rows - 1):
                    rect.rail_tap = True

    def _comp_of(self, layer: str, r: int, c: int) -> int:
        for rect in self.rects:
            if rect.layer == layer and rect.node and rect.pos == (r, c):
                return rect.comp
        return -2

    def _full_row(self, plane, r):
        return all(ch != "." for ch in self.cell.planes[plane][r])

    def _line_row(self, r: int) -> bool:
        """Row ``r`` is the line of a ``line`` directive (it may leave from one edge only)."""
        return any(a.kind == "line" and _align_index(self.cell, "line", a.net) == r for a in self.cell.aligns)

    def _is_edge_stick(self, plane, rect, horizontal):
        cell = self.cell
        r = cell.rows - 1 - rect.rb
        c = rect.cl
        P = cell.planes[plane]
        if horizontal:
            if c not in (0, cell.cols - 1):
                return False
            if cell.cols == 1:
                # a one-column cell has no horizontal stick (rails aside), unless the row
                # is the line that a 'line' directive names (it runs edge to edge); a stub
                # joined to the line carries its net but is no line
                return self._line_row(r)
            cc = 1 if c == 0 else cell.cols - 2
            return P[r][cc] != "."
        if r not in (0, cell.rows - 1) or cell.rows == 1:
            return False
        rr = 1 if r == 0 else cell.rows - 2
        return P[rr][c] != "."

    # -- constraints ------------------------------------------------------------------
    def required(self, a: Rect, b: Rect) -> int | None:
        """Spacing needed between two rectangles, or None if the pair is exempt."""
        R = self.R
        la, lb = a.layer, b.layer
        if la == lb:
            if la in ("cont", "via1"):
                return R.space[la] if (a.pos != b.pos) else None
            if a.comp == b.comp:
                return None
            if la == "activ":
                return R.activ_space(a, b)
            if la == "m1" and (a.rail or b.rail):
                return R.m1_e     # a rail is a wide line: M1.e over its long parallel run
            return R.space[la]
        pair = {la, lb}
        if pair == {"cont", "poly"}:
            c = a if la == "cont" else b
            return R.cnt_f if c.cls == "a" else None
        if pair == {"cont", "activ"}:
            c = a if la == "cont" else b
            return R.cnt_e if c.cls == "k" else None
        if pair == {"poly", "activ"}:
            if a.owner and a.owner == b.owner:
                return None
            p, q = (a, b) if la == "poly" else (b, a)
            g = (q.pos[0], p.cl)
            if q.rb == q.rt and p.cl == p.cr and g in self.gates \
                    and q.cl - 1 <= p.cl <= q.cr + 1 and p.comp == self.comp[("poly", *g)] \
                    and p.dr <= self.size[("poly", *g)][0] \
                    and max(q.dt, -q.db) <= self.size[("activ", *g)][1]:
                # the diffusion beside a gate, no taller than the gate's W, against the
                # gate's own straight poly line: the Activ the gate crosses; the line
                # beyond it is end cap or field poly above the Activ, not beside it
                return None
            return R.gat_d
        return None

    def solve(self, max_iter: int = 400):
        """Solve; when a choice of axis for a pair makes the constraints contradict,
        flip that pair to the other axis and start again (a bounded search)."""
        self.force: dict[tuple, str] = {}
        for _ in range(40):
            try:
                return self._solve_once(max_iter)
            except ToolError as e:
                flips = [self.G.pair[k] for k in getattr(e, "cycle", []) if k in self.G.pair]
                flips = [f for f in flips if f[0] not in self.force]
                if not flips:
                    raise
                key, axis = flips[0]
                self.force[key] = "y" if axis == "x" else "x"
                self.grow = {}
        raise ToolError(f"{self.cell.path}: no placement satisfies every rule after 40 tries")

    def _solve_once(self, max_iter: int = 400):
        cell, R = self.cell, self.R
        C, Rw = cell.cols, cell.rows
        # variables: x0..x(C-1), XL, XR, y0..y(R-1), YB, YT, S
        XL, XR = C, C + 1
        YB, YT = C + 2 + Rw, C + 3 + Rw
        S = C + 4 + Rw
        self.XL, self.XR, self.YB, self.YT = XL, XR, YB, YT
        yv = lambda i: C + 2 + i  # noqa: E731
        n = S + 1
        def names(i):
            if i < C:
                return f"column {i + 1}"
            if i == XL:
                return "left edge"
            if i == XR:
                return "right edge"
            if i == YB:
                return "bottom edge"
            if i == YT:
                return "top edge"
            if i == S:
                return "origin"
            return f"row {Rw - (i - C - 2)}"
        G = _Graph(n, names)
        self.G = G
        if cell.mirror:
            G.mirror = self._mirrored(C, XL, XR, S)
        for i in range(C):
            G.add(XL, i, 0)
            G.add(i, XR, 0)
            if i + 1 < C:
                G.add(i, i + 1, 0)
        for i in range(Rw):
            G.add(YB, yv(i), 0)
            G.add(yv(i), YT, 0)
            if i + 1 < Rw:
                G.add(yv(i), yv(i + 1), 0)
        for v in range(n - 1):
            G.add(S, v, 0)
        fixed: dict[int, int] = {XL: 0, YB: 0}
        rects = self.build_rects()
        gates = self._gate_dev()
        # Activ beyond a gate (Act.c), measured from the gate's GatPoly edge
        for (r, c), d in sorted(gates.items()):
            hl = R.h(d.l)
            for cc, sgn in ((c - 1, -1), (c + 1, 1)):
                hx = self.size[("activ", r, cc)][0]
                need = hl + R.act_c - hx
                if sgn > 0:
                    G.add(c, cc, need, "Act.c: Activ beyond the gate")
                else:
                    G.add(cc, c, need, "Act.c: Activ beyond the gate")
        t = self.t
        if t:
            H = R.u(t.height)
            fixed[YT] = H
            fixed[yv(0)] = 0
            fixed[yv(Rw - 1)] = H
        self._apply_boundary(G, rects, yv)
        for a in cell.aligns:
            v, val = self._align(a, yv)
            fixed[v] = val

        def pin(fx):
            for v, val in fx.items():
                G.add(S, v, val, "template line")
                G.add(v, S, -val, "template line")

        pin(fixed)
        it = 0
        X = Y = None
        while True:
            it += 1
            if it > max_iter:
                raise ToolError(f"{cell.path}: compaction did not converge after {max_iter} rounds")
            pos = G.solve(S)
            self.leftmost = pos
            if cell.mirror:
                pos = self._mirror_mid(pos, C, XL, XR)
            X = pos[:C] + [pos[XL], pos[XR]]
            Y = [pos[yv(i)] for i in range(Rw)] + [pos[YB], pos[YT]]
            added = self._violations(G, rects, X, Y, yv)
            if added:
                continue
            # template: Metal2 columns on tracks, width on the site grid, NWell edge
            if t and self._snap(G, X, yv, pos, S):
                continue
            # minimum areas
            if self._area_fix(rects, X, Y):
                rects = self.build_rects()
                self._apply_boundary(G, rects, yv)
                continue
            break
        self.iterations = it
        self.X, self.Y, self.rects = X, Y, rects
        return X, Y, rects

    @staticmethod
    def _mirrored(C: int, XL: int, XR: int, S: int):
        """'mirror': the constraint on the mirrored columns (column c and column C-1-c, the
        left and the right edge swapped) of a constraint x_v >= x_u + w, written in the
        mirrored positions x'_i = x_XR - x_m(i); None for a constraint that is not on x."""
        def m(i):
            if i < C:
                return C - 1 - i
            return {XL: XR, XR: XL}.get(i)

        def f(u, v, w):
            mu, mv = (m(u) if u != S else S), (m(v) if v != S else S)
            if mu is None or mv is None:
                return None                     # a y constraint
            if u == S:                          # x_v >= w  ->  x_XR >= x_m(v) + w
                return (mv, XR, w)
            if v == S:                          # x_u <= -w ->  x_m(u) >= x_XR + w
                return (XR, mu, w)
            return (mv, mu, w)                  # x_v - x_u >= w -> x_m(u) - x_m(v) >= w
        return f

    @staticmethod
    def _mirror_mid(pos: list[int], C: int, XL: int, XR: int) -> list[int]:
        """'mirror': the constraints hold for the solution and (being mirrored) for its
        mirror image, so also midway between the two, which is symmetric: each column
        midway between its leftmost place and the mirror image of its partner's.  Odd
        sums round towards the nearer edge on either side, so that every constraint
        (left to right) still holds."""
        pos = list(pos)
        W = pos[XR]
        mid = list(pos)
        for c in range(C):
            s2 = pos[c] + W - pos[C - 1 - c]
            mid[c] = s2 // 2 if 2 * c < C - 1 else -((-s2) // 2) if 2 * c > C - 1 else s2 // 2
        pos[:C] = mid[:C]
        return pos

    def _align(self, a, yv) -> tuple[int, int]:
        """The graph variable and grid value that a ``line``/``track`` directive pins: the
        y of the full Metal1 row carrying ``a.net`` (or the x of the Metal2 column carrying
        it) equals that of ``a.other_net`` in the compacted cell ``a.cell``."""
        cell = self.cell
        if not self.t:
            raise InputError(cell.path, a.line, a.col, f"'{a.kind}' needs a template (slice or row)")
        mine = _align_index(cell, a.kind, a.net)
        if mine is None:
            what = "full Metal1 row" if a.kind == "line" else "Metal2 column"
            raise InputError(cell.path, a.line, a.col, f"no {what} of this cell carries '{a.net}'")
        if a.cell == cell.name:
            raise InputError(cell.path, a.line, a.col, f"'{a.kind}' names the cell itself")
        other = _reference_cell(cell.path, a.cell, a.line, a.col)
        theirs = _align_index(other.cell, a.kind, a.other_net)
        if theirs is None:
            what = "full Metal1 row" if a.kind == "line" else "Metal2 column"
            raise InputError(cell.path, a.line, a.col, f"no {what} of {a.cell} carries '{a.other_net}'")
        xs, ys = other.grid
        if a.kind == "line":
            return yv(self._row(mine)), self.R.u(ys[theirs])
        return mine, self.R.u(xs[theirs])

    def _apply_boundary(self, G, rects, yv):
        """Keep shapes half a spacing inside the cell edge so that cells abut (templates)."""
        if not self.t:
            return
        R = self.R
        C = self.cell.cols
        half = {k: (v + 1) // 2 for k, v in R.space.items()}
        half["m1"] = (R.m1_e + 1) // 2   # a neighbour's Metal1 may be a wide line (M1.e)
        row = self.t.name == "row"
        if row:
            b_lo, b_hi = self.p_band()
            sub = self.psub_band()
            ov = self.psd_overhang()
        for rect in rects:
            s = half[rect.layer]
            sx = s
            if rect.layer == "activ":
                s = sx = (R.act_b + 1) // 2
                if row:
                    # the pSD band of every row cell overhangs its side edges by ov, so a
                    # p-type Activ needs only the rest of its pSD enclosure from the edge
                    if rect.cls == "P":
                        sx = max(sx, R.psd_i - ov)
                    elif rect.cls == "p":
                        sx = max(sx, R.psd_c - ov)
                elif rect.cls.lower() == "p":
                    s = sx = max(s, (R.psd_i if rect.cls == "P" else R.psd_c) + (R.psd_b + 1) // 2)
                if rect.rail_tap:
                    sx = max(sx, R.u(self.t.site) // 2)
                if rect.cls == "w":
                    s_x = max(sx, R.nw_e)   # the NWell around an NWell tap stays inside the cell
                    G.add(self.XL, rect.cl, s_x - rect.dl, "NW.e: NWell tap inside the cell")
                    G.add(rect.cr, self.XR, rect.dr + s_x, "NW.e: NWell tap inside the cell")
            if "l" not in rect.boundary_free:
                G.add(self.XL, rect.cl, sx - rect.dl, f"{LAYER[rect.layer]} half spacing to the edge")
            if "r" not in rect.boundary_free:
                G.add(rect.cr, self.XR, rect.dr + sx, f"{LAYER[rect.layer]} half spacing to the edge")
            if rect.rail_tap:
                continue   # centred on its rail: the flipped row beyond shares it
            # Metal1 joined to a rail is one shape with it: no spacing to the rail's edge
            on_rail = rect.layer == "m1" and rect.comp in self._rail_comps(rects)
            rails = rect.layer == "m1" and self._full_row("metal1", self.cell.rows - 1)
            if "b" not in rect.boundary_free and not (rails and rect.rb == 0) \
                    and not (on_rail and self._rail_comps(rects)[rect.comp] == "b"):
                G.add(self.YB, yv(rect.rb), s - rect.db, f"{LAYER[rect.layer]} half spacing to the edge")
            rails = rect.layer == "m1" and self._full_row("metal1", 0)
            if "t" not in rect.boundary_free and not (rails and rect.rt == self.cell.rows - 1) \
                    and not (on_rail and self._rail_comps(rects)[rect.comp] == "t"):
                G.add(yv(rect.rt), self.YT, rect.dt + s, f"{LAYER[rect.layer]} half spacing to the edge")
            if row and rect.layer == "poly":
                # GatPoly keeps Gat.d from a tap diffusion that a tap cell of this row or
                # of the flipped row beyond may centre on either rail
                S = G.n - 1
                keep = self.rail_tap_half() + R.gat_d
                G.add(S, yv(rect.rb), keep - rect.db, "row template: GatPoly off the rail taps")
                G.add(yv(rect.rt), S, rect.dt + keep - R.u(self.t.height), "row template: GatPoly off the rail taps")
            if row and rect.layer == "activ":
                S = G.n - 1
                if rect.cls in "nN":
                    # above the substrate-tap band that a tap cell of this row or of the
                    # flipped row below may put around the VSS rail; below the p band
                    sp = R.psd_j if rect.cls == "N" else R.psd_d
                    G.add(S, yv(rect.rb), sub + sp - rect.db, "row template: implant spacing above the VSS tap band")
                    G.add(yv(rect.rt), S, rect.dt + sp - b_lo, "row template: implant spacing below the pSD band")
                elif rect.cls in "pP":
                    enc = R.psd_i if rect.cls == "P" else R.psd_c
                    G.add(S, yv(rect.rb), b_lo + enc - rect.db, "row template: inside the pSD band")
                    G.add(yv(rect.rt), S, rect.dt + enc - b_hi, "row template: inside the pSD band")
        # the substrate-tap zone (slice template): a full-width pSD band [0, PSD_Y] holds
        # the substrate taps; every other Activ keeps its implant spacing above the band.
        # Every slice draws the band, with or without a tap (see ``compact``)
        S = G.n - 1
        if not row:
            py = self.psd_band()
            for rect in rects:
                if rect.layer != "activ":
                    continue
                if rect.cls == "t":
                    G.add(yv(rect.rt), S, rect.dt + R.psd_c - py, "substrate tap inside the pSD tap band")
                else:
                    sp = {"n": R.psd_d, "N": R.psd_j, "w": R.psd_d1}.get(rect.cls, 0)
                    G.add(S, yv(rect.rb), py + sp - rect.db, "pSD tap band: implant spacing above it")
        S = G.n - 1
        if not row:
            # slice template: a flipped neighbour's NWell band reaches nw_top_overhang into
            # this cell across the VDD edge; n-type Activ keeps NW.d / NW.f below it
            ov_nw = self.nw_top_overhang()
            H = R.u(self.t.height)
            for rect in rects:
                if rect.layer == "activ" and rect.cls.lower() in "nt":
                    sp = R.nw_d if rect.cls.lower() == "n" else R.nw_f
                    G.add(yv(rect.rt), S, rect.dt + sp + ov_nw - H, "slice template: below a neighbour's NWell band")
        # NWell edge (every template cell has the NWell band): pMOS and NWell taps above
        # it, nMOS and substrate taps below it
        nwy = R.u(self.t.nwell_y)
        for rect in rects:
            if rect.layer != "activ" or rect.rail_tap:
                continue
            k = rect.cls.lower()
            if k in "pw":
                enc = R.nw_c if k == "p" else R.nw_e
                if k == "p" and rect.cls == "P":
                    enc = max(enc, R.psd_i)
                G.add(S, yv(rect.rb), nwy + enc - rect.db, f"NWell edge: {rect.cls} Activ above it")
            elif k in "nt":
                sp = R.nw_d if k == "n" else R.nw_f
                # y[rt] + dt + sp <= nwy  ->  S >= y[rt] + dt + sp - nwy
                G.add(yv(rect.rt), S, rect.dt + sp - nwy, f"NWell edge: {rect.cls} Activ below it")

    def _rail_comps(self, rects) -> dict[int, str]:
        """Metal1 components that hold a rail: comp -> "b" (VSS, bottom) or "t" (VDD, top)."""
        return {r.comp: ("b" if r.rb == 0 else "t") for r in rects if r.layer == "m1" and r.rail}

    # -- the row template's implant bands (grid units; docs/template.md) ---------------
    def rail_tap_half(self) -> int:
        """Half height of a tap diffusion centred on a rail: one contact and its enclosure."""
        R = self.R
        return (R.cnt_a + 2 * R.cnt_c + 1) // 2

    def nw_top_overhang(self) -> int:
        """How far the NWell band runs above the top (VDD) edge: NW.e (an NWell tap near the
        edge, or on the rail in a row cell, stays enclosed) and, in the slice template, half of NW.a, so that the bands of
        two flipped neighbours that meet only across the edge overlap by a full NW.a."""
        R = self.R
        if self.t.name == "row":
            # the same in every row cell, with or without an NWell tap on the VDD rail, so
            # that the bands of a row never step (a step beside a row's end is a notch)
            return self.rail_tap_half() + R.nw_e
        return max(R.nw_e, -(-R.u(R.r["NW_a"]) // 2))

    def psub_band(self) -> int:
        """Row template: the substrate-tap pSD band is [-sub, sub] about the VSS rail."""
        return self.rail_tap_half() + self.R.psd_c

    def p_band(self) -> tuple[int, int]:
        """Row template: every cell's pSD band over its pMOS, full width: from the NWell edge
        to pSD.d1 below an NWell tap centred on the VDD rail (so flipped rows' bands keep
        pSD.b apart across the rail, and a tap cell's NWell tap fits between them)."""
        R = self.R
        lo = R.u(self.t.nwell_y)
        hi = R.u(self.t.height) - self.rail_tap_half() - R.psd_d1
        if 2 * (R.u(self.t.height) - hi) < R.psd_b:
            raise ToolError("row template: the pSD bands of flipped rows would be closer than pSD.b")
        return lo, hi

    def psd_overhang(self) -> int:
        """Row template: how far the pSD bands overhang the side edges, so that a p-type
        Activ half an Activ spacing from the edge is enclosed by pSD.c in a cell alone."""
        R = self.R
        return max(0, R.psd_c - (R.act_b + 1) // 2)

    def psd_band(self) -> int:
        """Top of the substrate-tap pSD band (grid units): a minimum tap above the edge."""
        R = self.R
        return (R.act_b + 1) // 2 + R.cnt_a + 2 * R.cnt_c + R.psd_c

    def _violations(self, G, rects, X, Y, yv) -> int:
        added = 0
        boxes = [r.box(X, Y) for r in rects]
        n = len(rects)
        comp_regions: dict[tuple[str, int], db.Region] = {}
        for r, b in zip(rects, boxes):
            if r.layer in self.R.space and r.layer not in ("cont", "via1"):
                comp_regions.setdefault((r.layer, r.comp), db.Region()).insert(db.Box(*b))
        for reg in comp_regions.values():
            reg.merge()
        for i in range(n):
            a = rects[i]
            ba = boxes[i]
            for j in range(i + 1, n):
                b = rects[j]
                bb = boxes[j]
                dx = max(bb[0] - ba[2], ba[0] - bb[2])
                dy = max(bb[1] - ba[3], ba[1] - bb[3])
                s = self.required(a, b)
                if s is None:
                    s = self._notch(a, b, ba, bb, dx, dy, comp_regions, boxes, rects)
                    if s is None:
                        continue
                if dx >= s or dy >= s:
                    continue
                if dx > 0 and dy > 0 and dx * dx + dy * dy >= s * s:
                    continue
                added += self._separate(G, a, b, s, dx, dy, yv)
        return added

    def _notch(self, a: Rect, b: Rect, ba, bb, dx, dy, comp_regions, boxes, rects) -> int | None:
        """Spacing for two pieces of one shape whose gap is not filled (a notch), else None."""
        if a.layer != b.layer or a.comp != b.comp or a.layer in ("cont", "via1"):
            return None
        if dx <= 0 and dy <= 0:
            return None                      # they touch or overlap: one polygon, no gap
        s = self.R.space[a.layer]
        if dx >= s or dy >= s:
            return None
        # the gap between them, across their common extent
        x1, x2 = (min(ba[2], bb[2]), max(ba[0], bb[0])) if dx > 0 else (max(ba[0], bb[0]), min(ba[2], bb[2]))
        y1, y2 = (min(ba[3], bb[3]), max(ba[1], bb[1])) if dy > 0 else (max(ba[1], bb[1]), min(ba[3], bb[3]))
        gap = db.Region(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        comp = comp_regions[(a.layer, a.comp)]
        if gap.is_empty() or (gap - comp).is_empty():
            return None                      # the shape itself fills the gap
        if dx > 0 and dy > 0:
            # diagonal pieces joined by the shape inside their common hull: the gap is the
            # outside of a concave corner (its edges meet), not a notch
            hull = db.Box(min(ba[0], bb[0]), min(ba[1], bb[1]), max(ba[2], bb[2]), max(ba[3], bb[3]))
            local = (comp & db.Region(hull)).merged()
            pa, pb = db.Box(*ba).center(), db.Box(*bb).center()
            if any(p.inside(pa) and p.inside(pb) for p in local.each()):
                return None
        return s

    def _separate(self, G, a: Rect, b: Rect, s: int, dx: int, dy: int, yv) -> int:
        # separate along the axis on which the two are further apart in the grid
        # (a student's picture: things two rows apart are meant to be above each other);
        # on a tie, along the axis that needs the smaller push
        opts = []
        if a.cr < b.cl:
            opts.append((-(b.cl - a.cr), s - dx, "x", a, b))
        elif b.cr < a.cl:
            opts.append((-(a.cl - b.cr), s - dx, "x", b, a))
        if a.rt < b.rb:
            opts.append((-(b.rb - a.rt), s - dy, "y", a, b))
        elif b.rt < a.rb:
            opts.append((-(a.rb - b.rt), s - dy, "y", b, a))
        if not opts:
            r, c = a.pos
            r2, c2 = b.pos
            line, col = self.cell.where("front", r, c)
            raise InputError(self.cell.path, line, col,
                             f"{LAYER[a.layer]} at row {r + 1}, column {c + 1} and {LAYER[b.layer]} at row {r2 + 1}, "
                             f"column {c2 + 1} overlap in the grid and cannot be spaced "
                             f"({self.R.r.source and 'rule'} needs {s * self.R.grid:.3f} um): move one of them")
        why = (f"{LAYER[a.layer]} row {a.pos[0] + 1} col {a.pos[1] + 1} to {LAYER[b.layer]} row {b.pos[0] + 1} "
               f"col {b.pos[1] + 1}: {s * self.R.grid:.3f} um")
        # a row cell's height is fixed and its width is its cost: on a tie of both, push in y
        pref = (lambda o: o[2] != "y") if self.t and self.t.name == "row" else (lambda o: 0)
        opts.sort(key=lambda o: (o[0], o[1], pref(o), o[2]))
        key = tuple(sorted([(a.layer, a.pos, a.cl, a.cr, a.rb, a.rt), (b.layer, b.pos, b.cl, b.cr, b.rb, b.rt)]))
        forced = [o for o in opts if o[2] == self.force.get(key)]
        _, _, axis, lo, hi = (forced or opts)[0]
        if axis == "x":
            return int(G.add(lo.cr, hi.cl, s + lo.dr - hi.dl, why, (key, axis)))
        return int(G.add(yv(lo.rt), yv(hi.rb), s + lo.dt - hi.db, why, (key, axis)))

    def _snap(self, G, X, yv, pos, S) -> bool:
        """Metal2 columns onto the template's tracks, the width onto the site grid.

        Only lower bounds are added (x >= track), so snapping never makes the
        constraints contradict; a column pushed past its track goes to the next one.
        """
        t, R, cell = self.t, self.R, self.cell
        site = R.u(t.site)
        off = R.u(t.m2_offset)
        for c in range(cell.cols):
            col = [cell.planes["metal2"][r][c] for r in range(cell.rows)]
            # a rail tap's contact sits on the site grid too, so that the contacts of taps
            # in two rows sharing the rail coincide or keep a site apart, mirrored or not
            rail_tap = t.name == "row" and (cell.planes["front"][0][c] == "w"
                                            or cell.planes["front"][-1][c] == "t")
            if sum(ch != "." for ch in col) < 2 and not rail_tap:
                continue
            # (a rail tap's contact goes on a site edge: its diffusion then spans the two
            # half sites around it, centre to centre)
            o = site if rail_tap else off
            x = X[c]
            if (x - o) % site == 0 and x >= o:
                continue
            if cell.mirror:
                # the column's leftmost place and the mirror image of its partner's: any
                # place between the two keeps every constraint; fix the column on the track
                # there nearest its midpoint (the mirrored constraint fixes the partner)
                lo, hi = sorted((self.leftmost[c], X[-1] - self.leftmost[cell.cols - 1 - c]))
                ks = range(max(0, math.ceil((lo - o) / site)), math.floor((hi - o) / site) + 1)
                if ks:
                    t = o + min(ks, key=lambda k: (abs(o + k * site - x), k)) * site
                    a = G.add(S, c, t, "Metal2 column on its track (mirror)")
                    b = G.add(c, S, -t, "Metal2 column on its track (mirror)")
                    if a or b:
                        return True
            k = max(0, math.ceil((x - o) / site))
            if not G.add(S, c, o + k * site, "rail tap on a site edge" if rail_tap else "Metal2 column on its track"):
                raise ToolError(f"{cell.path}: column {c + 1} cannot be moved onto a Metal2 track")
            return True
        W = X[-1]
        w = max(site * max(1, cell.min_sites), math.ceil(W / site) * site)
        if W != w:
            G.add(S, self.XR, w, "cell width on the site grid")
            return True
        return False

    def _area_fix(self, rects, X, Y) -> bool:
        R = self.R
        grew = False
        for lay, amin in sorted(R.area.items()):
            by_comp: dict[int, list[Rect]] = {}
            for r in rects:
                if r.layer == lay:
                    by_comp.setdefault(r.comp, []).append(r)
            for comp_id, rs in sorted(by_comp.items()):
                if any(r.boundary_free for r in rs):
                    continue   # drawn out to the cell edge (rails, edge-to-edge lines): long enough
                reg = db.Region()
                for r in rs:
                    x1, y1, x2, y2 = r.box(X, Y)
                    reg.insert(db.Box(x1, y1, x2, y2))
                reg.merge()
                area = reg.area() * R.grid * R.grid
                if area >= amin - 1e-9:
                    continue
                bb = reg.bbox()
                wide = bb.width() >= bb.height()
                need = amin - area
                nodes = [r for r in rs if r.node]
                if lay == "activ":
                    nodes = [r for r in nodes if r.cls not in ("N", "P")] or nodes
                    wide = True   # diffusion grows along its run: W and the tap band stay
                span = (bb.width() if not wide else bb.height()) * R.grid
                step = max(1, math.ceil(need / max(span, R.grid) / 2 / R.grid / max(1, len(nodes))))
                for r in nodes:
                    key = (lay, self.cell.rows - 1 - r.rb, r.cl)
                    gx, gy = self.grow.get(key, (0, 0))
                    self.grow[key] = (gx + step, gy) if wide else (gx, gy + step)
                grew = True
        return grew


def _align_index(cell: StickCell, kind: str, net: str) -> int | None:
    """The grid row (``line``: a Metal1 row of the net from edge to edge or from one edge) or column (``track``: a Metal2 column of
    two points or more) that carries ``net``; None if there is none."""
    if kind == "line":
        # a full row, or a run of the net from an edge column (a line that leaves one edge)
        for r in range(cell.rows):
            pts = [c for c in range(cell.cols) if cell.planes["metal1"][r][c] != "."]
            if (len(pts) >= min(2, cell.cols) and all(cell.net_of.get(("m1", r, c)) == net for c in pts)
                    and pts == list(range(pts[0], pts[-1] + 1)) and (pts[0] == 0 or pts[-1] == cell.cols - 1)):
                return r
        return None
    for c in range(cell.cols):
        pts = [r for r in range(cell.rows) if cell.planes["metal2"][r][c] != "."]
        if len(pts) >= 2 and any(cell.net_of.get(("m2", r, c)) == net for r in pts):
            return c
    return None


_REF_CACHE: dict[tuple[str, float], "Compacted"] = {}
_RESOLVING = threading.local()    # per thread: the stick files whose directives are being resolved


def _reference_cell(path: Path, name: str, line: int, col: int) -> "Compacted":
    """The compacted library cell an alignment refers to: beside the stick file
    (``../NAME/NAME.stk``), else the library's ``cells/NAME/NAME.stk``.  Directives that
    refer back to a cell being resolved (a -> b -> a) are an error at the directive."""
    from omsticks.paths import CELLS
    for cand in (Path(path).parent.parent / name / f"{name}.stk", CELLS / name / f"{name}.stk"):
        if cand.is_file():
            key = (str(cand.resolve()), cand.stat().st_mtime)
            if key not in _REF_CACHE:
                stack = _RESOLVING.__dict__.setdefault("stack", [])
                me, here = str(Path(path).resolve()), key[0]
                if here in stack:
                    chain = [Path(f).stem for f in stack[stack.index(here):] + [me, here]]
                    raise InputError(path, line, col, "'line'/'track' directives form a cycle: " + " -> ".join(chain))
                stack.append(me)
                try:
                    _REF_CACHE[key] = compact(cand)
                finally:
                    stack.pop()
            return _REF_CACHE[key]
    raise InputError(path, line, col, f"no cell '{name}' to align with (cells/{name}/{name}.stk)")


def compact(cell: StickCell | str | Path, root=None) -> Compacted:
    """Compact a stick cell (or file) into a klayout.db Layout with one top cell."""
    import time
    t0 = time.monotonic()
    if not isinstance(cell, StickCell):
        cell = parse(cell)
    cp = Compactor(cell, root)
    X, Y, rects = cp.solve()
    R = cp.R
    L = kit.layers(root)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    g = round(R.grid / layout.dbu)
    XL, XR = 0 if cp.t else None, None
    W = X[-1] * g if cp.t else None
    H = R.u(cp.t.height) * g if cp.t else None
    site = round(cp.t.site / R.grid) if cp.t else 0

    def bx(r):
        """A rectangle in dbu; a rail tap's diffusion runs from site centre to site centre,
        so that taps of neighbouring rows sharing the rail either overlap or keep a site
        apart (Act.b) however the rows are shifted."""
        x1, y1, x2, y2 = r.box(X, Y)
        if r.rail_tap and r.layer == "activ":
            x1 = (x1 - site // 2) // site * site + site // 2
            x2 = -((-(x2 - site // 2)) // site) * site + site // 2
        return tuple(v * g for v in (x1, y1, x2, y2))

    regs: dict[str, db.Region] = {}
    boxes: dict[int, tuple] = {}
    for r in rects:
        x1, y1, x2, y2 = bx(r)
        if cp.t:
            if "l" in r.boundary_free:
                x1 = 0
            if "r" in r.boundary_free:
                x2 = W
            if "b" in r.boundary_free:
                y1 = 0
            if "t" in r.boundary_free:
                y2 = H
            if r.layer == "m1" and "lr" in r.boundary_free and (r.rb == 0 or r.rb == cell.rows - 1):
                hw = round(cp.t.rail_width / 2 / layout.dbu)
                yc = 0 if r.rb == 0 else H
                y1, y2 = yc - hw, yc + hw
        regs.setdefault(r.layer, db.Region()).insert(db.Box(x1, y1, x2, y2))
        boxes[id(r)] = (x1, y1, x2, y2)
    for k in regs:
        regs[k].merge()
    # implants and wells
    act = regs.get("activ", db.Region())
    p_act = db.Region()
    w_act = db.Region()
    p_gate = db.Region()
    for r in rects:
        if r.layer != "activ":
            continue
        x1, y1, x2, y2 = bx(r)
        k = r.cls.lower()
        if k in "pt":
            p_act.insert(db.Box(x1, y1, x2, y2))
        if k in "pw" and k != "t":
            w_act.insert(db.Box(x1, y1, x2, y2))
        if r.cls == "P":
            p_gate.insert(db.Box(x1, y1, x2, y2))
    d = lambda v: round(v * R.grid / layout.dbu)  # noqa: E731  grid units -> dbu
    psd = (p_act.sized(d(R.psd_c)) + p_gate.sized(d(R.psd_i))).merged()
    psd = psd.sized(d(R.psd_b) // 2).sized(-(d(R.psd_b) // 2))   # close gaps below pSD.b
    n_act = db.Region()
    for r in rects:
        if r.layer == "activ" and r.cls.lower() in "nw":
            n_act.insert(db.Box(*bx(r)))
    psd = (psd - n_act.sized(d(R.psd_d1))).merged()
    nwell = db.Region()
    nw_src = db.Region()
    for r in rects:
        if r.layer == "activ" and r.cls.lower() in "pw":
            x1, y1, x2, y2 = bx(r)
            enc = R.nw_c if r.cls.lower() == "p" else R.nw_e
            nw_src.insert(db.Box(x1, y1, x2, y2).enlarged(d(enc), d(enc)))
    row = cp.t is not None and cp.t.name == "row"
    if cp.t:
        # the same band in every template cell, with or without pMOS (else two flipped
        # neighbours' bands meet a site apart): full width, from the NWell edge to
        # nw_top_overhang above the top edge (so that a tap near the edge is enclosed and
        # flipped rows merge).  In a slice without an NWell tap the band floats until it
        # joins a tapped neighbour's (every deck: omsticks.signoff.spice.RSHUNT)
        top_nw = max(H + d(cp.nw_top_overhang()), nw_src.bbox().top if not nw_src.is_empty() else 0)
        # a cell narrower than NW.a lets its band overhang both side edges equally, so
        # that it is wide enough alone; in a row it merges with the neighbours' bands.  A
        # row cell's band also overhangs by NW.c less half Act.b, so that a pMOS half an
        # Activ spacing from the edge is enclosed at the end of a row
        ov = max(0, -(-(d(R.u(R.r["NW_a"])) - W) // 2))
        if row:
            ov = max(ov, d(R.nw_c - (R.act_b + 1) // 2))
        nwell.insert(db.Box(-ov, d(R.u(cp.t.nwell_y)), W + ov, top_nw))
        nwell = ((nwell + nw_src) & db.Region(db.Box(-ov, 0, W + ov, top_nw))).merged()
    elif not nw_src.is_empty():
        nwell = nw_src.merged().sized(d(R.nw_b) // 2).sized(-(d(R.nw_b) // 2))
    if row:
        # row template: pSD is two full-width bands overhanging the side edges, the same in
        # every cell (so any two cells abut and flipped rows never meet at a corner): over
        # the pMOS, and, in a cell with substrate taps, centred on the VSS rail
        ov = d(cp.psd_overhang())
        lo, hi = cp.p_band()
        bands = db.Region(db.Box(-ov, d(lo), W + ov, d(hi)))
        if any(r.layer == "activ" and r.cls == "t" for r in rects):
            sb = d(cp.psub_band())
            bands.insert(db.Box(-ov, -sb, W + ov, sb))
        stray = psd - bands
        if not stray.is_empty():
            bb = stray.bbox()
            raise ToolError(f"{cell.path}: pSD outside the row template's bands at "
                            f"({bb.left * layout.dbu:.3f}, {bb.bottom * layout.dbu:.3f}) um: "
                            "a p-type Activ or PFET gate too close to a band edge (docs/template.md)")
        psd = bands.merged()
    elif cp.t:
        # the same substrate-tap band in every slice, with or without a tap: else a slice
        # without one (a fill, a race line passing) beside one with, in a row flipped
        # against the next, lets two bands meet at a corner across the VSS rail (pSD.a, pSD.b)
        psd = (psd + db.Region(db.Box(0, 0, W, d(cp.psd_band())))).merged()
        # pSD keeps inside the cell; a pSD band reaching an edge is cut at the edge
        psd = psd & db.Region(db.Box(0, 0, W, H)) if not psd.is_empty() else psd
    out = {"activ": act, "poly": regs.get("poly", db.Region()), "cont": regs.get("cont", db.Region()),
           "m1": regs.get("m1", db.Region()), "via1": regs.get("via1", db.Region()),
           "m2": regs.get("m2", db.Region())}
    for k, reg in out.items():
        if not reg.is_empty():
            top.shapes(layout.layer(*L.ld(LAYER[k]))).insert(reg)
    if not psd.is_empty():
        top.shapes(layout.layer(*L.ld("pSD"))).insert(psd)
    if not nwell.is_empty():
        top.shapes(layout.layer(*L.ld("NWell"))).insert(nwell)
    # labels and pins
    pin_shapes: dict[str, list] = {}
    for plane, lay in (("metal1", "Metal1"), ("metal2", "Metal2")):
        key = "m1" if plane == "metal1" else "m2"
        P = cell.planes[plane]
        for rr in range(cell.rows):
            for cc in range(cell.cols):
                ch = P[rr][cc]
                if ch in cell.nets:
                    net = cell.nets[ch]
                    x = X[cc] * g
                    y = Y[cp._row(rr)] * g
                    if cp.t and cp._row(rr) in (0, cell.rows - 1) and all(c2 != "." for c2 in P[rr]) and key == "m1":
                        y = 0 if cp._row(rr) == 0 else H
                    if net in pin_shapes and any(lay == l0 for l0, _ in pin_shapes[net]):
                        continue
                    # the pin is the straight stick through the label: the Metal1 row
                    # (horizontal) or the Metal2 column (vertical) of the labelled point
                    pin = db.Region()
                    for rect in cp.rects:
                        if rect.layer != key or rect.comp != cp._comp_of(key, rr, cc):
                            continue
                        if key == "m1" and not (rect.rb == rect.rt == cp._row(rr)):
                            continue
                        if key == "m2" and not (rect.cl == rect.cr == cc):
                            continue
                        pin.insert(db.Box(*boxes[id(rect)]))
                    pin.merge()
                    box = None
                    for poly in pin.each():
                        if poly.bbox().contains(db.Point(x, y)):
                            box = poly.bbox()
                    if box is None:
                        continue
                    # a rectangle inside the metal: the stick's own width across its run
                    core = (pin & db.Region(box)).merged()
                    sub = _largest_rect(core, box, key == "m1", x, y)
                    # the GDS pin is a rectangle of the labelled stick with the label at its
                    # centre (Magic makes a port only of that); the LEF pin is all the metal
                    # joined to it (omsticks.views.pins.view_from_layout)
                    top.shapes(layout.layer(*L.ld(f"{lay}.pin"))).insert(sub)
                    c = sub.center()
                    top.shapes(layout.layer(*L.ld(f"{lay}.text"))).insert(db.Text(net, db.Trans(c)))
                    pin_shapes.setdefault(net, []).append((lay, sub))
    if cp.t:
        bx = db.Box(0, 0, W, H)
    else:
        bx = top.bbox()
    top.shapes(layout.layer(*L.ld("prBoundary.boundary"))).insert(bx)
    res = Compacted(cell, layout, top, bx.width() * layout.dbu, bx.height() * layout.dbu)
    res.iterations = cp.iterations
    res.pin_shapes = pin_shapes
    res.grid = ([round(X[c] * R.grid, 4) for c in range(cell.cols)],
                [round(Y[cp._row(r)] * R.grid, 4) for r in range(cell.rows)])
    res.seconds = time.monotonic() - t0
    return res


def _largest_rect(region: db.Region, box: db.Box, horizontal: bool, x: int, y: int) -> db.Box:
    """The widest full-length strip of ``region`` through (x, y) along the stick."""
    if horizontal:
        # shrink in y until the strip box is fully covered
        lo, hi = box.bottom, box.top
        cand = [(b, t) for b in range(lo, y + 1, 5) for t in (hi - (b - lo),) if b < t]
        for b, t in cand:
            strip = db.Region(db.Box(box.left, b, box.right, t))
            if (strip - region).is_empty():
                return strip.bbox()
        return db.Box(box.left, y - 5, box.right, y + 5)
    lo, hi = box.left, box.right
    for l in range(lo, x + 1, 5):
        r = hi - (l - lo)
        if l >= r:
            break
        strip = db.Region(db.Box(l, box.bottom, r, box.top))
        if (strip - region).is_empty():
            return strip.bbox()
    return db.Box(x - 5, box.bottom, x + 5, box.top)


def write_gds(layout: db.Layout, path: str | Path) -> Path:
    """Write deterministic GDS (no time stamps) atomically: a failure leaves the old file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.write_context_info = False
    tmp = path.with_suffix(path.suffix + ".tmp")
    layout.write(str(tmp), opt)
    tmp.replace(path)
    return path
