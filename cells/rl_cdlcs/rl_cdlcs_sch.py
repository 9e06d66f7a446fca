"""rl_cdlcs: one tap of the clock distribution line whose delay a bias sets (a current-starved
pair of inverters); schematic for LVS.

CIN -> Y -> COUT as rl_cdl.  The first inverter's pull-down is a stack, MN1 (gate CIN, at Y)
over MNB (gate VBN, the bias, at VSS): VBN sets the current that pulls Y down and so the
delay of COUT's rising edge; the second inverter is rl_cdlsp's (six pMOS fingers into the
switch gates, one nMOS).  The sizes are set here, in one place; the stick file
(rl_cdlcs.stk, [devices]) must match.  Written by hand, not derived from the layout.  Read by
omsticks.schematic.netlists.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

L = 0.13 * µ
W_P1 = 0.60 * µ   # first inverter's pMOS (Y rises only at the reset)
W_N1 = 0.60 * µ   # first inverter's nMOS, gate CIN
W_NB = 0.60 * µ   # the starving nMOS below it, gate VBN
W_P2 = 0.90 * µ   # second inverter: 6 pMOS fingers of this
W_N2 = 0.60 * µ   # ... and one nMOS

PORTS = ("CIN", "COUT", "VBN", "VDD", "VSS")


@h.module
class rl_cdlcs:
    CIN, COUT, VBN, VDD, VSS = h.Ports(5)
    Y, M = h.Signals(2)
    mp1 = LV_PMOS(IhpMosParams(w=W_P1, l=L, ng=1, m=1))(d=Y, g=CIN, s=VDD, b=VDD)
    mn1 = LV_NMOS(IhpMosParams(w=W_N1, l=L, ng=1, m=1))(d=Y, g=CIN, s=M, b=VSS)
    mnb = LV_NMOS(IhpMosParams(w=W_NB, l=L, ng=1, m=1))(d=M, g=VBN, s=VSS, b=VSS)
    mp20 = LV_PMOS(IhpMosParams(w=W_P2, l=L, ng=1, m=1))(d=COUT, g=Y, s=VDD, b=VDD)
    mp21 = LV_PMOS(IhpMosParams(w=W_P2, l=L, ng=1, m=1))(d=COUT, g=Y, s=VDD, b=VDD)
    mp22 = LV_PMOS(IhpMosParams(w=W_P2, l=L, ng=1, m=1))(d=COUT, g=Y, s=VDD, b=VDD)
    mp23 = LV_PMOS(IhpMosParams(w=W_P2, l=L, ng=1, m=1))(d=COUT, g=Y, s=VDD, b=VDD)
    mp24 = LV_PMOS(IhpMosParams(w=W_P2, l=L, ng=1, m=1))(d=COUT, g=Y, s=VDD, b=VDD)
    mp25 = LV_PMOS(IhpMosParams(w=W_P2, l=L, ng=1, m=1))(d=COUT, g=Y, s=VDD, b=VDD)
    mn2 = LV_NMOS(IhpMosParams(w=W_N2, l=L, ng=1, m=1))(d=COUT, g=Y, s=VSS, b=VSS)


CELL = rl_cdlcs
