"""Summing reference start-up time."""

import numpy as np

import waveforms

COLUMNS = ["time", "v(vdd)", "v(vddh)", "i(vsense)"]
UNITS = 8
SUPPLY_FRACTION = 0.9
BAND = 0.02
FINAL_S = 1e-6
DRIFT_LIMIT = 0.002
LEAST_UNIT_UA = 50.0


def last_supply_up(time, supplies):
    """Time at which the later of the supplies last rises through 90 % of its final value."""
    times = []
    for name, voltage in supplies.items():
        final = voltage[-1]
        if final <= 0:
            raise ValueError(f"{name} ends at {final:.4g} V")
        below = np.flatnonzero(voltage < SUPPLY_FRACTION * final)
        if not len(below):
            raise ValueError(f"{name} starts above 90 % of its final value, so it is not ramped")
        index = below[-1]
        if index + 1 >= len(time):
            raise ValueError(f"{name} never reaches 90 % of its final value")
        times.append(np.interp(SUPPLY_FRACTION * final, voltage[index:index + 2], time[index:index + 2]))
    return max(times)


def final_unit(time, unit):
    """Mean unit current over the last microsecond, checked against its drift and the least working current."""
    stop = time[-1]
    if stop - FINAL_S < 0:
        raise ValueError(f"the run ends at {stop * 1e6:.4f} us, shorter than the {FINAL_S * 1e6:g} us average")
    half = FINAL_S / 2
    early = waveforms.integral(time, unit, stop - FINAL_S, stop - half) / half
    late = waveforms.integral(time, unit, stop - half, stop) / half
    if late * 1e6 < LEAST_UNIT_UA:
        raise ValueError(f"the unit current ends at {late * 1e6:.3f} uA, under {LEAST_UNIT_UA:g} uA, "
                         "so the reference has not started")
    if abs(late - early) > DRIFT_LIMIT * abs(early):
        raise ValueError(f"the unit current moves from {early * 1e6:.3f} to {late * 1e6:.3f} uA over the last "
                         f"{FINAL_S * 1e6:g} us, so it has not settled")
    return (early + late) / 2


def start_time(time, unit, supplies_up, final):
    """Time from the last supply at 90 % until the unit current stays within 2 % of its final value."""
    outside = np.flatnonzero(np.abs(unit / final - 1) > BAND)
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise ValueError("the unit current is outside the 2 % band at the end of the run")

    # interpolate the exit from the band
    edge = final * (1 + BAND * np.sign(unit[last] - final))
    leave = np.interp(edge, *sorted_pair(unit[last:last + 2], time[last:last + 2]))
    return max(leave - supplies_up, 0.0)


def sorted_pair(values, times):
    """The two samples in rising order of value, for np.interp."""
    if values[0] <= values[1]:
        return values, times
    return values[::-1], times[::-1]


def measure(wave):
    time = wave["time"]
    unit = wave["i(vsense)"] / UNITS
    supplies_up = last_supply_up(time, {"VDD": wave["v(vdd)"], "VDDH": wave["v(vddh)"]})
    final = final_unit(time, unit)
    print(f"refstart: last supply at 90 % at {supplies_up * 1e6:.4f} us, unit current {final * 1e6:.3f} uA")
    return {"start_ns": start_time(time, unit, supplies_up, final) * 1e9, "unit_ua": final * 1e6}


if __name__ == "__main__":
    waveforms.main("refstart", COLUMNS, measure, "Measure how long the summing reference takes to start.")
