"""Cascoded current mirror layout."""

from .. import netlist
from ..placer import DeviceRow
from . import main


def build(schematic, gds, name="cascode_mirror"):
    """Lay out the mirror of schematic into gds, with the reference pair beside the output pair."""
    subckt = netlist.read(schematic, name)
    return DeviceRow(subckt, order=["XM3", "XM1", "XM2", "XM4"], substrate="VSS").build(gds)


if __name__ == "__main__":
    main(build, "mirror")
