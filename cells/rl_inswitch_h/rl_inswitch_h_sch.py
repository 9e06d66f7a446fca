"""rl_inswitch_h: an input switch of a race tile of about half rl_inswitch's drive, schematic for LVS.

Two nMOS in series from the race line RL to VSS: MI (gate IN, the input variable, on the line
side) and MC (gate CLK, the row's CDL tap).  When the tap rises and IN is 1 the switch
discharges the precharged race line, more slowly than rl_inswitch: both nMOS have L 0.45, the third
switch size of a tile's ``size`` line (0.5; issue 15) (Fig. 1(c) of "Race Logic Architecture (RALA): A Novel
Logic Concept Using the Race Scheme of Input Variables").  Written by hand, not derived from
the layout.  Read by omsticks.schematic.netlists.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

W_SW = 0.50 * µ    # both switches; the stick file must match
L = 0.45 * µ      # both switches; the stick file must match

PORTS = ("RL", "IN", "CLK", "VDD", "VSS")   # VDD: the slice rail, no device on it


@h.module
class rl_inswitch_h:
    RL, IN, CLK, VDD, VSS = h.Ports(5)
    x = h.Signal()
    mi = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=RL, g=IN, s=x, b=VSS)
    mc = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=x, g=CLK, s=VSS, b=VSS)


CELL = rl_inswitch_h
