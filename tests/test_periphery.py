"""Periphery row cells: Liberty, Verilog, docs/compare.md and the re-simulated arc (issue 6)."""
import os
import re
import shutil
import subprocess

import pytest

from conftest import CPUS

from omsticks.views import compare, functions
from omsticks.views import liberty
from omsticks.views import verilog
from omsticks.errors import ToolError

LIBS = [liberty.LIBDIR / f"{n}.lib" for n in liberty.LIBS.values()]
CELLS = liberty.available()
TIMED = [n for n in CELLS if liberty.function(n).inputs]

RESIM_SLEW, RESIM_LOAD1 = liberty.RESIM_SLEW, liberty.RESIM_LOAD1
within, table_rise, halve_rise = liberty.within, liberty.table_rise, liberty.halve_rise


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_sta_reads_liberty_without_warnings(lib, tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA (sta) not installed: the Liberty files cannot be checked")
    assert lib.is_file(), f"{lib} missing: run omsticks lib"
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {lib}\nputs CELLS=[llength [get_lib_cells */*]]\nexit\n")
    cp = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                        timeout=120)
    out = cp.stdout + cp.stderr
    assert cp.returncode == 0, out
    assert "warning" not in out.lower() and "error" not in out.lower(), out
    assert int(out.split("CELLS=")[1].split()[0]) == len(CELLS), out


def test_every_row_cell_in_every_view():
    assert CELLS, "no row cell in cells/"
    v = (liberty.LIBDIR / "omsticks.v").read_text()
    for lib in LIBS:
        text = lib.read_text()
        assert sorted(re.findall(r"^  cell \((\w+)\)", text, re.M)) == CELLS, lib.name
    assert sorted(re.findall(r"^module (\w+) ", v, re.M)) == CELLS


def test_verilog_equals_committed():
    assert (liberty.LIBDIR / "omsticks.v").read_text() == verilog.text()


def test_compare_md_equals_committed():
    assert (liberty.ROOT / "docs" / "compare.md").read_text() == compare.markdown()


def test_row_cells_from_cell_toml(tmp_path):
    for name, kind in (("om_inv_3", "row"), ("rl_x", "slice"), ("om_fill_2", "row")):
        d = tmp_path / name
        d.mkdir()
        (d / "cell.toml").write_text(f'kind = "{kind}"\n')
        (d / f"{name}.stk").write_text("")
    (tmp_path / "om_nostk").mkdir()
    (tmp_path / "om_nostk" / "cell.toml").write_text('kind = "row"\n')
    assert functions.row_cells(tmp_path) == ["om_fill_2", "om_inv_3"]
    assert liberty.function("om_inv_3").function == "!A" and liberty.function("om_inv_3").drive == 3
    assert liberty.function("om_fill_2").kind == "fill" and not liberty.function("om_fill_2").inputs


def test_unknown_row_cell_is_an_error_naming_its_toml():
    with pytest.raises(ToolError, match=r"cells/om_xor2/cell\.toml:1:1: row cell om_xor2"):
        liberty.function("om_xor2")


def test_halving_rewrites_only_that_cells_rise_table():
    assert TIMED, "no row cell with a timing arc"
    text = LIBS[0].read_text()
    name = TIMED[0]
    h = halve_rise(text, name)
    fn = liberty.function(name)
    x, y = liberty.kit_axes()[0][3], liberty.loads(fn)[3]
    assert table_rise(h, name, x, y) == pytest.approx(table_rise(text, name, x, y) / 2, rel=1e-5)
    s0, s1 = compare.summary(compare._cell_group(text, name)), compare.summary(compare._cell_group(h, name))
    assert s0["cell_fall"] == s1["cell_fall"]
    for other in CELLS:
        if other != name:
            assert compare._cell_group(text, other) is not None
            assert re.search(r"^  cell \(%s\) \{\n.*?^  \}\n" % other, text, re.M | re.S).group(0) in h


@pytest.fixture(scope="module")
def resim(tmp_path_factory):
    """cell_rise of every timed cell at tt, simulated on a fresh compaction and extraction."""
    work = tmp_path_factory.mktemp("resim")
    out = {}
    for name in TIMED:
        liberty.prepare(name, work)
        fn = liberty.function(name)
        point = (RESIM_SLEW, round(RESIM_LOAD1 * fn.drive, 6), "resim", False)
        vals, _ = liberty.simulate(name, "tt", point, work)
        out[name] = (vals["drise_resim"] * 1e9, point[1])
    return out


@pytest.mark.slow
@pytest.mark.parametrize("name", TIMED)
def test_one_arc_resimulated_within_10_percent(name, resim):
    sim, load = resim[name]
    table = table_rise(liberty.LIBDIR.joinpath(f"{liberty.LIBS['tt']}.lib").read_text(), name, RESIM_SLEW, load)
    assert within(sim, table), f"{name}: simulated {sim:.4g} ns, table {table:.4g} ns"


@pytest.mark.slow
@pytest.mark.parametrize("name", TIMED)
def test_halved_liberty_delay_is_caught(name, resim):
    sim, load = resim[name]
    text = halve_rise(liberty.LIBDIR.joinpath(f"{liberty.LIBS['tt']}.lib").read_text(), name)
    table = table_rise(text, name, RESIM_SLEW, load)
    assert not within(sim, table), f"{name}: halved table {table:.4g} ns passed against {sim:.4g} ns"


@pytest.mark.slow
def test_committed_liberty_equals_regenerated(tmp_path):
    files, _ = liberty.run(jobs=CPUS, out=tmp_path / "lib", work=tmp_path / "work")
    assert sorted(p.name for p in files.values()) == sorted(p.name for p in LIBS)
    for p in files.values():
        committed = liberty.LIBDIR / p.name
        assert committed.read_bytes() == p.read_bytes(), f"{p.name} differs from the committed file"


def test_canonical_netlist_ignores_magic_element_order():
    a = (".subckt c A Y VSS VDD\nX0 Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n"
         "X1 Y A VDD VDD sg13_lv_pmos w=0.9u l=0.13u\nC0 A Y 0.05f\nC1 Y VSS 0.1f\n.ends\n")
    b = (".subckt c A Y VSS VDD\nX0 Y A VDD VDD sg13_lv_pmos w=0.9u l=0.13u\nC0 VSS Y 0.1f\n"
         "C1 Y A 0.05f\nX1 Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n.ends\n")
    assert liberty.canonical(a) == liberty.canonical(b)
    assert liberty.canonical(a) != liberty.canonical(a.replace("0.1f", "0.2f"))
    assert liberty.canonical(a).count("\nX") == 2 and liberty.canonical(a).count("\nC") == 2


def test_table_axes_are_read_from_the_kit_liberty():
    # an independent reader (liberty-parser) of the kit's own file gives the same axes
    from liberty.parser import parse_liberty
    from omsticks import kit
    lib = parse_liberty(kit.kit_file(liberty.KIT_TYP_LIB).read_text())
    (cell,) = [g for g in lib.get_groups("cell") if g.args[0] == liberty.KIT_AXES_CELL]
    tables = [t for p in cell.get_groups("pin") for tm in p.get_groups("timing") for t in tm.get_groups("cell_rise")]
    slews, loads = liberty.kit_axes()
    assert list(slews) == [float(x) for x in tables[0].get_array("index_1")[0]]
    assert list(loads) == [float(x) for x in tables[0].get_array("index_2")[0]]
    assert len(slews) == len(loads) == 7 and list(slews) == sorted(slews)
