"""Harmonics of the hd3 bench's output record by a coherent FFT, printed for sign-off."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

RECORD = "hd3.dat"

# An integer number of periods within this fraction of a sample keeps every
# harmonic in one bin, so no window is needed.
COHERENCE = 1e-3
UNIFORMITY = 1e-6
MIN_SAMPLES_PER_PERIOD = 32
MIN_PERIODS = 1


class RecordError(ValueError):
    pass


def read(path):
    """The fundamental in Hz, the sample times and the output of a record.

    The first line is 'fundamental_hz F', the second the column names that
    ngspice's wrdata writes, then one 'time value' row per sample.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise RecordError(f"{path}: no record") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text record") from None
    if len(lines) < 3:
        raise RecordError(f"{path}: {len(lines)} lines, too short for a record")

    first = lines[0]
    if len(first) != 2 or first[0] != "fundamental_hz":
        raise RecordError(f"{path}:1: expected 'fundamental_hz F', found {' '.join(first)!r}")
    try:
        fundamental = float(first[1])
    except ValueError:
        raise RecordError(f"{path}:1: fundamental {first[1]!r} is not a number") from None
    if not (math.isfinite(fundamental) and fundamental > 0):
        raise RecordError(f"{path}:1: fundamental {first[1]} Hz is not positive")

    header = lines[1]
    if len(header) != 2 or header[0] != "time":
        raise RecordError(f"{path}:2: expected the header 'time NAME', found {' '.join(header)!r}")
    rows = []
    for number, fields in enumerate(lines[2:], 3):
        if len(fields) != 2:
            raise RecordError(f"{path}:{number}: {len(fields)} fields where 2 were expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    data = np.array(rows)
    return fundamental, data[:, 0], data[:, 1]


def harmonics(fundamental, times, values, orders=(1, 2, 3)):
    """Peak amplitude of each harmonic order of a coherently sampled record."""
    count = len(times)
    if count < 2:
        raise RecordError(f"{count} samples, too few for a record")
    steps = np.diff(times)
    step = (times[-1] - times[0]) / (count - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > UNIFORMITY * step:
        raise RecordError("the samples are not evenly spaced; linearize the record first")

    periods = count * step * fundamental
    whole = round(periods)
    if abs(periods - whole) * count / max(periods, 1) > COHERENCE or whole < MIN_PERIODS:
        raise RecordError(f"the record holds {periods:.6g} periods of {fundamental:g} Hz, not a whole number")
    per_period = count / whole
    if per_period < MIN_SAMPLES_PER_PERIOD:
        raise RecordError(f"{per_period:.4g} samples per period, fewer than {MIN_SAMPLES_PER_PERIOD}")

    spectrum = np.abs(np.fft.rfft(values - np.mean(values))) * 2 / count
    return {order: float(spectrum[order * whole]) for order in orders}


def figures(path):
    fundamental, times, values = read(path)
    amplitude = harmonics(fundamental, times, values)
    if amplitude[1] <= 0:
        raise RecordError(f"{path}: no output at the fundamental")
    ratio = {order: amplitude[order] / amplitude[1] for order in (2, 3)}
    # a harmonic of exactly zero has no level in dB, so it reads as the floor of double precision
    floor = np.finfo(float).eps
    return {
        "hd3_dbc": 20 * math.log10(max(ratio[3], floor)),
        "hd2_dbc": 20 * math.log10(max(ratio[2], floor)),
        "e_out_v": amplitude[1],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/fft.py")
    parser.add_argument("record", nargs="?", help=f"default: {RECORD} in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    path = args.record
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("fft.py: no record given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = Path(folder) / RECORD
    try:
        found = figures(path)
    except RecordError as error:
        print(f"fft.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
