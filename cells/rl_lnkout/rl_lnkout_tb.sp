* rl_lnkout stated DC test (extracted netlist): no logic, so no truth table; the cell must join
* no two of its ports.  Vdd steps up at 10 ps; VSS is 0.
* OUT is at vdd and OUTB at 0 until 1 ns, then the other way round until 2 ns, so
* that a path from either signal to either rail or to the other signal draws current at
* one of the two sample times (0.9 ns, 1.9 ns); every source's current must stay below 1 pA.
* The extracted cell's floating well and substrate nodes are tied by the 1e15 ohm shunt every
* deck carries (omsticks.signoff.spice.RSHUNT).
* check: idd1 < 1e-12
* check: idd1 > -1e-12
* check: idd2 < 1e-12
* check: idd2 > -1e-12
* check: iout1 < 1e-12
* check: iout1 > -1e-12
* check: iout2 < 1e-12
* check: iout2 > -1e-12
* check: ioutb1 < 1e-12
* check: ioutb1 > -1e-12
* check: ioutb2 < 1e-12
* check: ioutb2 > -1e-12
@DUT@
Vdd VDD 0 PWL(0 0 10p {vdd})
Vss VSS 0 0
Vout OUT 0 PWL(0 0 10p {vdd} 1n {vdd} 1.02n 0)
Voutb OUTB 0 PWL(0 0 1n 0 1.02n {vdd})
.tran 1p 2n
.meas tran idd1 FIND i(Vdd) AT=0.9n
.meas tran idd2 FIND i(Vdd) AT=1.9n
.meas tran iout1 FIND i(Vout) AT=0.9n
.meas tran iout2 FIND i(Vout) AT=1.9n
.meas tran ioutb1 FIND i(Voutb) AT=0.9n
.meas tran ioutb2 FIND i(Voutb) AT=1.9n
