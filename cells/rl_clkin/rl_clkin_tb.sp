* rl_clkin stated DC test (extracted netlist): no logic, so no truth table; the cell must not
* connect VDD to VSS.  Vdd steps up at 10 ps; the supply current at 1 ns must be below 1 pA.
* The extracted cell's floating well and substrate nodes are tied by the 1e15 ohm shunt every
* deck carries (omsticks.signoff.spice.RSHUNT).
* check: ileak < 1e-12
* check: ileak > -1e-12
@DUT@
Vdd VDD 0 PWL(0 0 10p {vdd})
Vss VSS 0 0
.tran 1p 1n
.meas tran ileak FIND i(Vdd) AT=1n
