"""Tests of the pixel benches' measurements, run on a behavioural stand-in with known timing.

The stand-in times each cycle on a capacitor that charges at 1 V per ns. Once the cathode falls
below a fixed trip level it waits, holds the cathode at 0 V through a strong switch for a time set
by VQ, then recharges it through a resistance into the SPAD's 250 fF, so that every figure of the
benches follows from the avalanche's 50 ps fall, the timer's steps and one RC charge.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
VDD = 1.8
VDDH = 3.3
VBRK = 1.5
JUNCTION = 250e-15
AVALANCHE_NS = 200 * JUNCTION * 1e9

# times in ns, resistances in ohm
STANDARD = {
    "pulse_gated": 1,
    "trip": 2.0,
    "wait": 1.0,
    "hold_high": 4.0,
    "hold_low": 80.0,
    "wake_high": 0.0,
    "wake_low": 0.0,
    "reset": 12.0,
    "overlap": 0.0,
    "split": 0.0,
    "offset": 0.0,
    "keeper": 1e6,
    "quench": 100.0,
    "recharge": 5e3,
    "leak": 1e15,
}

STAND_IN = """
* phase of the cycle, times in ns
ben en 0 V = v(enable) > v(vdd) / 2 ? 1 : 0
bhold hold 0 V = v(vq) > v(vdd) / 2 ? {hold_high} : {hold_low}
bwake wake 0 V = v(vq) > v(vdd) / 2 ? {wake_high} : {wake_low}
bphase phase 0 V = v(busy) < 0.5 ? 0 : v(elapsed) < {wait} ? 1 : v(elapsed) < {wait} + v(hold) ? 2
+ : v(elapsed) < {wait} + v(hold) + {reset} ? 3 : 4

* cycle latch, held set while ENABLE is low
bstart start 0 V = (v(en) > 0.5 && v(cath) < {trip} && v(elapsed) < 0.02) ? 1 : 0
bbusy 0 busy I = (v(en) < 0.5 || v(start) > 0.5) ? 100u * (1 - v(busy))
+ : (v(phase) > 3.5 || v(busy) < 0.5) ? -100u * v(busy) : 100u * (1 - v(busy))
cbusy busy 0 1f
rbusy busy 0 1e12

* cycle timer
* ENABLE low parks the timer wake ns before the end of the hold, so ENABLE rising re-arms after
* wake plus the recharge.
belapsed 0 elapsed I = v(en) < 0.5 ? ({wait} + v(hold) - v(wake) - v(elapsed)) / 10k
+ : v(busy) > 0.5 ? 1u : -v(elapsed) / 10k
celapsed elapsed 0 1f
relapsed elapsed 0 1e12

* gates and PULSE
bmg mg_gate 0 V = (v(en) < 0.5 || abs(v(phase) - 2) < 0.5
+ || (abs(v(phase) - 3) < 0.5 && v(elapsed) < {wait} + v(hold) + {overlap})) ? v(vdd) : 0
bmr mr_gate 0 V = (v(en) > 0.5 && abs(v(phase) - 3) < 0.5) ? 0 : v(vddh)
bpulse pulse vss V = (({pulse_gated} < 0.5 || v(en) > 0.5) && v(busy) > 0.5
+ && !(abs(v(phase) - 3) < 0.5 && v(elapsed) < {wait} + v(hold) + {split})) ? v(vdd) : 0

