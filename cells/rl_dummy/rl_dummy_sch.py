"""rl_dummy: the race-line load of one off input switch (balanced race lines), schematic for LVS.

One nMOS MD, drain on the race line RL, gate and source at VSS: it never conducts.  At a tap
where the other race line carries a switch (rl_inswitch, rl_inswitchn, rl_inswitchn2: their
MI, W 0.50 / L 0.13, drain on RL) or the termination (rl_term: MT, W 0.50 / L 0.13), this
line carries the same drain, so both lines always carry the same drains and an input at 0
no longer loads one line only (issue 15).  CLK is the row's CDL line passing through the
cell: no device on it.  Written by hand, not derived from the layout.  Read by
omsticks.schematic.netlists.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS

W_D = 0.50 * µ     # the switches' MI (and rl_term's MT); the stick file must match
L_D = 0.13 * µ

PORTS = ("RL", "CLK", "VDD", "VSS")   # CLK: the row's line, passing; VDD: the slice rail


@h.module
class rl_dummy:
    RL, CLK, VDD, VSS = h.Ports(4)
    md = LV_NMOS(IhpMosParams(w=W_D, l=L_D, ng=1, m=1))(d=RL, g=VSS, s=VSS, b=VSS)


CELL = rl_dummy
