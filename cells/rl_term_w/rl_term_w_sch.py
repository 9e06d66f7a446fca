"""rl_term_w: a weaker termination switch at the end of a race-logic bit column, schematic for LVS.

As rl_term (the termination input is always 1: the nMOS MT discharges the terminated race
line RL when the last clock-distribution tap CLK rises), but narrower and longer, so that
the last switch of a race is weaker than the input switches before it (issue 15: sizing by
trigger position, the load compensation of Fig. 9 of "Race Logic Architecture (RALA)").
Written by hand, not derived from the layout.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS

W_TERM = 0.40 * µ   # the stick file must match
L_TERM = 0.26 * µ

PORTS = ("RL", "CLK", "VDD", "VSS")  # VDD: the slice rail, no device on it


@h.module
class rl_term_w:
    RL, CLK, VDD, VSS = h.Ports(4)
    mt = LV_NMOS(IhpMosParams(w=W_TERM, l=L_TERM, ng=1, m=1))(d=RL, g=CLK, s=VSS, b=VSS)


CELL = rl_term_w
