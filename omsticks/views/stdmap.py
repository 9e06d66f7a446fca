"""A Boolean function mapped onto the kit's sg13g2_stdcell: the standard-cell side of a race tile's datasheet.

``verilog_of(expr, name)``
    a combinational Verilog module ``name``: one input per variable (sorted, or the order
    given), one output ``OUT``.  The expression has variables (``[A-Za-z_][A-Za-z0-9_]*``),
    AND (``&``, ``·``, ``*`` or juxtaposition: ``G(H + I)``, ``A !B``, ``A B``), OR (``|`` or
    ``+``), NOT (``!X`` or ``~X``) and parentheses; AND binds tighter than OR.  ``AB`` is one
    variable named AB.  A malformed expression raises ``InputError`` at its column
    (``expression:1:COL: ...``).
``map_stdcell(expr, name, out_dir)``
    Yosys (``synth -flatten``, ``dfflibmap`` and ``abc -liberty`` with its default script, on
    the kit's typ Liberty) writes ``<name>_mapped.v``; ``stat -liberty`` gives the cell count
    by type and the area (the Liberty's ``area`` attributes).  The mapped netlist is then
    simulated with iverilog against the kit's Verilog models of the cells on every input
    vector and compared with ``verilog_of(expr)`` run by iverilog (a wrong mapping raises).
    OpenSTA reads the netlist with the typ and with the slow Liberty and reports the
    unconstrained worst path (rise or fall) from any input to OUT (``delay_ps``; the input it
    starts at in ``from``).  Bench conditions, the
    same at both corners and stated in the result: every input has the transition of the
    kit's smallest table index (``index_1[0]`` of sg13g2_inv_1's ``cell_rise``, measured
    between the Liberty's slew thresholds),
    OUT carries the input capacitance of one sg13g2_inv_1 (pin A), both read from the typ
    Liberty; no wire load.  Either can be given instead (``slew_ps``, ``load_ff``), e.g. the
    race tile bench's load to put the two side by side under one load.

The corners are the kit's Liberty files named in ``omsticks.views.compare.KIT_LIBS`` (typ
1.20 V 25 C, slow 1.08 V 125 C).  ``python -m omsticks.views.stdmap "EXPR" --name NAME -o DIR``
prints one line.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from omsticks import kit
from omsticks.errors import InputError, ToolError
from omsticks import expr as bx
from omsticks.signoff.tools import need_tool, run_logged
from omsticks.signoff.vectors import verilog_table
from omsticks.views.compare import KIT_LIBS

CORNERS = {"typ": KIT_LIBS["tt"], "slow": KIT_LIBS["ss"]}
LOAD_CELL, LOAD_PIN = "sg13g2_inv_1", "A"
_KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "and",
             "or", "not", "nand", "nor", "xor", "xnor", "buf", "begin", "end", "if", "else",
             "always", "initial", "logic", "supply0", "supply1", "OUT"}
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


# ---------------------------------------------------------------- expression -> Verilog

def verilog_of(expr: str, name: str, inputs: list[str] | None = None) -> str:
    """A combinational module ``name`` (inputs..., OUT) computing ``expr``."""
    tree = bx.parse(expr, "expression")
    found = set(bx.inputs(tree))
    bad = sorted(v for v in found if v in _KEYWORDS)
    if bad:
        raise ToolError(f"expression {expr!r}: {', '.join(bad)} cannot be an input name (OUT is the output; "
                        f"Verilog keywords are reserved)")
    if inputs is None:
        inputs = sorted(found)
    elif len(set(inputs)) != len(inputs) or set(inputs) != found:
        raise ToolError(f"inputs {inputs} are not the expression's variables {sorted(found)} (each once)")
    if not _NAME.fullmatch(name):
        raise ToolError(f"module name {name!r} is not a Verilog identifier")
    return "\n".join([f"// {expr}", f"module {name} ({', '.join(inputs)}, OUT);",
                      f"  input {', '.join(inputs)};", "  output OUT;",
                      f"  assign OUT = {bx.verilog(tree)};", "endmodule", ""])


# ---------------------------------------------------------------- the kit's files

def liberty(corner: str) -> Path:
    """The kit's Liberty file of ``corner`` ("typ" or "slow")."""
    return kit.kit_file(f"{kit.STDCELL}/lib/{CORNERS[corner]}.lib")


def cell_models() -> str:
    """The kit's Verilog models of sg13g2_stdcell (cells and their primitives), as one text."""
    d = f"{kit.STDCELL}/verilog"
    return kit.kit_file(f"{d}/sg13g2_stdcell.v").read_text() + "\n" + kit.kit_file(f"{d}/sg13g2_udp.v").read_text()


