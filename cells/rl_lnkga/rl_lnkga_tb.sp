* rl_lnkga bench (extracted netlist): COO = COI & OUT on all four input combinations, as the link row
* uses it: both inputs start precharged high, and between evaluations they return high.  COO
* carries the next link cell's inputs and its line (5 fF).  (COI,OUT) = (1,1) until 300 ps: COO
* high (v11); OUT falls at 300 ps: (1,0), COO low (v10 at 690 ps), within tdb of OUT's edge; OUT
* rises at 700 ps: (1,1), COO high again (v11b at 1.09 ns); COI falls at 1.1 ns: (0,1), COO low (v01
* at 1.49 ns), within tda; OUT falls too at 1.5 ns: (0,0), COO low (v00 at 1.89 ns); both rise at
* 1.9 ns: COO high (v11c at 2.39 ns).  OUTB, a wire through the cell, is held at vdd.  Edges are
* 20 ps.  The bound on the delays is a sanity bound, not a design value: a race tile's bench
* gives an evaluation 1 ns (half of its 2 ns clock period) and reads the outputs 50 ps before
* CLK falls; the link gate after the last race logic is allowed a quarter of that window
* (250 ps).  The delays themselves are design values, measured here.
* check: v11 > 0.95*vdd
* check: v10 < 0.05*vdd
* check: v11b > 0.95*vdd
* check: v01 < 0.05*vdd
* check: v00 < 0.05*vdd
* check: v11c > 0.95*vdd
* check: tdb > 0
* check: tdb < 250p
* check: tda > 0
* check: tda < 250p
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Voutb OUTB 0 {vdd}
Vcoi COI 0 PWL(0 {vdd} 1.1n {vdd} 1.12n 0 1.9n 0 1.92n {vdd})
Vout OUT 0 PWL(0 {vdd} 300p {vdd} 320p 0 700p 0 720p {vdd} 1.5n {vdd} 1.52n 0 1.9n 0 1.92n {vdd})
Cl COO 0 5f
.tran 1p 2.4n
.meas tran v11 FIND v(COO) AT=290p
.meas tran v10 FIND v(COO) AT=690p
.meas tran v11b FIND v(COO) AT=1.09n
.meas tran v01 FIND v(COO) AT=1.49n
.meas tran v00 FIND v(COO) AT=1.89n
.meas tran v11c FIND v(COO) AT=2.39n
.meas tran tdb TRIG v(OUT) VAL={vdd/2} FALL=1 TARG v(COO) VAL={vdd/2} FALL=1
.meas tran tda TRIG v(COI) VAL={vdd/2} FALL=1 TARG v(COO) VAL={vdd/2} FALL=2
