"""Sizing script."""

import sys
import time

from .mirror import cascode_mirror
from .ngspice import CORNERS, REPORT, ROOT, SizingError, verdict, worst
from .pixel import (DROOP_LIMIT, LATCH_CURRENT, QUENCH_BUDGET, RECHARGE_BUDGET, hold_checks, pixel_sizing,
                    worst_check)
from .pixel_report import write_pixel_report
from .reference import reference_sizing
from .reference_loops import reference_loops
from .reference_report import print_loops, print_reference, print_steps, write_reference_report
from .reference_steps import check_steps, reference_steps
from .report import write_report
from .unit import MIN_MARGIN, predict_unit_current, unit_cell


def print_pixel(sizing):
    cap = sizing.cap
    parts = ", ".join(f"{name} {sum(part) * 1e15:.2f} fF" for name, part in cap.parts.items())
    print(f"sizing: pixel cathode {parts}, total {cap.total * 1e15:.1f} fF with C_J and wiring "
          f"(AC check {cap.ac_total * 1e15:.1f} fF)")

    # switches against their budgets
    for kind, times, budget in (("mr", sizing.recharge, RECHARGE_BUDGET), ("mg", sizing.quench, QUENCH_BUDGET)):
        for key, values in times.items():
            shown = ", ".join(f"{corner} {value * 1e9:.2f} ns" for corner, value in values.items())
            drawn = " drawn" if key.endswith("_drawn") else ""
            print(f"sizing: pixel {kind.upper()} {sizing.switches[key].label}{drawn} {shown}, "
                  f"{verdict(budget - max(values.values()))}")
        needed = sizing.required(kind)
        print(f"sizing: pixel {kind.upper()} needs {needed.label if needed else 'more than every candidate'} for "
              f"{budget * 1e9:g} ns, drawn {sizing.switches[f'{kind}_drawn'].label}")

    # sense, reset timer, hold and keeper
    for name, point in sizing.points.items():
        low, high, where = point.window
        timer = sizing.timers[name]
        fast, slow = point.holds["fast"], point.holds["slow"]
        keeper = point.keeper
        print(f"sizing: pixel {name} window {point.lower:.3f} V to {point.upper:.3f} V, trip {point.trip:.3f} V "
              f"({where}, {low:+.3f} V, {high:+.3f} V), latched {point.latched:.3f} V")
        print(f"sizing: pixel {name} sense delay to CHI {timer.delay * 1e9:.2f} ns, SH fall {timer.fall * 1e9:.2f} ns")
        print(f"sizing: pixel {name} timeout {timer.timeout * 1e9:.2f} ns, SH falls at {timer.sense * 1e9:.2f} ns, "
              f"fast remainder {timer.remainder * 1e9:.2f} ns, reset phase {timer.reset * 1e9:.2f} ns, MR off "
              f"{timer.mr_off * 1e9:.2f} ns")
        print(f"sizing: pixel {name} recharge to trip {timer.reach * 1e9:.2f} ns, trip to re-arm "
              f"{timer.recharge * 1e9:.2f} ns, re-arm {timer.rearm * 1e9:.2f} ns, reset margin "
              f"{(timer.reset - timer.rearm) * 1e9:+.2f} ns, MR off margin {sizing.reset_margins[name] * 1e9:+.2f} ns")
        print(f"sizing: pixel {name} hold {fast['short'] * 1e9:.2f} ns to {fast['long'] * 1e9:.2f} ns "
              f"at VQ = VDD, {slow['short'] * 1e9:.1f} ns to {slow['long'] * 1e9:.1f} ns at VQ = 0 V")
        print(f"sizing: pixel {name} leak {point.leak * 1e9:.3f} nA, keeper {keeper[0.01] * 1e9:.1f} nA at 10 mV, "
              f"droop {point.droop * 1e3:.3f} mV ({point.droop_ratio * 100:.3f} % of V_EX, "
              f"{verdict(DROOP_LIMIT - point.droop_ratio)}), keeper at vbrk {keeper['saturated'] * 1e6:.2f} uA "
              f"({verdict(LATCH_CURRENT - keeper['saturated'])} against I_LATCH)")
    slow = sizing.timers["ss_hot"]
    corner, margin = worst(sizing.reset_margins)
    print(f"sizing: pixel at ss_hot the reset phase outlasts the re-arm by {(slow.reset - slow.rearm) * 1e9:+.2f} ns "
          f"and MR turns off {sizing.reset_margins['ss_hot'] * 1e9:.2f} ns after the re-arm; least MR off margin "
          f"{margin * 1e9:.2f} ns ({corner})")
    rows = hold_checks(sizing.holds)
    for label, corner, idle, value, limit, margin in rows:
        print(f"sizing: pixel hold {label} {limit * 1e9:g} ns at {corner}, {value * 1e9:.2f} ns ({idle} idle), "
              f"{verdict(margin)}")
    label, corner, idle, value, limit, margin = worst_check(rows)
    print(f"sizing: pixel least hold margin {margin * 100:.0f} % ({label}, {corner})")


def main():
    started = time.monotonic()
    try:
        cell = unit_cell()
        mirror = cascode_mirror()
        predicted = predict_unit_current("tt")
        pixel = pixel_sizing()
        reference = reference_sizing()
        loops = reference_loops(reference)
        steps = reference_steps(reference)
        write_report(cell, mirror, predicted)
        write_pixel_report(pixel)
        write_reference_report(reference, loops, steps)
    except SizingError as error:
        print(f"sizing: FAIL {error}", file=sys.stderr)
        return 1
    print(f"sizing: source {cell.source.label} nf={cell.source.nf}, switch {cell.switch.label} "
          f"nf={cell.switch.nf}, well on {cell.well}")
    for corner in CORNERS:
        margin = cell.design_margins[cell.switch.w][corner.name]
        print(f"sizing: {corner.name} source margin {margin['source']:.3f} V, switch margin "
              f"{margin['switch']:.3f} V, {verdict(min(margin.values()), MIN_MARGIN)}")
    print(f"sizing: mirror {mirror.device.label} nf={mirror.device.nf}, predicted unit current "
          f"{predicted * 1e6:.2f} uA at tt")
    print_pixel(pixel)
    print_reference(reference)
    print_loops(loops)
    print_steps(steps)
    print(f"sizing: wrote {REPORT.relative_to(ROOT)} in {time.monotonic() - started:.0f} s")

    # judge the steps after the report, so that it shows the failing size
    try:
        check_steps(steps)
    except SizingError as error:
        print(f"sizing: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
