"""The fault margins and the report of truslew predict."""

import argparse
import dataclasses
import math
import sys
from dataclasses import dataclass

from truslew import predict, sizing


@dataclass
class Report:
    design: object
    spec: object
    predictions: list
    faults: list


def evaluate(design, spec, models, corners=None, faults=True, parasitics=None):
    predictions = predict.predictions(design, spec, models, corners, parasitics)
    return Report(design, spec, predictions, fault_margins(design, models, spec, parasitics) if faults else [])


# faults

def halved_tail(design):
    m5 = design.devices["M5"]
    if m5.fingers % 2:
        raise predict.PredictError(f"M5 has {m5.fingers} fingers, which do not halve")
    devices = dict(design.devices)
    devices["M5"] = dataclasses.replace(m5, w=m5.w / 2, fingers=m5.fingers // 2)
    return dataclasses.replace(design, devices=devices)


def cut_compensation(design):
    cc = dataclasses.replace(design.cc, w=design.cc.w / 3, value=design.cc.value / 3)
    return dataclasses.replace(design, cc=cc)


def fault_margins(design, models, spec, parasitics=None):
    """Slew and UGF with the tail halved at the ss corners, phase margin with C_C cut to a third at ff, -40 C."""
    results = []
    halved = halved_tail(design)
    for corner in spec.corners:
        if corner.process == "ss":
            prediction = predict.predict_corner(halved, models, corner, parasitics)
            for row in ("slew_rise", "slew_fall", "ugf"):
                results.append(("tail halved", corner.name, row, prediction.rows[row]))
    cut = cut_compensation(design)
    for corner in spec.corners:
        if corner.process == "ff" and corner.vdd == min(c.vdd for c in spec.corners) and corner.temp == min(c.temp for c in spec.corners):
            try:
                value = predict.predict_corner(cut, models, corner, parasitics).rows["phase_margin"]
            except predict.PredictError:
                value = -math.inf
            results.append(("C_C cut to a third", corner.name, "phase_margin", value))
    return results



# report

def unmet(spec, rows):
    """Names of the binding rows whose predicted value misses its limit."""
    return [row.name for row in spec.rows if not row.meets(rows[row.name])]


def headroom_met(margins):
    return min(margins.values()) >= predict.SATURATION_MARGIN


def worst(spec, predictions, row):
    """Corner with the least margin to the row's limit, and that margin."""
    if not predictions:
        raise predict.PredictError("no corners to compare")
    return sizing.least_margin(spec.row(row), predictions)


def format_report(report):
    spec = report.spec
    names = [row.name for row in spec.rows]
    width = max(13, 2 + max(len(name) for name in names))
    column = max(14, 2 + max(len(corner.name) for corner in spec.corners))
    lines = [f"{'corner':<{column}}" + "".join(f"{name:>{width}}" for name in names) + f"{'headroom':>{width}}"]
    lines.append(f"{'':<{column}}" + "".join(f"{spec.row(name).unit:>{width}}" for name in names) + f"{'mV':>{width}}")
    for prediction in report.predictions:
        missed = unmet(spec, prediction.rows)
        cells = [f"{prediction.rows[name]:.4g}{'*' if name in missed else ''}".rjust(width) for name in names]
        room = min(prediction.headroom.values())
        cells.append(f"{1e3 * room:.0f}{'' if headroom_met(prediction.headroom) else '*'}".rjust(width))
        lines.append(f"{prediction.corner:<{column}}" + "".join(cells))

    lines += ["", f"{'row':<16}{'limit':>12}  {'worst corner':<{column}}{'value':>11}{'margin':>11}"]
    for name in names:
        row = spec.row(name)
        prediction, margin = worst(spec, report.predictions, name)
        bound = f">= {row.minimum:g}" if row.minimum is not None else f"<= {row.maximum:g}"
        mark = "" if margin >= 0 else "  unmet"
        lines.append(f"{name:<16}{bound:>12}  {prediction.corner:<{column}}{prediction.rows[name]:>11.4g}{margin:>11.4g}{mark}")
    room = [(min(p.headroom.values()), p.corner, min(p.headroom, key=p.headroom.get)) for p in report.predictions]
    least, corner, device = min(room)
    mark = "" if least >= predict.SATURATION_MARGIN else "  unmet"
    lines.append(f"{'headroom':<16}{'>= 50 mV':>12}  {corner:<{column}}{1e3 * least:>9.0f}mV  {device} over the input range and swing{mark}")

    lines += ["", f"{'corner':<{column}}{'I_T uA':>9}{'I6 uA':>9}{'R_Z Ohm':>9}{'C_C pF':>8}{'C_tail fF':>10}"
              f"{'HD3 pair':>10}{'HD3 M6':>9}{'OL gain':>9}{'OL UGF':>8}{'OL PM':>7}"]
    for prediction in report.predictions:
        op, hd3, opened = prediction.op, prediction.hd3, prediction.open_loop
        lines.append(
            f"{prediction.corner:<{column}}{op.i_tail * 1e6:>9.2f}{op.i_out * 1e6:>9.1f}{prediction.rz_ohm:>9.0f}"
            f"{prediction.cc_farad * 1e12:>8.3f}{prediction.slew['c_tail'] * 1e15:>10.0f}"
            f"{predict.decibels(hd3['pair']):>10.1f}{predict.decibels(hd3['stage']):>9.1f}{opened.dc_gain:>9.2f}{opened.ugf:>8.2f}{opened.phase_margin:>7.1f}"
        )
    if report.faults:
        lines += ["", f"{'fault':<20}{'corner':<{column}}{'row':<16}{'value':>9}  caught"]
        for fault, corner, row, value in report.faults:
            caught = "yes" if not spec.row(row).meets(value) else "no"
            lines.append(f"{fault:<20}{corner:<{column}}{row:<16}{value:>9.4g}  {caught}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="truslew predict")
    parser.add_argument("sizing", nargs="?", default="design/ota/sizing.toml")
    parser.add_argument("--limits", default="signoff/ota.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--passives", default="build/passives")
    parser.add_argument("--parasitics", help="parasitics.toml of the extracted layout, whose wiring and well are added")
    parser.add_argument("--no-well", action="store_true", help="leave out the pair's well, as sign-off's netlist does")
    parser.add_argument("--no-faults", action="store_true", help="leave out the fault margins")
    args = parser.parse_args(argv)
    try:
        design, spec = predict.load_inputs(args.sizing, args.limits)
        models = predict.Models.load(args.tables, args.passives, post=args.parasitics is not None)
        wiring = predict.load_parasitics(args.parasitics, with_well=not args.no_well)
        report = evaluate(design, spec, models, faults=not args.no_faults, parasitics=wiring)
    except predict.PredictError as error:
        print(f"truslew predict: {error}", file=sys.stderr)
        return 2
    print(format_report(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
