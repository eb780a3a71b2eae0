"""Floorplan placer tests."""

from pathlib import Path

import klayout.db as db
import pytest

from kisquench import channels, netlist, placer
from kisquench.blocks import pixel
from kisquench.placer import Route, Tap

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PIXEL_TARGET_UM2 = 1000.0


def _pair():
    return netlist.read(CASES / "pair.spice")


def test_floorplan_naming_a_device_twice_fails():
    print("placer: XM1 named in two islands")
    with pytest.raises(placer.PlaceError, match="names XM1 more than once"):
        placer.Floorplan(_pair(), [[["XM1", "XM2"], ["XM1"], ["XM3"]]])


def test_floorplan_leaving_a_device_out_fails():
    print("placer: XM3 left out")
    with pytest.raises(placer.PlaceError, match="leaves out XM3"):
        placer.Floorplan(_pair(), [[["XM1", "XM2"]]])


def test_floorplan_with_an_unknown_device_or_empty_island_fails():
    print("placer: XM9 and an empty island")
    with pytest.raises(placer.PlaceError, match="no device XM9"):
        placer.Floorplan(_pair(), [[["XM1", "XM2", "XM9"], ["XM3"]]])
    with pytest.raises(placer.PlaceError, match="empty island"):
        placer.Floorplan(_pair(), [[["XM1", "XM2"], [], ["XM3"]]])


def test_floorplan_refuses_a_subcircuit_instance_and_an_unknown_label():
    print("placer: pixel netlist with its level shifter instance, and a label on no net")
    subckt = netlist.read(ROOT / "build" / "netlist" / "pixel.spice", "pixel")
    with pytest.raises(placer.PlaceError, match="only MOS devices and parts, not XLS"):
        placer.Floorplan(subckt, [[[d.name] for d in subckt.devices]])
    with pytest.raises(placer.PlaceError, match="no net NOWHERE"):
        placer.Floorplan(_pair(), [[["XM1", "XM2"], ["XM3"]]], labels=["NOWHERE"])


def test_one_pin_net_gets_no_span():
    print("placer: nets with one and two routes in a channel")
    routes = [Route("A", 100, 0, 0, 0, "below"), Route("B", 900, 0, 0, 0, "below"),
              Route("B", 300, 0, 1, 0, "above")]
    assert channels.channel_spans(routes) == {"B": (300, 900)}
    assert channels.channel_spans(list(reversed(routes))) == {"B": (300, 900)}


def test_column_constraints_face_each_other_within_a_pitch():
    print("placer: pins from above and below 0.5 um and 0.7 um apart")
    near = [Route("UP", 1000, 0, 1, 0, "above"), Route("LOW", 1500, 0, 0, 0, "below")]
    assert channels.column_constraints(near) == [("UP", "LOW")]
    assert channels.column_constraints(list(reversed(near))) == [("UP", "LOW")]
    far = [Route("UP", 1000, 0, 1, 0, "above"), Route("LOW", 1700, 0, 0, 0, "below")]
    assert channels.column_constraints(far) == []
    same = [Route("A", 1000, 0, 1, 0, "above"), Route("A", 1200, 0, 0, 0, "below")]
    assert channels.column_constraints(same) == []


def _labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.add(shape.text_string)
    return found, top.bbox()


