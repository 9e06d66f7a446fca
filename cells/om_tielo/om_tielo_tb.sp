* om_tielo bench (extracted netlist): LO = 0 (Verilog model: assign LO = 1'b0).
* A 100 kOhm resistor to the opposite rail loads the output; the rails step on at 0.
* check: v1 < 0.05*vdd
* check: v2 < 0.05*vdd
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Rl LO VDD 100k
Cl LO 0 5f
.tran 1p 2n
.meas tran v1 FIND v(LO) AT=1n
.meas tran v2 FIND v(LO) AT=2n
