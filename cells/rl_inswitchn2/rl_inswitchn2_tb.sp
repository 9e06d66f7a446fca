* rl_inswitchn2 bench (extracted netlist): the race line RL is precharged to vdd (.ic) and
* loaded with 10 fF.  The four input combinations, one CDL tap pulse each (CLK high 400 ps
* in the first, 600 ps in the others):
*   IN1 IN2 = 11, CLK high 200-600 ps: RL must hold (vhold1).
*   01 from 700 ps, CLK low: RL must still hold (vhold2); CLK rises at 1.1 ns: RL must fall
*      (tfall1 from the CLK edge; vlow1 50 ps before CLK falls at 1.7 ns).
*   10 from 2.2 ns, CLK low: holds (vhold3); CLK rises at 2.7 ns: falls (tfall2, vlow2).
*   00 from 3.8 ns, CLK low: holds (vhold4); CLK rises at 4.3 ns: falls (tfall3, vlow3).
* Between the evaluations the bench recharges RL through an ideal switch (SPCH, closed
* 1.8-2.1 ns and 3.4-3.7 ns, while CLK is low; open, 1e15 ohm, otherwise), so that every
* hold is measured on a floating line, 550 ps after the switch opened.
* check: vhold1 > 0.95*vdd
* check: vhold2 > 0.95*vdd
* check: tfall1 < 300p
* check: vlow1 < 0.05*vdd
* check: vhold3 > 0.95*vdd
* check: tfall2 < 300p
* check: vlow2 < 0.05*vdd
* check: vhold4 > 0.95*vdd
* check: tfall3 < 300p
* check: vlow3 < 0.05*vdd
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 PWL(0 0 200p 0 220p {vdd} 600p {vdd} 620p 0 1.1n 0 1.12n {vdd} 1.7n {vdd} 1.72n 0
+ 2.7n 0 2.72n {vdd} 3.3n {vdd} 3.32n 0 4.3n 0 4.32n {vdd})
Vin1 IN1 0 PWL(0 {vdd} 700p {vdd} 720p 0 2.2n 0 2.22n {vdd} 3.8n {vdd} 3.82n 0)
Vin2 IN2 0 PWL(0 {vdd} 2.2n {vdd} 2.22n 0)
Vpch PCH 0 PWL(0 0 1.8n 0 1.82n 1 2.08n 1 2.1n 0 3.4n 0 3.42n 1 3.68n 1 3.7n 0)
SPCH VDD RL PCH 0 swpch
.model swpch sw(vt=0.5 vh=0.1 ron=1k roff=1e15)
Crl RL 0 10f
.ic v(RL)={vdd}
.tran 1p 5n
.meas tran vhold1 FIND v(RL) AT=590p
.meas tran vhold2 FIND v(RL) AT=1.05n
.meas tran tfall1 TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(RL) VAL={vdd/2} FALL=1
.meas tran vlow1 FIND v(RL) AT=1.65n
.meas tran vhold3 FIND v(RL) AT=2.65n
.meas tran tfall2 TRIG v(CLK) VAL={vdd/2} RISE=3 TARG v(RL) VAL={vdd/2} FALL=2
.meas tran vlow2 FIND v(RL) AT=3.25n
.meas tran vhold4 FIND v(RL) AT=4.25n
.meas tran tfall3 TRIG v(CLK) VAL={vdd/2} RISE=4 TARG v(RL) VAL={vdd/2} FALL=3
.meas tran vlow3 FIND v(RL) AT=4.9n
