"""Level shifter layout."""

from .. import netlist
from ..placer import DeviceRow
from . import main


def build(schematic, gds, name="level_shifter"):
    """Lay out the shifter of schematic with its thick pull-downs in a p+ ring and its thick pull-ups in an n+ ring."""
    subckt = netlist.read(schematic, name)
    order = ["XM2", "XM1", "XM3", "XM4", "XM5", "XM6"]
    return DeviceRow(subckt, order=order, substrate="VSS", rings=True).build(gds)


if __name__ == "__main__":
    main(build, "level_shifter")
