"""Resistor string layout."""

from .. import netlist
from ..placer import Floorplan
from . import main

ROWS = [[["XR0", "XR1", "XR2"]]]


def build(schematic, gds):
    """Lay out the three res_high_po units of schematic side by side on one substrate tap, into gds."""
    subckt = netlist.read(schematic, "res_string")
    return Floorplan(subckt, ROWS).build(gds)


if __name__ == "__main__":
    main(build, "res_string")
