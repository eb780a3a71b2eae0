"""Tiler demonstration cell."""

import sys

from .. import netlist, tiling
from ..placer import DeviceRow


def build(schematic, gds, name="tiler_demo", tie="VDD", substrate="VSS"):
    """Lay out the unit devices of schematic between two dummies tied to tie."""
    subckt = netlist.read(schematic, name)
    units = [d.name for d in subckt.devices]
    padded, order = tiling.with_dummies(subckt, units, tie)
    row = DeviceRow(padded, order=order, substrate=substrate)
    row.build(gds)
    pitch = tiling.check(row.placed, len(units))
    print(f"tiler: {len(units)} units and 2 dummies at a pitch of {pitch / 1000:.3f} um")
    return gds


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m kisquench.primitives.tiler_demo NETLIST GDS")
    try:
        build(sys.argv[1], sys.argv[2])
    except netlist.NetlistError as error:
        sys.exit(f"tiler_demo: {error}")
