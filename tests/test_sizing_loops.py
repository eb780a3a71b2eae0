"""Tests of the summing reference's loop margins."""

import cmath
import math
import subprocess
import sys

import pytest

from kisquench.sizing import ngspice, reference_loops, reference_steps, summing_netlist

FREQUENCIES = [10 ** (k / 50) for k in range(451)]

NETLIST = """.subckt summing_reference VDDH VBP VSS
XMIB OA B TB VDDH sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=4 m=1
XMD CG OA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 m=1
XMK VSS OA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=40 nf=2 m=1
.ends
"""


def two_poles(gain, first, second, sign=1):
    return [sign * gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in FREQUENCIES]


def three_poles(gain, pole):
    return [gain / (1 + 1j * f / pole) ** 3 for f in FREQUENCIES]


def point(margin, loop="core", corner=ngspice.TYPICAL):
    return reference_loops.LoopPoint(loop, corner, 160.0, 0.8e6, margin, 100e-6)


# phase margin

def test_two_pole_margin():
    print("test_sizing_loops: 1000 / ((1 + s/p1)(1 + s/p2)) with poles at 100 Hz and 100 kHz")
    crossing, margin = reference_loops.phase_margin(FREQUENCIES, two_poles(1000, 100, 1e5))

    # (1 + f^2/100^2)(1 + f^2/1e5^2) = 1e6 is a quadratic in f^2, with f = 78.615 kHz, and there
    # 180 - atan(786.15) - atan(0.78615) = 180 - 89.927 - 38.173 = 51.900 deg
    assert crossing == pytest.approx(78.615e3, rel=2e-3)
    assert margin == pytest.approx(51.900, abs=0.05)


def test_unwrapped_margin_below_zero():
    print("test_sizing_loops: 10 / (1 + s/p)^3, whose phase passes -180 deg before the crossing")
    crossing, margin = reference_loops.phase_margin(FREQUENCIES, three_poles(10, 1e4))

    # (1 + x^2)^1.5 = 10 at x = sqrt(10^(2/3) - 1) = 1.9083, and 180 - 3 atan(1.9083) = 180 - 187.033
    assert crossing == pytest.approx(19.083e3, rel=2e-3)
    assert margin == pytest.approx(-7.033, abs=0.05)


@pytest.mark.parametrize("case, gains", [
    ("no_gain", two_poles(0.9, 100, 1e5)),
    ("unity_gain", two_poles(1.0, 1e12, 1e12)),
    ("no_crossing", two_poles(1000, 1e9, 1e10)),
    ("positive_feedback", two_poles(1000, 100, 1e5, sign=-1)),
    ("phase_just_past_30", [gain * cmath.exp(1j * math.radians(30.1)) for gain in two_poles(1000, 1e4, 1e7)]),
    ("nan", two_poles(1000, 100, 1e5)[:5] + [complex(math.nan, 0)] + two_poles(1000, 100, 1e5)[6:]),
    ("short", two_poles(1000, 100, 1e5)[:1]),
])
def test_bad_loop_gain_fails(case, gains):
    print(f"test_sizing_loops: loop gain with {case}")
    with pytest.raises(ngspice.SizingError):
        reference_loops.phase_margin(FREQUENCIES[:len(gains)], gains)


def test_phase_just_inside_30():
    print("test_sizing_loops: loop gain turned by 29.9 deg at its lowest frequency")
    gains = two_poles(1000, 1e4, 1e7)
    turned = [gain * cmath.exp(1j * math.radians(29.9)) for gain in gains]
    _, margin = reference_loops.phase_margin(FREQUENCIES, gains)
    assert reference_loops.phase_margin(FREQUENCIES, turned)[1] == pytest.approx(margin + 29.9, abs=1e-6)


def test_falling_frequencies_fail():
    print("test_sizing_loops: loop gain with its frequencies reversed")
    with pytest.raises(ngspice.SizingError, match="rise"):
        reference_loops.phase_margin(FREQUENCIES[::-1], two_poles(1000, 100, 1e5))


