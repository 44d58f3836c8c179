"""The corner crossings that the specification's ranges allow, and the worst figure of each row over them.

`truslew crossings generate` writes signoff/crossings.toml: every MOS corner
against every rppd and cap_cmim corner, supply and temperature, less those that
signoff/ota.toml already holds. `truslew crossings run` (make crossings) runs the
loop and supply benches on the extracted netlist at all of them, the slew bench
where UGF, phase margin or a predicted slew figure is least, and the hd3 bench
where the loop gain at 300 kHz is least, and writes the table of every crossing.
"""

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from truslew import compare, kit, limits, predict, spice

PROCESSES = limits.PROCESSES
PASSIVES = limits.PASSIVE_CORNERS
VDDS = (3.0, 3.3, 3.6)
TEMPS = (-40.0, 27.0, 125.0)

# kit file and section of each kind of corner
SECTIONS = {
    "process": ("cornerMOShv.lib", "mos_{}"),
    "res": ("cornerRES.lib", "res_{}"),
    "cap": ("cornerCAP.lib", "cap_{}"),
}

CONFIG = "signoff/ota.toml"
OUT = "signoff/crossings.toml"
RUN = "build/crossings"

# rows run at every crossing, and the one bench figure that chooses where hd3 runs
EVERYWHERE = ("dc_gain", "ugf", "phase_margin", "iq")
SLEW = ("slew_rise", "slew_fall", "slew_rise_phase", "slew_fall_phase")
HD3 = ("hd3",)
GAIN_300K = "gain_300k_db"
PREDICTED = "predicted_"

# crossings chosen for each slower bench, per figure that chooses them
CHOSEN = 3


class CrossingsError(ValueError):
    pass


# the crossings

def corner_name(process, res, cap, vdd, temp):
    volts = f"{vdd:.1f}".replace(".", "v")
    degrees = f"m{-temp:.0f}c" if temp < 0 else f"{temp:.0f}c"
    return f"{process}_r{res}_c{cap}_{volts}_{degrees}"


def kit_sections(path):
    """The names of the .LIB sections of one corner file of the kit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrossingsError(f"{path}: {error.strerror}") from None
    return {match.group(1).lower() for match in re.finditer(r"^\.lib\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def check_kit(processes, resistors, capacitors, models=None):
    """Each corner must be a section of the kit's corner files; the first that is not fails."""
    try:
        folder = Path(models) if models else kit.tech_file("ngspice", "models")
    except kit.KitError as error:
        raise CrossingsError(str(error)) from None
    for kind, names in (("process", processes), ("res", resistors), ("cap", capacitors)):
        library, pattern = SECTIONS[kind]
        found = kit_sections(folder / library)
        for name in names:
            if pattern.format(name) not in found:
                raise CrossingsError(f"{folder / library}: no section {pattern.format(name)} for {kind} {name}")


def crossings(processes=PROCESSES, resistors=PASSIVES, capacitors=PASSIVES, vdds=VDDS, temps=TEMPS):
    found = []
    for process, res, cap, vdd, temp in itertools.product(processes, resistors, capacitors, vdds, temps):
        found.append(limits.Corner(corner_name(process, res, cap, vdd, temp), process, float(vdd), float(temp), res, cap))
    return found


def conditions(corner):
    return (corner.process, corner.res, corner.cap, corner.vdd, corner.temp)


def added(found, existing):
    """The crossings whose conditions no corner of the configuration has already, in their order."""
    held = {conditions(corner): corner.name for corner in existing}
    names = {corner.name for corner in existing}
    kept = []
    for corner in found:
        if conditions(corner) in held:
            continue
        if corner.name in names:
            raise CrossingsError(f"{corner.name} is a corner of the configuration under other conditions")
        kept.append(corner)
    return kept


def _number(value):
    return f"{value:g}" if value != int(value) else f"{int(value)}"


