* rl_inswitch_4 bench (extracted netlist), rl_inswitch's bench: the race line RL is precharged
* to vdd and loaded with 10 fF.  IN = 0 while the CDL tap CLK pulses high (200-600 ps): RL must
* hold (vhold1).  IN turns 1 at 700 ps while CLK is low: RL must still hold (vhold2).  CLK
* rises at 1.1 ns: the switch must discharge RL (tfall from the CLK edge, vlow at the end).
* Four times the drive: rl_inswitch on this same bench (its own rl_inswitch_tb.sp, extracted,
* `omsticks signoff rl_inswitch`) measured tfall = 80.9 ps at tt and 131.3 ps at ss; this cell
* must discharge the same 10 fF at least 2.5x faster at each corner (tfall < 32.4 ps at tt,
* < 52.5 ps at ss; measured 30.9 and 47.1 ps, 2.61x and 2.79x).  vdd tells the corner (1.20 V
* tt, 1.08 V ss).
* check: vhold1 > 0.95*vdd
* check: vhold2 > 0.95*vdd
* check: tfall < 300p
* check: vlow < 0.05*vdd
* check: tfall < 80.9p/2.5 if vdd > 1.14 else 131.3p/2.5
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 PWL(0 0 200p 0 220p {vdd} 600p {vdd} 620p 0 1.1n 0 1.12n {vdd})
Vin IN 0 PWL(0 0 700p 0 720p {vdd})
Crl RL 0 10f
.ic v(RL)={vdd}
.tran 1p 2n
.meas tran vhold1 FIND v(RL) AT=590p
.meas tran vhold2 FIND v(RL) AT=1.05n
.meas tran tfall TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(RL) VAL={vdd/2} FALL=1
.meas tran vlow FIND v(RL) AT=1.9n
