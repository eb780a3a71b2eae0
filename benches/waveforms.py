"""Bench waveforms."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

# The benches start from the reference's operating point, yet at ff_hot the eight-unit OUTP current starts
# about 20 ppm high and is within 2 ppm only from 0.5 us, so no level is read before then.
SETTLE_S = 0.5e-6


class Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.exit(f"{self.prog}: error: {message}")


def read(path, columns):
    """Return {column: array} from a file that a deck wrote with wrdata."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file at {path}")
    lines = path.read_text(errors="replace").splitlines()

    # skip the note at the top of a test case
    first = 0
    while first < len(lines) and lines[first].startswith("#"):
        first += 1
    if first == len(lines) or lines[first].split() != columns:
        raise ValueError(f"{path} does not begin with the columns {' '.join(columns)}")

    rows = []
    for number, line in enumerate(lines[first + 1:], first + 2):
        fields = line.split()
        try:
            if len(fields) != len(columns):
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number} is not {len(columns)} numbers: {line[:60]!r}") from None

    # check the samples
    data = np.array(rows).reshape(-1, len(columns))
    if len(data) < 2:
        raise ValueError(f"{path} holds {len(data)} samples")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path} has a time that does not rise")
    return dict(zip(columns, data.T))


def integral(time, values, start, stop):
    """Trapezoidal integral of values over start to stop, interpolating at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the waveform from {time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us does not cover "
                         f"{start * 1e6:.4f} to {stop * 1e6:.4f} us")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)))


def mean(time, values, start, stop):
    """Time-weighted mean of values over start to stop."""
    if start < SETTLE_S:
        raise ValueError(f"a level would be read from {start * 1e6:.4f} us, before the {SETTLE_S * 1e6:g} us "
                         "of settling")
    return integral(time, values, start, stop) / (stop - start)


def main(name, columns, measure, description):
    """Read NAME.data and print the figures that measure returns, or exit non-zero with one line."""
    parser = Parser(prog=name, description=description)
    parser.add_argument("--waveform", type=Path, help=f"wrdata file, by default $SIGNOFF_DIR/{name}.data")
    args = parser.parse_args()
    if args.waveform is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("SIGNOFF_DIR is not set and no --waveform is given")
        args.waveform = Path(os.environ["SIGNOFF_DIR"]) / f"{name}.data"

    try:
        wave = read(args.waveform, columns)
        print(f"{name}: {len(wave['time'])} samples up to {wave['time'][-1] * 1e6:.4f} us")
        figures = measure(wave)
    except ValueError as error:
        sys.exit(f"{name}: {error}")

    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
