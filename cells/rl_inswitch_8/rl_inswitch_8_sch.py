"""rl_inswitch_8: an input switch of eight times rl_inswitch's drive, schematic for LVS.

Eight stacks of rl_inswitch's in parallel from the race line RL to VSS: MIk (gate IN, the input
variable, on the line side) and MCk (gate CLK, the row's CDL tap) in series, k = 1..8.  When
the tap rises and IN is 1 all eight discharge the precharged race line: the first tap of a
tile's ``size 8 ...`` line (sizing by trigger position, issue 15).  Written by hand, not
derived from the layout.  Read by omsticks.schematic.netlists.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS

W_SW = 0.50 * µ    # all sixteen switches, rl_inswitch's; the stick file must match
L = 0.13 * µ

PORTS = ("RL", "IN", "CLK", "VDD", "VSS")   # VDD: the slice rail, no device on it


def _n():
    return LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))


@h.module
class rl_inswitch_8:
    RL, IN, CLK, VDD, VSS = h.Ports(5)
    x1, x2, x3, x4, x5, x6, x7, x8 = h.Signals(8)
    mi1 = _n()(d=RL, g=IN, s=x1, b=VSS)
    mc1 = _n()(d=x1, g=CLK, s=VSS, b=VSS)
    mi2 = _n()(d=RL, g=IN, s=x2, b=VSS)
    mc2 = _n()(d=x2, g=CLK, s=VSS, b=VSS)
    mi3 = _n()(d=RL, g=IN, s=x3, b=VSS)
    mc3 = _n()(d=x3, g=CLK, s=VSS, b=VSS)
    mi4 = _n()(d=RL, g=IN, s=x4, b=VSS)
    mc4 = _n()(d=x4, g=CLK, s=VSS, b=VSS)
    mi5 = _n()(d=RL, g=IN, s=x5, b=VSS)
    mc5 = _n()(d=x5, g=CLK, s=VSS, b=VSS)
    mi6 = _n()(d=RL, g=IN, s=x6, b=VSS)
    mc6 = _n()(d=x6, g=CLK, s=VSS, b=VSS)
    mi7 = _n()(d=RL, g=IN, s=x7, b=VSS)
    mc7 = _n()(d=x7, g=CLK, s=VSS, b=VSS)
    mi8 = _n()(d=RL, g=IN, s=x8, b=VSS)
    mc8 = _n()(d=x8, g=CLK, s=VSS, b=VSS)


CELL = rl_inswitch_8
