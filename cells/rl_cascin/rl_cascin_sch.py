"""rl_cascin: the cascade entry in the WTAC row: TRIG up to the next CDL, CLK across (slice template, no device), schematic for LVS: no devices.

Ports TRIG (Metal2, bottom edge to top edge), CLK (the WTAC row's precharge clock line, left
edge to right edge, not joined to TRIG), VDD, VSS: wires only.  This cell has no logic: its stated DC test (the bench) checks that
the extracted netlist joins no two of its ports; the tiles that use it are LVS-checked whole
(omsticks.tiles).  Written by hand, not derived from the layout.
"""
import hdl21 as h

PORTS = ('TRIG', 'CLK', 'VDD', 'VSS')


@h.module
class rl_cascin:
    TRIG, CLK, VDD, VSS = h.Ports(4)


NO_DEVICES = True   # wires and rails only
CELL = rl_cascin
