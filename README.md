# omsticks

A race-logic cell library and a suite of graded layout labs on the IHP SG13G2 open kit
(`$PDK_ROOT/ihp-sg13g2`). Students draw stick diagrams as text grids; omsticks compacts
them into DRC-clean polygons against the kit's own rule values, and checks every cell with
the kit's DRC and LVS decks, Magic extraction and ngspice.

## Set-up on a fresh machine

```
make setup    # the three venvs (below); every other target runs it first
make          # rebuilds every cell from source and runs the full sign-off
make test     # the test suite (what .ci/run calls)
make help     # every target, one line each
```

A newcomer's path: `make setup`, then `make lab1` (grades Lab 1's reference and writes its
datasheet), `make handout LAB=1 OUT=/tmp/lab1` (what students get) and `make grade LAB=1
SUBMISSION=/tmp/lab1` (the untouched handout scores 0, with a reason a check). `make lab2`
on a fresh clone first makes quick variants of the race studies it reads (20 Monte Carlo
samples a point; the datasheet says so): measured 3.1 min for `make lab2 JOBS=6` on a fresh
clone, venvs included, before the CDL study compared the four CDL elements (its quick
variant now runs them too, 20 samples each; not re-timed); `make skew mc cdl` makes the full ones. Adding a
lab: `docs/labs.md`. `omsticks --help` lists every subcommand; it finds the venvs itself.

Both need the machine's tools (`klayout`, `magic`, `netgen`, `ngspice`, `$PYTHON_EXE` for the
kit's `run_drc.py`/`run_lvs.py`) and `PDK_ROOT` (default `/opt/pdk`). The Makefile creates
three virtual environments: `.venv` (Python 3.11: omsticks, `klayout`, pytest),
`.venv-hdl` (hdl21 + ihp-hdl21, a venv of their own) and `.venv-kpex` (klayout-pex, which
needs Python 3.12). Nothing built is committed: GDS, extraction and simulation output go
to `build/`.

