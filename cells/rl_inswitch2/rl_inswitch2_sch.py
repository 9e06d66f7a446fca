"""rl_inswitch2: an input switch for two inputs at one CDL tap, schematic for LVS.

Two series stacks in parallel from the race line RL to VSS, each like rl_inswitch's: MI1
(gate IN1, on the line side) and MC1 (gate CLK, the row's CDL tap), and MI2 (gate IN2) and
MC2 (gate CLK).  When the tap rises and IN1 or IN2 is 1 the switch discharges the
precharged race line: a wired-OR of two inputs at one tap (M-OR1 / M-AND1 of "Race Logic
Architecture (RALA)" with SE(y) = SE(x)).  Written by hand, not derived from the layout.
Read by omsticks.schematic.netlists.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

W_SW = 0.50 * µ    # all four switches; the stick file must match
L = 0.13 * µ

PORTS = ("RL", "IN1", "IN2", "CLK", "VDD", "VSS")   # VDD: the slice rail, no device on it


@h.module
class rl_inswitch2:
    RL, IN1, IN2, CLK, VDD, VSS = h.Ports(6)
    x1, x2 = h.Signals(2)
    mi1 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=RL, g=IN1, s=x1, b=VSS)
    mc1 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=x1, g=CLK, s=VSS, b=VSS)
    mi2 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=RL, g=IN2, s=x2, b=VSS)
    mc2 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=x2, g=CLK, s=VSS, b=VSS)


CELL = rl_inswitch2
