# Lab 3: two-input race AND and OR tiles

A race tile computes a Boolean function by a race. Two precharged race lines, the true line
T and the false line F, run up a column of slices; a clock distribution line (CDL) fires
its taps one after another (tap 1 first) when CLK rises. A switch at tap k discharges its
line when tap k fires and its input is 1 (an inverted input, `!A`, when the input is 0).
The winner-take-all circuit (WTAC) at the foot of the lines gives OUT = 1 when the true
line falls first and OUT = 0 when the false line does (OUTB = !OUT). A termination switch
(`term`, input always 1) in the last tap makes sure one line falls for every input.

Your task: the race tables of two tiles.

- `rl_and2.tile`: OUT = A & B. The lab's rule: the first input on the false line, then the
  second on the true line.
- `rl_or2.tile`: OUT = A | B.

Both files give the header (`tile NAME`, `inputs A B`) and an empty `[race]` table: keep
the header as it is and fill in the table.

## The format

    tile NAME
    inputs X Y ...

    [race]
    # tap   T      F
      1     ...    ...
      2     ...    ...

One row a tap, numbered 1, 2, ... in firing order; in the T and F columns an input (`X`:
the switch fires when X = 1), an inverted input (`!X`: when X = 0), `.` (no switch) or
`term`. Rules the parser checks (its errors give file:line:column): one switch a row,
one switch an input, `term` once, alone in the last row, and every input used. An example
that is none of yours, a one-input tile computing OUT = !X:

    tile rl_example
    inputs X

    [race]
    # tap   T      F
      1     .      X
      2     term   .

(X = 1 lets the false line fall at tap 1: OUT = 0; X = 0 leaves it to the termination on
the true line at tap 2: OUT = 1.)

## Hand in

The folder with `rl_and2.tile` and `rl_or2.tile`. If you draw your own version of a cell
the tiles are built from (for instance the termination `rl_term.stk` or `rl_switch.stk`;
the list is in `SPEC.md`), put its stick file in the folder too: it replaces the library's
cell of that name in every tile that uses it. Nothing else is read; symlinks and files
outside the folder are refused.

## How it is graded

For each tile (`RUBRIC.md` gives the points): the description parses and the tile builds;
the kit's DRC on the whole tile; LVS (KLayout deck and Magic + netgen) against the schematic
written from your description; every input vector on the Magic-extracted tile at tt and ss
against the **lab's** model of the tile's function, run by iverilog (so a race in the
wrong order fails, even if the tile does what your table says); pin access on the tile's
LEF and layout. A file handed in unchanged earns nothing.

Try it yourself:

    omsticks tile signoff rl_and2.tile --out /tmp/try --search .   # your table, your cells
    omsticks grade --lab 3 .

`omsticks tile signoff` compares the tile with the model of *your own* table; only
`omsticks grade` compares it with the lab's function.
