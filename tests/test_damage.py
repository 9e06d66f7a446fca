"""The damage suite (issue 7): each damage on a copy of a built cell is caught by the
check named, and the same check passes on the undamaged copy.  The kit tools run for
real (one run of the whole suite, about 30 s on 2 cores)."""
from __future__ import annotations

import argparse
import importlib.util
import os

import klayout.db as db
import pytest

from omsticks.signoff import damage
from omsticks import kit

os.environ.setdefault("OMSTICKS_HDL_PYTHON", str(damage.flow.ROOT / ".venv-hdl" / "bin" / "python"))


@pytest.fixture(scope="session")
def suite(tmp_path_factory):
    out = tmp_path_factory.mktemp("damage")
    return out, damage.run_damages(out, jobs=2)


def _results(suite, dmg):
    _, rs = suite
    got = [r for r in rs if r.step.startswith(f"damage-{dmg}/")]
    assert got, f"no result for damage {dmg}"
    return got


def _one(suite, dmg, check):
    rs = [r for r in _results(suite, dmg) if r.step == f"damage-{dmg}/{check}"]
    assert len(rs) == 1, [r.line() for r in _results(suite, dmg)]
    return rs[0]


def _caught_and_control_clean(r):
    assert r.ok, r.line()
    assert r.reason.startswith("caught: ")
    ctl = r.outputs["control"]
    assert ctl and all(c.ok for c in ctl), [c.line() for c in ctl]
    dmg = r.outputs["results"]
    assert dmg and not all(c.ok for c in dmg), [c.line() for c in dmg]


