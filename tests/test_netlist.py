"""Netlist reader tests."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kisquench import netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TILER = ROOT / "build" / "netlist" / "tiler_demo.spice"
PRIMITIVES = ("current_switch", "level_shifter", "mirror", "ring_island", "tiler_demo")

# least L and W in um from the kit, W per finger
LIMITS = [
    ("nfet_01v8", 0.15, 0.42),
    ("pfet_01v8", 0.15, 0.42),
    ("nfet_g5v0d10v5", 0.50, 0.42),
    ("pfet_g5v0d10v5", 0.50, 0.42),
    ("nfet_05v0_nvt", 0.90, 0.42),
    ("res_high_po", 0.50, 0.35),
    ("res_xhigh_po", 0.50, 0.35),
]
GRID = 0.005


def _line(kind, l, w, extra="nf=1 m=1"):
    if kind.startswith("res"):
        return f"X1 A B VSS sky130_fd_pr__{kind} W={w:.3f} L={l:.3f} mult=1 m=1"
    return f"X1 D G S B sky130_fd_pr__{kind} L={l:.3f} W={w:.3f} {extra}"


def _cell(*lines):
    return "\n".join([".subckt cell A B D G S VSS", *lines, ".ends"])


def _make(target):
    result = subprocess.run(["make", target], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, f"make {target} failed:\n{result.stdout}{result.stderr}"


def _run(module, schematic, folder, env=None):
    """Run a generator's command line in folder and return the result."""
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", f"kisquench.primitives.{module}", str(schematic), "out.gds"],
                          cwd=folder, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "PYTHONPATH": path, **(env or {})})


