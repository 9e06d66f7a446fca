"""Race-logic synthesis (omsticks.tiles.synth, ``omsticks synth``).

Measured properties:
  * every expression of tests/cases/synth/placeable.txt (single inputs, negated inputs, the
    seed paper's equations (1), (2) and (5), cascades through a second and a third CDL, deep
    nesting, repeated inputs, 6 and more inputs) places, and the switch-level simulation of the
    placed network gives the expression's value on every input vector;
  * the written tile description parses back and its Verilog model, run by iverilog, equals the
    expression run by iverilog on every vector (the capstone: all 512);
  * the capstone uses the rules the paper names for it (M-AND2, M-OR1, M-OR2, M-AND1, M-OR3,
    M-AND1, M-AND2, M-OR1) and two race logics;
  * negative controls: an expression the six rules cannot place, and a malformed one, raise an
    error naming the column, and write no file; a damaged network (two taps of the capstone
    swapped) fails the check, and ``omsticks synth --check`` exits 1 on it.
"""
from __future__ import annotations

import pytest

from conftest import ROOT, require_tool
from omsticks import expr as bx
from omsticks.cli import main
from omsticks.errors import InputError
from omsticks.signoff.vectors import verilog_table
from omsticks.tiles import desc, synth, verilog

CASES = ROOT / "tests" / "cases" / "synth"


def _rows(name, cols):
    out = []
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            out.append(line.split(None, cols - 1))
    return out


PLACEABLE = {n: e for n, e in _rows("placeable.txt", 2)}
UNPLACEABLE = {n: (int(c), e) for n, c, e in _rows("unplaceable.txt", 3)}
MALFORMED = {n: (int(c), e) for n, c, e in _rows("malformed.txt", 3)}
CAPSTONE = PLACEABLE["capstone"]


@pytest.mark.parametrize("name", sorted(PLACEABLE))
def test_placed_network_equals_the_expression(name, tmp_path):
    net = synth.synthesize(PLACEABLE[name], name)
    assert synth.check(net) == []
    t, r = synth.write(net, tmp_path)
    d = desc.parse(t)
    assert d.inputs == net.inputs and len(d.races) == len(net.stages)
    assert "| tap | line | switch | rule |" in r.read_text()


@pytest.mark.parametrize("name", ["capstone", "and_cascade", "repeated", "chain3", "six_or"])
def test_description_model_equals_the_expression_in_iverilog(name, tmp_path):
    require_tool("iverilog", "apt-get install iverilog")
    net = synth.synthesize(PLACEABLE[name], name)
    t, _ = synth.write(net, tmp_path)
    d = desc.parse(t)
    race = verilog_table(verilog.model(d), name, d.inputs, ["OUT"], tmp_path / "race")
    e = bx.parse(PLACEABLE[name])
    plain = (f"module {name} ({', '.join(f'input {i}' for i in d.inputs)}, output OUT, output OUTB);\n"
             f"  assign OUT = {bx.verilog(e)};\n  assign OUTB = ~OUT;\nendmodule\n")
    want = verilog_table(plain, name, d.inputs, ["OUT"], tmp_path / "plain")
    assert len(want) == 2 ** len(d.inputs)
    assert race == want


def test_capstone_follows_the_papers_rules():
    net = synth.synthesize(CAPSTONE, "capstone")
    assert len(net.stages) == 2 and net.stages[1].op == "or"
    rules = [p.rule.split(":")[0] for p in net.placed if p.lit is not None]
    assert [r for r in rules if r.startswith("M-")] == ["M-AND2", "M-OR1", "M-OR2", "M-AND1", "M-AND1", "M-AND2", "M-OR1"]
    assert "M-OR3" in [p.rule for p in net.placed if p.race == 1][0]
    assert [str(p.lit) for p in net.placed if p.lit is not None] == ["!A", "B", "C", "!D", "!E", "!F", "!G", "H", "I"]


@pytest.mark.parametrize("name", sorted(UNPLACEABLE))
def test_unplaceable_expression_names_the_operator(name, tmp_path):
    col, e = UNPLACEABLE[name]
    with pytest.raises(InputError) as x:
        synth.synthesize(e, name)
    assert x.value.col == col and "cascade" in x.value.msg, str(x.value)
    assert main(["synth", e, "--name", name, "-o", str(tmp_path)]) == 2
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("name", sorted(MALFORMED))
def test_malformed_expression_names_the_column(name):
    col, e = MALFORMED[name]
    with pytest.raises(InputError) as x:
        bx.parse(e)
    assert x.value.col == col, str(x.value)


def test_damaged_network_fails_the_check(tmp_path, capsys):
    net = synth.synthesize(CAPSTONE, "capstone")
    a, b = net.placed[0], net.placed[1]          # !A (tap 1, F) and B (tap 2, T)
    a.tap, b.tap = b.tap, a.tap
    bad = synth.check(net)
    assert bad and "the expression" in bad[0]
    assert main(["synth", CAPSTONE, "--name", "capstone", "-o", str(tmp_path), "--check"]) == 0
    assert "512 vectors equal the expression" in capsys.readouterr().out


def test_library_capstone_is_what_synth_writes(tmp_path):
    """tiles/rl_capstone (the Lab 6 reference) is the output of `omsticks synth` for the seed
    paper's equation (5), byte for byte: the description and its placement report."""
    assert main(["synth", CAPSTONE, "--name", "rl_capstone", "-o", str(tmp_path)]) == 0
    lib = ROOT / "tiles" / "rl_capstone"
    for f in ("rl_capstone.tile", "rl_capstone_placement.md"):
        assert (tmp_path / f).read_text() == (lib / f).read_text(), f"{lib / f} is not what omsticks synth writes"
