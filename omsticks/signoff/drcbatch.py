"""Many layouts through one run of the kit's DRC deck, each violation given back to its layout.

The kit's deck spends 8-10 s starting up for a cell it checks in well under a second.  The
sign-off has some 60 layouts (every cell alone, its abutment arrays, tapless cells between
tap cells), so they are placed side by side in one top cell, ``GAP`` apart, and the deck runs
once on it: the same ``run_drc.py``, whole, ``--no_density``, no rule dropped.

``GAP`` is twice the largest distance among the kit's rules on the layers our cells draw
(read from the rule table at run time: the latch-up distances LU.a/LU.b, the Metal slot
rules), so no rule can see two placements at once: a tap in one placement never serves an
nMOS in another, and no spacing or enclosure couples them.  Each marker is given to the
placement it lies in.  The deck runs in flat mode (``omsticks.signoff.drc.RUN_MODE``) and
reports every marker in the batch's top cell: it belongs to the placement whose bounding box,
grown by half the gap, holds it.  Should the deck run in deep mode, which reports a marker in
the cell it lies in, a marker in a placement's own cell belongs to that placement, one in a
cell that several placements hold (or in a variant of it, ``cell:m0``, which deep mode makes
of a cell placed mirrored) to each of them.  A marker that belongs to no placement fails the
whole batch (nothing is dropped).

``tests/test_drcbatch.py`` plants an error in every placement of a batch (and a tapless
nMOS beside a tapped cell for LU.b) and checks that each is reported in its own placement.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from omsticks import kit
from omsticks.errors import ToolError
from omsticks.result import Result, Violation
from omsticks.signoff.drc import MAX_VIOLATIONS, parse_lyrdb, run_drc

TOP = "OM_DRC_BATCH"
# rule families of the layers our cells draw (Activ, GatPoly, Cont, nSD, pSD, Metal1, Via1,
# Metal2, NWell), latch-up, and the slot rules of Metal1/Metal2
FAMILIES = ("Act", "Gat", "Cnt", "nSD", "pSD", "M1", "M2", "Mn", "V1", "NW", "LU", "Slt")


def gap_um() -> float:
    """Twice the largest value among the kit's rules of ``FAMILIES``, in um, rounded up.

    (Area rules of these families are below 1 um2, so the largest value is a length.)"""
    R = kit.rules()
    longest = max(v for k, v in R.values.items()
                  if isinstance(v, (int, float)) and k.split("_")[0] in FAMILIES)
    return 2 * math.ceil(longest)


@dataclass
class Placement:
    cell: str          # the library cell the result belongs to
    step: str          # "drc", "drc-1x8", "drc-taps", ...
    top: db.Cell       # a cell of the batch layout
    box: db.Box | None = None   # where it was put (dbu), set by ``place``
    shift: db.Vector | None = None   # the placement's displacement (dbu)


class Batch:
    """A layout that collects placements; ``run`` checks them all in one DRC run."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.placements: list[Placement] = []
        self._loaded: dict[Path, db.Cell] = {}

    def load(self, gds: str | Path) -> db.Cell:
        """A one-cell GDS copied into the batch once (later calls return the same cell); a
        top cell whose name is taken already gets a suffix, so two files never merge."""
        gds = Path(gds).resolve()
        if gds in self._loaded:
            return self._loaded[gds]
        if not gds.is_file():
            raise ToolError(f"{gds}: GDS file missing")
        src = db.Layout()
        src.read(str(gds))
        tops = src.top_cells()
        if len(tops) != 1:
            raise ToolError(f"{gds}: {len(tops)} top cells, want one")
        name, n = tops[0].name, 0
        while self.layout.has_cell(name):
            n += 1
            name = f"{tops[0].name}__{n}"
        cell = self.layout.create_cell(name)
        cell.copy_tree(tops[0])
        self._loaded[gds] = cell
        return cell

    def add(self, cell: str, step: str, top: db.Cell) -> Placement:
        p = Placement(cell, step, top)
        self.placements.append(p)
        return p

    def place(self) -> db.Cell:
        """Instantiate every placement in one top cell, in rows, ``gap_um()`` apart."""
        ly = self.layout
        gap = round(gap_um() / ly.dbu)
        if ly.has_cell(TOP):
            raise ToolError(f"a batch holds a cell named {TOP}")
        top = ly.create_cell(TOP)
        boxes = [p.top.bbox() for p in self.placements]
        width = max(1, round(math.sqrt(sum((b.width() + gap) * (b.height() + gap) for b in boxes))))
        x = y = row_h = 0
        for p, b in zip(self.placements, boxes):
            if b.empty():
                raise ToolError(f"{p.cell} {p.step}: empty layout")
            if x > 0 and x + b.width() > width:
                x, y, row_h = 0, y + row_h + gap, 0
            t = db.Trans(db.Vector(x - b.left, y - b.bottom))
            top.insert(db.CellInstArray(p.top.cell_index(), t))
            p.box = b.transformed(t)
            p.shift = t.disp
            x += b.width() + gap
            row_h = max(row_h, b.height())
        return top

    def owners(self, v: Violation) -> list[Placement]:
        """The placements a marker belongs to.  A marker in the batch's top cell (all of
        them in flat mode) belongs to the placement whose box (grown by half the gap) holds
        it; one in any other cell (deep mode reports a marker in the cell it lies in, in that
        cell's coordinates) belongs to every placement whose hierarchy holds that cell (each
        of them, checked alone, would report it)."""
        cell = v.cell.split(":", 1)[0]      # "rl_switch:m0": a variant of the cell by context
        if cell in ("", TOP):
            half = round(gap_um() / self.layout.dbu) // 2
            pt = db.Point(round(v.x / self.layout.dbu), round(v.y / self.layout.dbu))
            return [p for p in self.placements if p.box.enlarged(half, half).contains(pt)][:1]
        out = []
        for p in self.placements:
            if cell == p.top.name or cell in {self.layout.cell(c).name for c in p.top.called_cells()}:
                out.append(p)
        return out

    def run(self, run_dir: str | Path, mp: int | None = None) -> list[Result]:
        """One kit DRC run on all placements; one Result per placement (plus one for
        markers that belong to none)."""
        from omsticks.layout.compact import write_gds
        if not self.placements:
            raise ToolError("empty DRC batch")
        t0 = time.monotonic()
        run_dir = Path(run_dir).resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
        self.place()
        gds = write_gds(self.layout, run_dir / f"{TOP}.gds")
        r = run_drc(gds, TOP, run_dir / "drc", cell=TOP, mp=mp)
        secs = time.monotonic() - t0
        out: dict[int, Result] = {}
        for i, p in enumerate(self.placements):
            out[i] = Result(p.cell, p.step, True, secs, log=r.log,
                            outputs={"batch": str(gds), "box_um": [v * self.layout.dbu for v in
                                     (p.box.left, p.box.bottom, p.box.right, p.box.top)]})
        if not r.outputs.get("reports") or (not r.ok and not sum(r.counts.values())):
            # the deck did not run, or exited in error with an empty report: every placement fails
            for res in out.values():
                res.ok, res.reason = False, r.reason
            return list(out.values())
        _, viols = parse_lyrdb(r.outputs["reports"], limit=None)
        stray: list[Violation] = []
        for v in viols:
            owners = self.owners(v)
            if not owners:
                stray.append(v)
                continue
            for p in owners:
                res = out[self.placements.index(p)]
                res.ok = False
                res.counts[v.rule] = res.counts.get(v.rule, 0) + 1
                if v.cell.split(":", 1)[0] in ("", TOP):      # into the placement's own coordinates
                    local = Violation(v.rule, v.x - p.shift.x * self.layout.dbu, v.y - p.shift.y * self.layout.dbu,
                                      v.message, p.top.name)
                else:
                    local = v
                if len(res.violations) < MAX_VIOLATIONS:
                    res.violations.append(local)
        for i, res in out.items():
            n = sum(res.counts.values())
            if n == 0:
                res.reason = "0 violations (full deck, no density; one batch run)"
            else:
                top_rules = sorted(res.counts.items(), key=lambda kv: -kv[1])
                res.reason = f"{n} violations: " + ", ".join(f"{k} x{c}" for k, c in top_rules[:6])
        results = list(out.values())
        if stray:
            results.append(Result(TOP, "drc-batch", False, secs, log=r.log, violations=stray[:MAX_VIOLATIONS],
                                  reason=f"{len(stray)} violations outside every placement"))
        return results
