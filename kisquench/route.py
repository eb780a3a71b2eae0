"""Wires, via stacks, pins and labels."""

import klayout.db as db

from . import tech

# manufacturing grid in nm
GRID = 5


def snap(value):
    """Return value in database units rounded to the grid."""
    return int(round(value / GRID)) * GRID


def union(boxes):
    """Return the box that bounds every box given."""
    boxes = list(boxes)
    return db.Box(min(b.left for b in boxes), min(b.bottom for b in boxes),
                  max(b.right for b in boxes), max(b.top for b in boxes))


def um(value):
    """Return value in um as database units snapped to the grid."""
    return snap(value * 1000)


class Drawing:
    """Shapes of one top cell, in database units of 1 nm."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, pair):
        return self.layout.layer(*pair)

    def box(self, pair, left, bottom, right, top):
        box = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layer(pair)).insert(box)
        return box

    def centred(self, pair, x, y, width, height):
        return self.box(pair, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def wire(self, pair, x0, y0, x1, y1, width):
        """Draw a straight horizontal or vertical wire of the given width between two points."""
        if x0 != x1 and y0 != y1:
            raise ValueError("wire must be horizontal or vertical")
        half = width // 2
        if y0 == y1:
            return self.box(pair, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + width - half)
        return self.box(pair, x0 - half, min(y0, y1) - half, x0 + width - half, max(y0, y1) + half)

    def via_stack(self, x, y, bottom, top):
        """Stack cuts and pads at (x, y) from metal level bottom to top (0 is local interconnect)."""
        for level in range(bottom, top):
            cut, size, _, lower, upper = tech.CUTS[level]
            self.centred(cut, x, y, um(size), um(size))
            self.centred(tech.METALS[level][0], x, y, um(size + 2 * lower), um(size + 2 * lower))
            self.centred(tech.METALS[level + 1][0], x, y, um(size + 2 * upper), um(size + 2 * upper))

    def pad_size(self, level):
        """Return the square pad that a via stack leaves on metal level."""
        sizes = []
        if level > 0:
            _, size, _, _, upper = tech.CUTS[level - 1]
            sizes.append(size + 2 * upper)
        if level < len(tech.CUTS):
            _, size, _, lower, _ = tech.CUTS[level]
            sizes.append(size + 2 * lower)
        return um(max(sizes))

    def pin(self, level, box, name):
        """Draw a pin shape and its label on metal level over box."""
        metal = tech.METALS[level][0]
        self.cell.shapes(self.layer(tech.PIN[metal])).insert(box)
        label = db.Text(name, db.Trans(box.center()))
        self.cell.shapes(self.layer(tech.LABEL[metal])).insert(label)

    def label(self, level, box, name):
        """Draw a label without a pin on metal level at the centre of box."""
        metal = tech.METALS[level][0]
        self.cell.shapes(self.layer(tech.LABEL[metal])).insert(db.Text(name, db.Trans(box.center())))
