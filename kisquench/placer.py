"""Floorplan placer: rows of islands joined by span-assigned channel tracks."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import devices, islands, netlist, part_islands, tech, tracks
from .channels import channel_spans, channels_for, column_constraints, track_geometry
from .islands import PITCH, Tap
from .route import Drawing, snap, um, union

THICK_GAP = um(tech.WELL_SPACING)
THIN_GAP = um(1.5)
SAME_GAP = um(0.5)
TAP_GAP = um(0.8)
TRACK_PITCH = um(0.65)
TRACK_WIDTH = um(0.2)
CLEARANCE = um(0.5)
SPAN_GAP = um(0.51)
SPINE_STEP = um(0.05)
LABEL_SIZE = um(0.2)
RISER_WIDTH = um(0.33)
M3_AREA = 0.24e6

class PlaceError(RuntimeError):
    pass


@dataclass
class Placed:
    device: object
    shift: int


@dataclass
class Route:
    net: str
    x: int
    y: int
    row: int
    channel: int
    side: str
    name: str = ""


class Floorplan:
    """Place a subcircuit as rows of islands, bottom row first, and route it in the channels between them.

    rows is a list of rows, a row a list of islands, and an island a list of
    device names, a list of part names (resistor units or bipolars) or a single Tap. Nets local to one row use the channel above
    it, or the one below if named in below. A net in two neighbouring rows
    uses the channel between them, and a net in more channels gets a
    fourth-metal spine. labels names inner nets to label besides the ports. aligned holds pairs
    of rows whose first islands are placed device by device one above the other, such as the
    nMOS and pMOS strips of a row of gates. widths maps a net that carries a large current to the
    width of its tracks in um, and centred names nets labelled at the middle of their track rather
    than at its left end, so that the port feeds the track from its middle. strapped names thin devices
    whose source, though it is their body, is strapped to a pin of its own rather than tied to the tap strip.
    """

    def __init__(self, subckt, rows, below=(), labels=(), aligned=(), widths=None, centred=(), strapped=(),
                 cache=devices.CACHE):
        self.subckt = subckt
        self.strapped = set(strapped)
        self.widths = {net: um(width) for net, width in (widths or {}).items()}
        self.centred = set(centred)
        self.aligned = list(aligned)
        for low, high in self.aligned:
            if not (0 <= low < len(rows) and 0 <= high < len(rows)) or low == high:
                raise PlaceError(f"{subckt.name}: cannot align rows {low} and {high} of {len(rows)}")
        self.below = set(below)
        self.labels = list(labels)
        self.cache = cache
        self.rows = [[self._resolve(island) for island in row] for row in rows]
        named = [item.name for row in self.rows for island in row for item in island if not isinstance(item, Tap)]
        twice = sorted({name for name in named if named.count(name) > 1})
        if twice:
            raise PlaceError(f"{subckt.name}: the floorplan names {', '.join(twice)} more than once")
        left_out = [d.name for d in subckt.devices + subckt.parts if d.name not in named]
        if left_out:
            raise PlaceError(f"{subckt.name}: the floorplan leaves out {', '.join(left_out)}")
        for device in subckt.devices:
            if device.nf > 1 and device.finger_w < islands.MIN_FINGER:
                raise PlaceError(f"{subckt.name}: {device.name} finger {device.finger_w} um is under "
                                 f"{islands.MIN_FINGER} um, too short for two straps")
        if subckt.instances:
            others = [item.name for item in subckt.instances]
            raise PlaceError(f"{subckt.name}: the placer draws only MOS devices and parts, not {', '.join(others)}")
        nets = {n for d in subckt.devices for n in (d.drain, d.gate, d.source, d.body)}
        nets |= {n for part in subckt.parts for n in part.nets}
        nets |= {island[0].net for row in self.rows for island in row if isinstance(island[0], Tap)}
        unknown = [net for net in self.labels if net not in nets]
        if unknown:
            raise PlaceError(f"{subckt.name}: no net {', '.join(unknown)} to label")
        unknown = sorted(name for name in self.strapped if name not in named)
        if unknown:
            raise PlaceError(f"{subckt.name}: no device {', '.join(unknown)} to strap")
        unknown = sorted(net for net in [*self.widths, *self.centred] if net not in nets)
        if unknown:
            raise PlaceError(f"{subckt.name}: no net {', '.join(unknown)} to widen or centre")
        narrow = sorted(net for net, width in self.widths.items() if width < TRACK_WIDTH)
        if narrow:
            raise PlaceError(f"{subckt.name}: tracks of {', '.join(narrow)} would be under "
                             f"{TRACK_WIDTH / 1000} um")

    def _resolve(self, island):
        if isinstance(island, Tap):
            return [island]
        if not island:
            raise PlaceError(f"{self.subckt.name}: the floorplan has an empty island")
        parts = {part.name.lower(): part for part in self.subckt.parts}
        try:
            return [parts.get(name.lower()) or self.subckt.device(name) for name in island]
        except Exception as error:
            raise PlaceError(str(error)) from None

    def build(self, path):
        """Place, route and write the cell to path as GDS."""
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.subckt.name)
        drawing = Drawing(layout, top)
        try:
            loaded = {}
            built = [[_load(layout, items, self.cache, loaded, self.strapped) for items in row] for row in self.rows]
            anchors = {}
            for low, high in self.aligned:
                first, second = built[low][0], built[high][0]
                anchors[id(first)], anchors[id(second)] = islands.align(first, second)
            for row in built:
                for island in row:
                    islands.finish(island, anchors.get(id(island)))
        except islands.IslandError as error:
            raise PlaceError(f"{self.subckt.name}: {error}") from None

        self._line_rows(built)
        routes = self._choose_channels(built)
        spines, assigned = self._route(routes)
        self._stack(built, assigned)
        for row, y in zip(built, self.row_y):
            for island in row:
                island.draw(drawing, island.x, y)
        self._draw_routes(drawing, routes, spines, assigned)
        self._label(drawing, routes, spines, assigned)

        self.placed = [Placed(m.device, island.x + m.shift) for row in built for island in row
                       for m in island.members]
        self.area_um2 = top.bbox().area() / 1e6
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        print(f"placer: wrote {self.subckt.name}, {len(self.placed)} devices in {len(built)} row(s), "
              f"{top.bbox().width() / 1000:.2f} x {top.bbox().height() / 1000:.2f} um, to {path}")
        return path

    # place the islands of each row left to right, with aligned rows starting together
    def _line_rows(self, built):
        start = {r: -row[0].box.left for r, row in enumerate(built)}
        for low, high in self.aligned:
            start[low] = start[high] = max(start[low], start[high])
        for r, row in enumerate(built):
            right = None
            previous = None
            for island in row:
                box = island.box
                if previous is None:
                    island.x = start[r]
                else:
                    island.x = right + _gap(previous, island) - box.left
                right = island.x + box.right
                previous = island

    # send each pin to a channel: channel c lies above row c, and channel -1 below row 0
    def _choose_channels(self, built):
        pins = [(r, island.x + pin.x, pin.y, pin.net, pin.name) for r, row in enumerate(built)
                for island in row for pin in island.pins]
        rows_of = {}
        for r, _, _, net, _ in pins:
            rows_of.setdefault(net, set()).add(r)
        channel_of = {net: channels_for(sorted(rows), net in self.below, self.aligned)
                      for net, rows in rows_of.items()}
        routes = []
        for r, x, y, net, name in pins:
            channel = channel_of[net][r]
            side = "below" if channel == r else "above"
            routes.append(Route(net, x, y, r, channel, side, name))
        return routes

    # give every net that uses more than one channel a fourth-metal column
    def _spines(self, routes):
        channels_of = {}
        for route in routes:
            channels_of.setdefault(route.net, set()).add(route.channel)
        needed = sorted(net for net, channels in channels_of.items() if len(channels) > 1)
        # search past the right edge too, where a spine is always free
        width = max(route.x for route in routes) + PITCH * (len(needed) + 2)
        spines = {}
        for net in needed:
            channels = channels_of[net]
            # in each channel a spine may sit exactly on a column of its own net, whose via it then shares,
            # but near no other column
            blocked = {channel: [r.x for r in routes if r.channel == channel] for channel in channels}
            own = {channel: {r.x for r in routes if r.channel == channel and r.net == net} for channel in channels}
            spans = []
            for channel in channels:
                xs = [r.x for r in routes if r.net == net and r.channel == channel]
                spans.append((min(xs), max(xs)))
            best = None
            for x in range(0, snap(width) + 1, SPINE_STEP):
                if any(abs(x - other) < PITCH for other in spines.values()):
                    continue
                if any(x not in own[c] and any(abs(x - other) < PITCH for other in blocked[c]) for c in channels):
                    continue
                cost = sum(max(0, left - x) + max(0, x - right) for left, right in spans)
                if best is None or cost < best[0]:
                    best = (cost, x)
            if best is None:
                raise PlaceError(f"{self.subckt.name}: no free column for the spine of {net}")
            spines[net] = best[1]
        return spines

    # assign tracks, sending a net caught in a cycle of column constraints up to the channel over its upper row
    def _route(self, routes):
        for _ in range(len({route.net for route in routes}) + 1):
            spines = self._spines(routes)
            try:
                return spines, self._assign(routes, spines)
            except tracks.TrackError as error:
                channel = error.channel
                movable = sorted({r.net for r in routes if r.channel == channel and r.side == "above"
                                  and r.net in error.nets})
                if not movable:
                    raise PlaceError(f"{self.subckt.name}: channel {channel}: {error}") from None
                for route in routes:
                    if route.net == movable[0] and route.channel == channel and route.side == "above":
                        route.channel, route.side = route.row, "below"
        raise PlaceError(f"{self.subckt.name}: column constraints still cycle after moving every net")

    # run the left-edge assignment in every channel
    def _assign(self, routes, spines):
        assigned = {}
        self.spans = {}
        for channel in sorted({r.channel for r in routes}):
            here = [r for r in routes if r.channel == channel]
            here += [Route(net, x, 0, None, channel, "spine") for net, x in spines.items()
                     if any(r.net == net for r in here)]
            self.spans[channel] = channel_spans(here)
            try:
                assigned[channel] = tracks.assign(self.spans[channel], column_constraints(here), gap=SPAN_GAP)
            except tracks.TrackError as error:
                error.channel = channel
                raise
        self.wide = {channel: self._wide_here([r for r in routes if r.channel == channel]) for channel in assigned}
        self.geometry = {channel: track_geometry(found, self.wide[channel], TRACK_WIDTH, TRACK_PITCH)
                         for channel, found in assigned.items()}
        return assigned

    # widen a net's track only where it meets a source, drain or tap, since gates draw no current
    def _wide_here(self, routes):
        carrying = {r.net for r in routes if not r.name.endswith((".G", ".GB"))}
        return {net: width for net, width in self.widths.items() if net in carrying}

    # stack the rows, each clear of the channel below it
    def _stack(self, built, assigned):
        # depth from the centre of a narrow top track to that of a narrow bottom one
        depth = {c: self.geometry[c][1] - TRACK_WIDTH for c, found in assigned.items() if found}
        boxes = [union([island.box.moved(island.x, 0) for island in row]) for row in built]
        routed = [union([island.routed.moved(island.x, 0) for island in row if island.routed]) for row in built]
        self.row_y = [0]
        self.track_top = {}
        if -1 in depth:
            self.track_top[-1] = routed[0].bottom - CLEARANCE
        for r in range(1, len(built)):
            y = self.row_y[-1]
            bottom = y + routed[r - 1].top + CLEARANCE
            if r - 1 in depth:
                self.track_top[r - 1] = bottom + depth[r - 1]
            thick = any(island.thick for island in built[r - 1] + built[r])
            gap = THICK_GAP if thick else THIN_GAP
            clear = self.track_top[r - 1] if r - 1 in depth else y + routed[r - 1].top
            lift = max(y + boxes[r - 1].top + gap - boxes[r].bottom, clear + CLEARANCE - routed[r].bottom)
            self.row_y.append(snap(lift))
        last = len(built) - 1
        self.track_top[last] = self.row_y[last] + routed[last].top + CLEARANCE + depth.get(last, 0)

    def _track_y(self, channel, track):
        offsets, _ = self.geometry[channel]
        return self.track_top[channel] + TRACK_WIDTH // 2 - offsets[track]

    # draw the risers, tracks and spines, and keep where each pin and its track meet
    def _draw_routes(self, drawing, routes, spines, assigned):
        self.pins = {}
        for channel, tracks_here in assigned.items():
            for net, track in tracks_here.items():
                left, right = self.spans[channel][net]
                y = self._track_y(channel, track)
                # end a wide track as a narrow one would, to keep its span's gap to the next net on the track
                width = self.wide[channel].get(net, TRACK_WIDTH)
                half = TRACK_WIDTH // 2
                drawing.box(tech.MET2, left - half, y - width // 2, right + half, y + width - width // 2)
        for route in routes:
            track = assigned.get(route.channel, {}).get(route.net)
            y_pin = self.row_y[route.row] + route.y
            if track is None:
                self.pins[route.name] = (route.x, y_pin, None)
                _stub(drawing, route.x, y_pin, RISER_WIDTH)
                continue
            y_track = self._track_y(route.channel, track)
            self.pins[route.name] = (route.x, y_pin, y_track)
            drawing.wire(tech.MET3, route.x, y_pin, route.x, y_track, RISER_WIDTH)

            # join a pin that meets its own net's pin from the other side within a pitch on third metal, with one via
            partner = [other for other in routes if route.side == "above" and other.side == "below"
                       and (other.net, other.channel) == (route.net, route.channel) and abs(other.x - route.x) < PITCH]
            if partner:
                x = partner[0].x
                drawing.wire(tech.MET3, min(route.x, x), y_track, max(route.x, x), y_track, RISER_WIDTH)
                continue
            drawing.via_stack(route.x, y_track, 2, 3)
        for net, x in spines.items():
            ys = [self._track_y(c, t[net]) for c, t in assigned.items() if net in t]
            for y in ys:
                drawing.via_stack(x, y, 2, 4)
                _stub(drawing, x, y, drawing.pad_size(3))
            drawing.wire(tech.MET4, x, min(ys), x, max(ys), um(tech.METALS[4][1]))

    # label the ports and the named inner nets on their widest shape
    def _label(self, drawing, routes, spines, assigned):
        for net in self.subckt.ports + self.labels:
            port = net in self.subckt.ports
            # feed a wide net on its longest wide track, which carries its current, rather than on its spine
            wide = [c for c, t in assigned.items() if net in t and net in self.wide[c]]
            if wide:
                channel = max(wide, key=lambda c: (self.spans[c][net][1] - self.spans[c][net][0], -c))
                left, right = self.spans[channel][net]
                y = self._track_y(channel, assigned[channel][net])
                box = _square(snap((left + right) // 2) if net in self.centred else left, y)
                level = 2
            elif net in spines:
                ys = [self._track_y(c, t[net]) for c, t in assigned.items() if net in t]
                box = _square(spines[net], (min(ys) + max(ys)) // 2)
                level = 4
            else:
                channel = next((c for c, t in assigned.items() if net in t), None)
                if channel is not None:
                    left, right = self.spans[channel][net]
                    y = self._track_y(channel, assigned[channel][net])
                    box = _square(snap((left + right) // 2) if net in self.centred else left, y)
                    level = 2
                else:
                    found = [r for r in routes if r.net == net]
                    if not found:
                        raise PlaceError(f"{self.subckt.name}: {'port' if port else 'net'} {net} reaches no device")
                    route = found[0]
                    y = self.row_y[route.row] + route.y
                    box = _square(route.x, y)
                    level = 3
            if port:
                drawing.pin(level, box, net)
            else:
                drawing.label(level, box, net)


# a part island is placed and drawn as it is loaded
def _load(layout, items, cache, loaded, strapped):
    if any(isinstance(item, netlist.Part) for item in items):
        return part_islands.load(layout, items, cache, loaded)
    return islands.load(layout, items, cache, loaded, strapped)


def _gap(left, right):
    if "tap" in (left.kind, right.kind):
        return TAP_GAP
    if left.thick or right.thick:
        return THICK_GAP
    if left.kind == right.kind and left.body == right.body:
        return SAME_GAP
    return THIN_GAP


# stretch a lone third-metal pad to the minimum area
def _stub(drawing, x, y, width):
    height = -(-int(M3_AREA / width) // 10) * 10
    drawing.centred(tech.MET3, x, y, width, height)


# a label square small enough to sit on any via pad
def _square(x, y):
    return db.Box(x - LABEL_SIZE // 2, y - LABEL_SIZE // 2, x + LABEL_SIZE // 2, y + LABEL_SIZE // 2)