# second-order overshoot

def test_overshoot_of_known_margins():
    print("test_sizing_loops: overshoot at 45 deg and 60 deg")

    # z = tan(PM) sqrt(cos(PM)) / 2, so 45 deg gives z = 0.4204 and exp(-pi 0.4204 / sqrt(1 - 0.1768)) = 0.233,
    # and 60 deg gives z = 0.6124 and exp(-pi 0.6124 / sqrt(1 - 0.375)) = 0.0877
    assert reference_loops.predicted_overshoot(45) == pytest.approx(0.2332, abs=5e-4)
    assert reference_loops.predicted_overshoot(60) == pytest.approx(0.0877, abs=5e-4)


def test_damping_inverts_the_margin():
    for ratio in (0.1, 0.4204, 0.7, 0.99):
        margin = math.degrees(math.atan(2 * ratio / math.sqrt(math.sqrt(1 + 4 * ratio ** 4) - 2 * ratio ** 2)))
        print(f"test_sizing_loops: damping {ratio} has a margin of {margin:.2f} deg")
        assert reference_loops.damping_ratio(margin) == pytest.approx(ratio, rel=1e-9)


def test_overshoot_ends_at_critical_damping():
    print("test_sizing_loops: no overshoot at 76.4 deg and above, none defined at 0 deg and below")
    assert reference_loops.predicted_overshoot(76.4) == 0.0
    assert reference_loops.predicted_overshoot(89.1) == 0.0
    assert reference_loops.predicted_overshoot(90.0) == 0.0
    assert reference_loops.predicted_overshoot(76.3) > 0.0
    for margin in (0.0, -7.0, math.nan):
        with pytest.raises(ngspice.SizingError):
            reference_loops.predicted_overshoot(margin)


# checks

def test_margin_just_past_the_limit():
    for margin, passes in ((44.9, False), (45.1, True)):
        print(f"test_sizing_loops: phase margin {margin} deg against {reference_loops.MARGIN_LIMIT:g} deg")
        assert ngspice.check_margin(reference_loops.loop_margin(point(margin))) is passes


def test_least_margin_in_both_orders():
    core, copy = point(62.6), point(61.8, loop="copy", corner=ngspice.TT_COLD)
    for order in ([core, copy], [copy, core]):
        print(f"test_sizing_loops: least of {[p.margin for p in order]} deg")
        found, margin = reference_loops.least_loop_margin(order)
        assert found is copy and margin == pytest.approx(61.8 - 45)


# run output and netlist

def write_data(path, rows, heading="frequency loop_gain loop_gain"):
    path.write_text(heading + "\n" + "".join(row + "\n" for row in rows))
    return path


