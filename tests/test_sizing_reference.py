"""Tests of the summing reference checks."""

import math
import subprocess

import pytest

from kisquench import netlist
from kisquench.sizing import kitmodels, ngspice, reference, reference_report, summing_netlist, unit

GOOD = dict(sink=100.5e-6, twin=100.4e-6, outp=805e-6, outn=3e-11, vbp=0.605, y=0.604, sink_vds=0.604,
            sink_vdsat=0.361, twin_vds=0.604, twin_vdsat=0.361, sink_early=100.5e-6, outp_early=805e-6,
            sink_ripple=1e-12)


def point(**changes):
    values = dict(GOOD, **changes)
    return reference.ReferencePoint(ngspice.TYPICAL, "nom", *(values[name] for name in reference.MEASURES))


# kit models

def test_section_swaps_and_missing_include(tmp_path):
    library = ngspice.model_library()
    print("test_sizing_reference: ss section with high resistors")
    lines = kitmodels.model_lines(library, "ss", "high")
    text = "\n".join(lines)
    assert "parameters_res_high.spice" in text and "res_high__cap_high__lin.spice" in text
    assert "parameters_res_nom" not in text and "res_typical" not in text
    assert f'"{library.parent / "continuous" / "models_resistors.spice"}"' in text
    assert "parameters_fet_ss.spice" in text

    print("test_sizing_reference: library whose section lacks the resistor models")
    for folder in ("continuous", "corners", "rescap"):
        (tmp_path / folder).symlink_to(library.parent / folder)
    fake = tmp_path / "sky130.lib.spice"
    kept = [line for line in library.read_text().splitlines() if "models_resistors" not in line]
    fake.write_text("\n".join(kept) + "\n")
    with pytest.raises(ngspice.SizingError, match="models_resistors"):
        kitmodels.model_lines(fake, "tt", "nom")
    print("test_sizing_reference: library whose section lacks the nominal resistor parameters")
    kept = [line for line in library.read_text().splitlines() if "parameters_res_nom" not in line]
    fake.write_text("\n".join(kept) + "\n")
    with pytest.raises(ngspice.SizingError, match="parameters_res_nom"):
        kitmodels.model_lines(fake, "tt", "nom")
    with pytest.raises(ngspice.SizingError, match="no section"):
        kitmodels.model_lines(library, "zz")
    with pytest.raises(ngspice.SizingError, match="resistor corner"):
        kitmodels.model_lines(library, "tt", "typical")


def test_unit_follows_the_card_coefficient():
    library = ngspice.model_library()
    runs = []
    for temp in (27, 125):
        name = f"test_reference_unit_{temp}"
        lines = reference.unit_deck(name, kitmodels.model_lines(library, "tt", "nom"), temp, 0.69, 3.1)
        assert any(" sky130_fd_pr__res_high_po " in line for line in lines)
        runs.append((name, lines, ["r_unit"]))
    print("test_sizing_reference: one res_high_po unit at 27 C and 125 C")
    values = {name: reference.unit_resistance(result, name) for name, result in ngspice.run_all(runs).items()}
    ratio = values["test_reference_unit_125"] / values["test_reference_unit_27"]

    # the body card's tc1 and tc2 from tnom = 30 C, and the head has none, so the unit rises by less
    body = (1 + 0.514e-3 * 95 + 1.22e-6 * 95 ** 2) / (1 + 0.514e-3 * -3 + 1.22e-6 * 3 ** 2)
    print(f"test_sizing_reference: 125 C over 27 C is {ratio:.4f}, the body alone {body:.4f}")
    assert 1 + 0.5 * (body - 1) < ratio < body


# operating point checks

def test_good_point():
    print("test_sizing_reference: a settled point")
    checked = reference.check_point(point())
    assert checked.copy_error == pytest.approx(100.5 / 100.4 - 1)
    assert checked.margin == pytest.approx(0.243)
    assert checked.unit == pytest.approx(100.625e-6)


@pytest.mark.parametrize("case, changes", [
    ("false_state", {"vbp": -1000.0}),
    ("vbp_below_zero", {"vbp": -0.001}),
    ("vbp_above_vdd", {"vbp": 1.801}),
    ("no_sink_current", {"sink": 0.0, "sink_early": 0.0}),
    ("reversed_output", {"outp": -805e-6, "outp_early": -805e-6}),
    ("nan", {"twin": math.nan}),
    ("sink_still_moving", {"sink_early": 100.5e-6 / (1 + reference.SETTLE_LIMIT + 1e-4)}),
    ("output_still_moving", {"outp_early": 805e-6 / (1 - reference.SETTLE_LIMIT - 1e-4)}),
    ("ringing", {"sink_ripple": 100.5e-6 * (reference.RIPPLE_LIMIT + 1e-4)}),
])
def test_bad_point_fails(case, changes):
    print(f"test_sizing_reference: point with {case}")
    with pytest.raises(ngspice.SizingError):
        reference.check_point(point(**changes))


