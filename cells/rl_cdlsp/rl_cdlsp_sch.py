"""rl_cdlsp: one tap of the clock distribution line as a sized pair of inverters; schematic for LVS.

CIN -> Y -> COUT as rl_cdl, sized for the least delay of a rising tap at a row of switch
gates: the first inverter skewed down (three nMOS fingers, one pMOS finger: Y falls fast and
CIN sees a small gate), the second skewed up (six pMOS fingers, one nMOS finger: COUT rises
fast into the switch gates).  The sizes are set here, in one place; the stick file
(rl_cdlsp.stk, [devices]) must match.  Written by hand, not derived from the layout.  Read by
omsticks.schematic.netlists.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

L = 0.13 * µ
W_P1 = 0.60 * µ   # first inverter: one pMOS finger (Y rises only at the reset)
W_N1 = 0.60 * µ   # ... and 3 nMOS fingers of this
W_P2 = 0.90 * µ   # second inverter (drives COUT, the switch gates): 6 pMOS fingers of this
W_N2 = 0.60 * µ   # ... and one nMOS finger (COUT falls only at the reset; 0.30 um left it unfinished at 1.2 ns at ss)

PORTS = ("CIN", "COUT", "VDD", "VSS")


@h.module
class rl_cdlsp:
    CIN, COUT, VDD, VSS = h.Ports(4)
    Y = h.Signal()
    mp1 = LV_PMOS(IhpMosParams(w=W_P1, l=L, ng=1, m=1))(d=Y, g=CIN, s=VDD, b=VDD)
    mn10 = LV_NMOS(IhpMosParams(w=W_N1, l=L, ng=1, m=1))(d=Y, g=CIN, s=VSS, b=VSS)
    mn11 = LV_NMOS(IhpMosParams(w=W_N1, l=L, ng=1, m=1))(d=Y, g=CIN, s=VSS, b=VSS)
    mn12 = LV_NMOS(IhpMosParams(w=W_N1, l=L, ng=1, m=1))(d=Y, g=CIN, s=VSS, b=VSS)
    mp20 = LV_PMOS(IhpMosParams(w=W_P2, l=L, ng=1, m=1))(d=COUT, g=Y, s=VDD, b=VDD)
    mp21 = LV_PMOS(IhpMosParams(w=W_P2, l=L, ng=1, m=1))(d=COUT, g=Y, s=VDD, b=VDD)
    mp22 = LV_PMOS(IhpMosParams(w=W_P2, l=L, ng=1, m=1))(d=COUT, g=Y, s=VDD, b=VDD)
    mp23 = LV_PMOS(IhpMosParams(w=W_P2, l=L, ng=1, m=1))(d=COUT, g=Y, s=VDD, b=VDD)
    mp24 = LV_PMOS(IhpMosParams(w=W_P2, l=L, ng=1, m=1))(d=COUT, g=Y, s=VDD, b=VDD)
    mp25 = LV_PMOS(IhpMosParams(w=W_P2, l=L, ng=1, m=1))(d=COUT, g=Y, s=VDD, b=VDD)
    mn2 = LV_NMOS(IhpMosParams(w=W_N2, l=L, ng=1, m=1))(d=COUT, g=Y, s=VSS, b=VSS)


CELL = rl_cdlsp
