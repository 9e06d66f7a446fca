"""rl_inswitch_2: an input switch of twice rl_inswitch's drive, schematic for LVS.

Sizing by trigger position (issue 15): the one-input switch of a race's early taps is
stronger.  Two of rl_inswitch's stacks in parallel from the race line RL to VSS: MI1 and MI2
(gates on IN, the input variable, on the line side, one shared drain on RL) and MC1 and MC2
(gates on CLK, the row's CDL tap).  When the tap rises and IN is 1 both stacks discharge the
precharged race line.  Written by hand, not derived from the layout.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS

W_SW = 0.50 * µ    # all four switches, rl_inswitch's; the stick file must match
L = 0.13 * µ

PORTS = ("RL", "IN", "CLK", "VDD", "VSS")   # VDD: the slice rail, no device on it


@h.module
class rl_inswitch_2:
    RL, IN, CLK, VDD, VSS = h.Ports(5)
    x1, x2 = h.Signals(2)
    mi1 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=RL, g=IN, s=x1, b=VSS)
    mc1 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=x1, g=CLK, s=VSS, b=VSS)
    mi2 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=RL, g=IN, s=x2, b=VSS)
    mc2 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=x2, g=CLK, s=VSS, b=VSS)


CELL = rl_inswitch_2
