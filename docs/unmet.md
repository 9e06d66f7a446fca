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
delay at which every corner keeps mismatch failures below 0.5 %.  The issue's other race aim,
the WTAC's smallest resolved skew at ss of 3 ps or less, is met and off the list: 2.25 ps with
the mirror-symmetric `rl_wtac` (`make skew`, measured on the wtac branch; 7.81 ps for the
earlier layout in the same run set-up, labs/lab2/baseline_skew.json).  Lab 6 aim (issue "Lab 6 capstone"): the capstone race tile no slower than the same
function on the kit's standard cells at the slow corner; its delay is seven CDL taps of two
inverters each in turn (two race logics cascaded, two inputs a tap where they share a
polarity) against three gates.  The CDL elements' tap delays were measured for issue 15
(`python -m omsticks.race.cdl`); the Monte Carlo counts of the worst patterns are session 6's,
on ideal taps with the WTAC before its mirror-symmetric redraw (`make mc` re-measures them;
README, Measured, Lab 2).

| figure | aim | measured | command |
|---|---|---|---|
| om_and2_1 width | <= 5 sites (sg13g2_and2_1) | 6 sites | `make lib` (docs/compare.md) |
| om_buf_1 width | <= 4 sites (sg13g2_buf_1) | 5 sites | `make lib` (docs/compare.md) |
| om_buf_2 width | <= 5 sites (sg13g2_buf_2) | 6 sites | `make lib` (docs/compare.md) |
| om_nand2_2 width | <= 6 sites (sg13g2_nand2_2) | 7 sites | `make lib` (docs/compare.md) |
| om_nor2_2 width | <= 6 sites (sg13g2_nor2_2) | 7 sites | `make lib` (docs/compare.md) |
| rl_capstone (Lab 6, OUT = A·(B + C + D·E) + F·G(H + I)) CLK->OUT against the same function mapped by Yosys onto sg13g2_stdcell, slow corner | race delay <= the standard-cell path at ss/slow | 1607.3 ps against 391.5 ps (4.11x; tt/typ 986.1 against 253.5 ps, 3.89x); all 512 vectors right at tt, ss, ff, sf and fs (extracted race tile with the 16-site WTAC, session 6; standard-cell path session 5) | `make lab6` (build/labs/lab6/datasheet.md) |
| CDL tap delay with < 0.5 % mismatch failures at tt, ss, ff, sf, fs (worst pattern of up to 5 inputs, searched per corner) | <= 20 ps at tt | ideal taps, sized switches on balanced lines (sized-bal): 0/456 at 15 and 20 ps at tt, ff, fs, 0/456 at 20 ps at sf, but 36/100 at 20 ps at ss (0/456 at 30 ps); unit switches: 100/100 at 20 ps at tt and ss, 0/457 at 40 ps at tt (session 6, 22,928 samples, budget-stopped at 456-457 a point); shortest CDL element: rl_cdldr (dual rail, one inverter a tap) 22.1 ps at tt with 8 switch gates a tap (17.7 ps with one; ss 34.4 ps, sigma/mean 3.74 % over 250 samples), rl_cdlsp 47.0 ps, rl_cdl 112.9 ps (extracted); the worst patterns' Monte Carlo on these chains not run | `make mc` (build/lab2/mc.json), `make cdl` (build/lab2/cdl.json) |
