# Race tiles (`tiles/`, `omsticks.tiles`)

A race tile is one race logic of "Race Logic Architecture (RALA): A Novel Logic Concept Using
the Race Scheme of Input Variables" (Fig. 1): a clock distribution line (CDL) whose taps fire
input switches in turn, a true and a false race line (precharged, wired-OR), a termination
switch at the end of the CDL and a winner-take-all circuit (WTAC) at the end of the lines. A
tile is described as data, one text file `tiles/<name>/<name>.tile`, and everything else is
generated from that description: layout, schematic, Verilog model and LEF macro.

## The description

```
# rl_and2: OUT = A & B (Fig. 2(a))
tile rl_and2
inputs A B

[race]
# tap   T      F
  1     .      !A
  2     B      .
  3     .      term
```

| column | meaning |
|---|---|
| tap | 1, 2, 3 ... in order: tap k fires after k delay elements of the CDL |
| T, F | the entry on the true and on the false line |

An entry is `.` (no switch), an input name (a switch that discharges the line at its tap when
the input is 1), `!` and an input name (the same when the input is 0: Rule 1 of the paper, an
input on the false line is negative logic) or `term` (the termination switch: always fires).
The WTAC gives OUT = 1 when the true line falls first, OUT = 0 when the false line does, and
OUTB = !OUT. The tile's ports are `CLK`, the inputs, `OUT`, `OUTB`, `VDD`, `VSS`.

The parser refuses, with file, line and column: a missing termination switch or one that is
not in the last tap, a tap with switches on both lines (a tie), taps out of order, an entry
that names no input, an input that drives no switch or two switches, a row without three
columns (`tests/cases/tiles/` holds one file for each). A line with no switch at all is
refused by the layout (its WTAC input would float).

Both lab tiles are here: `rl_and2` (OUT = A & B) and `rl_or2` (OUT = A | B, M-OR1: A then B
on the true line, the termination on the false line). `tests/test_tiles.py` runs each model
in iverilog against a module that states the plain Boolean function.

## The layout

Slices on the slice template (docs/template.md), rows 3.78 um high; row 0 at the bottom holds
the WTAC, row k the switches of tap k. Odd rows are flipped about x so that neighbouring rows
share a rail. Left to right:

| column | row 0 | tap rows |
|---|---|---|
| power | `rl_pwr` | `rl_pwr`: VDD and VSS straps on Metal2 (each with a Via1 on its own rail), joined from row to row: the tile's power pins |
| CDL | `rl_clkin`: the clock pin (Metal2 from the bottom edge) and the WTAC's CLK line | one delay element (two inverters): `rl_cdlu` in plain rows (input at the bottom edge, output at the top edge), `rl_cdld` in flipped rows (drawn the other way up); its output drives the row's Metal1 line |
| lane | `rl_wtac` | the true line's cell, mirrored about y, with its race line on the WTAC's TL track; the false line's cell, plain, on the FL track; `rl_fill` in every gap |

The cell of an entry: an input is `rl_inswitch` (the input and the tap's line in series on the
race line), `!input` is `rl_inswitchn` (an inverter first), `.` is `rl_pass` (the race line
passing) below the line's last switch and fill above it, `term` is `rl_term` in a plain row
and `rl_switch` in a flipped row (rl_term's race line leaves at its bottom edge only).

What keeps the cells joined, without a number typed anywhere: the stick files align their
lines and tracks with each other (`line CLK = rl_switch.CLK`, `track CIN = rl_cdld.COUT`, see
docs/sticks.md), and `omsticks/tiles/layout.py` places every cell from its own compacted pin
shapes (the race line's track, the WTAC's TL and FL tracks) and checks that the CDL chain
meets from row to row. A cell that does not fit the lane (a student's wider cell) is refused,
naming the tap. The tile is written flat with its own labels on the pin shapes of its cells:
CLK on `rl_clkin`, each input on its switch's Metal2 pin (inside the tile: a router lands on it
from Metal3), OUT and OUTB on the WTAC's Metal2 pins at the bottom edge, VDD and VSS on the
straps.

Known limits (for the capstone and the ROM): one race logic a tile, one switch an input, one
switch a tap; no cascade through a second CDL yet. The termination line's Metal2 reaches the
tile's top edge when the last row is flipped; tiles are placed as macros with a halo.

## The schematic and the model

`omsticks/tiles/schematic.py` writes an hdl21 module from the description: the WTAC on the
lines TL and FL, CDL element k from tap net `c(k-1)` (`CLK` for the first) to `ck`, each
switch on its line, tap and input; each cell's devices come from its hand-written schematic
(`cells/<name>/<name>_sch.py`), its inner nets prefixed by the instance. It is netlisted by
hdl21 + ihp-hdl21 like every cell (SPICE with X lines, CDL with M lines): LVS compares the
layout with a circuit that was never extracted from it.

`omsticks/tiles/verilog.py` writes the race as Verilog: for each line the first tap at which a
switch on it fires; the earlier line wins; a tie or no winner is x. It knows nothing of the
intended Boolean function, so a wrong trigger order shows up as a wrong truth table.

## Sign-off (`omsticks tile signoff`, `make tiles`)

Per tile, one line per step: layout, schematic, the kit's DRC (`--no_density`, every rule),
LVS with the kit's KLayout deck and with Magic + netgen, Magic extraction with parasitic caps,
and `vectors-tt`/`vectors-ss` (`omsticks/tiles/bench.py`): one transient on the extracted tile
steps through every input vector, a 2 ns clock period each (inputs change while CLK is low and
the lines precharge; CLK rises at mid-period; OUT and OUTB, each loaded with 5 fF, are read
50 ps before it falls); both outputs must equal the model run by iverilog, above 90 % or below
10 % of VDD. Measured per vector: CLK's rise to the falling output, and the energy from VDD
and from the clock source over one evaluation and the precharge after it. Then pin access:
every signal pin has at least two legal Metal2 access points, counted on the layout and on the
LEF, equal. `lib/omsticks_tiles.lef` (CLASS BLOCK, pins on Metal2, OBS) is written by
`omsticks tile lef`; a test checks it equals the one written from the layouts now.
