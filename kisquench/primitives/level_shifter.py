"""Level shifter layout."""

from .. import netlist
from ..placer import Floorplan
from . import main

# thick pull-downs in one p+ ring beside the input inverter's nMOS, and above them
# the thick pull-ups in one n+ ring beside its pMOS
ROWS = [
    [["XM3", "XM4"], ["XM2"]],
    [["XM5", "XM6"], ["XM1"]],
]


def build(schematic, gds, name="level_shifter"):
    """Lay out the shifter of schematic into gds."""
    subckt = netlist.read(schematic, name)
    return Floorplan(subckt, ROWS, below=["VSS"]).build(gds)


if __name__ == "__main__":
    main(build, "level_shifter")
