"""truslew size: the sizing with the least supply current that meets every binding row with our margins.

Device sets are built from design/ota/choices.toml and visited in order of their
nominal supply current. At each corner one operating point is solved per device
set and every R_Z and C_C of the grid is tried on it at once. A candidate leaves
at the first row that misses its target, and HD3, the slowest figure, comes last.
"""

import argparse
import itertools
import math
import multiprocessing
import os
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from truslew import gmid, limits, parasitics, predict, render, report, sizing, well

OUT = "design/ota"
HEADROOM = "headroom"

# corners where rows bind first, so most candidates leave after one or two operating points
FIRST_CORNERS = ("ss_3v0_125c", "ff_3v0_m40c", "ss_3v0_m40c")

# rows of one corner that the screen predicts for every R_Z and C_C at once
SCREENED = ("dc_gain", "ugf", "phase_margin", "slew_rise_phase", "slew_fall_phase", "iq")

# The search stops once the nominal current of the next device sets passes the
# best predicted worst-corner current, which holds while no device set draws less
# at its worst corner than its mirror ratios give. A chosen sizing that breaks
# this by more than the slack below is an error.
NOMINAL_SLACK = 0.02

# M6 is balanced against the mirror at tt with OUT at VCM of 3.3 V, and the
# passives are drawn for their typical values, both at 27 C
NOMINAL_TEMP = 27.0
BALANCE_VDS = 1.65


class SizerError(ValueError):
    pass


# candidates

@dataclass(frozen=True)
class DeviceSet:
    index: int
    i_tail: float
    i_out: float
    pair_l: float
    pair_w: float
    mirror_l: float
    mirror_w: float
    tail_l: float
    stage_l: float

    def nominal(self, choices):
        return choices.ibias_ua + self.i_tail + self.i_out


def device_sets(choices):
    grid = itertools.product(
        choices.i_tail_ua, choices.i_out_ua, choices.lengths["pair"], choices.pair_widths,
        choices.lengths["mirror"], choices.mirror_widths, choices.lengths["tail"], choices.lengths["stage"],
    )
    found = [DeviceSet(index, *values) for index, values in enumerate(grid)]
    return sorted(found, key=lambda item: (item.nominal(choices), item.index))


def passive_grid(choices, models):
    """(R_Z, C_C) of every grid point, drawn to the 5 nm grid from the typical values at 27 C."""
    resistor = models.passives.resistor("typ", NOMINAL_TEMP)
    capacitor = models.passives.capacitor("typ", NOMINAL_TEMP)
    found = []
    for rz_kohm, cc_pf in itertools.product(choices.rz_kohm, choices.cc_pf):
        width = choices.rz_width
        length = _snap((rz_kohm * 1e3 - 2 * resistor.head / width) * width / resistor.sheet)
        minimum = sizing.PASSIVE_MODELS["rz"]["rppd"]["l_min"]
        if length < minimum:
            raise SizerError(f"{choices.path}: compensation.rz_kohm: {rz_kohm:g} kOhm needs a body below {minimum:g} um")
        # square plate: area * s^2 + 4 * perimeter * s = C
        area, perimeter = capacitor.area, capacitor.perimeter
        side = _snap((-4 * perimeter + math.sqrt(16 * perimeter**2 + 4 * area * cc_pf * 1e3)) / (2 * area))
        found.append((sizing.Passive("rppd", rz_kohm * 1e3, width, length), sizing.Passive("cap_cmim", cc_pf, side, side)))
    return found


def _snap(value):
    return round(round(value / sizing.GRID_UM) * sizing.GRID_UM, 6)


