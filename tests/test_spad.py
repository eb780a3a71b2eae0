"""Tests of the Haitz SPAD model on kit-free decks."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "benches" / "spad.sp"
VBRK = 1.5
RD = 200
CJ = 250e-15

DECK = """* {title}
.include {model}
.param vbrk={vbrk}
vfeed feed 0 {supply}
rfeed feed cath {resistance}
varr arr 0 PWL(0 0 20n 0 20.05n 1 20.1n 1 20.15n 0)
xspad cath arr on spad vbrk={{vbrk}}
.temp {temperature}
.tran 10p {stop}
.control
set num_threads=1
run
{measures}
.endc
.end
"""

RECOVERY = """
meas tran bottom MIN v(cath) FROM=20n TO=400n
meas tran top FIND v(feed) AT=10n
let low = bottom + 0.1 * (top - bottom)
let high = bottom + 0.9 * (top - bottom)
meas tran recovery TRIG v(cath) VAL=$&low RISE=1 TD=20n TARG v(cath) VAL=$&high RISE=1 TD=20n
meas tran onset WHEN v(on)=0.5 RISE=1
let recovery_ns = recovery * 1e9
let settle_mv = (bottom - {vbrk}) * 1e3
let onset_ps = (onset - 20n) * 1e12
print recovery_ns settle_mv onset_ps
"""

QUIET = """
meas tran on_high MAX v(on) FROM=0 TO=100n
meas tran cath_low MIN v(cath) FROM=0 TO=100n
meas tran cath_high MAX v(cath) FROM=0 TO=100n
print on_high cath_low cath_high
"""

LATCH = """
let feed_current = (v(feed) - v(cath)) / {resistance}
meas tran fired MAX v(on) FROM=20n TO=30n
meas tran on_low MIN v(on) FROM=30n TO=220n
meas tran on_high MAX v(on) FROM=30n TO=220n
meas tran held MIN feed_current FROM=30n TO=220n
meas tran peak MAX feed_current FROM=30n TO=220n
meas tran bottom MIN v(cath) FROM=20n TO=220n
let settle_mv = (bottom - {vbrk}) * 1e3
print fired on_low on_high held peak settle_mv
"""


def run_deck(tmp_path, title, supply, resistance, measures, temperature=27, stop="400n", model=MODEL,
             broken=False):
    """Run one deck with the given feed; return ngspice's output, and its exit status if broken."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = DECK.format(title=title, model=model, vbrk=VBRK, supply=supply, resistance=resistance,
                       temperature=temperature, stop=stop, measures=measures.format(vbrk=VBRK, resistance=resistance))
    path = tmp_path / "spad_deck.sp"
    path.write_text(deck)
    # replace bytes that are not UTF-8, because ngspice 45 can echo stray bytes on a garbled expression
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                                encoding="utf-8", errors="replace", timeout=60)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran over 60 s on {title}")
    output = result.stdout + result.stderr
    if broken:
        return output, result.returncode
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode} on {title}:\n{output[-2000:]}")
    return output


def figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    if not found:
        pytest.fail(f"the deck printed no {name}:\n{output[-2000:]}")
    return float(found[-1])


@pytest.mark.parametrize("temperature", [-40, 27, 125])
def test_passive_quench(tmp_path, temperature):
    print(f"spad: passive quench through 200 kohm from 3.3 V at {temperature} C")
    output = run_deck(tmp_path, "passive quench", 3.3, "200k", RECOVERY, temperature)
    recovery = figure(output, "recovery_ns")
    settle = figure(output, "settle_mv")
    onset = figure(output, "onset_ps")
    print(f"spad: recovery {recovery:.2f} ns, settle {settle:.2f} mV above vbrk, onset {onset:.0f} ps")

    # compare the 10 % to 90 % recovery with 2.2 R C
    assert recovery == pytest.approx(2.2 * 200e3 * CJ * 1e9, rel=0.05)

    # check that breakdown stays at vbrk and the switch follows the arrival
    assert 0 < settle < 30
    assert 0 < onset < 150


def test_arrival_below_breakdown_is_lost(tmp_path):
    print("spad: arrival with the cathode 0.3 V below breakdown")
    held = VBRK - 0.3
    output = run_deck(tmp_path, "below breakdown", held, "200k", QUIET, stop="100n")
    assert figure(output, "on_high") < 0.05
    assert figure(output, "cath_low") == pytest.approx(held, abs=1e-3)
    assert figure(output, "cath_high") == pytest.approx(held, abs=1e-3)


@pytest.mark.parametrize("current, latched", [(1e-3, True), (50e-6, False)])
def test_latching_current(tmp_path, current, latched):
    print(f"spad: {current * 1e6:g} uA fed into the cathode after an arrival")

    # set the feed resistance for the current at vbrk + I rd
    supply = 10
    resistance = round((supply - VBRK - current * RD) / current)
    output = run_deck(tmp_path, "latching current", supply, resistance, LATCH, stop="220n")
    print(f"spad: {resistance} ohm from {supply} V, least current {figure(output, 'held') * 1e6:.1f} uA "
          f"while on lies between {figure(output, 'on_low'):.3f} and {figure(output, 'on_high'):.3f} V")
    assert figure(output, "fired") > 0.9
    if latched:
        assert figure(output, "settle_mv") == pytest.approx(current * RD * 1e3, rel=0.02)
        assert figure(output, "on_low") > 0.9
        assert figure(output, "held") == pytest.approx(current, rel=0.02)
        assert figure(output, "peak") == pytest.approx(current, rel=0.02)
    else:
        assert 0 < figure(output, "settle_mv") < 30
        assert figure(output, "on_high") < 0.05


@pytest.mark.parametrize("fault", ["missing", "truncated", "garbled"])
def test_broken_model_fails(tmp_path, fault):
    print(f"spad: passive quench on a {fault} model")
    model = tmp_path / "broken_spad.sp"
    lines = MODEL.read_text().splitlines()

    # break the model in one of three ways
    if fault == "truncated":
        model.write_text("\n".join(line for line in lines if line.strip() != ".ends") + "\n")
    elif fault == "garbled":
        model.write_text("\n".join(line.replace("v(cath, knee)", "v(cath, knee") for line in lines) + "\n")
    if fault != "missing":
        assert model.read_text() != MODEL.read_text()
    output, status = run_deck(tmp_path, "broken model", 3.3, "200k", RECOVERY, model=model, broken=True)

    # accept an error message or a crash, which ngspice 45 gives on some garbled expressions
    assert status != 0 or re.search(r"error", output, re.IGNORECASE)
    with pytest.raises(pytest.fail.Exception):
        figure(output, "recovery_ns")
