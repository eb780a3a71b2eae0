"""Sizing script."""

import sys
import time

from .mirror import cascode_mirror
from .ngspice import CORNERS, REPORT, ROOT, SizingError, verdict
from .report import write_report
from .unit import MIN_MARGIN, predict_unit_current, unit_cell


def main():
    started = time.monotonic()
    try:
        cell = unit_cell()
        mirror = cascode_mirror()
        predicted = predict_unit_current("tt")
        write_report(cell, mirror, predicted)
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
    print(f"sizing: wrote {REPORT.relative_to(ROOT)} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
