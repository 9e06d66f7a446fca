"""rl_lnkga: the AND-cascade link under lane k+1's WTAC in a cascaded race tile; schematic for LVS.

A static AND2, a NAND2 (mpa/mpb in parallel, mna/mnb in series, COI's on the VSS side) to the inner net X1 and an
inverter mpi/mni: COO = COI & OUT (M-AND3: the result is 1 only if the result so far is 1 and race logic k+1 gives 1); OUTB passes onto the CB line (one net: the port OUTB), and CB from the left does not enter.  Written by hand, not derived from the layout.  Read by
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

PORTS = ("COI", "OUT", "OUTB", "COO", "VDD", "VSS")   # OUTB: a wire from its Metal2 to its line, no device on it


@h.module
class rl_lnkga:
    COI, OUT, OUTB, COO, VDD, VSS = h.Ports(6)
    X1 = h.Signal()
    mid = h.Signal()
    mpa = LV_PMOS(IhpMosParams(w=W_PN, l=L, ng=1, m=1))(d=X1, g=COI, s=VDD, b=VDD)
    mpb = LV_PMOS(IhpMosParams(w=W_PN, l=L, ng=1, m=1))(d=X1, g=OUT, s=VDD, b=VDD)
    mna = LV_NMOS(IhpMosParams(w=W_NN, l=L, ng=1, m=1))(d=mid, g=COI, s=VSS, b=VSS)
    mnb = LV_NMOS(IhpMosParams(w=W_NN, l=L, ng=1, m=1))(d=X1, g=OUT, s=mid, b=VSS)
    mpi = LV_PMOS(IhpMosParams(w=W_PI, l=L, ng=1, m=1))(d=COO, g=X1, s=VDD, b=VDD)
    mni = LV_NMOS(IhpMosParams(w=W_NI, l=L, ng=1, m=1))(d=COO, g=X1, s=VSS, b=VSS)


CELL = rl_lnkga
