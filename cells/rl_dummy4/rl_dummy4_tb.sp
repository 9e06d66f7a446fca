* rl_dummy4 bench (extracted netlist), rl_dummy2's deck.
* Phase 1, 0-1.5 ns: the race line RL is precharged (.ic) and floats with no load but the
* cell's own, while the row's CDL line CLK pulses high three
* times (200-400, 600-800, 1000-1200 ps): the dummy never conducts, so RL must stay up, both
* at its lowest over the phase (vmin) and at its end, CLK low (vhold).
* Phase 2: the ideal switch SPCH recharges RL to vdd (closed 1.52-1.58 ns, 1 kohm; open,
* 1e15 ohm, otherwise) and releases it; from 1.6 ns, CLK low, a current source IRL of 1 uA
* (on in 10 ps) draws charge out of RL.  tdis is the time RL takes from 0.95*vdd to vdd/2
* (crossings after 1.6 ns), the range over which a race line is decided, and
* crl = 1 uA * tdis / (0.45*vdd) the RL capacitance the cell adds, averaged over that range.
* The reference: the same deck on rl_inswitch_4's Magic-extracted netlist, IN = 0 (MI1..MI4
* off), gives crl = 2.3287 fF at tt and 2.3283 fF at ss (rl_inswitchn_4, IN = vdd: 2.3698
* and 2.3693); rl_dummy4 measured 2.3148 and 2.3515 fF (-0.6 %, +1.0 %; bench/rl_load.py
* runs this deck on each cell).  rl_dummy4 must add rl_inswitch_4's within 5 %.  The check
* reads the corner from vdd: 1.20 V at tt, 1.08 V at ss.
* check: vmin > 0.95*vdd
* check: vhold > 0.95*vdd
* check: crl > 0.95*(2.3287f if vdd > 1.14 else 2.3283f)
* check: crl < 1.05*(2.3287f if vdd > 1.14 else 2.3283f)
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 PWL(0 0 200p 0 220p {vdd} 400p {vdd} 420p 0 600p 0 620p {vdd} 800p {vdd} 820p 0
+ 1.0n 0 1.02n {vdd} 1.2n {vdd} 1.22n 0)
Vpch PCH 0 PWL(0 0 1.52n 0 1.521n 1 1.579n 1 1.58n 0)
SPCH VDD RL PCH 0 swpch
.model swpch sw(vt=0.5 vh=0.1 ron=1k roff=1e15)
IRL RL 0 PWL(0 0 1.6n 0 1.61n 1u)
.ic v(RL)={vdd}
.tran 0.5p 3.5n
.meas tran vmin MIN v(RL) FROM=10p TO=1.5n
.meas tran vhold FIND v(RL) AT=1.5n
.meas tran tdis TRIG v(RL) VAL={0.95*vdd} TD=1.6n FALL=1 TARG v(RL) VAL={0.5*vdd} TD=1.6n FALL=1
.meas tran crl PARAM='1e-6*tdis/(0.45*vdd)'