def text(config, corners, header):
    """A configuration that includes config and adds the corners, under the comment lines of header."""
    lines = [f"# {line}" for line in header] + ["", f'include = "{config}"']
    for corner in corners:
        lines += [
            "",
            "[[corner]]",
            f'name = "{corner.name}"',
            f'process = "{corner.process}"',
            f"vdd = {_number(corner.vdd)}",
            f"temp = {_number(corner.temp)}",
            f'res = "{corner.res}"',
            f'cap = "{corner.cap}"',
        ]
    return "\n".join(lines) + "\n"


def generate(config=CONFIG, processes=PROCESSES, models=None):
    """The text of the crossings configuration for config."""
    check_kit(processes, PASSIVES, PASSIVES, models)
    try:
        existing = limits.load(config).corners
    except limits.LimitsError as error:
        raise CrossingsError(str(error)) from None
    command = "truslew crossings generate" + ("" if tuple(processes) == PROCESSES else " --process " + " ".join(processes))
    header = [
        f"Generated by `{command}` (truslew/crossings.py); do not edit.",
        "Every crossing of the MOS, rppd and cap_cmim corners, supply and temperature",
        f"that {config} does not hold already, for make crossings.",
    ]
    return text(config, added(crossings(processes), existing), header)


# the figures

@dataclass(frozen=True)
class Worst:
    row: str
    value: float
    where: str


def read_values(path, spec, rows, corners):
    """{corner: {row: value}} of the named rows at the named corners of sign-off's values.csv; each must be there once."""
    try:
        return compare.read_values(path, spec, "layout", rows, corners)
    except spice.SpiceError as error:
        raise CrossingsError(str(error)) from None


FIGURE = re.compile(r"^(\w+) (\S+): (.*)$")


def read_printed(path, bench, name, corners):
    """{corner: value} of one figure that a bench printed, from the output of signoff sim."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CrossingsError(f"{path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(lines, 1):
        match = FIGURE.match(line)
        if not match or match.group(1) != bench or match.group(2) not in corners:
            continue
        pairs = dict(part.split("=", 1) for part in match.group(3).split(", ") if "=" in part)
        if name not in pairs:
            raise CrossingsError(f"{path}: line {number}: {bench} printed no {name} at {match.group(2)}")
        try:
            value = float(pairs[name])
        except ValueError:
            raise CrossingsError(f"{path}: line {number}: {name} = {pairs[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise CrossingsError(f"{path}: line {number}: {name} at {match.group(2)} is {value}")
        found[match.group(2)] = value
    for corner in corners:
        if corner not in found:
            raise CrossingsError(f"{path}: {bench} printed no {name} at {corner}")
    return found


def worst(row, values):
    """The value with the least margin to the row's limit, the first of equals, and where it falls."""
    held = [(corner, figures[row.name]) for corner, figures in values.items() if row.name in figures]
    if not held:
        raise CrossingsError(f"no {row.name} at any crossing")
    corner, value = min(held, key=lambda item: row.margin(item[1]))
    return Worst(row.name, value, corner)


def least(values, corners, count=CHOSEN):
    """The count corners of least value, ties in the corners' order."""
    ordered = sorted(corners, key=lambda corner: (values[corner], corners.index(corner)))
    return ordered[:count]


def misses(rows, values):
    """(corner, row, value) of every figure beyond its limit, in the corners' order."""
    found = []
    for corner, figures in values.items():
        for row in rows:
            if row.name in figures and not row.meets(figures[row.name]):
                found.append((corner, row.name, figures[row.name]))
    return found


# the runs

