"""LEF writer: MACRO fields from the layout, deterministic text, readable back."""
from __future__ import annotations

from pathlib import Path

import pytest

from omsticks.layout import compact
from omsticks.views import lef
from omsticks.views import pins
from omsticks.layout import template as tmpl

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def rl(tmp_path_factory):
    d = tmp_path_factory.mktemp("lef")
    c = compact.compact(ROOT / "cells" / "rl_switch" / "rl_switch.stk")
    return compact.write_gds(c.layout, d / "rl_switch.gds"), c


def test_macro_fields(rl):
    gds, c = rl
    t = lef.macro_lef(gds, "rl_switch", "slice", {"CLK": "INPUT"})
    assert t.startswith("MACRO rl_switch\n  CLASS CORE ;")
    assert "  SITE omsticks_slice ;" in t
    assert f"  SIZE {c.width:.3f} BY {c.height:.3f} ;" in t
    assert "  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;" in t
    assert "  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;" in t
    assert "  PIN CLK\n    DIRECTION INPUT ;\n    USE SIGNAL ;" in t
    # RL is a Metal2 pin on a declared track, full height
    x = [x for x in tmpl.get("slice").tracks(c.width)]
    rl_block = t[t.index("  PIN RL"):t.index("  END RL")]
    assert "LAYER Metal2 ;" in rl_block
    v = pins.view_from_lef(t, "rl_switch")
    # the pin is all the Metal2 joined to the labelled race line (line and via pad)
    assert {lay for lay, _ in v.pins["RL"]} == {"Metal2"}
    import klayout.db as kdb
    merged = kdb.Region([b for _, b in v.pins["RL"]]).merged()
    assert merged.count() == 1
    bb = merged.bbox()
    assert bb.bottom == 0 and bb.top == round(c.height * 1000)
    assert round(bb.center().x / 1000, 3) in x
    # OBS holds the via and the rest of the metal, not the pins
    obs = t[t.index("  OBS"):]
    assert "LAYER Via1 ;" in obs and "LAYER Metal1 ;" in obs
    for _, b in v.pins["CLK"]:
        assert lef._rect(b) not in obs

def test_row_and_block_class(rl):
    gds, _ = rl
    assert "  SITE omsticks_row ;" in lef.macro_lef(gds, "rl_switch", "row")
    b = lef.macro_lef(gds, "rl_switch", "block")
    assert "CLASS BLOCK ;" in b and "SITE" not in b


def test_deterministic(rl, tmp_path):
    gds, _ = rl
    c2 = compact.compact(ROOT / "cells" / "rl_switch" / "rl_switch.stk")
    g2 = compact.write_gds(c2.layout, tmp_path / "again.gds")
    assert lef.lef_file([lef.macro_lef(gds, "rl_switch")]) == lef.lef_file([lef.macro_lef(g2, "rl_switch")])


def test_site_fragment_from_template():
    s = lef.site_lef()
    for kind, name in lef.SITES.items():
        t = tmpl.get(kind)
        assert f"SITE {name}\n  CLASS CORE ;" in s
        assert f"SIZE {t.site:.3f} BY {t.height:.3f} ;" in s


def test_lef_metal_equals_layout_metal(rl):
    gds, _ = rl
    lv = pins.view_from_layout(gds, "rl_switch", "slice")
    fv = pins.view_from_lef(lef.lef_file([lef.macro_lef(gds, "rl_switch")]), "rl_switch")
    for k in pins.METALS:
        assert (lv.metal[k] ^ fv.metal[k]).is_empty(), k


def test_bad_lef_names_line():
    from omsticks.errors import InputError
    with pytest.raises(InputError, match=r"x.lef:3:"):
        pins.view_from_lef("MACRO a\n  PIN A\n  RECT 1 2 3 ;\nEND a\n", path="x.lef")
