"""Damaged schematic: a name error on line 10 (W_SW is never defined)."""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS
PORTS = ("RL", "CLK", "VSS")
@h.module
class runtime_error:
    RL, CLK, VSS = h.Ports(3)
    msw = LV_NMOS(IhpMosParams(w=W_SW, l=0.13 * µ))(d=RL, g=CLK, s=VSS, b=VSS)
CELL = runtime_error