* cathode switches, keeper and leak
btop top 0 V = v(vddh) + {offset}
rkeep top cath {keeper}
bquench cath vss I = v(mg_gate) > v(vdd) / 2 ? v(cath, vss) / {quench} : 0
brecharge 0 cath I = v(mr_gate) < v(vddh) / 2 ? (v(top) - v(cath)) / {recharge} : 0
rleak cath vss {leak}
.ends
"""


def stand_in(changes):
    values = STANDARD | changes
    head = ".subckt pixel cath pulse vq enable vdd vddh vss"
    return head + "\n" + STAND_IN.format(**{name: f"{value:g}" for name, value in values.items()})


def run_bench(tmp_path, bench, vbrk=VBRK, cell=None, broken=False, **changes):
    """Run a bench on the given cell, by default the stand-in with the given changes; return ngspice's output,
    and its exit status if broken."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = (BENCHES / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()

    # set vbrk as the sign-off tool does, in place of the deck's default
    default = [number for number, line in enumerate(lines) if re.match(r"\.param\s+vbrk\s*=", line)]
    assert len(default) == 1, f"{bench}.sp has no single default for vbrk"
    lines[default[0]] = f".param vbrk={vbrk}"

    cards = [f".param vdd={VDD} vddh={VDDH}", stand_in(changes) if cell is None else cell]
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join(lines[:1] + cards + lines[1:]) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    try:
        # replace bytes that are not UTF-8, which ngspice 45 can print before it crashes on a garbled cell
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                                errors="replace", timeout=60)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran over 60 s on {bench}.sp")
    output = result.stdout + result.stderr
    return (output, result.returncode) if broken else output


def printed(output, name):
    return re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)


def figure(output, name):
    found = printed(output, name)
    if not found:
        pytest.fail(f"the bench printed no {name}:\n{output[-2000:]}")
    return float(found[-1])


# hand timing

def parallel(first, second):
    return first * second / (first + second)


def rearm_level(vbrk):
    return vbrk + 0.9 * (VDDH - vbrk)


def recharge_tau_ns(values):
    return parallel(values["recharge"], values["keeper"]) * JUNCTION * 1e9


def charge_ns(values, level):
    """Time to recharge the cathode from 0 V to level through the recharge resistance and keeper."""
    top = VDDH + values["offset"]
    return recharge_tau_ns(values) * math.log(top / (top - level))


def fall_ns(values, vbrk):
    """Avalanche fall from VDDH to the trip level."""
    return AVALANCHE_NS * math.log((VDDH - vbrk) / (values["trip"] - vbrk))


def kickback_mv(values, rearm):
    """Step left 40 ns after re-arming: the offset, less the recharge's residue relaxing through the keeper."""
    residue = (VDDH + values["offset"]) * math.exp(-values["reset"] / recharge_tau_ns(values))
    relaxed = residue * math.exp(-(rearm + 40 - values["reset"]) / (values["keeper"] * JUNCTION * 1e9))
    return abs(values["offset"] - relaxed) * 1000


def report(bench, name, hand, value, unit):
    print(f"{bench}: {name} hand {hand:.3f} {unit}, printed {value:.3f} {unit}")


# quench

@pytest.mark.parametrize("vbrk", [0.5, 1.5])
def test_quench_figures(tmp_path, vbrk):
    print(f"quench bench: clean stand-in at vbrk {vbrk} V")
    values = STANDARD
    output = run_bench(tmp_path, "quench", vbrk)
    rearm = charge_ns(values, rearm_level(vbrk))

    # avalanche fall and wait
    delay = fall_ns(values, vbrk) + values["wait"]
    report("quench", "delay_ns", delay, figure(output, "delay_ns"), "ns")
    assert figure(output, "delay_ns") == pytest.approx(delay, abs=0.03)

    deadtime = delay + values["hold_high"] + rearm
    report("quench", "deadtime_ns", deadtime, figure(output, "deadtime_ns"), "ns")
    assert figure(output, "deadtime_ns") == pytest.approx(deadtime, abs=0.03)
    assert figure(output, "pulses") == 1

    # C latches the SPAD until the reset phase ends, then a new cycle starts
    # The timer takes about 60 ps to empty before that cycle, hence 0.1 ns.
    recovery = values["reset"] - charge_ns(values, vbrk + 0.4) + values["wait"] + values["hold_high"] + rearm
    report("quench", "recovery_ns", recovery, figure(output, "recovery_ns"), "ns")
    assert figure(output, "recovery_ns") == pytest.approx(recovery, abs=0.1)

    # recharge residue relaxing through the keeper for 40 ns after re-arming
    kickback = kickback_mv(values, rearm)
    report("quench", "kickback_mv", kickback, figure(output, "kickback_mv"), "mV")
    assert figure(output, "kickback_mv") == pytest.approx(kickback, abs=0.05)


