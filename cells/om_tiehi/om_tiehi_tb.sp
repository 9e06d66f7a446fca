* om_tiehi bench (extracted netlist): HI = 1 (Verilog model: assign HI = 1'b1).
* A 100 kOhm resistor to the opposite rail loads the output; the rails step on at 0.
* check: v1 > 0.95*vdd
* check: v2 > 0.95*vdd
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Rl HI VSS 100k
Cl HI 0 5f
.tran 1p 2n
.meas tran v1 FIND v(HI) AT=1n
.meas tran v2 FIND v(HI) AT=2n
