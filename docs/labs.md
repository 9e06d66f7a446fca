# How to add a lab

A lab is data: a folder `labs/labN/` that the grader, the datasheet and the handout read.
Nothing in `omsticks/` names a lab (Labs 1 and 2 are the examples to copy; Lab 3, a tile
lab, is described at the end).

| file | what | read by |
|---|---|---|
| `lab.toml` | number, title, `cell`, `kind` (slice/row template), `submit` and `optional` files, `netlist` (the lab's own schematic: the LVS reference), `bench`, `corners`, `arrays`, `[directions]` of the pins, `[points]` (checks among compaction, netlist, drc, lvs, sim, skew, pin_access), `[datasheet]` | `omsticks.labs.lab.load_lab` |
| `reference/` | the answer: the stick file and schematic of the cell (kept equal to `cells/<cell>/` by `tests/test_labs.py`) | the grader (its netlist), `make labN` |
| `skeleton/` | what students start from, with a `README.md` saying which files to hand in and what is TODO; never the answer (`omsticks handout` refuses a skeleton file equal to a reference file) | `omsticks handout` |
| `<bench>.sp` | an ngspice bench with `@DUT@` and `* check: name op limit` lines, run on the extracted submission at each corner | `checks.sim_task` |
| `rubric.md` | the points and what earns them, in words | students (the handout) |
| `datasheet.md.in` (+ `datasheet_tb.sp` or `datasheet.py`) | the datasheet template, filled with measured values by `make labN` | `omsticks.labs.datasheet` |

Steps:

1. Draw the cell in `cells/<cell>/` (stick file, schematic, bench, `cell.toml`) and make it
   pass the sign-off (`omsticks signoff <cell>`).
2. Copy `labs/lab1/` to `labs/labN/`, edit `lab.toml`, put the cell's files in `reference/`
   and a skeleton with TODOs in `skeleton/`.
3. `make labN` must give the reference full marks and write the datasheet;
   `omsticks grade --lab N labs/labN/skeleton` must give 0 with a reason per check;
   `omsticks handout --lab N -o /tmp/h` must succeed.
4. Add bad submissions for the new lab's checks to `tests/cases/` and a test that each is
   caught with its reason (`tests/test_grade.py` shows how).

## Tile labs (Lab 3)

Lab 3, two-input race AND and OR tiles, is graded on race tiles instead of one cell:
`lab.toml` says `kind = "tile"` and has, instead of `cell`, `netlist`, `bench` and
`[directions]`, one `[tiles.<name>]` table a tile with its `function` (a Verilog expression
over the tile's inputs, e.g. `"A & B"`) and `kit` (the `sg13g2_stdcell` cell of the same
function, for the datasheet). A submission holds the `<name>.tile` descriptions (`submit`)
and may hold the student's own stick files of the cells tiles are built from (`optional`:
each replaces the library's cell of that name; the LVS schematic keeps the library's cell
schematics, so a tile lab executes no submitted Python). `reference/` holds the tile
descriptions, equal to `tiles/<name>/<name>.tile` (`tests/test_labs.py`); the skeleton's
`.tile` files have the header and inputs and an empty race table, so they earn nothing.
`[points]` are per tile, among description, drc, lvs, truth_table and pin_access
(`omsticks.labs.lab.TILE_CHECKS`); the grade table and `grades.csv` name them
`<tile>:<check>`. `omsticks.labs.tilegrade` grades each tile (in parallel processes): the
description parses (file:line:col) and builds, the kit's DRC on the whole tile, LVS with both
engines, every input vector on the Magic-extracted tile at tt and ss against the
**reference** tile's Verilog model run by iverilog (so a race in the wrong order fails though
it does what its own table says), and pin access; before that, once a tile, the reference
model's table must equal the lab's `function`, itself run by iverilog as a generated module
(`omsticks.labs.tilefunc`). The planted faults are in `tests/test_lab3.py`: `rl_and2` with
the `!A` and `B` rows exchanged fails the truth table on A=0/B=1; `rl_or2` built with a
student's `rl_switch.stk` (the termination's cell in its flipped last row) without its drain
contact fails LVS, naming the open in tap 3's `rl_switch`, and the truth table on A=0/B=0.
`make lab3` grades the reference and writes `build/labs/lab3/datasheet.md`
(`omsticks.labs.tilesheet`, template `datasheet.md.in`): each tile's worst CLK-to-output
delay, energy per evaluation, area and transistors at tt and ss beside the kit cell's area,
delay and internal energy read from its typ and slow Liberty and its transistors from the
kit's CDL. `omsticks handout --lab 3` writes the skeleton, a SPEC.md from `lab.toml` and the
rubric, and refuses a handout that holds a reference tile's race table anywhere;
`omsticks grade-class --lab 3` works as for the other labs (one picture a tile).
