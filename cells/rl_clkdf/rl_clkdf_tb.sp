* rl_clkdf bench (extracted netlist): CLK, driven through 1 kohm (a clock buffer's output
* resistance) and loaded by the WTAC's precharge gates on its line (4 fF), rises at 200 ps
* (20 ps edge at the source) and falls at 700 ps.  TOUT carries the first element's false
* inverter (3 fF: 4.1 um of gate since the redraw, was 1.5 fF with 2.1 um) and FOUT its true
* inverter's gates (6 fF: 6.8 um, was 3 fF with 3.45 um).  Before the edge TOUT is low
* and FOUT high; after it TOUT is high and FOUT low, both back by 1.19 ns.  The chain's taps
* alternate TOUT's and FOUT's timing, so TOUT's rise and FOUT's fall must come together: their
* offset (toff, FOUT's 50 % fall minus TOUT's 50 % rise) within 5 ps either way, a quarter of
* the 20 ps tap aimed at.  The WTAC's CLK line follows CLK: it is the pin's net, and with the
* cell's own load on it the line rises 10-90 % within 60 ps (trclk) and reaches the rails.
* Measured (omsticks signoff, extracted, 16-site redraw): toff +1.7 ps tt / +2.4 ps ss (tdt
* 65.9 / 99.4 ps, tdf 67.5 / 101.8 ps), trclk 40 / 33 ps.
* check: tlo < 0.05*vdd
* check: fhi > 0.95*vdd
* check: clo < 0.05*vdd
* check: thi > 0.95*vdd
* check: flo < 0.05*vdd
* check: chi > 0.95*vdd
* check: tlo2 < 0.05*vdd
* check: fhi2 > 0.95*vdd
* check: tdt > 10p
* check: toff < 5p
* check: toff > -5p
* check: trclk < 60p
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vc CLKS 0 PWL(0 0 200p 0 220p {vdd} 700p {vdd} 720p 0)
Rc CLKS CLK 1k
Cw CLK 0 4f
Clt TOUT 0 3f
Clf FOUT 0 6f
.tran 1p 1.2n
.meas tran tlo FIND v(TOUT) AT=190p
.meas tran fhi FIND v(FOUT) AT=190p
.meas tran clo FIND v(CLK) AT=190p
.meas tran thi FIND v(TOUT) AT=690p
.meas tran flo FIND v(FOUT) AT=690p
.meas tran chi FIND v(CLK) AT=690p
.meas tran tlo2 FIND v(TOUT) AT=1190p
.meas tran fhi2 FIND v(FOUT) AT=1190p
.meas tran tdt TRIG v(CLK) VAL={vdd/2} RISE=1 TARG v(TOUT) VAL={vdd/2} RISE=1
.meas tran tdf TRIG v(CLK) VAL={vdd/2} RISE=1 TARG v(FOUT) VAL={vdd/2} FALL=1
.meas tran toff PARAM='tdf-tdt'
.meas tran trclk TRIG v(CLK) VAL={0.1*vdd} RISE=1 TARG v(CLK) VAL={0.9*vdd} RISE=1
