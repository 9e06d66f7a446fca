# Lab 2 rubric: winner-take-all circuit (WTAC)

Points come from `lab.toml` (`[points]`); full marks: 100. Every check runs unattended.

| check | points | full marks when | withheld when (examples) |
|---|---|---|---|
| compaction | 10 | `rl_wtac.stk` parses and compacts; cell `rl_wtac`, template `slice` | syntax error (file:line:col), wrong cell name |
| netlist | 10 | `rl_wtac_sch.py` netlists through hdl21 with the lab's ports and devices | missing cross-coupled nMOS, wrong sizes |
| drc | 15 | kit DRC deck (no density): 0 errors alone, in 1x8 and 8x1 arrays | any violation |
| lvs | 15 | layout matches the *lab's* netlist (KLayout deck and Magic + netgen) | cross-coupling missing or swapped, open, short |
| sim | 15 (split over tt, ss) | extracted netlist: TL first by 50 ps gives OUTB low, OUT high; precharge holds | a bench check fails at a corner |
| skew | 20 | the extracted WTAC resolves the project's measured minimum skew at ss (`build/lab2/skew.json`) both ways (TL first, FL first), in `omsticks.race`'s set-up | wrong winner or undecided after 1.5 ns for either sign |
| pin_access | 15 | every signal pin (TL, FL, OUT, OUTB, CLK) has >= 2 legal Metal2 access points on its track, LEF and layout agree | pin off its track, reachable only through Metal1 |

The skew figure is measured by the project on the reference and read from the JSON at
grading time; it is never typed into the grader or this rubric.