def _layout(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.top_cell()


# ---------------------------------------------------------------- (1) spacing -> DRC

def test_spacing_caught_by_drc_naming_the_rule(suite):
    r = _one(suite, "spacing", "drc")
    _caught_and_control_clean(r)
    drc = r.outputs["results"][0]
    rule = "M1.b" if "Metal1" in r.outputs["damage"] else "Gat.b"
    assert drc.counts.get(rule, 0) >= 1, drc.reason
    assert r.outputs["control"][0].counts == {}


def test_spacing_gap_is_rule_minus_one_grid_step(suite):
    out, _ = suite
    r = _one(suite, "spacing", "drc")
    R = kit.rules()
    key, rule = ("Metal1", "M1.b") if "Metal1" in r.outputs["damage"] else ("GatPoly", "Gat.b")
    gaps = {}
    for which in ("base", "spacing"):
        d = out / which / r.cell if which == "spacing" else out / which
        ly, top = _layout(d / r.cell / f"{r.cell}.gds")
        reg = db.Region(top.begin_shapes_rec(ly.layer(*kit.layers().ld(key)))).merged()
        v = reg.space_check(round(R[rule] / ly.dbu), False, db.Metrics.Projection)
        gaps[which] = {round(ep.distance() * ly.dbu, 6) for ep in v.each()}
    assert gaps["base"] == set()
    assert gaps["spacing"] == {round(R[rule] - R.grid, 6)}


# ---------------------------------------------------------------- (2) contact -> LVS, sim

def test_contact_removed_caught_by_lvs(suite):
    r = _one(suite, "contact", "lvs")
    _caught_and_control_clean(r)
    assert "netlists don't match" in r.reason


def test_contact_removed_caught_by_extracted_sim(suite):
    r = _one(suite, "contact", "sim")
    _caught_and_control_clean(r)
    px = r.outputs["results"][0]
    assert px.ok, "extraction must work: the bench, not Magic, has to catch it"
    assert any(not s.ok for s in r.outputs["results"][1:])


def test_contact_copy_lacks_exactly_one_cont_of_a_single_contact_net(suite):
    out, _ = suite
    r = _one(suite, "contact", "lvs")
    base_ly, base_top = _layout(out / "base" / r.cell / f"{r.cell}.gds")
    dmg_ly, dmg_top = _layout(out / "contact" / r.cell / r.cell / f"{r.cell}.gds")
    cb, cd = damage.cont_nets(base_ly, base_top), damage.cont_nets(dmg_ly, dmg_top)
    assert len(cd) == len(cb) - 1
    gone = {c.box for c in cb} - {c.box for c in cd}
    assert len(gone) == 1
    (box,) = gone
    (c,) = [c for c in cb if c.box == box]
    assert sum(x.cluster == c.cluster for x in cb) == 1      # the only contact of its node
    assert c.net not in damage.SUPPLIES


# ---------------------------------------------------------------- (3) swap -> LVS, sim

def test_swap_caught_by_lvs(suite):
    r = _one(suite, "swap", "lvs")
    _caught_and_control_clean(r)
    assert "netlists don't match" in r.reason


def test_swap_caught_by_bench(suite):
    r = _one(suite, "swap", "sim-swapped")
    _caught_and_control_clean(r)
    a, b = _pair(suite, r)
    from omsticks.signoff.pex import netlist_info
    px = r.outputs["results"][0]
    ports = netlist_info(open(px.outputs["netlist"]).read(), r.cell)["ports"]
    deck = r.outputs["results"][1].outputs["deck"]
    xdut = [l for l in open(deck).read().splitlines() if l.startswith("Xdut ")][0].split()
    # the bench's node of pin a goes to pin b and back: everything else in place
    assert xdut[1:-1] == [b if p == a else a if p == b else p for p in ports]
    assert xdut[1:-1] != ports


def _pair(suite, r):
    out, _ = suite
    cdl = out / "swap" / r.cell / r.cell / "sch" / f"{r.cell}.cdl"
    base = out / "base" / r.cell / "sch" / f"{r.cell}.cdl"
    pair = damage.swap_pair(base, r.cell)
    assert pair is not None
    assert cdl.read_text() != base.read_text()
    return pair


def test_swap_pins_are_two_signal_pins(suite):
    r = _one(suite, "swap", "lvs")
    a, b = _pair(suite, r)
    assert a != b and {a, b}.isdisjoint(damage.SUPPLIES)


# ---------------------------------------------------------------- (4) cut -> LVS

def test_inner_node_cut_caught_by_lvs(suite):
    r = _one(suite, "cut", "lvs")
    _caught_and_control_clean(r)
    assert "netlists don't match" in r.reason


def test_cut_splits_one_metal1_shape(suite):
    out, _ = suite
    r = _one(suite, "cut", "lvs")
    n = {}
    for which, p in (("base", out / "base" / r.cell), ("cut", out / "cut" / r.cell / r.cell)):
        ly, top = _layout(p / f"{r.cell}.gds")
        n[which] = db.Region(top.begin_shapes_rec(ly.layer(*kit.layers().ld("Metal1")))).merged().count()
    assert n["cut"] == n["base"] + 1


# ---------------------------------------------------------------- (5) LEF pin, (6) Liberty

def _needs(dmg):
    miss = damage.missing_modules(dmg)
    if miss:
        pytest.fail(f"{', '.join(miss)} missing: damage '{dmg}' cannot be checked, so it is not caught")


def test_lef_pin_moved_caught_by_pin_access(suite):
    _needs("lefpin")
    r = _one(suite, "lefpin", "lef")
    _caught_and_control_clean(r)
    assert f"pin {r.outputs['damage'].split()[2]}" in r.reason


def test_liberty_delay_halved_caught_by_resimulation(suite):
    _needs("liberty")
    r = _one(suite, "liberty", "liberty")
    _caught_and_control_clean(r)


def test_missing_check_module_is_a_failure_not_a_pass(suite):
    _, rs = suite
    for dmg in ("lefpin", "liberty"):
        if damage.missing_modules(dmg):
            got = [r for r in rs if r.step.startswith(f"damage-{dmg}/")]
            assert got and not any(r.ok for r in got)


# ---------------------------------------------------------------- the interface

def test_every_damage_has_a_result(suite):
    _, rs = suite
    for dmg in damage.DAMAGES:
        assert any(r.step.startswith(f"damage-{dmg}/") for r in rs), dmg


def test_cli_parser():
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="cmd")
    damage.add_parser(sub)
    a = ap.parse_args(["damage", "--jobs", "3"])
    assert a.jobs == 3 and a.func is damage._cli and a.cells == []