def test_read_loop_data(tmp_path):
    print("test_sizing_loops: a written loop gain read back")
    gains = two_poles(1000, 100, 1e5)
    rows = [f"{f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(FREQUENCIES, gains)]
    frequencies, read = reference_loops.read_loop_data(write_data(tmp_path / "good.data", rows))
    assert len(read) == reference_loops.sweep_points() == 451
    assert reference_loops.phase_margin(frequencies, read)[1] == pytest.approx(51.900, abs=0.05)

    print("test_sizing_loops: garbled loop gains")
    cases = {
        "missing": tmp_path / "absent.data",
        "empty": write_data(tmp_path / "empty.data", [], heading=""),
        "no_heading": write_data(tmp_path / "heading.data", rows, heading=rows[0]),
        "short": write_data(tmp_path / "short.data", rows[:-1]),
        "two_columns": write_data(tmp_path / "columns.data", rows[:9] + ["1e2 3.0"] + rows[10:]),
        "word": write_data(tmp_path / "word.data", rows[:9] + ["1e2 3.0 failed"] + rows[10:]),
    }
    for case, path in cases.items():
        with pytest.raises(ngspice.SizingError):
            reference_loops.read_loop_data(path)


def test_broken_netlist():
    print("test_sizing_loops: core loop broken at the gate of XMD")
    lines = reference_loops.broken_netlist(NETLIST, "XMD", "OA").splitlines()
    assert lines[2].split()[:5] == ["XMD", "CG", "OA_LOOP", "VSS", "VSS"]
    assert lines[3:6] == ["LLOOP OA OA_LOOP 1e+09", "CLOOP OA_LOOP LOOP_AC 1000", "VLOOP LOOP_AC VSS dc 0 ac 1"]
    assert lines[1].split()[1] == "OA" and lines[6].split()[2] == "OA"

    print("test_sizing_loops: breaks that cannot be made")
    for device, net, text in (("XMCAS", "VC", NETLIST), ("XMD", "VC", NETLIST),
                              ("XMD", "OA", NETLIST.replace("XMK VSS OA", "XMK VSS OA_LOOP")),
                              ("XMD", "OA", NETLIST.replace(".ends\n", "")),
                              ("XMD", "OA", NETLIST.replace("XMK", "XMD"))):
        with pytest.raises(ngspice.SizingError):
            reference_loops.broken_netlist(text, device, net)


def test_drawn_loops_at_tt():
    result = subprocess.run(["make", "build/netlist/summing.spice"], cwd=ngspice.ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, f"make build/netlist/summing.spice failed:\n{result.stdout}{result.stderr}"
    library = ngspice.model_library()
    drawn = summing_netlist.drawn_reference()
    text = summing_netlist.NETLIST.read_text()
    corner = ngspice.TYPICAL
    print(f"test_sizing_loops: AC runs of both broken loops at {corner.name}")
    runs = [reference_loops.loop_run(library, drawn, text, loop, corner) for loop in reference_loops.LOOPS]
    results = ngspice.run_all(runs)
    for loop in reference_loops.LOOPS:
        name = reference_loops.loop_name(loop, corner)
        path = ngspice.BUILD / name / reference_loops.DATA
        found = reference_loops.read_loop(loop, corner, results[name], path, results[name]["sink"])
        print(f"test_sizing_loops: {loop} loop {found.gain_db:.1f} dB, {found.crossing / 1e6:.2f} MHz, "
              f"{found.margin:.1f} deg")
        assert ngspice.check_margin(reference_loops.loop_margin(found))


# prediction against the loop testbench

GOOD_FIGURES = """loop: 4566 samples up to 9.0000 us
unit_vddh_rise_pct = 20.1
unit_overshoot_pct = 20.1
vbp_overshoot_pct = 19.8
overshoot_pct = 20.1
"""


def step(margin, bench, drawn=False):
    capacitor = ngspice.Mos("nfet_g5v0d10v5", 60, 10, 4)
    return reference_steps.StepPoint(capacitor, drawn, point(margin), bench, bench)


@pytest.mark.parametrize("measured, passes", [
    (0.2994, True), (0.3006, False), (0.1334, True), (0.1332, False), (0.20, True),
])
def test_agreement_at_the_factor(measured, passes):
    print(f"test_sizing_loops: testbench overshoot {measured * 100:.2f} % against a predicted 20 %")
    assert reference_steps.agrees(0.20, measured) is passes


def test_agreement_needs_figures():
    print("test_sizing_loops: predictions at or under 10 % and overshoots that are not numbers")
    for predicted, measured in ((0.10, 0.10), (0.05, 0.06), (0.0, 0.0), (0.2, math.nan), (0.2, -0.1),
                                (math.inf, 0.2), (0.2, None)):
        with pytest.raises(ngspice.SizingError):
            reference_steps.agrees(predicted, measured)


def test_step_verdicts():
    print("test_sizing_loops: verdicts of smaller MKs and of the drawn one")
    predicted = reference_loops.predicted_overshoot(46.8)
    inside, above, below = step(46.8, predicted * 1.45), step(46.8, predicted * 1.55), step(46.8, predicted / 1.55)
    assert reference_steps.step_result(inside) == "PASS"
    assert reference_steps.step_result(above) == "FAIL" and reference_steps.step_result(below) == "FAIL"
    assert reference_steps.step_result(step(67.2, 0.3, drawn=True)) == "-"
    assert reference_steps.step_result(step(70.0, 0.03)) == "FAIL"
    reference_steps.check_steps([inside, step(67.2, 0.3, drawn=True)])
    for points in ([inside, below], [step(67.2, 0.005, drawn=True)], []):
        with pytest.raises(ngspice.SizingError):
            reference_steps.check_steps(points)


def test_read_figures():
    print("test_sizing_loops: the loop testbench's figures read back, and garbled ones")
    assert reference_steps.read_figures(GOOD_FIGURES, "good") == pytest.approx(
        {"unit_overshoot_pct": 0.201, "overshoot_pct": 0.201})
    lines = GOOD_FIGURES.splitlines()
    cases = {
        "empty": "",
        "no_count": "\n".join(lines[1:]),
        "no_overshoot": "\n".join(lines[:-1]),
        "no_unit": "\n".join(lines[:2] + lines[3:]),
        "twice": GOOD_FIGURES + "overshoot_pct = 20.1\n",
        "word": GOOD_FIGURES.replace("overshoot_pct = 20.1", "overshoot_pct = high"),
        "nan": GOOD_FIGURES.replace("overshoot_pct = 20.1", "overshoot_pct = nan"),
        "negative": GOOD_FIGURES.replace("unit_overshoot_pct = 20.1", "unit_overshoot_pct = -2"),
        "unit": GOOD_FIGURES.replace("overshoot_pct = 20.1", "overshoot_pct = 20.1 %"),
        "stray_line": GOOD_FIGURES + "Traceback (most recent call last):\n",
    }
    for case, text in cases.items():
        with pytest.raises(ngspice.SizingError):
            reference_steps.read_figures(text, case)


def test_post_script_failures(tmp_path):
    print("test_sizing_loops: post scripts that fail, print garbage or find no waveform")
    waveform = tmp_path / "loop.data"
    waveform.write_text("time\n")
    good = tmp_path / "good.py"
    good.write_text(f"print({GOOD_FIGURES!r}, end='')\n")
    assert reference_steps.bench_figures(waveform, good)["overshoot_pct"] == pytest.approx(0.201)
    for name, body in (("exits.py", f"import sys\nprint({GOOD_FIGURES!r})\nsys.exit(1)\n"),
                       ("garbage.py", "print('loop: 3 samples')\nprint('overshoot_pct: 20')\n"),
                       ("silent.py", "")):
        script = tmp_path / name
        script.write_text(body)
        with pytest.raises(ngspice.SizingError):
            reference_steps.bench_figures(waveform, script)
    with pytest.raises(ngspice.SizingError, match="exited"):
        reference_steps.bench_figures(tmp_path / "absent.data")


def test_resized_netlist():
    print("test_sizing_loops: MK redrawn at 60/10 um with four fingers, and netlists where it cannot be")
    capacitor = ngspice.Mos("nfet_g5v0d10v5", 60, 10, 4)
    lines = reference_steps.resized_netlist(NETLIST, capacitor).splitlines()
    assert lines[3] == "XMK VSS OA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=60 nf=4 m=1"
    assert lines[:3] + lines[4:] == NETLIST.splitlines()[:3] + NETLIST.splitlines()[4:]
    for text in (NETLIST.replace("XMK", "XMJ"), NETLIST.replace("XMD", "XMK"), NETLIST.replace(" nf=2", ""),
                 NETLIST.replace(".subckt summing_reference", ".subckt summing_unit")):
        with pytest.raises(ngspice.SizingError):
            reference_steps.resized_netlist(text, capacitor)