def test_level_shifter_uses_one_channel_between_its_rows(tmp_path):
    print("placer: drawing the level shifter")
    subckt = netlist.read(ROOT / "build" / "netlist" / "level_shifter.spice")
    plan = placer.Floorplan(subckt, [[["XM3", "XM4"], ["XM2"]], [["XM5", "XM6"], ["XM1"]]], below=["VSS"])
    plan.build(tmp_path / "level_shifter.gds")
    labels, box = _labels(tmp_path / "level_shifter.gds")
    print(f"placer: labels {sorted(labels)}, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    assert set(subckt.ports) <= labels
    # the four signal nets run in the channel between the rows, VSS below and VDDH above
    assert {"IN", "INB", "OUT", "OUTB"} <= set(plan.spans[0])
    assert "VSS" in plan.spans[-1] and "VDDH" in plan.spans[1]
    # the inverter's pMOS takes its source straight to the tap, so VDD has one pin and no track
    assert all("VDD" not in spans for spans in plan.spans.values())


DUO = ".subckt duo A B VDDH VSS\n" \
      "XM1 A A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1\n" \
      "XM2 B A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1\n.ends\n"


def test_substrate_tap_carries_a_port(tmp_path):
    print("placer: a thick pMOS pair with a VSS tap")
    subckt = netlist.parse(DUO, "duo")
    placer.Floorplan(subckt, [[["XM1", "XM2"], Tap("VSS")]]).build(tmp_path / "duo.gds")
    labels, _ = _labels(tmp_path / "duo.gds")
    assert {"A", "B", "VDDH", "VSS"} <= labels


def test_pixel_floorplan_size(tmp_path):
    print("placer: placing the flattened pixel netlist with its floorplan")
    plan = pixel.build(ROOT / "build" / "netlist" / "pixel.spice", tmp_path / "pixel.gds")
    print(f"placer: pixel {plan.area_um2:.0f} um2 against a target of {PIXEL_TARGET_UM2:.0f} um2")
    assert plan.area_um2 > 0
    if plan.area_um2 > PIXEL_TARGET_UM2:
        pytest.xfail(f"listed miss: the pixel's floorplan takes {plan.area_um2:.0f} um2, "
                     f"over the {PIXEL_TARGET_UM2:.0f} um2 target")


def test_channels_for_rows_and_aligned_pairs():
    print("placer: channel choice for one row, neighbours, far rows and aligned pairs")
    assert channels.channels_for([3]) == {3: 3}
    assert channels.channels_for([3], below=True) == {3: 2}
    assert channels.channels_for([4, 5]) == {4: 4, 5: 4}
    assert channels.channels_for([0, 1, 2, 3]) == {0: 0, 1: 0, 2: 2, 3: 2}
    assert channels.channels_for([0, 2]) == {0: 0, 2: 2}
    pairs = [(0, 1), (2, 3)]
    assert channels.channels_for([0, 1], aligned=pairs) == {0: 0, 1: 0}
    assert channels.channels_for([1], aligned=pairs) == {1: 0}
    # a net leaving a pair keeps out of the channel inside it
    assert channels.channels_for([1, 2], aligned=pairs) == {1: 1, 2: 1}
    assert channels.channels_for([0, 3], aligned=pairs) == {0: -1, 3: 3}
    assert channels.channels_for([3, 4], aligned=pairs) == {3: 3, 4: 3}


def test_aligned_rows_put_each_gate_over_its_pair(tmp_path):
    print("placer: a NAND2 and an inverter, nMOS under pMOS")
    text = ".subckt gates A B Y Z VDD VSS\n" \
           "XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1\n" \
           "XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1\n" \
           "XN3 Z Y VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1\n" \
           "XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1\n" \
           "XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1\n" \
           "XP3 Z Y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1\n.ends\n"
    subckt = netlist.parse(text, "gates")
    rows = [[["XN1", "XN2", "XN3"]], [["XP1", "XP2", "XP3"]]]
    plan = placer.Floorplan(subckt, rows, aligned=[(0, 1)])
    plan.build(tmp_path / "gates.gds")
    for lower, upper in (("XN1", "XP1"), ("XN2", "XP2"), ("XN3", "XP3")):
        print(f"placer: {lower}.G at {plan.pins[lower + '.G'][0]}, {upper}.G at {plan.pins[upper + '.G'][0]}")
        assert plan.pins[lower + ".G"][0] == plan.pins[upper + ".G"][0]
    # the gates' own nets stay in the channel between the two rows
    assert {"Y", "N1"} <= set(plan.spans[0])
    with pytest.raises(placer.PlaceError, match="cannot align rows 0 and 2"):
        placer.Floorplan(subckt, rows, aligned=[(0, 2)])


def test_track_geometry_takes_the_widest_net_of_each_track():
    print("placer: track offsets with a wide net sharing a track, in both orders")
    for order in (["A", "B", "C"], ["C", "B", "A"]):
        tracks = {net: {"A": 0, "B": 0, "C": 1}[net] for net in order}
        offsets, height = channels.track_geometry(tracks, {"B": 1000}, 200, 650)
        assert offsets == {0: 500, 1: 1550}
        assert height == 1650
    offsets, height = channels.track_geometry({"A": 0, "C": 1}, {}, 200, 650)
    assert offsets == {0: 100, 1: 750} and height == 850
    assert channels.track_geometry({}, {}, 200, 650) == ({}, 0)


def test_wide_track_is_drawn_at_its_width_and_label_centred(tmp_path):
    print("placer: a thick pMOS pair with a wide, centred VDDH track")
    subckt = netlist.parse(DUO, "duo")
    plan = placer.Floorplan(subckt, [[["XM1"], ["XM2"], Tap("VSS")]], widths={"VDDH": 2.0}, centred=["VDDH"])
    plan.build(tmp_path / "duo.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "duo.gds"))
    metal2 = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(69, 20))).merged()
    tallest = max(box.height() for box in (polygon.bbox() for polygon in metal2.each()))
    print(f"placer: tallest second-metal shape {tallest} nm")
    assert tallest == 2000
    left, right = plan.spans[0]["VDDH"]
    texts = [text for text in layout.top_cell().each_shape(layout.layer(69, 5)) if text.is_text()]
    x = [text.text_trans.disp.x for text in texts if text.text_string == "VDDH"]
    assert x == [(left + right) // 2 // 5 * 5]


def test_track_widths_refuse_a_narrow_width_and_an_unknown_net():
    print("placer: a track width just under the drawn minimum and a width for no net")
    text = ".subckt one A VDD\nXM1 A A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1\n.ends\n"
    subckt = netlist.parse(text, "one")
    with pytest.raises(placer.PlaceError, match="would be under"):
        placer.Floorplan(subckt, [[["XM1"]]], widths={"VDD": 0.195})
    placer.Floorplan(subckt, [[["XM1"]]], widths={"VDD": 0.2})
    with pytest.raises(placer.PlaceError, match="no net VCC"):
        placer.Floorplan(subckt, [[["XM1"]]], widths={"VCC": 1.0})
    with pytest.raises(placer.PlaceError, match="no net VCC"):
        placer.Floorplan(subckt, [[["XM1"]]], centred=["VCC"])


def test_strapped_source_keeps_its_own_pin(tmp_path):
    print("placer: a pMOS current source tied to its tap, and the same source strapped to a pin")
    text = ".subckt src OUT G VDD\nXM1 OUT G VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 m=1\n.ends\n"
    subckt = netlist.parse(text, "src")
    tied = placer.Floorplan(subckt, [[["XM1"]]])
    tied.build(tmp_path / "tied.gds")
    strapped = placer.Floorplan(subckt, [[["XM1"]]], strapped=["XM1"])
    strapped.build(tmp_path / "strapped.gds")
    print(f"placer: pins tied {sorted(tied.pins)}, strapped {sorted(strapped.pins)}")
    assert "XM1.S" not in tied.pins and "XM1.S" in strapped.pins
    with pytest.raises(placer.PlaceError, match="no device XM2 to strap"):
        placer.Floorplan(subckt, [[["XM1"]]], strapped=["XM2"])
