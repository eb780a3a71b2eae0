"""Level shifter layout."""

import sys

from .. import netlist
from ..placer import DeviceRow


def build(schematic, gds, name="level_shifter"):
    """Lay out the shifter of schematic with its thick pull-downs in a p+ ring and its thick pull-ups in an n+ ring."""
    subckt = netlist.read(schematic, name)
    order = ["XM2", "XM1", "XM3", "XM4", "XM5", "XM6"]
    return DeviceRow(subckt, order=order, substrate="VSS", rings=True).build(gds)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m kisquench.primitives.level_shifter NETLIST GDS")
    try:
        build(sys.argv[1], sys.argv[2])
    except netlist.NetlistError as error:
        sys.exit(f"level_shifter: {error}")
