"""Tiler plan of units and dummies."""

from dataclasses import dataclass, replace


class TileError(RuntimeError):
    pass


@dataclass(frozen=True)
class Slot:
    index: int
    x: int
    dummy: bool


def plan(count, pitch):
    """Return the slots of a row of count units with a dummy at each end, at a fixed pitch."""
    if count < 1:
        raise TileError(f"a row needs at least one unit, not {count}")
    if pitch <= 0:
        raise TileError(f"the pitch must be positive, not {pitch}")
    last = count + 1
    return [Slot(index, index * pitch, index in (0, last)) for index in range(count + 2)]


def dummy_names(flanks=()):
    """Return the device names of the left and the right dummy slot, each in placing order."""
    if len(flanks) not in (0, 2):
        raise TileError(f"a unit has a left and a right flank, not {len(flanks)}")
    slot = lambda name: [f"{name}A", name, f"{name}B"] if flanks else [name]
    return slot("XDUMMYL"), slot("XDUMMYR")


def with_dummies(subckt, units, tie, flanks=()):
    """Return a copy of subckt with a dummy of the first unit at each end, and the placing order.

    A dummy has its drain, gate, source and body all on the net tie, so LVS drops it. flanks names
    the devices on the left and right of a unit, such as its switches; each dummy then gets tied
    copies of them on its own left and right, so that a dummy slot is laid out as a unit slot is.
    """
    if not units:
        raise TileError(f"{subckt.name}: no unit devices given")
    if tie not in subckt.ports:
        raise TileError(f"{subckt.name}: tie net {tie} is not a port")
    devices = [subckt.device(name) for name in units]
    first = devices[0]
    for device in devices[1:]:
        if (device.kind, device.w, device.l, device.nf) != (first.kind, first.w, first.l, first.nf):
            raise TileError(f"{subckt.name}: {device.name} differs in size from {first.name}")
    try:
        names = dummy_names(flanks)
    except TileError as error:
        raise TileError(f"{subckt.name}: {error}") from None
    tied = lambda device, name: replace(device, name=name, drain=tie, gate=tie, source=tie, body=tie)
    templates = [flanks[0], None, flanks[1]] if flanks else [None]
    slots = [[tied(subckt.device(template) if template else first, name) for template, name in zip(templates, slot)]
             for slot in names]
    others = [d for d in subckt.devices if d not in devices]
    padded = replace(subckt, devices=[*slots[0], *devices, *slots[1], *others])
    order = [d.name for d in padded.devices]
    return padded, order


def check(placed, count):
    """Check that the first count + 2 placed devices sit on the plan and return the pitch."""
    row = placed[:count + 2]
    if len(row) != count + 2:
        raise TileError(f"row has {len(row)} devices, the plan needs {count + 2}")
    pitch = row[1].shift - row[0].shift
    origin = row[0].shift
    for slot, item in zip(plan(count, pitch), row):
        dummy = item.device.name.startswith("XDUMMY")
        if item.shift - origin != slot.x or dummy != slot.dummy:
            raise TileError(f"{item.device.name} at {item.shift - origin} does not fit slot {slot}")
    return pitch
