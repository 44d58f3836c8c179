"""The one ngspice runner: a run folder with the kit's .spiceinit, one thread, and a log scan."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from truslew import kit

TIMEOUT_S = 300

# SPICE scale suffixes, as ngspice reads them
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)

# ngspice exits 0 after most errors, so its log is searched as well
LOG_ERROR = re.compile(r"^\s*(error|fatal)|no such|invalid|singular|timestep too small", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def value(text):
    """A SPICE value with its scale suffix; ValueError if it is not one."""
    found = VALUE.match(text)
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def statements(lines):
    """Each statement of a netlist as (first line, end line, words), with '+' lines joined to the one above."""
    start = None
    words = []
    for index, line in enumerate(lines):
        text = line.strip()
        if text.startswith("+") and start is not None:
            words += text[1:].split()
            continue
        if start is not None:
            yield start, index, words
        start, words = (index, text.split()) if text and not text.startswith("*") else (None, [])
    if start is not None:
        yield start, len(lines), words


def _kit_file(*parts):
    try:
        return kit.tech_file("ngspice", *parts)
    except kit.KitError as error:
        raise SpiceError(str(error)) from None


def spiceinit():
    return _kit_file(".spiceinit")


def models_folder():
    return _kit_file("models")


def corner_header(corner, seed=None):
    """Model lines of a corner; with a seed, the mismatch libraries and one fixed draw, as sign-off runs a sample."""
    models = models_folder()
    mismatch = "" if seed is None else "_mismatch"
    lines = [
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}{mismatch}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}{mismatch}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}{mismatch}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed:d}")
    return "\n".join(lines)


def bench_body(text):
    """An xschem netlist of a bench without the cells that xschem expanded into it, and without .end."""
    lines = []
    inside = False
    for line in text.splitlines():
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside and keyword != ".end":
            lines.append(line)
    return "\n".join(lines)


def check_log(text, where):
    for line in text.splitlines():
        if LOG_ERROR.search(line):
            raise SpiceError(f"{where}: ngspice reports {line.strip()!r}")


def run_deck(folder, name, text, timeout=TIMEOUT_S):
    """Write NAME.sp into folder, run it in batch and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return run_file(deck, timeout)


def run_file(deck, timeout=TIMEOUT_S):
    """Run a deck in batch in its own folder, keep the log beside it with the suffix .out and return it."""
    deck = Path(deck)
    if not deck.is_file():
        raise SpiceError(f"{deck}: deck not found")
    folder = deck.parent
    shutil.copy(spiceinit(), folder / ".spiceinit")
    environment = dict(os.environ, PDK=kit.NAME, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            env=environment,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
            timeout=timeout,
        )
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice did not finish within {timeout:g} s") from None
    deck.with_suffix(".out").write_text(result.stdout)
    check_log(result.stdout, deck)
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with status {result.returncode}")
    return result.stdout


def read_columns(path, names, rows=None):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise SpiceError(f"{path}: ngspice wrote no output") from None
    if not lines:
        raise SpiceError(f"{path}: empty output")
    header, body = lines[0], lines[1:]
    missing = [name for name in names if header.count(name) != 1]
    if missing:
        raise SpiceError(f"{path}: column {', '.join(missing)} missing from the header {' '.join(header)!r}")
    if rows is not None and len(body) != rows:
        raise SpiceError(f"{path}: {len(body)} data rows where {rows} were expected")
    if not body:
        raise SpiceError(f"{path}: no data rows")
    values = []
    for number, fields in enumerate(body, 2):
        if len(fields) != len(header):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields under a header of {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise SpiceError(f"{path}:{number}: a value is not finite")
        values.append(row)
    data = np.array(values)
    return {name: data[:, header.index(name)] for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m truslew.spice", description="Run one deck in batch in its own folder.")
    parser.add_argument("deck")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, metavar="SECONDS")
    args = parser.parse_args(argv)
    try:
        run_file(args.deck, args.timeout)
    except (SpiceError, OSError) as error:
        print(f"truslew.spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
