"""rl_term_s: the weak termination of a sized race tile, schematic for LVS.

The termination input is always 1: two nMOS in series, MD (drain on the race line RL) and MS
(source at VSS), both gated by the last CDL tap CLK, discharge RL when the tap rises.  Each
is L 0.45 um, so the termination is weaker than a unit input switch (two L 0.13 nMOS in
series) and cannot beat an input that fired a tap earlier on the other line by its strength
(issue 15: sizing by trigger position).  Written by hand, not derived from the layout.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS

W = 0.50 * µ   # the stick file must match
L = 0.45 * µ

PORTS = ("RL", "CLK", "VDD", "VSS")  # VDD: the slice rail, no device on it


@h.module
class rl_term_s:
    RL, CLK, VDD, VSS = h.Ports(4)
    X = h.Signal()
    md = LV_NMOS(IhpMosParams(w=W, l=L, ng=1, m=1))(d=RL, g=CLK, s=X, b=VSS)
    ms = LV_NMOS(IhpMosParams(w=W, l=L, ng=1, m=1))(d=X, g=CLK, s=VSS, b=VSS)


CELL = rl_term_s
