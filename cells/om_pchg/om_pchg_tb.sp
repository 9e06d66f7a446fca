* om_pchg bench (extracted netlist): PCHB = !CLK (Verilog model: assign PCHB = ~CLK), 50 fF load.
* check: vyh > 0.95*vdd
* check: vyl < 0.05*vdd
* check: vyh2 > 0.95*vdd
* check: tphl < 200p
* check: tplh < 200p
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Va CLK 0 PWL(0 0 200p 0 220p {vdd} 600p {vdd} 620p 0)
Cy PCHB 0 50f
.tran 1p 1n
.meas tran vyh FIND v(PCHB) AT=190p
.meas tran vyl FIND v(PCHB) AT=590p
.meas tran vyh2 FIND v(PCHB) AT=990p
.meas tran tphl TRIG v(CLK) VAL={vdd/2} RISE=1 TARG v(PCHB) VAL={vdd/2} FALL=1
.meas tran tplh TRIG v(CLK) VAL={vdd/2} FALL=1 TARG v(PCHB) VAL={vdd/2} RISE=1
