"""Tiler demonstration cell."""

from .. import netlist, tiling
from ..placer import Floorplan, Tap
from . import main


def build(schematic, gds, name="tiler_demo", tie="VDD", substrate="VSS"):
    """Lay out the unit devices of schematic on one n-well between two dummies tied to tie."""
    subckt = netlist.read(schematic, name)
    units = [d.name for d in subckt.devices]
    padded, order = tiling.with_dummies(subckt, units, tie)
    plan = Floorplan(padded, [[order, Tap(substrate)]])
    plan.build(gds)
    pitch = tiling.check(plan.placed, len(units))
    print(f"tiler: {len(units)} units and 2 dummies at a pitch of {pitch / 1000:.3f} um")
    return gds


if __name__ == "__main__":
    main(build, "tiler_demo")
