# Stick files (`.stk`)

A stick file describes one cell as a stick diagram on a grid of points. `omsticks compact
FILE.stk -o OUT.gds` turns it into DRC-clean polygons: it finds the smallest x for every
column and y for every row such that every rule of the kit holds (the rule values are read
from the kit's DRC deck at run time). You choose topology; the compactor chooses distances.

A file lives in `cells/<name>/<name>.stk`, beside the schematic `<name>_sch.py`.

## Layout of a file

```
# comment (anything after '#')
cell NAME                      # required; equals the folder name
template slice                 # slice | row | none (docs/template.md)
default nmos W=0.50 L=0.13     # sizes in um for gates not listed under [devices]
default pmos W=0.74 L=0.13
pins A B VDD VSS               # the nets that are pins (each must appear in the grid)
sites 2                        # optional: the cell is at least 2 sites wide
line CLK = rl_switch.CLK       # optional: the Metal1 line CLK at the y of rl_switch's CLK
track CIN = rl_cdld.COUT       # optional: the Metal2 column CIN at the x of rl_cdld's COUT
mirror                         # optional: columns placed mirror-symmetric about the cell's centre

[front]       diffusion, GatPoly and contacts
[metal1]      Metal1
[metal2]      Metal2 and Via1
[nets]        net letters
[devices]     sizes of named gates (optional)
```

The three planes are grids of the same size, one character per grid point, no spaces.
Row 1 is the top row, column 1 the left column. Points on top of each other in the three
planes are the same place in the cell.

| plane | char | meaning |
|---|---|---|
| front | `.` | nothing |
| front | `n` `p` | n-type / p-type diffusion (Activ; pSD and NWell are drawn for `p`) |
| front | `g` | GatPoly |
| front | `N` `P` | a gate: GatPoly crossing n / p diffusion (an `sg13_lv_nmos` / `sg13_lv_pmos`) |
| front | `x` | Cont from diffusion to Metal1 |
| front | `k` | Cont from GatPoly to Metal1 (a poly pad) |
| front | `t` | substrate tap (p+ Activ, pSD, Cont) |
| front | `w` | NWell tap (n+ Activ in NWell, Cont) |
| metal1 | `1` | Metal1 |
| metal2 | `2` | Metal2 |
| metal2 | `v` | Via1 from Metal1 to Metal2 (Metal2 pad) |
| metal1, metal2 | `A`..`Z` | metal carrying the net named for that letter in `[nets]` (not `N`, `P`) |

Rules of the grid:
- Neighbouring points (left-right, up-down) on the same layer are joined by a stick.
  Diagonal points are not joined.
- A gate has diffusion left and right of it (source and drain) and no diffusion above or
  below: diffusion runs left-right, GatPoly up-down.
- `x`, `k`, `t`, `w` need Metal1 at the same point; `v` needs Metal1 at the same point.
- Taps do not touch transistor diffusion; n and p diffusion do not touch.
- In a `template row` cell a tap sits on a rail row only: `t` in the bottom (VSS) row, `w` in
  the top (VDD) row, centred on the rail (as in `cells/om_tap/om_tap.stk`); logic row cells
  have none (the row's `om_tap` cells tie the substrate and NWell; docs/template.md). A tap
  elsewhere in a row cell is an error naming its row and column.
- One net letter per net: two letters with different names joined by sticks is a *net
  name clash*.
- Every stick connects to something: a contact, a via, a gate or a net letter.

`[nets]` lines are `X = NAME`. `[devices]` lines are `NAME row,col [row,col ...] W=.. L=..`:
the gate points of one device (several points are fingers; W is the total). Gates not
named get the default size and the names `M1`, `M2`...

A device's W is the height of its diffusion at the gate; its L the width of the GatPoly.

## Templates

With `template slice` or `template row`, the top row and the bottom row of `[metal1]`, if
they are full rows, are the VDD and VSS rails (centred on the cell's top and bottom edges);
a full row of Metal1 (every column) runs from the left to the right cell edge (clock and
precharge lines); a Metal2 stick that reaches the top or bottom row runs to the cell edge
(race lines) and its column is put on a Metal2 track. The cell width is a multiple of the
site width. See `docs/template.md`.

## Lines and tracks shared with another cell (`line`, `track`)

Two cells compacted one by one each choose their own rows and columns, so a clock line or
a race line that must continue from one into the other would not meet. Two header lines
(before the first `[section]`; as many as needed; template cells only) pin a line where
another cell has it:

```
line NET = CELL.NET2     # the Metal1 line of NET lies at the y of CELL's Metal1 line of NET2
track NET = CELL.NET2    # the Metal2 column of NET lies at the x of CELL's Metal2 column of NET2
```

- **`line`** names a Metal1 row of this cell that holds only NET: a full row (every column),
  or a run from the left or the right edge column (at least two points). That row's y is
  fixed to the y of CELL's Metal1 row of NET2 (found by the same rule), and the line runs to
  the cell edge(s) it reaches, drawn at the line's width: cells placed side by side join on
  it. In a one-column cell the row a `line` names (and only that row, not a stub of the same
  net below it) runs from edge to edge. Keep contacts and Via1 pads off the row's edge
  columns: a pad there would be drawn out to the edge, wider than the neighbour's line.
- **`track`** names the first Metal2 column (two points or more) of this cell that carries
  NET; its x is fixed to the x of CELL's Metal2 column of NET2. Tracks are on the Metal2 track
  grid in both cells, so a track that leaves one cell's bottom edge meets one that leaves
  the other's top edge (or, in a row flipped about x, the same edge).
- CELL is compacted from `../CELL/CELL.stk` beside this file if there is one (a submission
  folder), else from the library's `cells/CELL/CELL.stk`. CELL's own directives are applied
  first; CELL must not be this cell.

`cells/rl_cdlu/rl_cdlu.stk`, one tap of a race tile's clock distribution line, starts:

```
cell rl_cdlu
template slice
default nmos W=0.50 L=0.13
default pmos W=0.80 L=0.13
pins CIN COUT VDD VSS
line COUT = rl_switch.CLK
track CIN = rl_cdld.COUT
track COUT = rl_cdld.CIN
```

Its output COUT drives the row's clock line at the height of `rl_switch`'s CLK, so every
switch slice of the row is on it; its input track CIN is where `rl_cdld` (the same element
drawn for the flipped rows) has its output, and its output track where `rl_cdld` has its
input, so the chain of a tile climbs from row to row on Metal2. Example 3 below is a whole
file with a `line`. `tests/test_compact.py` measures every directive of the library in the
compacted layouts: the line (track) crosses the cell edges where the named cell's does, at
the same width.

Errors, each at the directive's line and column:

| error | cause |
|---|---|
| `expected 'line NET = CELL.NET', got '...'` | the directive is malformed |
| `'line' needs a template (slice or row)` | `template none` |
| `no full Metal1 row of this cell carries 'NET'` (`no Metal2 column ...` for `track`) | this cell has no such line (track) |
| `'line' names the cell itself` | CELL is this cell |
| `no cell 'CELL' to align with (cells/CELL/CELL.stk)` | neither `../CELL/CELL.stk` nor the library's file exists |
| `no full Metal1 row of CELL carries 'NET2'` (`no Metal2 column ...`) | CELL has no such line (track) |
| `'line'/'track' directives form a cycle: a -> b -> a` | CELL's directives lead back to this cell (reported at the directive that closes the cycle) |

An error in CELL's own file is reported at its own file, line and column. A pinned y (or x)
that the kit's rules cannot meet in this cell ends compaction with the conflicting chain of
rules, in which the pinned line appears as `(template line)`.

## Mirror-symmetric cells (`mirror`)

The compactor gives every column the smallest x the rules allow, so a stick drawn
mirror-symmetric does not come out so: the columns of the right half sit as far left as
they can and the slack (a Metal2 track rounded up, the width rounded to whole sites) ends
up on the right. A differential cell (`rl_wtac`, whose two halves race each other) needs the
two halves to have the same parasitics. The header line `mirror` (no arguments) places
column c and column C+1-c (C columns) mirror-symmetric about the cell's vertical centre:

- every constraint on columns (a rule between two shapes, a template edge, a Metal2 track,
  a `track` directive) is applied to the mirrored columns too, so the constraints are
  symmetric whatever the rows hold;
- the leftmost solution and its mirror image then both keep every constraint, and so does
  the placement midway between the two, which is symmetric: each column goes there (an odd
  sum in grid units rounds towards the nearer edge);
- a Metal2 column whose midway x is off its track is fixed on the track nearest that x
  among those between its two places (the mirrored constraint fixes its partner on the
  mirrored track); when there is none, it moves to the next track to the right as usual.

Rows are not mirrored: the two halves may differ in what they hold (`rl_wtac` has the
crossover of OUT above its CLK line and that of OUTB below it, in mirrored columns). Column
positions are symmetric; shapes are symmetric where the stick is. `tests/test_compact.py`
checks `rl_wtac`'s columns and diffusion. A `track` directive of a `mirror` cell fixes the
mirrored column at the mirrored x too: `rl_wtac` puts TL at rl_switch's RL (1.20 um from the
left edge), and so FL lies 1.20 um from the right edge.

## Errors

Every error names file, line and column, e.g.

```
cells/rl_switch/rl_switch.stk:20:1: net name clash: 'CLK' here is joined to 'VDD' (row 1, column 1 of [metal1])
```

## Example 1: an inverter (row template, tapless)

`cells/om_inv_1/om_inv_1.stk`, as the library builds it (the examples are library cells, not
lab answers; `tests/test_sticks.py` checks that each example here equals its file and compacts):

```
# om_inv_1 — periphery inverter, drive 1 (row template, tapless: om_tap supplies the taps)
cell om_inv_1
template row
pins A Y VDD VSS

[front]
...
...
xPx
.g.
kg.
.g.
xNx
...
...

[metal1]
DDD
1..
1.1
..1
A.Y
..1
1.1
1..
SSS

[metal2]
...
...
...
...
...
...
...
...
...

[nets]
D = VDD
S = VSS
A = A
Y = Y

[devices]
MP 3,2 W=1.10 L=0.13
MN 7,2 W=0.80 L=0.13
```

The gate is one GatPoly column (rows 3 to 7, column 2) crossing the p diffusion (`P`,
row 3) and the n diffusion (`N`, row 7); the poly pad `k` (row 5, column 1) carries the
input `A` on Metal1. Both drains (column 3) join on the Metal1 column that carries `Y`;
the sources (column 1) go up and down on Metal1 to the rails. The empty rows 2 and 8 keep
the drain's Metal1 off the rails (neighbouring points on a layer are joined). There is no
tap: the row's `om_tap` cells tie the substrate and the NWell (`docs/template.md`).

## Example 2: the tap cell (taps on the rails)

`cells/om_tap/om_tap.stk`:

```
# om_tap — substrate and NWell tap cell (row template): a substrate tap on the VSS rail and an
# NWell tap on the VDD rail; VDD, VSS only, no devices.  Placed by the tap rule (om_tap's
# cell.toml) between tapless cells.
cell om_tap
template row
pins VDD VSS

[front]
w
.
t

[metal1]
D
.
S

[metal2]
.
.
.

[nets]
D = VDD
S = VSS
```

In a row cell a tap sits on a rail row: `w` on the top (VDD) row, `t` on the bottom (VSS)
row; the compactor centres each on its rail and puts its contact on a site edge.

## Example 3: an input switch (slice template, a `line`)

`cells/rl_inswitch/rl_inswitch.stk`:

```
# rl_inswitch: an input switch of a race tile (slice template, carries its own substrate tap).
# Two nMOS in series from the race line RL to VSS: MI (gate IN, the input variable) and MC
# (gate CLK, the row's CDL tap).  When the tap rises and IN is 1, the switch discharges the
# precharged race line (Fig. 1(c) of "Race Logic Architecture (RALA)").  IN is a Metal2 pin
# inside the cell (a router lands on it from above); RL runs on a Metal2 track from the bottom
# edge to the top edge; CLK is the row's Metal1 line at the height of rl_switch's.
cell rl_inswitch
template slice
default nmos W=0.50 L=0.13
pins RL IN CLK VDD VSS
line CLK = rl_switch.CLK

[front]
......
......
....k.
....g.
..k.g.
..g.g.
.xNnNx
......
.t....
......

[metal1]
DDDDDD
......
11111.
......
CCCCCC
......
.1...1
.1....
.1....
SSSSSS

[metal2]
.....2
2....2
v....R
I....2
2....2
2....2
.....v
.....2
.....2
.....2

[nets]
D = VDD
C = CLK
R = RL
I = IN
S = VSS

[devices]
MC 7,3 W=0.50 L=0.13
MI 7,5 W=0.50 L=0.13
```

The two nMOS in series (row 7: contact, MC, diffusion, MI, contact) go from VSS (column 2,
down to the rail over the substrate tap `t` of row 9) to the race line RL (the Via1 of
row 7, column 6 on the Metal2 track that runs from the bottom edge to the top edge). The
gate of MC reaches the row's clock line CLK through the poly pad `k` of row 5; the gate of
MI reaches the input IN, a Metal2 pin inside the cell (column 1), through the pad of row 3,
its Metal1 run and the Via1 at row 3, column 1. `line CLK = rl_switch.CLK` puts the CLK
row at the y of `rl_switch`'s, so that the switches, passes and fills of a tile's row share
one clock line.
