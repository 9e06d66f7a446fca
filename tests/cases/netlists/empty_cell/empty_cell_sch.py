"""Damaged schematic: ports but no devices."""
import hdl21 as h
PORTS = ("A", "VSS")
@h.module
class empty_cell:
    A, VSS = h.Ports(2)
CELL = empty_cell