def _refused(result, folder, *words):
    """Check one line of error that holds words, a non-zero exit and no GDS or device drawn."""
    lines = result.stderr.strip().splitlines()
    print(f"netlist: exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0, f"exit 0 with stdout:\n{result.stdout}"
    assert "Traceback" not in result.stderr
    assert len(lines) == 1, f"{len(lines)} lines of error:\n{result.stderr}"
    for word in words:
        assert word in lines[0], f"{word!r} not in {lines[0]!r}"
    assert not (folder / "out.gds").exists(), "a GDS was written"
    assert not (folder / "build").exists(), "devices were generated"


# sizes at and past each limit

@pytest.mark.parametrize("kind, l, w", LIMITS)
def test_limits_pass(kind, l, w):
    print(f"netlist: {kind} at L={l} W={w}")
    subckt = netlist.parse(_cell(_line(kind, l, w)), "cell")
    found = (subckt.devices + subckt.parts)[0]
    assert (found.kind, found.l, found.w) == (kind, l, w)


@pytest.mark.parametrize("kind, l, w", LIMITS)
def test_short_length_refused(kind, l, w):
    print(f"netlist: {kind} at L={l - GRID:.3f}")
    message = f"X1 has L={l - GRID:g} um, under the {l:.2f} um minimum of {kind}"
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.parse(_cell(_line(kind, l - GRID, w)), "cell")


@pytest.mark.parametrize("kind, l, w", LIMITS)
def test_narrow_width_refused(kind, l, w):
    print(f"netlist: {kind} at W={w - GRID:.3f}")
    message = f"X1 has W={w - GRID:g} um, under the {w:.2f} um minimum of {kind}"
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.parse(_cell(_line(kind, l, w - GRID)), "cell")


def test_width_is_per_finger():
    print("netlist: nfet_01v8 with two fingers at and past the limit")
    device = netlist.parse(_cell(_line("nfet_01v8", 0.15, 0.84, "nf=2 m=1")), "cell").devices[0]
    assert device.finger_w == pytest.approx(0.42)
    with pytest.raises(netlist.NetlistError, match=r"W/nf=0\.415 um, under the 0\.42 um"):
        netlist.parse(_cell(_line("nfet_01v8", 0.15, 0.83, "nf=2 m=1")), "cell")


# devices that are not MOS

def test_parts_read():
    print("netlist: reading the parts case")
    subckt = netlist.read(CASES / "netlist_parts.spice")
    assert subckt.devices == [] and subckt.instances == []
    bipolar, resistor = subckt.parts
    assert (bipolar.kind, bipolar.nets, bipolar.w, bipolar.l) == ("pnp_05v5_W3p40L3p40", ["VSS", "VSS", "REF"],
                                                                  None, None)
    assert (resistor.kind, resistor.nets, resistor.w, resistor.l) == ("res_xhigh_po", ["OUT", "REF", "VSS"],
                                                                      0.35, 0.5)


@pytest.mark.parametrize("line, message", [
    ("XQ2 VSS VSS REF sky130_fd_pr__pnp_05v5_W0p68L0p68 W=1 L=1 m=1", "XQ2 is a pnp_05v5_W0p68L0p68, whose size"),
    ("XQ2 VSS REF sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1", "XQ2 needs three nets"),
    ("XR2 OUT REF VSS sky130_fd_pr__res_xhigh_po L=1 mult=1 m=1", "XR2 has no W"),
    ("XR2 OUT REF VSS sky130_fd_pr__res_xhigh_po W=1 L=1 mult=2 m=2", "XR2 has m=2"),
    ("XR2 OUT REF VSS sky130_fd_pr__res_xhigh_po_0p35 L=1 mult=1 m=1", "XR2 is a res_xhigh_po_0p35, not one of"),
])
def test_bad_parts_refused(line, message):
    print(f"netlist: part line {line!r}")
    text = (CASES / "netlist_parts.spice").read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.parse(text, "netlist_parts")


# models and instances

@pytest.mark.parametrize("model, message", [
    ("sky130_fd_pr__pfet_01v9", "X1 is a pfet_01v9, not one of the project's devices"),
    ("sky130_fd_pr__pfet_01v8_lvt", "X1 is a pfet_01v8_lvt, not one of the project's devices"),
    ("pfet_01v9", "X1 is a pfet_01v9, neither a subcircuit of this netlist nor one of the project's devices"),
])
def test_unknown_model_refused(model, message):
    print(f"netlist: model {model}")
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.parse(_cell(f"X1 D G S B {model} L=0.15 W=1 nf=1 m=1"), "cell")


def test_instance_of_a_subcircuit():
    print("netlist: an instance of a subcircuit further down")
    text = _cell("XU1 A B inner m=1") + "\n.subckt inner P Q\n.ends\n"
    instance, = netlist.parse(text, "cell").instances
    assert (instance.name, instance.nets, instance.subcircuit) == ("XU1", ["A", "B"], "inner")


@pytest.mark.parametrize("line, message", [
    ("X1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=2", "X1 has m=2"),
    ("X1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=2", "X1 has mult=2"),
    ("X1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=x", "cannot read number 'x'"),
    ("XU1 A B inner m=2", "XU1 has m=2"),
])
def test_multiplier_refused(line, message):
    print(f"netlist: multiplier in {line!r}")
    text = _cell(line) + "\n.subckt inner P Q\n.ends\n"
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.parse(text, "cell")


def test_line_outside_subcircuit_refused():
    print("netlist: a line before the first subcircuit")
    with pytest.raises(netlist.NetlistError, match="outside any subcircuit"):
        netlist.parse("garbage here\n" + _cell(), "cell")


def test_drawn_netlists_read():
    print("netlist: make netlists")
    _make("netlists")
    spice = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    assert spice, "make netlists wrote no netlist"
    for path in spice:
        subckt = netlist.read(path)
        print(f"netlist: {path.name} has {len(subckt.devices)} devices, {len(subckt.parts)} parts "
              f"and {len(subckt.instances)} instances")
        assert subckt.devices or subckt.parts or subckt.instances


# generator command lines

def _replace_once(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not once in the tiler netlist"
    return text.replace(old, new)


BAD_TILER = {
    "pfet_01v9": (lambda t: _replace_once(t, "VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=1\n.ends",
                                          "VDD sky130_fd_pr__pfet_01v9 L=0.5 W=2 nf=1 m=1\n.ends"),
                  ["XM4 is a pfet_01v9, not one of the project's devices"]),
    "lvt": (lambda t: _replace_once(t, "XM2 D1 G VDD VDD sky130_fd_pr__pfet_01v8 ",
                                    "XM2 D1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt "),
            ["XM2 is a pfet_01v8_lvt, not one of the project's devices"]),
    "short_thin": (lambda t: _replace_once(t, "XM3 D2 G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5",
                                           "XM3 D2 G VDD VDD sky130_fd_pr__pfet_01v8 L=0.10"),
                   ["XM3 has L=0.1 um, under the 0.15 um minimum of pfet_01v8"]),
    "short_thick": (lambda t: t.replace("pfet_01v8 L=0.5", "pfet_g5v0d10v5 L=0.30"),
                    ["XM1 has L=0.3 um, under the 0.50 um minimum of pfet_g5v0d10v5"]),
    "m_device": (lambda t: _replace_once(t, "XM2 D1 G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=1",
                                         "XM2 D1 G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=2"),
                 ["XM2 has m=2"]),
    "m_instance": (lambda t: _replace_once(t, ".ends", "XU1 D0 G unit m=2\n.ends\n.subckt unit P Q\n.ends"),
                   ["XU1 has m=2"]),
    "bad_number": (lambda t: _replace_once(t, "XM1 D0 G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 ",
                                           "XM1 D0 G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2O "),
                   ["XM1 W", "cannot read number '2O'"]),
    "missing_net": (lambda t: _replace_once(t, "XM3 D2 G VDD VDD", "XM3 D2 G VDD"),
                    ["XM3 needs four nets and a model"]),
    "garbage": (lambda t: _replace_once(t, ".ends", "garbage here\n.ends"), ["unexpected element 'garbage'"]),
    "missing_l": (lambda t: _replace_once(t, "XM1 D0 G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 ",
                                          "XM1 D0 G VDD VDD sky130_fd_pr__pfet_01v8 "),
                  ["XM1 has no L"]),
    "missing_subcircuit": (lambda t: _replace_once(t, ".subckt tiler_demo ", ".subckt other "),
                           ["no subcircuit tiler_demo"]),
    "empty": (lambda t: "", ["is empty"]),
    "missing_file": (None, ["not found"]),
}


@pytest.fixture(scope="module")
def tiler_text():
    print("netlist: make build/netlist/tiler_demo.spice")
    _make("build/netlist/tiler_demo.spice")
    return TILER.read_text()


@pytest.mark.parametrize("case", BAD_TILER)
def test_tiler_refuses(case, tiler_text, tmp_path):
    change, words = BAD_TILER[case]
    schematic = tmp_path / f"{case}.spice"
    if change:
        schematic.write_text(change(tiler_text))
    print(f"netlist: tiler on the {case} case")
    _refused(_run("tiler_demo", schematic, tmp_path), tmp_path, str(schematic), *words)


@pytest.mark.parametrize("module", PRIMITIVES)
def test_generators_refuse_a_bad_netlist(module, tmp_path):
    schematic = tmp_path / "bad.spice"
    schematic.write_text(_cell("X1 D G S B sky130_fd_pr__pfet_01v9 L=0.15 W=1 nf=1 m=1"))
    print(f"netlist: {module} on a pfet_01v9")
    _refused(_run(module, schematic, tmp_path), tmp_path, f"{module}: {schematic}",
             "X1 is a pfet_01v9, not one of the project's devices")


@pytest.mark.parametrize("model, length", [("pfet_01v8", "0.15"), ("pfet_g5v0d10v5", "0.50")])
def test_tiler_draws_at_the_limit(model, length, tiler_text, tmp_path):
    schematic = tmp_path / "limit.spice"
    schematic.write_text(tiler_text.replace("pfet_01v8 L=0.5", f"{model} L={length}"))
    print(f"netlist: tiler on {model} at L={length}")
    result = _run("tiler_demo", schematic, tmp_path)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert "tiler: 4 units and 2 dummies" in result.stdout
    assert (tmp_path / "out.gds").is_file()


def test_flatten_prefixes_inner_devices_and_nets(tmp_path):
    print("netlist: flattening a buffer built from an inverter subcircuit")
    text = (".subckt inv A Y VDD VSS\n"
            "XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1\n"
            "XP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1\n.ends\n"
            ".subckt buf IN OUT VDD VSS\n"
            "XI1 IN MID VDD VSS inv\nXI2 MID OUT VDD VSS inv\n.ends\n")
    path = tmp_path / "buf.spice"
    path.write_text(text)
    flat = netlist.read(path, "buf", flat=True)
    assert [d.name for d in flat.devices] == ["XI1_XN", "XI1_XP", "XI2_XN", "XI2_XP"]
    first, last = flat.devices[0], flat.devices[3]
    assert (first.drain, first.gate, first.source) == ("MID", "IN", "VSS")
    assert (last.drain, last.gate, last.source, last.body) == ("OUT", "MID", "VDD", "VDD")
    assert not flat.instances

    # an inner net that is no port takes the instance's name as a prefix
    stacked = text.replace("XN Y A VSS VSS", "XN Y A S VSS").replace(
        ".ends\n.subckt buf", "XS S A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1\n.ends\n.subckt buf")
    path.write_text(stacked)
    flat = netlist.read(path, "buf", flat=True)
    assert flat.devices[0].source == "XI1_S"

    # an instance with the wrong number of nets fails
    path.write_text(text.replace("XI2 MID OUT VDD VSS inv", "XI2 MID OUT VDD inv"))
    with pytest.raises(netlist.NetlistError, match="XI2 has 3 nets, inv has 4 ports"):
        netlist.read(path, "buf", flat=True)
