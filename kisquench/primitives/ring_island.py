"""Ring island demonstration cell."""

from .. import netlist
from ..placer import Floorplan
from . import main

ROWS = [[["XM1"], ["XM2"]]]


def build(schematic, gds):
    """Lay out the ring_island demonstration cell, each thick device in its own ring."""
    subckt = netlist.read(schematic, "ring_island")
    return Floorplan(subckt, ROWS).build(gds)


if __name__ == "__main__":
    main(build, "ring_island")
