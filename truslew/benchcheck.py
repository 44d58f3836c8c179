"""Predictions held against the figures that sign-off measured with our benches, at every corner."""

import argparse
import csv
import math
import sys
from pathlib import Path

from truslew import crosscheck, limits, pointcheck, predict
from truslew.crosscheck import CrosscheckError

# figure: unit in the limits file, tolerance, relative
FIGURES = {
    "dc_gain": ("dB", 2.0, False),
    "ugf": ("MHz", 0.20, True),
    "phase_margin": ("deg", 5.0, False),
    "slew_rise": ("V/us", 0.20, True),
    "slew_fall": ("V/us", 0.20, True),
    "hd3": ("dBc", 3.0, False),
    "iq": ("uA", 0.20, True),
}
COLUMNS = ("row", "where", "value", "unit", "netlist")
CHECK = "predict"


# values file

def read_values(path, specification, netlist="schematic"):
    """{corner: {row: value}} of the compared rows that sign-off measured on one netlist."""
    path = Path(path)
    try:
        with path.open(newline="") as file:
            reader = csv.DictReader(file)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise CrosscheckError(f"{path}: header lacks {', '.join(missing)}")
            entries = [(reader.line_num, entry) for entry in reader]
    except FileNotFoundError:
        raise CrosscheckError(f"{path}: values file not found") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise CrosscheckError(f"{path}: not a readable CSV file ({error})") from None

    corners = [corner.name for corner in specification.corners]
    values = {corner: {} for corner in corners}
    for line, entry in entries:
        if None in entry or None in entry.values():
            raise CrosscheckError(f"{path}: line {line}: expected {len(reader.fieldnames)} fields")
        row, corner = entry["row"].strip(), entry["where"].strip()
        if entry["netlist"].strip() != netlist or row not in FIGURES or corner not in values:
            continue

        where = f"{path}: line {line}: {row} at {corner}"
        if row in values[corner]:
            raise CrosscheckError(f"{where} is given twice for the {netlist} netlist")
        unit = entry["unit"].strip()
        if unit != specification.row(row).unit:
            raise CrosscheckError(f"{where} is in {unit!r}, the limits give {specification.row(row).unit!r}")
        try:
            value = float(entry["value"])
        except ValueError:
            raise CrosscheckError(f"{where}: {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise CrosscheckError(f"{where}: {value} is not finite")
        values[corner][row] = value

    for corner in corners:
        for row in FIGURES:
            if row not in values[corner]:
                raise CrosscheckError(f"{path}: no {row} at {corner} for the {netlist} netlist")
    return values


# comparison

def check_predictions(predicted, specification, sizing_path):
    if not isinstance(predicted, dict):
        raise CrosscheckError(f"{sizing_path}: the prediction is {type(predicted).__name__}, not a table of corners")
    for corner in specification.corners:
        figures = predicted.get(corner.name)
        if not isinstance(figures, dict):
            raise CrosscheckError(f"{sizing_path}: no prediction at corner {corner.name}")
        for row in FIGURES:
            try:
                value = float(figures.get(row))
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise CrosscheckError(f"{sizing_path}: the prediction of {row} at {corner.name} is "
                                      f"{figures.get(row)!r}, not a finite number")


def compare_all(predicted, measured, specification, values_path):
    results = []
    for corner in specification.corners:
        try:
            rows = crosscheck.compare(predicted[corner.name], measured[corner.name], FIGURES)
        except CrosscheckError as error:
            raise CrosscheckError(f"{values_path}: {corner.name}: {error}") from None
        results.append((corner.name, rows))
    return results


def unlisted(results, keys):
    return [(corner, row.name) for corner, rows in results for row in rows
            if crosscheck.status(keys, corner, row, CHECK) == "miss"]


def restructured(results, keys, values_path):
    """The result table as a reStructuredText simple table under a table directive."""
    cells = [("corner", "row", "predicted", "bench", "difference", "result")]
    for corner, rows in results:
        for row in rows:
            shown, unit = crosscheck.shown_difference(row, FIGURES)
            cells.append((corner, row.name, f"{row.predicted:.4g}", f"{row.simulated:.4g}", f"{shown:+.2f} {unit}",
                          crosscheck.status(keys, corner, row, CHECK)))
    widths = [max(len(line[column]) for line in cells) for column in range(len(cells[0]))]
    rule = "   " + "  ".join("=" * width for width in widths)

    def line(texts):
        return ("   " + "  ".join(text.ljust(width) for text, width in zip(texts, widths))).rstrip()

    lines = [f".. table:: Predictions against the benches, from ``truslew bench-check`` with ``{values_path}``", ""]
    lines += [rule, line(cells[0]), rule]
    lines += [line(texts) for texts in cells[1:]]
    lines.append(rule)
    return "\n".join(lines) + "\n"


# command

def main(argv=None, predictor=None):
    parser = argparse.ArgumentParser(prog="truslew bench-check")
    parser.add_argument("--values", default="build/signoff/ota/spec/values.csv")
    parser.add_argument("--netlist", default="schematic")
    parser.add_argument("--sizing", default="design/ota/sizing.toml")
    parser.add_argument("--limits", default="signoff/ota.limits.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--passives", default="build/passives")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", help="also write the table as reStructuredText")
    args = parser.parse_args(argv)

    try:
        specification = limits.load(args.limits)
        crosscheck.check_units(specification, FIGURES)
        keys = pointcheck.pending_keys(args.pending)
        measured = read_values(args.values, specification, args.netlist)
        try:
            predicted = (predictor or predict.predict)(
                args.sizing, args.limits, tables=args.tables, passive_folder=args.passives)
        except predict.PredictError as error:
            raise CrosscheckError(f"truslew predict: {error}") from None
        check_predictions(predicted, specification, args.sizing)
        results = compare_all(predicted, measured, specification, args.values)
        if args.out:
            Path(args.out).write_text(restructured(results, keys, args.values))
    except (CrosscheckError, limits.LimitsError, OSError) as error:
        print(f"truslew bench-check: {error}", file=sys.stderr)
        return 2

    print(crosscheck.format_table(results, keys, FIGURES, CHECK, "bench"))
    return 1 if unlisted(results, keys) else 0


if __name__ == "__main__":
    sys.exit(main())
