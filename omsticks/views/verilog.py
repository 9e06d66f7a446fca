"""Behavioural Verilog models of the row cells: ``lib/omsticks.v``.

``python -m omsticks.views.verilog [--out lib/omsticks.v]`` writes one module per row cell of
cells/ (``omsticks.views.liberty.available``), from the same function table as the Liberty files
(``omsticks.views.liberty.function``, so the two cannot disagree); fill and tap cells are modules
without ports.  Power pins are not modelled.  Deterministic
output (sorted, no dates).
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from omsticks.paths import LIBDIR
from omsticks.views.functions import available, function


def expr(function: str) -> str:
    """Liberty function -> Verilog expression: '!A' -> '~A', '1' -> "1'b1"."""
    if function in ("0", "1"):
        return f"1'b{function}"
    return re.sub(r"!", "~", function)


def module(name: str) -> str:
    fn = function(name)
    ports = list(fn.inputs) + ([fn.output] if fn.output else [])
    lines = [f"module {name} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in fn.inputs]
    if fn.output:
        lines += [f"  output {fn.output};", f"  assign {fn.output} = {expr(fn.function)};"]
    lines += ["endmodule"]
    return "\n".join(lines)


def text(cells: list[str] | None = None) -> str:
    names = sorted(cells or available())
    head = "// omsticks row cells: behavioural models (written by omsticks.views.verilog)\n`timescale 1ns/1ps\n"
    return head + "\n\n".join(module(n) for n in names) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="omsticks.views.verilog")
    ap.add_argument("--out", default=str(LIBDIR / "omsticks.v"))
    a = ap.parse_args(argv)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text())
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