def _cell_text(lib_text: str, cell: str) -> str:
    m = re.search(r"\bcell\s*\(\s*\"?%s\"?\s*\)\s*\{" % re.escape(cell), lib_text)
    if not m:
        raise ToolError(f"the kit's Liberty has no cell {cell}")
    depth = 0
    for i in range(m.end() - 1, len(lib_text)):
        depth += {"{": 1, "}": -1}.get(lib_text[i], 0)
        if depth == 0:
            return lib_text[m.start():i + 1]
    raise ToolError(f"the kit's Liberty: cell {cell} is not closed")


def bench_defaults() -> tuple[float, float, str]:
    """(input transition ps, load fF, how each was chosen), read from the typ Liberty."""
    lib = liberty("typ")
    text = lib.read_text()
    cell = _cell_text(text, LOAD_CELL)
    pin = re.search(r"\bpin\s*\(\s*\"?%s\"?\s*\)\s*\{[^}]*?\bcapacitance\s*:\s*([0-9.eE+-]+)" % LOAD_PIN, cell)
    idx = re.search(r"cell_rise\s*\([^)]*\)\s*\{\s*index_1\s*\(\s*\"\s*([0-9.eE+-]+)", cell)
    if not pin or not idx:
        raise ToolError(f"{lib}: no capacitance of {LOAD_CELL}/{LOAD_PIN} or no cell_rise index_1")
    unit_pf, unit_ns = _unit(text, "capacitive_load_unit"), _unit(text, "time_unit")
    slew_ps, load_ff = float(idx.group(1)) * unit_ns * 1e3, float(pin.group(1)) * unit_pf * 1e3
    return slew_ps, load_ff, (f"input transition {slew_ps:.4g} ps (the kit's smallest table index, {LOAD_CELL} "
                              f"cell_rise index_1[0]), load {load_ff:.4g} fF (input capacitance of "
                              f"{LOAD_CELL}/{LOAD_PIN}), both from {lib.name}")


def thresholds() -> str:
    """How the typ Liberty measures transitions and delays (its threshold attributes)."""
    text = liberty("typ").read_text()

    def pct(attr):
        m = re.search(r"\b%s\s*:\s*([0-9.]+)" % attr, text)
        return m.group(1) if m else _no_unit(attr)
    return (f"transitions {pct('slew_lower_threshold_pct_rise')}-{pct('slew_upper_threshold_pct_rise')} %, "
            f"delays at {pct('input_threshold_pct_rise')} %/{pct('output_threshold_pct_rise')} % (the Liberty's thresholds)")


def _unit(lib_text: str, what: str) -> float:
    """A Liberty unit in ns (time_unit) or pF (capacitive_load_unit)."""
    if what == "time_unit":
        m = re.search(r"time_unit\s*:\s*\"?1(ps|ns)\"?", lib_text)
        return {"ps": 1e-3, "ns": 1.0}[m.group(1)] if m else _no_unit(what)
    m = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(ff|pf)\s*\)", lib_text, re.I)
    return {"ff": 1e-3, "pf": 1.0}[m.group(1).lower()] if m else _no_unit(what)


def _no_unit(what):
    raise ToolError(f"the kit's typ Liberty: no {what} in the form this module reads")


# ---------------------------------------------------------------- the flow

def equivalence(expr: str, netlist: Path, name: str, run_dir: Path, inputs: list[str] | None = None) -> list[str]:
    """The vectors on which the mapped ``netlist`` (module ``name``, kit cell models) and
    ``expr``'s own module differ or are not 0/1, both run by iverilog; [] when equal."""
    inputs = inputs or sorted(bx.inputs(bx.parse(expr, "expression")))
    want = verilog_table(verilog_of(expr, name, inputs), name, inputs, ["OUT"], Path(run_dir) / "expr")
    got = verilog_table(Path(netlist).read_text() + "\n" + cell_models(), name, inputs, ["OUT"],
                        Path(run_dir) / "mapped")
    return [f"{''.join(inputs)}={v}: OUT {got[v]['OUT']} want {want[v]['OUT']}"
            for v in sorted(want) if got[v]["OUT"] != want[v]["OUT"] or want[v]["OUT"] not in "01"]


def _sta(netlist: Path, name: str, corner: str, slew_ps: float, load_ff: float, run_dir: Path) -> tuple[float, str]:
    """OpenSTA's worst unconstrained arrival (ps) at OUT from any input, and that input."""
    tcl = run_dir / f"sta_{corner}.tcl"
    tcl.write_text("\n".join([
        f"read_liberty {{{liberty(corner)}}}", f"read_verilog {{{netlist.resolve()}}}", f"link_design {name}",
        "set_cmd_units -time ps -capacitance fF",
        f"set_input_transition {slew_ps:.6g} [all_inputs]",
        f"set_load {load_ff:.6g} [get_ports OUT]",
        "report_checks -unconstrained -path_delay max -from [all_inputs] -to [get_ports OUT] "
        "-fields {slew cap} -digits 4",
        "report_checks -unconstrained -path_delay max -from [all_inputs] -to [get_ports OUT] -format json",
        "exit", ""]))
    log = run_dir / f"sta_{corner}.log"
    rc, text = run_logged([need_tool("sta"), "-no_init", "-no_splash", "-exit", tcl.name], log, cwd=run_dir)
    err = re.search(r"^(Error|Warning).*$", text, re.M)
    if rc != 0 or err:
        raise ToolError(f"OpenSTA failed at {corner}: {err.group(0) if err else f'exit {rc}'} (log {log})")
    arrival = re.search(r"^\s*([0-9.]+)\s+data arrival time", text, re.M)
    start = re.search(r"^Startpoint: (\S+) \(input port\)", text, re.M)
    if not arrival or not start:
        raise ToolError(f"OpenSTA found no path from an input to OUT at {corner} (a constant?) (log {log})")
    return float(arrival.group(1)), start.group(1)       # ps: set_cmd_units above


