* rl_fille stated DC test (extracted netlist): no logic, so no truth table; the cell must join
* no two of its ports.  Vdd steps up at 10 ps; VSS is 0.
* CLK is at 0 until 1 ns, then at vdd until 2 ns, so that a path to either rail draws
* current at one of the two sample times (0.9 ns, 1.9 ns); every source's current must stay
* below 1 pA.
* The extracted cell's floating well and substrate nodes are tied by the 1e15 ohm shunt every
* deck carries (omsticks.signoff.spice.RSHUNT).
* check: idd1 < 1e-12
* check: idd1 > -1e-12
* check: idd2 < 1e-12
* check: idd2 > -1e-12
* check: iclk1 < 1e-12
* check: iclk1 > -1e-12
* check: iclk2 < 1e-12
* check: iclk2 > -1e-12
@DUT@
Vdd VDD 0 PWL(0 0 10p {vdd})
Vss VSS 0 0
Vclk CLK 0 PWL(0 0 1n 0 1.02n {vdd})
.tran 1p 2n
.meas tran idd1 FIND i(Vdd) AT=0.9n
.meas tran idd2 FIND i(Vdd) AT=1.9n
.meas tran iclk1 FIND i(Vclk) AT=0.9n
.meas tran iclk2 FIND i(Vclk) AT=1.9n
