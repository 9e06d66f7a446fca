"""rl_inswitchn2: an input switch for two inputs at one CDL tap that fires when IN1 = 0 or
IN2 = 0, schematic for LVS.

The NAND2 MPA/MPB (parallel, VDD to Y) and MNA/MNB (series, Y to VSS) makes Y = !(IN1 & IN2)
= !IN1 | !IN2; MI (gate Y, on the line side) and MC (gate CLK, the row's CDL tap) in series
from the race line RL to VSS discharge the precharged line when the tap rises and either
input is 0: a wired-OR of two negated inputs at one tap (Rule 1 of "Race Logic Architecture
(RALA)": an input on the false line is negative logic; M-AND1 with SE(y) = SE(x)).  MNB and
MC share their VSS source.  Written by hand, not derived from the layout.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

W_SW = 0.50 * µ    # series switches; the stick file must match
W_N = 0.50 * µ     # NAND2
W_P = 0.50 * µ
L = 0.13 * µ

PORTS = ("RL", "IN1", "IN2", "CLK", "VDD", "VSS")


@h.module
class rl_inswitchn2:
    RL, IN1, IN2, CLK, VDD, VSS = h.Ports(6)
    Y, n, x = h.Signals(3)
    mpa = LV_PMOS(IhpMosParams(w=W_P, l=L, ng=1, m=1))(d=Y, g=IN1, s=VDD, b=VDD)
    mpb = LV_PMOS(IhpMosParams(w=W_P, l=L, ng=1, m=1))(d=Y, g=IN2, s=VDD, b=VDD)
    mna = LV_NMOS(IhpMosParams(w=W_N, l=L, ng=1, m=1))(d=Y, g=IN1, s=n, b=VSS)
    mnb = LV_NMOS(IhpMosParams(w=W_N, l=L, ng=1, m=1))(d=n, g=IN2, s=VSS, b=VSS)
    mi = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=RL, g=Y, s=x, b=VSS)
    mc = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=x, g=CLK, s=VSS, b=VSS)


CELL = rl_inswitchn2
