"""rl_lnkgo: the OR-cascade link under lane k+1's WTAC in a cascaded race tile; schematic for LVS.

A static AND2, a NAND2 (mpa/mpb in parallel, mna/mnb in series, OUTB's on the VSS side) to the inner net X1 and an
inverter mpi/mni: CBO = CBI & OUTB (M-OR3: the result is 0 only if the result so far is 0 and race logic k+1 gives 0); OUT passes onto the CO line (one net: the port OUT), and CO from the left does not enter.  Written by hand, not derived from the layout.  Read by
omsticks.schematic.netlists.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

W_PN = 0.50 * µ   # NAND2 pMOS; the stick file must match
W_NN = 0.50 * µ   # NAND2 nMOS (in series)
W_PI = 0.60 * µ   # inverter pMOS
W_NI = 0.50 * µ   # inverter nMOS
L = 0.13 * µ

PORTS = ("CBI", "OUT", "OUTB", "CBO", "VDD", "VSS")   # OUT: a wire from its Metal2 to its line, no device on it


@h.module
class rl_lnkgo:
    CBI, OUT, OUTB, CBO, VDD, VSS = h.Ports(6)
    X1 = h.Signal()
    mid = h.Signal()
    mpa = LV_PMOS(IhpMosParams(w=W_PN, l=L, ng=1, m=1))(d=X1, g=CBI, s=VDD, b=VDD)
    mpb = LV_PMOS(IhpMosParams(w=W_PN, l=L, ng=1, m=1))(d=X1, g=OUTB, s=VDD, b=VDD)
    mna = LV_NMOS(IhpMosParams(w=W_NN, l=L, ng=1, m=1))(d=X1, g=CBI, s=mid, b=VSS)
    mnb = LV_NMOS(IhpMosParams(w=W_NN, l=L, ng=1, m=1))(d=mid, g=OUTB, s=VSS, b=VSS)
    mpi = LV_PMOS(IhpMosParams(w=W_PI, l=L, ng=1, m=1))(d=CBO, g=X1, s=VDD, b=VDD)
    mni = LV_NMOS(IhpMosParams(w=W_NI, l=L, ng=1, m=1))(d=CBO, g=X1, s=VSS, b=VSS)


CELL = rl_lnkgo