def build_design(choices, chosen, models, passives):
    """The sizing of one device set; M6 is as wide as gives the mirror's gate voltage at tt."""
    widths = choices.finger_widths
    per_finger = choices.ibias_ua / choices.bias_fingers

    def mos(name, model, total_w, l, fingers):
        return sizing.Mos(name, model, round(total_w, 6), l, fingers)

    pair_fingers, pair_finger = sizing.split(chosen.pair_w, widths, sizing.finger_step("ota_pair"))
    mirror_fingers, mirror_finger = sizing.split(chosen.mirror_w, widths, sizing.finger_step("ota_mirror"))
    tail = round(chosen.i_tail / per_finger)
    out = round(chosen.i_out / per_finger)
    bias_w = choices.bias_finger
    devices = {
        "M1": mos("M1", "sg13_hv_pmos", chosen.pair_w, chosen.pair_l, pair_fingers),
        "M2": mos("M2", "sg13_hv_pmos", chosen.pair_w, chosen.pair_l, pair_fingers),
        "M3": mos("M3", "sg13_hv_nmos", chosen.mirror_w, chosen.mirror_l, mirror_fingers),
        "M4": mos("M4", "sg13_hv_nmos", chosen.mirror_w, chosen.mirror_l, mirror_fingers),
        "M5": mos("M5", "sg13_hv_pmos", bias_w * tail, chosen.tail_l, tail),
        "M7": mos("M7", "sg13_hv_pmos", bias_w * out, chosen.tail_l, out),
        "M8": mos("M8", "sg13_hv_pmos", bias_w * choices.bias_fingers, chosen.tail_l, choices.bias_fingers),
    }

    # M6 fingers for the mirror's gate voltage at the stage current, with OUT at VCM
    mirror = predict.Device(devices["M3"], models.table("sg13_hv_nmos", "tt"), NOMINAL_TEMP)
    vgs = mirror.diode(chosen.i_tail / 2 * 1e-6)
    best = None
    for width in sorted(widths, reverse=True):
        probe = predict.Device(sizing.Mos("M6", "sg13_hv_nmos", width, chosen.stage_l, 1), models.table("sg13_hv_nmos", "tt"), NOMINAL_TEMP)
        count = max(1, round(chosen.i_out * 1e-6 / probe.current(vgs, BALANCE_VDS)))
        error = abs(count * probe.current(vgs, BALANCE_VDS) - chosen.i_out * 1e-6)
        if best is None or error < best[0] - 1e-12:
            best = (error, count, width)
    _, count, width = best
    devices["M6"] = mos("M6", "sg13_hv_nmos", width * count, chosen.stage_l, count)

    rz, cc = passives
    return sizing.Sizing(
        choices.path, choices.kit, choices.cell, choices.ibias_ua, chosen.i_tail, chosen.i_out,
        {name: devices[name] for name in sizing.DEVICE_NAMES}, rz, cc,
    )



# targets

@dataclass(frozen=True)
class Target:
    """A binding row moved inward by our margin; the specification's limit stays as it is."""

    row: limits.Row
    margin: float

    @property
    def name(self):
        return self.row.name

    @property
    def bound(self):
        if self.row.minimum is not None:
            return self.row.minimum + self.margin
        return self.row.maximum - self.margin

    def meets(self, values):
        values = np.asarray(values, dtype=float)
        inside = np.isfinite(values)
        if self.row.minimum is not None:
            inside &= values >= self.row.minimum + self.margin
        if self.row.maximum is not None:
            inside &= values <= self.row.maximum - self.margin
        return inside

    def slack(self, values):
        """Distance beyond the target, negative when missed, in units of the limit."""
        values = np.asarray(values, dtype=float)
        limit = self.row.minimum if self.row.minimum is not None else self.row.maximum
        sign = 1.0 if self.row.minimum is not None else -1.0
        return np.where(np.isfinite(values), sign * (values - self.bound) / abs(limit), -np.inf)

    def worse(self, a, b):
        """The worse of two arrays of values, NaN counting as worst."""
        a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
        if self.row.minimum is not None:
            picked = np.fmin(a, b)
        else:
            picked = np.fmax(a, b)
        return np.where(np.isnan(a) | np.isnan(b), np.nan, picked)

    def better(self, a, b):
        if np.isnan(a):
            return b
        if np.isnan(b):
            return a
        return max(a, b) if self.row.minimum is not None else min(a, b)


def targets(spec, choices):
    found = {row.name: Target(row, choices.margins[row.name]) for row in spec.rows}
    found[HEADROOM] = Target(limits.Row(HEADROOM, "", "mV", 1e3 * predict.SATURATION_MARGIN, None), 0.0)
    return found


