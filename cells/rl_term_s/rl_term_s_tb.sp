* rl_term_s bench (extracted netlist): RL is precharged to vdd, 10 fF.  The last CDL tap CLK
* rises at 200 ps: the termination must hold RL before and discharge it after, and be weaker
* than a unit input switch: 1.5 times slower than rl_inswitch on its own bench with the same 10 fF
* (tfall 80.9 ps at tt, 131.3 ps at ss, measured by rl_inswitch_tb.sp on its Magic extraction;
* the supply tells the corner: 1.20 V tt, 1.08 V ss).
* check: vhold > 0.95*vdd
* check: tfall < 400p
* check: tfall > 80.9p*1.5 if vdd > 1.14 else 131.3p*1.5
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
