"""rl_switch_w: the weak termination switch for the flipped rows of a race tile, schematic for LVS.

rl_term_w's nMOS (narrower and longer than rl_term's, so that the last switch of a race is
weaker than the input switches before it; issue 15, sizing by trigger position): the
termination input is always 1, MT discharges the terminated race line RL when the last CDL
tap CLK rises.  Its race line runs edge to edge as rl_switch's does, for a flipped row.
Written by hand, not derived from the layout.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS

W_TERM = 0.40 * µ   # rl_term_w's; the stick file must match
L_TERM = 0.26 * µ

PORTS = ("RL", "CLK", "VDD", "VSS")  # VDD: the slice rail, no device on it


@h.module
class rl_switch_w:
    RL, CLK, VDD, VSS = h.Ports(4)
    mt = LV_NMOS(IhpMosParams(w=W_TERM, l=L_TERM, ng=1, m=1))(d=RL, g=CLK, s=VSS, b=VSS)


CELL = rl_switch_w
