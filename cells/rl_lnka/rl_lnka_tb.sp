* rl_lnka bench (extracted netlist): TRIG carries the input of a CDL element and its wire (5 fF).
* Both lines start precharged at vdd: TRIG must be low (vlo).  At 200 ps CO falls (the other
* outcome of the race so far): TRIG must stay low (vhold at 550 ps).  CO is precharged again at
* 600 ps; at 800 ps CB falls: TRIG must rise (vhi at 1.15 ns), within tr of the edge; at 1.2 ns
* CB is precharged again: TRIG must fall (vend at 1.6 ns), within tf.  Edges are 20 ps.  The
* bound of 100 ps is a sanity bound (an inverter into a few fF); the delays are design values.
* check: vlo < 0.05*vdd
* check: vhold < 0.05*vdd
* check: vhi > 0.95*vdd
* check: vend < 0.05*vdd
* check: tr > 0
* check: tr < 100p
* check: tf > 0
* check: tf < 100p
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vco CO 0 PWL(0 {vdd} 200p {vdd} 220p 0 600p 0 620p {vdd})
Vcb CB 0 PWL(0 {vdd} 800p {vdd} 820p 0 1.2n 0 1.22n {vdd})
Cl TRIG 0 5f
.tran 1p 1.7n
.meas tran vlo FIND v(TRIG) AT=190p
.meas tran vhold FIND v(TRIG) AT=550p
.meas tran vhi FIND v(TRIG) AT=1.15n
.meas tran vend FIND v(TRIG) AT=1.6n
.meas tran tr TRIG v(CB) VAL={vdd/2} FALL=1 TARG v(TRIG) VAL={vdd/2} RISE=1
.meas tran tf TRIG v(CB) VAL={vdd/2} RISE=1 TARG v(TRIG) VAL={vdd/2} FALL=1
