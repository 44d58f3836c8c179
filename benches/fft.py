"""Harmonics of the hd3 bench's output record by a coherent FFT, printed for sign-off."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from truslew import spice

RECORD = "hd3.dat"
TONE = "hd3_tone.txt"
OUTPUT = "v(out)"

# An integer number of periods within this fraction of a sample keeps every
# harmonic in one bin, so no window is needed.
COHERENCE = 1e-3
UNIFORMITY = 1e-6
MIN_SAMPLES_PER_PERIOD = 32
MIN_PERIODS = 1


class RecordError(ValueError):
    pass


def fundamental_hz(path):
    """The tone of a record, from the one line 'fundamental_hz F' that the bench writes beside it."""
    path = Path(path)
    try:
        fields = path.read_text().split()
    except FileNotFoundError:
        raise RecordError(f"{path}: no tone") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text file") from None
    if len(fields) != 2 or fields[0] != "fundamental_hz":
        raise RecordError(f"{path}: expected 'fundamental_hz F', found {' '.join(fields)!r}")
    try:
        value = float(fields[1])
    except ValueError:
        raise RecordError(f"{path}: fundamental {fields[1]!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise RecordError(f"{path}: fundamental {fields[1]} Hz is not positive")
    return value


def read(folder):
    """The fundamental in Hz, the sample times and the output of the record in a run folder."""
    folder = Path(folder)
    fundamental = fundamental_hz(folder / TONE)
    try:
        columns = spice.read_columns(folder / RECORD, ["time", OUTPUT])
    except spice.SpiceError as error:
        raise RecordError(str(error)) from None
    except UnicodeDecodeError:
        raise RecordError(f"{folder / RECORD}: not a text file") from None
    return fundamental, columns["time"], columns[OUTPUT]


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


def figures(folder):
    fundamental, times, values = read(folder)
    amplitude = harmonics(fundamental, times, values)
    if amplitude[1] <= 0:
        raise RecordError(f"{Path(folder) / RECORD}: no output at the fundamental")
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
    parser.add_argument("folder", nargs="?", help=f"the run folder with {RECORD} and {TONE}; default: $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("fft.py: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        found = figures(folder)
    except RecordError as error:
        print(f"fft.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
