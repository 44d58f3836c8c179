"""The slew laws of truslew predict held against the slew bench on many sizings, corner by corner."""

import argparse
import csv
import dataclasses
import functools
import io
import json
import random
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from truslew import compare, limits, pending, predict, render, report, sizer, sizing, spice
from variant import CONFIG, ROOT, StudyError, from_root, load_config, read_figures, run_study, signoff, write_variant

BENCH = "slew"
CHOSEN = "design/ota/sizing.toml"
FIRST_CUT = "tests/cases/sizing_first_cut.toml"
LIMITS = "signoff/ota.toml"
PENDING = "signoff/pending"
OUT = "build/slew_study"
TABLE = "doc/slew_study.csv"
JOBS = 4

# the drawn set
SEED = 4
DRAWS = 8
REDRAWS = 40
FEW_CORNERS = ("tt", "ss_3v0_125c", "ff_3v0_m40c")

# predicted row: figure that the bench prints
FIGURES = {
    "slew_rise": "sr_rise_vus",
    "slew_fall": "sr_fall_vus",
    "slew_rise_phase": "sr_rise_phase_vus",
    "slew_fall_phase": "sr_fall_phase_vus",
}

# off-target variants of the chosen sizing
# the pair four times as long as chosen
PAIR_L_FACTOR = 4.0
CC_FACTOR = 2.0
LEAST_MOVE = 0.30
MOVED_ROWS = ("ugf", "slew_rise", "slew_fall")

MISS = "slew-law"
NAME = re.compile(r"\w+")


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    design: sizing.Sizing
    corners: tuple
    source: str


class Study:
    """Paths of one sizing's files under the study folder."""

    def __init__(self, out, case):
        self.case = case
        self.folder = Path(out) / case.name

    @property
    def sizing(self):
        return self.folder / "sizing.toml"

    @property
    def config(self):
        return self.folder / "signoff.toml"

    @property
    def log(self):
        return self.folder / f"{BENCH}.log"

    @property
    def runs(self):
        return self.folder / "sim"


# the drawn set

def device_grids(choices):
    """The grid of each field of a device set, in the order of sizer.DeviceSet."""
    grids = {
        "i_tail": choices.i_tail_ua,
        "i_out": choices.i_out_ua,
        "pair_l": choices.lengths["pair"],
        "pair_w": choices.pair_widths,
        "mirror_l": choices.lengths["mirror"],
        "mirror_w": choices.mirror_widths,
        "tail_l": choices.lengths["tail"],
        "stage_l": choices.lengths["stage"],
    }
    fields = [field.name for field in dataclasses.fields(sizer.DeviceSet)][1:]
    if list(grids) != fields:
        raise StudyError(f"sizer.DeviceSet has the fields {', '.join(fields)}, the study draws {', '.join(grids)}")
    return grids


def grid_index(grids, values):
    """The index that sizer.device_sets gives the same values."""
    index = 0
    for name, grid in grids.items():
        index = index * len(grid) + grid.index(values[name])
    return index


def draw(choices, models, spec, seed=SEED, count=DRAWS, corners=FEW_CORNERS):
    """count sizings from the grids of choices.toml, and the draws that were thrown away with their reasons."""
    rng = random.Random(seed)
    grids = device_grids(choices)
    passives = sizer.passive_grid(choices, models)
    drawn, redrawn, seen = [], [], set()
    while len(drawn) < count:
        values = {name: rng.choice(grid) for name, grid in grids.items()}
        rz, cc = rng.choice(passives)
        chosen = sizer.DeviceSet(grid_index(grids, values), **values)
        try:
            if (chosen.index, rz, cc) in seen:
                raise predict.PredictError("drawn before")
            seen.add((chosen.index, rz, cc))
            design = sizer.build_design(choices, chosen, models, (rz, cc))
            for corner in corners:
                predict.CornerModel(design, models, spec.corner(corner))
        except predict.PredictError as error:
            redrawn.append((chosen, rz, cc, str(error)))
            if len(redrawn) > REDRAWS:
                raise StudyError(f"{len(redrawn)} draws of seed {seed} were thrown away, more than {REDRAWS}; "
                                 f"the last: {error}") from None
            continue
        source = (f"draw {len(drawn) + 1} of seed {seed}: device set {chosen.index}, "
                  f"R_Z {rz.value / 1e3:g} kOhm, C_C {cc.value:g} pF")
        drawn.append(Case(f"drawn_{len(drawn) + 1}", design, tuple(corners), source))
    return drawn, redrawn


