"""A tile's Verilog model: the race its description describes, written from the description.

For each race line the model finds the first tap at which a switch on it fires (an input
switch when its input is 1, an inverted one when it is 0, the termination switch always); the
line whose first tap comes first falls first, and the WTAC gives OUT = 1 for the true line,
OUT = 0 for the false line, OUTB = !OUT.  The model knows nothing of the Boolean function the
tile was meant to compute: the lab's function is checked against it separately (Lab 3's
grader), so a wrong trigger order shows up as a wrong truth table.
"""
from __future__ import annotations

from omsticks.tiles.desc import LINES, TileDesc

NEVER = 255     # no switch on the line fired


def model(d: TileDesc) -> str:
    n = len(d.taps)
    w = max(8, n.bit_length() + 1)
    o = [f"// {d.name}: race tile model written by omsticks.tiles.verilog from {d.path.name}",
         "// (the first tap at which each race line is discharged; the earlier line wins the WTAC)",
         f"module {d.name} ({', '.join(f'input {i}' for i in d.inputs)}, output OUT, output OUTB);"]
    o += [f"  reg [{w - 1}:0] first_{ln};" for ln in LINES]
    o.append("  always @* begin")
    o += [f"    first_{ln} = {NEVER};" for ln in LINES]
    for k, ln, e in d.switches():
        cond = {"in": f"{e.input}", "inn": f"!{e.input}", "term": "1'b1"}[e.kind]
        o.append(f"    if ({cond} && first_{ln} > {k}) first_{ln} = {k};   // tap {k}, {ln} line: {e}")
    o.append("  end")
    o.append("  // a tie (both lines at one tap) or no winner gives x: the WTAC's result is not defined")
    o.append(f"  assign OUT = (first_T < first_F) ? 1'b1 : (first_F < first_T) ? 1'b0 : 1'bx;")
    o.append("  assign OUTB = ~OUT;")
    o.append("endmodule")
    return "\n".join(o) + "\n"
