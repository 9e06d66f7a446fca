* rl_cdlu bench (extracted netlist): CIN rises at 200 ps and falls at 700 ps (20 ps edges);
* COUT carries a tap row's load (5 fF) and must follow CIN, non-inverted, after one tap delay
* (tdr, tdf > 10 ps: more than the skew the WTAC is built to resolve), with rise and fall delays
* within 20 % of each other so that the taps of a chain stay evenly spaced.  No upper bound:
* the delay is a design value, measured and written into the tile datasheets.
* check: vlo < 0.05*vdd
* check: vhi > 0.95*vdd
* check: tdr > 10p
* check: tdf > 10p
* check: dtrf < 0.2
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin CIN 0 PWL(0 0 200p 0 220p {vdd} 700p {vdd} 720p 0)
Cl COUT 0 5f
.tran 1p 1.2n
.meas tran vlo FIND v(COUT) AT=190p
.meas tran vhi FIND v(COUT) AT=690p
.meas tran tdr TRIG v(CIN) VAL={vdd/2} RISE=1 TARG v(COUT) VAL={vdd/2} RISE=1
.meas tran tdf TRIG v(CIN) VAL={vdd/2} FALL=1 TARG v(COUT) VAL={vdd/2} FALL=1
.meas tran dtrf PARAM='abs(tdr-tdf)/tdr'
