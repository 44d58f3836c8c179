"""Predictions held against simulations of the whole OTA.

Two sources give the simulated figures. `truslew predict-check` runs our own
open-loop deck, the one deck that the benches do not have, at three corners.
`truslew bench-check` reads the figures that sign-off measured with our benches
at every corner (build/signoff/ota/spec/values.csv). Both use one table of
tolerances and one pending list.
"""

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import jinja2

from truslew import limits, pending, predict, render, sizing, spice
from truslew.network import loop_figures

DECKS = Path(__file__).resolve().parents[1] / "tests" / "cases"
OPEN_LOOP_DECK = "open_loop_gain.sp"
OPEN_LOOP_CORNERS = ("tt", "ss_3v0_125c", "ff_3v0_m40c")
CHECK = "predict"

# row: unit in the limits file, tolerance, relative
TOLERANCES = {
    "dc_gain": ("dB", 1.5, False),
    "ugf": ("MHz", 0.10, True),
    "phase_margin": ("deg", 5.0, False),
    "slew_rise": ("V/us", 0.10, True),
    "slew_fall": ("V/us", 0.10, True),
    "slew_rise_phase": ("V/us", 0.10, True),
    "slew_fall_phase": ("V/us", 0.10, True),
    "hd3": ("dBc", 3.0, False),
    "iq": ("uA", 0.10, True),
}
# the extracted block against predictions with its parasitics, in the same units
EXTRACTED = {"dc_gain": 0.5, "ugf": 0.02, "phase_margin": 1.0, "slew_rise": 0.20, "slew_fall": 0.20,
             "slew_rise_phase": 0.20, "slew_fall_phase": 0.20, "hd3": 3.0, "iq": 0.01}
EXTRACTED_TOLERANCES = {row: (unit, EXTRACTED[row], relative) for row, (unit, _, relative) in TOLERANCES.items()}
BENCH_FIGURES = tuple(TOLERANCES)
OPEN_PREFIX = "open_"
OPEN_LOOP_FIGURES = tuple(OPEN_PREFIX + name for name in ("dc_gain", "ugf", "phase_margin"))

# open-loop sweep
AC_START_HZ = 0.1
AC_STOP_HZ = 1e9
AC_POINTS_PER_DECADE = 50
AC_ROWS = round(math.log10(AC_STOP_HZ / AC_START_HZ) * AC_POINTS_PER_DECADE) + 1

# sign-off's values file
COLUMNS = ("row", "where", "value", "unit", "netlist")


class Row(NamedTuple):
    name: str
    predicted: float
    simulated: float
    difference: float
    error: float
    tolerance: float
    relative: bool
    passed: bool


def row_of(figure):
    return figure.removeprefix(OPEN_PREFIX)


def check_units(specification, figures=BENCH_FIGURES):
    for name in figures:
        unit = TOLERANCES[row_of(name)][0]
        row = specification.row(row_of(name))
        if row.unit != unit:
            raise spice.SpiceError(f"{specification.path}: {name} is in {row.unit!r}, the comparison takes {unit}")


# comparison

def compare(predicted, simulated, figures, tolerances=TOLERANCES):
    rows = []
    for name in figures:
        _, tolerance, relative = tolerances[row_of(name)]
        for source, values in (("predicted", predicted), ("simulated", simulated)):
            if name not in values:
                raise spice.SpiceError(f"{name}: no {source} value")
        try:
            guess, value = float(predicted[name]), float(simulated[name])
        except (TypeError, ValueError):
            raise spice.SpiceError(f"{name}: {predicted[name]!r} or {simulated[name]!r} is not a number") from None
        if not (math.isfinite(guess) and math.isfinite(value)):
            raise spice.SpiceError(f"{name}: cannot compare a prediction of {guess:g} with {value:g}")
        difference = guess - value
        if relative:
            if value == 0:
                raise spice.SpiceError(f"{name}: simulated value is zero, so a relative error has no meaning")
            error = abs(difference) / abs(value)
        else:
            error = abs(difference)
        # A difference of exactly the tolerance must pass, also after rounding in the last bit.
        passed = error <= tolerance * (1 + 1e-12)
        rows.append(Row(name, guess, value, difference, error, tolerance, relative, passed))
    return rows


def case_name(corner, figure):
    return f"{CHECK}-{corner}-{figure}"


def status(keys, corner, row):
    if row.passed:
        return "pass"
    return "listed miss" if pending.is_listed(keys, case_name(corner, row.name)) else "miss"


def unlisted(results, keys):
    return [(corner, row.name) for corner, rows in results for row in rows if status(keys, corner, row) == "miss"]


def shown_difference(row):
    """Difference in % of the simulated value for a relative row, else in the row's unit."""
    if row.relative:
        return 100 * row.difference / abs(row.simulated), "%"
    return row.difference, TOLERANCES[row_of(row.name)][0]


