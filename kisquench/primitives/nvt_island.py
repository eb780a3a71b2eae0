"""Native cascode island."""

from .. import netlist
from ..placer import Floorplan
from . import main

# the native cascode and its thick twin, each in its own p+ ring
ROWS = [[["XMCAS"], ["XMTW"]]]


def build(schematic, gds):
    """Lay out the nvt_island cell of schematic into gds."""
    subckt = netlist.read(schematic, "nvt_island")
    return Floorplan(subckt, ROWS).build(gds)


if __name__ == "__main__":
    main(build, "nvt_island")
