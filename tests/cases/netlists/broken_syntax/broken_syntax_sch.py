"""Damaged schematic: a syntax error on line 9 (missing closing parenthesis)."""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS
PORTS = ("RL", "CLK", "VSS")
@h.module
class broken_syntax:
    RL, CLK, VSS = h.Ports(3
    msw = LV_NMOS(IhpMosParams(w=0.5 * µ, l=0.13 * µ))(d=RL, g=CLK, s=VSS, b=VSS)
CELL = broken_syntax
