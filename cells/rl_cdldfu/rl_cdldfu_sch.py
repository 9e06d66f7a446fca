"""rl_cdldfu: one tap of a dual-rail clock distribution line, one inverter a tap, drawn for the plain rows of a race tile (TIN and FIN at the bottom edge, TOUT and FOUT at the top edge); schematic for LVS.

Two inverters with crossed rails: TOUT = !FIN (the true rail's inverter, skewed up: six pMOS
fingers, one narrow nMOS; TOUT is the row's clock line, the gates of its switches) and FOUT =
!TIN (the false rail's, skewed down: six nMOS fingers, one narrow pMOS).  In a chain started by
TIN rising and FIN falling (rl_clkdf), each TOUT rises one inverter delay after the TIN before
it.  The sizes are set here, in one place; the stick file (rl_cdldfu.stk, [devices]) must match.
Written by hand, not derived from the layout.  Read by omsticks.schematic.netlists.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

L = 0.13 * µ
W_PT = 1.05 * µ   # true rail's inverter (drives TOUT, the switch gates): 6 pMOS fingers of this
W_NT = 0.50 * µ   # ... and one narrow nMOS (TOUT falls only at the reset)
W_PF = 0.50 * µ   # false rail's inverter (drives FOUT, the next true inverter's gates): one narrow pMOS
W_NF = 0.60 * µ   # ... and 6 nMOS fingers of this

PORTS = ("TIN", "FIN", "TOUT", "FOUT", "VDD", "VSS")


@h.module
class rl_cdldfu:
    TIN, FIN, TOUT, FOUT, VDD, VSS = h.Ports(6)
    mpt0 = LV_PMOS(IhpMosParams(w=W_PT, l=L, ng=1, m=1))(d=TOUT, g=FIN, s=VDD, b=VDD)
    mpt1 = LV_PMOS(IhpMosParams(w=W_PT, l=L, ng=1, m=1))(d=TOUT, g=FIN, s=VDD, b=VDD)
    mpt2 = LV_PMOS(IhpMosParams(w=W_PT, l=L, ng=1, m=1))(d=TOUT, g=FIN, s=VDD, b=VDD)
    mpt3 = LV_PMOS(IhpMosParams(w=W_PT, l=L, ng=1, m=1))(d=TOUT, g=FIN, s=VDD, b=VDD)
    mpt4 = LV_PMOS(IhpMosParams(w=W_PT, l=L, ng=1, m=1))(d=TOUT, g=FIN, s=VDD, b=VDD)
    mpt5 = LV_PMOS(IhpMosParams(w=W_PT, l=L, ng=1, m=1))(d=TOUT, g=FIN, s=VDD, b=VDD)
    mnt = LV_NMOS(IhpMosParams(w=W_NT, l=L, ng=1, m=1))(d=TOUT, g=FIN, s=VSS, b=VSS)
    mpf = LV_PMOS(IhpMosParams(w=W_PF, l=L, ng=1, m=1))(d=FOUT, g=TIN, s=VDD, b=VDD)
    mnf0 = LV_NMOS(IhpMosParams(w=W_NF, l=L, ng=1, m=1))(d=FOUT, g=TIN, s=VSS, b=VSS)
    mnf1 = LV_NMOS(IhpMosParams(w=W_NF, l=L, ng=1, m=1))(d=FOUT, g=TIN, s=VSS, b=VSS)
    mnf2 = LV_NMOS(IhpMosParams(w=W_NF, l=L, ng=1, m=1))(d=FOUT, g=TIN, s=VSS, b=VSS)
    mnf3 = LV_NMOS(IhpMosParams(w=W_NF, l=L, ng=1, m=1))(d=FOUT, g=TIN, s=VSS, b=VSS)
    mnf4 = LV_NMOS(IhpMosParams(w=W_NF, l=L, ng=1, m=1))(d=FOUT, g=TIN, s=VSS, b=VSS)
    mnf5 = LV_NMOS(IhpMosParams(w=W_NF, l=L, ng=1, m=1))(d=FOUT, g=TIN, s=VSS, b=VSS)


CELL = rl_cdldfu
