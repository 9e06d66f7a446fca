"""rl_inswitchn_4: an input switch that fires on IN = 0, of four times rl_inswitchn's drive,
schematic for LVS.

Sizing by trigger position (issue 15): the one-input switch of a race's early taps is
stronger.  rl_inswitchn's inverter MPI/MNI makes INB = !IN; four stacks in parallel from the
race line RL to VSS, MI1..MI4 (gates on INB, on the line side, each pair sharing one drain on
RL) and MC1..MC4 (gates on CLK, the row's CDL tap), discharge the precharged line when the tap
rises and IN is 0 (Rule 1 of "Race Logic Architecture (RALA)": an input on the false line is
negative logic).  Written by hand, not derived from the layout.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

W_SW = 0.50 * µ    # the four series switches; the stick file must match
W_N = 0.50 * µ     # inverter
W_P = 0.50 * µ
L = 0.13 * µ

PORTS = ("RL", "IN", "CLK", "VDD", "VSS")


@h.module
class rl_inswitchn_4:
    RL, IN, CLK, VDD, VSS = h.Ports(5)
    INB, x1, x2, x3, x4 = h.Signals(5)
    mpi = LV_PMOS(IhpMosParams(w=W_P, l=L, ng=1, m=1))(d=INB, g=IN, s=VDD, b=VDD)
    mni = LV_NMOS(IhpMosParams(w=W_N, l=L, ng=1, m=1))(d=INB, g=IN, s=VSS, b=VSS)
    mi1 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=RL, g=INB, s=x1, b=VSS)
    mc1 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=x1, g=CLK, s=VSS, b=VSS)
    mi2 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=RL, g=INB, s=x2, b=VSS)
    mc2 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=x2, g=CLK, s=VSS, b=VSS)
    mi3 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=RL, g=INB, s=x3, b=VSS)
    mc3 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=x3, g=CLK, s=VSS, b=VSS)
    mi4 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=RL, g=INB, s=x4, b=VSS)
    mc4 = LV_NMOS(IhpMosParams(w=W_SW, l=L, ng=1, m=1))(d=x4, g=CLK, s=VSS, b=VSS)


CELL = rl_inswitchn_4
