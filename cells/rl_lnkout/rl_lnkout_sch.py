"""rl_lnkout: the right end of the link row: the lines CO and CB onto the tile's OUT and OUTB pins (slice template, no device), schematic for LVS: no devices.

Ports OUT (the CO line and its Metal2 pin, one net), OUTB (the CB line and its Metal2 pin),
VDD, VSS: wires only.  This cell has no logic: its stated DC test (the bench) checks that
the extracted netlist joins no two of its ports; the tiles that use it are LVS-checked whole
(omsticks.tiles).  Written by hand, not derived from the layout.
"""
import hdl21 as h

PORTS = ('OUT', 'OUTB', 'VDD', 'VSS')


@h.module
class rl_lnkout:
    OUT, OUTB, VDD, VSS = h.Ports(4)


NO_DEVICES = True   # wires and rails only
CELL = rl_lnkout