def format_table(results, keys, measured):
    column = max([14] + [len(corner) + 2 for corner, _ in results])
    lines = [f"{'corner':<{column}}{'row':<19}{'predicted':>11}{measured:>11}{'difference':>14}  result"]
    for corner, rows in results:
        for row in rows:
            shown, unit = shown_difference(row)
            lines.append(
                f"{corner:<{column}}{row.name:<19}{row.predicted:>11.4g}{row.simulated:>11.4g}"
                f"{shown:>+9.2f} {unit:<4}  {status(keys, corner, row)}"
            )
    return "\n".join(lines)


def restructured(results, keys, values_path):
    """The bench table as a reStructuredText simple table under a table directive."""
    cells = [("corner", "row", "predicted", "bench", "difference", "result")]
    for corner, rows in results:
        for row in rows:
            shown, unit = shown_difference(row)
            cells.append((corner, row.name, f"{row.predicted:.4g}", f"{row.simulated:.4g}", f"{shown:+.2f} {unit}",
                          status(keys, corner, row)))
    widths = [max(len(line[column]) for line in cells) for column in range(len(cells[0]))]
    rule = "   " + "  ".join("=" * width for width in widths)

    def line(texts):
        return ("   " + "  ".join(text.ljust(width) for text, width in zip(texts, widths))).rstrip()

    lines = [f".. table:: Predictions against the benches, from ``truslew bench-check`` with ``{values_path}``", ""]
    lines += [rule, line(cells[0]), rule]
    lines += [line(texts) for texts in cells[1:]]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def check_predictions(predicted, corners, figures, sizing_path):
    if not isinstance(predicted, dict):
        raise spice.SpiceError(f"{sizing_path}: the prediction is {type(predicted).__name__}, not a table of corners")
    for corner in corners:
        values = predicted.get(corner)
        if not isinstance(values, dict):
            raise spice.SpiceError(f"{sizing_path}: no prediction at corner {corner}")
        for name in figures:
            try:
                value = float(values.get(name))
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise spice.SpiceError(f"{sizing_path}: the prediction of {name} at {corner} is "
                                       f"{values.get(name)!r}, not a finite number")


def compare_corners(predicted, simulated, corners, figures, where, tolerances=TOLERANCES):
    results = []
    for corner in corners:
        try:
            rows = compare(predicted[corner], simulated[corner], figures, tolerances)
        except spice.SpiceError as error:
            raise spice.SpiceError(f"{where}: {corner}: {error}") from None
        results.append((corner, rows))
    return results


def _parser(prog):
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--sizing", default="design/ota/sizing.toml")
    parser.add_argument("--limits", default="signoff/ota.toml")
    parser.add_argument("--pending", default="signoff/pending")
    return parser


# our open-loop deck

def open_loop_predictions(sizing_path, limits_path, corners):
    """The predicted open loop, whose testbench breaks the loop with an inductor.

    M1's gate hangs on an AC ground there and not on OUT, so these figures are
    not the rows, which the loop bench measures in unity feedback.
    """
    design, spec = predict.load_inputs(sizing_path, limits_path)
    models = predict.Models.load()
    figures = {}
    for prediction in predict.predictions(design, spec, models, corners):
        opened = prediction.open_loop
        figures[prediction.corner] = dict(zip(OPEN_LOOP_FIGURES, (opened.dc_gain, opened.ugf, opened.phase_margin)))
    return figures


