* rl_cdldfu bench (extracted netlist): TIN rises and FIN falls at 200 ps (20 ps edges), the
* reverse at 700 ps (the reset).  TOUT carries a tile row's load (4.5 fF: two switch gates, the
* row's Metal1 line across a lane and the next element's false inverter, 4.1 um of gate since
* the redraw, was 3 fF with 2.1 um) and FOUT the gates of the next element's true inverter
* (6 fF: 6.8 um of gate, was 3 fF with 3.45 um).  TOUT = !FIN must rise and FOUT = !TIN fall one
* inverter delay after the edge (tdt, tdf > 10 ps: more than the skew the WTAC is built to
* resolve), within 25 % of each other so that the taps of a chain, alternately one and the
* other delay, stay evenly spaced; and both must be back (TOUT low, FOUT high) before the
* next evaluation at 1.2 ns.
* Measured (omsticks signoff, extracted, 16-site redraw): tdt 14.2 ps tt / 19.4 ps ss, tdf 13.6 /
* 19.0 ps, dtf 0.041 / 0.020.
* check: tlo < 0.05*vdd
* check: fhi > 0.95*vdd
* check: thi > 0.95*vdd
* check: flo < 0.05*vdd
* check: tlo2 < 0.05*vdd
* check: fhi2 > 0.95*vdd
* check: tdt > 10p
* check: tdf > 10p
* check: dtf < 0.25
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vt TIN 0 PWL(0 0 200p 0 220p {vdd} 700p {vdd} 720p 0)
Vf FIN 0 PWL(0 {vdd} 200p {vdd} 220p 0 700p 0 720p {vdd})
Clt TOUT 0 4.5f
Clf FOUT 0 6f
.tran 1p 1.2n
.meas tran tlo FIND v(TOUT) AT=190p
.meas tran fhi FIND v(FOUT) AT=190p
.meas tran thi FIND v(TOUT) AT=690p
.meas tran flo FIND v(FOUT) AT=690p
.meas tran tlo2 FIND v(TOUT) AT=1190p
.meas tran fhi2 FIND v(FOUT) AT=1190p
.meas tran tdt TRIG v(FIN) VAL={vdd/2} FALL=1 TARG v(TOUT) VAL={vdd/2} RISE=1
.meas tran tdf TRIG v(TIN) VAL={vdd/2} RISE=1 TARG v(FOUT) VAL={vdd/2} FALL=1
.meas tran dtf PARAM='abs(tdt-tdf)/tdt'
