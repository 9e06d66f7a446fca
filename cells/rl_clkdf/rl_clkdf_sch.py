"""rl_clkdf: the start of a dual-rail clock distribution line, in the WTAC row of a race tile; schematic for LVS.

CLK (the tile's clock pin, also the WTAC's precharge line) makes the pair that starts the
chain: TOUT = CLK through two inverters (A: CLK -> X, B: X -> TOUT, three pMOS fingers) and
FOUT = !CLK through an always-on transmission gate (CLK -> Y, the nMOS gate on VDD, the pMOS
gate on VSS) and one inverter (C: Y -> FOUT, two nMOS fingers).  The gate stands in for
inverter A, so that TOUT rises and FOUT falls together when CLK rises.  The sizes are set
here, in one place; the stick file (rl_clkdf.stk, [devices]) must match.  Written by hand,
not derived from the layout.  Read by omsticks.schematic.netlists.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

L = 0.13 * µ
W_PA, W_NA = 0.60 * µ, 0.60 * µ   # inverter A: CLK -> X
W_PB, W_NB = 0.60 * µ, 0.50 * µ   # inverter B: X -> TOUT, three pMOS fingers of W_PB
W_PG, W_NG = 0.60 * µ, 0.60 * µ   # transmission gate CLK -> Y, always on
W_PC, W_NC = 0.40 * µ, 0.60 * µ   # inverter C: Y -> FOUT, two nMOS fingers of W_NC

PORTS = ("CLK", "TOUT", "FOUT", "VDD", "VSS")


def _p(w):
    return LV_PMOS(IhpMosParams(w=w, l=L, ng=1, m=1))


def _n(w):
    return LV_NMOS(IhpMosParams(w=w, l=L, ng=1, m=1))


@h.module
class rl_clkdf:
    CLK, TOUT, FOUT, VDD, VSS = h.Ports(5)
    X, Y = h.Signals(2)
    mpa = _p(W_PA)(d=X, g=CLK, s=VDD, b=VDD)
    mna = _n(W_NA)(d=X, g=CLK, s=VSS, b=VSS)
    mpb0 = _p(W_PB)(d=TOUT, g=X, s=VDD, b=VDD)
    mpb1 = _p(W_PB)(d=TOUT, g=X, s=VDD, b=VDD)
    mpb2 = _p(W_PB)(d=TOUT, g=X, s=VDD, b=VDD)
    mnb = _n(W_NB)(d=TOUT, g=X, s=VSS, b=VSS)
    mpg = _p(W_PG)(d=Y, g=VSS, s=CLK, b=VDD)
    mng = _n(W_NG)(d=Y, g=VDD, s=CLK, b=VSS)
    mpc = _p(W_PC)(d=FOUT, g=Y, s=VDD, b=VDD)
    mnc0 = _n(W_NC)(d=FOUT, g=Y, s=VSS, b=VSS)
    mnc1 = _n(W_NC)(d=FOUT, g=Y, s=VSS, b=VSS)


CELL = rl_clkdf
