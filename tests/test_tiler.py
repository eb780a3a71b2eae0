"""Tiler plan tests."""

from dataclasses import dataclass

import pytest

from kisquench import netlist, tiling

PITCH = 2600


@pytest.mark.parametrize("count", [1, 8])
def test_plan_puts_one_dummy_at_each_end(count):
    print(f"tiler: planning {count} unit(s)")
    slots = tiling.plan(count, PITCH)
    assert len(slots) == count + 2
    assert [slot.index for slot in slots if slot.dummy] == [0, count + 1]
    assert slots[0].x == 0 and slots[-1].x == (count + 1) * PITCH
    units = [slot.x for slot in slots if not slot.dummy]
    assert units == [PITCH * (i + 1) for i in range(count)]


@pytest.mark.parametrize("count, pitch", [(0, PITCH), (-1, PITCH), (4, 0)])
def test_plan_refuses_bad_input(count, pitch):
    with pytest.raises(tiling.TileError):
        tiling.plan(count, pitch)


def _subckt(count):
    lines = [f".subckt demo {' '.join(f'D{i}' for i in range(count))} G VDD"]
    lines += [f"XM{i} D{i} G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1" for i in range(count)]
    return netlist.parse("\n".join(lines + [".ends"]), "demo")


@pytest.mark.parametrize("count", [1, 8])
def test_dummies_are_tied_and_at_the_ends(count):
    print(f"tiler: padding {count} unit(s)")
    subckt = _subckt(count)
    padded, order = tiling.with_dummies(subckt, [d.name for d in subckt.devices], "VDD")
    assert order[0] == "XDUMMYL" and order[count + 1] == "XDUMMYR"
    assert len(padded.devices) == count + 2
    for name in ("XDUMMYL", "XDUMMYR"):
        dummy = padded.device(name)
        assert {dummy.drain, dummy.gate, dummy.source, dummy.body} == {"VDD"}
        assert (dummy.kind, dummy.w, dummy.l) == ("pfet_01v8", 2.0, 0.5)
    assert len(subckt.devices) == count, "the schematic's own subcircuit must stay unpadded"


def test_dummy_slots_copy_the_flanks_of_a_unit():
    print("tiler: padding two units with a switch on each side")
    lines = [".subckt pair D0 D1 G A B VDD"]
    for i in range(2):
        lines += [f"XS{i} N{i} G VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1",
                  f"XA{i} A D{i} N{i} VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1",
                  f"XB{i} B D{i} N{i} VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1"]
    subckt = netlist.parse("\n".join(lines + [".ends"]), "pair")
    padded, order = tiling.with_dummies(subckt, ["XS0", "XS1"], "VDD", flanks=("XA0", "XB0"))
    assert order[:3] == ["XDUMMYLA", "XDUMMYL", "XDUMMYLB"]
    assert order[5:8] == ["XDUMMYRA", "XDUMMYR", "XDUMMYRB"]
    assert padded.device("XDUMMYLA").w == 2.0 and padded.device("XDUMMYRB").w == 1.0
    assert {padded.device("XDUMMYRB").drain, padded.device("XDUMMYRB").gate} == {"VDD"}
    with pytest.raises(tiling.TileError, match="not 1"):
        tiling.with_dummies(subckt, ["XS0", "XS1"], "VDD", flanks=("XA0",))


def test_dummies_refuse_bad_input():
    subckt = _subckt(2)
    with pytest.raises(tiling.TileError, match="not a port"):
        tiling.with_dummies(subckt, ["XM0", "XM1"], "VSS")
    with pytest.raises(tiling.TileError, match="no unit"):
        tiling.with_dummies(subckt, [], "VDD")
    subckt.devices[1].w = 4.0
    with pytest.raises(tiling.TileError, match="differs in size"):
        tiling.with_dummies(subckt, ["XM0", "XM1"], "VDD")


@dataclass
class _Placed:
    device: object
    shift: int


def _row(names, shifts):
    return [_Placed(netlist.Device(n, "sky130_fd_pr__pfet_01v8", "D", "G", "S", "B", 2, 0.5), s)
            for n, s in zip(names, shifts)]


def test_check_accepts_the_plan_and_refuses_a_shifted_or_swapped_row():
    names = ["XDUMMYL", "XM0", "XM1", "XDUMMYR"]
    assert tiling.check(_row(names, [100, 100 + PITCH, 100 + 2 * PITCH, 100 + 3 * PITCH]), 2) == PITCH
    # the right dummy one grid step out of its slot
    with pytest.raises(tiling.TileError, match="XDUMMYR"):
        tiling.check(_row(names, [100, 100 + PITCH, 100 + 2 * PITCH, 100 + 3 * PITCH + 5]), 2)
    # a unit where a dummy belongs
    with pytest.raises(tiling.TileError, match="XDUMMYR at 5200 does not fit"):
        tiling.check(_row(["XDUMMYL", "XM0", "XDUMMYR", "XM1"], [0, PITCH, 2 * PITCH, 3 * PITCH]), 2)
    with pytest.raises(tiling.TileError, match="plan needs"):
        tiling.check(_row(names[:3], [0, PITCH, 2 * PITCH]), 2)
