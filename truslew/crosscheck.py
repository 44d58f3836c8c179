"""Second simulation of the predictor: the whole OTA in ngspice against truslew.predict."""

import argparse
import importlib
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import jinja2
import numpy as np

from truslew import limits, pointcheck, render, sizing, spice

DECKS = Path(__file__).resolve().parents[1] / "tests" / "cases"
DEFAULT_CORNERS = ("tt", "ss_3v0_125c", "ff_3v0_m40c")

# figure: unit in the limits file, tolerance, relative
FIGURES = {
    "dc_gain": ("dB", 1.5, False),
    "ugf": ("MHz", 0.10, True),
    "phase_margin": ("deg", 5.0, False),
    "loop_dc_gain": ("dB", 1.5, False),
    "loop_ugf": ("MHz", 0.10, True),
    "loop_phase_margin": ("deg", 5.0, False),
    "slew_rise": ("V/us", 0.10, True),
    "slew_fall": ("V/us", 0.10, True),
    "iq": ("uA", 0.10, True),
}

# loop sweep
AC_START_HZ = 0.1
AC_STOP_HZ = 1e9
AC_POINTS_PER_DECADE = 50
LOW_FREQUENCY_PHASE_DEG = 20.0
AC_ROWS = round(math.log10(AC_STOP_HZ / AC_START_HZ) * AC_POINTS_PER_DECADE) + 1

# slew step about VCM
STEP_V = 1.0
EDGE_S = 1e-9
DELAY_S = 0.5e-6
WIDTH_S = 1e-6
MAX_STEP_S = 1e-9
FALL_S = DELAY_S + EDGE_S + WIDTH_S
TRAN_STOP_S = FALL_S + EDGE_S + WIDTH_S
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

CrosscheckError = spice.SpiceError


class Row(NamedTuple):
    name: str
    predicted: float
    simulated: float
    difference: float
    error: float
    tolerance: float
    relative: bool
    passed: bool


# measurements

def _series(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) < 2:
        raise CrosscheckError(f"{name}: needs at least two points")
    if length is not None and len(array) != length:
        raise CrosscheckError(f"{name}: {len(array)} points where {length} were expected")
    if not np.all(np.isfinite(array)):
        raise CrosscheckError(f"{name}: a value is not finite")
    return array


def unwrapped_phase(real, imaginary):
    """Phase in degrees, unwrapped from the lowest frequency on."""
    real = _series("real part", real)
    imaginary = _series("imaginary part", imaginary, len(real))
    return np.degrees(np.unwrap(np.arctan2(imaginary, real)))


def first_crossing(frequency, gain_db):
    """Frequency where the gain first falls through 0 dB, interpolated in log f."""
    frequency = _series("frequency", frequency)
    gain_db = _series("gain", gain_db, len(frequency))
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise CrosscheckError("frequency: must be positive and rising")
    if gain_db[0] <= 0:
        raise CrosscheckError(f"the gain is {gain_db[0]:.3g} dB at {frequency[0]:g} Hz, so it never crosses 0 dB")
    below = np.flatnonzero(gain_db <= 0)
    if not len(below):
        raise CrosscheckError(f"the gain stays above 0 dB up to {frequency[-1]:g} Hz")
    index = int(below[0])
    fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    return float(10 ** (low + fraction * (high - low)))


def phase_margin(frequency, gain_db, phase_deg):
    """180 degrees plus the unwrapped phase at the first 0 dB crossing."""
    frequency = _series("frequency", frequency)
    phase_deg = _series("phase", phase_deg, len(frequency))
    if abs(phase_deg[0]) > LOW_FREQUENCY_PHASE_DEG:
        raise CrosscheckError(
            f"the loop phase is {phase_deg[0]:.1f} deg at {frequency[0]:g} Hz, not within "
            f"{LOW_FREQUENCY_PHASE_DEG:g} deg of 0 (inverted inputs or an open compensation path)"
        )
    crossing = first_crossing(frequency, gain_db)
    return float(180.0 + np.interp(np.log10(crossing), np.log10(frequency), phase_deg))


def loop_figures(frequency, real, imaginary):
    frequency = _series("frequency", frequency)
    real = _series("real part", real, len(frequency))
    imaginary = _series("imaginary part", imaginary, len(frequency))
    magnitude = np.hypot(real, imaginary)
    if np.any(magnitude <= 0):
        raise CrosscheckError("the loop gain is zero at some frequency")
    gain_db = 20 * np.log10(magnitude)
    phase_deg = unwrapped_phase(real, imaginary)
    margin = phase_margin(frequency, gain_db, phase_deg)
    return {
        "dc_gain": float(gain_db[0]),
        "ugf": first_crossing(frequency, gain_db) / 1e6,
        "phase_margin": margin,
    }


