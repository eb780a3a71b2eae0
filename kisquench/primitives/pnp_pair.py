"""Bipolar pair layout."""

from .. import netlist
from ..placer import Floorplan
from . import main

ROWS = [[["XQ1", "XQ2"]]]


def build(schematic, gds):
    """Lay out the two pnp_05v5 of schematic side by side, into gds."""
    subckt = netlist.read(schematic, "pnp_pair")
    return Floorplan(subckt, ROWS).build(gds)


if __name__ == "__main__":
    main(build, "pnp_pair")
