"""rl_fille: the last site of a lane in a tap row: the CDL tap line from the left edge only (slice template, no device), schematic for LVS: no devices.

Ports CLK (the row's CDL tap line, from the left edge, stopping short of the right edge),
VDD, VSS: wires only.  This cell has no logic: its stated DC test (the bench) checks that
the extracted netlist joins no two of its ports; the tiles that use it are LVS-checked whole
(omsticks.tiles).  Written by hand, not derived from the layout.
"""
import hdl21 as h

PORTS = ('CLK', 'VDD', 'VSS')


@h.module
class rl_fille:
    CLK, VDD, VSS = h.Ports(3)


NO_DEVICES = True   # wires and rails only
CELL = rl_fille
