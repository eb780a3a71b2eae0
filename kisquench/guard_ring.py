"""Guard ring."""

from dataclasses import dataclass

import klayout.db as db

from . import tech
from .route import snap, um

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
        return db.Box(self.outer.left, self.outer.bottom, self.outer.right, self.outer.bottom + um(tech.TAP_WIDTH))


def sides(outer, width):
    """Return the bottom, top, left and right sides of a closed frame."""
    return [
        db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width),
        db.Box(outer.left, outer.top - width, outer.right, outer.top),
        db.Box(outer.left, outer.bottom + width, outer.left + width, outer.top - width),
        db.Box(outer.right - width, outer.bottom + width, outer.right, outer.top - width),
    ]


def reach(inner, thick=True):
    """Return the box that a ring around inner takes up with its well or thick-oxide marker."""
    width = um(tech.TAP_WIDTH)
    margin = THICK_ENCLOSURE if thick else WELL_ENCLOSURE
    return inner.enlarged(width, width).enlarged(margin, margin)


def draw(drawing, inner, kind, thick=True):
    """Draw a closed tap ring around the box inner and return it.

    kind "p" draws a p+ tap ring in the substrate, kind "n" an n+ tap ring in an
    n-well that also covers inner. Tap, local interconnect and first metal run
    round all four sides, and thick-oxide rings sit under the thick-oxide marker.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"ring kind must be p or n, not {kind!r}")
    width = um(tech.TAP_WIDTH)
    outer = inner.enlarged(width, width)

    # draw every side
    for side in sides(outer, width):
        strip(drawing, side, kind)

    # add the well and the thick-oxide marker
    well = outer.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
    if kind == "n":
        drawing.box(tech.NWELL, well.left, well.bottom, well.right, well.top)
    if thick:
        marker = outer.enlarged(THICK_ENCLOSURE, THICK_ENCLOSURE)
        drawing.box(tech.HVI, marker.left, marker.bottom, marker.right, marker.top)
    return Ring(kind, outer, inner, reach(inner, thick))


def strip(drawing, box, kind):
    """Draw a contacted tap strip over box: p+ for kind "p", n+ for kind "n"."""
    enclosure = um(tech.IMPLANT_ENCLOSURE)
    implant = tech.PSDM if kind == "p" else tech.NSDM
    drawing.box(tech.TAP, box.left, box.bottom, box.right, box.top)
    drawing.box(tech.LI, box.left, box.bottom, box.right, box.top)
    drawing.box(tech.MET1, box.left, box.bottom, box.right, box.top)
    grown = box.enlarged(enclosure, enclosure)
    drawing.box(implant, grown.left, grown.bottom, grown.right, grown.top)
    _contacts(drawing, box)


# centre a row of contacts along one side
def _contacts(drawing, side):
    contact, pitch = um(tech.CONTACT), um(tech.CONTACT_PITCH)
    horizontal = side.width() >= side.height()
    length = side.width() if horizontal else side.height()
    count = max(1, (length - 2 * um(tech.CONTACT_MARGIN) - contact) // pitch + 1)
    used = (count - 1) * pitch
    start = (side.left if horizontal else side.bottom) + (length - used) // 2
    centre = side.center()
    for index in range(count):
        along = start + index * pitch
        x, y = (along, centre.y) if horizontal else (centre.x, along)
        x, y = snap(x), snap(y)
        drawing.centred(tech.LICON, x, y, contact, contact)
        drawing.centred(tech.MCON, x, y, contact, contact)
