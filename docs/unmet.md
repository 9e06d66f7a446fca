# Unmet figures

Every figure the project aims for and does not yet reach, one row each: what, the aim, what was
measured, and the command that measures it.  CI prints this list at the end of every run
(`make test`); `tests/test_unmet.py` checks it against the committed views, so a row-cell
figure above the kit's cannot be missing from it and a met aim cannot stay on it.  No release
(git tag) is cut while the list holds a row: `make release TAG=vX.Y.Z` refuses.

Row-cell aims (issue "Row cells that abut with any neighbour"): width in sites no larger than the
kit's cell of the same function (tt rows), delay at the kit's table point (index 3,3) no more than
the kit's, at tt and ss (the slower input of a two-input cell).  The buffers' extra site: their
inner node Z cannot share a source column with the output stage, since in the stick grid the
Z pad and the output Y would be neighbouring Metal1 points (joined); Z gets its own diffusion
break and pad column.  Race aim (issue "A faster race that is still right"): the CDL tap
delay at which every corner keeps mismatch failures below 0.5 %, in tiles that can be built
(`omsticks tile mc`: the tile's closest races on its extraction).  The issue's other race aim,
the WTAC's smallest resolved skew at ss of 3 ps or less, is met and off the list: 2.25 ps with
the mirror-symmetric `rl_wtac` (`make skew`, measured on the wtac branch; 7.81 ps for the
earlier layout in the same run set-up, labs/lab2/baseline_skew.json).  Lab 6 aim (issue "Lab 6 capstone"): the capstone race tile no slower than the same
function on the kit's standard cells at the slow corner; its delay is seven CDL taps of two
inverters each in turn (two race logics cascaded, two inputs a tap where they share a
polarity) against three gates.  The CDL elements' tap delays were measured for issue 15
(`python -m omsticks.race.cdl`); the study deck's Monte Carlo counts are session 8's, on the
mirror-symmetric WTAC (`make mc` re-measures them); the tile figures are session 8's (README,
Measured, "Every drive and a 20 ps line in a tile").

| figure | aim | measured | command |
|---|---|---|---|
| om_and2_1 width | <= 5 sites (sg13g2_and2_1) | 6 sites | `make lib` (docs/compare.md) |
| om_buf_1 width | <= 4 sites (sg13g2_buf_1) | 5 sites | `make lib` (docs/compare.md) |
| om_buf_2 width | <= 5 sites (sg13g2_buf_2) | 6 sites | `make lib` (docs/compare.md) |
| om_nand2_2 width | <= 6 sites (sg13g2_nand2_2) | 7 sites | `make lib` (docs/compare.md) |
| om_nor2_2 width | <= 6 sites (sg13g2_nor2_2) | 7 sites | `make lib` (docs/compare.md) |
| rl_capstone (Lab 6, OUT = A·(B + C + D·E) + F·G(H + I)) CLK->OUT against the same function mapped by Yosys onto sg13g2_stdcell, slow corner | race delay <= the standard-cell path at ss/slow | 1607.3 ps against 391.5 ps (4.11x; tt/typ 986.1 against 253.5 ps, 3.89x); all 512 vectors right at tt, ss, ff, sf and fs (extracted race tile with the 16-site WTAC, session 6; standard-cell path session 5) | `make lab6` (build/labs/lab6/datasheet.md) |
| CDL tap delay with < 0.5 % mismatch failures at tt, ss, ff, sf, fs (worst pattern of up to 5 inputs, searched per corner), in cells and tiles that can be built | <= 20 ps at tt | in a tile (session 8): `rl_race5g` (A·B·(C + D + E) on the 16-site dual-rail CDL rl_clkdf/rl_cdldfd/rl_cdldfu, balanced lines, `size 4 4 1`, `term series`) signs off; mean tile tap 20.1 ps at tt (31.5 ss, 13.8 ff, 20.1 sf, 20.3 fs), 0.1 ps over the aim; its three closest races 0/800 at every corner (95 % Wilson 0-0.48 %). `rl_race5f` (14-site line, `size 2 2 1`): 23.3 ps, 0/500. A tile whose five taps alternate lines is not held by any drawn sizing: with `size 4 2 1 0.5` (`tests/cases/race/ladder/`) the race of tap 4 against tap 5 and the termination is decided wrong at every corner (taps 4 and 5 share the half size; no fifth size fits the lane). Study deck (session 8, 500 samples a point): rl_cdldr chain, sized switches on balanced lines, 0/500 at every corner at 18.8 ps | `make tile-mc` (build/tiles/mc), `omsticks tile mc tests/cases/race/ladder/early_f4.tile --samples 0`, `make mc` (build/lab2/mc.json) |
