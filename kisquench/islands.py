"""Device islands: bare devices side by side in one ring or on one tap."""

from dataclasses import dataclass

import klayout.db as db

from . import devices, guard_ring, tech
from .route import Drawing, snap, um, union

PITCH = um(0.7)
DEVICE_GAP = um(0.2)
RING_CLEARANCE = um(0.3)
STRAP_INSET = um(0.18)
TAP_GAP = um(0.3)
WELL_TAP_ENCLOSURE = um(0.18)
TAP_LENGTH = um(1.0)
MIN_FINGER = 0.78
NARROW_DROP = um(0.3)
NARROW_STEP = um(0.55)


class IslandError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tap:
    """A substrate tap on net, placed as an island of its own."""

    net: str


@dataclass
class Pin:
    net: str
    x: int
    y: int
    name: str


@dataclass
class Member:
    device: object
    cell: devices.DeviceCell
    shift: int
    lift: int = 0
    tied: bool = False
    flip: bool = False

    def moved(self, box):
        if self.flip:
            box = db.Box(box.left, -box.top, box.right, -box.bottom)
        return box.moved(self.shift, self.lift)

    def placement(self, dx, dy):
        """Return the transformation that puts the member's cell in place, mirrored about x where flipped."""
        return db.Trans(0, self.flip, self.shift + dx, self.lift + dy)


class Sketch(Drawing):
    """A drawing that keeps its boxes to be placed later."""

    def __init__(self):
        super().__init__(None, None)
        self.boxes = []

    def box(self, pair, left, bottom, right, top):
        box = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.boxes.append((pair, box))
        return box

    def extent(self):
        return union(box for _, box in self.boxes)

    def extent_on(self, pairs):
        boxes = [box for pair, box in self.boxes if pair in pairs]
        return union(boxes) if boxes else None


class Island:
    """Devices of one kind and body side by side, with their ring or shared tap, and their pins.

    Coordinates are the island's own until draw() moves it into place.
    """

    def __init__(self, members, kind, body, thick):
        self.members = members
        self.kind = kind
        self.body = body
        self.thick = thick
        self.sketch = Sketch()
        self.pins = []
        self.anchors = None

    @property
    def label(self):
        return ",".join(member.device.name for member in self.members) or f"tap {self.body}"

    @property
    def box(self):
        """Return the extent of everything the island draws."""
        return union([self.sketch.extent()] + [member.moved(member.cell.bbox) for member in self.members])

    @property
    def routed(self):
        """Return the extent of the island's second and third metal."""
        return self.sketch.extent_on({tech.MET2, tech.MET3})

    def draw(self, drawing, dx, dy):
        """Insert the devices and replay the shapes moved by (dx, dy)."""
        for member in self.members:
            drawing.cell.insert(db.CellInstArray(member.cell.cell.cell_index(), member.placement(dx, dy)))
        for pair, box in self.sketch.boxes:
            drawing.box(pair, box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)


def load(layout, items, cache=devices.CACHE, loaded=None, strapped=()):
    """Return the island of items with its device cells read, but not yet placed or drawn.

    loaded maps each device request to its cell already read into layout, and is shared by the islands of one cell.
    strapped names devices whose source keeps a strap and pin of its own even where it is the body, so that a
    large source current reaches its track directly instead of running along the tap strip.
    """
    if len(items) == 1 and isinstance(items[0], Tap):
        return _tap_island(items[0].net)
    first = items[0]
    for device in items[1:]:
        if (device.kind, device.body) != (first.kind, first.body):
            raise IslandError(f"{device.name} ({device.kind} on {device.body}) cannot share an island with "
                              f"{first.name} ({first.kind} on {first.body})")
    requests = [(d.kind, round(d.finger_w, 3), d.l, d.nf, 0) for d in items]
    paths = devices.generate(requests, cache=cache)
    cells = {} if loaded is None else loaded
    members = []
    for device, request in zip(items, requests):
        if request not in cells:
            cells[request] = devices.DeviceCell(layout, paths[request])
        cell = cells[request]
        # a thin device whose source is its body takes the source straight to the shared tap
        tied = (not device.is_thick and device.source == device.body and not cell.bottom_pads
                and device.name not in strapped)
        members.append(Member(device, cell, 0, -cell.diff.bottom, tied))

    return Island(members, first.kind, first.body, first.is_thick)


def finish(island, anchors=None):
    """Place and draw a loaded island; anchors, where given, fix each device's gate column."""
    if island.kind == "tap" or island.kind in devices.PART_KINDS:
        return island
    island.anchors = anchors
    if island.thick:
        _ring_island(island)
    else:
        _strip_island(island)
    return island


