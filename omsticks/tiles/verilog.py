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
    n = max(len(r.taps) for r in d.races)
    w = max(8, n.bit_length() + 1)
    o = [f"// {d.name}: race tile model written by omsticks.tiles.verilog from {d.path.name}",
         "// (the first tap at which each race line is discharged; the earlier line wins the WTAC;",
         "// a cascaded race logic starts only when the one before it leaves the result open)",
         f"module {d.name} ({', '.join(f'input {i}' for i in d.inputs)}, output OUT, output OUTB);"]
    for r in d.races:
        o += [f"  reg [{w - 1}:0] {r.name}_first_{ln};" for ln in LINES]
        o.append(f"  reg {r.name};")
    o.append("  always @* begin")
    for r in d.races:
        ind = "    "
        if r.after:
            # M-AND3: the previous result 0 discharges this false line, 1 starts this CDL;
            # M-OR3: the previous result 1 discharges this true line, 0 starts this CDL
            decided = "1'b0" if r.op == "and" else "1'b1"
            o.append(f"    if ({r.after} === {decided}) {r.name} = {decided};   // {r.after} decides ({r.op})")
            o.append(f"    else if ({r.after} === 1'bx) {r.name} = 1'bx;")
            o.append("    else begin")
            ind = "      "
        o += [f"{ind}{r.name}_first_{ln} = {NEVER};" for ln in LINES]
        for k, ln, e in r.switches():
            cond = {"in": f"{e.input}", "inn": f"!{e.input}", "term": "1'b1",
                    "in2": f"({e.input} || {e.input2})", "inn2": f"(!{e.input} || !{e.input2})"}[e.kind]
            o.append(f"{ind}if ({cond} && {r.name}_first_{ln} > {k}) {r.name}_first_{ln} = {k};   // tap {k}, {ln} line: {e}")
        o.append(f"{ind}{r.name} = ({r.name}_first_T < {r.name}_first_F) ? 1'b1 : "
                 f"({r.name}_first_F < {r.name}_first_T) ? 1'b0 : 1'bx;")
        if r.after:
            o.append("    end")
    o.append("  end")
    o.append("  // a tie (both lines at one tap) or no winner gives x: the WTAC's result is not defined")
    o.append(f"  assign OUT = {d.races[-1].name};")
    o.append("  assign OUTB = ~OUT;")
    o.append("endmodule")
    return "\n".join(o) + "\n"