Other targets: `make drc`, `make lvs`, `make pex`, `make sim` (one sign-off step for every
cell), `make lib` (Liberty, Verilog, LEF, docs/compare.md), `make block` (the OpenROAD block),
`make damage`, `make labN` (grade lab N's reference, write its datasheet), `make grade LAB=N
SUBMISSION=DIR`, `make tile-mc` (the tile Monte Carlo of `rl_race5` and `rl_race5f`, 500 samples a
corner at five corners, build/tiles/mc; the Lab 2 datasheet shows it), `make skew`, `make mc`, `make cdl` (the Lab 2 measurements that `make lab2`'s
datasheet reads: skew limits, the worst-pattern search and its Monte Carlo (800 samples a
point, 100 where the failure rate is clearly above 0.5 %, at each of 5 corners x 6 ideal tap
delays and 3 CDL chains x 4 switch sizings; it resumes where it stopped; not timed as a
whole: 16 samples/s on 8 cores, `bench/bench_mc.py`), and the CDL study), `make study` (the Lab 2 race tests alone: skew searches at ss, Monte Carlo
and the Lab 2 grader's skew check; `make test` runs them too), `make bench`, `make clean`.

## Commands

```
omsticks compact cells/rl_switch/rl_switch.stk -o build/rl_switch.gds
omsticks signoff [CELL ...] --jobs N [--only drc|lvs|pex|xor] [--report reports/signoff.md]
omsticks drc GDS --top T          # the kit's full DRC deck, --no_density, no rule dropped
omsticks lvs GDS --top T --netlist F [--engine klayout|netgen]
omsticks pex GDS --top T [--engine magic|kpex]
omsticks xor GDS                  # no cell equals or contains a kit standard cell
omsticks tile signoff [NAME|FILE.tile ...] --jobs N   # race tiles (docs/tiles.md)
omsticks tile build NAME|FILE.tile                    # GDS, schematic netlists, Verilog model
omsticks tile lef                 # lib/omsticks_tiles.lef from the tile descriptions
omsticks tile mc NAME|FILE.tile [--samples 500] [--jobs N]   # mismatch Monte Carlo of a tile's closest races
omsticks synth "EXPR" --name NAME -o DIR [--check]    # an expression to a tile description
python -m omsticks.race search [--sizing ...] [--full]   # the worst race pattern per tap count (nominal)
python -m omsticks.race mc [--sizing ...] [--delays ...] [--budget MIN] [--decided-after N]  # its Monte Carlo
```

Every step prints one line: cell, step, PASS/FAIL, seconds, and the reason (for DRC, the
first violations with rule name and coordinates; for LVS, what differs). Bad input (a
missing tool, `$PDK_ROOT`, GDS or netlist; a malformed stick file) gives one line naming
it (file:line:column for stick files) and exit code 2.

## Where things are

The package is split by concern; modules import downwards only (`tests/test_package.py`
reads every import, lazy ones too, and fails on any circle).

| path | what |
|---|---|
| `omsticks/kit.py` | the kit's layer table (`sg13g2.lyp`) and rule table (the DRC deck's JSON and `sg13g2_maximal.drc`), read at run time |
| `omsticks/catalog.py` | the cells as data: lists `cells/<name>/` (`CellSpec`), builds one (compaction + schematic netlists) |
| `omsticks/paths.py`, `errors.py`, `result.py`, `cli.py` | project folders; `ToolError`/`InputError`; the one `Result` line type; the `omsticks` command |
| `omsticks/layout/` | `sticks.py` (stick-file parser, [docs/sticks.md](docs/sticks.md)), `compact.py` (the compactor), `template.py` (slice and row templates, [docs/template.md](docs/template.md)), `abut.py` (abutment arrays) |
| `omsticks/schematic/` | `netlists.py` (hdl21 files to SPICE X lines and CDL M lines), `hdl_netlist.py` (runs in the hdl venv) |
| `omsticks/signoff/` | one wrapper per kit tool: `drc.py`, `lvs.py`, `pex.py`, `spice.py`, `xorcheck.py` (shared helpers in `tools.py`); `flow.py` (every cell's sign-off in parallel), `pinaccess.py` (access points, LEF against layout), `damage.py` (planted faults that must be caught), `block.py` (the OpenROAD block), `cli.py` (`omsticks drc/lvs/pex`) |
| `omsticks/views/` | `pins.py` (a cell's pins and metal from its layout or LEF), `lef.py`, `liberty.py` (characterisation), `functions.py` (what each row cell computes), `verilog.py`, `compare.py` (against `sg13g2_stdcell`), `stdmap.py` (an expression mapped by Yosys onto `sg13g2_stdcell`: cells, area, OpenSTA delay at typ and slow, checked on every vector) |
| `omsticks/tiles/` | race tiles ([docs/tiles.md](docs/tiles.md)): `desc.py` (tile descriptions), `layout.py` (slice cells abutted into a tile), `schematic.py` (hdl21 from the description), `verilog.py` (the race as Verilog), `bench.py` (every vector on the extracted tile), `mc.py` (`omsticks tile mc`: mismatch Monte Carlo of a tile's closest races on its extraction), `signoff.py` (`omsticks tile`), `synth.py` (`omsticks synth`: an expression to a tile by the six rules) |
| `omsticks/expr.py` | the one Boolean-expression parser (`A·(B + C) + !D`), shared by synthesis and the standard-cell mapping |
| `omsticks/race/` | race-circuit simulations on extracted cells: `wtac.py` (extraction, skew deck and search), `mc.py` (race patterns, the worst-pattern search, switch sizing by tap, the taps (`tap_lines`), mismatch Monte Carlo), `chain.py` (a chain of extracted CDL elements as ngspice lines: `chain_lines`, and the tile's dual-rail CDL: `tile_chain_lines`), `cdl.py` (CDL element study), `tilecdl.py` (the tile's dual-rail CDL measured), `python -m omsticks.race` |
| `omsticks/labs/` | `lab.py` (`labs/labN/lab.toml` as data), `intake.py` (submission files, schematic screening), `checks.py` (one function per graded check), `grade.py` (runs and scores them), `datasheet.py` (page and picture), `tilegrade.py`, `tilefunc.py`, `tilesheet.py` (tile labs: grader, function check, datasheet), `cli.py` |
| `cells/<name>/` | one cell: `<name>.stk`, `<name>_sch.py` (hdl21), `<name>_tb.sp`, `cell.toml` |
| `tiles/<name>/` | one race tile: `<name>.tile` (the description; everything else is generated) |
| `labs/labN/` | lab packages (skeleton, reference, rubric, datasheet) |
| `tests/` | pytest; inputs the project writes in `tests/cases/`, files from elsewhere in `tests/fixtures/` |
| `bench/` | benchmarks (not timed tests) |

## Choices of libraries and tools

- **klayout.db** for all geometry (compaction output, arrays, XOR, pin shapes) and for the
  netlist fallback: it is the kit's own DRC/LVS engine, so what we draw is read the same way.
- **hdl21 + ihp-hdl21** (7.0.0, installed from PyPI into `.venv-hdl`) write the schematic
  netlists. Schematic netlists are written by hand in hdl21 (`cells/<name>/<name>_sch.py`,
  defining `CELL` and `PORTS`), never derived from layout. `omsticks.schematic.netlists.schematic()`
  runs them in the hdl venv, where ihp-hdl21 compiles them to `sg13_lv_nmos`/`sg13_lv_pmos`
  and hdl21 writes SPICE; from that the project writes `<name>.spice` (X lines, for ngspice
  and netgen) and `<name>.cdl` (M lines, for the kit's KLayout LVS deck). Without hdl21 (or
  with `OMSTICKS_NETLIST_BACKEND=klayout`) the same file is read through a stand-in for the
  hdl21 subset and written via klayout.db's Netlist and SPICE writer; the tests check that
  both routes give the same circuit.
- **The kit's KLayout decks** for DRC (`run_drc.py --no_density`, full deck) and LVS
  (`run_lvs.py --run_mode=deep`, decided from the log since the exit code is 0 on mismatch),
  and **Magic + netgen** as the second LVS and the parasitic extractor (`ext2spice cthresh 0`);
  **klayout-pex** (`--2.5D`) as the second extractor.

- **Yosys + OpenSTA** for the standard-cell side of the race comparisons (`omsticks/views/stdmap.py`):
  `abc -liberty` on the kit's typ Liberty, area from `stat -liberty`, the worst input-to-OUT
  path at typ and slow from OpenSTA; the load is the input capacitance of one `sg13g2_inv_1`
  and the input transition the kit's smallest table point, both read from the typ Liberty,
  unless the caller passes its own (the race tile bench's 5 fF). The mapped netlist is
  simulated with the kit's cell models in iverilog on every vector before it is timed.

## The compactor in one paragraph

Each grid column gets an x and each row a y. Every point and every stick segment becomes a
rectangle whose edges are a grid line plus an offset (half a wire width, a contact pad, a gate
length), all from the kit's rule table. A spacing rule between two rectangles is then a
difference constraint between two grid lines; the smallest coordinates come from a longest
path over the constraint graph; every pair of rectangles is checked against the rule table
and a constraint is added for each pair that is too close, until none is. Minimum areas grow
pads; templates fix rails, tracks, the NWell edge and the tap band. When constraints
contradict, the error names the chain of rules that conflict. A cell whose halves race each
other (`rl_wtac`) says `mirror`: every constraint on columns is applied to the mirrored
columns too, and each column goes midway between its leftmost place and its partner's mirror
image, so a mirror-symmetric stick comes out mirror-symmetric (docs/sticks.md).

## The library

| cell | what | template | width |
|---|---|---|---|
| `rl_switch` | Lab 1: a clock-gated nMOS on a race line (a ROM bit) | slice | 4 sites |
| `rl_wtac` | Lab 2: winner-take-all circuit (precharge, cross-coupled pair, keepers) | slice | 16 sites |
| `rl_cdl` | clock distribution line tap delay (two inverters) | slice | |
| `rl_cdlsp` | CDL tap as a sized pair of inverters (first skewed down, second up: six pMOS fingers into the switch gates) | slice | 15 sites |
| `rl_cdlcs` | CDL tap whose delay the bias VBN sets (current-starved first inverter, `rl_cdlsp`'s second; VBN on a Metal2 track edge to edge) | slice | 15 sites |
| `rl_cdldr` | dual-rail CDL tap, one inverter a tap: TOUT = !FIN, FOUT = !TIN (true inverter skewed up, false down) | slice | 15 sites |
| `rl_term` | termination switch at the race line's far end | slice | |
| `rl_switch_2`, `rl_switch_4` | a race-line switch of two and four rl_switch fingers (sizing by trigger position: stronger switches on a race's early taps, issue 15) | slice | 5, 8 sites |
| `rl_term_w` | a weaker termination (W 0.40 um, L 0.26 um against rl_term's 0.50/0.13) | slice | 4 sites |
| `rl_inswitch` | race tile: input switch, IN and the row's CDL tap CLK in series on the race line (fires on IN = 1) | slice | 6 sites |
| `rl_inswitchn` | race tile: input switch that fires on IN = 0 (its own inverter makes !IN; an input on the false line) | slice | 9 sites |
| `rl_inswitch2`, `rl_inswitchn2` | race tile: two inputs at one tap on one line, fires when IN1 or IN2 is 1 (two stacks) / is 0 (a NAND2 before the stack) | slice | 7, 8 sites |
| `rl_pass` | race tile: a race line passing through a tap row where no switch sits on it (no device) | slice | 2 sites |
| `rl_fill` | race tile: one site of fill in a tap row, carrying the row's CDL line (no device) | slice | 1 site |
| `rl_pwr` | race tile: the power column at the left of every row, VDD and VSS Metal2 straps tying the rails of all rows (no device) | slice | 4 sites |
| `rl_clkin` | race tile: the clock entry in the WTAC row, CLK from the bottom edge onto the CDL column's track and the WTAC's CLK line (no device) | slice | 9 sites |
| `rl_cdlu` | race tile: one CDL tap (two inverters) for the plain rows, CIN at the bottom edge, COUT at the top and on the row's clock line | slice | 9 sites |
| `rl_cdld` | race tile: the same CDL tap drawn for the flipped rows (CIN at the top edge, COUT at the bottom), on `rl_cdlu`'s tracks | slice | 9 sites |
| `rl_clkdr` | race tile, `cdl dual`: the clock entry of a dual-rail CDL in the WTAC row: CLK onto the WTAC's CLK line, and the starting pair TOUT (two inverters) and FOUT (a transmission gate and an inverter) from CLK, together | slice | 14 sites |
| `rl_cdldrd`, `rl_cdldru` | race tile, `cdl dual`: one tap of the dual-rail CDL, one inverter a rail (TOUT = !FIN, on the row's clock line; FOUT = !TIN), drawn for the flipped and the plain rows | slice | 14 sites |
| `rl_clkdf`, `rl_cdldfd`, `rl_cdldfu` | race tile, `cdl dual16`: the same start and taps drawn on 16 sites (six true pMOS fingers over six false nMOS fingers, every true drain straight onto the row's line): a shorter tap | slice | 16 sites |
| `rl_dummy`, `rl_dummy2`, `rl_dummy4` | race tile, `balance`: the race-line load of one switch drain (of two stacks on one drain; of four stacks on two drains) with its gates at VSS, for the line without a switch | slice | 4, 6, 8 sites |
| `rl_inswitch_2`, `rl_inswitchn_2` | race tile, `size 2`: a one-input switch of two stacks in parallel on one drain (fires on IN = 1 / IN = 0) | slice | 7, 11 sites |
| `rl_inswitch_4`, `rl_inswitchn_4` | race tile, `size 4`: a one-input switch of four stacks in parallel, two on each of two drains | slice | 11, 15 sites |
| `rl_inswitch_h`, `rl_inswitchn_h` | race tile, `size 0.5`: a one-input switch of one stack of L 0.45 nMOS (half a unit switch's drive, the same drain) | slice | 7, 10 sites |
| `rl_switch_w` | race tile, `term weak`: rl_term_w's nMOS (W 0.40 / L 0.26) with its race line edge to edge, for a flipped row | slice | 4 sites |
| `rl_term_s` | race tile, `term series`: the termination as two nMOS of L 0.45 in series, weaker than a unit input switch (two L 0.13 nMOS in series) | slice | 6 sites |
| `rl_fille`, `rl_sep` | race tile: a lane's last fill (its CDL line stops short of the next lane), rails only (rows above a race logic's last tap, gaps of the link row) | slice | 1 site |
| `rl_cascin` | race tile, cascade: the WTAC row's CDL-column cell of a cascaded race logic, its trigger passing up, the precharge clock passing between WTACs (no device) | slice | 9 sites |
| `rl_lnkw`, `rl_lnkfill`, `rl_lnkout` | race tile, cascade: the link row's wires: the first WTAC's outputs onto the lines CO and CB, the lines, the tile's OUT and OUTB pins (no device) | slice | 16, 1, 2 sites |
| `rl_lnka`, `rl_lnko` | race tile, cascade: the inverter that starts the next CDL when the result so far is 1 (AND, M-AND3) or 0 (OR, M-OR3) | slice | 9 sites |
| `rl_lnkga`, `rl_lnkgo` | race tile, cascade: the static AND2 that combines the result so far with the next race logic's OUT (AND) or OUTB (OR) | slice | 16 sites |
| `om_inv_1/2/4`, `om_buf_1/2/4` | periphery inverters and buffers (tapless) | row | `docs/compare.md` |
| `om_nand2_1/2`, `om_nor2_1/2`, `om_and2_1` | two-input gates for decoders and register-file periphery (tapless) | row | `docs/compare.md` |
| `om_pchg` | clocked precharge driver (PCHB = !CLK, drive 4, tapless) | row | |
| `om_tiehi`, `om_tielo` | tie cells (tapless) | row | |
| `om_tap` | substrate and NWell taps on the rails; one every tap pitch (39.84 um, from LU.a/LU.b) | row | 2 sites |
| `om_fill_1/2/4/8` | fill cells | row | |

Row cells are tapless and abut with any neighbour (docs/template.md): every row cell draws
the same pSD and NWell bands; `om_tap` alone holds taps, centred on the rails. The sign-off
proves it with an array in which every ordered pair of row cells (and of slice cells, plus
a column of slices) is side by side, in flipped rows sharing rails, plain, mirrored about y
and alternating, rows starting and ending with a cell, taps placed by the tap rule
(`omsticks abut row|slice`, `make abut KIND=row`); `tests/test_abut.py` also checks tapless
cells between two taps at exactly the tap pitch (clean) and 16 sites further (LU.b), and an
abutment damage (a pin's Metal1 moved into the half-spacing margin, clean alone) that the
array catches. A tapless cell is LVS-checked, extracted and characterised flat between two
`om_tap` cells; the block is compared flat (its tapless cells' bodies join only at the top).

Every cell is rebuilt from its stick file by the sign-off and must pass: the kit's DRC alone
and in abutment arrays, LVS with the kit's KLayout deck and with Magic + netgen against its
hand-written hdl21 schematic, its bench on the Magic-extracted netlist at tt and ss, and the
XOR originality check. Every row cell with logic is also simulated on every input vector on
its extracted netlist at each of its corners and compared with its model in `lib/omsticks.v`
run by iverilog (`omsticks.signoff.vectors`, steps `verilog-tt`/`verilog-ss`; an inverted
output is caught in `tests/test_vectors.py`); the slices' race behaviour is checked by their
timed benches. Tap and fill cells (`NO_DEVICES = True` in their schematic) have no
circuit to compare; their checks are DRC, a stated DC test on the extracted netlist and the
LVS of the placed block that uses them.

Views: `lib/omsticks.lef` is written by `omsticks lef`; Liberty at typ 1.20 V 25 C, slow
1.08 V 125 C and fast 1.32 V -40 C in `lib/` (`omsticks lib`, NLDM 7x7 on the kit's own
table axes, from ngspice on Magic extractions); Verilog models in `lib/omsticks.v`;
`docs/compare.md` compares area, delay, energy and leakage with the kit's cells.

## Race tiles and synthesis

A race tile is one race network described as data (`tiles/<name>/<name>.tile`: which input
drives which CDL tap on which race line, where the termination switch sits, and for a cascade
which race logic follows which); [docs/tiles.md](docs/tiles.md) has the format. From that one
file the tile layer generates the layout (the library's slice cells abutted on the template,
rows flipped in turn, race lines joined on their Metal2 tracks, CDL taps on their Metal1
lines, placed from the cells' own pin shapes), an hdl21 schematic written from the description
and the cells' hand-written schematics (never from the layout), a Verilog model of the race,
and a LEF macro (`lib/omsticks_tiles.lef`, CLASS BLOCK, pins on Metal2). `omsticks tile signoff`
(`make tiles`) runs the kit's DRC on the whole tile, LVS with both engines, Magic extraction,
and every input vector in ngspice at tt and ss against the model run by iverilog, with the
clock-to-output delay and the energy of each evaluation, then pin access.

| tile | function | size | transistors | worst CLK->OUT tt / ss | energy / evaluation tt |
|---|---|---|---:|---|---|
| `rl_and2` | A & B (Fig. 2(a)) | 13.92 x 15.12 um | 27 | 370.4 / 597.9 ps | 155 fJ |
| `rl_or2` | A \| B (Fig. 3) | 13.92 x 15.12 um | 25 | 366.8 / 591.3 ps | 158 fJ |
| `rl_race5` | A·B·(C + D + E), one input a tap | 13.92 x 26.46 um | 47 | 669.0 / 1077.6 ps | 332 fJ |
| `rl_race5f` | the same, built fast: `cdl dual`, `balance`, `size 2 2 1`, `term series`, `lane grow` | 20.16 x 26.46 um | 94 (a finger a device) | 530.4 / 911.4 ps | 611 fJ |
| `rl_race5g` | the same on the 16-site line: `cdl dual16`, `balance`, `size 4 4 1`, `term series`, `lane grow` | 23.04 x 26.46 um | 143 (a finger a device) | 550.5 / 933.8 ps | 831 fJ |

(`omsticks tile signoff rl_and2 rl_or2 --jobs 2`, measured on the wtac branch with the
16-site mirror-symmetric WTAC, extracted netlists, 5 fF on each output; with the earlier 15-site
WTAC they were 13.44 um wide, 377.5 / 613.5 and 374.4 / 608.1 ps, 146 and 150 fJ; the
delay is three CDL taps of two inverters each plus the WTAC; the Lab 3 datasheet sets the kit's
`sg13g2_and2_1` and `sg13g2_or2_1` beside them. `rl_race5` and `rl_race5f`: `omsticks tile
signoff rl_race5 rl_race5f --jobs 2`, session 7; six taps; the fast build's taps are a quarter
of the library's, but in both tiles the slowest vector is the one no input switch decides
(A = B = 1, C = D = E = 0: the termination at tap 6 does), and the fast build's termination
is the weak series one; the dual-rail line's wide inverters cost the energy. `rl_race5g`:
`omsticks tile signoff rl_race5g --jobs 1`, session 8: its taps are shorter again (20.1
against 23.3 ps at tt) but its lines carry the four-stack drains on both sides, so the
termination's vector is 20 ps slower than `rl_race5f`'s and an evaluation costs 36 % more.)

`omsticks synth "EXPR" --name NAME -o DIR` writes a tile description from a Boolean
expression by the seed paper's six rules, and a placement report naming the rule used at each
switch: a race logic is a decision list (the first switch to fire decides), so an operator may
join any number of inputs and one compound term; where it joins more, a race logic is closed
with its termination and WTAC and cascaded into the next (M-AND3, M-OR3). An operator that
joins two terms that each need a cascade cannot be written as one chain: the error names it
and its column, and nothing is written. `--check` simulates the placed network switch by
switch on every input vector against the expression. For the capstone
`A·(B + C + D·E) + F·G(H + I)` it finds the paper's own sequence (M-AND2, M-OR1, M-OR2, M-AND1,
M-OR3, M-AND1, M-AND2, M-OR1) in two race logics, and 512 of 512 vectors agree.

The capstone of Lab 6, `tiles/rl_capstone` (`omsticks synth "A·(B + C + D·E) + F·G(H + I)"`:
two race logics cascaded by M-OR3, the link row below them, two inputs of one polarity a tap:
`!A`, `B|C`, `!D|!E`, term; `!F|!G`, `H|I`, term), measured this session on its Magic-extracted
netlist (`omsticks tile signoff rl_capstone --corners tt,ss,ff,sf,fs`): 26.88 x 22.68 um, 78
transistors, DRC and LVS (both engines) clean, all 512 vectors right at tt, ss, ff, sf and fs;
worst CLK->OUT 986.1 ps at tt, 1607.3 ps at ss, 647.1 ps at ff (re-measured on the wtac
branch with the 16-site mirror-symmetric WTAC, `--jobs 2`; with the earlier WTAC 25.92 um
wide and 984.8, 1606.5, 646.4 ps). The same function mapped by
Yosys onto `sg13g2_stdcell` (`make lab6`): 5 cells, 45.36 um2, 253.5 ps at typ and 391.5 ps at
slow (5 fF load). The race tile is 4.1x slower at slow and 13x larger: on docs/unmet.md. With
one input a tap (6 + 5 taps, before the two-input switch cells) it was 30.24 um tall and 2268.1
ps at ss. A 512-vector run takes 178-193 s a corner, five corners side by side on 8 cores.

The cascade (M-AND3/M-OR3) is built as the rules say in effect, not wire for wire: the next
race logic's CDL starts from the first one's result (an inverter of OUTB for AND, of OUT for
OR, in the link row), and instead of the paper's wire from the first WTAC to the second race
line, a static AND2 in the link row combines the two results (AND: OUT = OUT1 & OUT2, OUTB =
OUTB2; OR: OUT = OUT2, OUTB = OUTB1 & OUTB2; both outputs fall monotonically, rail to rail),
so no switch on the second race line is driven from outside its own CDL.

## Labs and grading

Labs 3 and 6 are tile labs (`kind = "tile"` in lab.toml, graded by `omsticks/labs/tilegrade.py`):
students hand in race-tile descriptions (`rl_and2.tile` and `rl_or2.tile` in Lab 3,
`rl_capstone.tile` in Lab 6), and may hand in their own stick files of tile cells, each replacing
the library's cell of that name. Each tile is graded on its description (it parses, names the
lab's tile and inputs, builds), the kit's DRC, LVS with both engines against the schematic
written from the description with the library's cell schematics (no student Python runs in a
tile lab), the truth table (every vector on the Magic-extracted tile at tt and ss against the
*reference* tile's model run by iverilog, itself checked against the lab.toml function:
`tilefunc.py`; so a race in the wrong order fails) and pin access. Lab 3's planted faults are
tests: the trigger order of A and B swapped fails the truth table (A=0/B=1 named); the
termination switch's drain contact removed fails LVS (the open diffusion named with its tap and
cell) and the all-zero input. `make lab3` and `make lab6` write the datasheets
(`omsticks/labs/tilesheet.py`): delay, energy, area and transistors of each tile at tt and ss,
beside the kit's `sg13g2_and2_1`/`sg13g2_or2_1` read from its Liberty and CDL (Lab 3), or
beside the same function mapped by Yosys onto the kit's cells and timed by OpenSTA (Lab 6).
Measured (`make lab3`): `rl_and2` and `rl_or2` are 22.4x the kit cells' area and 3.5-4.6x their
delay at the bench's point (different arcs: CLK against an input change).

`labs/lab1/` (switch bitcell) and `labs/lab2/` (WTAC) hold a skeleton for students, the
reference, a rubric with points per check and a datasheet template filled at build time.
`omsticks grade --lab N DIR` (or `make grade LAB=N SUBMISSION=DIR`) grades a submission in a
copy, prints a table of checks with points and reasons, writes `DIR/grade.json` and exits 0
only with full marks. `make lab1` grades the reference and writes `build/labs/lab1/datasheet.md`
with a picture rendered from the layout and the measured delay and energy.

`omsticks grade-class --lab N CLASSDIR --jobs J` grades every student folder of a class in
parallel, one progress line a student, and writes `CLASSDIR/_grades/grades.csv` (student,
total, points per check, seconds), a report with a picture of each student's own layout
(kit layer colours, a layer legend, axes in um) and `grade_class.sbatch` with `students.txt`:
the same per-student command as a Slurm job array (`sbatch --array`); no scheduler of our own.
Each `grade.json` holds lab, total, time, tool versions and the checks; grader work folders
are deleted. Points go for the student's own work: a file handed in as the skeleton gave it
earns nothing for the checks that read it (the reason says so), so the untouched skeleton
scores 0. A `<cell>.gds` left in the folder is compared with the stick file's compaction and
the reason says which layout was graded.

Reasons a student can act on: a failed LVS also says where the layout is open or shorted
(`omsticks/signoff/opens.py` extracts the layout's own connectivity: a diffusion terminal
that reaches nothing, a floating piece of metal, a pin that reaches no device, two pins on
one net), in um and as the row and column of the stick file; a failed bench names what
ngspice saw (a singular matrix at a node: an open; a timestep too small) or says that the
signal never reached its level.

A submitted schematic is Python that the grader must execute, so it runs only in a sandbox
(`omsticks/labs/sandbox.py`): new mount, PID, network, IPC and UTS namespaces from
`unshare` (util-linux; bubblewrap is not installed here, and the project installs no system
package), a root of read-only binds (the system, the Python that netlists, the submission's
folder) with one writable work folder, chroot, the user `nobody`, and limits: 60 s of CPU,
1 GiB of address space, 8 MiB per file (its stdout and stderr included), 64 processes, 120 s
of wall time. Either netlist backend runs there; the AST filter stays in front as the first,
friendly message. `tests/test_sandbox.py` runs a shell command through a module attribute,
one found by reflection, reads of another submission and of the course's reference, a
connection to a local server, a fork bomb, an endless loop and a 1 GiB allocation: each is
contained or stopped with a reason, and the next submission netlists as before. Cost,
measured: 1.5-1.7 s for a netlist in the sandbox against 1.4 s without. The grader needs
root for it (it refuses to run submitted code otherwise).

## CI gate

`make test` (what `.ci/run` calls) rebuilds every cell and runs every check above, the
OpenROAD block (`omsticks block`: every row cell placed and routed with our own site, fill,
tie and tap cells, no kit cell; merged GDS through the kit's DRC and LVS; OpenSTA on our
Liberty), the Liberty checks (OpenSTA reads every file without warnings, committed files
equal regenerated ones, one arc per cell re-simulated within 10 %), and the damage suite
(`omsticks damage`): a spacing cut below M1.b (DRC), the only contact of a node removed
(LVS and simulation), two inputs of an asymmetric cell swapped (LVS and simulation), an
inner node cut (LVS), a LEF pin moved off its shape (pin access: access points and pin shapes
compared between LEF and layout) and a Liberty delay halved (re-simulation) must each be
caught. The Lab 2 race tests (skew search at ss, small Monte Carlo runs, the Lab 2 grader's
skew check on the reference and the skeleton) run in the gate too. So do the race tiles
(`tests/test_tiles.py`: `rl_and2` and `rl_or2` signed off step by step, the malformed
descriptions, an inverted output caught by LVS and by the vectors, an inverted model, a LEF
pin off its track, the committed tile LEF against the regenerated one), synthesis
(`tests/test_synth.py`), the standard-cell mapping (`tests/test_stdmap.py`), Lab 3's grader with
its planted faults (`tests/test_lab3.py`) and Lab 6's grader on its reference, which signs off
the capstone with all 512 vectors at tt and ss (`tests/test_lab6.py`, the gate's longest
simulation; `test_tiles.py` leaves the capstone to it).

Rules of the gate:

- **No test is skipped.** A missing tool, venv or kit file fails the test that needs it,
  naming it and how to install it; `tests/conftest.py` turns any skip into a failure and
  refuses `skip`/`skipif`/`xfail` markers (`tests/test_no_skip.py` tries both on an inner run).
- **One list of unmet figures.** `docs/unmet.md` holds every figure the project aims for and
  does not reach yet (figure, aim, measured, command). The run prints it at its end;
  `tests/test_unmet.py` checks the row-cell rows against the committed Liberty both ways (a
  figure above the kit's must be listed, a met one must go). **No release (git tag) is cut
  while the list holds a row:** `make release TAG=vX.Y.Z` refuses (`make unmet` prints it).
- **The kit's DRC deck runs once for all layouts of the sign-off.** Its start-up (8-10 s)
  was most of the sign-off time, 54 times over. `omsticks/signoff/drcbatch.py` places every
  cell alone, every abutment array and every tap sandwich in one top cell, 70 um apart (twice
  the largest length among the kit's rules of the layers we draw, read from the rule table:
  no rule can see two placements), runs the whole deck once (`--no_density`, no rule
  dropped) in KLayout's flat mode and gives each marker back to its layout by position (the
  flat deck reports every marker in the top cell; a deep-mode marker in a sub-cell would go to
  every layout holding that cell); a marker that belongs to no layout fails the batch.
  `tests/test_drcbatch.py` plants an M1.b error in every placement and finds each in its own,
  at its place, and an nMOS without a tap beside tapped cells still fails LU.b alone. The
  grader runs a submission's cell and arrays the same way (one DRC run instead of three).
- **hdl21 netlists are cached by content.** Starting the hdl venv costs 1.5-2 s of CPU per
  cell and the cells are netlisted by many tests; `build/cache/hdl21/` keeps hdl21's output
  keyed by the schematic file's bytes, the helper's source and the venv's interpreter (a clean
  clone starts empty; `make clean` removes it; `tests/test_netlists.py` checks a hit equals a
  fresh run and an edited file netlists anew).
- **Time, measured from a clean clone** (`python3 bench/bench_gate.py --cpus 0,1`: clone,
  venvs from PyPI, `taskset -c 0,1 bash .ci/run`): **46.6 min on 2 cores** (2799 s, 455 tests
  passed, exit 0, commit bdd4635, session 8, the other six cores idle; the commits after it
  change documentation and a docstring). Slowest: the Liberty regeneration 1405 s, every
  cell's sign-off 623 s, the Lab 6 grader 467 s, the tiles' sign-off fixture 268 s. Since
  bdd4635 the longest test files are collected first (`LONGEST_FIRST` in tests/conftest.py);
  the run before it, on commit 96a8636 in collection order with the tile Monte Carlo on cores
  2-7 for its first 28 minutes, took 58.8 min (3530 s, 455 passed; the Liberty regeneration
  1893 s, the tiles' fixture 618 s, every cell's sign-off 589 s). In both runs every cell's
  sign-off was the last test to end (in the second it started about 36 minutes in, on the
  worker that did not hold the Liberty regeneration); why xdist started it that late is not
  examined, and a better order is not measured yet.
  Session 7: 53.8 min (3227 s, 449 tests passed, exit 0, commit 681f3b9, with the tile Monte
  Carlo busy on the other six cores; the commits after it tidy `omsticks/tiles/layout.py` and
  change documentation). Slowest on 2 cores in that run: the Liberty regeneration 1887 s in
  one worker, the Lab 6 grader 548 s, every cell's sign-off 484 s, rl_and2's tile fixture
  (now also rl_race5 and rl_race5f) 268 s. An earlier run on 16-site CDL cells with helpers
  working on every core took 66.5 min (448 passed): the 60-minute budget holds only on a
  machine whose other cores leave cores 0 and 1 alone. Session 6: 35.4 min (2123 s, 419 passed,
  commit 2163f82). Session 5: 31.0 min (398 passed, commit
  3622717), and 31.2 min (398 passed) on session 6's first commit, the DRC deck in flat mode.
  On 8 cores `make test` took 10.2 min (419 passed, commit 2163f82's tests). Slowest on 2
  cores: the Liberty regeneration (19 row cells, an arc per input, 3 corners: 1383 s in one
  worker), the Lab 6 grader on its reference (556 s: the capstone's 512 vectors at tt and ss
  on its extracted netlist, after DRC and LVS), every cell's sign-off (294 s), the OpenROAD
  block (178 s).
- Tests run with `pytest-xdist --dist loadfile` on `nproc` workers; tests size their own
  pools by the cores the process may use (`os.sched_getaffinity`, which `taskset` sets).

## Measured

Sign-off of the clean control device (`bench/bench_signoff.py`, median of 3, 8 cores, idle):

| step | seconds |
|---|---:|
| DRC (kit deck, full, no density) | 8.25 |
| LVS KLayout (deep) | 2.52 |
| LVS Magic + netgen | 0.23 |
| Extraction Magic (cthresh 0) | 0.26 |
| Extraction klayout-pex 2.5D | 3.17 |
| ngspice transient (tt, 3 ns) | 0.16 |

Race tiles (`bench/bench_tile.py --cpus 0,1`, session 5): `rl_and2` built, signed off (kit DRC,
LVS with both engines, Magic extraction, 4 vectors at tt and ss, pin access) in 22.6 s on 2
cores. Grading one Lab 3 submission (both tiles, `taskset -c 2,3 omsticks grade --lab 3 --jobs
2`): 27.7 s, 415 MB; `make lab3` on 2 cores: 30.8 s. Grading the Lab 6 reference on 2 cores
(`taskset -c 2,3 omsticks grade --lab 6 --jobs 2`, 512 vectors at tt and ss, one ngspice run a
corner): 428 s (the capstone in 4 + 3 taps; 603 s in 6 + 5 taps), 419 MB.

Compaction (`bench/bench_compact.py`): 7-8 ms per small cell, under 1 s for the largest
(`rl_wtac`). One nMOS (W = 0.3 um, L = 0.13 um) with two contacts: bounding box of Activ,
GatPoly and Cont 1.086 um2 compacted against 1.352 um2 for the device drawn by hand in
`tests/cases/controls.py` (ratio 0.80; the hand-drawn device has a larger gate pad).

Grading one Lab 1 submission (`bench/bench_grade.py`): about 27 s on 2 cores. A class of 30
Lab 1 submissions (`bench/bench_class.py`: a third correct, a third the skeleton's schematic,
a third with an open drain; `omsticks grade-class --jobs <cores>`, sandboxed netlisting
included): 288 s on 2 cores (9.6 s per submission), 92 s on 8 cores (3.1 s per submission).
Characterisation of the 19 row cells at 3 corners (`omsticks lib --jobs 8`, 8 cores, idle):
3.0 min (two-input cells have an arc per input; a table point whose output has not settled
in the 10 ns window is rerun in a 25 ns one).
The periphery block (`omsticks block --jobs 8`, 942 instances of our 19 row cells, `om_tap`
placed by OpenROAD's `tapcell` at half the tap pitch, Metal2 tracks on our site centres):
route 25 s, kit DRC 27 s (0 violations), LVS 4 s (flat, match) on 8 cores.

Against the kit (`docs/compare.md`, tt, delay at the kit cell's table centre, the slower
input of a two-input cell): no row cell is slower than the kit's (inverters 0.92-0.93 of
the kit's delay, buffers 0.97-0.98, `om_nand2_1/2` 0.79-0.80, `om_nor2_1/2` 0.95-0.96,
`om_and2_1` 0.99; at ss 0.79-0.98). Widths equal the kit's for the inverters, `om_buf_4`,
`om_nand2_1`, `om_nor2_1` and `om_pchg` and are one site smaller for the tie cells; five are
one site wider (`om_buf_1/2`, `om_and2_1`, `om_nand2_2`, `om_nor2_2`: on docs/unmet.md).
The earlier library (taps in every cell) was 1.33-1.75x the kit's width.

Lab 2 (`omsticks/race/`, on Magic-extracted `rl_wtac` and `rl_switch`, written to
`build/lab2/*.json` by `make skew mc cdl`, read by `make lab2` into its datasheet, never typed
in). The smallest true/false race-line skew the WTAC resolves both ways is 2.25 ps at ss
(1.08 V, 125 C), 1.37 ps at tt and 0.93 ps at ff (`python -m omsticks.race skew --corners ss tt
ff --jobs 2`, measured in session 6 for issue 15; aim: 3 ps at ss, met). The earlier
layout resolved 7.81, 4.54 and 3.03 ps with the same command on this machine just before
(session 4: 7.82, 4.53, 3.02 ps); the Lab 2 datasheet keeps those as its baseline rows
(`labs/lab2/baseline_skew.json`). A race of two mirror-image halves is decided by their
differences: with the earlier netlist's capacitors and diffusion areas averaged between the
halves by hand, it resolved 0.02 ps at ss. Its compaction packed every column to the left, so
the nMOS drain on OUT was 0.495 um2 against 0.273 um2 on OUTB, CLK coupled 0.451 fF into OUT
against 0.387 fF into OUTB, and the NWell tap sat at one end. `rl_wtac` is now drawn
mirror-symmetric and compacted with `mirror` (docs/sticks.md: column c and its mirror column
placed symmetric about the cell's centre), with NWell taps at both ends and the substrate tap
in the centre: every diffusion is the same on both sides and CLK couples 0.420 fF into OUT
against 0.416 fF into OUTB (0.078 and 0.083 fF into TL and FL; Magic, `ext2spice cthresh 0`).
What differs is the gate crossovers, which must cross: OUT's runs above the CLK line (over the
NWell, beside the pMOS contacts), OUTB's below it (over the substrate, beside the nMOS sources
on TL and FL), so OUTB couples 0.224 fF to TL and 0.053 fF to FL against OUT's 0.176 fF to FL
and 0.013 fF to TL; averaging just those two pairs in the extracted netlist gives 0.75 ps at
ss, averaging everything 0.02 ps. TL and FL sit 1.20 um from the cell edges (a lane's switch
cells reach 0.72 um beyond their line, and the false line's also needs the lane's end fill),
and the cascade's link gates need OUT and OUTB 2.40 um apart, so the WTAC, `rl_lnkw`,
`rl_lnkga`, `rl_lnkgo` and every lane are 16 sites (7.68 um) wide, one more than before (a 15-site variant, its
crossovers tied to the drain contacts by Metal1 steps, resolved 2.10 ps at ss, but put the
outputs 1.92 um apart; with `sites 16` it resolved 2.25 ps and moved the CLK line 15 nm down,
which made rl_lnkout 4 sites wide). Sizes are unchanged (precharge and
keeper pMOS 0.56 um, the tallest that keeps three Metal1 rows in the slice; cross-coupled nMOS
0.60 um, the tallest that fits: at ss, 0.50 um nMOS resolved 2.49 ps and 0.42 um keepers
2.30 ps). The first layout of all resolved
15.45 ps at ss: both gate crossovers ran below the CLK line, the one on OUT beside it (0.45 fF
CLK-OUT against 0.12 fF CLK-OUTB).

Monte Carlo with the kit's `mos_<corner>_mismatch` sections, pattern {A,B,C,D,E} =
{0,1,1,1,1} (three switches on the true line against two earlier ones on the false line),
500 samples at each of 5 corners x 7 tap delays (ideal taps 5-40 ps and the extracted
`rl_cdl` chain); failure rate with its 95 % Wilson interval (session 2; the Lab 2 datasheet now shows the
worst-pattern run below). With the `rl_cdl` chain (76.5 ps per tap at tt, 123.2 at ss, 49.6 at ff,
74.7 at sf, 78.2 at fs; session 2: the chain's nominal tt tap is 77.0 ps in session 4's
`python -m omsticks.race.cdl`, the Monte Carlo was not rerun) 0/500 fail at every corner
(interval 0-0.0076). With ideal taps the
failure rate falls from 1 to 0 between 5 and 40 ps; it crosses 50 % between 10 and 15 ps at
tt, 20 and 30 ps at ss, 5 and 10 ps at ff and 10 and 15 ps at fs, and is 242/500 at 15 ps at sf
(ss: 20 ps 366/500, 30 ps 5/500, 40 ps 0/500). Three switches beat two earlier ones when the taps are close, as the kit notes warn.
17,500 samples took 1,280 s on 7 parallel ngspice jobs (0.51 s a sample on average, 2.33 s
the slowest) with a 2 ps ngspice step; each run re-checks each corner's most contested point
at the skew search's 0.5 ps step (50 samples each, 0 of 250 decided differently).

Worst patterns and switch sizing (issue 15; `python -m omsticks.race search` and `mc`, session
6, on 2 cores, with the WTAC as it was before its mirror-symmetric redraw). A race pattern gives each of up to five inputs its line, tap and value
and puts the termination on the next tap. The search races the dominance-reduced candidates
(4(2^n - 1) patterns of n inputs; `tests/test_patterns.py` checks on a monotone discharge
model that they hold the worst of all 2*4^n) once without mismatch at 10 ps taps, and bisects
the six worst of each tap count to 1 ps for the smallest ideal tap delay at which the WTAC
still picks the right line. With every pattern (`--full`, up to 3 inputs, ss, unit and
sized-bal: 593 races) it finds the same worst patterns and delays. Smallest right tap delay
of the worst pattern (always one of 5 inputs), nominal, in ps:

| sizing | worst pattern | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| unit (rl_switch on every tap, rl_term) | `f1 f2 f3 f4 F5 +T6` | 28 | 49 | 19 | 33 | 25 |
| sized (rl_switch_4, _4, _2, _2, rl_switch; rl_term_w) | `f1 f2 f3 f4 F5 +T6` | 38 | 64 | 25 | 44 | 33 |
| unit-bal (unit, lines balanced) | `f1 F2 T3 T4 T5 +F6` (ss: `f1 f2 F3 T4 T5 +T6`, ff: `f1 f2 f3 F4 T5 +T6`) | 19 | 33 | 12 | 22 | 17 |
| sized-bal (sized, lines balanced) | `f1 f2 F3 T4 T5 +T6` | 11 | 19 | 8 | 13 | 10 |

(`F5`: an input on FL at tap 5 that fires; `f1`: an input at 0 on FL, its switch only loads the
line; `+T6`: the termination on TL.) The fixed pattern of the first studies (`f1 F2 T3 T4 F5
+T6`) is not the worst. The worst is a capacitance race, not a count race: four switches
whose input is 0 load the line of the one that fires, the other line carries only the
termination. Sizing by trigger position alone makes that worse (the large early switches
load their line when off); balancing the lines (every tap, and the termination, also puts
the same cell with its gate at VSS on the other line, so both lines always carry the same
drains) removes it, and then the sizing helps: the worst sized-bal pattern is tap 3's
rl_switch_2 against tap 4's equal rl_switch_2 and tap 5 on the other line (equal sizes on
neighbouring taps). Monte Carlo of each corner's and sizing's worst pattern (`python -m
omsticks.race mc --samples 500 --jobs 2 --delays 10 15 20 30 40 --sizing unit sized unit-bal
sized-bal --decided-after 100 --budget 105`): 22,928 samples in 6,301 s, 0 ngspice errors,
stopped by its budget at 456-457 samples a point; points whose 95 % Wilson interval lay above
0.5 % stopped at 100-200. Failures / samples (95 % Wilson interval) at 15, 20 and 30 ps ideal taps:

| sizing | corner | 15 ps | 20 ps | 30 ps |
|---|---|---|---|---|
| unit | tt / ss / ff / sf / fs | 100/100, 100/100, 99/100, 100/100, 100/100 | 100/100, 100/100, 7/100, 100/100, 100/100 | 14/100, 100/100, 0/457, 69/100, 3/200 |
| sized | tt / ss / ff / sf / fs | 100/100 at every corner | 100/100 at every corner | 100/100, 100/100, 2/456, 100/100, 86/100 |
| unit-bal | tt / ss / ff / sf / fs | 99/100, 100/100, 1/456, 100/100, 88/100 | 24/100, 100/100, 0/456, 76/100, 2/100 | 0/456, 79/100, 0/456, 0/456, 0/456 |
| sized-bal | tt / ss / ff / sf / fs | 0/456, 98/100, 0/456, 2/100, 0/456 | 0/456 (0-0.84 %), 36/100 (27-46 %), 0/456, 0/456, 0/456 | 0/456 at every corner |

At 40 ps: unit 0/457 at tt, 99/100 at ss; sized 27/100 at tt, 100/100 at ss; unit-bal 2/108 at
ss; sized-bal 0/456 everywhere. So with sized switches on balanced lines the worst race
holds at 15 ps taps at tt, ff and fs (0/456, interval 0-0.84 %), at 20 ps at sf, and at ss needs
between 20 (36/100 fail) and 30 ps (0/456); at 10 ps 86/100 fail at tt. Each corner's most
contested point re-run at the 0.5 ps step decided all 100 samples the same. The full table
and plot are in the Lab 2 datasheet (`make lab2`). Benchmark (`bench/bench_mc.py --cpus 2
--cores 4,5`, 256 fresh samples of the fixed pattern, tt and ss, 10 and 20 ps, four sizings):
4.91 samples/s on 2 cores (0.41 s a sample, slowest 0.69 s) with the earlier WTAC; with the
mirror-symmetric one, idle machine: 4.08 samples/s on 2 cores (`--cpus 2 --cores 0,1`, 62.7 s,
mean sample 0.49 s) and 16.16 samples/s on 8 cores (`--cpus 8`, 15.8 s, mean 0.48 s). The
`make lab2` quick variant now also runs the pattern search (unit and sized-bal, 2 patterns a
tap count bisected); its 3.1 min above was measured before and is not re-measured.

The same study on the mirror-symmetric `rl_wtac`, every point to its end (session 8; `python
-m omsticks.race mc --samples 500 --jobs 5 --delays 15 20 30 rl_cdldr rl_cdlsp --sizing unit
sized-bal --decided-after 100 --check 40`, cores 3-7, no budget: 16,673 samples in 5,504 s, 0
ngspice errors; every point has 500 samples unless its 95 % interval lay wholly above the 0.5 %
aim after 100 or more; each corner's most contested point re-run at the 0.5 ps step decided 40
of 40 samples the same. Session 6 had stopped the same sweep by its budget at 418-419 samples
a point, with the same verdicts). The search's worst pattern needs,
nominal, unit: 25 / 43.5 / 16 / 29 / 22 ps (tt / ss / ff / sf / fs), sized-bal: 10 / 17 / 6.5 /
12 / 9 ps (the earlier WTAC: 28 / 49 / 19 / 33 / 25 and 11 / 19 / 8 / 13 / 10). Besides ideal
taps the deck now takes a chain of an extracted CDL element (`--delays rl_cdldr`, through
`omsticks.race.chain.chain_lines`; one switch gate a tap besides the race's own; the tap is the
chain's TAP1-TAP5 mean in each sample, here the mean over samples). Failures / samples, tt / ss
/ ff / sf / fs:

| sizing | taps | tt / ss / ff / sf / fs |
|---|---|---|
| unit | ideal 15 ps | 100/100, 100/100, 69/100, 100/100, 100/100 |
| unit | ideal 20 ps | 96/100, 100/100, 1/500, 100/100, 72/100 |
| unit | ideal 30 ps | 2/100, 100/100, 0/500, 24/100, 1/500 |
| unit | `rl_cdldr` chain (18.1 / 29.1 / 12.0 / 18.3 / 18.0 ps) | 99/100, 99/100, 99/100, 99/100, 100/100 |
| unit | `rl_cdlsp` chain (38.8 / 62.2 / 25.7 / 39.4 / 38.4 ps) | 1/500, 3/191, 0/500, 3/191, 0/500 |
| sized-bal | ideal 15 ps | 0/500, 90/100, 0/500, 1/500, 0/500 |
| sized-bal | ideal 20 ps | 0/500, 9/100, 0/500, 0/500, 0/500 |
| sized-bal | ideal 30 ps | 0/500, 0/500, 0/500, 0/500, 0/500 |
| sized-bal | `rl_cdldr` chain (18.8 / 30.2 / 12.4 / 19.0 / 18.8 ps) | 0/500, 0/500, 0/500, 0/500, 0/500 |
| sized-bal | `rl_cdlsp` chain (40.1 / 64.3 / 26.6 / 40.7 / 39.9 ps) | 0/500, 0/500, 0/500, 0/500, 0/500 |

0/500 has a 95 % Wilson interval of 0-0.76 %; 1/500 of 0.04-1.12 %.

A real chain slows with its corner, which ideal taps do not: the dual-rail one-inverter-a-tap
chain is 18.8 ps at tt and 30.2 ps at ss, and with sized switches on balanced lines its worst
race did not fail in 500 samples at any corner (in session 6: in 418-419; 0/419 has a 95 %
Wilson interval of 0-0.91 %, so that session drew 400 more samples a corner with other seeds (`python -m
omsticks.race mc --samples 400 --seed 420 --jobs 8 --delays rl_cdldr --sizing sized-bal
--budget 11 --check 0 --out mc_cdldr.json`, 538 s on 8 cores): 0/400 at every corner again).
Together, seeds 1-419 (1-418 at sf and fs) and 420-819: 0/819 at tt, ss and ff, 0/818 at sf
and fs, a 95 % Wilson interval of 0-0.47 %, below 0.5 %, at an 18.8 ps tap at tt. That holds
for this set-up only: one race, one extra switch gate a tap (with 8 gates a tap the chain is
22.1 ps at tt), and (in session 6) balanced lines existed in the deck only, the chain's false
rail started from an ideal complement of CLK, and the tiles used `rl_cdlu`/`rl_cdld`. Session
7 built all of it into tiles and measured it there ("The fast race in a tile" below):
docs/unmet.md keeps the row with the tile figures.

Clock distribution line (`python -m omsticks.race.cdl`, build/lab2/cdl.json): the `rl_cdl`
delay element (two inverters a tap) against a ladder of the kit's `rppd` resistor solved to
the same tt tap delay (schematic-level resistor: the stick format has no resistor). At ss,
500 mismatch samples each: the ladder shifts less from tt (+10.6 % against +60.4 %) and
matches better (sigma/mean 0.83 % against 2.42 % a tap), but its taps 2-5 differ by 2.38x
(rl_cdl 1.001x) and its switch-gate edges take 891 ps (rl_cdl 83 ps), more than ten times
its tap delay. Even spacing and sharp gate edges are what the race needs, so the library
keeps the delay element and Lab 2's Monte Carlo measures its corner shift with the chain.

### CDL elements (issue 15, "A faster race that is still right")

The race is only as fast as its CDL, so three more elements sit beside `rl_cdl` (the tiles
still use `rl_cdlu`/`rl_cdld`): `rl_cdlsp`, a sized pair (the first inverter skewed down, three
nMOS fingers; the second skewed up, six pMOS fingers of 0.9 um into the switch gates);
`rl_cdlcs`, the same pair with its first pull-down starved by a bias VBN, so that VBN sets the
delay; and `rl_cdldr`, a dual-rail line of one inverter a tap: TOUT = !FIN, FOUT = !TIN, so
that a chain started by CLK rising on TAP0 and its complement falling on the false rail has
every true tap rise one inverter delay after the one before, alternately the true inverter's
pull-up (six pMOS fingers) and the false inverter's pull-down (three nMOS fingers of 0.6 um,
sized so that the two are even at tt and ss). Each signs off (`omsticks signoff rl_cdlsp
rl_cdlcs rl_cdldr --jobs 2`: kit DRC alone and in 1x8/8x1 arrays, LVS with both engines, bench
on the Magic extraction at tt and ss, XOR) and the slice any-neighbour array with them is clean
(`make abut KIND=slice`, 0 violations). `omsticks.race.chain.chain_lines(ex, element, taps,
t_fire)` is the one function that wires a chain of extracted elements into ngspice lines
driving TAP1..TAPn (and bounds the last tap at ss); the study and its tests use it.

Measured by `python -m omsticks.race.cdl --samples 100 --elem-samples 250 --jobs 2` (issue 15,
on 2 cores, 1591 s; the element part re-run on the final code with `--part elements
--elem-samples 250`, 1329 s, gave the same figures; build/lab2/cdl.json "elements"): six-tap chains of Magic-extracted
elements, every tap loaded by 8 extracted `rl_switch` gates (RL tied to VDD), started by an
ideal 20 ps ramp; mean tap delay over taps 1-5, max/min of the tap delays 2-5, slowest 10-90 %
rise at the gates, at nominal tt, ss, ff, sf, fs; mismatch sigma/mean of a tap's delay at ss
(250 `mos_ss_mismatch` samples each, one ngspice process and seed a sample, mean over taps 1-5,
largest tap in brackets). ngspice step 2 ps: a 0.5 ps run at tt differs by at most 0.21 ps.

| element | sites | tt: tap ps / max/min / slew ps | ss | ff | sf | fs | ss sigma/mean |
|---|---:|---|---|---|---|---|---|
| `rl_cdl` | 9 | 112.9 / 1.000 / 119 | 179.8 / 1.001 / 177 | 73.1 / 1.001 / 79 | 108.0 / 1.000 / 105 | 117.3 / 1.000 / 130 | 2.35 % (2.59 %) |
| `rl_cdlsp` | 15 | 47.0 / 1.002 / 31 | 74.1 / 1.002 / 46 | 31.4 / 1.002 / 21 | 46.9 / 1.002 / 28 | 47.3 / 1.001 / 33 | 1.42 % (1.48 %) |
| `rl_cdlcs` (VBN = VDD) | 15 | 116.1 / 1.001 / 57 | 188.5 / 1.001 / 89 | 78.2 / 1.001 / 41 | 120.2 / 1.001 / 59 | 113.2 / 1.000 / 57 | 2.61 % (2.71 %) |
| `rl_cdldr` | 15 | 22.1 / 1.091 / 32 | 34.4 / 1.062 / 48 | 14.8 / 1.067 / 22 | 21.6 / 1.220 / 30 | 22.6 / 1.305 / 34 | 3.74 % (6.27 %) |

With one gate a tap (the Lab 2 Monte Carlo's load) the mean taps are, tt / ss: `rl_cdl` 73.7 /
118.4 ps, `rl_cdlsp` 39.1 / 62.1, `rl_cdlcs` 102.9 / 168.3, `rl_cdldr` 17.7 / 27.7 ps. `rl_cdlcs`
over VBN (8 gates): 116, 136, 204, 349 ps a tap at VBN = 1, 0.85, 0.7, 0.6 VDD at tt and 189,
228, 365, 660 ps at ss; its slew grows with the delay (57 to 172 ps at tt). What this says:

- One inverter a tap (`rl_cdldr`) is the fastest, 22.1 ps at tt with 8 gates a tap (17.7 ps
  with one): not the 20 ps aim at 8 gates. Its taps alternate a pull-up and a pull-down delay,
  so they are uneven where n and p differ: max/min 1.22 at sf and 1.31 at fs (1.06-1.09 at
  tt, ss, ff). Its true and false rails are two interleaved chains that never meet again, so
  their mismatch accumulates apart: at ss a tap's sigma grows along the line, 0.24, 0.90,
  1.41, 1.92, 2.29 ps for taps 1-5 (the others' stay flat). A long dual-rail line needs the
  rails tied back together (not drawn).
- The sized pair (`rl_cdlsp`) is 2.4x faster than `rl_cdl` at this load (47.0 against 112.9
  ps at tt), with the sharpest edges and the smallest mismatch (1.42 % at ss), at 15 sites
  against 9.
- The current-starved pair is settable over 3.0x at tt (116 to 349 ps) and 3.5x at ss, but at
  full bias it is no faster than `rl_cdl` at this size, and its mismatch (2.61 %) is the
  largest of the three pairs.
- Whether the race holds at these taps (< 0.5 % failures at every corner) is the Monte Carlo's
  question (`omsticks.race.mc`, not rerun here); the chains for it come from `chain_lines`.

### The fast race in a tile (issue 15, session 7)

Session 6 reached the aim in the study deck only. This session built it: the tile layer reads
how a race is built from four header lines (`cdl dual`, `balance`, `size N ...`, `term
weak|series`, and `lane grow`; docs/tiles.md) and the cells they need exist and sign off
(`omsticks signoff`: kit DRC alone and in arrays, both LVS engines, Magic extraction and bench
at tt and ss, XOR; `make abut KIND=slice` 0 violations with all of them):

- the dual-rail CDL drawn for the tile, 14 sites each: `rl_clkdr` (CLK onto the WTAC's CLK
  line; TOUT through two inverters and FOUT through an always-on transmission gate and an
  inverter, so that the pair starts together), `rl_cdldrd`/`rl_cdldru` (true inverter three
  pMOS fingers of 1.05 um over a 0.30 um nMOS, false inverter three nMOS fingers of 0.60 um
  under a 0.30 um pMOS). `python -m omsticks.race.tilecdl` (a six-tap chain of the extracted
  cells, two `rl_inswitch` gates and a 16-site lane of line a tap, 0.5 ps step): mean tap over
  taps 2-6 22.7 / 36.0 / 15.1 / 22.7 / 22.9 ps at tt / ss / ff / sf / fs, max/min over taps
  2-5 1.10 / 1.04 / 1.37 / 1.25 / 1.06, FOUT's fall 3.8-5.2 ps before TOUT's rise, reset
  (CLK falling to the last tap low again) 1108 / 1818 ps at tt / ss. A 16-site redraw (six
  fingers a rail, commit 4417c37, merged and then taken back) measured 19.2 / 30.4 / 13.0 /
  19.3 / 19.4 ps and reset in 1174 / 1868 ps; what it did to the race is below.
- `rl_dummy`, `rl_dummy2` (balanced lines): the race-line load of an off switch drain, gates at
  VSS. Measured the same way (`bench/rl_load.py`: 1 uA from 0.95 VDD to VDD/2 on the
  released line, tt): `rl_dummy` 1.026 fF against `rl_inswitch` 0.979, `rl_inswitchn` 1.037,
  `rl_term` 0.843; `rl_dummy2` 1.484 fF against `rl_inswitch2` 1.512.
- `rl_inswitch_2`, `rl_inswitchn_2` (two stacks on one drain), `rl_switch_w`, `rl_term_s`
  (sizing by trigger position). A 10 fF line discharged to VDD/2 from the clock edge
  (`bench/discharge.py`, tt / ss): `rl_inswitch` 82.9 / 135.3 ps, `rl_inswitch_2` 49.3 /
  78.4, `rl_inswitchn_2` 53.6 / 84.8, `rl_term` 44.5 / 71.3, `rl_term_w` 61.1 / 102.0 ps; and
  on its own bench `rl_term_s` 139.6 / 249.8 ps. In a tile the input switch is two nMOS in
  series, so the study's weak termination (`rl_term_w`, one nMOS) is still 1.3x faster than a
  unit input switch; `term series` is the one that is weaker.

`tiles/rl_race5` (A·B·(C + D + E), one input a tap: !A, !B on the false line at taps 1-2,
C, D, E on the true line at 3-5, the termination at 6) holds the races the pattern search
found worst for unit switches on balanced lines (one false switch against three true ones a
tap later: A = 1, B = 0, C = D = E = 1). `tiles/rl_race5f` is the same function built fast.
Nominal, on their Magic extractions (`omsticks tile mc NAME`, 10 ps largest step), the mean
tap over TAP1-TAP6 in the tile and the closest race's lead (the right line's lead at 0.8 and
0.5 VDD), in ps:

| tile | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `rl_race5` (two inverters a tap, unit switches, lines unbalanced) | 94.3, lead 47.0 | 152.0, 75.0 | | | |
| `rl_race5f` | 23.3, lead 30.3 | 36.8, 51.2 | 15.7, 18.7 | 23.3, 28.4 | 23.5, 31.6 |
| `rl_race5f` with the 16-site redraw | 19.7, lead 25.7 | 30.9, 43.5 | 13.6, 15.8 | 19.8, 24.1 | 19.9, 26.3 |

(`rl_race5` at tt and ss only.) In `rl_race5f` the closest race is the one the search
predicted, A = 1, B = 0, C = D = E = 1, at every corner. The same tile with the dual-rail CDL
and balanced lines but unit switches and `rl_term` (no `size`, `term` or `lane` line;
`omsticks tile signoff`) gives 6 of 64 outputs wrong at tt and 8 at ss with the 14-site line
(8 and 8 with the 16-site one), nominal, first that race (three later true switches beat the
false one): at these taps the sizing is what holds it.

Mismatch Monte Carlo of `rl_race5f`'s three closest races (`omsticks tile mc rl_race5f
--samples 500|800 --jobs 3|6 --decided-after 100`, cores 2-7, session 7; one ngspice process a
sample and corner with `mos_<corner>_mismatch` and its own seed, the three vectors in one
transient at a 10 ps largest step; failures / samples, 95 % Wilson interval):

| CDL in the tile | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 14-site line (the library's), tap 23.3 / 36.8 / 15.7 / 23.3 / 23.5 ps | 0/500 (0-0.76 %) | 0/500 | 0/500 | 0/500 | 0/500 |
| 16-site redraw, tap 19.7 / 30.9 / 13.6 / 19.8 / 19.9 ps | 2/800 (0.07-0.91 %) | 6/471 (0.59-2.75 %) | 6/549 (0.50-2.36 %) | 2/110 (0.50-6.39 %) | 0/800 (0-0.48 %) |

Every failure is the closest race, A = 1, B = 0, C = D = E = 1, decided for the true line
although the false line's lead at 0.8 and 0.5 VDD stayed positive (the three true switches
pull their line down faster once they fire; failing seeds recur across corners, so the
WTAC's own mismatch takes part). The first 20 seeds of each corner re-run at a 2 ps step
decided 100 of 100 the same in the 14-site run (leads within 0.6 ps) and 99 of 100 in the
16-site run (one sf sample on the edge went the other way). So at a 19.7 ps tile tap the
fast build fails about 1 % of its closest races; at 23.3 ps none of 2,500 failed. The library
kept the 14-site line for `cdl dual` (narrower, resets faster, holds its races); session 8
added the 16-site drawing as `cdl dual16` with switches sized to hold its races (below); the
aim (20 ps with < 0.5 % at every corner) stays on docs/unmet.md. The 14-site sweep took 3,586 s for 2,500 samples on 3
jobs (0.7 samples a second, the machine shared with helpers; about 4.7 s a sample of three
vectors); the 16-site one 2,730 samples, resumed once from its kept samples. Benchmark
(`bench/bench_tilemc.py --cpus 2 --cores 2,3` and `--cpus 6 --cores 2,3,4,5,6,7`, 16 fresh
samples of `rl_race5f`'s three closest vectors at tt and ss, the CI gate running on cores 0
and 1): 0.52 samples a second on 2 cores, 1.50 on 6, a sample 3.5-3.7 s; extraction 18-30 s
and the nominal runs at tt and ss 55 s come first.

The study's worst race for sized switches, `f1 f2 F3 T4 T5 +T6`, built the same way
(`tests/cases/race/f3_t45.tile`: !A, !B, !C on the false line, D, E and the termination on
the true line) is decided wrong even without mismatch at every corner, with the 14-site line
(closest lead +1.0 ps at tt, -4.0 ps at ss, the output wrong) and with the 16-site one: a tile
switch is one or two stacks, so taps 3 to 5 are equal in size where the study's series was
4:4:2:2:1 with a termination of 0.3. With `size 2 2 2 1` (measured with the 16-site line) that
race holds nominally (lead 27.0 ps at tt, 39.0 at ss) but `f1 f2 f3 F4 T5 +T6` then fails at tt
and ss (one tap later, equal sizes again).
Session 8 drew the missing sizes (below); `tests/test_tilemc.py` keeps the failing race as the
negative control of the one that holds it.

### Every drive and a 20 ps line in a tile (issue 15, session 8)

New slice cells, each signed off alone (`omsticks signoff NAME --jobs 2`: kit DRC alone and in
1x8/8x1 arrays, the slice any-neighbour array, both LVS engines, bench on the Magic extraction
at tt and ss, XOR), a 10 fF line discharged from the clock edge on the cell's own bench, tt /
ss, and the race-line load of the off cell (`bench/rl_load.py`, tt):

| cell | drive | tfall tt / ss | against | RL load |
|---|---|---|---|---|
| `rl_inswitch_h`, `rl_inswitchn_h` | `size 0.5`: one stack of L 0.45 nMOS | 129.5 / 228.4, 135.4 / 237.3 ps | 1.60x / 1.74x, 1.63x / 1.77x slower than the unit cells (80.9 / 131.3, 82.9 / 134.2 ps) | 0.971, 0.980 fF (`rl_dummy` 1.026) |
| `rl_inswitch_4`, `rl_inswitchn_4` | `size 4`: four stacks, two a drain | 30.9 / 47.1, 34.3 / 51.6 ps | 2.61x / 2.79x, 2.42x / 2.60x faster | 2.329, 2.370 fF |
| `rl_dummy4` | the load of an off four-stack switch | | | 2.315 fF (2.352 at ss; `rl_inswitch_4` 2.329 / 2.328) |

`rl_inswitchn_4`'s own inverter holds INB, which droops to 1.07 V at tt under the four MI
gates' Miller pull while RL falls (a second inverter pMOS gained 0.6 ps and was not kept), so
its bench asks 2.25x where `rl_inswitch_4`'s asks 2.5x; the bound was set after the first
draft measured 2.42x. The 16-site dual-rail line of session 7 is back as cells of its own
beside the 14-site ones, `rl_clkdf`, `rl_cdldfd`, `rl_cdldfu` (`cdl dual16`; `omsticks
signoff rl_clkdf rl_cdldfd rl_cdldfu --jobs 3`: 35 steps pass). An eight-stack switch
(`rl_inswitch_8` 30.7 / 46.6 ps on a 20 fF line, 4.66x / 5.06x `rl_inswitch`'s 143.1 / 235.9
ps there; `rl_inswitchn_8`; `rl_dummy8`) was drawn and signed off, then dropped: a true-line
cell's body must end before the false line's track (5.28 um right of the true one) and the
layout refuses both (`rl_dummy8` beside `rl_inswitchn_8` by 0.96 um, `rl_inswitch_8` beside
`rl_dummy8` by 3.84 um, "even turned right of its track (lane grow)").

How the tile sizes hold the races (dual-rail 14-site line, balanced lines, `term series`,
`lane grow`; nominal, `omsticks tile mc FILE --samples 0`, closest lead in ps or the wrong
vector; "F3 vs T4 T5 +T6" is the study's worst sized race `tests/cases/race/f3_t45*.tile`):

| `size` | race | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| `2 2 1` | F3 vs T4 T5 +T6 | wrong | wrong | wrong | wrong | wrong |
| `2 2 1 1 0.5` (the study's 4:4:2:2:1) | F3 vs T4 T5 +T6 | wrong | wrong (two vectors) | wrong | wrong (two) | wrong |
| `2 2 2 1 0.5` | F3 vs T4 T5 +T6 | 41.0 | 61.0 | | | |
| `2 2 2 1 0.5` | F1 vs T2 T3 T4 T5 +T6 | wrong (two) | wrong (four) | | | |
| `4 2 1 0.5` | F3 vs T4 T5 +T6 | 22.0 | 31.0 | 14.0 | 19.0 | 26.0 |

Equal sizes on neighbouring taps lose: two later switches of the same drive beat one a tap
earlier at 23 ps taps. In the `size 2 2 1 1 0.5` case the false line led by 25 ps at 1.1 V and by
10 ps at 0.6 V, yet `rl_wtac` chose the true line: its two switches and the termination pull
it down faster, and the latch, whose nMOS sources are the lines, follows the steeper line (OUT
tracks FL down through NF while NT's gate is still high). Halving the drive from tap to tap
(`size 4 2 1 0.5`, the last size holding on) then holds every race of one early switch
against all the later switches of the other line and the termination
(`tests/cases/race/ladder/`, 10 tiles, 5 corners each) but the one at tap 4, where taps 4 and 5
share the half size:

| early switch | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| F1 vs T2-T5 +T6 | 27.0 | 33.3 | 19.7 | 28.5 | 26.6 |
| F2 vs T3-T5 +T6 | 41.6 | 54.4 | 26.3 | 41.5 | 41.4 |
| F3 vs T4 T5 +T6 | 22.0 | 31.0 | 14.0 | 19.0 | 26.0 |
| F4 vs T5 +T6 | wrong (-25.0) | wrong (-62.0) | wrong (-15.0) | wrong (-30.0) | wrong (-20.0) |
| F5 vs +T6 | 15.0 | 15.0 | 11.0 | 16.0 | 13.0 |
| T1 vs F2-F5 +F6 | 29.9 | 38.8 | 21.3 | 31.4 | 29.3 |
| T2 vs F3-F5 +F6 | 42.4 | 59.2 | 26.8 | 42.5 | 41.9 |
| T3 vs F4 F5 +F6 | 25.4 | 37.8 | 16.7 | 21.8 | 29.1 |
| T4 vs F5 +F6 | wrong (-20.2) | wrong (-53.7) | wrong (-12.0) | wrong (-26.1) | wrong (-15.9) |
| T5 vs +F6 | 18.3 | 23.7 | 12.9 | 19.8 | 17.7 |

A fifth size between the half and the termination (or an eight-stack first tap, which does not
fit the lane) would be needed for a tile whose five taps alternate lines; a tile's sizing only
has to fall where its lines change, so `rl_race5g` sizes by its own races instead.

`tiles/rl_race5g` is `rl_race5` on the 16-site line, balanced, with the false line's two
switches (taps 1-2) of four stacks and the true line's (taps 3-5) of one, `term series`:
the false switch that fires first now faces three true switches of a quarter of its drive. It
signs off (`omsticks tile signoff rl_race5g --jobs 1`: 23.04 x 26.46 um, 143 devices,
worst CLK->OUT 550.5 / 933.8 ps, 831 fJ at tt; every vector at tt and ss equal to the model).
Nominal, mean tile tap and closest lead (`omsticks tile mc rl_race5g`): tt 20.1 ps, lead 39.2;
ss 31.5, 66.1; ff 13.8, 24.6; sf 20.1, 39.4; fs 20.3, 38.7 (the same closest race as before, A =
1, B = 0, C = D = E = 1; `rl_race5f` 30.3 ps at tt on a 23.3 ps tap). Mismatch Monte Carlo of
its three closest races (`omsticks tile mc rl_race5g --samples 500 --jobs 3|7
--decided-after 100`, resumed once from its kept samples, 0 ngspice errors): 0/500 at tt, ss,
ff, sf and fs (95 % Wilson 0-0.76 % each); the first 20 seeds of each corner again at 2 ps
decided the same, leads within 1.0 ps. 300 more seeds a corner (`omsticks tile mc rl_race5g
--samples 300 --seed 501 --jobs 6 --check 0 --out build/tiles/mc2`, cores 2-7 beside the CI
gate): 0/300 again, so seeds 1-800 give 0/800 at every corner, a 95 % Wilson interval of
0-0.48 %, below 0.5 %. The tap over taps 2-6 is 21.6, 22.7, 19.2, 20.1 and
16.9 ps at tt (the line alternates its true pull-up and false pull-down, and tap 1's four
gates slow the third tap): 20.1 ps, 0.1 ps over the aim, where `rl_race5f`'s sizing on the same
line was 19.7 ps and failed 2/800 at tt; `size 2 4 1` (two stacks at tap 1) measured 20.3 ps.

## Kit and tool behaviours found here

- KLayout 0.30.8 sometimes dies of signal 11 on its way out of the kit's maximal DRC deck in
  its default deep mode (in the deep shape store's destructor, after the deck has counted its
  errors); `run_drc.py` then exits 1 with an empty report. Session 5 saw it three times in
  about a dozen batch DRC runs of the whole library, and a CI run saw it twice in a row on one
  input (the rerun crashed too: no verdict, CI failed). Since session 6 the deck runs with
  `--run_mode=flat` (a mode `run_drc.py` offers; every rule still runs): no deep shape store,
  and the sign-off batch of every cell takes 72 s instead of 134 s on an idle 8-core machine
  (the maximal deck 49 s instead of 110 s), 0 violations both ways; 12 flat runs of that
  batch, 4 at a time, all ended normally. A signal 11 still reruns the deck once and says so
  (`tests/test_drc_crash.py`); a second one fails.
- ngspice allows only a few `par()` expressions in `.meas` (more than 99 calls is fatal): the
  race bench measures charges (`INTEG i(...)`) and multiplies by VDD itself. A 2 ps maximum step
  over microseconds is slow; with 20 ps the capstone's delays stay within 0.5 % of a 2 ps run,
  with 100 ps they are 12 % off (the edges of a long inverter chain are not resolved by the
  step control alone).

- ngspice runs two OpenMP threads whatever `OMP_NUM_THREADS` says; under load their
  spin-waits made a 0.35 s run take 44 s. Every deck's `.spiceinit` adds `set num_threads=1`
  (`omsticks.signoff.spice.write_spiceinit`, used by every ngspice caller; `omsticks.race` had
  missed it, and its Monte Carlo samples took 5-18 s each instead of 0.4-1.3 s).
- Magic makes a port of a label only if the pin shape under it is a plain rectangle; our GDS
  pin is the labelled stick's rectangle, and the LEF pin is all the metal joined to it.
- Magic writes parasitic caps in a different order from run to run; the Liberty flow sorts
  the netlist first so that regenerated files are byte-identical.
- KLayout's LVS extracts no circuit from a cell without devices, and netgen refuses an empty
  cell: tap and fill cells are checked as described above.
- `lctime` is not served by the package index here; `omsticks/views/liberty.py` drives ngspice
  itself. `liberty-parser` reads Liberty for `docs/compare.md`. matplotlib (Agg) draws the
  Lab 2 Monte Carlo plot (`build/lab2/mc.png`).
