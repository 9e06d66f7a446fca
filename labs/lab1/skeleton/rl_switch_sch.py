"""rl_switch: Lab 1 switch bitcell, your schematic (the LVS reference you sign).

TODO: add the switch: an LV_NMOS, W = 0.50 um, L = 0.13 um, drain on RL, gate on
CLK, source and bulk on VSS.  Keep the cell name and PORTS as they are.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS

PORTS = ("RL", "CLK", "VDD", "VSS")


@h.module
class rl_switch:
    RL, CLK, VDD, VSS = h.Ports(4)
    # msw = LV_NMOS(IhpMosParams(w=..., l=..., ng=1, m=1))(d=..., g=..., s=..., b=...)


CELL = rl_switch
