* rl_cdlsp bench (extracted netlist): CIN rises at 200 ps and falls at 700 ps (20 ps edges);
* COUT carries eight switch gates' worth of load (5 fF, as the rl_cdl bench) and must follow
* CIN, non-inverted, after one tap delay (tdr, the edge the race uses, and tdf > 10 ps: more
* than the skew the WTAC is built to resolve).  No upper bound: the delay is measured and
* compared with the other elements by `python -m omsticks.race.cdl`.  Rise and fall differ by
* design (the reset goes through one finger a stage) and are not compared; the falling edge
* must be complete before the next evaluation at 1.2 ns.
* check: vlo < 0.05*vdd
* check: vhi > 0.95*vdd
* check: vlo2 < 0.05*vdd
* check: tdr > 10p
* check: tdf > 10p
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin CIN 0 PWL(0 0 200p 0 220p {vdd} 700p {vdd} 720p 0)
Cl COUT 0 5f
.tran 1p 1.2n
.meas tran vlo FIND v(COUT) AT=190p
.meas tran vhi FIND v(COUT) AT=690p
.meas tran vlo2 FIND v(COUT) AT=1190p
.meas tran tdr TRIG v(CIN) VAL={vdd/2} RISE=1 TARG v(COUT) VAL={vdd/2} RISE=1
.meas tran tdf TRIG v(CIN) VAL={vdd/2} FALL=1 TARG v(COUT) VAL={vdd/2} FALL=1
