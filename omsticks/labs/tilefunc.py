"""A tile lab's functions: each tile's ``function`` from lab.toml run by iverilog, against
the reference tile's Verilog model (never a hand-written truth table).

``function_module`` writes a small module (``assign OUT = <function>;``) over the tile's
inputs; ``reference_check`` runs it and the reference tile's model (``omsticks.tiles.verilog``)
on every input vector with ``omsticks.signoff.vectors.verilog_table`` and returns a
``Reference``: the model the grader compares submissions with, its table, and a problem
(naming the vector) when the reference does not compute the lab's function.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from omsticks.errors import ToolError
from omsticks.labs.lab import TileLab

_EXPR = re.compile(r"^[A-Za-z0-9_\s()&|^~!]+$")


@dataclass
class Reference:
    tile: str
    function: str
    inputs: list[str] = field(default_factory=list)
    model: str = ""                                        # the reference tile's Verilog model
    table: dict[str, dict[str, str]] = field(default_factory=dict)   # its table, by iverilog
    problem: str | None = None                             # why no submission can be graded on it


def vec(inputs: list[str], v: str) -> str:
    """A vector as the benches name it: ``A=0/B=1``."""
    return "/".join(f"{p}={b}" for p, b in zip(inputs, v)) or "no input"


def function_module(name: str, inputs: list[str], function: str) -> str:
    """A Verilog module computing ``OUT = function`` (and ``OUTB = ~OUT``) from ``inputs``."""
    if not _EXPR.match(function):
        raise ToolError(f"function '{function}': only input names, 0/1 and the operators & | ^ ~ ! ( ) "
                        "are allowed")
    names = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function))
    if names - set(inputs):
        raise ToolError(f"function '{function}' names {', '.join(sorted(names - set(inputs)))}, "
                        f"not among the tile's inputs {' '.join(inputs)}")
    return (f"// OUT = {function}: written by omsticks.labs.tilefunc from lab.toml\n"
            f"module {name} ({', '.join(f'input {i}' for i in inputs)}, output OUT, output OUTB);\n"
            f"  assign OUT = {function};\n  assign OUTB = ~OUT;\nendmodule\n")


def reference_check(lab: TileLab, tile: str, run_dir: Path) -> Reference:
    """The reference tile's model and table, checked against the lab's function."""
    from omsticks.signoff.vectors import vectors, verilog_table
    from omsticks.tiles import desc, verilog
    fn = lab.tiles[tile]["function"]
    ref = Reference(tile, fn)
    try:
        d = desc.parse(lab.reference(tile))
        ref.inputs, ref.model = d.inputs, verilog.model(d)
        ref.table = verilog_table(ref.model, tile, d.inputs, ["OUT", "OUTB"], Path(run_dir) / "reference")
        ft = verilog_table(function_module(f"{tile}_function", d.inputs, fn), f"{tile}_function", d.inputs,
                           ["OUT", "OUTB"], Path(run_dir) / "function")
    except ToolError as e:
        ref.problem = f"the lab's reference or function of {tile} cannot be run: {e} (tell the course staff)"
        return ref
    diff = [v for v in vectors(d.inputs) if ref.table[v] != ft[v]]
    if diff:
        v = diff[0]
        ref.problem = (f"the lab's reference {tile}.tile does not compute its function OUT = {fn}: on "
                       f"{vec(d.inputs, v)} its model gives OUT={ref.table[v]['OUT']}, the function "
                       f"{ft[v]['OUT']} ({len(diff)} of {len(ft)} vectors differ); the lab is inconsistent, "
                       "no truth table can be graded: tell the course staff")
    return ref
