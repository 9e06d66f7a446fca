# Lab 6 rubric: the capstone race tile

Points come from `lab.toml` (`[points]`); `omsticks grade --lab 6 DIR` runs every check
unattended and writes `DIR/grade.json`. One tile, `rl_capstone` (OUT = A·(B + C + D·E) +
F·G(H + I)); full marks: 100.

| check | points | full marks when | withheld when (examples) |
|---|---|---|---|
| description | 10 | `rl_capstone.tile` parses, names the tile and its inputs `A B C D E F G H I`, and the tile builds (cascaded race logics side by side, the link row below) | file missing, an empty race table, a syntax error (file:line:col given), an input used twice, a cascade the layout cannot build |
| drc | 15 | the kit's DRC deck (no density, every rule) finds 0 errors on the whole tile | any violation (first one named) |
| lvs | 15 | the layout matches the schematic written from the description and the library's cell schematics, with the kit's KLayout deck and with Magic + netgen | an open or short in a cell of yours (place, tap and cell named) |
| truth_table | 50 (25 per corner) | all 512 input vectors on the Magic-extracted tile at tt and at ss give OUT and OUTB rail to rail and equal to the lab's model (the reference tile's model, checked against the function with iverilog) | an associative operation where the rules need a cascade (the vector named), inputs in the wrong order or on the wrong line, a missing termination |
| pin_access | 10 | every signal pin has >= 2 legal Metal2 access points on the tracks, counted on the LEF and on the layout, and the two agree | a pin only on Metal1, a LEF pin off its shape |

Checks after `description` score 0 when it fails, with that reason. A `.tile` file handed in
as the skeleton gave it earns nothing.