def test_points_just_inside_the_limits():
    print("test_sizing_reference: settling and ripple just inside their limits")
    reference.check_point(point(sink_early=100.5e-6 / (1 + reference.SETTLE_LIMIT - 1e-4),
                                outp_early=805e-6 / (1 - reference.SETTLE_LIMIT + 1e-4),
                                sink_ripple=100.5e-6 * (reference.RIPPLE_LIMIT - 1e-4)))


def test_garbled_run_output_fails():
    names = list(reference.MEASURES)
    text = "@@begin\n" + "".join(f"{name} = {GOOD[name]:e}\n" for name in names) + "@@end\n"
    values = ngspice.parse_results(text, names)
    reference.read_point(ngspice.TYPICAL, "nom", values)
    for case, garbled in (("missing_line", text.replace(f"sink_ripple = {GOOD['sink_ripple']:e}\n", "")),
                          ("failed_measure", text.replace(f"twin = {GOOD['twin']:e}", "twin = failed")),
                          ("no_block", text.replace("@@begin\n", "").replace("@@end\n", ""))):
        print(f"test_sizing_reference: run output with {case}")
        with pytest.raises(ngspice.SizingError):
            reference.read_point(ngspice.TYPICAL, "nom", ngspice.parse_results(garbled, names))
    print("test_sizing_reference: values without the sink current")
    del values["sink"]
    with pytest.raises(ngspice.SizingError, match="sink"):
        reference.read_point(ngspice.TYPICAL, "nom", values)


def test_copy_error_just_past_the_limit():
    limit = reference.COPY_LIMIT
    for error, passes in ((limit + 1e-5, False), (limit - 1e-5, True), (-limit - 1e-5, False),
                          (-limit + 1e-5, True)):
        print(f"test_sizing_reference: copy error {error * 100:+.3f} %")
        sample = point(sink=GOOD["twin"] * (1 + error))
        assert ngspice.check_margin(reference.copy_margin(sample)) is passes


def test_worst_copy_and_margin_in_both_orders():
    small = point(sink=100.41e-6, sink_vds=0.31, sink_vdsat=0.33)
    large = point(sink=100.1e-6, sink_vds=0.60, sink_vdsat=0.36)
    for order in ([small, large], [large, small]):
        print(f"test_sizing_reference: copy errors {[f'{p.copy_error * 100:+.3f}' for p in order]} %")
        found, margin = reference.worst_copy(order)
        assert found is large and margin == pytest.approx(reference.COPY_LIMIT - abs(100.1 / 100.4 - 1))
        found, margin = reference.least_margin(order)
        assert found is small and margin == pytest.approx(-0.02)


# summaries over temperature

def test_flattest_and_spread_in_both_orders():
    values = {-40: 98.2, 0: 99.9, 27: 100.5, 40: 100.7, 85: 100.2, 125: 98.3}
    for order in (list(values), list(reversed(values))):
        print(f"test_sizing_reference: flattest span with temperatures in the order {order}")
        ordered = {temp: values[temp] for temp in order}
        mean = sum(values.values()) / len(values)
        low, high, slope = reference.flattest(ordered)
        assert (low, high) == (40, 85)
        assert slope == pytest.approx(-0.5 / 45 / mean)
        assert reference.spread(ordered) == pytest.approx(2.5 / mean)

    print("test_sizing_reference: a current that falls fastest when hot")
    falling = {-40: 116.0, 0: 107.0, 27: 103.0, 85: 90.0, 125: 70.0}
    assert reference.flattest(falling)[:2] == (0, 27)
    assert reference.flattest(dict(reversed(falling.items())))[:2] == (0, 27)


@pytest.mark.parametrize("case, values", [
    ("one_temperature", {27: 100.0}),
    ("nan", {27: 100.0, 40: math.nan}),
    ("zero", {27: 100.0, 40: 0.0}),
    ("empty", {}),
])
def test_bad_sweep_fails(case, values):
    print(f"test_sizing_reference: sweep with {case}")
    with pytest.raises(ngspice.SizingError):
        reference.flattest(values)
    with pytest.raises(ngspice.SizingError):
        reference.spread(values)


def test_bad_resistor_unit_fails():
    for value in (-7400.0, 0.0, math.nan):
        print(f"test_sizing_reference: resistor unit of {value} ohm")
        with pytest.raises(ngspice.SizingError):
            reference.unit_resistance({"r_unit": value}, "test")


# drawn netlist

def unit_part(name, first, second, w=1.41):
    return netlist.Part(name, "sky130_fd_pr__res_high_po", [first, second, "VSS"], w, 5.0)


def string_cell(*parts):
    return netlist.Subcircuit("summing_reference", ["VDDH", "VBP", "VSS"], parts=list(parts))


