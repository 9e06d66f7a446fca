"""Damaged schematic: sizes written without units (w=0.5 is 0.5 m)."""
import hdl21 as h
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS
PORTS = ("RL", "CLK", "VSS")
@h.module
class no_units:
    RL, CLK, VSS = h.Ports(3)
    msw = LV_NMOS(IhpMosParams(w=0.5, l=0.13))(d=RL, g=CLK, s=VSS, b=VSS)
CELL = no_units
