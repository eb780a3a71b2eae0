"""Ring island demonstration cell."""

import sys

from .. import netlist
from ..placer import DeviceRow


def build(schematic, gds):
    """Lay out the ring_island demonstration cell, each thick device in its own ring."""
    subckt = netlist.read(schematic, "ring_island")
    return DeviceRow(subckt, order=["XM1", "XM2"], rings=True).build(gds)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m kisquench.primitives.ring_island NETLIST GDS")
    try:
        build(sys.argv[1], sys.argv[2])
    except netlist.NetlistError as error:
        sys.exit(f"ring_island: {error}")
