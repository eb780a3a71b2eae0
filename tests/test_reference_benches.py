"""Tests of the reference benches' post scripts, on synthetic waveforms."""

import filecmp
import subprocess
import sys
from pathlib import Path

import pytest

from postscripts import assert_fails, figures, garble_line

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
GENERATOR = CASES / "make_reference_cases.py"
SCRIPTS = {"refstart": "refstart_vddh_last", "loop": "loop_hand"}
EVENTS = ["d0_rise", "d0_fall", "vddh_rise", "vddh_fall"]


def run_script(name, waveform):
    return subprocess.run([sys.executable, str(BENCHES / f"{name}.py"), "--waveform", str(waveform)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def measured(name, case):
    result = run_script(name, CASES / f"{case}.data")
    print(f"{name}: case {case}, exit {result.returncode}, {len(figures(result))} figures")
    assert result.returncode == 0, result.stderr
    return figures(result)


def test_cases_match_their_generator(tmp_path):
    print("reference cases: regenerate and compare with tests/cases")
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True, timeout=60, capture_output=True)
    written = sorted(path.name for path in tmp_path.glob("*.data"))
    committed = sorted(path.name for pattern in ("refstart_*.data", "loop_*.data") for path in CASES.glob(pattern))
    assert written == committed
    for name in written:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name


# refstart

@pytest.mark.parametrize("case, start, unit", [
    # The later supply ramps from 1.001 us over 1 us and passes 90 % at 1.901 us. The unit current
    # falls from 110 uA at 2.5 us to 100 uA at 3 us and enters the band at 102 uA at 2.9 us, which
    # gives 999 ns. Timing from the earlier supply would give 1999 ns.
    ("refstart_vddh_last", 999, 100),
    ("refstart_vdd_last", 999, 100),
    # A dip to 98.01 uA from 4.1 to 4.2 us stays in the band. A dip to 97.99 uA leaves it for the
    # last time 0.1 us * 0.01 / 2.01 = 0.4975 ns after 4.2 us, at 2299.4975 ns.
    ("refstart_band_inside", 999, 100),
    ("refstart_band_outside", 2299.4975, 100),
    # the hand case scaled to a final 50.1 uA
    ("refstart_unit_50p1", 999, 50.1),
    # The current steps by +0.19 % in 1 ns at 6.5 us, so the last 0.5 us averages 100.18981 uA and the
    # final is 100.094905 uA. Its band edge of 102.09680 uA is crossed at 2.89516 us.
    ("refstart_drift_0p19", 994.16, 100.094905),
])
def test_refstart_against_hand(case, start, unit):
    found = measured("refstart", case)
    assert found == pytest.approx({"start_ns": start, "unit_ua": unit}, abs=0.01)


# loop

def loop_figures(unit, vbp):
    found = {f"{signal}_{event}_pct": value for signal, values in (("unit", unit), ("vbp", vbp))
             for event, value in zip(EVENTS, values)}
    found.update(unit_overshoot_pct=max(unit), vbp_overshoot_pct=max(vbp), overshoot_pct=max(unit + vbp))
    return found


@pytest.mark.parametrize("case, unit, vbp", [
    # Every response is a decaying cosine r ** (t / 150 ns) * cos(pi * t / 150 ns). Its turning
    # points are 150 ns apart and each is -r times the one before, and so are those of its 5 ns mean,
    # so each figure is r in percent.
    ("loop_hand", [30, 20, 25, 10], [10, 15, 20, 25]),
    ("loop_reversed", [10, 25, 20, 15], [20, 15, 10, 30]),
    ("loop_window_1p501", [30, 20, 25, 10], [10, 15, 20, 25]),
    ("loop_floor_1p01", [30] * 4, [30] * 4),
    ("loop_monotone", [0] * 4, [0] * 4),
    # Trapezoid lobes of 1, 0.1, 0.5, 0.2 give 0.2 / 0.5 from the largest counted lobe on, and 1, 0.5,
    # 0.2, 0.15 and 1, 0.5, 0.375, 0.075 give 0.75 from the later and the earlier pair. The lobes 1,
    # 0.0501, 0.04 give 0.04 / 0.0501, and with 0.0499 under 5 % of the first lobe no pair is judged.
    ("loop_lobe_5p01", [40, 75, 100 * 0.04 / 0.0501, 75], [0] * 4),
    ("loop_lobe_4p99", [40, 75, 0, 75], [0] * 4),
])
def test_loop_against_hand(case, unit, vbp):
    assert measured("loop", case) == pytest.approx(loop_figures(unit, vbp), abs=0.01)


# failures

@pytest.mark.parametrize("name, case", [
    ("refstart", "refstart_unit_49p9"),
    ("refstart", "refstart_drift_0p21"),
    ("refstart", "refstart_late"),
    ("refstart", "refstart_end_spike"),
    ("loop", "loop_floor_unit_0p99"),
    ("loop", "loop_floor_vbp_0p99"),
    ("loop", "loop_window_1p499"),
    ("loop", "loop_overlap"),
])
def test_case_fails(name, case):
    assert_fails(run_script(name, CASES / f"{case}.data"), f"{name} {case}")


@pytest.mark.parametrize("name, column, start, value", [("refstart", 1, 0, "1.8"), ("loop", 1, 1.0001e-6, "1.8")],
                         ids=["vdd_not_ramped", "d0_no_fall"])
def test_wrong_drive_fails(tmp_path, name, column, start, value):
    lines = (CASES / f"{SCRIPTS[name]}.data").read_text().splitlines()
    for number in range(2, len(lines)):
        fields = lines[number].split()
        if float(fields[0]) >= start:
            fields[column] = value
            lines[number] = " ".join(fields)
    waveform = tmp_path / f"{name}.data"
    waveform.write_text("\n".join(lines) + "\n")
    assert_fails(run_script(name, waveform), f"{name} column {column} at {value} from {start * 1e6:g} us")


@pytest.mark.parametrize("fault", ["missing", "header", "word", "time_falls"])
@pytest.mark.parametrize("name", list(SCRIPTS))
def test_broken_waveform_fails(tmp_path, name, fault):
    waveform = tmp_path / f"{name}.data"
    waveform.write_text((CASES / f"{SCRIPTS[name]}.data").read_text())
    lines = waveform.read_text().splitlines()
    if fault == "missing":
        waveform.unlink()
    elif fault == "header":
        columns = lines[1].split()
        columns[1], columns[2] = columns[2], columns[1]
        garble_line(waveform, 1, " ".join(columns))
    elif fault == "word":
        garble_line(waveform, 5, lines[5].replace("e", "x", 1))
    elif fault == "time_falls":
        garble_line(waveform, 5, " ".join(["0"] + lines[5].split()[1:]))
    assert_fails(run_script(name, waveform), f"{name} {fault}")
