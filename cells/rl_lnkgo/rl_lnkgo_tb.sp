* rl_lnkgo bench (extracted netlist): CBO = CBI & OUTB on all four input combinations, as the link row
* uses it: both inputs start precharged high, and between evaluations they return high.  CBO
* carries the next link cell's inputs and its line (5 fF).  (CBI,OUTB) = (1,1) until 300 ps: CBO
* high (v11); OUTB falls at 300 ps: (1,0), CBO low (v10 at 690 ps), within tdb of OUTB's edge; OUTB
* rises at 700 ps: (1,1), CBO high again (v11b at 1.09 ns); CBI falls at 1.1 ns: (0,1), CBO low (v01
* at 1.49 ns), within tda; OUTB falls too at 1.5 ns: (0,0), CBO low (v00 at 1.89 ns); both rise at
* 1.9 ns: CBO high (v11c at 2.39 ns).  OUT, a wire through the cell, is held at vdd.  Edges are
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
Vout OUT 0 {vdd}
Vcbi CBI 0 PWL(0 {vdd} 1.1n {vdd} 1.12n 0 1.9n 0 1.92n {vdd})
Voutb OUTB 0 PWL(0 {vdd} 300p {vdd} 320p 0 700p 0 720p {vdd} 1.5n {vdd} 1.52n 0 1.9n 0 1.92n {vdd})
Cl CBO 0 5f
.tran 1p 2.4n
.meas tran v11 FIND v(CBO) AT=290p
.meas tran v10 FIND v(CBO) AT=690p
.meas tran v11b FIND v(CBO) AT=1.09n
.meas tran v01 FIND v(CBO) AT=1.49n
.meas tran v00 FIND v(CBO) AT=1.89n
.meas tran v11c FIND v(CBO) AT=2.39n
.meas tran tdb TRIG v(OUTB) VAL={vdd/2} FALL=1 TARG v(CBO) VAL={vdd/2} FALL=1
.meas tran tda TRIG v(CBI) VAL={vdd/2} FALL=1 TARG v(CBO) VAL={vdd/2} FALL=2
