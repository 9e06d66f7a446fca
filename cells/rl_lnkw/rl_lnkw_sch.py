"""rl_lnkw: the link row under the first lane's WTAC: OUT and OUTB onto the lines CO and CB (slice template, no device), schematic for LVS: no devices.

Ports OUT (the WTAC's OUT on Metal2 and the CO line it starts: one net) and OUTB (likewise
on the CB line), VDD, VSS: wires only.  This cell has no logic: its stated DC test (the bench) checks that
the extracted netlist joins no two of its ports; the tiles that use it are LVS-checked whole
(omsticks.tiles).  Written by hand, not derived from the layout.
"""
import hdl21 as h

PORTS = ('OUT', 'OUTB', 'VDD', 'VSS')


@h.module
class rl_lnkw:
    OUT, OUTB, VDD, VSS = h.Ports(4)


NO_DEVICES = True   # wires and rails only
CELL = rl_lnkw
