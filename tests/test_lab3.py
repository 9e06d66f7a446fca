"""Lab 3 (two-input race AND and OR tiles): the tile lab's grader (omsticks.labs.tilegrade).

Measured properties:
  * the reference (labs/lab3/reference, equal to tiles/<name>/<name>.tile: test_labs.py)
    earns full marks, every check of both tiles, and its datasheet page holds the measured
    delay, energy, area and transistors of both tiles and the kit cells' figures as read
    from the kit (transistors from its CDL equal those of its SPICE netlist);
  * the untouched skeleton scores 0 with a reason per check (the description's file:line:col);
  * planted fault (a): rl_and2 with the trigger order of A and B swapped (the !A and B rows
    exchanged) builds, passes DRC, LVS and pin access and fails the truth table at tt and ss,
    naming the tile, the vector A=0/B=1 and the output; its own model computes something else
    and the reason says so;
  * planted fault (b): rl_or2 built with a student's rl_switch.stk (the cell of the
    termination in its last, flipped row: omsticks.tiles.layout.TERM_CELL) whose drain
    contact is removed fails the truth table on the all-zero input A=0/B=0 and LVS, the reason
    naming the open diffusion in tap 3's rl_switch;
  * each reference tile's model equals the lab's function, both run by iverilog; a function
    that the reference does not compute is named with its vector (negative control);
  * a description naming another tile or other inputs is refused with file:line:col; the
    optional stick files are library cells, and every cell a one-race tile is built from is
    among them.
Faults grade one tile each (the other file is the skeleton's, which costs nothing).
"""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from conftest import CPUS, ROOT, require_tool
from omsticks.errors import InputError
from omsticks.labs import grade, tilefunc, tilegrade
from omsticks.labs.lab import TILE_CHECKS, load_lab
from omsticks.tiles import desc, layout

LAB = ROOT / "labs" / "lab3"


def _grade(files: dict[str, Path | str], tmp: Path, name: str):
    """Grade a submission made of the given files (path to copy, or text)."""
    for t in ("klayout", "magic", "netgen", "ngspice", "iverilog"):
        require_tool(t, "the machine's EDA tools (README: set-up)")
    sub = tmp / name
    sub.mkdir()
    for f, v in files.items():
        if isinstance(v, Path):
            shutil.copyfile(v, sub / f)
        else:
            (sub / f).write_text(v)
    before = sorted(str(p) for p in LAB.rglob("*"))
    rc = grade.run(3, sub, work=tmp / "work", jobs=max(2, CPUS))
    assert sorted(str(p) for p in LAB.rglob("*")) == before       # never writes into labs/
    rec = json.loads((sub / "grade.json").read_text())
    assert rec["lab"] == 3 and rec["tiles"] == ["rl_and2", "rl_or2"]
    assert rec["total"] == sum(r["points"] for r in rec["checks"]) and rec["max"] == 100
    assert not list((tmp / "work").iterdir()), "grader work folder left"
    return rc, {r["check"]: r for r in rec["checks"]}


def _lost(rows, tile):
    return {k.split(":")[1] for k, r in rows.items() if k.startswith(tile + ":") and r["points"] < r["max"]}


def test_lab3_is_a_tile_lab_of_100_points():
    lab = load_lab(3)
    assert lab.kind == "tile" and list(lab.tiles) == ["rl_and2", "rl_or2"]
    assert lab.tiles["rl_and2"]["function"] == "A & B" and lab.tiles["rl_or2"]["function"] == "A | B"
    assert lab.check_names() == [f"{t}:{k}" for t in lab.tiles for k in TILE_CHECKS]
    assert sum(lab.points.values()) * len(lab.tiles) == 100


def test_optional_stick_files_are_the_cells_tiles_use():
    """Every cell a one-race tile is built from may be handed in, and only library cells."""
    used = {layout.PWR, layout.CLKIN, layout.WTAC, layout.FILL, layout.END_FILL, layout.SEP,
            *layout.CDL_CELL.values(), *layout.CELL_OF.values(), *layout.TERM_CELL.values()}
    opt = load_lab(3).optional
    assert {f"{c}.stk" for c in used} <= set(opt)
    assert all((ROOT / "cells" / f[:-4] / f).is_file() for f in opt), opt


