"""om_tielo: tie low LO = 0, schematic for LVS.

A diode-connected pMOS (gate = drain = X) holds X at VDD; the nMOS gated by X
holds LO at VSS.

Written by hand, not derived from the layout.  Read by omsticks.schematic.netlists
(see its docstring for the rules).
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

L = 0.13 * µ
W_N = 0.60 * µ
W_P = 0.60 * µ

PORTS = ('LO', 'VDD', 'VSS')


@h.module
class om_tielo:
    LO, VDD, VSS = h.Ports(3)
    X = h.Signal()
    mp0 = LV_PMOS(IhpMosParams(w=W_P, l=L, ng=1, m=1))(d=X, g=X, s=VDD, b=VDD)
    mn0 = LV_NMOS(IhpMosParams(w=W_N, l=L, ng=1, m=1))(d=LO, g=X, s=VSS, b=VSS)


CELL = om_tielo
