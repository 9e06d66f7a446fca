* rl_switch_4 bench (run on the extracted netlist): the race line RL is precharged to
* vdd and loaded with 8 switch drains' worth of wire (10 fF). The clock tap CLK rises
* at 200 ps; the switch must hold RL while CLK is low and discharge it when CLK is high.
* check: vhold > 0.95*vdd
* check: tfall < 300p
* check: vlow < 0.05*vdd
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 PWL(0 0 200p 0 220p {vdd})
Crl RL 0 10f
.ic v(RL)={vdd}
.tran 1p 1.5n
.meas tran vhold FIND v(RL) AT=190p
.meas tran tfall TRIG v(CLK) VAL={vdd/2} RISE=1 TARG v(RL) VAL={vdd/2} FALL=1
.meas tran vlow FIND v(RL) AT=1.4n