@pytest.mark.parametrize("tile", ["rl_and2", "rl_or2"])
def test_reference_model_equals_the_labs_function(tile, tmp_path):
    require_tool("iverilog", "apt-get install iverilog")
    ref = tilefunc.reference_check(load_lab(3), tile, tmp_path)
    assert ref.problem is None, ref.problem
    assert len(ref.table) == 4 and all(set(r) == {"OUT", "OUTB"} for r in ref.table.values())


def test_a_function_the_reference_does_not_compute_is_named(tmp_path):
    """Negative control: the AND reference against the function A | B differs on A=0/B=1."""
    require_tool("iverilog", "apt-get install iverilog")
    lab = load_lab(3)
    lab.tiles = {**lab.tiles, "rl_and2": {**lab.tiles["rl_and2"], "function": "A | B"}}
    ref = tilefunc.reference_check(lab, "rl_and2", tmp_path)
    assert ref.problem and "does not compute its function OUT = A | B" in ref.problem
    assert "on A=0/B=1 its model gives OUT=0, the function 1" in ref.problem and "2 of 4" in ref.problem
    with pytest.raises(Exception, match="not among the tile's inputs"):
        tilefunc.function_module("f", ["A", "B"], "A & C")
    with pytest.raises(Exception, match="only input names"):
        tilefunc.function_module("f", ["A", "B"], "A; $finish")


def test_skeleton_scores_nothing_with_a_reason_per_check(tmp_path):
    rc, rows = _grade({f: LAB / "skeleton" / f for f in ("rl_and2.tile", "rl_or2.tile")}, tmp_path, "skel")
    assert rc == 1 and sum(r["points"] for r in rows.values()) == 0
    for t in ("rl_and2", "rl_or2"):
        # the parser's own error (the empty race table), at file:line:col, as the student's file name
        with pytest.raises(InputError) as e:
            desc.parse(LAB / "skeleton" / f"{t}.tile")
        want = str(e.value).replace(str(LAB / "skeleton") + "/", "")
        assert re.match(rf"^{t}\.tile:\d+:\d+: ", want), want
        assert rows[f"{t}:description"]["reason"] == want
    for k in ("drc", "lvs", "truth_table", "pin_access"):
        assert rows[f"rl_and2:{k}"]["reason"] == "not run: rl_and2.tile does not parse"


def test_a_description_of_another_tile_or_inputs_is_refused(tmp_path):
    ref = (LAB / "reference" / "rl_or2.tile").read_text()
    other = ref.replace("tile rl_or2", "tile rl_or3").replace("inputs A B", "inputs B A")
    swapped = ref.replace("inputs A B", "inputs B A")
    rc, rows = _grade({"rl_or2.tile": other, "rl_and2.tile": swapped.replace("rl_or2", "rl_and2")}, tmp_path, "x")
    assert "rl_or2.tile:6:6: tile name 'rl_or3', the lab's tile is 'rl_or2'" in rows["rl_or2:description"]["reason"]
    assert "rl_and2.tile:7:1: inputs B A; the lab's rl_and2 has the inputs A B" in rows["rl_and2:description"]["reason"]
    assert sum(r["points"] for r in rows.values()) == 0


