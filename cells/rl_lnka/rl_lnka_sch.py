"""rl_lnka: the trigger of race logic k+1 in the link row of a cascaded race tile, for the AND cascade: the next race logic starts when the result so far is 1 (CB falls); schematic for LVS.

One inverter, CB -> TRIG: while CLK is low the lines are precharged high and TRIG is low; when
CB falls TRIG rises and starts the next race logic's clock distribution line.  CO passes the
cell on its line (a port, no device on it).  Sized for a CDL element's input, like rl_cdlu's
inverters.  Written by hand, not derived from the layout.  Read by omsticks.schematic.netlists.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

W_P = 0.80 * µ   # the stick file must match
W_N = 0.50 * µ
L = 0.13 * µ

PORTS = ("CO", "CB", "TRIG", "VDD", "VSS")   # CO: the line passing, no device on it


@h.module
class rl_lnka:
    CO, CB, TRIG, VDD, VSS = h.Ports(5)
    mp = LV_PMOS(IhpMosParams(w=W_P, l=L, ng=1, m=1))(d=TRIG, g=CB, s=VDD, b=VDD)
    mn = LV_NMOS(IhpMosParams(w=W_N, l=L, ng=1, m=1))(d=TRIG, g=CB, s=VSS, b=VSS)


CELL = rl_lnka