def deck(netlist, corner, name=OPEN_LOOP_DECK, **values):
    """A testbench deck of tests/cases filled in for one corner."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise spice.SpiceError(f"{netlist}: netlist not found")
    if any(character.isspace() for character in str(netlist)):
        raise spice.SpiceError(f"{netlist}: ngspice's .include cannot take a path with spaces")
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        template = environment.get_template(name)
    except jinja2.TemplateNotFound:
        raise spice.SpiceError(f"{DECKS / name}: testbench deck not found") from None
    try:
        return template.render(
            netlist=netlist.as_posix(), corner=corner.name, process=corner.process, res=corner.res, cap=corner.cap,
            temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", vcm=f"{corner.vdd / 2:g}", **values,
        )
    except jinja2.UndefinedError as error:
        raise spice.SpiceError(f"{template.filename}: {error}") from None


def read_open_loop(path):
    columns = spice.read_columns(path, ("frequency", "out_re", "out_im"), rows=AC_ROWS)
    try:
        figures = loop_figures(columns["frequency"], columns["out_re"] + 1j * columns["out_im"], "open-loop")
    except predict.PredictError as error:
        raise spice.SpiceError(f"{path}: {error}") from None
    return dict(zip(OPEN_LOOP_FIGURES, (figures.dc_gain, figures.ugf, figures.phase_margin)))


def simulate_open_loop(netlist, corner, folder):
    text = deck(netlist, corner, points=AC_POINTS_PER_DECADE, start=f"{AC_START_HZ:g}", stop=f"{AC_STOP_HZ:g}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "open_loop.txt").unlink(missing_ok=True)
    spice.run_deck(folder, "open_loop", text)
    return read_open_loop(folder / "open_loop.txt")


def predict_check(argv=None, predictor=open_loop_predictions):
    parser = _parser("truslew predict-check")
    parser.add_argument("--out", default="build/compare")
    parser.add_argument("--corners", nargs="+", default=list(OPEN_LOOP_CORNERS))
    args = parser.parse_args(argv)

    try:
        keys = pending.keys(args.pending)
        specification = limits.load(args.limits)
        check_units(specification, OPEN_LOOP_FIGURES)
        corners = [specification.corner(name) for name in args.corners]
        design = sizing.load(args.sizing)
        try:
            predicted = predictor(args.sizing, args.limits, list(args.corners))
        except predict.PredictError as error:
            raise spice.SpiceError(f"truslew predict: {error}") from None
        check_predictions(predicted, args.corners, OPEN_LOOP_FIGURES, args.sizing)
        netlist = render.write(design, args.out, cells=["ota"])[0]
        # one ngspice thread per corner, as many corners at once as there are cores
        with ThreadPoolExecutor(max_workers=min(len(corners), os.cpu_count() or 1)) as pool:
            runs = [pool.submit(simulate_open_loop, netlist, corner, Path(args.out) / corner.name) for corner in corners]
            simulated = {corner.name: run.result() for corner, run in zip(corners, runs)}
        results = compare_corners(predicted, simulated, args.corners, OPEN_LOOP_FIGURES, args.out)
    except (spice.SpiceError, pending.PendingError, limits.LimitsError, sizing.SizingError, OSError) as error:
        print(f"truslew predict-check: {error}", file=sys.stderr)
        return 2

    print(format_table(results, keys, "simulated"))
    return 1 if unlisted(results, keys) else 0


# sign-off's values

def read_values(path, specification, netlist="schematic", rows=BENCH_FIGURES, corners=None):
    """{corner: {row: value}} of the named rows that sign-off measured on one netlist, at every corner of the
    specification or at the named ones; each must be there once."""
    path = Path(path)
    try:
        with path.open(newline="") as file:
            reader = csv.DictReader(file)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise spice.SpiceError(f"{path}: header lacks {', '.join(missing)}")
            entries = [(reader.line_num, entry) for entry in reader]
    except FileNotFoundError:
        raise spice.SpiceError(f"{path}: values file not found") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise spice.SpiceError(f"{path}: not a readable CSV file ({error})") from None

    corners = [corner.name for corner in specification.corners] if corners is None else list(corners)
    values = {corner: {} for corner in corners}
    for line, entry in entries:
        if None in entry or None in entry.values():
            raise spice.SpiceError(f"{path}: line {line}: expected {len(reader.fieldnames)} fields")
        row, corner = entry["row"].strip(), entry["where"].strip()
        if entry["netlist"].strip() != netlist or row not in rows or corner not in values:
            continue

        where = f"{path}: line {line}: {row} at {corner}"
        if row in values[corner]:
            raise spice.SpiceError(f"{where} is given twice for the {netlist} netlist")
        unit = entry["unit"].strip()
        if unit != specification.row(row).unit:
            raise spice.SpiceError(f"{where} is in {unit!r}, the limits give {specification.row(row).unit!r}")
        try:
            value = float(entry["value"])
        except ValueError:
            raise spice.SpiceError(f"{where}: {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise spice.SpiceError(f"{where}: {value} is not finite")
        values[corner][row] = value

    for corner in corners:
        for row in rows:
            if row not in values[corner]:
                raise spice.SpiceError(f"{path}: no {row} at {corner} for the {netlist} netlist")
    return values


def bench_check(argv=None, predictor=None):
    parser = _parser("truslew bench-check")
    parser.add_argument("--values", default="build/signoff/ota/spec/values.csv")
    parser.add_argument("--netlist", default="schematic")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--passives", default="build/passives")
    parser.add_argument("--parasitics", help="parasitics.toml of the extracted layout; the tighter tolerances apply")
    parser.add_argument("--out", help="also write the table as reStructuredText")
    args = parser.parse_args(argv)
    tolerances = TOLERANCES if args.parasitics is None else EXTRACTED_TOLERANCES

    try:
        specification = limits.load(args.limits)
        check_units(specification)
        keys = pending.keys(args.pending)
        measured = read_values(args.values, specification, args.netlist)
        try:
            # sign-off's netlist has no well on tail, so neither has the prediction held against it
            predicted = (predictor or predict.predict)(
                args.sizing, args.limits, tables=args.tables, passive_folder=args.passives,
                parasitics_path=args.parasitics, with_well=False)
        except predict.PredictError as error:
            raise spice.SpiceError(f"truslew predict: {error}") from None
        corners = [corner.name for corner in specification.corners]
        check_predictions(predicted, corners, BENCH_FIGURES, args.sizing)
        results = compare_corners(predicted, measured, corners, BENCH_FIGURES, args.values, tolerances)
        if args.out:
            Path(args.out).write_text(restructured(results, keys, args.values))
    except (spice.SpiceError, pending.PendingError, limits.LimitsError, OSError) as error:
        print(f"truslew bench-check: {error}", file=sys.stderr)
        return 2

    print(format_table(results, keys, "bench"))
    return 1 if unlisted(results, keys) else 0
