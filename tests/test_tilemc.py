"""The tile Monte Carlo (omsticks.tiles.mc, ``omsticks tile mc``) on rl_and2's extracted netlist.

Measured properties:
  * the probe labels put the race lines TL, FL and the taps TAP1..TAP3 on the extracted
    tile's ports, the geometry unchanged (the labelled copy's shapes equal the tile's);
  * the nominal run at tt: all four vectors right, the taps rise in order one CDL delay apart
    (each between 20 and 300 ps), the right line leads in every vector, and ``worst`` picks
    the smallest leads first;
  * three mismatch samples at tt of the two worst vectors: each decided right, none an error,
    each resumed from its kept result on a second call with the same deck and seed; the first
    again at the fine step decides the same, its leads within 1 ps (``step_check``);
  * negative controls: against the model with OUT and OUTB swapped every vector of the
    nominal run and every sample is wrong and each lead is negative (the wrong line falls
    first), so the sampler's verdict comes from the outputs it read; a cascade is refused.
"""
from __future__ import annotations

import pytest
import klayout.db as db

from conftest import ROOT, require_tool
from omsticks.errors import ToolError
from omsticks.tiles import desc, layout, mc

AND2 = ROOT / "tiles" / "rl_and2" / "rl_and2.tile"


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    for t in ("klayout", "magic", "ngspice", "iverilog"):
        require_tool(t, "the machine's EDA tools (README: set-up)")
    out = tmp_path_factory.mktemp("tilemc")
    p = mc.prepare(AND2, out)
    nom = mc.nominal(p, "tt", out / "nominal")
    return p, nom, out


def test_probes_are_ports_and_the_geometry_is_the_tiles(prepared, tmp_path):
    p, _, out = prepared
    assert {"TL", "FL", "TAP1", "TAP2", "TAP3"} <= set(p.ports), p.ports
    a, b = db.Layout(), db.Layout()
    a.read(str(out / "rl_and2" / "rl_and2.gds"))
    b.read(str(out / "rl_and2" / "rl_and2_probes.gds"))
    for li in a.layer_indexes():
        info = a.get_info(li)
        if info.datatype in (2, 25):          # pin and text purposes: the probes' labels
            continue
        lb = b.find_layer(info)
        ra = db.Region(a.top_cell().begin_shapes_rec(li))
        rb = db.Region(b.top_cell().begin_shapes_rec(lb)) if lb is not None else db.Region()
        assert (ra ^ rb).is_empty(), f"layer {info}: the probe copy differs"


def test_nominal_taps_in_order_and_right_line_leads(prepared):
    p, nom, _ = prepared
    assert all(x["right"] for x in nom["vectors"].values()), nom["vectors"]
    taps = nom["taps"]["taps_ps"]
    assert len(taps) == 3 and all(20 < t < 300 for t in taps), taps
    leads = {v: x["lead_s"] for v, x in nom["vectors"].items()}
    assert all(l > 0 for l in leads.values()), leads
    w = mc.worst(nom, 2)
    assert [leads[v] for v in w] == sorted(leads.values())[:2]


def test_samples_decide_right_and_resume(prepared):
    p, nom, out = prepared
    vs = mc.worst(nom, 2)
    first = [mc._sample(p, "tt", vs, s, out / "mc", 600) for s in (1, 2, 3)]
    assert all("error" not in r and r["ok"] and not r["wrong"] for r in first), first
    again = mc._sample(p, "tt", vs, 2, out / "mc", 600)
    assert again.get("cached") and again["ok"] == first[1]["ok"]
    chk = mc.step_check(p, {"tt": vs}, {"tt": first}, 1, 1, out, 600, mc.STEP_PS)
    assert chk["tt"]["samples"] == 1 and chk["tt"]["disagree"] == 0 and chk["tt"]["max_lead_diff_ps"] < 1.0, chk


def test_swapped_model_makes_every_sample_wrong(prepared):
    p, _, out = prepared
    swapped = mc.Prepared(p.d, p.netlist, p.ports, {v: {"OUT": e["OUTB"], "OUTB": e["OUT"]} for v, e in p.expect.items()},
                          p.taps, p.period)
    nom = mc.nominal(swapped, "tt", out / "nominal_swapped")
    assert not any(x["right"] for x in nom["vectors"].values())
    assert all(x["lead_s"] < 0 for x in nom["vectors"].values()), nom["vectors"]
    vs = mc.worst(nom, 2)
    got = [mc._sample(swapped, "tt", vs, s, out / "mc_swapped", 600) for s in (1, 2)]
    assert all("error" not in r and not r["ok"] and set(r["wrong"]) == set(vs) for r in got), got