@pytest.mark.slow
def test_reference_full_marks_and_its_datasheet(tmp_path):
    """The reference earns every point; its datasheet page (what `make lab3` writes, from this
    same grade) holds the measured figures of both tiles and the kit's figures as read."""
    from omsticks.labs import tilesheet
    from omsticks.tiles import bench
    for t in ("klayout", "magic", "netgen", "ngspice", "iverilog"):
        require_tool(t, "the machine's EDA tools (README: set-up)")
    lab = load_lab(3)
    sub = tmp_path / "ref"
    shutil.copytree(LAB / "reference", sub)
    checks, info = tilegrade.grade_tiles(lab, sub, tmp_path / "work", jobs=max(2, CPUS))
    rows = {c.check: c for c in checks}
    assert list(rows) == lab.check_names()
    assert all(c.points == c.max > 0 for c in checks), grade.table(checks)
    assert "total                100/100" in grade.table(checks)
    for t, fn in (("rl_and2", "A & B"), ("rl_or2", "A | B")):
        r = rows[f"{t}:truth_table"].reason
        assert f"{t} against the lab's model of OUT = {fn}: tt PASS: 4 vectors" in r and "ss PASS: 4 vectors" in r
    md = tilesheet.page(lab, checks, info, tmp_path / "sheet").read_text()
    assert "{" not in md and "}" not in md, "a placeholder left unfilled"
    for t, spec in lab.tiles.items():
        ti = info["tiles"][t]
        assert {f"{c}.stk" for c in ti["cells"]} <= set(lab.optional), ti["cells"]     # a student may draw each
        assert (tmp_path / "sheet" / f"{t}.png").stat().st_size > 10_000 and (tmp_path / "sheet" / f"{t}.lef").is_file()
        for c in lab.corners:
            v = ti["vectors"][c]
            worst = max(v["delays"].values())
            assert f"| {c} |" in md and f"| {worst * 1e12:.1f} (" in md
            assert f"| {ti['area_um2']:.2f} ({ti['width_um']:.2f} x {ti['height_um']:.2f}) | {ti['transistors']} |" in md
            k = tilesheet.kit_cell(spec["kit"], c, bench.EDGE_PS * 1e-12, bench.LOAD_FF * 1e-15)
            assert f"| {spec['kit']} | {t} | {c} | {k['lib']} | {k['area']:.3f} |" in md
            assert f"| {k['delay_bench_s'] * 1e12:.1f} | {worst / k['delay_bench_s']:.1f} |" in md
    shutil.rmtree(info["work"])


def test_kit_figures_are_read_from_the_kit():
    """The datasheet's kit figures: transistors from the kit's CDL equal the devices of the
    same cell in the kit's SPICE netlist (another file); the slow Liberty is slower than the
    typical one at the same point, areas agree; an unknown cell is named."""
    from omsticks import kit
    from omsticks.errors import ToolError
    from omsticks.labs import tilesheet
    spice = kit.kit_file(f"{kit.STDCELL}/spice/sg13g2_stdcell.spice").read_text()
    for spec in load_lab(3).tiles.values():
        cell = spec["kit"]
        m = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", spice, re.M | re.S | re.I)
        devs = [l for l in m.group(0).splitlines()[1:] if re.match(r"^\s*X", l) and "sg13_lv_" in l]
        assert tilesheet.kit_transistors(cell) == len(devs) > 0
        tt, ss = (tilesheet.kit_cell(cell, c, 20e-12, 5e-15) for c in ("tt", "ss"))
        assert tt["area"] == ss["area"] > 0
        assert ss["delay_bench_s"] > tt["delay_bench_s"] > 0 and ss["delay_centre_s"] > tt["delay_centre_s"]
        assert tt["energy_bench_j"] > 0
    with pytest.raises(ToolError, match="no subcircuit sg13g2_nope"):
        tilesheet.kit_transistors("sg13g2_nope")


@pytest.mark.slow
def test_swapped_trigger_order_fails_the_truth_table(tmp_path):
    """Fault (a): B on the true line at tap 1 and !A on the false line at tap 2."""
    text = (LAB / "reference" / "rl_and2.tile").read_text()
    rows_ref = "  1     .      !A\n  2     B      .\n"
    assert rows_ref in text
    bad = text.replace(rows_ref, "  1     B      .\n  2     .      !A\n")
    rc, rows = _grade({"rl_and2.tile": bad, "rl_or2.tile": LAB / "skeleton" / "rl_or2.tile"}, tmp_path, "swap")
    assert rc == 1
    assert _lost(rows, "rl_and2") == {"truth_table"}, rows
    r = rows["rl_and2:truth_table"]
    assert r["points"] == 0
    for c, vdd in (("tt", "1.200"), ("ss", "1.080")):
        assert f"{c} FAIL: 2 of 8 outputs differ from that model; first: A=0/B=1: OUT is 1 ({vdd} V), " \
               "the model says 0" in r["reason"], r["reason"]
    assert r["reason"].startswith("rl_and2 against the lab's model of OUT = A & B")
    assert "your race table itself computes something else: by its own model A=0/B=1 gives OUT=1" in r["reason"]


