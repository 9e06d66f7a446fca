"""Pin access on rl_switch: counted on the layout and on its LEF, equal; planted faults fail."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from omsticks.layout import compact
from omsticks.views import lef
from omsticks.signoff import pinaccess as pa
from omsticks.views import pins
from omsticks.layout import template as tmpl

ROOT = Path(__file__).resolve().parent.parent
STK = ROOT / "cells" / "rl_switch" / "rl_switch.stk"
PORTS = ["RL", "CLK", "VDD", "VSS"]


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    d = tmp_path_factory.mktemp("pa")
    c = compact.compact(STK)
    gds = compact.write_gds(c.layout, d / "rl_switch.gds")
    text = lef.lef_file([lef.macro_lef(gds, "rl_switch", "slice")])
    return gds, text


def test_clean_cell_passes_and_views_agree(cell):
    gds, text = cell
    lv = pins.view_from_layout(gds, "rl_switch", "slice")
    fv = pins.view_from_lef(text, "rl_switch")
    r = pa.check(lv, fv, PORTS)
    assert r.ok, r.reason
    a, b = r.outputs["layout"], r.outputs["lef"]
    assert a == b
    assert set(a) == {"RL", "CLK"}                      # power pins are not signal pins
    tracks = [round(x * 1000) for x in tmpl.get("slice").tracks(lv.width / 1000)]
    for net, pts in a.items():
        assert len(pts) >= pa.MIN_POINTS
        assert all(p.x in tracks for p in pts)
        assert all(p.layer in ("Metal1", "Metal2") for p in pts)


def test_clk_points_avoid_the_race_line_track(cell):
    gds, _ = cell
    lv = pins.view_from_layout(gds, "rl_switch", "slice")
    rl_x = {p.x for p in pa.access_points(lv)["RL"]}
    assert len(rl_x) == 1
    # a Via1 landing on CLK under the race line would short CLK to RL on Metal2
    assert not any(p.x in rl_x for p in pa.access_points(lv)["CLK"])


def _move_pin(text: str, pin: str, dx: float) -> str:
    m = re.search(rf"(  PIN {pin}\n.*?  END {pin}\n)", text, re.S)
    block = m.group(1)

    def mv(r):
        x1, y1, x2, y2 = (float(v) for v in r.groups())
        return f"RECT {x1 + dx:.3f} {y1:.3f} {x2 + dx:.3f} {y2:.3f} ;"
    new = re.sub(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", mv, block)
    assert new != block
    return text.replace(block, new)


@pytest.mark.parametrize("dx", [0.24, 0.05, -0.10])
def test_planted_fault_lef_pin_moved_off_its_track_fails(cell, dx):
    gds, text = cell
    bad = _move_pin(text, "RL", dx)
    lv = pins.view_from_layout(gds, "rl_switch", "slice")
    r = pa.check(lv, pins.view_from_lef(bad, "rl_switch"), PORTS)
    assert not r.ok
    assert "pin RL" in r.reason and "disagree" in r.reason
    assert "LEF: pin RL reachable only through Metal1" in r.reason


def test_planted_fault_metal1_pin_moved_in_lef_disagrees(cell):
    gds, text = cell
    m = re.search(r"(  PIN CLK\n.*?  END CLK\n)", text, re.S)
    block = m.group(1)
    bad = text.replace(block, block.replace("RECT 0.000 1.525", "RECT 0.000 1.825").replace("2.400 1.685", "2.400 1.985"))
    assert bad != text
    r = pa.check(pins.view_from_layout(gds, "rl_switch", "slice"), pins.view_from_lef(bad, "rl_switch"), PORTS)
    assert not r.ok and "pin CLK: LEF and layout disagree" in r.reason


def test_pin_reachable_only_through_metal1_fails(cell):
    """Metal2 over the whole CLK line (another net) leaves CLK no Metal2 landing."""
    gds, text = cell
    lv = pins.view_from_layout(gds, "rl_switch", "slice")
    import klayout.db as db
    lv.metal["Metal2"] = (lv.metal["Metal2"] + db.Region(db.Box(0, 1300, lv.width, 1900))).merged()
    # the blocker touches RL's Metal2: to CLK it is another net's metal
    pts = pa.access_points(lv)
    assert pts["CLK"] == []
    assert any("CLK reachable only through Metal1" in p for p in pa.problems(lv, PORTS))


def test_missing_pin_is_named(cell):
    gds, text = cell
    lv = pins.view_from_layout(gds, "rl_switch", "slice")
    del lv.pins["RL"]
    assert "pin RL missing" in pa.problems(lv, PORTS)


def test_lef_sliver_off_the_layout_metal_fails_though_counts_agree(tmp_path):
    # the earlier rl_wtac layout (tests/cases/sticks/clk_pads.stk): its CLK pin is a full-width
    # Metal1 bar plus small pad rectangles off the Metal2 tracks, so moving one pad rectangle
    # along the bar leaves every access point where it was, but the LEF then claims metal the
    # layout does not have.  (The mirror-symmetric rl_wtac has a CLK pad on a track: moving
    # it changes an access point, which the check finds by the counts already.)
    stk = ROOT / "tests" / "cases" / "sticks" / "clk_pads.stk"
    gds = compact.write_gds(compact.compact(stk).layout, tmp_path / "clk_pads.gds")
    text = lef.lef_file([lef.macro_lef(gds, "clk_pads", "slice")])
    lv = pins.view_from_layout(gds, "clk_pads", "slice")
    assert pa.check(lv, pins.view_from_lef(text, "clk_pads")).ok
    from omsticks.signoff.damage import damage_lefpin
    info = damage_lefpin(gds, "clk_pads", "slice", tmp_path / "bad.lef")   # moves one CLK pad rectangle
    assert info["pin"] == "CLK"
    bad = (tmp_path / "bad.lef").read_text()
    fv = pins.view_from_lef(bad, "clk_pads")
    r = pa.check(lv, fv)
    assert r.outputs["layout"] == r.outputs["lef"]          # the counts alone would pass
    assert not r.ok and "pin CLK: Metal1 shape differs" in r.reason
