* rl_sep stated DC test (extracted netlist): no logic, so no truth table; the cell must join
* no two of its ports.  Vdd steps up at 10 ps; VSS is 0.
* The supply current at 0.9 ns and 1.9 ns must be below 1 pA.
* The extracted cell's floating well and substrate nodes are tied by the 1e15 ohm shunt every
* deck carries (omsticks.signoff.spice.RSHUNT).
* check: idd1 < 1e-12
* check: idd1 > -1e-12
* check: idd2 < 1e-12
* check: idd2 > -1e-12
@DUT@
Vdd VDD 0 PWL(0 0 10p {vdd})
Vss VSS 0 0
.tran 1p 2n
.meas tran idd1 FIND i(Vdd) AT=0.9n
.meas tran idd2 FIND i(Vdd) AT=1.9n