def corner_order(spec):
    """The specification's corners, those where rows bind first, and then the corners of our own configuration."""
    theirs = [corner for corner in spec.corners if not corner.own]
    first = [corner for name in FIRST_CORNERS for corner in theirs if corner.name == name]
    return first + [corner for corner in theirs if corner not in first], [corner for corner in spec.corners if corner.own]


# one device set

@dataclass
class Outcome:
    """What one device set gave: its chosen candidate if any, and the figures for a report."""

    device_set: DeviceSet
    candidates: int
    design: object = None
    predictions: list = None
    iq: float = math.inf
    least: float = -math.inf
    passive: int = -1
    refused: str = ""
    met: dict = field(default_factory=dict)
    best: dict = field(default_factory=dict)


def rank(outcome):
    """Least worst-corner supply current first, then the larger least margin, then the grid order."""
    return (outcome.iq, -outcome.least, outcome.device_set.index, outcome.passive)


def better(candidate, best):
    return best is None or rank(candidate) < rank(best)


def choose(best, outcomes):
    """The best of the outcomes that hold a candidate meeting every row, and the best so far."""
    for outcome in outcomes:
        if outcome.design is not None and better(outcome, best):
            best = outcome
    return best


def evaluate(chosen, choices, spec, models, grid, goals, wiring=None, wells=None):
    """Screen every R_Z and C_C of the grid on one device set, corner by corner.

    wiring is parasitics.toml, added unscaled; wells gives the pair's drawn well by (width, length).
    """
    count = len(grid)
    outcome = Outcome(chosen, count)
    names = list(goals)
    worst = {name: np.full(count, np.nan) for name in names}
    seen = {name: np.zeros(count, dtype=bool) for name in names}
    alive = np.ones(count, dtype=bool)
    models_at = []
    own_models = {}

    def record(name, values, where):
        values = np.broadcast_to(np.asarray(values, dtype=float), (count,))
        first = where & ~seen[name]
        worst[name] = np.where(first, values, np.where(where, goals[name].worse(worst[name], values), worst[name]))
        seen[name] |= where

    def close(reason):
        outcome.refused = reason
        for name in names:
            if seen[name].any():
                outcome.met[name] = bool(np.any(seen[name] & goals[name].meets(worst[name])))
                values = worst[name][seen[name]]
                best = np.nan
                for value in values:
                    best = goals[name].better(best, value)
                outcome.best[name] = float(best)
        return outcome

    try:
        design = build_design(choices, chosen, models, grid[0])
    except predict.PredictError as error:
        return close(f"M6: {error}")

    well_um = None if wiring is None else wells[chosen.pair_w, chosen.pair_l]
    theirs, ours = corner_order(spec)
    for corner in theirs:
        try:
            model = predict.CornerModel(design, models, corner, wiring, well_um)
            gain = model.dc_gain()
        except predict.PredictError as error:
            return close(f"{corner.name}: {error}")
        models_at.append(model)
        record("iq", model.iq, alive)
        record("dc_gain", gain, alive)
        if not (goals["iq"].meets(model.iq) and goals["dc_gain"].meets(gain)):
            return close(f"{corner.name}: {'iq' if not goals['iq'].meets(model.iq) else 'dc_gain'}")

        try:
            room = 1e3 * min(model.headroom.values())
        except predict.PredictError as error:
            return close(f"{corner.name}: {error}")
        record(HEADROOM, room, alive)
        if not goals[HEADROOM].meets(room):
            return close(f"{corner.name}: headroom")

        index = np.flatnonzero(alive)
        values = [model.passive_values(*grid[number]) for number in index]
        rz = np.array([value[0] for value in values])
        cc = np.array([value[1] for value in values])
        try:
            loop = model.loops(rz, cc)
            bounds = model.slew_bounds(cc)
        except predict.PredictError as error:
            return close(f"{corner.name}: {error}")
        # the slewing phases only by their upper bounds here, the full model comes with HD3
        rows = {"dc_gain": loop[0], "ugf": loop[1], "phase_margin": loop[2], **bounds}
        passing = np.ones(len(index), dtype=bool)
        for name, array in rows.items():
            full = np.full(count, np.nan)
            full[index] = array
            record(name, full, alive)
            passing &= goals[name].meets(array)
        alive[index[~passing]] = False
        if not alive.any():
            return close(f"{corner.name}: loop or slew")

    # most margin first, then HD3 at every corner and the full prediction, and the corners of our own last
    index = np.flatnonzero(alive)
    # only the rows that the screen predicted; the others would read as missed everywhere
    screened = [name for name in names if name != "hd3" and seen[name][index].all()]
    least = np.min([goals[name].slack(worst[name][index]) for name in screened], axis=0)
    order = sorted(range(len(index)), key=lambda position: (-least[position], index[position]))
    refusal = "hd3"
    for position in order:
        number = int(index[position])
        candidate = replace(design, rz=grid[number][0], cc=grid[number][1])
        hd3 = []
        try:
            predictions = full_predictions(candidate, models_at, goals, hd3)
        except predict.PredictError:
            predictions = None
        for value in hd3:
            record("hd3", value, np.arange(count) == number)
        if predictions is None:
            continue
        try:
            added = own_predictions(candidate, ours, own_models, goals, (models, wiring, well_um))
        except predict.PredictError as error:
            return close(f"{error}")
        for rows in added:
            for name, value in rows.items():
                record(name, value, np.arange(count) == number)
        missed = [name for name, value in added[-1].items() if not goals[name].meets(value)] if added else []
        if missed:
            refusal = f"{added[-1].prediction.corner}: {missed[0]}"
            continue
        predictions = predictions + [rows.prediction for rows in added]
        outcome.design = candidate
        outcome.predictions = predictions
        outcome.iq = max(prediction.rows["iq"] for prediction in predictions)
        outcome.least = float(least[position])
        outcome.passive = number
        return close("")
    return close(refusal)