def align(first, second):
    """Return gate-column anchors that put the devices of two loaded islands pairwise one above the other."""
    anchors = ([], [])
    states = [[0, None], [0, None]]
    for index in range(max(len(first.members), len(second.members))):
        wanted = []
        for island, state in zip((first, second), states):
            if index < len(island.members):
                member = island.members[index]
                shift = _natural_shift(member, *state)
                wanted.append(shift + _columns(member.cell, member.tied)["G"])
        anchor = max(wanted)
        for island, state, found in zip((first, second), states, anchors):
            if index < len(island.members):
                member = island.members[index]
                columns = _columns(member.cell, member.tied)
                shift = anchor - columns["G"]
                state[0] = shift + max(columns.values())
                state[1] = shift + member.cell.bbox.right
                found.append(anchor)
    return anchors


# pin columns of one device relative to its own origin
def _columns(cell, tied=False):
    """Return the columns of the source, gate, drain and, where a finger is contacted below, the lower gate.

    A source tied to the tap needs no column.
    """
    if not cell.top_pads:
        raise IslandError(f"{cell.cell.name}: no gate contact above the diffusion")
    bar = _gate_bar(cell.top_pads)
    x_gate = snap(cell.bbox.center().x)
    if not bar.left <= x_gate <= bar.right:
        x_gate = snap(bar.center().x)
    sources, drains = cell.strips[0::2], cell.strips[1::2]
    columns = {"S": min(_mid(sources[0]), x_gate - PITCH), "G": x_gate,
               "D": max(_mid(drains[-1]), x_gate + PITCH)}
    if cell.bottom_pads:
        columns["GB"] = columns["S"] - PITCH
    if tied:
        del columns["S"]
    return columns


def _gate_bar(pads):
    return db.Box(min(p.left for p in pads), pads[0].bottom, max(p.right for p in pads), pads[0].top)


# line the devices up left to right, each column a pitch clear of the last
def _line_up(island, start_column):
    last_column = start_column
    last_edge = None
    anchors = island.anchors
    for index, member in enumerate(island.members):
        shift = _natural_shift(member, last_column, last_edge)
        columns = _columns(member.cell, member.tied)
        if anchors:
            shift = max(shift, anchors[index] - columns["G"])
        member.shift = snap(shift)
        last_column = member.shift + max(columns.values())
        last_edge = member.shift + member.cell.bbox.right


def _natural_shift(member, last_column, last_edge):
    columns = _columns(member.cell, member.tied).values()
    shift = last_column + PITCH - min(columns)
    if last_edge is not None:
        shift = max(shift, last_edge + DEVICE_GAP - member.cell.bbox.left)
    return snap(shift)


def _connect(island):
    """Strap sources and drains on second metal and bring every terminal to a third-metal pin."""
    draw = island.sketch
    strap = draw.pad_size(2) - um(0.05)
    for member in island.members:
        device, cell = member.device, member.cell
        columns = {key: x + member.shift for key, x in _columns(cell, member.tied).items()}
        strips = [member.moved(box) for box in cell.strips]
        diff = member.moved(cell.diff)
        y_source = diff.bottom + STRAP_INSET
        y_drain = diff.top - STRAP_INSET
        half = draw.pad_size(2) // 2

        # take a finger too narrow for two straps out below its diffusion, the drain lower than the source
        if device.finger_w < MIN_FINGER:
            y_source = diff.bottom - NARROW_DROP
            y_drain = y_source if member.tied else y_source - NARROW_STEP
            for box, y in ((strips[0], y_source), (strips[1], y_drain))[member.tied:]:
                draw.box(tech.MET1, box.left, y - half, box.right, box.bottom + 1)

        # draw second-metal straps
        for boxes, y, key, net in ((strips[0::2], y_source, "S", device.source),
                                   (strips[1::2], y_drain, "D", device.drain))[member.tied:]:
            xs = [_mid(box) for box in boxes]
            for x in xs:
                draw.via_stack(x, y, 1, 2)
            draw.wire(tech.MET2, min(xs + [columns[key]]), y, max(xs + [columns[key]]), y, strap)
            draw.via_stack(columns[key], y, 2, 3)
            island.pins.append(Pin(net, columns[key], y, f"{device.name}.{key}"))

        # join the gate pads above the diffusion and lift the gate clear of the drain strap
        bar = member.moved(_gate_bar(cell.top_pads))
        draw.box(tech.MET1, bar.left, bar.bottom, bar.right, bar.top)
        y_gate = snap(bar.bottom + half)
        draw.via_stack(columns["G"], y_gate, 1, 3)
        island.pins.append(Pin(device.gate, columns["G"], y_gate, f"{device.name}.G"))

        # carry the fingers contacted below the diffusion to a column of their own on second metal
        if cell.bottom_pads:
            bar = member.moved(_gate_bar(cell.bottom_pads))
            draw.box(tech.MET1, bar.left, bar.bottom, bar.right, bar.top)
            y = snap(bar.top - half)
            xs = [_mid(member.moved(pad)) for pad in cell.bottom_pads]
            for x in xs:
                draw.via_stack(x, y, 1, 2)
            draw.wire(tech.MET2, min(xs + [columns["GB"]]), y, max(xs), y, strap)
            draw.via_stack(columns["GB"], y, 2, 3)
            island.pins.append(Pin(device.gate, columns["GB"], y, f"{device.name}.GB"))


