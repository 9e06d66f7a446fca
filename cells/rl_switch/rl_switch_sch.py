"""rl_switch: the Lab 1 race-logic switch bitcell (a ROM bit), schematic for LVS.

A clock-gated nMOS on a race line: when the clock tap CLK rises, the switch
discharges the precharged race line RL to VSS.  Written by hand, not derived
from the layout.  Read by omsticks.schematic.netlists (see its docstring for the rules).
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS

# Switch size: the one place to change it (the layout must match).
W_SWITCH = 0.50 * µ
L_SWITCH = 0.13 * µ

PORTS = ("RL", "CLK", "VDD", "VSS")  # VDD: the slice rail, no device on it


@h.module
class rl_switch:
    RL, CLK, VDD, VSS = h.Ports(4)
    msw = LV_NMOS(IhpMosParams(w=W_SWITCH, l=L_SWITCH, ng=1, m=1))(d=RL, g=CLK, s=VSS, b=VSS)


CELL = rl_switch
