"""Cascoded current mirror layout."""

from .. import netlist
from ..placer import Floorplan, Tap
from . import main

# the four thick pMOS share one n+ ring, reference pair beside the output pair,
# and a substrate tap carries VSS
ROWS = [[["XM3", "XM1", "XM2", "XM4"], Tap("VSS")]]


def build(schematic, gds, name="cascode_mirror"):
    """Lay out the mirror of schematic into gds."""
    subckt = netlist.read(schematic, name)
    return Floorplan(subckt, ROWS, below=["VDDH"]).build(gds)


if __name__ == "__main__":
    main(build, "mirror")
