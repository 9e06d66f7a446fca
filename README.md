# omsticks

A race-logic cell library and a suite of graded layout labs on the IHP SG13G2 open kit
(`$PDK_ROOT/ihp-sg13g2`). Students draw stick diagrams as text grids; omsticks compacts
them into DRC-clean polygons against the kit's own rule values, and checks every cell with
the kit's DRC and LVS decks, Magic extraction and ngspice.

## Set-up on a fresh machine

```
make          # installs the venvs, rebuilds every cell from source, runs the full sign-off
make test     # installs the venvs, runs the test suite (what .ci/run calls)
```

Both need the machine's tools (`klayout`, `magic`, `netgen`, `ngspice`, `$PYTHON_EXE` for the
kit's `run_drc.py`/`run_lvs.py`) and `PDK_ROOT` (default `/opt/pdk`). The Makefile creates
three virtual environments: `.venv` (Python 3.11: omsticks, `klayout`, pytest),
`.venv-hdl` (hdl21 + ihp-hdl21, a venv of their own) and `.venv-kpex` (klayout-pex, which
needs Python 3.12). Nothing built is committed: GDS, extraction and simulation output go
to `build/`.

Other targets: `make drc`, `make lvs`, `make pex`, `make sim` (one sign-off step for every
cell), `make bench`, `make grade LAB=N SUBMISSION=DIR`, `make clean`.

## Commands

```
omsticks compact cells/rl_switch/rl_switch.stk -o build/rl_switch.gds
omsticks signoff [CELL ...] --jobs N [--only drc|lvs|pex|xor] [--report reports/signoff.md]
omsticks drc GDS --top T          # the kit's full DRC deck, --no_density, no rule dropped
omsticks lvs GDS --top T --netlist F [--engine klayout|netgen]
omsticks pex GDS --top T [--engine magic|kpex]
omsticks xor GDS                  # no cell equals or contains a kit standard cell
```

Every step prints one line: cell, step, PASS/FAIL, seconds, and the reason (for DRC, the
first violations with rule name and coordinates; for LVS, what differs). Bad input (a
missing tool, `$PDK_ROOT`, GDS or netlist; a malformed stick file) gives one line naming
it (file:line:column for stick files) and exit code 2.

## Where things are

| path | what |
|---|---|
| `omsticks/kit.py` | the kit's layer table (`sg13g2.lyp`) and rule table (the DRC deck's JSON and `sg13g2_maximal.drc`), read at run time |
| `omsticks/sticks.py` | the stick-file parser and its checks ([docs/sticks.md](docs/sticks.md)) |
| `omsticks/compact.py` | the compactor: virtual grid, constraint graph, longest path |
| `omsticks/template.py` | the slice and row templates ([docs/template.md](docs/template.md)) |
| `omsticks/netlists.py` | schematics: hdl21 files to SPICE (X lines) and CDL (M lines) |
| `omsticks/drc.py`, `lvs.py`, `pex.py`, `spice.py` | sign-off wrappers, one `Result` type (`result.py`) |
| `omsticks/flow.py` | build and sign-off of every cell, in parallel, with a summary table |
| `omsticks/abut.py` | abutment arrays for DRC |
| `omsticks/xorcheck.py` | the originality check against `sg13g2_stdcell` |
| `cells/<name>/` | one cell: `<name>.stk`, `<name>_sch.py` (hdl21), `<name>_tb.sp`, `cell.toml` |
| `labs/labN/` | lab packages (skeleton, reference, rubric, datasheet) |
| `tests/` | pytest; inputs the project writes in `tests/cases/`, files from elsewhere in `tests/fixtures/` |
| `bench/` | benchmarks (not timed tests) |

## Choices of libraries and tools

- **klayout.db** for all geometry (compaction output, arrays, XOR, pin shapes) and for the
  netlist fallback: it is the kit's own DRC/LVS engine, so what we draw is read the same way.
- **hdl21 + ihp-hdl21** (7.0.0, installed from PyPI into `.venv-hdl`) write the schematic
  netlists. Schematic netlists are written by hand in hdl21 (`cells/<name>/<name>_sch.py`,
  defining `CELL` and `PORTS`), never derived from layout. `omsticks.netlists.schematic()`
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

## The compactor in one paragraph

Each grid column gets an x and each row a y. Every point and every stick segment becomes a
rectangle whose edges are a grid line plus an offset (half a wire width, a contact pad, a gate
length), all from the kit's rule table. A spacing rule between two rectangles is then a
difference constraint between two grid lines; the smallest coordinates come from a longest
path over the constraint graph; every pair of rectangles is checked against the rule table
and a constraint is added for each pair that is too close, until none is. Minimum areas grow
pads; templates fix rails, tracks, the NWell edge and the tap band. When constraints
contradict, the error names the chain of rules that conflict.

## Measured

Sign-off of the clean control device (`bench/bench_signoff.py`, median of 3,
this 8-core machine):

| step | seconds |
|---|---:|
| DRC (kit deck, full, no density) | 8.25 |
| LVS KLayout (deep) | 2.52 |
| LVS Magic + netgen | 0.23 |
| Extraction Magic (cthresh 0) | 0.26 |
| Extraction klayout-pex 2.5D | 3.17 |
| ngspice transient (tt, 3 ns) | 0.16 |

Compaction (`bench/bench_compact.py`): 7-8 ms per cell for `rl_switch` and `om_inv_1`. One
nMOS (W = 0.3 um, L = 0.13 um) with two contacts: bounding box of Activ, GatPoly and Cont
1.086 um2 compacted against 1.352 um2 for the device drawn by hand in
`tests/cases/controls.py` (ratio 0.80; the hand-drawn device has a larger gate pad).

Cells (template cells are 3.78 um high): `rl_switch` 2.40 um wide (5 sites), `om_inv_1`
2.40 um (5 sites; the kit's `sg13g2_inv_1` is 2 sites: our compactor keeps half-spacing
margins at every cell edge and does not yet share diffusion with the neighbour).