@pytest.mark.slow
def test_termination_without_its_contact_fails_the_all_zero_input(tmp_path):
    """Fault (b): rl_or2's termination (tap 3, a flipped row: TERM_CELL[True]) drawn from a
    student's stick file whose drain contact 'x' is plain diffusion 'n'."""
    d = desc.parse(LAB / "reference" / "rl_or2.tile")
    last = len(d.taps)
    assert d.taps[-1]["F"].kind == "term"
    cell = layout.TERM_CELL[last % 2 == 1]          # odd rows are flipped (omsticks.tiles.layout.plan)
    assert cell == "rl_switch"
    stk = (ROOT / "cells" / cell / f"{cell}.stk").read_text()
    assert stk.count("\nxNx\n") == 1
    rc, rows = _grade({"rl_or2.tile": LAB / "reference" / "rl_or2.tile",
                       "rl_and2.tile": LAB / "skeleton" / "rl_and2.tile",
                       f"{cell}.stk": stk.replace("\nxNx\n", "\nxNn\n")}, tmp_path, "noterm")
    assert rc == 1
    assert _lost(rows, "rl_or2") == {"lvs", "truth_table"}, rows
    assert f"built with your {cell}.stk" in rows["rl_or2:description"]["reason"]
    tt = rows["rl_or2:truth_table"]["reason"]
    for c in ("tt", "ss"):
        assert f"{c} FAIL: 1 of 8 outputs differ from that model; first: A=0/B=0: OUT is 1" in tt, tt
    assert "your race table computes the function: the layout does not do what it says" in tt
    lvs = rows["rl_or2:lvs"]["reason"]
    assert "klayout: netlists don't match" in lvs and "netgen:" in lvs, lvs
    assert "connects to nothing (a missing contact?) (in tap 3, the false line's cell rl_switch)" in lvs, lvs


def test_rubric_points_are_lab_tomls():
    """The rubric's table gives each check the points lab.toml gives it (and says the total)."""
    lab = load_lab(3)
    text = (LAB / "rubric.md").read_text()
    got = dict(re.findall(r"^\| (\w+) \| (\d+)", text, re.M))
    assert {k: int(v) for k, v in got.items()} == lab.points
    assert f"full marks: {sum(lab.points.values()) * len(lab.tiles)}" in text


def test_grade_class_of_a_tile_lab(tmp_path):
    """grade-class on Lab 3 (cheap: nothing here builds a tile): grades.csv has a column a
    tile check, the skeleton and an empty folder score 0 with their reasons in the reports."""
    import csv
    import io
    from omsticks.labs import classroom
    cls = tmp_path / "class"
    shutil.copytree(LAB / "skeleton", cls / "bob")
    (cls / "dave").mkdir()
    rows = classroom.grade_class(3, cls, jobs=2, stream=io.StringIO())
    assert sorted(r["student"] for r in rows) == ["bob", "dave"] and not any("error" in r for r in rows)
    with open(cls / "_grades" / "grades.csv") as fh:
        table = list(csv.DictReader(fh))
    assert list(table[0])[3:-2] == load_lab(3).check_names()
    assert all(float(r["total"]) == 0 for r in table)
    assert "rl_and2:description" in (cls / "_grades" / "bob" / "report.md").read_text()
    assert "missing file rl_or2.tile" in (cls / "_grades" / "dave" / "report.md").read_text()
    assert "grade --lab 3" in (cls / "_grades" / "grade_class.sbatch").read_text()