def full_predictions(design, models_at, goals, hd3):
    """The predictor's own figures at every corner, or None at the first row that misses.

    The slew model comes first, then HD3, corner by corner, and each HD3 value is
    appended to hd3 for the report.
    """
    found = []
    for model in models_at:
        rz_ohm, cc_farad = model.passive_values(design.rz, design.cc)
        ugf = model.loops(rz_ohm, cc_farad)[1][0]
        slew = model.slew(rz_ohm, cc_farad, ugf)
        if not all(goals[name].meets(slew[name]) for name in predict.SLEW_ROWS):
            return None
    for model in models_at:
        rz_ohm, cc_farad = model.passive_values(design.rz, design.cc)
        hd3.append(predict.decibels(model.hd3(rz_ohm, cc_farad)["total"]))
        if not goals["hd3"].meets(hd3[-1]):
            return None
    for model in models_at:
        prediction = model.prediction(design.rz, design.cc)
        for name, value in prediction.rows.items():
            if not goals[name].meets(value):
                return None
        found.append(prediction)
    return found


class OwnRows(dict):
    """The rows and headroom of one corner of our own, and the prediction that gave them."""

    def __init__(self, prediction):
        super().__init__(prediction.rows, **{HEADROOM: 1e3 * min(prediction.headroom.values())})
        self.prediction = prediction


def own_predictions(design, corners, models_at, goals, inputs):
    """The full prediction at each corner of our own, kept per device set, up to the first that misses a target."""
    models, wiring, well_um = inputs
    found = []
    for corner in corners:
        try:
            if corner.name not in models_at:
                models_at[corner.name] = predict.CornerModel(design, models, corner, wiring, well_um)
            rows = OwnRows(models_at[corner.name].prediction(design.rz, design.cc))
        except predict.PredictError as error:
            raise predict.PredictError(f"{corner.name}: {error}") from None
        found.append(rows)
        if not all(goals[name].meets(value) for name, value in rows.items()):
            break
    return found


# the search

_shared = {}


def _evaluate_shared(chosen):
    return evaluate(chosen, **_shared)


