"""Lab 6 (the capstone race tile): the lab frame on the tile grader (omsticks.labs.tilegrade).

Measured properties:
  * lab 6 loads as a tile lab of one tile, rl_capstone, whose reference (labs/lab6/reference,
    equal to tiles/rl_capstone: test_labs.py, itself what `omsticks synth` writes for the seed
    paper's equation (5): test_synth.py) computes the lab's function: both run by iverilog on
    all 512 vectors (omsticks.labs.tilefunc);
  * the reference earns full marks unattended: the tile builds (two race logics and the link
    row), DRC, LVS with both engines, all 512 vectors on the Magic-extracted tile at tt and ss
    against the reference model, pin access;
  * the untouched skeleton scores 0, with a reason per check;
  * planted fault: the capstone in one race logic, its second term appended associatively
    where the rules need the M-OR3 cascade, is a description that parses and builds, but its
    own model differs from the lab's function (iverilog), vector named: what the grader's
    truth table reports as "your race table itself computes something else";
  * the handout holds the skeleton and never the reference's race table.
The 512-vector sign-off of rl_capstone also runs in test_tiles.py; here the grader runs it.
"""
from __future__ import annotations

import json
import shutil

from conftest import CPUS, ROOT, require_tool
from omsticks.labs import grade, tilefunc
from omsticks.labs.lab import load_lab
from omsticks.signoff.vectors import verilog_table
from omsticks.tiles import desc, layout, verilog

LAB = ROOT / "labs" / "lab6"


def _grade(sub, tmp):
    for t in ("klayout", "magic", "netgen", "ngspice", "iverilog"):
        require_tool(t, "the machine's EDA tools (README: set-up)")
    rc = grade.run(6, sub, work=tmp / "work", jobs=max(2, CPUS))
    rec = json.loads((sub / "grade.json").read_text())
    assert rec["lab"] == 6 and rec["max"] == 100
    return rc, {r["check"]: r for r in rec["checks"]}


def test_lab6_is_one_capstone_tile_whose_reference_computes_the_function(tmp_path):
    require_tool("iverilog", "apt-get install iverilog")
    lab = load_lab(6)
    assert list(lab.tiles) == ["rl_capstone"] and sum(lab.points.values()) == 100
    ref = tilefunc.reference_check(lab, "rl_capstone", tmp_path)
    assert ref.problem is None, ref.problem
    assert len(ref.table) == 512 and {v["OUT"] for v in ref.table.values()} == {"0", "1"}
    assert len(desc.parse(lab.reference("rl_capstone")).races) == 2


def test_reference_earns_full_marks(tmp_path):
    sub = tmp_path / "ref"
    shutil.copytree(LAB / "reference", sub)
    rc, checks = _grade(sub, tmp_path)
    bad = {k: v["reason"] for k, v in checks.items() if v["points"] != v["max"]}
    assert rc == 0 and not bad, bad
    tt = checks["rl_capstone:truth_table"]["reason"]
    assert "512 vectors" in tt and "tt PASS" in tt and "ss PASS" in tt, tt


def test_skeleton_scores_zero(tmp_path):
    sub = tmp_path / "skel"
    shutil.copytree(LAB / "skeleton", sub)
    rc, checks = _grade(sub, tmp_path)
    assert rc != 0 and all(v["points"] == 0 and v["reason"] for v in checks.values()), checks


def test_associative_capstone_computes_something_else(tmp_path):
    require_tool("iverilog", "apt-get install iverilog")
    d = desc.parse(ROOT / "tests" / "cases" / "lab6_associative.tile")
    layout.build(d, tmp_path / "t.gds")             # it parses and builds: only the race is wrong
    lab = load_lab(6)
    ref = tilefunc.reference_check(lab, "rl_capstone", tmp_path / "ref")
    own = verilog_table(verilog.model(d), d.name, d.inputs, ["OUT", "OUTB"], tmp_path / "own")
    diff = [v for v in ref.table if own[v]["OUT"] != ref.table[v]["OUT"]]
    assert diff, "the associative placement should differ from the function"
    # the vector the paper's text walks through differs: A=0, F=G=1, H=1 gives 1 (second term)
    assert own["000001110"]["OUT"] == "0" and ref.table["000001110"]["OUT"] == "1"


def test_handout_holds_no_reference_table(tmp_path):
    from omsticks.labs import handout
    out = handout.handout(6, tmp_path / "h")
    names = {p.name for p in out.rglob("*")}
    assert "rl_capstone.tile" in names and "RUBRIC.md" in names or "rubric.md" in names
    text = (out / "rl_capstone.tile").read_text()
    assert "term" not in text.split("[race R1]", 1)[1], "the handout's race table is filled in"
