"""Summing output compliance."""

import numpy as np

import waveforms

COLUMNS = ["time", "v(outp)", "i(vout)"]
BAND = 0.01
HOLD_V = 1e-6
TOP_V = 1.2


def compliance_v(time, voltage, current):
    """Highest OUTP voltage up to which the current stays within 1 % of its mean at 0 V."""
    # read the current at 0 V after settling
    held = np.flatnonzero((time >= waveforms.SETTLE_S) & (np.abs(voltage) <= HOLD_V))
    if len(held) < 2 or np.any(np.diff(held) != 1):
        raise ValueError(f"OUTP is not held at 0 V in one stretch after {waveforms.SETTLE_S * 1e6:g} us")
    reference = waveforms.mean(time, current, time[held[0]], time[held[-1]])
    print(f"compliance: {reference * 1e6:.3f} uA at 0 V")

    # follow the sweep up to the first sample outside the band
    sweep = slice(held[-1] + 1, None)
    voltage, current = voltage[sweep], current[sweep]
    if not len(voltage) or np.any(np.diff(voltage) < 0) or voltage[-1] < TOP_V - 1e-3:
        raise ValueError(f"OUTP does not sweep steadily up from 0 V to {TOP_V:g} V")
    outside = np.flatnonzero(np.abs(current - reference) > BAND * abs(reference))
    if not len(outside):
        return float(voltage[-1])
    if outside[0] == 0:
        return 0.0
    return float(voltage[outside[0] - 1])


def measure(wave):
    return {"vout_v": compliance_v(wave["time"], wave["v(outp)"], wave["i(vout)"])}


if __name__ == "__main__":
    waveforms.main("compliance", COLUMNS, measure, "Measure how high OUTP can go before its current leaves a 1 % band.")
