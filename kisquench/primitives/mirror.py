"""Cascoded current mirror layout."""

import sys

from .. import netlist
from ..placer import DeviceRow


def build(schematic, gds, name="cascode_mirror"):
    """Lay out the mirror of schematic into gds, with the reference pair beside the output pair."""
    subckt = netlist.read(schematic, name)
    return DeviceRow(subckt, order=["XM3", "XM1", "XM2", "XM4"], substrate="VSS").build(gds)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m kisquench.primitives.mirror NETLIST GDS")
    try:
        build(sys.argv[1], sys.argv[2])
    except netlist.NetlistError as error:
        sys.exit(f"mirror: {error}")
