"""Sized race tiles ('size 2 2 1', 'term weak'; issue 15): which cell the layout places at each tap.

Measured properties:
  * tests/cases/tiles/sized_t.tile (the 2x one-input switches on the true line at taps 1-2,
    mirrored about y) and sized_f.tile (on the false line, plain) build: the layout places
    rl_inswitch_2 / rl_inswitchn_2 at taps 1 and 2, the unit rl_inswitch / rl_inswitchn at the
    later taps, rl_term_w where the termination's row is plain and rl_switch_w where it is
    flipped, rl_pass on the other line beside each 2x cell; every cell of a tap row lies
    inside its lane (the CDL column's right edge to the lane's end) and no two overlap, and
    each switch's RL pin lies on its WTAC input's track;
  * control: the same descriptions without the 'size' and 'term' lines place the unit cells
    (rl_inswitch, rl_inswitchn) and the plain termination (rl_term, rl_switch);
  * negative control: a 13-site rl_inswitch_2 (tests/cases/tiles/wide_sized/, through the
    layout's search folders) is refused at the 'size 2' tap on either line, naming the tap;
  * both sized tiles sign off: the kit's DRC, LVS with both engines, extraction, every vector
    at tt and ss against the Verilog model, pin access (test_sized_tiles_signs_off);
  * every drive on balanced lines (tests/cases/tiles/sized_b.tile, 'size 4 2 1 0.5', 'term
    series', 'lane grow'): each tap's switch is the cell of its size (rl_inswitchn_4,
    rl_inswitch_2, rl_inswitchn, rl_inswitch_h, rl_term_s) with its own dummy on the other
    line (rl_dummy4, rl_dummy2, rl_dummy), every race-line cell's RL pin on its WTAC track, the
    lane wider than the WTAC where a four-stack cell turns right; control: the same tile
    without the 'size' line places the unit cells and rl_dummy everywhere; the tile signs off
    as the other two do.
"""
from __future__ import annotations

import pytest

from conftest import CPUS, ROOT, require_tool
from omsticks.errors import ToolError
from omsticks.tiles import desc, layout, signoff

CASES = ROOT / "tests" / "cases" / "tiles"
DBU = layout.DBU

# (tap, line) -> (cell, row flipped); the other line's cell of a tap row where it has one
WANT = {
    "sized_t": {(1, "T"): ("rl_inswitch_2", True), (1, "F"): ("rl_pass", True),
                (2, "T"): ("rl_inswitchn_2", False), (2, "F"): ("rl_pass", False),
                (3, "T"): ("rl_pass", True), (3, "F"): ("rl_inswitch", True),
                (4, "T"): ("rl_term_w", False)},
    "sized_f": {(1, "F"): ("rl_inswitchn_2", True), (1, "T"): ("rl_pass", True),
                (2, "F"): ("rl_inswitch_2", False), (2, "T"): ("rl_pass", False),
                (3, "T"): ("rl_inswitchn", True), (3, "F"): ("rl_pass", True),
                (4, "T"): ("rl_inswitch", False), (4, "F"): ("rl_pass", False),
                (5, "F"): ("rl_switch_w", True)},
}
UNIT = {"rl_inswitch_2": "rl_inswitch", "rl_inswitchn_2": "rl_inswitchn", "rl_term_w": "rl_term",
        "rl_switch_w": "rl_switch"}


def _lines(p: layout.TileLayout) -> dict[tuple[int, str], tuple[str, bool]]:
    return {(q.tap, q.role): (q.cell, q.flipped) for q in p.placed if q.role in desc.LINES}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("sized")
    return {n: layout.build(desc.parse(CASES / f"{n}.tile"), out / f"{n}.gds") for n in WANT}


@pytest.mark.parametrize("name", sorted(WANT))
def test_sized_cells_are_placed_by_tap(built, name):
    d = desc.parse(CASES / f"{name}.tile")
    assert d.size == (2, 2, 1) and d.term == "weak"
    assert _lines(built[name]) == WANT[name]
    for q in built[name].placed:
        if q.role in desc.LINES:
            assert q.mirror == (q.role == "T"), q       # the true line's cells are mirrored about y


@pytest.mark.parametrize("name", sorted(WANT))
def test_sized_cells_fit_the_lane(built, name):
    tl, src = built[name], layout.CellSource()
    wd, ww = src.width(layout.CDL_CELL[False]), src.width(layout.WTAC)
    x0 = src.width(layout.PWR) + wd
    track = {ln: x0 + src.pin_x(layout.WTAC, layout.WTAC_LINE[ln]) for ln in desc.LINES}
    for tap in range(1, tl.rows):
        row = sorted((q for q in tl.placed if q.row == tap and q.x >= x0), key=lambda q: q.x)
        assert row and row[0].x == x0 and row[-1].cell == layout.END_FILL
        assert row[-1].x + src.width(row[-1].cell) == x0 + ww           # the lane ends with the WTAC
        for a, b in zip(row, row[1:]):
            assert a.x + src.width(a.cell) == b.x, (a, b)                  # abutted, no overlap, no gap
        for q in row:
            if q.role in desc.LINES:
                w, rl = src.width(q.cell), src.pin_x(q.cell, "RL")
                assert (q.x + w - rl if q.mirror else q.x + rl) == track[q.role], q


