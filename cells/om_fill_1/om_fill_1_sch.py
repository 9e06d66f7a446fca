"""om_fill_1: fill cell, 1 site (row template), schematic for LVS: no devices.

Ports VDD and VSS only.  This cell has no logic: its stated DC test (the bench)
checks that the extracted netlist draws no DC current from VDD to VSS.

Written by hand, not derived from the layout.  Read by omsticks.schematic.netlists
(see its docstring for the rules).
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

L = 0.13 * µ

PORTS = ('VDD', 'VSS')


@h.module
class om_fill_1:
    VDD, VSS = h.Ports(2)


NO_DEVICES = True   # a fill cell: nothing but rails (and taps)
CELL = om_fill_1