def _interpolate(time, progress, index, level):
    before, after = progress[index - 1], progress[index]
    fraction = (level - before) / (after - before)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def slew_rate(time, value, start, end):
    """Slope in V/s from the first crossing of the 20 % level to the last crossing of the 80 % level.

    The window must begin at the edge and end after the output has settled.
    Taking the widest span means that ringing or an early dip can only make the
    figure read low.
    """
    time = _series("time", time)
    value = _series("output", value, len(time))
    if np.any(np.diff(time) <= 0):
        raise CrosscheckError("time: must be rising")
    if not (math.isfinite(start) and math.isfinite(end)) or start == end:
        raise CrosscheckError(f"no step from {start:g} V to {end:g} V")
    progress = (value - start) / (end - start)
    low_level = start + SLEW_LOW * (end - start)
    high_level = start + SLEW_HIGH * (end - start)

    if progress[0] >= SLEW_LOW:
        raise CrosscheckError(f"the output starts at {value[0]:.4g} V, already past the {100 * SLEW_LOW:g} % level of {low_level:.4g} V")
    if progress[-1] < SLEW_HIGH:
        raise CrosscheckError(
            f"the output ends at {value[-1]:.4g} V at {time[-1]:g} s, short of the {100 * SLEW_HIGH:g} % level of {high_level:.4g} V"
        )

    first = int(np.flatnonzero(progress >= SLEW_LOW)[0])
    last = int(np.flatnonzero((progress[:-1] < SLEW_HIGH) & (progress[1:] >= SLEW_HIGH))[-1]) + 1
    t_low = _interpolate(time, progress, first, SLEW_LOW)
    t_high = _interpolate(time, progress, last, SLEW_HIGH)
    if t_high <= t_low:
        raise CrosscheckError("the output jumps across both levels within one time step")
    return float((SLEW_HIGH - SLEW_LOW) * abs(end - start) / (t_high - t_low))


# ngspice runs