# thick devices inside one closed tap ring
def _ring_island(island):
    kind = "n" if island.members[0].device.is_pmos else "p"
    width = um(tech.TAP_WIDTH)
    _line_up(island, 0)
    first = island.members[0]
    first_column = first.shift + min(_columns(first.cell).values())

    # ring the devices with their straps and pins, widened on the left so that the body pin
    # on the ring's left side keeps a pitch from the first column
    _connect(island)
    boxes = [m.moved(m.cell.bbox) for m in island.members] + [island.sketch.extent()]
    inner = union(boxes).enlarged(RING_CLEARANCE, RING_CLEARANCE)
    _cover(island)
    inner.left = min(inner.left, snap(first_column - PITCH - width // 2 + width))
    ring = guard_ring.draw(island.sketch, inner, kind, thick=True)
    island.ring = ring

    # lift the body from the ring's lower left corner
    x = snap(ring.outer.left + width // 2)
    y = snap(ring.outer.bottom + width // 2)
    island.sketch.via_stack(x, y, 1, 3)
    island.pins.append(Pin(island.body, x, y, f"ring {island.body}"))


# thin devices sharing one tap strip below them, with the body pin at its left end
def _strip_island(island):
    pmos = island.members[0].device.is_pmos
    width = um(tech.TAP_WIDTH)
    _line_up(island, 0)
    _cover(island)
    _connect(island)
    draw = island.sketch
    cells = [m.moved(m.cell.bbox) for m in island.members]
    routed = draw.extent_on({tech.MET2, tech.MET3})
    left = min([b.left for b in cells] + [routed.left, -(width // 2 + um(0.1))])
    right = max([b.right for b in cells] + [routed.right])
    metal = draw.extent_on({tech.MET1})
    top = min([b.bottom for b in cells] + [metal.bottom]) - TAP_GAP
    tap = db.Box(snap(left), top - width, snap(right), top)
    guard_ring.strip(draw, tap, "n" if pmos else "p")
    if pmos:
        well = union(cells + [tap.enlarged(WELL_TAP_ENCLOSURE, WELL_TAP_ENCLOSURE)])
        draw.box(tech.NWELL, well.left, well.bottom, well.right, well.top)
    island.tap = tap

    # run tied sources down to the tap
    for member in island.members:
        if member.tied:
            for box in member.cell.strips[0::2]:
                box = member.moved(box)
                draw.box(tech.MET1, box.left, tap.top - 1, box.right, box.bottom + 1)
    y = snap(tap.center().y)
    draw.via_stack(0, y, 1, 3)
    island.pins.append(Pin(island.body, 0, y, f"tap {island.body}"))


def _tap_island(net):
    island = Island([], "tap", net, False)
    width = um(tech.TAP_WIDTH)
    tap = db.Box(0, 0, TAP_LENGTH, width)
    guard_ring.strip(island.sketch, tap, "p")
    island.tap = tap
    x, y = snap(TAP_LENGTH // 2), snap(width // 2)
    island.sketch.via_stack(x, y, 1, 3)
    island.pins.append(Pin(net, x, y, f"tap {net}"))
    return island


# cover the gaps between neighbours with their implant, well and thick-oxide layers
def _cover(island):
    layout = island.members[0].cell.layout
    pairs = (tech.NSDM, tech.PSDM, tech.NWELL, tech.HVI, tech.HVNTM)
    for pair in pairs:
        index = layout.find_layer(*pair)
        if index is None:
            continue
        boxes = [m.cell.cell.bbox_per_layer(index) for m in island.members]
        boxes = [m.moved(b) for m, b in zip(island.members, boxes) if not b.empty()]
        if len(boxes) < 2:
            continue
        cover = union(boxes)
        island.sketch.box(pair, cover.left, cover.bottom, cover.right, cover.top)


def _mid(box):
    return snap((box.left + box.right) // 2)
