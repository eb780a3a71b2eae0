"""Guard ring."""

from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..route import um

TAP_WIDTH = um(0.41)
CONTACT = um(0.17)
CONTACT_PITCH = um(0.36)
IMPLANT_ENCLOSURE = um(0.125)
WELL_ENCLOSURE = um(0.33)
THICK_ENCLOSURE = um(0.60)


@dataclass
class Ring:
    kind: str
    outer: db.Box
    inner: db.Box
    well: db.Box

    @property
    def bottom_strap(self):
        """Return the first-metal strap along the bottom side."""
        return db.Box(self.outer.left, self.outer.bottom, self.outer.right, self.outer.bottom + TAP_WIDTH)


def sides(outer, width):
    """Return the bottom, top, left and right sides of a closed frame."""
    return [
        db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width),
        db.Box(outer.left, outer.top - width, outer.right, outer.top),
        db.Box(outer.left, outer.bottom + width, outer.left + width, outer.top - width),
        db.Box(outer.right - width, outer.bottom + width, outer.right, outer.top - width),
    ]


def draw(drawing, inner, kind, thick=True):
    """Draw a closed tap ring around the box inner and return it.

    kind "p" draws a p+ tap ring in the substrate, kind "n" an n+ tap ring in an
    n-well that also covers inner. Tap, local interconnect and first metal run
    round all four sides, and thick-oxide rings sit under the thick-oxide marker.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"ring kind must be p or n, not {kind!r}")
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    implant = tech.PSDM if kind == "p" else tech.NSDM

    # tap, strap and contacts on every side
    for side in sides(outer, TAP_WIDTH):
        drawing.box(tech.TAP, side.left, side.bottom, side.right, side.top)
        drawing.box(tech.LI, side.left, side.bottom, side.right, side.top)
        drawing.box(tech.MET1, side.left, side.bottom, side.right, side.top)
        grown = side.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE)
        drawing.box(implant, grown.left, grown.bottom, grown.right, grown.top)
        _contacts(drawing, side)

    well = outer.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
    if kind == "n":
        drawing.box(tech.NWELL, well.left, well.bottom, well.right, well.top)
    if thick:
        marker = outer.enlarged(THICK_ENCLOSURE, THICK_ENCLOSURE)
        drawing.box(tech.HVI, marker.left, marker.bottom, marker.right, marker.top)
        well = marker
    return Ring(kind, outer, inner, well)


# contact rows along the middle of one side
def _contacts(drawing, side):
    horizontal = side.width() >= side.height()
    length = side.width() if horizontal else side.height()
    count = max(1, (length - 2 * um(0.12) - CONTACT) // CONTACT_PITCH + 1)
    used = (count - 1) * CONTACT_PITCH
    start = (side.left if horizontal else side.bottom) + (length - used) // 2
    centre = side.center()
    for index in range(count):
        along = start + index * CONTACT_PITCH
        x, y = (along, centre.y) if horizontal else (centre.x, along)
        x, y = _snap(x), _snap(y)
        drawing.centred(tech.LICON, x, y, CONTACT, CONTACT)
        drawing.centred(tech.MCON, x, y, CONTACT, CONTACT)


def _snap(value):
    return int(round(value / 5)) * 5


def build(schematic, gds):
    """Lay out the ring_island demonstration cell, each thick device in its own ring."""
    from .. import netlist
    from ..placer import DeviceRow

    subckt = netlist.read(schematic, "ring_island")
    return DeviceRow(subckt, order=["XM1", "XM2"], rings=True).build(gds)


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 3:
        sys.exit("usage: python -m kisquench.primitives.guard_ring NETLIST GDS")
    build(sys.argv[1], sys.argv[2])
