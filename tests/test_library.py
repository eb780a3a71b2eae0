"""Layout library tests."""

import subprocess
from pathlib import Path

import pytest

from kisquench import devices, netlist, placer, tech

CASES = Path(__file__).parent / "cases"


def test_netlist_sizes():
    print("library: reading the pair case")
    pair = netlist.read(CASES / "pair.spice")
    assert pair.ports == ["OUTP", "OUTN", "INP", "INN", "COM", "VDD"]
    first, second, third = pair.devices
    assert (first.kind, first.w, first.l, first.nf, first.finger_w) == ("pfet_01v8", 16.0, 0.15, 4, 4.0)
    assert (second.drain, second.gate, second.source, second.body) == ("OUTN", "INN", "COM", "VDD")
    assert (second.w, second.nf) == (12.0, 2)
    assert third.is_thick and third.is_pmos and third.w == 4.5


@pytest.mark.parametrize("line, message", [
    ("XM9 A B C D sky130_fd_pr__pfet_01v8 L=0.15 W=1o nf=1", "cannot read number"),
    ("XM9 A B C sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1", "four nets"),
    ("XM9 A B C D sky130_fd_pr__pfet_01v8 L=0.15 nf=1", "no W"),
    ("R1 A B 1k", "unexpected element"),
])
def test_netlist_garbled_line(line, message):
    print(f"library: garbled line {line!r}")
    text = (CASES / "pair.spice").read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse(text, "pair")


def test_netlist_missing_subcircuit(tmp_path):
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.read(tmp_path / "absent.spice")
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.read(CASES / "pair.spice", "other")


def test_unknown_kit():
    print("library: kit nokit")
    with pytest.raises(tech.KitError, match="unknown kit 'nokit'"):
        tech.Kit("nokit")


def test_kit_not_installed(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="not installed"):
        tech.Kit("sky130A")


def test_device_cache(tmp_path, monkeypatch):
    request = ("pfet_01v8", 1.0, 0.15, 1)
    print("library: generating one device")
    first = devices.generate([request], cache=tmp_path)[request]
    assert first.is_file()
    stamp = first.stat().st_mtime_ns

    # fail any second call of Magic
    def no_magic(*args, **kwargs):
        raise AssertionError("Magic was called for a cached device")
    monkeypatch.setattr(subprocess, "run", no_magic)
    print("library: asking for it again")
    second = devices.generate([request], cache=tmp_path)[request]
    assert second == first and second.stat().st_mtime_ns == stamp


def test_short_finger_refused():
    text = (CASES / "pair.spice").read_text().replace("W=4.5 nf=1", "W=1.2 nf=2")
    with pytest.raises(placer.PlaceError, match="too short"):
        placer.DeviceRow(netlist.parse(text, "pair"))
