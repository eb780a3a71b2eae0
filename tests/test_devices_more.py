"""Generator tests for the native nMOS, res_high_po units and pnp_05v5."""

import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kisquench import devices, netlist, part_islands, placer

ROOT = Path(__file__).resolve().parent.parent
RESISTOR = ("res_high_po", 0.69, 3.1)
BIPOLAR = ("pnp_05v5_W3p40L3p40", None, None)
NATIVE = ("nfet_05v0_nvt", 10.0, 1.0, 1, 0)

STRING = """.subckt string P M VSS
XR0 N1 P VSS sky130_fd_pr__res_high_po W=0.69 L=3.1 mult=1 m=1
XR1 M N1 VSS sky130_fd_pr__res_high_po W=0.69 L=3.1 mult=1 m=1
XM1 M P VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
"""


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    print("devices: generating one resistor unit, one pnp and one native nMOS")
    parts = devices.generate_parts([RESISTOR, BIPOLAR], cache=folder)
    mos = devices.generate([NATIVE], cache=folder)
    return folder, parts, mos


def test_resistor_unit_has_two_end_pads(cache):
    _, parts, _ = cache
    cell = devices.PartCell(db.Layout(), parts[RESISTOR], "res_high_po")
    print(f"devices: res_high_po 0.69/3.1 um pads {cell.terminals}")
    assert set(cell.terminals) == {"m", "p"}
    (bottom, bottom_level), (top, top_level) = cell.terminals["m"], cell.terminals["p"]
    assert bottom_level == top_level == 1
    assert bottom.top < top.bottom
    assert cell.bbox.height() > 3100


def test_bipolar_has_collector_base_and_emitter(cache):
    _, parts, _ = cache
    cell = devices.PartCell(db.Layout(), parts[BIPOLAR], "pnp_05v5_W3p40L3p40")
    print(f"devices: pnp_05v5_W3p40L3p40 pads {cell.terminals}")
    assert set(cell.terminals) == {"c", "b", "e"}
    collector, base, emitter = (cell.terminals[name][0] for name in ("c", "b", "e"))
    assert collector.right <= base.left and base.right < emitter.left
    assert cell.terminals["e"][1] == 1 and cell.terminals["b"][1] == cell.terminals["c"][1] == 0


def test_native_nmos_is_drawn_like_other_mos(cache):
    _, _, mos = cache
    cell = devices.DeviceCell(db.Layout(), mos[NATIVE])
    print(f"devices: nfet_05v0_nvt 10/1 um strips {len(cell.strips)}, gate pads {len(cell.gate_pads)}")
    assert len(cell.strips) == 2 and cell.top_pads and cell.body_bar is None
    assert cell.diff.height() == 10000


def test_parts_come_from_the_cache(cache, monkeypatch):
    folder, parts, _ = cache

    # fail any call of Magic
    def no_magic(*args, **kwargs):
        raise AssertionError("Magic was called for a cached part")
    monkeypatch.setattr(subprocess, "run", no_magic)
    print("devices: asking for the resistor unit and the pnp again")
    assert devices.generate_parts([RESISTOR, BIPOLAR], cache=folder) == parts


@pytest.mark.parametrize("call, message", [
    (lambda: devices.part_name("res_xhigh_po", 0.69, 3.1), "no part generator for res_xhigh_po"),
    (lambda: devices.generate([("nfet_nokind", 1.0, 0.5, 1)]), "no MOS generator for nfet_nokind"),
    (lambda: devices.part_name("res_high_po", 0.5, 3.1), "comes in W of"),
    (lambda: devices.part_name("pnp_05v5_W3p40L3p40", 3.4, 3.4), "takes no W or L"),
])
def test_wrong_kind_or_width_fails(call, message):
    print(f"devices: expecting '{message}'")
    with pytest.raises(devices.DeviceError, match=message):
        call()


@pytest.mark.parametrize("call, message", [
    (lambda: devices.part_name("res_high_po", 0.69, None), "needs W and L"),
    (lambda: devices.part_name("res_high_po", None, 3.1), "needs W and L"),
    (lambda: devices.generate([("nfet_05v0_nvt", 10.0, None, 1)]), "positive W and L"),
])
def test_missing_size_fails(call, message):
    print(f"devices: expecting '{message}'")
    with pytest.raises(devices.DeviceError, match=message):
        call()


def test_part_cell_of_wrong_kind_fails(cache):
    _, parts, _ = cache
    print("devices: reading the resistor unit as a pnp")
    with pytest.raises(devices.DeviceError, match="not one emitter"):
        devices.PartCell(db.Layout(), parts[RESISTOR], "pnp_05v5_W3p40L3p40")


def test_floorplan_refuses_a_part_left_out_or_mixed_with_mos(tmp_path):
    subckt = netlist.parse(STRING, "string")
    print("placer: XR1 left out")
    with pytest.raises(placer.PlaceError, match="leaves out XR1"):
        placer.Floorplan(subckt, [[["XR0"], ["XM1"]]])
    print("placer: a resistor unit and a MOS in one island")
    plan = placer.Floorplan(subckt, [[["XR0", "XM1", "XR1"]]], cache=tmp_path)
    with pytest.raises(placer.PlaceError, match="mixes MOS devices"):
        plan.build(tmp_path / "string.gds")


CHAIN = """.subckt chain P M VSS
XR0 N1 P VSS sky130_fd_pr__res_high_po W=0.69 L=3.1 mult=1 m=1
XR1 N2 N1 VSS sky130_fd_pr__res_high_po W=0.69 L=3.1 mult=1 m=1
XR2 M N2 VSS sky130_fd_pr__res_high_po W=0.69 L=3.1 mult=1 m=1
XR3 Q R VSS sky130_fd_pr__res_high_po W=0.69 L=3.1 mult=1 m=1
.ends
"""


def test_resistor_chain_is_drawn_as_a_serpentine(cache):
    folder, _, _ = cache
    subckt = netlist.parse(CHAIN, "chain")
    parts = {part.name: part for part in subckt.parts}
    # XR3 shares no net, so it keeps its natural way up and starts the chain afresh
    for names, expected in ((["XR0", "XR1", "XR2", "XR3"], [False, True, False, False]),
                            (["XR3", "XR2", "XR1", "XR0"], [False, False, True, False])):
        island = part_islands.load(db.Layout(), [parts[name] for name in names], cache=folder)
        flips = [member.flip for member in island.members]
        pins = sorted(pin.name for pin in island.pins if not pin.name.startswith("tap"))
        print(f"devices: chain {names} flips {flips}, pins {pins}")
        assert flips == expected
        # every shared end is joined on first metal and loses its pin, so N1 and N2 keep one pin each
        nets = sorted(pin.net for pin in island.pins if not pin.name.startswith("tap"))
        assert nets.count("N1") == 1 and nets.count("N2") == 1
        assert nets.count("P") == nets.count("M") == nets.count("Q") == nets.count("R") == 1
        for net in ("N1", "N2"):
            pads = []
            for member in island.members:
                for name, value in part_islands.terminals(member.device).items():
                    if value == net:
                        pads.append(member.moved(member.cell.terminals[name][0]))
            assert pads[0].bottom == pads[1].bottom and pads[0].top == pads[1].top