@pytest.mark.parametrize("name", sorted(WANT))
def test_without_size_and_term_lines_the_unit_cells_are_placed(name, tmp_path):
    text = (CASES / f"{name}.tile").read_text()
    plain = "\n".join(l for l in text.splitlines() if l.split()[:1] not in (["size"], ["term"]))
    assert plain != text
    (tmp_path / f"{name}.tile").write_text(plain + "\n")
    d = desc.parse(tmp_path / f"{name}.tile")
    assert d.size == () and d.term == "unit"
    got = _lines(layout.build(d, tmp_path / f"{name}.gds"))
    assert got == {k: (UNIT.get(c, c), f) for k, (c, f) in WANT[name].items()}
    assert got != WANT[name]


@pytest.mark.parametrize("name, where", [
    ("sized_t", r"sized_t.tile: tap 1: rl_inswitch_2 on the T line would overlap the CDL column"),
    ("sized_f", r"sized_f.tile: tap 2: rl_inswitch_2 ends \d+\.\d+ um too far right"),
])
def test_too_wide_sized_cell_is_refused_naming_the_tap(name, where, tmp_path):
    d = desc.parse(CASES / f"{name}.tile")
    src = layout.CellSource([CASES / "wide_sized"])
    assert src.width("rl_inswitch_2") == 13 * 480                      # the student's cell is 13 sites
    with pytest.raises(ToolError, match=where):
        layout.build(d, tmp_path / "t.gds", search=[CASES / "wide_sized"])
    layout.build(d, tmp_path / "ok.gds")          # control: the library's rl_inswitch_2 fits


def test_sized_tiles_signs_off(tmp_path):
    for t in ("klayout", "magic", "netgen", "ngspice", "iverilog"):
        require_tool(t, "the machine's EDA tools (README: set-up)")
    for name in sorted(WANT):
        res, rep = signoff.signoff_tile(CASES / f"{name}.tile", tmp_path, jobs=max(2, CPUS), quiet=True)
        steps = sorted(r.step for r in res)
        assert steps == sorted(["layout", "schematic", "drc", "lvs-klayout", "lvs-netgen", "pex-magic",
                                "vectors-tt", "vectors-ss", "pin-access"]), steps
        bad = [r.line() for r in res if not r.ok]
        assert not bad, "\n".join(bad)
        assert {c for (c, _) in WANT[name].values()} <= set(rep.cells), rep.cells


# tests/cases/tiles/sized_b.tile: (tap, line) -> cell
BALANCED = {(1, "F"): "rl_inswitchn_4", (1, "T"): "rl_dummy4",
            (2, "T"): "rl_inswitch_2", (2, "F"): "rl_dummy2",
            (3, "F"): "rl_inswitchn", (3, "T"): "rl_dummy",
            (4, "T"): "rl_inswitch_h", (4, "F"): "rl_dummy",
            (5, "F"): "rl_term_s", (5, "T"): "rl_dummy"}


def test_every_size_on_balanced_lines_takes_its_own_dummy(tmp_path):
    d = desc.parse(CASES / "sized_b.tile")
    assert d.size == (4, 2, 1, 0.5) and d.balanced and d.term == "series" and d.lane == "grow"
    tl, src = layout.build(d, tmp_path / "sized_b.gds"), layout.CellSource()
    assert {k: c for k, (c, _) in _lines(tl).items()} == BALANCED
    x0 = src.width(layout.PWR) + src.width(layout.CDL_CELL[False])
    track = {ln: x0 + src.pin_x(layout.WTAC, layout.WTAC_LINE[ln]) for ln in desc.LINES}
    for q in tl.placed:
        if q.role in desc.LINES:
            w, rl = src.width(q.cell), src.pin_x(q.cell, "RL")
            assert (q.x + w - rl if q.mirror else q.x + rl) == track[q.role], q
    row1 = [q for q in tl.placed if q.row == 1 and q.role == "F"]
    assert row1[0].mirror                      # the four-stack false-line cell turned right of its track
    ends = {q.row: q.x + src.width(q.cell) for q in tl.placed if q.cell == layout.END_FILL}
    assert max(ends.values()) - x0 > src.width(layout.WTAC)          # the lane grew
    # control: without the 'size' line every switch is a unit one and every dummy rl_dummy
    plain = "\n".join(l for l in (CASES / "sized_b.tile").read_text().splitlines() if l.split()[:1] != ["size"])
    (tmp_path / "plain.tile").write_text(plain + "\n")
    got = {k: c for k, (c, _) in _lines(layout.build(desc.parse(tmp_path / "plain.tile"), tmp_path / "p.gds")).items()}
    assert got == {(1, "F"): "rl_inswitchn", (1, "T"): "rl_dummy", (2, "T"): "rl_inswitch", (2, "F"): "rl_dummy",
                   (3, "F"): "rl_inswitchn", (3, "T"): "rl_dummy", (4, "T"): "rl_inswitch", (4, "F"): "rl_dummy",
                   (5, "F"): "rl_term_s", (5, "T"): "rl_dummy"}, got


def test_balanced_sized_tile_signs_off(tmp_path):
    for t in ("klayout", "magic", "netgen", "ngspice", "iverilog"):
        require_tool(t, "the machine's EDA tools (README: set-up)")
    res, rep = signoff.signoff_tile(CASES / "sized_b.tile", tmp_path, jobs=max(2, CPUS), quiet=True)
    assert sorted(r.step for r in res) == sorted(["layout", "schematic", "drc", "lvs-klayout", "lvs-netgen",
                                                  "pex-magic", "vectors-tt", "vectors-ss", "pin-access"])
    bad = [r.line() for r in res if not r.ok]
    assert not bad, "\n".join(bad)
    assert set(BALANCED.values()) <= set(rep.cells), rep.cells
