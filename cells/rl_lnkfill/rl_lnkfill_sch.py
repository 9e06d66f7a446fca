"""rl_lnkfill: one site of the link row of a cascaded race tile: the lines CO and CB and the rails (slice template, no device), schematic for LVS: no devices.

Ports CO, CB (the two link-row lines, edge to edge), VDD, VSS: wires only.  This cell has no logic: its stated DC test (the bench) checks that
the extracted netlist joins no two of its ports; the tiles that use it are LVS-checked whole
(omsticks.tiles).  Written by hand, not derived from the layout.
"""
import hdl21 as h

PORTS = ('CO', 'CB', 'VDD', 'VSS')


@h.module
class rl_lnkfill:
    CO, CB, VDD, VSS = h.Ports(4)


NO_DEVICES = True   # wires and rails only
CELL = rl_lnkfill
