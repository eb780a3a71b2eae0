"""Differential current switch layout."""

import sys

from .. import netlist
from ..placer import DeviceRow


def build(schematic, gds):
    """Lay out the switch pair of schematic, M1 then M2, into gds."""
    subckt = netlist.read(schematic, "current_switch")
    return DeviceRow(subckt, order=["XM1", "XM2"]).build(gds)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m kisquench.primitives.current_switch NETLIST GDS")
    try:
        build(sys.argv[1], sys.argv[2])
    except netlist.NetlistError as error:
        sys.exit(f"current_switch: {error}")
