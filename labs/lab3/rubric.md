# Lab 3 rubric: two-input race AND and OR tiles

Points come from `lab.toml` (`[points]`, per tile); `omsticks grade --lab 3 DIR` runs every
check unattended and writes `DIR/grade.json`. Two tiles, `rl_and2` (OUT = A & B) and
`rl_or2` (OUT = A | B), 50 points each; full marks: 100.

| check (each tile) | points | full marks when | withheld when (examples) |
|---|---|---|---|
| description | 5 | `<tile>.tile` parses, names the tile and its inputs `A B`, and the tile builds from the slice cells (your own stick files of tile cells first) | file missing, empty race table, syntax error (file:line:col given), another tile name or other inputs, a stick file that does not compact or names another cell |
| drc | 10 | the kit's DRC deck (no density, every rule) finds 0 errors on the whole tile | any violation (first one named) |
| lvs | 10 | the layout matches the schematic written from the description and the library's cell schematics, with the kit's KLayout deck and with Magic + netgen | an open or short in a cell of yours (the place, tap and cell named) |
| truth_table | 20 (10 per corner) | every input vector on the Magic-extracted tile at tt and at ss gives OUT and OUTB rail to rail and equal to the lab's model of the tile (the reference tile's model, checked against the function with iverilog) | inputs in the wrong trigger order (the vector and output named), a termination that does not fire (the all-zero input fails) |
| pin_access | 5 | every signal pin (CLK, A, B, OUT, OUTB) has >= 2 legal Metal2 access points on the tracks, counted on the LEF and on the layout, and the two agree | a pin only on Metal1, a LEF pin off its shape |

Checks after `description` score 0 when it fails, with that reason ("not run: ..."). A
`.tile` file handed in as the skeleton gave it earns nothing.