def test_two_edges_per_arrival_are_counted(tmp_path):
    print("quench bench: PULSE drops for 0.5 ns at the start of the reset phase")
    output = run_bench(tmp_path, "quench", split=0.5)
    print(f"quench: pulses hand 2, printed {figure(output, 'pulses'):g}")
    assert figure(output, "pulses") == 2


def test_kickback_left_above_vddh(tmp_path):
    print("quench bench: stand-in that recharges and keeps the cathode 30 mV above VDDH")
    values = STANDARD | {"offset": 0.03}
    output = run_bench(tmp_path, "quench", offset=0.03)
    kickback = kickback_mv(values, charge_ns(values, rearm_level(VBRK)))
    report("quench", "kickback_mv", kickback, figure(output, "kickback_mv"), "mV")
    assert figure(output, "kickback_mv") == pytest.approx(30, abs=1)
    assert figure(output, "kickback_mv") == pytest.approx(kickback, abs=0.05)


def test_cathode_that_never_rearms_gives_no_deadtime(tmp_path):
    print("quench bench: stand-in that recharges the cathode to 2.8 V, below the 3.12 V re-arm level")
    output = run_bench(tmp_path, "quench", offset=-0.5)

    # arrival A still fires and is quenched
    assert printed(output, "t_below1"), output[-2000:]
    assert not printed(output, "deadtime_ns"), output[-2000:]
    assert re.search(r"t_armed1.*failed", output), output[-2000:]


# vq

@pytest.mark.parametrize("vbrk", [0.5, 1.5])
def test_vq_deadtime(tmp_path, vbrk):
    print(f"vq bench: stand-in with an 80 ns hold at VQ = 0 V, vbrk {vbrk} V")
    values = STANDARD
    output = run_bench(tmp_path, "vq", vbrk)
    deadtime = fall_ns(values, vbrk) + values["wait"] + values["hold_low"] + charge_ns(values, rearm_level(vbrk))

    # the bench's 100 ps step blurs the 50 ps avalanche by up to 80 ps
    report("vq", "deadtime_ns", deadtime, figure(output, "deadtime_ns"), "ns")
    assert figure(output, "deadtime_ns") == pytest.approx(deadtime, abs=0.1)


# enable

def test_enable_clean(tmp_path):
    print("enable bench: clean stand-in")
    values = STANDARD
    output = run_bench(tmp_path, "enable")
    rearm = charge_ns(values, rearm_level(VBRK))
    print(f"enable: disabled_pulses hand 0, printed {figure(output, 'disabled_pulses'):g}")
    assert figure(output, "disabled_pulses") == 0
    report("enable", "rearm_ns", rearm, figure(output, "rearm_ns"), "ns")
    assert figure(output, "rearm_ns") == pytest.approx(rearm, abs=0.03)
    report("enable", "overlap_ns", 0, figure(output, "overlap_ns"), "ns")
    assert figure(output, "overlap_ns") == 0


def test_pulse_while_disabled_is_counted(tmp_path):
    print("enable bench: stand-in whose PULSE shows the cycle that ENABLE low holds")
    # one edge as ENABLE falls at 100 ns; the two 10 ns drops come inside cycles with PULSE already high
    output = run_bench(tmp_path, "enable", pulse_gated=0)
    print(f"enable: disabled_pulses hand 1, printed {figure(output, 'disabled_pulses'):g}")
    assert figure(output, "disabled_pulses") == 1


@pytest.mark.parametrize("wake_high, wake_low", [(1.0, 4.0), (4.0, 1.0)])
def test_rearm_is_the_worse_case(tmp_path, wake_high, wake_low):
    print(f"enable bench: re-arm after ENABLE rises waits {wake_high} ns with VQ high, {wake_low} ns with VQ low")
    values = STANDARD | {"wake_high": wake_high, "wake_low": wake_low}
    output = run_bench(tmp_path, "enable", wake_high=wake_high, wake_low=wake_low)
    rearm = charge_ns(values, rearm_level(VBRK))

    # ENABLE rises with VQ high after the reset-phase drop, with VQ low after the hold drop
    hand = {"rearm_reset_ns": wake_high + rearm, "rearm_hold_ns": wake_low + rearm}
    hand["rearm_ns"] = max(hand.values())
    for name, value in hand.items():
        report("enable", name, value, figure(output, name), "ns")
        assert figure(output, name) == pytest.approx(value, abs=0.03)


