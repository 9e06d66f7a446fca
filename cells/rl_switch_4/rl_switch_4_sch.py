"""rl_switch_4: a race-line switch of four times rl_switch's drive, schematic for LVS.

Sizing by trigger position (issue 15, the load compensation of Fig. 9 of "Race Logic
Architecture (RALA)"): the switches on a race line's early taps are stronger, so that
several later switches on the other line cannot discharge it faster than one earlier
switch discharges this one.  Four fingers of rl_switch's nMOS in parallel from the race
line RL to VSS, gates on the clock tap CLK.  Written by hand, not derived from the layout.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS

# Switch size: the one place to change it (the stick file must match: 4 fingers, total W).
W_FINGER = 0.50 * µ   # per finger, rl_switch's W
L_SWITCH = 0.13 * µ

PORTS = ("RL", "CLK", "VDD", "VSS")  # VDD: the slice rail, no device on it


@h.module
class rl_switch_4:
    RL, CLK, VDD, VSS = h.Ports(4)
    msw0 = LV_NMOS(IhpMosParams(w=W_FINGER, l=L_SWITCH, ng=1, m=1))(d=RL, g=CLK, s=VSS, b=VSS)
    msw1 = LV_NMOS(IhpMosParams(w=W_FINGER, l=L_SWITCH, ng=1, m=1))(d=RL, g=CLK, s=VSS, b=VSS)
    msw2 = LV_NMOS(IhpMosParams(w=W_FINGER, l=L_SWITCH, ng=1, m=1))(d=RL, g=CLK, s=VSS, b=VSS)
    msw3 = LV_NMOS(IhpMosParams(w=W_FINGER, l=L_SWITCH, ng=1, m=1))(d=RL, g=CLK, s=VSS, b=VSS)


CELL = rl_switch_4
