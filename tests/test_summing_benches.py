"""Tests of the summing benches' post scripts, on synthetic waveforms."""

import filecmp
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
GENERATOR = CASES / "make_summing_cases.py"

sys.path.insert(0, str(BENCHES))
import compliance
import waveforms
from postscripts import assert_fails, figures, garble_line

SCRIPTS = {"mismatch": "mismatch_hand", "glitch": "glitch_hand", "compliance": "compliance_past"}


def run_script(name, waveform):
    return subprocess.run([sys.executable, str(BENCHES / f"{name}.py"), "--waveform", str(waveform)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def measured(name, case):
    print(f"{name}: case {case}")
    result = run_script(name, CASES / f"{case}.data")
    print(result.stdout, end="")
    assert result.returncode == 0, result.stderr
    return figures(result)


# shared reader

def test_integral_against_hand():
    print("waveforms: trapezoid 0, 2, 2, 0 at 0, 1, 3, 4 s, integrated from 0.5 to 3.5 s")
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])

    # 0.5 s at a mean of 1.5, 2 s at 2 and 0.5 s at 1.5 make 5.5
    assert waveforms.integral(time, values, 0.5, 3.5) == pytest.approx(5.5, rel=1e-12)
    with pytest.raises(ValueError):
        waveforms.integral(time, values, 0.5, 4.5)


def test_no_level_before_settling():
    print("waveforms: a level read from 0.499 us")
    time = np.array([0.0, 10e-6])
    with pytest.raises(ValueError):
        waveforms.mean(time, time, 0.499e-6, 1e-6)
    assert waveforms.mean(time, time, 0.5e-6, 1.5e-6) == pytest.approx(1e-6, rel=1e-12)


def test_cases_match_their_generator(tmp_path):
    print("summing cases: regenerate and compare with tests/cases")
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True, timeout=60)
    written = sorted(path.name for path in tmp_path.glob("*.data"))
    assert written
    for name in written:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name


# mismatch

@pytest.mark.parametrize("case, hand", [
    # Steps 100, 112, 90, 93, 105, 100, 100, 100 about an end-point step of 100 uA from 2 uA. Code 2 is
    # 214 uA against 202 uA on the line, +0.12 unit.
    ("mismatch_hand", {"unit_min_ua": 90, "unit_max_ua": 112, "inl_lsb": 0.12, "unit_ua": 100}),
    # Steps 101, 86, 111, 105, 97, 100, 100, 100. Code 2 is 189 uA against 202 uA, -0.13 unit.
    ("mismatch_reversed", {"unit_min_ua": 86, "unit_max_ua": 111, "inl_lsb": 0.13, "unit_ua": 101}),
], ids=["greatest_first", "least_first"])
def test_mismatch_against_hand(case, hand):
    found = measured("mismatch", case)
    assert sorted(found) == sorted(hand)
    for name, value in hand.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("case, inl", [("mismatch_step_49p9", math.nan), ("mismatch_step_50p1", 0.1)],
                         ids=["49.9_uA", "50.1_uA"])
def test_mismatch_least_end_point_step(case, inl):
    found = measured("mismatch", case)
    if math.isnan(inl):
        assert math.isnan(found["inl_lsb"])
    else:
        assert found["inl_lsb"] == pytest.approx(inl, abs=1e-6)


# glitch

@pytest.mark.parametrize("case, hand", [
    # 2 ns triangles of 20 fC after the rising step and -30 fC after the falling one
    ("glitch_hand", {"charge_fc": 30, "rise_fc": 20, "fall_fc": -30}),
    ("glitch_reversed", {"charge_fc": 25, "rise_fc": -25, "fall_fc": 15}),
    # Each edge has a triangle just inside the window and one just outside. Counting the outside ones
    # would give 24 and -52 fC.
    ("glitch_window", {"charge_fc": 18, "rise_fc": 18, "fall_fc": -12}),
], ids=["fall_larger", "rise_larger", "window"])
def test_glitch_against_hand(case, hand):
    found = measured("glitch", case)
    assert sorted(found) == sorted(hand)
    for name, value in hand.items():
        assert found[name] == pytest.approx(value, abs=1e-3), name


