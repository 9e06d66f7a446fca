"""rl_dummy8: the race-line load of an off rl_inswitch_8, schematic for LVS.

Eight nMOS, gates and sources at VSS (they never conduct), four pairs each sharing one drain on
the race line RL, as rl_inswitch_8's line-side switches share theirs: in a balanced race tile
(issue 15) it stands on the line without a switch in a tap row whose switch is rl_inswitch_8
or rl_inswitchn_8, so both lines carry the same drains.  Written by hand, not derived from
the layout.  Read by omsticks.schematic.netlists.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS

W_D = 0.50 * µ     # rl_inswitch_8's MI1..MI8; the stick file must match
L_D = 0.13 * µ

PORTS = ("RL", "CLK", "VDD", "VSS")   # CLK: the row's line, passing; VDD: the slice rail


def _n():
    return LV_NMOS(IhpMosParams(w=W_D, l=L_D, ng=1, m=1))


@h.module
class rl_dummy8:
    RL, CLK, VDD, VSS = h.Ports(4)
    md1 = _n()(d=RL, g=VSS, s=VSS, b=VSS)
    md2 = _n()(d=RL, g=VSS, s=VSS, b=VSS)
    md3 = _n()(d=RL, g=VSS, s=VSS, b=VSS)
    md4 = _n()(d=RL, g=VSS, s=VSS, b=VSS)
    md5 = _n()(d=RL, g=VSS, s=VSS, b=VSS)
    md6 = _n()(d=RL, g=VSS, s=VSS, b=VSS)
    md7 = _n()(d=RL, g=VSS, s=VSS, b=VSS)
    md8 = _n()(d=RL, g=VSS, s=VSS, b=VSS)


CELL = rl_dummy8