# variants of the chosen sizing

def tail_halved(design):
    halved = report.halved_tail(design)
    return dataclasses.replace(halved, i_tail_ua=design.i_tail_ua / 2)


def cc_scaled(design, factor=CC_FACTOR):
    cc = dataclasses.replace(design.cc, w=round(design.cc.w * factor, 6), value=design.cc.value * factor)
    return dataclasses.replace(design, cc=cc)


def pair_length(design, factor=PAIR_L_FACTOR):
    devices = dict(design.devices)
    for name in ("M1", "M2"):
        devices[name] = dataclasses.replace(devices[name], l=round(devices[name].l * factor, 6))
    return dataclasses.replace(design, devices=devices)


def variants(chosen, corners=FEW_CORNERS):
    m5, cc, pair = chosen.devices["M5"], chosen.cc, chosen.devices["M1"]
    return [
        Case("tail_halved", tail_halved(chosen), tuple(corners),
             f"{CHOSEN} with M5 at {m5.fingers // 2} of {m5.fingers} fingers (I_T {chosen.i_tail_ua / 2:g} uA)"),
        Case("cc_doubled", cc_scaled(chosen), tuple(corners),
             f"{CHOSEN} with C_C at {cc.value * CC_FACTOR:g} pF in place of {cc.value:g} pF"),
        Case("pair_long", pair_length(chosen), tuple(corners),
             f"{CHOSEN} with the pair's L at {pair.l * PAIR_L_FACTOR:g} um in place of {pair.l:g} um"),
    ]


def predicted_rows(design, models, corner):
    return predict.predict_corner(design, models, corner).rows


def moves(chosen, case, models, spec):
    """The largest relative move of UGF or slew at each corner of the case."""
    found = {}
    for name in case.corners:
        corner = spec.corner(name)
        try:
            before, after = predicted_rows(chosen, models, corner), predicted_rows(case.design, models, corner)
        except predict.PredictError as error:
            raise StudyError(f"{case.name} at {name}: {error}") from None
        found[name] = max(abs(after[row] / before[row] - 1) for row in MOVED_ROWS)
        if not found[name] >= LEAST_MOVE:
            raise StudyError(f"{case.name} moves UGF and slew by no more than {100 * found[name]:.1f} % at {name}, "
                             f"less than {100 * LEAST_MOVE:g} %")
    return found


def load_sizing(path):
    try:
        return sizing.load(ROOT / path)
    except sizing.SizingError as error:
        raise StudyError(str(error)) from None


def study_set(models, spec, choices):
    """Every sizing of the study, the thrown-away draws and each variant's moves."""
    every = tuple(corner.name for corner in spec.corners)
    chosen = load_sizing(CHOSEN)
    cases = [Case("chosen", chosen, every, CHOSEN), Case("first_cut", load_sizing(FIRST_CUT), every, FIRST_CUT)]
    drawn, redrawn = draw(choices, models, spec)
    try:
        changed = variants(chosen)
    except predict.PredictError as error:
        raise StudyError(f"{CHOSEN}: {error}") from None
    moved = {case.name: moves(chosen, case, models, spec) for case in changed}
    return cases + drawn + changed, redrawn, moved


