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
input on the false line is negative logic), two inputs of one polarity sharing the tap, `X|Y`
or `!X|!Y` (the wired-OR of M-OR1/M-AND1 with SE(y) = SE(x), in one switch cell), or `term`
(the termination switch: always fires).
The WTAC gives OUT = 1 when the true line falls first, OUT = 0 when the false line does, and
OUTB = !OUT. The tile's ports are `CLK`, the inputs, `OUT`, `OUTB`, `VDD`, `VSS`.

A cascade (the paper's M-AND3 and M-OR3) adds race logics, each after the one before it:

```
[race R1]
...
[race R2 after R1 or]      # or: after R1 and
...
```

`after R1 and`: R2's CDL starts when R1 gives 1, and the tile's OUT is R1 AND R2; `after R1
or`: it starts when R1 gives 0, and OUT is R1 OR R2 (`tiles/rl_capstone/rl_capstone.tile`).

### How the race is built: `cdl`, `balance`, `size`, `term`, `lane` (issue 15)

Five optional header lines, after `inputs`, choose the circuit without changing the function
(the Verilog model and the truth table are the same):

| line | what the layout does |
|---|---|
| `cdl pair` (default) | the CDL column of two inverters a tap: `rl_clkin`, `rl_cdlu`/`rl_cdld` |
| `cdl dual` | a dual-rail CDL of one inverter a tap: `rl_clkdr` in the WTAC row makes the true/false pair from CLK, `rl_cdldru` (plain rows) and `rl_cdldrd` (flipped rows) carry it up, each tap's true output on the row's clock line; one race logic a tile (a cascade is refused: no dual-rail start of a cascaded race logic is drawn) |
| `cdl dual16` | the same dual-rail line drawn on 16 sites (`rl_clkdf`, `rl_cdldfu`, `rl_cdldfd`: six true pMOS fingers over six false nMOS fingers, every true drain straight onto the row's line): a shorter tap (20.1 ps at tt in `rl_race5g` against 23.3 ps for `cdl dual` in `rl_race5f`), a slower reset; one race logic a tile |
| `balance` | in every tap row the line without a switch carries the dummy of the other line's cell (`rl_dummy`: one switch drain with its gate off; `rl_dummy2`: the shared drain of two stacks; `rl_dummy4`: two such drains), so both lines always carry the same drains; the lines then run to the last tap |
| `size 4 2 1 0.5` | the drive of a one-input switch by tap, in unit switches, the last value for all later taps: 4 (`rl_inswitch_4`, `rl_inswitchn_4`: four stacks, two on each of two drains), 2 (`rl_inswitch_2`, `rl_inswitchn_2`: two stacks on one drain), 1 (the unit cells), 0.5 (`rl_inswitch_h`, `rl_inswitchn_h`: one stack of L 0.45 nMOS); stronger early switches, sizing by trigger position; a two-input entry keeps its cell |
| `term weak` | the termination W 0.40 / L 0.26 (`rl_term_w`, `rl_switch_w` in a flipped row): weaker than `rl_term`, still 1.3x faster than a unit input switch (two nMOS in series) |
| `term series` | the termination as two nMOS of L 0.45 in series (`rl_term_s`): weaker than a unit input switch |
| `lane grow` | a false-line cell that would overlap the true line's is mirrored, its body right of its track, and the lane is as wide as its widest row (the WTAC row gets `rl_sep` beyond the WTAC): room for a two- or four-stack switch beside its dummy (a true-line cell still has to end before the false line's track: 5.28 um, `rl_inswitch_4` fits, an eight-stack switch would not); one race logic a tile |

`omsticks tile mc NAME` (`omsticks/tiles/mc.py`) measures whether a tile built this way still
decides right under mismatch: the tile is extracted with its race lines and taps labelled
(a copy of its GDS, geometry unchanged), each corner's vectors are run once without mismatch
to find the closest races (the right line's lead over the wrong one at 0.8 and 0.5 VDD), and
then those vectors are raced in one ngspice process a sample with the corner's `_mismatch`
models and its own seed; failures / samples and the 95 % Wilson interval per corner go to
`build/tiles/mc/NAME.json` (`make tile-mc`; the Lab 2 datasheet shows them). The samples run
with ngspice's step at most 10 ps (the leads within 0.5 ps of a 2 ps step on rl_race5f's
closest races); the first 20 seeds of each corner run again at 2 ps and must decide the same.
`tiles/rl_race5` and `tiles/rl_race5f` hold the same function (A·B·(C + D + E), one input a
tap: the races in which the pattern search found its worst five-input patterns for unit
switches), built the library's way and the fast way; `tiles/rl_race5g` is the same built on
the 16-site line with the early false switches of four stacks (`size 4 4 1`).
`tests/cases/race/f3_t45.tile` is the search's worst race for sized switches ("f1 f2 F3 T4
T5 +T6") with `size 2 2 1`, decided wrong; `f3_t45_s4.tile` the same with `size 4 2 1 0.5`,
decided right; `tests/cases/race/ladder/` races one early switch on either line against
every later switch of the other line under `size 4 2 1 0.5` (README, Measured: the fourth
tap's race is lost while taps 4 and 5 share the half size).

The parser refuses, with file, line and column: a missing termination switch or one that is
not in the last tap, a tap with switches on both lines (a tie), taps out of order, an entry
that names no input, an input that drives no switch, a row without three columns, a race
logic that does not say how it follows the one before (`tests/cases/tiles/` holds one file for
each). The layout refuses a line with no switch at all (its WTAC input would float) and an
input that drives two switches (one pin an input so far), naming the place.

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
race line), `!input` is `rl_inswitchn` (an inverter first), `X|Y` is `rl_inswitch2` and `!X|!Y`
is `rl_inswitchn2`, `.` is `rl_pass` (the race line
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

A cascade puts the race logics side by side, each in its own lane with its own CDL column,
and adds the link row below the WTAC row (row 0, flipped): under the first WTAC `rl_lnkw`
puts OUT and OUTB on two Metal1 lines (CO, CB); under each next CDL column `rl_lnka` (AND) or
`rl_lnko` (OR) inverts CB or CO onto the track that `rl_cascin` (in the WTAC row) carries up to
the first element of that CDL; under its WTAC `rl_lnkga`/`rl_lnkgo` combines the result so
far with the new one in a static AND2 (AND: OUT = OUT1 & OUT2, OUTB = OUTB2; OR: OUT = OUT2,
OUTB = OUTB1 & OUTB2); `rl_lnkout` at the right end puts the last pair on the tile's OUT and
OUTB pins (Metal2, bottom edge). Rows above a race logic's last tap hold `rl_sep`; every
lane's tap rows end in `rl_fille`, whose line stops short of the next lane's CDL column. The
paper wires the first WTAC to the second race line instead; the AND gives the same function
without a switch on a race line driven from outside its CDL.

Known limits (for the ROM and the adder): one switch an input, one switch cell a line a tap
(two inputs of one polarity at the most; more literals of one wired-OR decision take
consecutive taps), one chain of cascades (no tree). The
termination line's Metal2 reaches the tile's top edge when the last row is flipped; tiles are
placed as macros with a halo.

## Synthesis (`omsticks synth`)

`omsticks synth "EXPR" --name NAME -o DIR` (`omsticks/tiles/synth.py`) writes `NAME.tile` and
`NAME_placement.md` from a Boolean expression (`&` or `·` AND, `|` or `+` OR, juxtaposition
AND as in `F·G(H + I)`, `!X` or `~X`, parentheses; `omsticks/expr.py`). A race logic is a
decision list: the first switch to fire decides (T: 1, F: 0), the termination is the default.
An OR of inputs and one compound term is "T: the inputs, then the term's list"; an AND of
inputs and one compound term is "F: the negated inputs (Rule 1), then the term's list"; a
literal is "T: x, default 0". These are M-OR1/M-OR2 and M-AND1/M-AND2, and the report names
the rule at each switch. An operator with more compound terms closes the race logic and
cascades (M-AND3, M-OR3), left to right. The literals of one decision share a tap two by two
where they have one polarity (the capstone: `B|C`, `!D|!E`, `!F|!G`, `H|I`: 4 + 3 taps instead of
6 + 5). An operator that joins two terms each needing its own cascade
cannot be one chain: the error names the operator and its column and nothing is written.
`--check` simulates the placed network switch by switch on every input vector against the
expression (exit 1 on a mismatch). `tests/cases/synth/` holds the expressions the tests place
(single inputs, the paper's equations, cascades through a second and a third CDL, deep nesting,
repeated inputs, 6 and more inputs) and those that must be refused.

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
and `vectors-tt`/`vectors-ss` (`omsticks/tiles/bench.py`; `--corners` adds ff, sf, fs): one
transient on the extracted tile steps through every input vector, one clock period each (inputs
change while CLK is low and the lines precharge; CLK rises at mid-period; OUT and OUTB, each
loaded with 5 fF, are read 50 ps before it falls). The period follows the longest trigger path
(each half 0.25 ns a tap + 0.4 ns, at least 1 ns: 3 ns for the lab 3 tiles, 5 ns for the
capstone's 4 + 3 taps); many vectors are split over side-by-side ngspice runs; ngspice's step is at most 20
ps (six capstone vectors: delays within 0.5 % of a 2 ps step); both outputs must equal the model run by iverilog, above 90 % or below
10 % of VDD. Measured per vector: CLK's rise to the falling output, and the energy from VDD
and from the clock source over one evaluation and the precharge after it. Then pin access:
every signal pin has at least two legal Metal2 access points, counted on the layout and on the
LEF, equal. `lib/omsticks_tiles.lef` (CLASS BLOCK, pins on Metal2, OBS) is written by
`omsticks tile lef`; a test checks it equals the one written from the layouts now.
