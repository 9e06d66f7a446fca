"""rl_pwr: the power column of a race tile (slice template), schematic for LVS: no devices.

Ports VDD and VSS: two Metal2 straps, each on its own rail.  This cell has no logic: its
stated DC test (the bench) checks that the extracted netlist draws no DC current from VDD to
VSS; the tiles that use it are LVS-checked whole (omsticks.tiles).  Written by hand, not
derived from the layout.
"""
import hdl21 as h

PORTS = ("VDD", "VSS")


@h.module
class rl_pwr:
    VDD, VSS = h.Ports(2)


NO_DEVICES = True   # straps and rails only
CELL = rl_pwr