def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(DECKS),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def deck(name, netlist, corner, **values):
    """Testbench deck tests/cases/crosscheck_NAME.sp filled in for one corner."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CrosscheckError(f"{netlist}: netlist not found")
    if any(character.isspace() for character in str(netlist)):
        raise CrosscheckError(f"{netlist}: ngspice's .include cannot take a path with spaces")
    try:
        template = _environment().get_template(f"crosscheck_{name}.sp")
    except jinja2.TemplateNotFound:
        raise CrosscheckError(f"{DECKS / f'crosscheck_{name}.sp'}: testbench deck not found") from None
    try:
        return template.render(
            netlist=netlist.as_posix(),
            corner=corner.name,
            process=corner.process,
            res=corner.res,
            cap=corner.cap,
            temp=f"{corner.temp:g}",
            vdd=f"{corner.vdd:g}",
            vcm=f"{corner.vdd / 2:g}",
            **values,
        )
    except jinja2.UndefinedError as error:
        raise CrosscheckError(f"{template.filename}: {error}") from None


def _run(folder, name, text, output):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / output).unlink(missing_ok=True)
    spice.run_deck(folder, name, text)
    return folder / output


def read_loop(path):
    columns = spice.read_columns(path, ("frequency", "out_re", "out_im"), rows=AC_ROWS)
    try:
        return loop_figures(columns["frequency"], columns["out_re"], columns["out_im"])
    except CrosscheckError as error:
        raise CrosscheckError(f"{path}: {error}") from None


def simulate_loop(netlist, corner, folder):
    text = deck("loop", netlist, corner, points=AC_POINTS_PER_DECADE, start=f"{AC_START_HZ:g}", stop=f"{AC_STOP_HZ:g}")
    return read_loop(_run(folder, "loop", text, "loop.txt"))


def tian_gain(voltage, current):
    """Loop gain from the voltage and current injections of the probe (Middlebrook's formula)."""
    t_voltage = -voltage["out"] / voltage["inn"]
    t_current = current / (1 - current)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def read_probe(folder):
    folder = Path(folder)
    voltage = spice.read_columns(folder / "voltage.txt", ("frequency", "out_re", "out_im", "inn_re", "inn_im"),
                                 rows=AC_ROWS)
    current = spice.read_columns(folder / "current.txt", ("frequency", "probe_re", "probe_im"), rows=AC_ROWS)
    if not np.allclose(voltage["frequency"], current["frequency"], rtol=1e-9):
        raise CrosscheckError(f"{folder}: the two injections were swept at different frequencies")
    sides = {name: voltage[f"{name}_re"] + 1j * voltage[f"{name}_im"] for name in ("out", "inn")}
    if np.any(sides["inn"] == 0):
        raise CrosscheckError(f"{folder / 'voltage.txt'}: v(inn) is zero, so the voltage injection has no ratio")
    gain = tian_gain(sides, current["probe_re"] + 1j * current["probe_im"])
    try:
        figures = loop_figures(voltage["frequency"], gain.real, gain.imag)
    except CrosscheckError as error:
        raise CrosscheckError(f"{folder}: {error}") from None
    return {f"loop_{name}": value for name, value in figures.items()}


def simulate_probe(netlist, corner, folder):
    text = deck("probe", netlist, corner, points=AC_POINTS_PER_DECADE, start=f"{AC_START_HZ:g}", stop=f"{AC_STOP_HZ:g}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in ("voltage.txt", "current.txt"):
        (folder / output).unlink(missing_ok=True)
    spice.run_deck(folder, "probe", text)
    return read_probe(folder)


def read_slew(path, vcm):
    columns = spice.read_columns(path, ("time", "vout"))
    time, vout = columns["time"], columns["vout"]
    if time[-1] < TRAN_STOP_S * (1 - 1e-6):
        raise CrosscheckError(f"{path}: the transient ends at {time[-1]:g} s, before {TRAN_STOP_S:g} s")

    # Both windows begin at their own edge, which ngspice keeps as a breakpoint.
    low, high = vcm - STEP_V / 2, vcm + STEP_V / 2
    margin = EDGE_S / 100
    rising = (time >= DELAY_S - margin) & (time < FALL_S - margin)
    falling = time >= FALL_S - margin
    try:
        rise = slew_rate(time[rising], vout[rising], low, high)
        fall = slew_rate(time[falling], vout[falling], high, low)
    except CrosscheckError as error:
        raise CrosscheckError(f"{path}: {error}") from None
    return {"slew_rise": rise / 1e6, "slew_fall": fall / 1e6}


def simulate_slew(netlist, corner, folder):
    vcm = corner.vdd / 2
    text = deck(
        "slew", netlist, corner,
        low=f"{vcm - STEP_V / 2:g}", high=f"{vcm + STEP_V / 2:g}",
        delay=f"{DELAY_S:g}", edge=f"{EDGE_S:g}", width=f"{WIDTH_S:g}", period=f"{4 * TRAN_STOP_S:g}",
        stop=f"{TRAN_STOP_S:g}", max_step=f"{MAX_STEP_S:g}",
    )
    return read_slew(_run(folder, "slew", text, "slew.txt"), vcm)


def read_supply(path):
    """Operating point of the follower at VCM: OUT and VCM in V, supply current in A."""
    columns = spice.read_columns(path, ("vout", "vmid", "idd"), rows=1)
    return {"out": float(columns["vout"][0]), "vcm": float(columns["vmid"][0]), "idd": float(columns["idd"][0])}


def follower(netlist, corner, folder):
    return read_supply(_run(folder, "supply", deck("supply", netlist, corner), "supply.txt"))


def simulate_supply(netlist, corner, folder):
    point = follower(netlist, corner, folder)
    if point["idd"] <= 0:
        raise CrosscheckError(f"{Path(folder) / 'supply.txt'}: supply current {point['idd']:g} A is not positive")
    return {"iq": point["idd"] * 1e6}


def simulate(netlist_path, corner, folder):
    """Figures of the netlist at one corner, in the units of the limits file."""
    folder = Path(folder)
    figures = {}
    figures.update(simulate_loop(netlist_path, corner, folder / "loop"))
    figures.update(simulate_probe(netlist_path, corner, folder / "probe"))
    figures.update(simulate_slew(netlist_path, corner, folder / "slew"))
    figures.update(simulate_supply(netlist_path, corner, folder / "supply"))
    return {name: figures[name] for name in FIGURES}


# comparison

def check_units(specification, figures=FIGURES):
    for name, (unit, _, _) in figures.items():
        row = specification.row(name.removeprefix("loop_"))
        if row.unit != unit:
            raise CrosscheckError(f"{specification.path}: {name} is in {row.unit!r}, the testbenches measure {unit}")


def compare(predicted, simulated, figures=FIGURES):
    rows = []
    for name, (_, tolerance, relative) in figures.items():
        for source, values in (("predicted", predicted), ("simulated", simulated)):
            if name not in values:
                raise CrosscheckError(f"{name}: no {source} value")
        try:
            guess, value = float(predicted[name]), float(simulated[name])
        except (TypeError, ValueError):
            raise CrosscheckError(f"{name}: {predicted[name]!r} or {simulated[name]!r} is not a number") from None
        if not (math.isfinite(guess) and math.isfinite(value)):
            raise CrosscheckError(f"{name}: cannot compare a prediction of {guess:g} with {value:g}")
        difference = guess - value
        if relative:
            if value == 0:
                raise CrosscheckError(f"{name}: simulated value is zero, so a relative error has no meaning")
            error = abs(difference) / abs(value)
        else:
            error = abs(difference)
        # A difference of exactly the tolerance must pass, also after rounding in the last bit.
        passed = error <= tolerance * (1 + 1e-12)
        rows.append(Row(name, guess, value, difference, error, tolerance, relative, passed))
    return rows


def case_name(corner, row, check="crosscheck"):
    return f"{check}-{corner}-{row}"


def status(keys, corner, row, check="crosscheck"):
    if row.passed:
        return "pass"
    return "listed miss" if pointcheck.is_listed(keys, case_name(corner, row.name, check)) else "miss"


# command

def _predictor():
    try:
        predict = importlib.import_module("truslew.predict")
    except ImportError as error:
        raise CrosscheckError(f"truslew.predict cannot be imported ({error})") from None

    def predicted(sizing_path, limits_path, corners):
        try:
            return predict.second_simulation(sizing_path, limits_path, corners)
        except predict.PredictError as error:
            raise CrosscheckError(f"truslew predict: {error}") from None

    return predicted


def _predictions(predictor, sizing_path, limits_path, corners):
    predicted = predictor(sizing_path, limits_path, list(corners))
    if not isinstance(predicted, dict):
        raise CrosscheckError(f"truslew.predict returned {type(predicted).__name__}, not a table of corners")
    for corner in corners:
        if not isinstance(predicted.get(corner), dict):
            raise CrosscheckError(f"truslew.predict gave no figures for corner {corner}")
    return predicted


def shown_difference(row, figures=FIGURES):
    """Difference in % of the simulated value for a relative row, else in the row's unit."""
    if row.relative:
        return 100 * row.difference / abs(row.simulated), "%"
    return row.difference, figures[row.name][0]


def format_table(results, keys, figures=FIGURES, check="crosscheck", measured="simulated"):
    lines = [f"{'corner':<14}{'row':<19}{'predicted':>11}{measured:>11}{'difference':>14}  result"]
    for corner, rows in results:
        for row in rows:
            shown, unit = shown_difference(row, figures)
            lines.append(
                f"{corner:<14}{row.name:<19}{row.predicted:>11.4g}{row.simulated:>11.4g}"
                f"{shown:>+9.2f} {unit:<4}  {status(keys, corner, row, check)}"
            )
    return "\n".join(lines)


def main(argv=None, predictor=None):
    parser = argparse.ArgumentParser(prog="truslew predict-check")
    parser.add_argument("--sizing", default="design/ota/sizing.toml")
    parser.add_argument("--limits", default="signoff/ota.limits.toml")
    parser.add_argument("--out", default="build/crosscheck")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--corners", nargs="+", default=list(DEFAULT_CORNERS))
    args = parser.parse_args(argv)

    try:
        keys = pointcheck.pending_keys(args.pending)
        specification = limits.load(args.limits)
        check_units(specification)
        corners = [specification.corner(name) for name in args.corners]
        design = sizing.load(args.sizing)
        predicted = _predictions(predictor or _predictor(), args.sizing, args.limits, args.corners)
        netlist = render.write(design, args.out, cells=["ota"])[0]
        # one ngspice thread per corner, as many corners at once as there are cores
        with ThreadPoolExecutor(max_workers=min(len(corners), os.cpu_count() or 1)) as pool:
            runs = [pool.submit(simulate, netlist, corner, Path(args.out) / corner.name) for corner in corners]
            simulated = [run.result() for run in runs]
        results = [(corner.name, compare(predicted[corner.name], figures)) for corner, figures in zip(corners, simulated)]
    except (CrosscheckError, limits.LimitsError, sizing.SizingError, OSError) as error:
        print(f"truslew predict-check: {error}", file=sys.stderr)
        return 2

    print(format_table(results, keys))
    unlisted = [row for corner, rows in results for row in rows if status(keys, corner, row) == "miss"]
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main())