def simulate(config, benches, out, jobs):
    """signoff sim of the benches at every corner of config; its output is kept in out/sim.log."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), *benches, "-j", str(jobs), "--out", str(out)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise CrossingsError("signoff: command not found") from None
    (out / "sim.log").write_text(result.stdout + result.stderr)
    # 1 is a row that missed, which the table shows; a run that printed no figure fails when it is read
    if result.returncode not in (0, 1):
        raise CrossingsError(f"{' '.join(command)}: exit {result.returncode}, see {out / 'sim.log'}")
    return out / "sim.log", out / "spec" / "values.csv"


def predicted_slews(crossings_path, parasitics_path, corners, jobs):
    """{corner: {row: value}} of the four predicted slew figures at the named corners, with the layout's wiring."""
    parts = [corners[start::jobs] for start in range(jobs)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = pool.map(_predict_part, [(crossings_path, parasitics_path, part) for part in parts if part])
    found = {}
    try:
        for part in results:
            found.update(part)
    except predict.PredictError as error:
        raise CrossingsError(f"truslew predict: {error}") from None
    return found


def _predict_part(arguments):
    crossings_path, parasitics_path, corners = arguments
    # sign-off's netlist has no well on tail, so neither has the prediction that chooses its runs
    values = predict.predict(limits_path=crossings_path, corners=corners, parasitics_path=parasitics_path, with_well=False)
    return {corner: {row: values[corner][row] for row in SLEW} for corner in corners}


def _chosen(config, extra, out, bench):
    """A run configuration of the crossings chosen for one bench beside config's corners, in out/BENCH.toml."""
    path = Path(out) / f"{bench}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    header = [f"Generated by truslew crossings run (truslew/crossings.py): the crossings where {bench} runs."]
    path.write_text(text(config, extra, header))
    return path


def run(config=CONFIG, crossings_path=OUT, out=RUN, jobs=1, parasitics_path="design/ota/parasitics.toml", say=print):
    """Every figure of the study, {corner: {figure: value}}, with the corners in the configuration's order."""
    expected = generate(config)
    try:
        committed = Path(crossings_path).read_text()
    except OSError as error:
        raise CrossingsError(f"{crossings_path}: {error.strerror}") from None
    if committed != expected:
        raise CrossingsError(f"{crossings_path} is not what truslew crossings generate writes for {config}")
    try:
        spec = limits.load(crossings_path)
    except limits.LimitsError as error:
        raise CrossingsError(str(error)) from None
    names = [corner.name for corner in spec.corners]
    try:
        held = [corner.name for corner in limits.load(config).corners]
    except limits.LimitsError as error:
        raise CrossingsError(str(error)) from None
    out = Path(out)

    say(f"loop and supply at {len(names)} crossings")
    log, values_path = simulate(crossings_path, ["loop", "supply"], out / "loop", jobs)
    values = read_values(values_path, spec, EVERYWHERE, names)
    for corner, value in read_printed(log, "loop", GAIN_300K, names).items():
        values[corner][GAIN_300K] = value

    say("slew figures predicted at every crossing")
    slews = predicted_slews(crossings_path, parasitics_path, names, jobs)
    for corner in names:
        for row, value in slews[corner].items():
            values[corner][PREDICTED + row] = value

    slew_at = []
    for figure in ("ugf", "phase_margin", *(PREDICTED + row for row in SLEW)):
        for corner in least({name: values[name][figure] for name in names}, names):
            if corner not in slew_at:
                slew_at.append(corner)
    hd3_at = least({name: values[name][GAIN_300K] for name in names}, names)

    for bench, rows, chosen in (("slew", SLEW, slew_at), ("hd3", HD3, hd3_at)):
        say(f"{bench} at {', '.join(chosen)}, and at the corners of {config}")
        extra = [corner for corner in spec.corners if corner.name in chosen and corner.name not in held]
        _, found_path = simulate(_chosen(config, extra, out, bench), [bench], out / bench, jobs)
        ran = held + [corner.name for corner in extra]
        for corner, figures in read_values(found_path, spec, rows, ran).items():
            values[corner].update(figures)
    return spec, values


# the table

def columns(spec):
    rows = [row.name for row in spec.rows]
    return ["crossing", "process", "res", "cap", "vdd", "temp", *rows, GAIN_300K, *(PREDICTED + row for row in SLEW)]


def _figure(value):
    return "" if value is None else f"{value:.6g}"


def write_csv(spec, values, path, run_name):
    names = columns(spec)
    lines = [f"# generated by truslew crossings run (truslew/crossings.py) from the extracted netlist of {run_name}",
             ",".join(names)]
    for corner in spec.corners:
        figures = values[corner.name]
        known = [corner.name, corner.process, corner.res, corner.cap, _number(corner.vdd), _number(corner.temp)]
        lines.append(",".join(known + [_figure(figures.get(name)) for name in names[len(known):]]))
    Path(path).write_text("\n".join(lines) + "\n")


def _limit(row):
    if row.minimum is not None:
        return f"at least {row.minimum:g}"
    return f"at most {row.maximum:g}"


def restructured(spec, values, run_name, seconds=None):
    """The worst figure of each row over the crossings beside the specification's corners, then every miss."""
    nine = {corner.name: values[corner.name] for corner in spec.corners if not corner.own}
    timing = "" if seconds is None else f", which took {seconds / 60:.0f} minutes"
    lines = [
        f".. Generated by truslew crossings run (truslew/crossings.py) from the run of {run_name}; do not edit.",
        "",
        f"Figures of `make crossings` on the extracted netlist of {run_name}{timing}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Worst over the crossings",
        "     - Crossing",
        "     - Worst over the 9 corners",
        "     - Corner",
        "     - Crossings run",
    ]
    for row in spec.rows:
        over = worst(row, values)
        corner = worst(row, nine)
        count = sum(1 for figures in values.values() if row.name in figures)
        lines += [
            f"   * - {row.name}",
            f"     - {_limit(row)} {row.unit}",
            f"     - {over.value:.4g}",
            f"     - {over.where}",
            f"     - {corner.value:.4g}",
            f"     - {corner.where}",
            f"     - {count}",
        ]
    found = misses(spec.rows, values)
    lines.append("")
    if not found:
        lines.append("No row misses its limit at any crossing.")
    else:
        lines += [
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Crossing",
            "     - Row",
            "     - Figure",
            "     - Limit",
        ]
        for corner, name, value in found:
            row = spec.row(name)
            lines += [f"   * - {corner}", f"     - {name}", f"     - {value:.4g} {row.unit}", f"     - {_limit(row)}"]
    return "\n".join(lines) + "\n"


# commands

def _run_name():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise CrossingsError("git: the run can't be named") from None
    return head + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="truslew crossings", description="The corner crossings of the specification's ranges.")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("generate", help="write the crossings configuration")
    making.add_argument("--config", default=CONFIG)
    making.add_argument("--out", default=OUT)
    making.add_argument("--process", nargs="+", default=list(PROCESSES))
    making.add_argument("--models", help="the kit's ngspice models folder (default: the kit's)")
    running = commands.add_parser("run", help="run the benches at the crossings and write the table")
    running.add_argument("--config", default=CONFIG)
    running.add_argument("--crossings", default=OUT)
    running.add_argument("--out", default=RUN)
    running.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    running.add_argument("--parasitics", default="design/ota/parasitics.toml")
    running.add_argument("--csv", default="doc/crossings.csv")
    running.add_argument("--table", default="doc/crossings_table.rst")
    args = parser.parse_args(argv)

    try:
        if args.command == "generate":
            Path(args.out).write_text(generate(args.config, tuple(args.process), args.models))
            print(args.out)
            return 0

        start = time.monotonic()
        run_name = _run_name()
        spec, values = run(args.config, args.crossings, args.out, args.jobs, args.parasitics)
        seconds = time.monotonic() - start
        write_csv(spec, values, args.csv, run_name)
        Path(args.table).write_text(restructured(spec, values, run_name, seconds))
    except CrossingsError as error:
        print(f"truslew crossings: {error}", file=sys.stderr)
        return 2
    for corner, name, value in misses(spec.rows, values):
        print(f"missed: {name} = {value:.4g} {spec.row(name).unit} at {corner}")
    print(f"crossings: {seconds:.0f} s; {args.csv} and {args.table}")
    return 0
