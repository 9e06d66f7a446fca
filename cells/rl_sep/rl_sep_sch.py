"""rl_sep: one site of the link row of a cascaded race tile that carries no line: the rails alone (slice template, no device), schematic for LVS: no devices.

Ports VDD, VSS: the rails only.  This cell has no logic: its stated DC test (the bench) checks that
the extracted netlist joins no two of its ports; the tiles that use it are LVS-checked whole
(omsticks.tiles).  Written by hand, not derived from the layout.
"""
import hdl21 as h

PORTS = ('VDD', 'VSS')


@h.module
class rl_sep:
    VDD, VSS = h.Ports(2)


NO_DEVICES = True   # wires and rails only
CELL = rl_sep