def test_a_cascade_is_refused(tmp_path):
    with pytest.raises(ToolError, match="cascades 2"):
        mc.prepare(ROOT / "tiles" / "rl_capstone" / "rl_capstone.tile", tmp_path)


def test_dual_rail_cdl_in_a_cascade_is_refused(tmp_path):
    d = desc.parse(ROOT / "tests" / "cases" / "tiles" / "dual_cascade.tile")
    assert d.cdl == "dual" and len(d.races) == 2
    with pytest.raises(ToolError, match=r"dual_cascade.tile: 'cdl dual' in a cascade"):
        layout.build(d, tmp_path / "t.gds")


def test_lab2_datasheet_shows_the_tile_race(prepared, tmp_path):
    """The Lab 2 datasheet's tile section renders what a run wrote (tile, corner, tap, the
    counts of the samples) and says how to make it where nothing was run."""
    import importlib.util
    import json
    spec = importlib.util.spec_from_file_location("lab2_datasheet", ROOT / "labs" / "lab2" / "datasheet.py")
    ds = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ds)
    p, nom, out = prepared
    vs = mc.worst(nom, 2)
    rs = [mc._sample(p, "tt", vs, s, out / "mc", 600) for s in (1, 2, 3)]
    summ = mc.summary(p, ["tt"], {"tt": nom}, {"tt": vs}, {"tt": rs}, 3)
    (tmp_path / "rl_and2.json").write_text(json.dumps(summ))
    text = ds.tiles_section(tmp_path)
    row = next(l for l in text.splitlines() if l.startswith("| rl_and2"))
    assert "| tt |" in row and f"| {nom['taps']['mean_tap_ps']:.1f} |" in row and "| 0/3 |" in row, row
    assert "make tile-mc" in ds.tiles_section(tmp_path / "none")


def test_the_sized_worst_race_fails_in_a_tile_built_fast(tmp_path):
    """What keeps issue 15's CDL row on docs/unmet.md, measured: tests/cases/race/f3_t45.tile,
    the study's worst race for sized switches on balanced lines ("f1 f2 F3 T4 T5 +T6") built
    as rl_race5f is (dual-rail CDL, balance, size 2 2 1, term series), decides A = 1, B = 1,
    C = 0, D = E = 1 wrong at tt without mismatch: one false switch at tap 3 loses to two true
    switches of its own size and the termination after it.  The negative control of
    test_halving_sizes_hold_the_sized_worst_race (the same race, 'size 4 2 1 0.5')."""
    for t in ("klayout", "magic", "ngspice", "iverilog"):
        require_tool(t, "the machine's EDA tools (README: set-up)")
    p = mc.prepare(ROOT / "tests" / "cases" / "race" / "f3_t45.tile", tmp_path)
    nom = mc.nominal(p, "tt", tmp_path / "nominal")
    wrong = [v for v, x in nom["vectors"].items() if not x["right"]]
    assert wrong == ["11011"], wrong
    leads = {v: x["lead_s"] for v, x in nom["vectors"].items()}
    assert leads["11011"] < min(l for v, l in leads.items() if v != "11011"), leads     # the closest race
    assert mc.worst(nom, 1) == ["11011"]


def test_halving_sizes_hold_the_sized_worst_race(tmp_path):
    """tests/cases/race/f3_t45_s4.tile: the race above with each tap's switch half as strong
    as the one before ('size 4 2 1 0.5': rl_inswitchn_4, rl_inswitchn_2, rl_inswitchn,
    rl_inswitch_h) decides every vector right at tt without mismatch, A = 1, B = 1, C = 0,
    D = E = 1 too, the false line leading by more than 10 ps (measured 22 ps)."""
    for t in ("klayout", "magic", "ngspice", "iverilog"):
        require_tool(t, "the machine's EDA tools (README: set-up)")
    d = desc.parse(ROOT / "tests" / "cases" / "race" / "f3_t45_s4.tile")
    assert d.size == (4, 2, 1, 0.5)
    p = mc.prepare(d.path, tmp_path)
    nom = mc.nominal(p, "tt", tmp_path / "nominal")
    wrong = [v for v, x in nom["vectors"].items() if not x["right"]]
    assert not wrong, wrong
    assert nom["vectors"]["11011"]["lead_s"] > 10e-12, nom["vectors"]["11011"]
