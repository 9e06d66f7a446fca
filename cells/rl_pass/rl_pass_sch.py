"""rl_pass: a race line through a tap row of a race tile (slice template, no device), schematic for LVS: no devices.

Ports RL, CLK, VDD, VSS: wires only.  This cell has no logic: its stated DC test (the bench)
checks that the extracted netlist draws no DC current from VDD to VSS; the tiles that use it
are LVS-checked whole (omsticks.tiles).  Written by hand, not derived from the layout.
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

PORTS = ('RL', 'CLK', 'VDD', 'VSS')


@h.module
class rl_pass:
    RL, CLK, VDD, VSS = h.Ports(4)


NO_DEVICES = True   # wires and rails only
CELL = rl_pass
