* rl_cdlcs bench (extracted netlist): two evaluations, COUT loaded with eight switch gates'
* worth (5 fF, as the rl_cdl bench).  First with the bias VBN at VDD: CIN rises at 200 ps and
* falls at 700 ps; COUT must follow non-inverted after one tap delay (tdr1 > 10 ps: more than
* the skew the WTAC is built to resolve) and be low again at 1.19 ns.  Then VBN drops to
* 0.7 VDD (900-1000 ps) and CIN rises again at 1.2 ns: the bias must set the delay, the
* starved rising delay tdr2 at least 1.3 times tdr1 (check r21), and COUT must still rise
* fully (vhi2).
* check: vlo < 0.05*vdd
* check: vhi > 0.95*vdd
* check: vlo2 < 0.05*vdd
* check: vhi2 > 0.95*vdd
* check: tdr1 > 10p
* check: r21 > 1.3
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vb VBN 0 PWL(0 {vdd} 900p {vdd} 1000p {0.7*vdd})
Vin CIN 0 PWL(0 0 200p 0 220p {vdd} 700p {vdd} 720p 0 1200p 0 1220p {vdd})
Cl COUT 0 5f
.tran 1p 2.4n
.meas tran vlo FIND v(COUT) AT=190p
.meas tran vhi FIND v(COUT) AT=690p
.meas tran vlo2 FIND v(COUT) AT=1190p
.meas tran vhi2 FIND v(COUT) AT=2390p
.meas tran tdr1 TRIG v(CIN) VAL={vdd/2} RISE=1 TARG v(COUT) VAL={vdd/2} RISE=1
.meas tran tdr2 TRIG v(CIN) VAL={vdd/2} RISE=2 TARG v(COUT) VAL={vdd/2} RISE=2
.meas tran r21 PARAM='tdr2/tdr1'
