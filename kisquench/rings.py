"""Guard-ring closure check."""

import sys
from pathlib import Path

import klayout.db as db

from . import tech

REQUIRED = {"tap": tech.TAP, "local interconnect": tech.LI, "diffusion": tech.DIFF, "thick-oxide marker": tech.HVI}


class RingError(RuntimeError):
    pass


def _region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return None if region.is_empty() else region


def _where(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def check(gds, cell_name):
    """Return the problems and a summary for one cell, or raise RingError where the check cannot run."""
    gds = Path(gds)
    if not gds.is_file():
        raise RingError(f"no GDS file {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RingError(f"cannot read {gds}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingError(f"{gds} has no cell {cell_name}")

    regions = {}
    for name, pair in REQUIRED.items():
        region = _region(layout, cell, pair)
        if region is None:
            raise RingError(f"{cell_name} has no {name} layer {pair[0]}/{pair[1]}")
        regions[name] = region
    dbu = layout.dbu

    # check the contacted tap
    strapped = (regions["tap"] & regions["local interconnect"]).merged()
    rings, holes, problems = [], [], []
    for polygon in strapped.each():
        if polygon.holes() > 0:
            rings.append(polygon)
            for index in range(polygon.holes()):
                holes.append(db.Polygon(list(polygon.each_point_hole(index))))
        elif not polygon.is_box():
            problems.append(f"open ring: strapped tap at {_where(polygon.bbox(), dbu)} has no hole")

    # find thick devices outside the rings
    thick = regions["diffusion"] & regions["thick-oxide marker"]
    inner = db.Region()
    for hole in holes:
        inner.insert(hole)
    for polygon in thick.merged().not_inside(inner).each():
        problems.append(f"device outside every ring: thick-oxide diffusion at {_where(polygon.bbox(), dbu)}")

    summary = f"{len(rings)} closed ring(s), {thick.merged().count()} thick-oxide device(s)"
    if thick.is_empty():
        problems.append("no thick-oxide device found under the marker")
    return problems, summary


def main(argv):
    if len(argv) != 2:
        print("usage: python -m kisquench.rings GDS CELL")
        return 2
    gds, cell_name = argv
    try:
        problems, summary = check(gds, cell_name)
    except RingError as error:
        print(f"rings: {cell_name}: FAIL: {error}")
        return 1
    for problem in problems:
        print(f"rings: {cell_name}: {problem}")
    verdict = "FAIL" if problems else "PASS"
    print(f"rings: {cell_name}: {verdict}: {summary}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
