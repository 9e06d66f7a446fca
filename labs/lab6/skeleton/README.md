# Lab 6: the capstone, OUT = A·(B + C + D·E) + F·G(H + I)

Equation (5) of "Race Logic Architecture (RALA): A Novel Logic Concept Using the Race Scheme
of Input Variables", as one race tile. A race logic is a clock distribution line (CDL) that
fires its taps one after another when CLK rises, two precharged race lines (T and F) and a
winner-take-all circuit (WTAC): the first switch to fire decides (T: OUT = 1, F: OUT = 0), and
the termination switch in the last tap gives the default. Inside one race logic an operator
may join any number of inputs but only one compound term, which must come last (M-AND1/2,
M-OR1/2: the associative operations). Where the expression needs more, close the race logic
with its termination and WTAC and cascade it into a second one (M-AND3, M-OR3): the second
CDL starts from the first race logic's result, and the two results are combined.

Your task: `rl_capstone.tile`, the race tables. Keep the header (`tile rl_capstone`, `inputs
A B C D E F G H I`).

## The format

    tile NAME
    inputs X Y ...

    [race R1]
    # tap   T      F
      1     ...    ...

    [race R2 after R1 and]      # or: after R1 or
    # tap   T      F
      1     ...    ...

One row a tap, numbered 1, 2, ... in firing order; in the T and F columns an input (`X`: the
switch fires when X = 1), an inverted input (`!X`: when X = 0), `.` or `term`. One switch a
row, `term` alone in the last row of each race logic. `after R1 and`: R2's CDL starts when R1
gives 1, and the tile's OUT is R1 AND R2; `after R1 or`: it starts when R1 gives 0, and OUT is
R1 OR R2. The layout gives each input one switch.

## Hand in

The folder with `rl_capstone.tile` (and stick files of cells you drew yourself, each
replacing the library's cell of that name; the list is in `SPEC.md`).

## How it is graded

`RUBRIC.md` gives the points: the description parses and the tile builds; the kit's DRC on
the whole tile; LVS with both engines against the schematic written from your description;
all 512 input vectors on the Magic-extracted tile at tt and at ss against the lab's model of
the function, run by iverilog; pin access on the tile's LEF and layout. The file handed in
unchanged earns nothing. Try it yourself:

    omsticks tile signoff rl_capstone.tile --out /tmp/try --search .
    omsticks grade --lab 6 .
