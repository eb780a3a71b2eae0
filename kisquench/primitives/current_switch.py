"""Differential current switch layout."""

from .. import netlist
from ..placer import DeviceRow
from . import main


def build(schematic, gds):
    """Lay out the switch pair of schematic, M1 then M2, into gds."""
    subckt = netlist.read(schematic, "current_switch")
    return DeviceRow(subckt, order=["XM1", "XM2"]).build(gds)


if __name__ == "__main__":
    main(build, "current_switch")
