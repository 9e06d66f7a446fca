# Lab 1 rubric: switch bitcell

Points come from `lab.toml` (`[points]`); `omsticks grade --lab 1 DIR` runs every check
unattended and writes `DIR/grade.json`. Full marks: 100.

| check | points | full marks when | withheld when (examples) |
|---|---|---|---|
| compaction | 15 | `rl_switch.stk` parses and compacts; cell name `rl_switch`, template `slice`; a submitted `rl_switch.gds` holds only kit layers, one top cell, no kit-cell copy | file missing, syntax error (file:line:col given), wrong cell name, foreign layer |
| netlist | 10 | `rl_switch_sch.py` netlists through hdl21; name, ports and devices equal the lab's netlist | missing switch, wrong cell name, imports or file access outside hdl21 |
| drc | 20 | the kit's DRC deck (no density) finds 0 errors on the cell, on a 1x8 and an 8x1 array | any violation (first one named) |
| lvs | 20 | the layout matches the *lab's* netlist with the kit's KLayout deck and with Magic + netgen | missing pin, open, short, wrong size |
| sim | 20 (10 per corner) | on the Magic-extracted netlist the bench holds RL while CLK is low, discharges it below 5 % of VDD, fall delay < 300 ps, at tt and at ss | a check of the bench fails at a corner |
| pin_access | 15 | every signal pin (RL, CLK) has >= 2 legal Metal2 access points on the declared tracks, counted on the LEF and on the layout, and the two agree | pin missing, only reachable through Metal1, LEF pin off its track |

Checks that need a layout score 0 when compaction fails, with that reason.
