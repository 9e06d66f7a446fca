"""rl_inswitchn_h: an input switch that fires on IN = 0, of about half rl_inswitchn's drive,
schematic for LVS.  The two series switches have L 0.45 (the third size of a tile's ``size``
line, 0.5; issue 15); the inverter keeps L 0.13.

The inverter MPI/MNI makes INB = !IN; MI (gate INB, on the line side) and MC (gate CLK, the
row's CDL tap) in series from the race line RL to VSS discharge the precharged line when the
tap rises and IN is 0: Rule 1 of "Race Logic Architecture (RALA)" (an input on the false line
is negative logic).  Written by hand, not derived from the layout.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

W_SW = 0.50 * µ    # series switches; the stick file must match
W_N = 0.50 * µ     # inverter
W_P = 0.50 * µ
L = 0.13 * µ       # inverter
L_SW = 0.45 * µ    # series switches; the stick file must match

PORTS = ("RL", "IN", "CLK", "VDD", "VSS")


@h.module
class rl_inswitchn_h:
    RL, IN, CLK, VDD, VSS = h.Ports(5)
    INB, x = h.Signals(2)
    mpi = LV_PMOS(IhpMosParams(w=W_P, l=L, ng=1, m=1))(d=INB, g=IN, s=VDD, b=VDD)
    mni = LV_NMOS(IhpMosParams(w=W_N, l=L, ng=1, m=1))(d=INB, g=IN, s=VSS, b=VSS)
    mi = LV_NMOS(IhpMosParams(w=W_SW, l=L_SW, ng=1, m=1))(d=RL, g=INB, s=x, b=VSS)
    mc = LV_NMOS(IhpMosParams(w=W_SW, l=L_SW, ng=1, m=1))(d=x, g=CLK, s=VSS, b=VSS)


CELL = rl_inswitchn_h
