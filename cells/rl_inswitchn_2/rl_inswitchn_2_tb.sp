* rl_inswitchn_2 bench (extracted netlist): the race line RL is precharged to vdd and loaded with
* 10 fF.  IN = 1 while the CDL tap CLK pulses high (200-600 ps): RL must hold (vhold1).  IN
* turns 0 at 700 ps while CLK is low: RL must still hold (vhold2).  CLK rises at 1.1 ns: the
* switch must discharge RL (tfall from the CLK edge, vlow at the end).
* check: vhold1 > 0.95*vdd
* check: vhold2 > 0.95*vdd
* check: tfall < 300p
* check: vlow < 0.05*vdd
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 PWL(0 0 200p 0 220p {vdd} 600p {vdd} 620p 0 1.1n 0 1.12n {vdd})
Vin IN 0 PWL(0 {vdd} 700p {vdd} 720p 0)
Crl RL 0 10f
.ic v(RL)={vdd}
.tran 1p 2n
.meas tran vhold1 FIND v(RL) AT=590p
.meas tran vhold2 FIND v(RL) AT=1.05n
.meas tran tfall TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(RL) VAL={vdd/2} FALL=1
.meas tran vlow FIND v(RL) AT=1.9n
