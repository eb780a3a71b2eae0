"""Tests of the sizing script."""

import math
import subprocess

import pytest

from kisquench import netlist
from kisquench.sizing import ngspice, unit

NETLIST = ngspice.ROOT / "build" / "netlist" / "current_switch.spice"
NETS = {"COM": "com", "INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn", "VDD": "vdd"}


def test_margin_just_below_zero_fails():
    for value, expected in ((-0.001, False), (0.001, True), (0.0, True)):
        print(f"test_sizing: margin {value:+.3f} V against 0 V")
        assert ngspice.check_margin(value, 0.0) is expected
    assert ngspice.verdict(-0.001) == "FAIL"
    assert ngspice.verdict(0.001) == "PASS"


def test_margin_just_below_limit_fails():
    print("test_sizing: margins around the 0.15 V limit")
    assert not ngspice.check_margin(unit.MIN_MARGIN - 0.001, unit.MIN_MARGIN)
    assert ngspice.check_margin(unit.MIN_MARGIN + 0.001, unit.MIN_MARGIN)


def test_undecided_margin_is_an_error():
    for value in (math.nan, None, math.inf):
        print(f"test_sizing: margin {value!r} must not be judged")
        with pytest.raises(ngspice.SizingError):
            ngspice.check_margin(value)


def test_worst_corner_in_both_orders():
    pairs = [("ss_cold", 0.27), ("ff_hot", 0.19)]
    for order in (pairs, pairs[::-1]):
        print(f"test_sizing: worst of {order}")
        assert ngspice.worst(order) == ("ff_hot", 0.19)
        assert ngspice.worst(dict(order)) == ("ff_hot", 0.19)
    assert ngspice.worst([(("ss_cold", "source"), -0.001), (("ss_cold", "switch"), 0.3)])[1] == -0.001


def test_worst_of_nothing_or_nan_is_an_error():
    print("test_sizing: worst of an empty list and of a nan")
    with pytest.raises(ngspice.SizingError):
        ngspice.worst({})
    with pytest.raises(ngspice.SizingError):
        ngspice.worst([("ss_cold", 0.3), ("ff_hot", math.nan)])


def test_missing_model_file(tmp_path, monkeypatch):
    print(f"test_sizing: PDK_ROOT at the empty folder {tmp_path}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(ngspice.SizingError, match="sky130.lib.spice"):
        ngspice.model_library()
    with pytest.raises(ngspice.SizingError, match="sky130.lib.spice"):
        unit.unit_cell()

    print("test_sizing: kit folder present, combined models missing")
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    with pytest.raises(ngspice.SizingError, match="combined/sky130.lib.spice"):
        ngspice.model_library()


GOOD = """Circuit: * kisquench sizing
@@begin
v(c_sw10) = 1.177000e+00
@m.xsw10.msky130_fd_pr__pfet_01v8[vdsat] = 1.974624e-01
@@end
"""


GARBLED = {
    "bad_number": GOOD.replace("1.177000e+00", "1.17.7e+00"),
    "no_value": GOOD.replace("1.177000e+00", ""),
    "nan": GOOD.replace("1.177000e+00", "nan"),
    "error_line": GOOD.replace("v(c_sw10) = 1.177000e+00", "Error: no such vector v(c_sw10)"),
    "missing_line": GOOD.replace("v(c_sw10) = 1.177000e+00\n", ""),
    "unended": GOOD.replace("@@end\n", ""),
    "no_block": GOOD.replace("@@begin\n", "").replace("@@end\n", ""),
    "empty": "",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_ngspice_output(case):
    names = ["v(c_sw10)", "@m.xsw10.msky130_fd_pr__pfet_01v8[vdsat]"]
    text = GARBLED[case]
    print(f"test_sizing: garbled output, {case}")
    with pytest.raises(ngspice.SizingError):
        ngspice.parse_results(text, names)


def test_good_ngspice_output():
    names = ["v(c_sw10)", "@m.xsw10.msky130_fd_pr__pfet_01v8[vdsat]"]
    print("test_sizing: well-formed output")
    values = ngspice.parse_results(GOOD, names)
    assert values == {names[0]: 1.177, names[1]: 0.1974624}


def drawn_switch():
    result = subprocess.run(["make", "build/netlist/current_switch.spice"], cwd=ngspice.ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"make build/netlist/current_switch.spice failed:\n{result.stdout}{result.stderr}"
    cell = netlist.read(NETLIST, "current_switch")
    assert sorted(cell.ports) == sorted(NETS), f"current_switch has ports {cell.ports}"
    on = cell.device("XM1")
    off = cell.device("XM2")
    assert (on.drain, on.gate, on.source, on.body) == ("OUTP", "INP", "COM", "VDD")
    assert (off.drain, off.gate, off.source, off.body) == ("OUTN", "INN", "COM", "VDD")
    return cell, ngspice.Mos(on.kind, on.w, on.l, on.nf)


def test_predicted_unit_current_matches_drawn_cell():
    print("test_sizing: make build/netlist/current_switch.spice")
    cell, switch = drawn_switch()
    print(f"test_sizing: drawn switch {switch.label} nf={switch.nf}, sizing the unit cell")
    source = unit.unit_cell().source
    corner = ngspice.TYPICAL
    predicted = unit.predict_unit_current(corner.name, switch=switch, source=source)

    # drive the drawn pair from the chosen source, biased by a replica of the reference branch
    lines = ngspice.header("current_switch unit current", ngspice.model_library(), corner)
    lines += [f".include {NETLIST}",
              f"vdd vdd 0 {corner.vdd:g}",
              f"iref vbp 0 {unit.UNIT_CURRENT:g}",
              source.instance("ref", "xr", "vbp", "vdd", "vdd"),
              switch.instance("rsw", "vbp", "0", "xr", "vdd"),
              source.instance("src", "com", "vbp", "vdd", "vdd"),
              f"xcell {' '.join(NETS[port] for port in cell.ports)} current_switch",
              "vinp inp 0 0",
              f"vinn inn 0 {corner.vdd:g}",
              f"voutp outp 0 {unit.OUTPUT_VOLTAGE:g}",
              f"voutn outn 0 {unit.OUTPUT_VOLTAGE:g}"]
    names = ["i(voutp)", "i(voutn)"]
    lines += ngspice.control((["op"], names))
    print(f"test_sizing: ngspice operating point of the drawn cell at {corner.name}")
    values = ngspice.run_ngspice("test_current_switch", lines, names)
    simulated = abs(values["i(voutp)"])
    print(f"test_sizing: predicted {predicted * 1e6:.2f} uA, simulated {simulated * 1e6:.2f} uA, "
          f"OUTN {abs(values['i(voutn)']) * 1e9:.2f} nA")
    assert abs(simulated / predicted - 1) <= 0.10
    assert abs(values["i(voutn)"]) < 0.01 * unit.UNIT_CURRENT
