"""Synthetic waveforms of the reference benches."""

import math
import sys
from pathlib import Path

from make_summing_cases import write

SCRIPT = "tests/cases/make_reference_cases.py"
US = 1e-6
NS = 1e-9
UA = 1e-6
VDD = 1.8
VDDH = 3.3

# refstart

# unit current corners in us and uA, after the later supply reaches 90 % at 1.901 us
START = [(0, 0), (1.5, 0), (2.5, 110), (3.0, 100), (7.0, 100)]


def dip(low):
    return [(4.0, 100), (4.1, low), (4.2, low), (4.3, 100)]


# (VDD ramps last, unit current corners)
REFSTART = {
    "refstart_vddh_last": (False, START),
    "refstart_vdd_last": (True, START),
    "refstart_band_inside": (False, sorted(START + dip(98.01))),
    "refstart_band_outside": (False, sorted(START + dip(97.99))),
    "refstart_unit_49p9": (False, [(time, 0.499 * unit) for time, unit in START]),
    "refstart_unit_50p1": (False, [(time, 0.501 * unit) for time, unit in START]),
    "refstart_drift_0p19": (False, START[:-1] + [(6.5, 100), (6.501, 100.19), (7.0, 100.19)]),
    "refstart_drift_0p21": (False, START[:-1] + [(6.5, 100), (6.501, 100.21), (7.0, 100.21)]),
    "refstart_late": (False, [(0, 0), (6.6, 0), (6.7, 100), (7.0, 100)]),
    "refstart_end_spike": (False, START + [(7.001, 110)]),
}


def refstart_rows(vdd_last, unit):
    """Supplies ramped over 1 us one after the other from 1 ns, and eight units of current."""
    first = [(0, 0), (0.001, 1), (1.001, 1), (unit[-1][0], 1)]
    second = [(0, 0), (1.001, 0), (2.001, 1), (unit[-1][0], 1)]
    vdd, vddh = (second, first) if vdd_last else (first, second)
    rows = []
    for time in sorted({time for time, _ in vdd + vddh + unit}):
        rows.append((time * US, VDD * interpolate(vdd, time), VDDH * interpolate(vddh, time),
                     8 * interpolate(unit, time) * UA))
    return rows


# loop

# Each response after an event is level + amplitude * shape, where a number is the lobe ratio of
# a decaying cosine (0 for a plain exponential decay) and a tuple holds the heights of trapezoid
# lobes. The unit current is in uA and VBP in V.
HALF_S = 150 * NS
STEP_S = 15 * NS

# End each ringing where the cosine crosses zero, so that the level after it is exact.
RING_S = 5.5 * HALF_S


def responses(unit_shapes, vbp_shapes):
    # kick at the D0 edges, and follow the VDDH steps
    unit = [(100, 2, unit_shapes[0]), (100, -2, unit_shapes[1]), (100.5, -0.5, unit_shapes[2]),
            (100, 0.5, unit_shapes[3])]
    vbp = [(0.6, 0.002, vbp_shapes[0]), (0.6, -0.002, vbp_shapes[1]), (0.7, -0.1, vbp_shapes[2]),
           (0.6, 0.1, vbp_shapes[3])]
    return {"unit": (100, unit), "vbp": (0.6, vbp)}


def floors(unit_step, vbp_step):
    """The hand case with VDDH steps that move the unit current and VBP by little."""
    unit = [(100, 2, 0.3), (100, -2, 0.3), (100 + unit_step, -unit_step, 0.3), (100, unit_step, 0.3)]
    vbp = [(0.6, 0.002, 0.3), (0.6, -0.002, 0.3), (0.6 + vbp_step, -vbp_step, 0.3), (0.6, vbp_step, 0.3)]
    return {"unit": (100, unit), "vbp": (0.6, vbp)}


def lobe_case(second):
    return responses([(1, 0.1, 0.5, 0.2), (1, 0.5, 0.2, 0.15), (1, second, 0.04), (1, 0.5, 0.375, 0.075)],
                     [0, 0, 0, 0])


HAND = responses([0.3, 0.2, 0.25, 0.1], [0.1, 0.15, 0.2, 0.25])

