"""omsticks.views.stdmap: a Boolean function mapped by Yosys onto the kit's sg13g2_stdcell,
its area and OpenSTA delay at typ and slow (the standard-cell side of the Lab 6 datasheet).

The mapped netlist is checked on every input vector with iverilog against the kit's own
Verilog models of the cells, compared with the expression's module run by iverilog (never a
hand-written truth table).  Negative controls: malformed expressions (the column is named),
a different expression and a netlist with one cell swapped (both caught by the equivalence
check), and missing tools (a ToolError naming the tool).
"""
import json
import re
from pathlib import Path

import pytest

from conftest import require_tool
from omsticks.errors import InputError, ToolError
from omsticks.signoff.vectors import verilog_table
from omsticks import expr as bx
from omsticks.views import stdmap

CAPSTONE = "A·(B + C + D·E) + F·G(H + I)"
INPUTS = list("ABCDEFGHI")
CASES = Path(__file__).parent / "cases" / "stdmap"


@pytest.fixture(scope="module")
def capstone(tmp_path_factory):
    for tool in ("yosys", "sta", "iverilog", "vvp"):
        require_tool(tool, "the machine's EDA tools (see README: Set-up)")
    out = tmp_path_factory.mktemp("stdmap")
    return stdmap.map_stdcell(CAPSTONE, "capstone", out), out


def _liberty_area(cell: str) -> float:
    text = stdmap.liberty("typ").read_text()
    m = re.search(r"\bcell\s*\(\s*\"?%s\"?\s*\)\s*\{\s*area\s*:\s*([0-9.]+)" % re.escape(cell), text)
    assert m, f"no area of {cell} in the kit's typ Liberty"
    return float(m.group(1))


# ------------------------------------------------------------------ (1) the capstone maps

def test_capstone_maps_with_area_and_delays(capstone):
    r, _ = capstone
    assert r["area_um2"] > 0
    assert r["delay_ps"]["slow"] > r["delay_ps"]["typ"] > 0
    assert r["vectors"] == 512
    netlist = Path(r["netlist"]).read_text()
    used = re.findall(r"^\s*(\w+)\s+\S+\s*\(", netlist, re.M)
    used = [c for c in used if c != "module"]
    assert used and all(c.startswith("sg13g2_") for c in used), used
    # the cell count and the area agree with the netlist and with the Liberty's own area attributes
    assert r["cells"] == {c: used.count(c) for c in set(used)}
    assert r["area_um2"] == pytest.approx(sum(n * _liberty_area(c) for c, n in r["cells"].items()), abs=1e-3)
    # the bench conditions are stated, with the numbers used
    for word in ("input transition", "load", "fF", "ps", "sg13g2_stdcell_typ_1p20V_25C",
                 "sg13g2_stdcell_slow_1p08V_125C"):
        assert word in r["conditions"], word


def test_delays_agree_with_openstas_json_report(capstone):
    """The delays (read from the text report, in ps by set_cmd_units) equal the arrival at OUT in
    OpenSTA's JSON report of the same path (seconds, 4 digits): a check of the units."""
    r, out = capstone
    for corner in ("typ", "slow"):
        log = (out / f"sta_{corner}.log").read_text()
        checks = json.loads(log[log.index('{"checks"'):log.rindex("}") + 1])["checks"]
        assert checks[0]["startpoint"] == r["from"][corner] and r["from"][corner] in INPUTS
        assert checks[0]["endpoint"] == "OUT"
        assert r["delay_ps"][corner] == pytest.approx(checks[0]["source_path"][-1]["arrival"] * 1e12, rel=1e-3)


def test_given_load_is_used_and_stated(tmp_path):
    r = stdmap.map_stdcell("A & B", "and2", tmp_path, load_ff=20.0)
    r_small = stdmap.map_stdcell("A & B", "and2", tmp_path / "small")
    assert "load 20 fF (given" in r["conditions"]
    assert r["delay_ps"]["typ"] > r_small["delay_ps"]["typ"]


# ------------------------------------------------------------------ (2) the netlist computes the expression