def describe(design):
    devices = design.devices
    m6 = devices["M6"]
    return (f"I_T {design.i_tail_ua:g} uA, I6 {design.i_out_ua:g} uA, "
            f"pair {devices['M1'].w:g}/{devices['M1'].l:g}, mirror {devices['M3'].w:g}/{devices['M3'].l:g}, "
            f"tail L {devices['M5'].l:g}, M6 {m6.w:g}/{m6.l:g} on {m6.fingers}, "
            f"R_Z {design.rz.value / 1e3:g} kOhm, C_C {design.cc.value:g} pF")


# sizing files

def _number(value):
    return repr(round(float(value), 6))


def sizing_text(design, source):
    lines = [f"# Generated by benches/slew_study.py from {source}; do not edit.", "",
             f'kit = "{design.kit}"', f'cell = "{design.cell}"', "",
             "[bias]", f"ibias_ua = {_number(design.ibias_ua)}", f"i_tail_ua = {_number(design.i_tail_ua)}",
             f"i_out_ua = {_number(design.i_out_ua)}", ""]
    for name in sizing.DEVICE_NAMES:
        mos = design.devices[name]
        lines += [f"[device.{name}]", f'model = "{mos.model}"', f"w = {_number(mos.w)}", f"l = {_number(mos.l)}",
                  f"fingers = {mos.fingers}", ""]
    for key, unit, passive in (("rz", "ohm", design.rz), ("cc", "pf", design.cc)):
        lines += [f"[{key}]", f'model = "{passive.model}"', f"{unit} = {_number(passive.value)}",
                  f"w = {_number(passive.w)}", f"l = {_number(passive.l)}", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def write_case(study):
    """The case's sizing.toml and ota netlist; the netlist is rendered from the file as loaded back."""
    try:
        target = sizing.save(sizing_text(study.case.design, study.case.source), study.folder)
        render.write(sizing.load(target), study.folder, cells=["ota"])
    except sizing.SizingError as error:
        raise StudyError(f"{study.case.name}: {error}") from None
    except OSError as error:
        raise StudyError(f"{study.folder}: {error.strerror}") from None
    return target


# predictions

def default_predictor(models):
    return functools.partial(predict.predict, models=models)


def predictor_name(predictor):
    function = getattr(predictor, "func", predictor)
    return f"{function.__module__}.{function.__qualname__}"


def predicted(study, predictor, limits_path):
    where = from_root(study.sizing)
    try:
        values = predictor(str(study.sizing), str(limits_path), corners=list(study.case.corners))
    except predict.PredictError as error:
        raise StudyError(f"truslew predict on {where}: {error}") from None
    try:
        compare.check_predictions(values, study.case.corners, list(FIGURES), where)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    return {corner: {row: float(values[corner][row]) for row in FIGURES} for corner in study.case.corners}


# bench runs

def bench_figures(output, corners, where):
    """{corner: {row: value}} from the lines that signoff sim printed."""
    found = {}
    for corner in corners:
        try:
            printed = read_figures(output, BENCH, corner, list(FIGURES.values()))
        except StudyError as error:
            raise StudyError(f"{error} (see {where})") from None
        found[corner] = {row: printed[name] for row, name in FIGURES.items()}
    return found


def measure(study, config):
    """Every corner of one sizing in one call of signoff sim, whose runs take one core."""
    variant = write_variant(config, study.config, f"{config.name}-study-{study.case.name}", table="library",
                            keys={"schematic": f"{from_root(study.folder)}/{{cell}}.spice"})
    arguments = ["sim", from_root(variant), BENCH, "--corner", ",".join(study.case.corners), "--schematic",
                 "-j", "1", "--out", from_root(study.runs)]
    done, last = signoff(arguments, study.log)

    # A missed row exits 1 and still prints its figures.
    if done.returncode not in (0, 1):
        raise StudyError(f"signoff {' '.join(arguments)} exited {done.returncode}: {last}")
    return bench_figures(done.stdout, study.case.corners, from_root(study.log))


# comparison

def case_name(sizing_name, corner, figure):
    return f"{MISS}-{sizing_name}-{corner}-{figure}"


@dataclasses.dataclass(frozen=True)
class Result:
    sizing: str
    corner: str
    row: compare.Row
    status: str


def judge(name, corner, guess, bench, keys):
    results = []
    for figure in FIGURES:
        try:
            [row] = compare.compare({figure: guess[figure]}, {figure: bench[figure]}, [figure])
        except spice.SpiceError as error:
            raise StudyError(f"{name} at {corner}: {figure}: {error}") from None
        if row.passed:
            status = "pass"
        elif pending.is_listed(keys, case_name(name, corner, figure)):
            status = "listed miss"
        else:
            status = "miss"
        results.append(Result(name, corner, row, status))
    return results


def difference(result):
    return compare.shown_difference(result.row)[0]


def format_table(results):
    column = max([14] + [len(result.corner) + 2 for result in results])
    lines = [f"{'sizing':<13}{'corner':<{column}}{'figure':<17}{'predicted':>10}{'bench':>10}{'difference':>13}  result"]
    for result in results:
        row = result.row
        lines.append(f"{result.sizing:<13}{result.corner:<{column}}{row.name:<17}{row.predicted:>10.4g}{row.simulated:>10.4g}"
                     f"{difference(result):>+11.2f} %  {result.status}")
    return "\n".join(lines)


def summary(results):
    lines = []
    for figure in FIGURES:
        picked = [result for result in results if result.row.name == figure]
        worst = max(picked, key=lambda result: abs(difference(result)))
        median = statistics.median(abs(difference(result)) for result in picked)
        lines.append(f"{figure}: median error {median:.2f} %, worst {difference(worst):+.2f} % "
                     f"({worst.sizing} at {worst.corner}), {sum(r.status != 'pass' for r in picked)} of "
                     f"{len(picked)} outside {100 * worst.row.tolerance:g} %")
    return lines


def table_text(results, lines, seed, name):
    text = io.StringIO()
    text.write(f"# Generated by benches/slew_study.py with sizing seed {seed} and the predictor {name}; do not edit.\n")
    for line in lines:
        text.write(f"# {line}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["sizing", "corner", "figure", "predicted_vus", "bench_vus", "difference_pct", "result"])
    for result in results:
        row = result.row
        writer.writerow([result.sizing, result.corner, row.name, f"{row.predicted:.5g}", f"{row.simulated:.5g}",
                         f"{difference(result):+.2f}", result.status])
    return text.getvalue()


def figures_json(studies, measured, seed):
    sizings = {}
    for study in studies:
        case = study.case
        sizings[case.name] = {
            "path": from_root(study.sizing),
            "source": case.source,
            "parameters": describe(case.design),
            "corners": {corner: {FIGURES[row]: value for row, value in measured[case.name][corner].items()}
                        for corner in case.corners},
        }
    return json.dumps({"seed": seed, "bench": BENCH, "sizings": sizings}, indent=1) + "\n"


# the study

def print_set(cases, redrawn, moved):
    for case in cases:
        print(f"{case.name:<12} {len(case.corners)} corners  {describe(case.design)}")
        print(f"{'':<12} {case.source}")
    print(f"{len(redrawn)} draws thrown away" + (":" if redrawn else ""))
    for chosen, rz, cc, reason in redrawn:
        print(f"  device set {chosen.index}, R_Z {rz.value / 1e3:g} kOhm, C_C {cc.value:g} pF: {reason}")
    for name, found in moved.items():
        print(f"{name} moves UGF or slew by " + ", ".join(f"{100 * value:.0f} % at {corner}" for corner, value in found.items()))


def run(args, predictor=None):
    start = time.monotonic()
    if args.jobs < 1:
        raise StudyError(f"--jobs {args.jobs}: at least one run at a time")

    # inputs
    try:
        spec = limits.load(ROOT / args.limits)
        choices = sizing.load_choices(ROOT / sizing.CHOICES, spec)
        models = predict.Models.load(ROOT / args.tables, ROOT / args.passives)
        keys = pending.keys(ROOT / args.pending)
    except (limits.LimitsError, sizing.SizingError, predict.PredictError, pending.PendingError) as error:
        raise StudyError(str(error)) from None
    missing = [name for name in FEW_CORNERS if name not in {corner.name for corner in spec.corners}]
    if missing:
        raise StudyError(f"{args.limits} has no corner {missing[0]}")

    cases, redrawn, moved = study_set(models, spec, choices)
    print_set(cases, redrawn, moved)
    for case in cases:
        if not NAME.fullmatch(case.name):
            raise StudyError(f"the sizing name {case.name!r} cannot name a pending row")
    if args.dry_run:
        return

    config = load_config(args.config)
    deck = next((bench.get("deck") for bench in config.settings.get("bench", []) if bench.get("name") == BENCH), None)
    if deck is None:
        raise StudyError(f"{from_root(config.path)} has no bench {BENCH}")
    if not (ROOT / deck).is_file():
        raise StudyError(f"{deck}: no such deck, run `make benches`")

    # sizings and predictions, all before the first run
    predictor = predictor or default_predictor(models)
    studies = [Study(ROOT / args.out, case) for case in cases]
    for study in studies:
        write_case(study)
    guesses = {study.case.name: predicted(study, predictor, ROOT / args.limits) for study in studies}

    # bench runs, the sizings with most corners first
    jobs = min(args.jobs, len(studies))
    order = sorted(studies, key=lambda study: -len(study.case.corners))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {study.case.name: pool.submit(measure, study, config) for study in order}
        try:
            measured = {name: future.result() for name, future in futures.items()}
        except StudyError:
            pool.shutdown(cancel_futures=True)
            raise

    results = []
    for study in studies:
        name = study.case.name
        for corner in study.case.corners:
            results += judge(name, corner, guesses[name][corner], measured[name][corner], keys)

    # report
    lines = summary(results)
    print()
    print(format_table(results))
    print()
    for line in lines:
        print(line)
    for result in results:
        key = pending.miss_key(case_name(result.sizing, result.corner, result.row.name))
        if result.status == "pass" and key in keys:
            print(f"note: {key} passes, so its row can leave {args.pending}")
    try:
        (ROOT / args.csv).parent.mkdir(parents=True, exist_ok=True)
        (ROOT / args.csv).write_text(table_text(results, lines, SEED, predictor_name(predictor)))
        if args.figures:
            (ROOT / args.figures).write_text(figures_json(studies, measured, SEED))
    except OSError as error:
        raise StudyError(f"{error.filename}: {error.strerror}") from None
    runs = sum(len(study.case.corners) for study in studies)
    print(f"{runs} {BENCH} runs on {len(studies)} sizings, {jobs} at a time, in {time.monotonic() - start:.0f} s")

    missed = [result for result in results if result.status == "miss"]
    if missed:
        first = pending.miss_key(case_name(missed[0].sizing, missed[0].corner, missed[0].row.name))
        count = "1 miss is" if len(missed) == 1 else f"{len(missed)} misses are"
        raise StudyError(f"{count} not listed in {args.pending}, the first {first}")


def main(argv=None, predictor=None):
    parser = argparse.ArgumentParser(prog="benches/slew_study.py")
    parser.add_argument("--dry-run", action="store_true", help="print the set of sizings and stop")
    parser.add_argument("--out", default=OUT, help=f"folder for sizings, netlists, configurations and logs (default {OUT})")
    parser.add_argument("--csv", default=TABLE, help=f"the table of every comparison (default {TABLE})")
    parser.add_argument("--figures", help="also write the bench figures of every sizing as JSON")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs at a time, one core each (default {JOBS})")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--passives", default="build/passives")
    parser.add_argument("--config", default=CONFIG, help=f"sign-off configuration from the root (default {CONFIG})")
    return run_study(parser, lambda args: run(args, predictor), argv)


if __name__ == "__main__":
    sys.exit(main())