# (responses, VDDH step starts in us, end of the run in us)
LOOP = {
    "loop_hand": (HAND, (5, 7), 9),
    "loop_reversed": (responses([0.1, 0.25, 0.2, 0.15], [0.2, 0.15, 0.1, 0.3]), (5, 7), 9),
    "loop_monotone": (responses([0, 0, 0, 0], [0, 0, 0, 0]), (5, 7), 9),
    "loop_lobe_5p01": (lobe_case(0.0501), (5, 7), 9),
    "loop_lobe_4p99": (lobe_case(0.0499), (5, 7), 9),
    "loop_floor_1p01": (floors(1.01e-3, 1.01e-6), (5, 7), 9),
    "loop_floor_unit_0p99": (floors(0.99e-3, 1.01e-6), (5, 7), 9),
    "loop_floor_vbp_0p99": (floors(1.01e-3, 0.99e-6), (5, 7), 9),
    "loop_window_1p501": (HAND, (5, 7), 8.551),
    "loop_window_1p499": (HAND, (5, 7), 8.549),
    "loop_overlap": (HAND, (3, 7), 9),
}


def shape(kind, time):
    """Normalised response time seconds after the drive stops."""
    if isinstance(kind, tuple):
        index = int(time // HALF_S)
        if index >= len(kind):
            return 0.0
        offset = time - index * HALF_S
        return kind[index] * (-1) ** index * min(1, offset / (60 * NS), (HALF_S - offset) / (60 * NS))
    if kind == 0:
        return math.exp(-time / (50 * NS))
    return kind ** (time / HALF_S) * math.cos(math.pi * time / HALF_S)


def response(initial, events, stops, time):
    """Value of one signal, held through each drive edge and ringing for RING_S after it."""
    value = initial
    for stop, (level, amplitude, kind) in zip(stops, events):
        if time >= stop:
            value = level + (amplitude * shape(kind, time - stop) if time - stop < RING_S else 0)
    return value


def loop_rows(signals, vddh_starts, end):
    """D0 up at 1 us and down at 3 us in 0.1 ns, and VDDH up and down by 100 mV in 50 ns."""
    d0 = [(0, 0), (1 * US, 0), (1.0001 * US, VDD), (3 * US, VDD), (3.0001 * US, 0), (end * US, 0)]
    rise, fall = (start * US for start in vddh_starts)
    vddh = [(0, VDDH), (rise, VDDH), (rise + 50 * NS, VDDH + 0.1), (fall, VDDH + 0.1), (fall + 50 * NS, VDDH),
            (end * US, VDDH)]
    stops = [1.0001 * US, 3.0001 * US, rise + 50 * NS, fall + 50 * NS]

    # sample the corners, and each ringing on a 15 ns grid
    times = {time for time, _ in d0 + vddh}
    for stop in stops:
        times |= {stop + step * STEP_S for step in range(int(round(RING_S / STEP_S)) + 1)}
    rows = []
    for time in sorted(time for time in times if time <= end * US):
        drive = interpolate(d0, time)
        unit = response(*signals["unit"], stops, time) * UA
        rows.append((time, drive, interpolate(vddh, time), response(*signals["vbp"], stops, time),
                     unit * drive / VDD, unit * (8 - drive / VDD)))
    return rows


def interpolate(corners, time):
    """Piecewise-linear value through the corners."""
    for (left, low), (right, high) in zip(corners, corners[1:]):
        if left <= time <= right:
            return low + (high - low) * (time - left) / (right - left)
    raise ValueError(f"{time} is outside the corners")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for name, case in REFSTART.items():
        write(folder, name, ["time", "v(vdd)", "v(vddh)", "i(vsense)"], refstart_rows(*case), SCRIPT)
    for name, case in LOOP.items():
        write(folder, name, ["time", "v(d0)", "v(vddh)", "v(xdut.vbp)", "i(vsensep)", "i(vsensen)"],
              loop_rows(*case), SCRIPT)
    print(f"reference cases: wrote {len(REFSTART) + len(LOOP)} files to {folder}")


if __name__ == "__main__":
    main()