def test_overlap_is_summed_over_cycles(tmp_path):
    print("enable bench: MG's gate stays on for 0.5 ns into every reset phase")
    output = run_bench(tmp_path, "enable", overlap=0.5)

    # six reset phases: ENABLE rising at 20 ns, 200 ns, after the reset-phase drop and at 370 ns,
    # and the arrivals at 50 ns and 250 ns; the hold at 350 ns is cut by ENABLE
    overlap = 6 * 0.5
    report("enable", "overlap_ns", overlap, figure(output, "overlap_ns"), "ns")
    assert figure(output, "overlap_ns") == pytest.approx(overlap, abs=0.05)


# idle

def droop_pct(keeper, leak, armed_ns):
    """Lowest cathode from 1 us to 6 us below VDDH as the leaks pull it towards their divided level."""
    # The SPAD's open avalanche switch still passes 2 ppb of its 200 ohm branch, 18 pA at the armed
    # cathode, which a 1 Gohm keeper feels.
    tail = 0.5 * (1 + math.tanh(-0.5 / 50e-3)) / 200
    conductance = 1 / keeper + 1 / leak + tail
    settled = (VDDH / keeper + VBRK * tail) / conductance
    tau = JUNCTION / conductance * 1e9

    def cathode(time):
        return settled + (VDDH - settled) * math.exp(-(time - armed_ns) / tau)

    return max(0.0, VDDH - cathode(6000)) / (VDDH - VBRK) * 100


@pytest.mark.parametrize("keeper, leak", [(1e6, 1e15), (1e9, 1e9), (1e9, 4.1e9), (1e9, 5e9)])
def test_idle_droop(tmp_path, keeper, leak):
    print(f"idle bench: {keeper:g} ohm keeper against a {leak:g} ohm leak")
    output = run_bench(tmp_path, "idle", keeper=keeper, leak=leak)

    # the recharge after ENABLE rises at 20 ns leaves the cathode at VDDH
    droop = droop_pct(keeper, leak, 20.1 + STANDARD["reset"])
    report("idle", "droop_pct", droop, figure(output, "droop_pct"), "%")
    assert figure(output, "droop_pct") == pytest.approx(droop, rel=0.02, abs=0.002)
    assert (figure(output, "droop_pct") > 1.0) == (droop > 1.0)


def test_idle_droop_settled_before_the_window(tmp_path):
    print("idle bench: 1 Mohm keeper against a 2 Mohm leak, settled at 2.2 V before the window")
    output = run_bench(tmp_path, "idle", leak=2e6)

    # the cathode settles through 170 ns at 1.1 V below VDDH, 61 % of V_EX
    lost = VDDH * 1e6 / (1e6 + 2e6) / (VDDH - VBRK) * 100
    report("idle", "droop_pct", lost, figure(output, "droop_pct"), "%")
    assert figure(output, "droop_pct") == pytest.approx(lost, rel=0.02)


def test_idle_cathode_above_vddh_reads_zero(tmp_path):
    print("idle bench: cathode left 30 mV above VDDH")
    output = run_bench(tmp_path, "idle", offset=0.03)
    report("idle", "droop_pct", 0.0, figure(output, "droop_pct"), "%")
    assert figure(output, "droop_pct") == 0.0


# missing or garbled cell

@pytest.mark.parametrize("bench", ["quench", "vq", "enable", "idle"])
@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_broken_cell_fails(tmp_path, bench, fault):
    print(f"{bench} bench: {fault} pixel subcircuit")
    cell = "" if fault == "missing" else stand_in({}).replace("v(cath, vss)", "v(cath, vss")
    output, status = run_bench(tmp_path, bench, cell=cell, broken=True)
    figures = {"quench": "delay_ns", "vq": "deadtime_ns", "enable": "rearm_ns", "idle": "droop_pct"}
    assert not printed(output, figures[bench]), output[-2000:]

    # accept an error message or a crash, which ngspice 45 gives on the garbled cell in idle.sp
    assert status != 0 or re.search(r"error", output, re.IGNORECASE), output[-2000:]
