"""The periphery block (issue 7): OpenROAD places and routes a block with every row cell;
its merged GDS passes the kit's DRC and LVS; OpenSTA reads our Liberty and times it."""
import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import CPUS, require_tool

from omsticks.signoff import block
from omsticks import catalog

pytestmark = pytest.mark.slow


def _row_cells():
    return sorted(s.name for s in catalog.cells() if s.kind == "row")


def test_verilog_is_generated_from_the_cell_list():
    """A cell with signal pins is instantiated; a new row cell would be too (it is read from
    cell.toml at run time, not from a list)."""
    a = block.RowCell("om_x_1", Path("x.gds"), ["A", "Y"], {"A": "INPUT", "Y": "OUTPUT"})
    t = block.RowCell("om_tiehi", Path("t.gds"), ["HI"], {"HI": "OUTPUT"})
    f = block.RowCell("om_fill_1", Path("f.gds"), [])
    v = block.verilog([a, t, f])
    assert re.search(r"^\s*om_x_1 u_om_x_1 \(\.A\(a\), \.Y\(n_om_x_1\)\);", v, re.M)
    assert re.search(r"^\s*om_tiehi u_om_tiehi \(\.HI\(u_om_tiehi_hi\)\);", v, re.M)
    assert "om_fill_1" not in v          # fill and tap come from the flow
    assert "assign y = n_om_x_1;" in v


def test_directions_from_the_schematic():
    from omsticks.schematic.netlists import Device
    ds = [Device("mn", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 1, 0.13),
          Device("mp", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 1, 0.13)]
    assert block.directions(["A", "Y", "VDD", "VSS"], ds) == \
        {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def test_block_places_routes_and_signs_off(tmp_path_factory):
    require_tool("openroad", "OpenROAD (https://github.com/The-OpenROAD-Project/OpenROAD), with ORFS at $FLOW_HOME")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    assert (flow_home / "Makefile").is_file(), f"OpenROAD-flow-scripts not found at FLOW_HOME={flow_home}"
    out = Path(os.environ.get("OMSTICKS_BLOCK_OUT") or tmp_path_factory.mktemp("block"))
    rs = block.run_block(out, jobs=CPUS)
    steps = {r.step: r for r in rs}
    for s in ("block-synth", "block-place", "block-route", "block-drc", "block-lvs", "block-sta"):
        assert s in steps, f"step {s} did not run: " + "; ".join(r.line() for r in rs)
        assert steps[s].ok, steps[s].line()
    masters = block.def_masters(block.results_dir(out) / "6_final.def")
    missing = [c for c in _row_cells() if masters.get(c, 0) < 1]
    assert not missing, f"row cells not in the routed block: {missing}"
    assert not [m for m in masters if m.startswith("sg13g2_")], masters
    assert isinstance(steps["block-sta"].outputs["wns_ns"], float)
