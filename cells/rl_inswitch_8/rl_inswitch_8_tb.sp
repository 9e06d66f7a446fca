* rl_inswitch_8 bench (extracted netlist), rl_inswitch's bench with twice the line load: the
* race line RL is precharged to vdd and loaded with 20 fF (an eight-stack switch's own drains
* are 4.6 fF; on 10 fF its charge sharing alone, IN rising while CLK is low, takes RL below
* 0.95*vdd).  IN = 0 while the CDL tap CLK pulses high (200-600 ps): RL must hold (vhold1).
* IN turns 1 at 700 ps while CLK is low: RL must still hold (vhold2).  CLK rises at 1.1 ns:
* the switch must discharge RL (tfall from the CLK edge, vlow at the end).
* Eight times the drive: rl_inswitch's Magic-extracted netlist on this same deck (20 fF)
* measured tfall = 143.1 ps at tt and 235.9 ps at ss (rl_inswitch_4: 46.5 and 73.3 ps); this
* cell must discharge the same 20 fF at least 4x faster than rl_inswitch at each corner
* (tfall < 35.8 ps at tt, < 59.0 ps at ss; measured 30.7 and 46.6 ps, 4.66x and 5.06x).
* vdd tells the corner (1.20 V tt, 1.08 V ss).
* check: vhold1 > 0.95*vdd
* check: vhold2 > 0.95*vdd
* check: tfall < 300p
* check: vlow < 0.05*vdd
* check: tfall < 143.1p/4 if vdd > 1.14 else 235.9p/4
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 PWL(0 0 200p 0 220p {vdd} 600p {vdd} 620p 0 1.1n 0 1.12n {vdd})
Vin IN 0 PWL(0 0 700p 0 720p {vdd})
Crl RL 0 20f
.ic v(RL)={vdd}
.tran 1p 2n
.meas tran vhold1 FIND v(RL) AT=590p
.meas tran vhold2 FIND v(RL) AT=1.05n
.meas tran tfall TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(RL) VAL={vdd/2} FALL=1
.meas tran vlow FIND v(RL) AT=1.9n