def test_mapped_netlist_equals_the_expression_on_every_vector(capstone, tmp_path):
    r, _ = capstone
    assert stdmap.equivalence(CAPSTONE, Path(r["netlist"]), "capstone", tmp_path) == []
    got = verilog_table(Path(r["netlist"]).read_text() + "\n" + stdmap.cell_models(), "capstone",
                        INPUTS, ["OUT"], tmp_path / "again")
    assert len(got) == 512 and {v["OUT"] for v in got.values()} == {"0", "1"}


def test_parser_reads_the_papers_notation(tmp_path):
    """verilog_of(CAPSTONE) computes what the hand-read Verilog of the paper's expression does."""
    ref = (CASES / "capstone_ref.v").read_text()
    want = verilog_table(ref, "capstone", INPUTS, ["OUT"], tmp_path / "ref")
    got = verilog_table(stdmap.verilog_of(CAPSTONE, "capstone"), "capstone", INPUTS, ["OUT"], tmp_path / "ours")
    assert got == want


@pytest.mark.parametrize("text,tree", [
    ("A + B C", "(A | (B & C))"),
    ("!A B", "(!A & B)"),
    ("!(A | B)&C", "(!A & !B & C)"),
    ("G(H + I)", "(G & (H | I))"),
    ("AB*c", "(AB & c)"),
    ("~~x_1", "x_1"),
])
def test_precedence_and_juxtaposition(text, tree):
    assert str(bx.parse(text)) == tree


def test_port_order():
    assert "module f (A, B, C, OUT);" in stdmap.verilog_of("C + B A", "f")
    assert "module f (C, A, B, OUT);" in stdmap.verilog_of("C + B A", "f", ["C", "A", "B"])
    with pytest.raises(ToolError, match="not the expression's variables"):
        stdmap.verilog_of("C + B A", "f", ["C", "A"])
    with pytest.raises(ToolError, match="OUT"):
        stdmap.verilog_of("A + OUT", "f")


# ------------------------------------------------------------------ (3) negative controls

@pytest.mark.parametrize("expr,col,what", [
    ("A·(B + C", 9, "')' to close the '(' at column 3"),
    ("A + + B", 5, "a variable"),
    ("A $ B", 3, "unexpected character '$'"),
    ("A)", 2, "an operator or the end"),
    ("", 1, "a variable"),
    ("F·G(H + I)·", 12, "a variable"),
])
def test_malformed_expression_names_the_column(expr, col, what):
    with pytest.raises(InputError) as e:
        stdmap.verilog_of(expr, "f")
    assert e.value.col == col and what in e.value.msg
    assert str(e.value).startswith(f"expression:1:{col}: ")


def test_a_different_expression_is_caught(capstone, tmp_path):
    r, _ = capstone
    bad = stdmap.equivalence("A·(B + C + D·E) + F·G(H · I)", Path(r["netlist"]), "capstone", tmp_path)
    assert bad and all(re.match(r"ABCDEFGHI=[01]{9}: OUT [01] want [01]$", b) for b in bad)


def test_a_swapped_cell_is_caught(capstone, tmp_path):
    """One o21ai replaced by an a21oi (same pins, other function): a wrong mapping."""
    r, _ = capstone
    text = Path(r["netlist"]).read_text()
    assert "sg13g2_o21ai_1" in text
    wrong = tmp_path / "wrong.v"
    wrong.write_text(text.replace("sg13g2_o21ai_1", "sg13g2_a21oi_1", 1))
    assert stdmap.equivalence(CAPSTONE, wrong, "capstone", tmp_path / "eq")


def _path_with(tmp_path, tools):
    d = tmp_path / "bin"
    d.mkdir()
    for t in tools:
        (d / t).symlink_to(require_tool(t, "the machine's EDA tools"))
    return str(d)


@pytest.mark.parametrize("missing,have", [("yosys", []), ("sta", ["yosys", "iverilog", "vvp"])])
def test_missing_tool_is_named(missing, have, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _path_with(tmp_path, have))
    with pytest.raises(ToolError, match=rf"^{missing}: tool not found on PATH"):
        stdmap.map_stdcell("A & B", "and2", tmp_path / "out")


def test_a_yosys_failure_names_its_log(tmp_path, monkeypatch):
    """A yosys that fails (here: a reserved module name that Verilog cannot read) names its log."""
    with pytest.raises(ToolError, match=r"yosys could not map .*\(log .*yosys\.log\)"):
        stdmap.map_stdcell("A & B", "module", tmp_path)
