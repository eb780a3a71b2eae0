"""Summing unit cell layout."""

from .. import netlist
from ..placer import Floorplan
from ..primitives import main

# driver nMOS under their pMOS partners, then the source between its two switches
DRIVER_N = [["XMA1N", "XMA2N", "XMTGN", "XMB1N"]]
DRIVER_P = [["XMA1P", "XMA2P", "XMTGP", "XMB1P"]]
SOURCE = [["XMSP", "XMSRC", "XMSN"]]
ROWS = [DRIVER_N, DRIVER_P, SOURCE]


def build(schematic, gds):
    """Lay out the unit cell of schematic into gds."""
    subckt = netlist.read(schematic, "summing_unit")
    plan = Floorplan(subckt, ROWS, aligned=[(0, 1)])
    plan.build(gds)
    print(f"summing_unit: {plan.area_um2:.1f} um2")
    return plan


if __name__ == "__main__":
    main(build, "summing_unit")
