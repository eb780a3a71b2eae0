"""Summing output glitch charge."""

import numpy as np

import waveforms

COLUMNS = ["time", "v(d3)", "i(vsense)"]
BEFORE_S = (-100e-9, -10e-9)
AFTER_S = (100e-9, 190e-9)
LEAD_S = 3e-9
TAIL_S = 20e-9
LEAST_STEP_UA = 50.0


def edges(time, drive):
    """Times at which the drive crosses the middle of its swing, each with +1 for rising or -1 for falling."""
    middle = (drive.min() + drive.max()) / 2
    high = drive > middle
    found = []
    for index in np.flatnonzero(high[1:] != high[:-1]) + 1:
        before, after = drive[index - 1] - middle, drive[index] - middle
        found.append((time[index - 1] + (time[index] - time[index - 1]) * before / (before - after),
                      1 if high[index] else -1))
    return found


def midpoint_crossing(time, current, level, sense, start, stop):
    """First time in start to stop at which current passes level in the given sense."""
    beyond = sense * (current - level) > 0
    for index in np.flatnonzero(beyond[1:] & ~beyond[:-1]) + 1:
        if start <= time[index] <= stop:
            before, after = current[index - 1] - level, current[index] - level
            return time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
    return None


def edge_charge(time, current, edge):
    """OUTP charge beyond an ideal step at the midpoint crossing, in coulombs."""
    before = waveforms.mean(time, current, edge + BEFORE_S[0], edge + BEFORE_S[1])
    after = waveforms.mean(time, current, edge + AFTER_S[0], edge + AFTER_S[1])
    if abs(after - before) * 1e6 < LEAST_STEP_UA:
        raise ValueError(f"the OUTP current steps by {(after - before) * 1e6:.3f} uA at the D3 edge at "
                         f"{edge * 1e6:.4f} us, less than {LEAST_STEP_UA:g} uA")

    # place the ideal step
    sense = 1 if after > before else -1
    crossing = midpoint_crossing(time, current, (before + after) / 2, sense, edge, edge + TAIL_S)
    if crossing is None:
        raise ValueError(f"the OUTP current does not pass its midpoint within {TAIL_S * 1e9:g} ns of the D3 edge "
                         f"at {edge * 1e6:.4f} us")
    print(f"glitch: D3 edge at {edge * 1e6:.4f} us, {before * 1e6:.3f} to {after * 1e6:.3f} uA, "
          f"midpoint {(crossing - edge) * 1e12:.1f} ps later")

    start, stop = crossing - LEAD_S, crossing + TAIL_S
    ideal = before * (crossing - start) + after * (stop - crossing)
    return waveforms.integral(time, current, start, stop) - ideal


def measure(wave):
    found = edges(wave["time"], wave["v(d3)"])
    if [sense for _, sense in found] != [1, -1]:
        raise ValueError(f"D3 has {len(found)} edges, not one rising and then one falling")

    charges = {f"{name}_fc": edge_charge(wave["time"], wave["i(vsense)"], edge) * 1e15
               for (edge, _), name in zip(found, ["rise", "fall"])}
    return {"charge_fc": max(abs(charge) for charge in charges.values())} | charges


if __name__ == "__main__":
    waveforms.main("glitch", COLUMNS, measure, "Measure the OUTP charge beyond an ideal step as D3 switches.")
