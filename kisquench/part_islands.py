"""Islands of resistor units and bipolars."""

import klayout.db as db

from . import devices, guard_ring, netlist, tech
from .islands import DEVICE_GAP, PITCH, TAP_GAP, Island, IslandError, Member, Pin
from .route import snap, um, union

RESISTOR_IMPLANT = (86, 20)
# keep the p+ implants of neighbouring bipolars apart by more than their 0.38 um spacing
BIPOLAR_GAP = um(0.4)
BODY_MARGIN = um(0.1)


def terminals(part):
    """Return {terminal: net} of one part."""
    names = devices.TERMINALS.get(part.kind)
    if names is None:
        raise IslandError(f"{part.name} is a {part.kind}, which no part island draws")
    if len(part.nets) != len(names):
        raise IslandError(f"{part.name} has {len(part.nets)} nets, not the {len(names)} of a {part.kind}")
    return dict(zip(names, part.nets))


def body(part):
    """Return the net of the substrate under a part: a resistor's body, a bipolar's collector."""
    nets = terminals(part)
    return nets["c"] if part.kind in devices.BIPOLARS else nets["body"]


def load(layout, items, cache=devices.CACHE, loaded=None):
    """Return the island of parts items, placed and drawn in its own coordinates.

    loaded maps each request to its cell already read into layout, as for devices.
    """
    mos = [item.name for item in items if not isinstance(item, netlist.Part)]
    if mos:
        parts = [item.name for item in items if isinstance(item, netlist.Part)]
        raise IslandError(f"an island mixes MOS devices ({', '.join(mos)}) with parts ({', '.join(parts)})")
    first = items[0]
    for part in items[1:]:
        if (part.kind, body(part)) != (first.kind, body(first)):
            raise IslandError(f"{part.name} ({part.kind} on {body(part)}) cannot share an island with "
                              f"{first.name} ({first.kind} on {body(first)})")
    requests = [(part.kind, part.w, part.l) for part in items]
    try:
        paths = devices.generate_parts(requests, cache=cache)
        cells = {} if loaded is None else loaded
        members = []
        for part, request in zip(items, requests):
            if request not in cells:
                cells[request] = devices.PartCell(layout, paths[request], part.kind)
            members.append(Member(part, cells[request], 0))
    except devices.DeviceError as error:
        raise IslandError(str(error)) from None

    island = Island(members, first.kind, body(first), False)
    if first.kind in devices.BIPOLARS:
        _bipolar_island(island)
    else:
        _resistor_island(island)
    return island


# resistor units side by side on one substrate tap below them
def _resistor_island(island):
    draw = island.sketch
    width = um(tech.TAP_WIDTH)
    half = draw.pad_size(1) // 2
    shared = _serpentine(island.members)

    # give each unit two pin columns a pitch apart, and each column a pitch from the last unit's
    last_column, last_edge = None, None
    for member in island.members:
        cell = member.cell
        centre = snap(cell.bbox.center().x)
        columns = {"p": centre - PITCH // 2, "m": centre + PITCH - PITCH // 2}
        shift = 0 if last_column is None else max(last_column + PITCH - columns["p"],
                                                  last_edge + DEVICE_GAP - cell.bbox.left)
        member.shift = snap(shift)
        last_column = member.shift + columns["m"]
        last_edge = member.shift + cell.bbox.right

        # bring each end pad out sideways on first metal to its column, except an end joined to the unit before
        nets = terminals(member.device)
        for name in ("p", "m"):
            pad = member.moved(cell.terminals[name][0])
            if (member.device.name, name) in shared:
                before, other = shared[(member.device.name, name)]
                previous = before.moved(before.cell.terminals[other][0])
                draw.box(tech.MET1, previous.left, pad.bottom, pad.right, pad.top)
                continue
            x, y = member.shift + columns[name], snap(pad.center().y)
            draw.box(tech.MET1, min(x - half, pad.left), y - half, max(x + half, pad.right), y + half)
            draw.via_stack(x, y, 1, 3)
            island.pins.append(Pin(nets[name], x, y, f"{member.device.name}.{name}"))

    # draw the tap strip, with the body pin a pitch left of the first column
    units = [member.moved(member.cell.bbox) for member in island.members]
    first = island.members[0]
    x_body = snap(first.shift + first.cell.bbox.center().x - PITCH // 2 - PITCH)
    cover = union(units)
    top = cover.bottom - TAP_GAP
    tap = db.Box(min(cover.left, x_body - width // 2 - BODY_MARGIN), top - width, cover.right, top)
    guard_ring.strip(draw, tap, "p")
    island.tap = tap
    y = snap(tap.center().y)
    draw.via_stack(x_body, y, 1, 3)
    island.pins.append(Pin(island.body, x_body, y, f"tap {island.body}"))

    # join the units' implants, and their p+ implant with the tap's, which would otherwise sit closer than the spacing
    grown = tap.enlarged(um(tech.IMPLANT_ENCLOSURE), um(tech.IMPLANT_ENCLOSURE))
    for pair, extra in ((tech.PSDM, [grown]), (RESISTOR_IMPLANT, [])):
        boxes = [box for box in (_layer_box(member, pair) for member in island.members) if box is not None]
        boxes += extra
        if len(boxes) > 1:
            joined = union(boxes)
            draw.box(pair, joined.left, joined.bottom, joined.right, joined.top)


def _serpentine(members):
    """Flip units so that a net shared with the unit before meets it at the same end.

    Return {(unit, terminal): (unit before, its terminal)} for the ends to join on first metal.
    """
    joined = {}
    for before, member in zip(members, members[1:]):
        here, there = terminals(member.device), terminals(before.device)
        common = [name for name in ("p", "m") if here[name] in (there["p"], there["m"])]
        if not common:
            continue
        name = common[0]
        other = "p" if there["p"] == here[name] else "m"
        # an unflipped unit has its p end on top
        before_top = (other == "p") != before.flip
        member.flip = (name == "p") != before_top
        joined[(member.device.name, name)] = (before, other)
    return joined


# bipolars side by side, each in its own collector ring, with every terminal lifted to a pin
def _bipolar_island(island):
    draw = island.sketch
    last_edge = None
    for member in island.members:
        cell = member.cell
        shift = 0 if last_edge is None else last_edge + BIPOLAR_GAP - cell.bbox.left
        member.shift = snap(shift)
        last_edge = member.shift + cell.bbox.right

        nets = terminals(member.device)
        y = snap(cell.bbox.center().y)
        for name in ("c", "b", "e"):
            pad, level = cell.terminals[name]
            pad = member.moved(pad)
            x = snap(pad.center().x)
            draw.via_stack(x, y, level, 3)
            island.pins.append(Pin(nets[name], x, y, f"{member.device.name}.{name}"))

    columns = sorted(pin.x for pin in island.pins)
    crowded = [(a, b) for a, b in zip(columns, columns[1:]) if b - a < PITCH]
    if crowded:
        raise IslandError(f"{island.label}: pin columns {crowded[0]} are closer than the pitch")



def _layer_box(member, pair):
    index = member.cell.layout.find_layer(*pair)
    if index is None:
        return None
    box = member.cell.cell.bbox_per_layer(index)
    return None if box.empty() else member.moved(box)
