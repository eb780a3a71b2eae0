"""Device row with routing channels."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import devices, guard_ring, netlist, tech
from .route import Drawing, snap, um

RING_GAP = um(0.5)
DEVICE_GAP = um(0.6)
RING_CLEARANCE = um(0.3)
TRACK_PITCH = um(0.7)
RISER_PITCH = um(0.7)
CHANNEL_CLEARANCE = um(0.6)
SUBSTRATE_CLEARANCE = um(1.5)
STRAP_INSET = um(0.18)
MIN_FINGER = 0.78


class PlaceError(RuntimeError):
    pass


@dataclass
class Placed:
    device: netlist.Device
    cell: devices.DeviceCell
    shift: int
    ring: object = None

    def moved(self, box):
        return box.moved(self.shift, 0)


class DeviceRow:
    """Place the devices of one subcircuit in a row and route each net on its own track.

    Each device gets a second-metal source strap low in its diffusion and a drain
    strap high in it. Source, drain and gate rise on third metal to a channel of
    fourth-metal tracks above the row, and bodies fall to a channel below it.
    A net that needs both channels is joined by a third-metal column past the
    right end of the row.
    """

    def __init__(self, subckt, order=None, substrate=None, rings=False, cache=devices.CACHE):
        self.subckt = subckt
        names = order or [device.name for device in subckt.devices]
        self.devices = [subckt.device(name) for name in names]
        if len(self.devices) != len(subckt.devices):
            raise PlaceError(f"{subckt.name}: order names {len(self.devices)} of {len(subckt.devices)} devices")
        for device in self.devices:
            if device.finger_w < MIN_FINGER:
                raise PlaceError(f"{subckt.name}: {device.name} finger {device.finger_w} um is under "
                                 f"{MIN_FINGER} um, too short for two straps")
        self.substrate = substrate
        if substrate and substrate not in subckt.ports:
            raise PlaceError(f"{subckt.name}: substrate net {substrate} is not a port")
        self.rings = rings
        self.cache = cache

    def _in_ring(self, device):
        return self.rings and device.is_thick

    def build(self, path):
        """Draw the row and write it to path as GDS."""
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.subckt.name)
        draw = Drawing(layout, top)

        requests = [(d.kind, round(d.finger_w, 3), d.l, d.nf, 0 if self._in_ring(d) else 1)
                    for d in self.devices]
        paths = devices.generate(requests, cache=self.cache)
        loaded = {}
        for request in requests:
            if request not in loaded:
                loaded[request] = devices.DeviceCell(layout, paths[request])

        placed = self._place(top, draw, [loaded[r] for r in requests])
        self.placed = placed
        self._fill_wells(draw, placed)
        top_nets, bottom_nets = self._connect_devices(draw, placed)
        self._route_channels(draw, placed, top_nets, bottom_nets)

        Path(path).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        print(f"placer: wrote {self.subckt.name} with {len(placed)} devices to {path}")
        return path

    # group neighbours that share one guard ring
    def _slots(self, cells):
        slots = []
        for device, cell in zip(self.devices, cells):
            last = slots[-1] if slots else None
            if (self._in_ring(device) and last and last["ring"] and last["kind"] == device.kind
                    and last["body"] == device.body):
                last["members"].append((device, cell))
            else:
                slots.append({"ring": self._in_ring(device), "kind": device.kind, "body": device.body,
                              "members": [(device, cell)]})
        return slots

    # place the slots left to right
    def _place(self, top, draw, cells):
        placed = []
        previous = None
        for slot in self._slots(cells):
            if slot["ring"]:
                # line up bare devices inside one ring
                members = []
                x = 0
                for device, cell in slot["members"]:
                    shift = x - cell.bbox.left
                    members.append(Placed(device, cell, shift))
                    x = shift + cell.bbox.right + DEVICE_GAP
                inner = db.Box(0, min(m.cell.bbox.bottom for m in members),
                               x - DEVICE_GAP, max(m.cell.bbox.top for m in members)).enlarged(
                                   RING_CLEARANCE, RING_CLEARANCE)
                reach = guard_ring.reach(inner)
                left_edge, right_edge = reach.left, reach.right
            else:
                device, cell = slot["members"][0]
                members = [Placed(device, cell, 0)]
                left_edge, right_edge = cell.bbox.left, cell.bbox.right
                left_ring = cell.ring.left

            # space this slot from the one before
            if previous is None:
                offset = -left_edge
            elif not slot["ring"] and not previous["ring"] and previous["kind"] == slot["kind"] \
                    and previous["body"] == slot["body"]:
                offset = previous["ring_right"] + RING_GAP - left_ring
            else:
                offset = previous["right"] + um(tech.WELL_SPACING) - left_edge

            for member in members:
                member.shift += offset
                top.insert(db.CellInstArray(member.cell.cell.cell_index(), db.Trans(member.shift, 0)))
                placed.append(member)
            if slot["ring"]:
                ring = guard_ring.draw(draw, inner.moved(offset, 0), "n" if slot["kind"].startswith("p") else "p",
                                       thick=True)
                for member in members:
                    member.ring = ring
            previous = {"ring": slot["ring"], "kind": slot["kind"], "body": slot["body"],
                        "right": right_edge + offset,
                        "ring_right": (members[-1].cell.ring.right + offset) if not slot["ring"] else None}
        return placed

    # merge wells, thick-oxide marker and ring implant of neighbours on one body
    def _fill_wells(self, draw, placed):
        for left, right in zip(placed, placed[1:]):
            if left.ring is not None and left.ring is right.ring:
                self._fill_between(draw, left, right, tech.HVNTM)
            if left.ring or right.ring:
                continue
            if left.device.kind != right.device.kind or left.device.body != right.device.body:
                continue
            if left.device.is_pmos:
                bottom = max(left.cell.bbox.bottom, right.cell.bbox.bottom)
                top = min(left.cell.bbox.top, right.cell.bbox.top)
                draw.box(tech.NWELL, left.moved(left.cell.bbox).right - 1, bottom,
                         right.moved(right.cell.bbox).left + 1, top)
            if left.device.is_thick:
                bottom = max(left.cell.bbox.bottom, right.cell.bbox.bottom)
                top = min(left.cell.bbox.top, right.cell.bbox.top)
                draw.box(tech.HVI, left.moved(left.cell.bbox).right - 1, bottom,
                         right.moved(right.cell.bbox).left + 1, top)
            implant = tech.NSDM if left.device.is_pmos else tech.PSDM
            outer = [self._implant_box(item, implant) for item in (left, right)]
            draw.box(implant, outer[0].right - 1, max(outer[0].bottom, outer[1].bottom),
                     outer[1].left + 1, min(outer[0].top, outer[1].top))

    # bridge a layer that both neighbours draw, across the gap between them
    def _fill_between(self, draw, left, right, layer):
        boxes = [self._implant_box(item, layer) for item in (left, right)]
        if any(box.empty() for box in boxes):
            return
        draw.box(layer, boxes[0].right - 1, max(boxes[0].bottom, boxes[1].bottom),
                 boxes[1].left + 1, min(boxes[0].top, boxes[1].top))

    def _implant_box(self, item, implant):
        index = item.cell.layout.find_layer(*implant)
        if index is None:
            return db.Box()
        return item.moved(item.cell.cell.bbox_per_layer(index))

    # strap sources and drains, join gate pads, and start the risers
    def _connect_devices(self, draw, placed):
        top_nets, bottom_nets = {}, {}
        for item in placed:
            device, cell = item.device, item.cell
            strips = [item.moved(box) for box in cell.strips]
            diff = item.moved(cell.diff)
            centre = (diff.left + diff.right) // 2
            sources, drains = strips[0::2], strips[1::2]
            bars = [self._gate_bar(item, pads) for pads in (cell.top_pads, cell.bottom_pads) if pads]

            # raise the gate over the centre
            x_gate = snap(centre)

            # split the gate where a bar misses the centre
            # two fingers contacted on opposite sides leave the bars apart, so the top bar rises and the bottom falls
            split = any(not bar.left <= x_gate <= bar.right for bar in bars)
            if split:
                x_gate = snap(bars[0].center().x)
            x_falling = [snap(bar.center().x) for bar in bars if split and bar.top <= diff.bottom]
            x_source = min([_mid(sources[0]), x_gate - RISER_PITCH] + [x - RISER_PITCH for x in x_falling])
            x_drain = max(_mid(drains[-1]), x_gate + RISER_PITCH)
            x_body = max([x_gate] + x_falling) + RISER_PITCH
            y_source = diff.bottom + STRAP_INSET
            y_drain = diff.top - STRAP_INSET
            strap = draw.pad_size(2) - um(0.05)

            # draw second-metal straps
            for boxes, y, x_end, net in ((sources, y_source, x_source, device.source),
                                         (drains, y_drain, x_drain, device.drain)):
                xs = [_mid(box) for box in boxes]
                for x in xs:
                    draw.via_stack(x, y, 1, 2)
                draw.wire(tech.MET2, min(xs + [x_end]), y, max(xs + [x_end]), y, strap)
                draw.via_stack(x_end, y, 2, 3)
                top_nets.setdefault(net, []).append((x_end, y))

            # draw the gate bars
            for bar in bars:
                falls = split and bar.top <= diff.bottom
                x = snap(bar.center().x) if falls else x_gate
                if not bar.left <= x <= bar.right:
                    raise PlaceError(f"{device.name}: gate riser at {x} misses its gate bar {bar}")
                draw.box(tech.MET1, bar.left, bar.bottom, bar.right, bar.top)

                # push the via pads away from the diffusion to keep strap spacing
                half = draw.pad_size(2) // 2
                y_gate = bar.bottom + half if bar.bottom >= diff.top else bar.top - half
                draw.via_stack(x, snap(y_gate), 1, 3)
                nets = bottom_nets if falls else top_nets
                nets.setdefault(device.gate, []).append((x, snap(y_gate)))

            # drop the body, once per ring
            if item.ring is not None:
                if any(other.ring is item.ring for other in placed[:placed.index(item)]):
                    continue
                bar = item.ring.bottom_strap
            else:
                bar = item.moved(cell.body_bar)
            if not bar.left <= x_body <= bar.right:
                raise PlaceError(f"{device.name}: body riser at {x_body} misses its body bar {bar}")
            y_body = snap(bar.center().y)
            draw.via_stack(x_body, y_body, 1, 3)
            bottom_nets.setdefault(device.body, []).append((x_body, y_body))
        return top_nets, bottom_nets

    @staticmethod
    def _gate_bar(item, pads):
        pads = [item.moved(box) for box in pads]
        return db.Box(min(p.left for p in pads), pads[0].bottom, max(p.right for p in pads), pads[0].top)

    # lay the tracks, risers and end columns
    def _route_channels(self, draw, placed, top_nets, bottom_nets):
        boxes = [item.ring.well if item.ring else item.moved(item.cell.bbox) for item in placed]
        row = db.Box(min(b.left for b in boxes), min(b.bottom for b in boxes),
                     max(b.right for b in boxes), max(b.top for b in boxes))
        both = [net for net in top_nets if net in bottom_nets]
        if self.substrate and self.substrate in top_nets:
            both.append(self.substrate)
        left = row.left
        right = row.right + CHANNEL_CLEARANCE + RISER_PITCH * len(both)
        m3 = um(tech.METALS[3][1])
        m4 = draw.pad_size(4)

        tracks = {}
        for index, net in enumerate(sorted(top_nets, key=self._port_order)):
            tracks[("top", net)] = snap(row.top + CHANNEL_CLEARANCE + index * TRACK_PITCH)
        for index, net in enumerate(sorted(bottom_nets, key=self._port_order)):
            tracks[("bottom", net)] = snap(row.bottom - CHANNEL_CLEARANCE - index * TRACK_PITCH)
        lowest = min([y for (side, _), y in tracks.items() if side == "bottom"], default=row.bottom)
        if self.substrate:
            tracks[("substrate", self.substrate)] = snap(min(lowest, row.bottom) - SUBSTRATE_CLEARANCE)

        for (side, net), y in tracks.items():
            if side == "substrate":
                self._substrate_tap(draw, left, right, y)
                continue
            draw.wire(tech.MET4, left, y, right, y, m4)
            starts = top_nets[net] if side == "top" else bottom_nets[net]
            for x, y_start in starts:
                draw.wire(tech.MET3, x, y_start, x, y, m3)
                draw.via_stack(x, y, 3, 4)

        # join nets that use both channels
        for index, net in enumerate(both):
            x = snap(row.right + CHANNEL_CLEARANCE + index * RISER_PITCH + RISER_PITCH // 2)
            y_top = tracks[("top", net)]
            y_bottom = tracks.get(("bottom", net), tracks.get(("substrate", net)))
            draw.wire(tech.MET3, x, y_bottom, x, y_top, m3)
            draw.via_stack(x, y_top, 3, 4)
            draw.via_stack(x, y_bottom, 3, 4)

        # label each port on its fourth-metal track
        for port in self.subckt.ports:
            found = [y for (side, net), y in tracks.items() if net == port]
            if not found:
                raise PlaceError(f"{self.subckt.name}: port {port} has no track")
            y = found[0]
            draw.pin(4, db.Box(left, y - m4 // 2, left + um(1.0), y + m4 - m4 // 2), port)

    def _port_order(self, net):
        ports = self.subckt.ports
        return (ports.index(net) if net in ports else len(ports), net)

    # draw the substrate tap and its via stacks
    def _substrate_tap(self, draw, left, right, y):
        half = um(tech.TAP_WIDTH) // 2
        enclosure = um(tech.IMPLANT_ENCLOSURE)
        contact = um(tech.CONTACT)
        draw.box(tech.TAP, left, y - half, right, y + half)
        draw.box(tech.PSDM, left - enclosure, y - half - enclosure, right + enclosure, y + half + enclosure)
        draw.box(tech.LI, left, y - um(0.165), right, y + um(0.165))
        draw.box(tech.MET1, left, y - um(0.165), right, y + um(0.165))

        # contact the tap along its length
        end = um(tech.CONTACT_MARGIN) + contact // 2
        for x in range(left + end, right - end + 1, um(tech.CONTACT_PITCH)):
            draw.centred(tech.LICON, x, y, contact, contact)
            draw.centred(tech.MCON, x, y, contact, contact)

        # rise to the fourth-metal track
        for x in range(left + um(0.5), right - um(0.5) + 1, um(2.0)):
            draw.via_stack(snap(x), y, 1, 4)
            draw.centred(tech.MET3, snap(x), y, um(0.7), um(0.38))
        draw.wire(tech.MET4, left, y, right, y, draw.pad_size(4))


def _mid(box):
    return snap((box.left + box.right) // 2)
