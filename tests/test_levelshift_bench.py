"""Levelshift bench on stand-in cells with known RC delays.

The stand-in charges OUT towards VDDH through one resistance and discharges it to 0 V
through another, switching when IN crosses VDD / 2. Into the bench's 20 fF the 50 % delay
of each edge is then R x 20 fF x ln 2, which the bench's delay_ns must match.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "levelshift.sp"
LOAD = 20e-15

STAND_IN = """
.param vdd=1.8 vddh=3.3
.subckt level_shifter in out outb vdd vddh vss
* charge OUT with {rise} ohm when IN is high, discharge it with {fall} ohm when IN is low
bcharge 0 out I = v(in) > v(vdd) / 2 ? (v(vddh) - v(out)) / {rise} : -v(out) / {fall}
rout out 0 1e12
routb outb 0 1e6
.ends
"""


def run_bench(tmp_path, rise, fall, title=True):
    """Run the bench on a stand-in with the given resistances; return ngspice's output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = DECK.read_text().splitlines()
    head = lines[:1] if title else []
    deck = "\n".join(head + [STAND_IN.format(rise=rise, fall=fall)] + lines[1:]) + "\n"
    path = tmp_path / "levelshift.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    return result.stdout + result.stderr


def figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    assert found, f"the bench printed no {name}:\n{output[-2000:]}"
    return float(found[-1])


@pytest.mark.parametrize("rise, fall", [(20e3, 50e3), (50e3, 20e3)])
def test_delay_is_the_worse_edge(tmp_path, rise, fall):
    print(f"levelshift bench: stand-in with {rise:g} ohm up and {fall:g} ohm down")
    output = run_bench(tmp_path, rise, fall)
    hand = {edge: r * LOAD * math.log(2) * 1e9 for edge, r in (("rise", rise), ("fall", fall))}
    assert figure(output, "rise_ns") == pytest.approx(hand["rise"], rel=0.03)
    assert figure(output, "fall_ns") == pytest.approx(hand["fall"], rel=0.03)
    assert figure(output, "delay_ns") == pytest.approx(max(hand.values()), rel=0.03)


def test_powerup_state_is_printed(tmp_path):
    print("levelshift bench: power-up state of the stand-in")
    output = run_bench(tmp_path, 20e3, 50e3)
    # the stand-in holds OUT at 0 V while IN is below VDD / 2
    assert figure(output, "powerup_out_v") == pytest.approx(0.0, abs=1e-3)
    assert figure(output, "out_in0") == pytest.approx(0.0, abs=1e-3)


def test_output_that_never_switches_gives_no_delay(tmp_path):
    print("levelshift bench: a stand-in whose output never rises")
    # a charging resistance of 1e12 ohm keeps OUT near 0 V
    output = run_bench(tmp_path, 1e12, 20e3)
    assert not re.search(r"^delay_ns\s*=\s*[-+0-9.eE]+\s*$", output, re.MULTILINE), output[-2000:]
    assert re.search(r"error", output, re.IGNORECASE)


def test_missing_cell_fails(tmp_path):
    print("levelshift bench: no level_shifter subcircuit")
    deck = DECK.read_text()
    path = tmp_path / "levelshift.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    output = result.stdout + result.stderr
    assert not re.search(r"^delay_ns\s*=\s*[-+0-9.eE]+\s*$", output, re.MULTILINE)
    assert re.search(r"error|unknown subckt|could not find", output, re.IGNORECASE)