@dataclass
class Search:
    best: Outcome
    sets: int
    candidates: int
    outcomes: list


def search(choices, spec, models, jobs=1, progress=None, wiring=None, wells=None):
    grid = passive_grid(choices, models)
    goals = targets(spec, choices)
    sets = device_sets(choices)
    _shared.update(choices=choices, spec=spec, models=models, grid=grid, goals=goals, wiring=wiring, wells=wells)
    best = None
    evaluated = []
    pool = multiprocessing.get_context("fork").Pool(jobs) if jobs > 1 else None
    try:
        for nominal, level in itertools.groupby(sets, key=lambda item: item.nominal(choices)):
            if best is not None and nominal > best.iq:
                break
            level = list(level)
            outcomes = pool.map(_evaluate_shared, level, chunksize=8) if pool else [_evaluate_shared(item) for item in level]
            evaluated += outcomes
            best = choose(best, outcomes)
            if progress:
                found = f"{best.iq:.1f} uA" if best else "none"
                candidates = sum(outcome.candidates for outcome in evaluated)
                progress(f"{nominal:g} uA nominal: {len(evaluated)} of {len(sets)} device sets, {candidates} candidates, best {found}")
    finally:
        if pool:
            pool.close()
            pool.join()
        _shared.clear()
    if best is not None and best.iq < best.device_set.nominal(choices) * (1 - NOMINAL_SLACK):
        raise SizerError(
            f"the chosen sizing draws {best.iq:.1f} uA at its worst corner, below its nominal"
            f" {best.device_set.nominal(choices):g} uA, so the search's bound on current does not hold"
        )
    return Search(best, len(evaluated), sum(outcome.candidates for outcome in evaluated), evaluated)


def unmet_rows(outcomes, goals):
    """Rows that no candidate met wherever it was predicted, each with its best figure."""
    found = []
    for name, goal in goals.items():
        tried = [outcome for outcome in outcomes if name in outcome.met]
        if not tried or any(outcome.met[name] for outcome in tried):
            continue
        best = np.nan
        for outcome in tried:
            best = goal.better(best, outcome.best[name])
        found.append((name, best, goal))
    return found


def write(result, spec, choices, models, out, wiring=None):
    best = result.best
    faults = report.fault_margins(best.design, models, spec, wiring)
    text = sizing.to_text(best.design, best.predictions, spec, faults, result.sets, result.candidates)
    try:
        target = sizing.save(text, out)
    except sizing.SizingError as error:
        raise SizerError(f"the chosen sizing does not load: {error}") from None
    return [target] + render.write(sizing.load(target), out), faults


# the layout's parasitics

def pair_wells(choices, models, grid, folder):
    """(area um2, perimeter um) of the pair's drawn n-well for every pair width and length of the choices."""
    from truslew.layout.__main__ import build
    from truslew.layout.builder import LayoutError

    found = {}
    first = {name: values[0] for name, values in choices.lengths.items()}
    for pair_w, pair_l in itertools.product(choices.pair_widths, choices.lengths["pair"]):
        chosen = DeviceSet(-1, choices.i_tail_ua[0], choices.i_out_ua[0], pair_l, pair_w, first["mirror"],
                           choices.mirror_widths[0], first["tail"], first["stage"])
        try:
            design = build_design(choices, chosen, models, grid[0])
            gds = build(design, Path(folder) / f"pair_{pair_w:g}_{pair_l:g}", ["ota_pair"])[0]
            drawn = well.well_of_gds(gds)
        except (predict.PredictError, LayoutError, well.WellError, OSError) as error:
            raise SizerError(f"the pair's well at {pair_w:g}/{pair_l:g} um: {error}") from None
        found[pair_w, pair_l] = (drawn.area_um2, drawn.perimeter_um)
    return found


def drawn_sizing(path, wiring):
    """The sizing at path if parasitics.toml was extracted from its layout, else None."""
    try:
        design = sizing.load(path)
    except sizing.SizingError:
        return None
    return design if parasitics.drawn_table(design) == wiring.drawn else None


