"""Differential current switch layout."""

from .. import netlist
from ..placer import Floorplan
from . import main

ROWS = [[["XM1", "XM2"]]]


def build(schematic, gds):
    """Lay out the switch pair of schematic, M1 then M2 on one n-well and tap, into gds."""
    subckt = netlist.read(schematic, "current_switch")
    return Floorplan(subckt, ROWS).build(gds)


if __name__ == "__main__":
    main(build, "current_switch")
