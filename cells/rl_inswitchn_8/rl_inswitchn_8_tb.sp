* rl_inswitchn_8 bench (extracted netlist), rl_inswitchn's bench with twice the line load: the
* race line RL is precharged to vdd and loaded with 20 fF (as rl_inswitch_8's bench: an
* eight-stack switch's own drains are 4.6 fF).  IN = 1 while the CDL tap CLK pulses high
* (200-600 ps): RL must hold (vhold1).  IN turns 0 at 700 ps while CLK is low: RL must still
* hold (vhold2).  CLK rises at 1.1 ns: the switch must discharge RL (tfall from the CLK edge,
* vlow at the end).
* Eight times the drive: rl_inswitchn's Magic-extracted netlist on this same deck (20 fF)
* measured tfall = 145.2 ps at tt and 239.0 ps at ss; this cell must discharge the same 20 fF
* at least 4x faster at each corner (tfall < 36.3 ps at tt, < 59.8 ps at ss; measured 34.7
* and 51.9 ps, 4.18x and 4.61x).  vdd tells the corner (1.20 V tt, 1.08 V ss).
* check: vhold1 > 0.95*vdd
* check: vhold2 > 0.95*vdd
* check: tfall < 300p
* check: vlow < 0.05*vdd
* check: tfall < 145.2p/4 if vdd > 1.14 else 239.0p/4
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 PWL(0 0 200p 0 220p {vdd} 600p {vdd} 620p 0 1.1n 0 1.12n {vdd})
Vin IN 0 PWL(0 {vdd} 700p {vdd} 720p 0)
Crl RL 0 20f
.ic v(RL)={vdd}
.tran 1p 2n
.meas tran vhold1 FIND v(RL) AT=590p
.meas tran vhold2 FIND v(RL) AT=1.05n
.meas tran tfall TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(RL) VAL={vdd/2} FALL=1
.meas tran vlow FIND v(RL) AT=1.9n
