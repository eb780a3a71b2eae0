"""Ring island demonstration cell."""

from .. import netlist
from ..placer import DeviceRow
from . import main


def build(schematic, gds):
    """Lay out the ring_island demonstration cell, each thick device in its own ring."""
    subckt = netlist.read(schematic, "ring_island")
    return DeviceRow(subckt, order=["XM1", "XM2"], rings=True).build(gds)


if __name__ == "__main__":
    main(build, "ring_island")
