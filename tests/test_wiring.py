"""Wiring capacitance tests."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from kisquench import wiring

ROOT = Path(__file__).resolve().parent.parent
HAND = Path(__file__).parent / "cases" / "wiring_hand.spice"
TOLERANCE = 1e-18


def _deck(tmp_path, *lines, name="deck.spice"):
    path = tmp_path / name
    path.write_text("\n".join(["* extracted by Magic", ".subckt cell A B VSS", *lines, ".ends", ""]))
    return path


def _run(*arguments):
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    result = subprocess.run([sys.executable, "-m", "kisquench.wiring", *map(str, arguments)], capture_output=True,
                            text=True, timeout=60, env={**os.environ, "PYTHONPATH": path})
    print(f"wiring: exit {result.returncode}")
    return result


def _rows(stdout):
    rows = [line.split() for line in stdout.strip().splitlines()]
    assert rows and rows[-1][0] == "total"
    assert all(len(row) == 3 and row[2] == "fF" for row in rows)
    return [(row[0], float(row[1]) * 1e-15) for row in rows[:-1]], float(rows[-1][1]) * 1e-15


def test_hand_netlist():
    print(f"wiring: {HAND.name} against its hand sums")
    expected = {}
    for line in HAND.read_text().splitlines():
        if line.startswith("* expect "):
            net, value = line.split()[2:4]
            expected[net] = float(value)
    assert len(expected) == 5

    loads, total = wiring.read(HAND)
    for net, value in expected.items():
        print(f"wiring: {net} {loads[net] * 1e15:.3f} fF, hand sum {value * 1e15:.3f} fF")
        assert loads[net] == pytest.approx(value, abs=TOLERANCE)
    assert set(loads) == set(expected)
    assert total == pytest.approx(9.8e-15, abs=TOLERANCE)

    # check the order through the command
    result = _run(HAND, "--top", "20")
    print(result.stdout, end="")
    rows, shown = _rows(result.stdout)
    assert result.returncode == 0
    assert [net for net, _ in rows] == list(expected)
    assert shown == pytest.approx(9.8e-15, abs=1e-18)


@pytest.mark.parametrize("first", ["small", "large"])
def test_largest_first_in_either_order(tmp_path, first):
    print(f"wiring: {first} net written first")
    lines = ["Cw0 small__a_1_1t1 0 1.2e-15", "Cw1 large__label0xn1 0 3.4e-15"]
    if first == "large":
        lines.reverse()
    result = _run(_deck(tmp_path, *lines))
    print(result.stdout, end="")
    rows, _ = _rows(result.stdout)
    assert result.returncode == 0
    assert [net for net, _ in rows] == ["large", "small"]


def test_top_cuts_just_past_the_second_net(tmp_path):
    print("wiring: --top 2 with the third net 1 aF below the second")
    path = _deck(tmp_path, "Cw0 A 0 2e-15", "Cw1 B 0 1.001e-15", "Cw2 VSS 0 1.000e-15")
    result = _run(path, "--top", "2")
    print(result.stdout, end="")
    rows, total = _rows(result.stdout)
    assert result.returncode == 0
    assert [net for net, _ in rows] == ["A", "B"]
    assert total == pytest.approx(4.001e-15, abs=TOLERANCE)


def test_exclude_removes_a_supply():
    print("wiring: --exclude VSS")
    result = _run(HAND, "--exclude", "VSS")
    print(result.stdout, end="")
    rows, _ = _rows(result.stdout)
    assert result.returncode == 0
    assert "VSS" not in [net for net, _ in rows]
    assert [net for net, _ in rows] == ["CATH", "VDD", "hc", "mroff"]


def test_suffix_equals_exponent():
    print("wiring: 1.5f against 1.5e-15")
    suffix, _ = wiring.wiring_load(".subckt cell A B\nCw0 A B 1.5f\n.ends\n")
    exponent, _ = wiring.wiring_load(".subckt cell A B\nCw0 A B 1.5e-15\n.ends\n")
    print(f"wiring: {suffix['A']!r} and {exponent['A']!r}")
    assert suffix == pytest.approx(exponent, abs=TOLERANCE)
    assert suffix["A"] == pytest.approx(1.5e-15, abs=TOLERANCE)


@pytest.mark.parametrize("case, lines", [
    ("missing file", None),
    ("three fields", ["Cw0 A B", "Cw1 A 0 1e-15"]),
    ("a word as value", ["Cw0 A B large"]),
    ("no Cw line", ["X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", "Rw0 A__a_1_1t1 A 2.0"]),
    ("no .subckt", ["Cw0 A B 1e-15"]),
])
def test_failures_exit_with_one_line(tmp_path, case, lines):
    print(f"wiring: {case}")
    if lines is None:
        path = tmp_path / "absent.spice"
    elif case == "no .subckt":
        path = tmp_path / "bare.spice"
        path.write_text("\n".join(["* extracted by Magic", *lines, ""]))
    else:
        path = _deck(tmp_path, *lines)
    result = _run(path)
    print(f"wiring: stderr {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "Traceback" not in result.stderr
