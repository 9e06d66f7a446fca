"""om_tiehi: tie high HI = 1, schematic for LVS.

A diode-connected nMOS (gate = drain = X) holds X at VSS; the pMOS gated by X
holds HI at VDD.  No gate of the cell connects to a rail, so a transient on the
rails cannot reach a driven gate through HI.

Written by hand, not derived from the layout.  Read by omsticks.schematic.netlists
(see its docstring for the rules).
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

L = 0.13 * µ
W_N = 0.40 * µ
W_P = 0.90 * µ

PORTS = ('HI', 'VDD', 'VSS')


@h.module
class om_tiehi:
    HI, VDD, VSS = h.Ports(3)
    X = h.Signal()
    mn0 = LV_NMOS(IhpMosParams(w=W_N, l=L, ng=1, m=1))(d=X, g=X, s=VSS, b=VSS)
    mp0 = LV_PMOS(IhpMosParams(w=W_P, l=L, ng=1, m=1))(d=HI, g=X, s=VDD, b=VDD)


CELL = om_tiehi