def map_stdcell(expr: str, name: str, out_dir, *, inputs: list[str] | None = None,
                slew_ps: float | None = None, load_ff: float | None = None) -> dict:
    """Map ``expr`` onto sg13g2_stdcell: cells, area, typ and slow critical-path delay (see the module doc)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    src = out_dir / f"{name}.v"
    src.write_text(verilog_of(expr, name, inputs))
    typ = liberty("typ")
    netlist, stat = out_dir / f"{name}_mapped.v", out_dir / f"{name}_stat.json"
    script = out_dir / f"{name}_map.ys"          # run in out_dir: file names only, the kit's path quoted
    script.write_text("\n".join([
        f"read_verilog {src.name}", f"synth -top {name} -flatten", f'dfflibmap -liberty "{typ}"',
        f'abc -liberty "{typ}"', "opt_clean -purge", f'tee -q -o {stat.name} stat -json -liberty "{typ}"',
        f"write_verilog -noattr -noexpr {netlist.name}", ""]))
    log = out_dir / "yosys.log"
    rc, text = run_logged([need_tool("yosys"), "-s", script.name], log, cwd=out_dir)
    if rc != 0 or not netlist.is_file() or not stat.is_file():
        err = re.search(r"^ERROR:.*$", text, re.M)
        raise ToolError(f"yosys could not map {name}: {err.group(0) if err else f'exit {rc}'} (log {log})")
    design = json.loads(stat.read_text())["design"]
    bad = equivalence(expr, netlist, name, out_dir / "equivalence", inputs)
    if bad:
        raise ToolError(f"the mapped {name} differs from {expr!r} on {len(bad)} vector(s); first: {bad[0]} "
                        f"(netlist {netlist})")
    d_slew, d_load, how = bench_defaults()
    if slew_ps is not None or load_ff is not None:
        how = (f"input transition {slew_ps if slew_ps is not None else d_slew:.4g} ps, "
               f"load {load_ff if load_ff is not None else d_load:.4g} fF (given; defaults: {how})")
    slew_ps = d_slew if slew_ps is None else slew_ps
    load_ff = d_load if load_ff is None else load_ff
    if not (slew_ps > 0 and load_ff >= 0):
        raise ToolError(f"input transition {slew_ps} ps must be > 0 and load {load_ff} fF >= 0")
    sta = {c: _sta(netlist, name, c, slew_ps, load_ff, out_dir) for c in CORNERS}
    n = len(bx.inputs(bx.parse(expr, "expression")))
    return {"cells": dict(design.get("num_cells_by_type", {})), "area_um2": float(design.get("area", 0.0)),
            "delay_ps": {c: d for c, (d, _) in sta.items()}, "from": {c: i for c, (_, i) in sta.items()},
            "netlist": str(netlist), "vectors": 2 ** n,
            "conditions": (f"mapped by Yosys abc -liberty {typ.name} (default script); area from the Liberty's "
                           f"area attributes; equal to the expression on all {2 ** n} vectors (iverilog, kit "
                           f"cell models); OpenSTA unconstrained worst path input->OUT at {CORNERS['typ']} and "
                           f"{CORNERS['slow']}, {how}; {thresholds()}; no wire load")}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="omsticks.views.stdmap", description=__doc__.splitlines()[0])
    ap.add_argument("expr")
    ap.add_argument("--name", default="func")
    ap.add_argument("-o", "--out", required=True, help="folder for the netlist, logs and STA scripts")
    ap.add_argument("--slew-ps", type=float)
    ap.add_argument("--load-ff", type=float)
    a = ap.parse_args(argv)
    try:
        r = map_stdcell(a.expr, a.name, a.out, slew_ps=a.slew_ps, load_ff=a.load_ff)
    except ToolError as e:
        print(f"stdmap: {e}", file=sys.stderr)
        return 2
    cells = ", ".join(f"{k} x{v}" for k, v in sorted(r["cells"].items()))
    print(f"{a.name}: {sum(r['cells'].values())} cells ({cells}), {r['area_um2']:.2f} um2, "
          f"typ {r['delay_ps']['typ']:.1f} ps (from {r['from']['typ']}), slow {r['delay_ps']['slow']:.1f} ps "
          f"(from {r['from']['slow']}); {r['conditions']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
