"""rl_dummy2: the race-line load of an off rl_inswitch2 (balanced race lines), schematic for LVS.

Two nMOS MD1 and MD2 sharing their drain on the race line RL, gates and sources at VSS: they
never conduct.  rl_inswitch2 puts two drains on RL (its MI1 and MI2, W 0.50 / L 0.13 each,
sharing one diffusion and contact between their gates); at a tap where the other race line
carries rl_inswitch2, this line carries the same pair.  CLK is the row's CDL line passing
through the cell: no device on it.  Written by hand, not derived from the layout.  Read by
omsticks.schematic.netlists.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS

W_D = 0.50 * µ     # rl_inswitch2's MI1 and MI2; the stick file must match
L_D = 0.13 * µ

PORTS = ("RL", "CLK", "VDD", "VSS")   # CLK: the row's line, passing; VDD: the slice rail


@h.module
class rl_dummy2:
    RL, CLK, VDD, VSS = h.Ports(4)
    md1 = LV_NMOS(IhpMosParams(w=W_D, l=L_D, ng=1, m=1))(d=RL, g=VSS, s=VSS, b=VSS)
    md2 = LV_NMOS(IhpMosParams(w=W_D, l=L_D, ng=1, m=1))(d=RL, g=VSS, s=VSS, b=VSS)


CELL = rl_dummy2
