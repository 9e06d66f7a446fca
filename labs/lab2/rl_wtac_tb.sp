* rl_wtac bench (extracted netlist): CLK low precharges TL, FL, OUT, OUTB; CLK rises at 200 ps.
* A switch (W=1 um nMOS) discharges TL from 300 ps, another FL from 350 ps (TL first by
* 50 ps), each line loaded with 10 fF (eight switch slices).  The WTAC must pass the true
* line: OUTB falls, OUT stays high, and stays so after FL has fallen too.
* check: vpre > 0.95*vdd
* check: vout > 0.9*vdd
* check: voutb < 0.1*vdd
* check: tres < 300p
@DUT@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 PWL(0 0 200p 0 220p {vdd})
Vgt GT 0 PWL(0 0 300p 0 320p {vdd})
Vgf GF 0 PWL(0 0 350p 0 370p {vdd})
Xst TL GT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xsf FL GF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Ctl TL 0 10f
Cfl FL 0 10f
Cout OUT 0 2f
Coutb OUTB 0 2f
.tran 1p 2n
.meas tran vpre FIND v(OUTB) AT=190p
.meas tran vout FIND v(OUT) AT=1.9n
.meas tran voutb FIND v(OUTB) AT=1.9n
.meas tran tres TRIG v(GT) VAL={vdd/2} RISE=1 TARG v(OUTB) VAL={vdd/2} FALL=1
