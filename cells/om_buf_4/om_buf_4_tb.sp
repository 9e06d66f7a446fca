* om_buf_4 bench (extracted netlist): Y = A (Verilog model: assign Y = A), 20 fF load.
* check: vyl > -0.01
* check: vyl < 0.05*vdd
* check: vyh > 0.95*vdd
* check: vyl2 < 0.05*vdd
* check: tplh < 200p
* check: tphl < 200p
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Va A 0 PWL(0 0 200p 0 220p {vdd} 600p {vdd} 620p 0)
Cy Y 0 20f
.tran 1p 1n
.meas tran vyl FIND v(Y) AT=190p
.meas tran vyh FIND v(Y) AT=590p
.meas tran vyl2 FIND v(Y) AT=990p
.meas tran tplh TRIG v(A) VAL={vdd/2} RISE=1 TARG v(Y) VAL={vdd/2} RISE=1
.meas tran tphl TRIG v(A) VAL={vdd/2} FALL=1 TARG v(Y) VAL={vdd/2} FALL=1