def drawn_predictions(design, spec, models, goals, wiring):
    """The drawn sizing's predictions at every corner with its own parasitics, or None at the first missed target."""
    found = []
    for corner in spec.corners:
        prediction = predict.CornerModel(design, models, corner, wiring).prediction(design.rz, design.cc)
        rows = dict(prediction.rows, **{HEADROOM: 1e3 * min(prediction.headroom.values())})
        if not all(goals[name].meets(rows[name]) for name in goals):
            return None
        found.append(prediction)
    return found


def search_counts(path):
    """device_sets and candidates of the search that found the sizing at path."""
    try:
        table = tomllib.loads(Path(path).read_text())["search"]
        return int(table["device_sets"]), int(table["candidates"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizerError(f"{path}: no search counts to keep ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="truslew size")
    parser.add_argument("--choices", default=sizing.CHOICES)
    parser.add_argument("--limits", default="signoff/ota.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--passives", default="build/passives")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--parasitics", default=parasitics.OUT, help="the extracted layout's wiring, added to every candidate")
    parser.add_argument("--schematic", action="store_true", help="size on the schematic, without parasitics")
    parser.add_argument("--drawn", default="design/ota/sizing.toml", help="the sizing that the layout was drawn from")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    def say(message):
        print(f"truslew size: {message}", file=sys.stderr, flush=True)

    kept = None
    try:
        spec = limits.load(args.limits)
        choices = sizing.load_choices(args.choices, spec)
        wiring = None if args.schematic else predict.load_parasitics(args.parasitics)
        models = predict.Models.load(args.tables, args.passives, post=wiring is not None)
        sizing.check_lengths(choices, models)
        predict.check_rows(spec)
        goals = targets(spec, choices)

        # the drawn sizing stays while it meets every target with its own parasitics, so the loop ends
        drawn = None if wiring is None else drawn_sizing(args.drawn, wiring)
        if drawn is not None:
            kept = drawn_predictions(drawn, spec, models, goals, wiring)
            if kept is None:
                say(f"the drawn sizing of {args.drawn} misses a target with its own parasitics; searching")
        elif wiring is not None:
            say(f"{args.parasitics} was not extracted from {args.drawn}; searching")

        if kept is not None:
            counts = search_counts(args.drawn)
            outcome = Outcome(None, 0, drawn, kept, max(prediction.rows["iq"] for prediction in kept))
            result = Search(outcome, *counts, [])
        else:
            wells = None
            if wiring is not None:
                with tempfile.TemporaryDirectory() as scratch:
                    wells = pair_wells(choices, models, passive_grid(choices, models), scratch)
            result = search(choices, spec, models, jobs=max(1, args.jobs), progress=say, wiring=wiring, wells=wells)
    except (SizerError, sizing.SizingError, limits.LimitsError, predict.PredictError, gmid.TableError) as error:
        say(str(error))
        return 2

    if result.best is None:
        goals = targets(spec, choices)
        say(f"no candidate meets every row; {result.candidates} candidates in {result.sets} device sets")
        for name, best, goal in unmet_rows(result.outcomes, goals):
            unit = goal.row.unit
            say(f"{name} never met: best {sizing.number_text(best)} {unit} against a target of {sizing.number_text(goal.bound)} {unit}")
        return 1

    try:
        written, faults = write(result, spec, choices, models, args.out, wiring)
    except (SizerError, predict.PredictError) as error:
        say(str(error))
        return 2
    best = result.best
    for name, (corner, margin) in sizing.setting_corners(spec, best.predictions).items():
        say(f"{name}: margin {sizing.number_text(margin)} {spec.row(name).unit} at {corner}")
    if kept is not None:
        say(f"kept the drawn sizing of {args.drawn}, {best.iq:.1f} uA at its worst corner with its own parasitics")
        for path in written:
            print(path)
        return 0
    say(f"chose device set {best.device_set.index} with R_Z {best.design.rz.value:g} Ohm and C_C {best.design.cc.value:g} pF,"
        f" {best.iq:.1f} uA at its worst corner, from {result.candidates} candidates in {result.sets} device sets")
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
