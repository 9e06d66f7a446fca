"""rl_cdld: one tap of a race tile's clock distribution line, for the flipped rows (drawn with CIN at the top edge, COUT at the bottom edge); schematic for LVS.

Two inverters in series, CIN -> Y1 -> COUT: the tap delay is the pair's delay; COUT drives
the row's CDL line (the gates of the row's switches) and the next element.  Written by hand,
not derived from the layout.  Read by omsticks.schematic.netlists.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

W_P = 0.80 * µ   # the stick file must match
W_N = 0.50 * µ
L = 0.13 * µ

PORTS = ("CIN", "COUT", "VDD", "VSS")


@h.module
class rl_cdld:
    CIN, COUT, VDD, VSS = h.Ports(4)
    Y1 = h.Signal()
    mp1 = LV_PMOS(IhpMosParams(w=W_P, l=L, ng=1, m=1))(d=Y1, g=CIN, s=VDD, b=VDD)
    mn1 = LV_NMOS(IhpMosParams(w=W_N, l=L, ng=1, m=1))(d=Y1, g=CIN, s=VSS, b=VSS)
    mp2 = LV_PMOS(IhpMosParams(w=W_P, l=L, ng=1, m=1))(d=COUT, g=Y1, s=VDD, b=VDD)
    mn2 = LV_NMOS(IhpMosParams(w=W_N, l=L, ng=1, m=1))(d=COUT, g=Y1, s=VSS, b=VSS)


CELL = rl_cdld
