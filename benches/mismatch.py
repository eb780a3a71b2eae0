"""Summing output unit steps and INL."""

import math

import numpy as np

import waveforms

COLUMNS = ["time", "code", "i(vsense)"]
CODES = 9
AVERAGE_S = 0.2e-6
LEAST_STEP_UA = 50.0


def code_currents(time, code, current):
    """Mean OUTP current over the settled end of each code from 0 to 8, in amperes."""
    if not np.all(code == np.round(code)):
        raise ValueError("the code column holds a value that is not a whole number")

    # split the run where the code changes
    starts = np.concatenate([[0], np.flatnonzero(np.diff(code)) + 1])
    ends = np.concatenate([starts[1:] - 1, [len(code) - 1]])
    order = [int(code[start]) for start in starts]
    if order != list(range(CODES)):
        raise ValueError(f"the codes run {order}, not 0 to {CODES - 1} in steps of one")

    currents = []
    for value, (start, end) in enumerate(zip(starts, ends)):
        if time[end] - time[start] < AVERAGE_S:
            raise ValueError(f"code {value} holds for {(time[end] - time[start]) * 1e6:.4f} us, "
                             f"shorter than the {AVERAGE_S * 1e6:g} us average")
        currents.append(waveforms.mean(time, current, time[end] - AVERAGE_S, time[end]))
    return np.array(currents)


def unit_steps(currents):
    return np.diff(currents)


def inl_lsb(currents):
    """Largest INL magnitude against the end-point line, or nan for an end-point step under 50 uA."""
    step = (currents[-1] - currents[0]) / (len(currents) - 1)
    if step * 1e6 < LEAST_STEP_UA:
        return math.nan
    line = currents[0] + step * np.arange(len(currents))
    return float(np.max(np.abs(currents - line)) / step)


def measure(wave):
    currents = code_currents(wave["time"], wave["code"], wave["i(vsense)"])
    print("mismatch: code currents " + " ".join(f"{current * 1e6:.3f}" for current in currents) + " uA")
    steps = unit_steps(currents) * 1e6
    return {"unit_min_ua": steps.min(), "unit_max_ua": steps.max(), "inl_lsb": inl_lsb(currents),
            "unit_ua": steps[0]}


if __name__ == "__main__":
    waveforms.main("mismatch", COLUMNS, measure, "Measure the unit steps and INL of the summing output.")