def test_resistor_strings():
    units = [unit_part("XR2_0", "R2_1", "B"), unit_part("XR2_1", "R2_1", "R2_2"), unit_part("XR2_2", "E2", "R2_2")]
    print("test_sizing_reference: a string of three units")
    assert summing_netlist.chain_units(string_cell(*units), "R2", "B", "E2") == (3, 1.41, 5.0)
    assert summing_netlist.chain_units(string_cell(*units), "R2", "E2", "B") == (3, 1.41, 5.0)
    cases = {
        "broken": string_cell(units[0], unit_part("XR2_1", "R2_1", "R2_9"), units[2]),
        "branched": string_cell(*units, unit_part("XR2_3", "R2_1", "R2_7")),
        "unequal": string_cell(units[0], unit_part("XR2_1", "R2_1", "R2_2", w=2.0), units[2]),
        "absent": string_cell(),
    }
    for case, broken in cases.items():
        print(f"test_sizing_reference: a string that is {case}")
        with pytest.raises(ngspice.SizingError):
            summing_netlist.chain_units(broken, "R2", "B", "E2")


def test_missing_or_garbled_netlist(tmp_path):
    print("test_sizing_reference: no summing netlist")
    with pytest.raises(ngspice.SizingError, match="make build/netlist/summing.spice"):
        summing_netlist.drawn_reference(tmp_path / "absent.spice")
    print("test_sizing_reference: summing netlist without the reference")
    garbled = tmp_path / "summing.spice"
    garbled.write_text(".subckt summing D0 OUTP VSS\n.ends\n.subckt summing_unit D VSS\n.ends\n")
    with pytest.raises(ngspice.SizingError, match="summing_reference"):
        summing_netlist.drawn_reference(garbled)


def test_missing_summing_netlist_is_an_error(tmp_path, monkeypatch):
    print("test_sizing_reference: reference sizing with no netlist")
    monkeypatch.setattr(reference, "NETLIST", tmp_path / "absent.spice")
    with pytest.raises(ngspice.SizingError, match="make build/netlist/summing.spice"):
        reference.reference_sizing()


def test_report_needs_the_main_report(tmp_path):
    print("test_sizing_reference: reference section with no report to add it to")
    with pytest.raises(ngspice.SizingError, match="absent.rst"):
        reference_report.write_reference_report(None, {}, [], tmp_path / "absent.rst")


def build_netlist():
    print("test_sizing_reference: make build/netlist/summing.spice")
    result = subprocess.run(["make", "build/netlist/summing.spice"], cwd=ngspice.ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, f"make build/netlist/summing.spice failed:\n{result.stdout}{result.stderr}"


def test_drawn_reference_devices(tmp_path):
    build_netlist()
    drawn = summing_netlist.drawn_reference()
    print(f"test_sizing_reference: strings {drawn.chains}")
    assert {name: count for name, (count, _, _) in drawn.chains.items()} == {"R1A": 44, "R1B": 37, "R2": 3}
    assert drawn.devices["XMSK"] == drawn.devices["XMTW"]

    print("test_sizing_reference: summing netlist with the sink's drain moved off VBP")
    moved = tmp_path / "summing.spice"
    moved.write_text(summing_netlist.NETLIST.read_text().replace("XMSK VBP X", "XMSK Y X"))
    with pytest.raises(ngspice.SizingError, match="XMSK"):
        summing_netlist.drawn_reference(moved)


def test_predicted_unit_current_matches_drawn_output():
    build_netlist()
    drawn = summing_netlist.drawn_reference()
    corner = ngspice.TYPICAL
    print(f"test_sizing_reference: sink current of the drawn output at {corner.name}")
    sink = reference.reference_point(corner).sink
    predicted = unit.predict_unit_current(corner, switch=drawn.devices["XMSP"], source=drawn.devices["XMSRC"],
                                          reference=sink)

    # whole output from the kit's library section, every D tied to VDD, OUTP read across its load
    stop = 8e-6
    lines = ngspice.header("summing unit current", ngspice.model_library(), corner)
    nets = {**{f"D{k}": "vdd" for k in range(8)}, "OUTP": "outp", "OUTN": "outn", "VDD": "vdd",
            "VDDH": "vddh", "VSS": "0"}
    lines += [f".include {summing_netlist.NETLIST}",
              f"vdd vdd 0 pwl(0 0 2u {corner.vdd:g})",
              f"vddh vddh 0 pwl(0 0 2u {corner.vddh:g})",
              f"xdut {' '.join(nets[port] for port in drawn.ports)} summing",
              "rp outp 0 300", "rn outn 0 300"]
    measures = [f"tran 10n {stop:g}",
                f"meas tran vout avg v(outp) from={stop - 1e-6:g} to={stop:g}",
                f"meas tran vnot avg v(outn) from={stop - 1e-6:g} to={stop:g}"]
    names = ["vout", "vnot"]
    lines += ngspice.control((measures, names))
    print(f"test_sizing_reference: transient of the drawn summing output to {stop * 1e6:g} us")
    values = ngspice.run_ngspice("test_summing_unit", lines, names)
    simulated = values["vout"] / 300 / 8
    print(f"test_sizing_reference: sink {sink * 1e6:.2f} uA, predicted {predicted * 1e6:.2f} uA per unit, "
          f"simulated {simulated * 1e6:.2f} uA, OUTN {values['vnot'] * 1e3:.3f} mV")
    assert abs(simulated / predicted - 1) <= 0.10
    assert abs(values["vnot"]) < 0.01 * values["vout"]
