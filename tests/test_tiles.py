"""Race tiles (omsticks.tiles): every library tile signed off as a cell is, with negative controls.

Measured properties:
  * every tile of tiles/ passes each step (rl_capstone through the Lab 6 grader, test_lab6.py): the kit's DRC on the whole tile, LVS with the kit's
    KLayout deck and with Magic + netgen against the schematic written from the description,
    Magic extraction, every input vector at tt and ss on the extracted tile against the
    Verilog model run by iverilog (OUT and OUTB rail to rail), pin access (LEF = layout);
  * the Verilog models give the functions the seed paper's figures name (AND, OR), as
    iverilog runs them, against a model of the plain Boolean function, also run by iverilog;
  * the committed lib/omsticks_tiles.lef equals the one written from the layouts now;
  * cascades sign off too: an AND cascade (M-AND3: rl_lnka, rl_lnkga) and a chain of three race
    logics (AND then OR), written by omsticks synth, every step, every vector at tt and ss;
  * negative controls: each malformed description fails with file:line:column and a reason;
    a balanced tile whose dummy conducts (gate on the tap) fails both LVS and the vectors;
    a cell that does not fit the lane is refused naming the tap; the extracted rl_and2 with
    its OUT and OUTB labels swapped (an inverted output) fails LVS and the vector check, and
    the good netlist fails against a model whose output is inverted; a LEF pin moved off its
    track fails pin access.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest
import klayout.db as db

from conftest import CPUS, ROOT, require_tool
from omsticks import kit
from omsticks.errors import InputError, ToolError
from omsticks.tiles import bench, desc, layout, signoff, verilog
from omsticks.signoff.vectors import verilog_table

CASES = ROOT / "tests" / "cases" / "tiles"
# the capstone's sign-off (the same steps, all 512 vectors at tt and ss) runs once, in the Lab 6
# grader's full-marks test (tests/test_lab6.py): it is the gate's longest simulation
SIGNED_ELSEWHERE = {"rl_capstone": "tests/test_lab6.py::test_reference_earns_full_marks"}
ALL_TILES = [p.parent.name for p in signoff.tile_files()]
TILES = [t for t in ALL_TILES if t not in SIGNED_ELSEWHERE]
FUNCTIONS = {"rl_and2": "A & B", "rl_or2": "A | B"}     # Fig. 2(a) and Fig. 3 of the RALA paper


@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    for t in ("klayout", "magic", "netgen", "ngspice", "iverilog"):
        require_tool(t, "the machine's EDA tools (README: set-up)")
    out = tmp_path_factory.mktemp("tiles")
    return {p.parent.name: signoff.signoff_tile(p, out, jobs=max(2, CPUS), quiet=True)
            for p in signoff.tile_files(TILES)}


def test_library_has_the_lab_tiles():
    assert {"rl_and2", "rl_or2"} <= set(TILES) and set(ALL_TILES) == set(TILES) | set(SIGNED_ELSEWHERE)
    import tomllib
    lab6 = tomllib.loads((ROOT / "labs" / "lab6" / "lab.toml").read_text())
    assert set(SIGNED_ELSEWHERE) <= set(lab6["tiles"])    # the grader's reference test signs it off


@pytest.mark.parametrize("name", TILES)
def test_tile_signs_off(signed, name):
    res, rep = signed[name]
    steps = {r.step: r for r in res}
    want = ["layout", "schematic", "drc", "lvs-klayout", "lvs-netgen", "pex-magic", "vectors-tt", "vectors-ss",
            "pin-access"]
    assert sorted(steps) == sorted(want), sorted(steps)
    bad = [r.line() for r in res if not r.ok]
    assert not bad, "\n".join(bad)
    assert rep.transistors > 0 and rep.area_um2 > 0
    for c in ("tt", "ss"):
        delays = rep.vectors[c].outputs["delays"]
        assert all(d is not None and 0 < d < 2e-9 for d in delays.values()), delays


@pytest.mark.parametrize("name", sorted(FUNCTIONS))
def test_model_computes_the_papers_function(name, tmp_path):
    require_tool("iverilog", "apt-get install iverilog")
    d = desc.parse(ROOT / "tiles" / name / f"{name}.tile")
    race = verilog_table(verilog.model(d), name, d.inputs, ["OUT"], tmp_path / "race")
    ref = (f"module {name} (input A, input B, output OUT, output OUTB);\n"
           f"  assign OUT = {FUNCTIONS[name]};\n  assign OUTB = ~OUT;\nendmodule\n")
    plain = verilog_table(ref, name, d.inputs, ["OUT"], tmp_path / "plain")
    assert race == plain


def test_committed_tile_lef_equals_regenerated(tmp_path):
    assert (ROOT / "lib" / "omsticks_tiles.lef").read_text() == signoff.library_lef(tmp_path), \
        "lib/omsticks_tiles.lef is stale: omsticks tile lef"


BAD = {
    "no_term.tile": (7, "no termination switch"),
    "tie.tile": (6, "both lines"),
    "order.tile": (7, "out of order"),
    "unknown_input.tile": (7, "not an input"),
    "term_early.tile": (7, "last tap"),
    "unused.tile": (3, "drive no switch"),
    "columns.tile": (6, "three columns"),
    "pair_mixed.tile": (6, "one polarity"),
    "pair_three.tile": (6, "at most two inputs"),
    "pair_same.tile": (6, "the same input twice"),
    "cdl_unknown.tile": (4, "expected 'cdl pair|dual|dual16'"),
    "cdl_twice.tile": (5, "'cdl' given twice"),
    "balance_value.tile": (4, "'balance' takes no value"),
    "size_three.tile": (4, "a switch size is one of 0.5, 1, 2, 4"),
    "size_quarter.tile": (4, "got '0.25'"),
    "term_strong.tile": (4, "expected 'term unit|weak|series'"),
    "lane_wide.tile": (4, "expected 'lane wtac|grow'"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_malformed_description_names_the_place(case):
    line, words = BAD[case]
    with pytest.raises(InputError) as e:
        desc.parse(CASES / case)
    assert e.value.line == line and e.value.col >= 1, str(e.value)
    assert words in e.value.msg, str(e.value)
    assert str(e.value).startswith(f"{CASES / case}:{line}:"), str(e.value)


def test_two_inputs_share_a_tap():
    d = desc.parse(ROOT / "tiles" / "rl_capstone" / "rl_capstone.tile")
    pairs = [str(e) for r in d.races for _, _, e in r.switches() if len(e.pins()) == 2]
    assert pairs and all("|" in p for p in pairs), pairs
    assert {n for r in d.races for _, _, e in r.switches() for n, _ in e.pins()} == set(d.inputs)


def test_input_with_two_switches_is_refused_by_the_layout(tmp_path):
    d = desc.parse(CASES / "twice.tile")           # a race network may repeat an input
    with pytest.raises(ToolError, match=r"twice.tile:8:\d+: input 'A' drives a second switch"):
        layout.build(d, tmp_path / "t.gds")


def test_line_without_switch_is_refused(tmp_path):
    d = desc.parse(CASES / "empty_line.tile")      # parses: one switch a tap, a termination
    with pytest.raises(ToolError, match="F line has no switch"):
        layout.build(d, tmp_path / "t.gds")


def test_cell_that_does_not_fit_the_lane_is_refused(tmp_path):
    d = desc.parse(ROOT / "tiles" / "rl_and2" / "rl_and2.tile")
    with pytest.raises(ToolError, match=r"tap 1: rl_pass on the T line would overlap the CDL column"):
        layout.build(d, tmp_path / "t.gds", search=[CASES / "wide"])
    layout.build(d, tmp_path / "ok.gds")          # control: the library's rl_pass fits


def test_pin_labels_sit_on_their_cells_pins(signed):
    """Each port label of rl_and2 is on Metal2 of the cell it names (the inputs on their switches)."""
    rep = signed["rl_and2"][1]
    ly = db.Layout()
    ly.read(str(rep.gds))
    top = ly.top_cell()
    L = kit.layers()
    m2 = db.Region(top.begin_shapes_rec(ly.layer(*L.ld("Metal2")))).merged()
    labels = {s.text.string: s.text for s in top.shapes(ly.layer(*L.ld("Metal2.text"))).each() if s.is_text()}
    assert sorted(labels) == sorted(desc.parse(ROOT / "tiles" / "rl_and2" / "rl_and2.tile").ports)
    for name, t in labels.items():
        assert not m2.interacting(db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))).is_empty(), name


@pytest.fixture(scope="module")
def swapped(signed, tmp_path_factory):
    """rl_and2 with its OUT and OUTB labels (and pin shapes) exchanged: an inverted output."""
    rep = signed["rl_and2"][1]
    out = tmp_path_factory.mktemp("swapped")
    ly = db.Layout()
    ly.read(str(rep.gds))
    top = ly.top_cell()
    L = kit.layers()
    li = ly.layer(*L.ld("Metal2.text"))
    texts = {s.text.string: s for s in top.shapes(li).each() if s.is_text()}
    a, b = texts["OUT"].text, texts["OUTB"].text
    texts["OUT"].text = db.Text("OUT", b.trans)
    texts["OUTB"].text = db.Text("OUTB", a.trans)
    gds = out / "rl_and2.gds"
    ly.write(str(gds))
    return gds, out


def test_inverted_output_fails_lvs(signed, swapped):
    from omsticks.signoff.lvs import run_lvs_netgen
    from omsticks.tiles import schematic
    gds, out = swapped
    d = desc.parse(ROOT / "tiles" / "rl_and2" / "rl_and2.tile")
    n = schematic.write(d, out / "sch")
    r = run_lvs_netgen(gds, "rl_and2", n.spice, out / "lvs", cell="rl_and2")
    assert not r.ok, r.line()


def test_inverted_output_fails_the_vectors(swapped):
    from omsticks.signoff.pex import extract_magic
    gds, out = swapped
    d = desc.parse(ROOT / "tiles" / "rl_and2" / "rl_and2.tile")
    px = extract_magic(gds, "rl_and2", out / "pex", cell="rl_and2")
    assert px.ok, px.line()
    r = bench.run("rl_and2", Path(px.outputs["netlist"]), px.outputs["ports"], d.inputs, verilog.model(d),
                  "tt", out / "vec")
    assert not r.ok and "differ from the iverilog model" in r.reason, r.line()
    assert re.search(r"A=\d/B=\d: OUTB? is", r.reason), r.reason


def test_inverted_model_fails_the_vectors(signed, tmp_path):
    res, rep = signed["rl_or2"]
    px = next(r for r in res if r.step == "pex-magic")
    d = desc.parse(ROOT / "tiles" / "rl_or2" / "rl_or2.tile")
    bad = verilog.model(d).replace("assign OUT = R1;", "assign OUT = ~R1;")
    assert bad != verilog.model(d)
    r = bench.run("rl_or2", Path(px.outputs["netlist"]), px.outputs["ports"], d.inputs, bad, "tt", tmp_path)
    assert not r.ok and "the model says" in r.reason, r.line()


def test_lef_pin_off_its_track_fails_pin_access(signed):
    from omsticks.signoff import pinaccess
    from omsticks.views.pins import view_from_layout, view_from_lef
    rep = signed["rl_and2"][1]
    lef = rep.lef
    m = re.search(r"(PIN A\n(?:.*\n)*?\s+RECT )([-0-9.]+) ([-0-9.]+) ([-0-9.]+)", lef)
    moved = lef[:m.start(2)] + f"{float(m.group(2)) + 0.24:.3f} {m.group(3)} {float(m.group(4)) + 0.24:.3f}" + lef[m.end(4):]
    lv = view_from_layout(rep.gds, "rl_and2", "slice")
    good = pinaccess.check(lv, view_from_lef(lef, "rl_and2", "slice"), cell="rl_and2")
    assert good.ok, good.reason
    r = pinaccess.check(lv, view_from_lef(moved, "rl_and2", "slice"), cell="rl_and2")
    assert not r.ok and "pin A" in r.reason, r.reason


# cascades other than the capstone's single M-OR3: an AND cascade (rl_lnka, rl_lnkga) and a chain
# of three race logics, AND then OR; written by omsticks synth from tests/cases/synth/placeable.txt
CASCADES = {"and_cascade": 2, "chain3": 3}


@pytest.mark.parametrize("name", sorted(CASCADES))
def test_cascade_tiles_sign_off(name, tmp_path):
    from omsticks.tiles import synth
    for t in ("klayout", "magic", "netgen", "ngspice", "iverilog"):
        require_tool(t, "the machine's EDA tools (README: set-up)")
    rows = dict(line.split(None, 1) for line in (ROOT / "tests" / "cases" / "synth" / "placeable.txt").read_text().splitlines()
                if line.strip() and not line.startswith("#"))
    net = synth.synthesize(rows[name].strip(), name)
    assert len(net.stages) == CASCADES[name]
    tile, _ = synth.write(net, tmp_path / "src")
    res, rep = signoff.signoff_tile(tile, tmp_path / "out", jobs=max(2, CPUS), quiet=True)
    bad = [r.line() for r in res if not r.ok]
    assert not bad and len(res) == 9, "\n".join(bad) or [r.step for r in res]
    used = set(rep.cells)
    ops = {r.op for r in desc.parse(tile).races[1:]}
    assert {layout.LINK[op] for op in ops} | {layout.LINK["g" + op] for op in ops} <= used, used


def test_a_conducting_dummy_fails_lvs_and_the_vectors(tmp_path):
    """Negative control of a balanced tile: rl_race5f built with an rl_dummy whose gate is on
    the row's CDL line (tests/cases/tiles/leaky_dummy/, through the layout's search folders)
    discharges the line it was meant only to load: both LVS engines fail against the library's
    dummy (gate at VSS) and the vectors at tt and ss differ from the model; DRC stays clean."""
    for t in ("klayout", "magic", "netgen", "ngspice", "iverilog"):
        require_tool(t, "the machine's EDA tools (README: set-up)")
    res, _ = signoff.signoff_tile(ROOT / "tiles" / "rl_race5f" / "rl_race5f.tile", tmp_path, jobs=max(2, CPUS),
                                  search=[CASES / "leaky_dummy"], quiet=True)
    steps = {r.step: r for r in res}
    assert steps["drc"].ok, steps["drc"].line()
    for s in ("lvs-klayout", "lvs-netgen", "vectors-tt", "vectors-ss"):
        assert not steps[s].ok, steps[s].line()
    assert "differ from the iverilog model" in steps["vectors-tt"].reason
