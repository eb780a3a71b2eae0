"""Summing reference loop overshoot."""

import numpy as np

import waveforms

COLUMNS = ["time", "v(d0)", "v(vddh)", "v(xdut.vbp)", "i(vsensep)", "i(vsensen)"]
UNITS = 8
GRID_S = 0.5e-9
FILTER_S = 5e-9
FORCED_S = 100e-9
DRIVE_BAND = 0.01
GUARD_S = 0.2e-6
FINAL_S = 0.3e-6
LEAST_WINDOW_S = 1.5e-6
SETTLE_FRACTION = 0.05
LEAST_LOBE = 0.05
FLOORS = {"unit": 1e-9, "vbp": 1e-6}
EVENTS = ("d0_rise", "d0_fall", "vddh_rise", "vddh_fall")


def edges(time, values, name):
    """Start and end of the rising and of the falling edge of a two-level drive."""
    low, high = values.min(), values.max()
    if high - low <= 0:
        raise ValueError(f"{name} never changes")
    above = values > (low + high) / 2
    changes = np.flatnonzero(np.diff(above.astype(int)))
    if len(changes) != 2 or above[changes[0]] or not above[changes[0] + 1]:
        raise ValueError(f"{name} does not rise once and then fall once")

    # widen each crossing to where the drive leaves and reaches its levels
    band = DRIVE_BAND * (high - low)
    moving = (values > low + band) & (values < high - band)
    spans = []
    for index in changes:
        first = last = index
        while first > 0 and moving[first]:
            first -= 1
        while last + 1 < len(values) and moving[last + 1]:
            last += 1
        spans.append((float(time[first]), float(time[last + 1])))
    return spans


def filtered(time, values, start, stop):
    """Trailing mean over FILTER_S on a uniform grid from start to stop."""
    grid = np.arange(start, stop, GRID_S)
    samples = np.interp(grid, time, values)
    total = np.concatenate([[0.0], np.cumsum((samples[1:] + samples[:-1]) / 2 * GRID_S)])
    width = int(round(FILTER_S / GRID_S))
    return grid[width:], (total[width:] - total[:-width]) / FILTER_S


def lobes(deviation):
    """Peaks of the deviation between its zero crossings that are turning points, not window ends."""
    crossings = np.flatnonzero(np.diff(np.sign(deviation)) != 0) + 1
    bounds = [0, *crossings, len(deviation)]
    peaks = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        index = first + int(np.argmax(np.abs(deviation[first:last])))
        if 0 < index < len(deviation) - 1:
            peaks.append(float(deviation[index]))
    return peaks


def overshoot(time, values, free, floor, label):
    """Largest ratio of a lobe to the lobe before it, in percent, from the largest lobe after the drive stops."""
    end = time[-1]
    final = np.mean(values[time >= end - FINAL_S])
    before = np.mean(values[(time >= end - 2 * FINAL_S) & (time < end - FINAL_S)])
    deviation = values - final
    largest = float(np.max(np.abs(deviation)))
    if largest < floor:
        raise ValueError(f"{label} moves by {largest:.3g} at most, under the {floor:g} that can be judged")
    if abs(before - final) > SETTLE_FRACTION * largest:
        raise ValueError(f"{label} has not settled before the next event")

    # ratio of each lobe to the one before it, from the largest lobe on, while the earlier one is large enough
    # to judge
    peaks = lobes(deviation[time >= free])
    if peaks:
        peaks = peaks[int(np.argmax(np.abs(peaks))):]
    ratios = [abs(after) / abs(first) for first, after in zip(peaks, peaks[1:])
              if abs(first) >= LEAST_LOBE * largest]
    return max(ratios, default=0.0) * 100


def measure(wave):
    time = wave["time"]
    signals = {"unit": (wave["i(vsensep)"] + wave["i(vsensen)"]) / UNITS, "vbp": wave["v(xdut.vbp)"]}
    spans = edges(time, wave["v(d0)"], "D0") + edges(time, wave["v(vddh)"], "VDDH")
    starts = [start for start, _ in spans]
    if starts != sorted(starts) or any(end >= following for (_, end), following in zip(spans, starts[1:])):
        raise ValueError("the D0 edges and the VDDH steps overlap")
    stops = [following - GUARD_S for following in starts[1:]] + [time[-1]]

    figures = {}
    for event, (start, end), stop in zip(EVENTS, spans, stops):
        if stop - end < LEAST_WINDOW_S:
            raise ValueError(f"{event} is followed by {(stop - end) * 1e6:.3f} us, less than "
                             f"{LEAST_WINDOW_S * 1e6:g} us to settle")
        for signal, values in signals.items():
            grid, smooth = filtered(time, values, start, stop)
            figures[f"{signal}_{event}_pct"] = overshoot(grid, smooth, end + FORCED_S, FLOORS[signal],
                                                         f"{signal} after {event}")
    for signal in signals:
        figures[f"{signal}_overshoot_pct"] = max(figures[f"{signal}_{event}_pct"] for event in EVENTS)
    figures["overshoot_pct"] = max(figures[f"{signal}_overshoot_pct"] for signal in signals)
    return figures


if __name__ == "__main__":
    waveforms.main("loop", COLUMNS, measure, "Measure the overshoot of the unit current and VBP after steps.")
