"""om_buf_1: periphery buffer Y = A, drive 1, schematic for LVS.

Stage 1 (nMOS 0.60 um, pMOS 0.90 um) drives the inner node Z; stage 2 is
1 finger of nMOS 0.60 um and pMOS 0.90 um.

Written by hand, not derived from the layout.  Read by omsticks.schematic.netlists
(see its docstring for the rules).
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

L = 0.13 * µ
W_N1 = 0.60 * µ
W_P1 = 0.90 * µ
W_N2 = 0.60 * µ   # per finger
W_P2 = 0.90 * µ   # per finger

PORTS = ('A', 'Y', 'VDD', 'VSS')


@h.module
class om_buf_1:
    A, Y, VDD, VSS = h.Ports(4)
    Z = h.Signal()
    mna0 = LV_NMOS(IhpMosParams(w=W_N1, l=L, ng=1, m=1))(d=Z, g=A, s=VSS, b=VSS)
    mpa0 = LV_PMOS(IhpMosParams(w=W_P1, l=L, ng=1, m=1))(d=Z, g=A, s=VDD, b=VDD)
    mnb0 = LV_NMOS(IhpMosParams(w=W_N2, l=L, ng=1, m=1))(d=Y, g=Z, s=VSS, b=VSS)
    mpb0 = LV_PMOS(IhpMosParams(w=W_P2, l=L, ng=1, m=1))(d=Y, g=Z, s=VDD, b=VDD)


CELL = om_buf_1