def test_glitch_least_step():
    assert measured("glitch", "glitch_step_50p1")["charge_fc"] == pytest.approx(4, abs=1e-3)
    print("glitch: case glitch_step_49p9")
    assert_fails(run_script("glitch", CASES / "glitch_step_49p9.data"), "glitch")


# compliance

@pytest.mark.parametrize("case, vout", [("compliance_past", 0.70), ("compliance_inside", 0.75),
                                        ("compliance_never", 1.2)])
def test_compliance_against_hand(case, vout):
    # The held current averages 800.2 uA from 0.5 us. The first case leaves the band by 1.01 % low at
    # 0.75 V and comes back, and the second stays 0.99 % low at 0.75 V and leaves 1.01 % high at 0.8 V.
    assert measured("compliance", case)["vout_v"] == pytest.approx(vout, abs=1e-9)


def test_compliance_exit_on_the_first_step():
    print("compliance: current 2 % low at the first swept voltage")
    time = np.array([0.5, 1.0, 1.5, 2.5]) * 1e-6
    voltage = np.array([0.0, 0.0, 0.6, 1.2])
    current = np.array([800, 800, 784, 800]) * 1e-6
    assert compliance.compliance_v(time, voltage, current) == 0.0


# missing or garbled files

@pytest.mark.parametrize("fault", ["missing", "empty", "header", "short_row", "word", "nan", "time_falls",
                                   "ends_early"])
@pytest.mark.parametrize("name", list(SCRIPTS))
def test_broken_waveform_fails(tmp_path, name, fault):
    print(f"{name}: waveform {fault}")
    waveform = tmp_path / f"{name}.data"
    waveform.write_text((CASES / f"{SCRIPTS[name]}.data").read_text())
    lines = waveform.read_text().splitlines()
    if fault == "missing":
        waveform.unlink()
    elif fault == "empty":
        waveform.write_text("")
    elif fault == "header":
        garble_line(waveform, 1, " time v(d3)")
    elif fault == "short_row":
        garble_line(waveform, 8, " ".join(lines[8].split()[:2]))
    elif fault == "word":
        garble_line(waveform, 8, lines[8].replace("e", "x", 1))
    elif fault == "nan":
        garble_line(waveform, 8, " ".join(lines[8].split()[:2] + ["nan"]))
    elif fault == "time_falls":
        garble_line(waveform, 8, " ".join(["1e-07"] + lines[8].split()[1:]))
    elif fault == "ends_early":
        waveform.write_text("\n".join(lines[:-3]) + "\n")
    assert_fails(run_script(name, waveform), name)


@pytest.mark.parametrize("name, column, value", [("mismatch", 1, "9"), ("glitch", 1, "0"), ("compliance", 1, "0")],
                         ids=["code_out_of_order", "d3_still", "no_sweep"])
def test_wrong_drive_fails(tmp_path, name, column, value):
    print(f"{name}: column {column} set to {value} from line 6 on")
    lines = (CASES / f"{SCRIPTS[name]}.data").read_text().splitlines()
    for number in range(5, len(lines)):
        fields = lines[number].split()
        fields[column] = value
        lines[number] = " ".join(fields)
    waveform = tmp_path / f"{name}.data"
    waveform.write_text("\n".join(lines) + "\n")
    assert_fails(run_script(name, waveform), name)


@pytest.mark.parametrize("name", list(SCRIPTS))
def test_no_run_folder(tmp_path, name):
    print(f"{name}: SIGNOFF_DIR pointing at an empty folder")
    result = subprocess.run([sys.executable, str(BENCHES / f"{name}.py")], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert_fails(result, name)
