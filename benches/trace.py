"""Which net's wiring capacitance moves a figure of the extracted OTA, found by removing one net's capacitors at a time."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CONFIG = "signoff/ota.toml"
CELL = "ota"
NETS = ("n1", "n2", "tail", "nz", "OUT")
EXTRACTED = "build/extracted/{cell}.spice"

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)
HEADER = re.compile(r"^\s*\[")
KEY = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class TraceError(RuntimeError):
    pass


# netlist

def net_of(node):
    """The net of an extracted node; Magic's pieces are NET__labelNxtM."""
    return node.split("__", 1)[0]


def number(text):
    found = VALUE.match(text)
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def element_nodes(words):
    kind = words[0][0].lower()
    if words[0].lower() == ".subckt":
        return [word for word in words[2:] if "=" not in word]
    if kind == "x":
        return [word for word in words[1:] if "=" not in word][:-1]
    if kind == "m":
        return words[1:5]
    if kind == "q":
        return words[1:4]
    if kind.isalpha():
        return words[1:3]
    return []


@dataclass
class Capacitor:
    name: str
    nodes: tuple
    farads: float
    lines: range


@dataclass
class Netlist:
    path: Path
    lines: list
    capacitors: list = field(default_factory=list)
    spelling: dict = field(default_factory=dict)

    def net(self, name):
        """The netlist's spelling of a net, matched without regard to case as SPICE does."""
        if name.lower() not in self.spelling:
            raise TraceError(f"{self.path}: no net {name}")
        return self.spelling[name.lower()]


def statements(lines):
    """Each statement as (first line, end line, words), with '+' lines joined to the one above."""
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


def read_netlist(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TraceError(f"{path}: {error.strerror}") from None
    netlist = Netlist(path, lines)
    for start, end, words in statements(lines):
        for node in element_nodes(words):
            netlist.spelling.setdefault(net_of(node).lower(), net_of(node))
        if words[0][0].lower() != "c":
            continue

        # Magic writes NAME NODE NODE VALUE; anything else (an m= or a model) could change the sum unseen.
        try:
            if len(words) != 4:
                raise ValueError
            farads = number(words[3])
        except ValueError:
            raise TraceError(f"{path}:{start + 1}: cannot read the capacitor {' '.join(words)!r}") from None
        netlist.capacitors.append(Capacitor(words[0], (words[1], words[2]), farads, range(start, end)))
    if not netlist.capacitors:
        raise TraceError(f"{path}: no wiring capacitor")
    return netlist


def touches(capacitor, net):
    return any(net_of(node).lower() == net.lower() for node in capacitor.nodes)


def wiring(netlist, net):
    """Capacitance in F from a net to each net, its own pieces included; every capacitor is counted once."""
    name = netlist.net(net)
    parts = defaultdict(list)
    for capacitor in netlist.capacitors:
        if not touches(capacitor, name):
            continue
        first, second = (net_of(node) for node in capacitor.nodes)
        other = second if first.lower() == name.lower() else first
        parts[netlist.spelling[other.lower()]].append(capacitor.farads)
    return {other: math.fsum(values) for other, values in parts.items()}


def without(netlist, net):
    """The netlist's text with every capacitor on the net left out, and the capacitors taken."""
    name = netlist.net(net)
    taken = [capacitor for capacitor in netlist.capacitors if touches(capacitor, name)]
    if not taken:
        raise TraceError(f"{netlist.path}: {name} has no wiring capacitor")
    dropped = {index for capacitor in taken for index in capacitor.lines}
    farads = math.fsum(capacitor.farads for capacitor in taken)
    kept = [line for index, line in enumerate(netlist.lines) if index not in dropped]
    note = f"* the {len(taken)} wiring capacitors of {name} ({farads * 1e15:.6g} fF) removed"
    return "\n".join(kept[:1] + [note] + kept[1:]) + "\n", taken


# configuration

def quoted(text):
    return json.dumps(text)


def toml_value(text):
    try:
        return tomllib.loads(f"value = {text}")["value"]
    except tomllib.TOMLDecodeError:
        return None


def variant_config(text, cell, extracted, name):
    """The configuration with the cell's extracted netlist set, under its own design name.

    The name keeps signoff's run folders (build/signoff/NAME.sim.BENCH) apart from the ones
    that the team's own runs of the same bench use.
    """
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if HEADER.match(line)] + [len(lines)]

    # the cell's table
    tables = []
    for start, end in zip(headers, headers[1:]):
        if lines[start].strip() != "[[cell]]":
            continue
        keys = {found.group(1): (index, found.group(2)) for index in range(start + 1, end)
                if (found := KEY.match(lines[index]))}
        if "name" in keys and toml_value(keys["name"][1]) == cell:
            tables.append(keys)
    if len(tables) > 1:
        raise TraceError(f"{len(tables)} [[cell]] tables name {cell}")
    line = f"extracted = {quoted(extracted)}"
    if tables:
        keys = tables[0]
        if "extracted" in keys:
            lines[keys["extracted"][0]] = line
        else:
            lines.insert(keys["name"][0] + 1, line)
    else:
        lines += ["", "[[cell]]", f"name = {quoted(cell)}", line]

    # the design's name
    top = [index for index in range(headers[0]) if (found := KEY.match(lines[index])) and found.group(1) == "name"]
    if top:
        lines[top[0]] = f"name = {quoted(name)}"
    else:
        lines.insert(0, f"name = {quoted(name)}")
    changed = "\n".join(lines) + "\n"

    # The edit is done on the text so that comments and order survive, and checked on the parse.
    try:
        parsed = tomllib.loads(changed)
    except tomllib.TOMLDecodeError as error:
        raise TraceError(f"the edited configuration does not parse: {error}") from None
    entries = [entry for entry in parsed.get("cell", []) if entry.get("name") == cell]
    if parsed.get("name") != name or len(entries) != 1 or entries[0].get("extracted") != extracted:
        raise TraceError(f"could not set the extracted netlist of {cell} in the configuration")
    return changed


def load_config(path):
    path = ROOT / path
    try:
        text = path.read_text()
        parsed = tomllib.loads(text)
    except OSError as error:
        raise TraceError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TraceError(f"{path}: {error}") from None
    return text, parsed.get("name", path.stem)


def from_root(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# sign-off runs

def read_figure(output, bench, corner, figure):
    """One figure from the line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    prefix = f"{bench} {corner}:"
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise TraceError(f"signoff printed {len(lines)} lines for {bench} at {corner}, expected one")
    rest = lines[0][len(prefix):].strip()
    figures = {}
    for item in rest.split(","):
        key, equals, value = item.strip().partition("=")
        if not equals or not re.fullmatch(r"\w+", key):
            raise TraceError(f"signoff gave no figures: {rest}")
        figures[key] = value
    if figure not in figures:
        raise TraceError(f"{bench} printed no {figure} at {corner}")
    try:
        value = float(figures[figure])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TraceError(f"{bench} printed {figure}={figures[figure]} at {corner}")
    return value


def signoff(arguments, log):
    command = ["signoff", *arguments]
    environment = dict(os.environ)
    environment.setdefault("PDK", "ihp-sg13g2")
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise TraceError(f"{command[0]}: {error.strerror}") from None
    Path(log).write_text(done.stdout + done.stderr)
    lines = (done.stdout + done.stderr).strip().splitlines()
    return done, lines[-1] if lines else "no output"


def simulate(config, bench, corner, figure, log, schematic=False):
    arguments = ["sim", from_root(config), bench, "--corner", corner] + ["--schematic"] * schematic
    done, last = signoff(arguments, log)

    # A missed row exits 1 and still prints its figures; a refused netlist also exits 1, but prints none.
    if done.returncode not in (0, 1):
        raise TraceError(f"signoff {' '.join(arguments)} exited {done.returncode}: {last}")
    try:
        return read_figure(done.stdout, bench, corner, figure)
    except TraceError as error:
        raise TraceError(f"{error} (see {from_root(log)})") from None


def extract(config, cell, log):
    done, last = signoff(["extract", config, cell], log)
    if done.returncode != 0:
        raise TraceError(f"signoff extract {config} {cell} exited {done.returncode}: {last}")
    return ROOT / EXTRACTED.format(cell=cell)


# report

def breakdown(name, parts):
    total = math.fsum(parts.values())
    items = ", ".join(f"{other} {farads * 1e15:.2f}" for other, farads in
                      sorted(parts.items(), key=lambda item: -item[1]))
    return f"{name:<6}{total * 1e15:>9.2f} fF: {items}"


def report(args, netlist, parts, reference, plain, traced):
    total = math.fsum(capacitor.farads for capacitor in netlist.capacitors)
    figure = args.figure
    lines = [f"{args.bench} at {args.corner}, {figure}", ""]
    lines += [f"wiring capacitance in {from_root(netlist.path)} ({total * 1e15:.1f} fF in all)"]
    lines += [breakdown(name, parts[name]) for name in traced]
    lines += ["", f"{'schematic':<22}{reference:>#12.5g}", f"{'extracted':<22}{plain:>#12.5g}", ""]

    column = f"{figure} without"
    width = max(len(column), 12) + 2
    lines.append(f"{'net':<10}{'wiring fF':>12}{column:>{width}}{'change':>10}")
    for name, value in traced.items():
        farads = math.fsum(parts[name].values())
        lines.append(f"{name:<10}{farads * 1e15:>12.2f}{value:>#{width}.5g}{value - plain:>+10.4g}")
    largest = max(traced, key=lambda name: abs(traced[name] - plain))
    lines += ["", f"{largest} moved {figure} most: {traced[largest] - plain:+.4g} with its wiring removed"]
    return "\n".join(lines) + "\n"


def run(args):
    out = Path(args.out).resolve()
    folder = out / f"{args.bench}_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    text, design = load_config(args.config)

    # netlist
    if args.netlist:
        source = ROOT / args.netlist
        if not source.is_file():
            raise TraceError(f"{args.netlist}: no such netlist")
    else:
        source = extract(args.config, args.cell, folder / "extract.log")
    plain_path = folder / f"{args.cell}.spice"
    shutil.copyfile(source, plain_path)
    netlist = read_netlist(plain_path)

    # capacitance of each net
    names = list(dict.fromkeys(netlist.net(name) for name in args.nets))
    parts = {name: wiring(netlist, name) for name in names}
    for name in names:
        print(breakdown(name, parts[name]))

    # variant netlists and configurations
    variants = {}
    for name in names:
        edited, _ = without(netlist, name)
        path = folder / f"{args.cell}_without_{name}.spice"
        path.write_text(edited)
        variants[name] = path

    def config_for(label, path):
        config = folder / f"{label}.toml"
        config.write_text(variant_config(text, args.cell, from_root(path), f"{design}-trace"))
        return config

    # runs, one after another
    plain_config = config_for("plain", plain_path)
    plain = simulate(plain_config, args.bench, args.corner, args.figure, folder / "plain.log")
    print(f"extracted: {args.figure} = {plain:.5g}")
    reference = simulate(plain_config, args.bench, args.corner, args.figure, folder / "schematic.log",
                         schematic=True)
    print(f"schematic: {args.figure} = {reference:.5g}")
    traced = {}
    for name, path in variants.items():
        config = config_for(f"without_{name}", path)
        traced[name] = simulate(config, args.bench, args.corner, args.figure, folder / f"without_{name}.log")
        print(f"without {name}: {args.figure} = {traced[name]:.5g}")

    table = report(args, netlist, parts, reference, plain, traced)
    (out / f"trace_{args.bench}_{args.corner}.txt").write_text(table)
    print()
    print(table, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/trace.py")
    parser.add_argument("--bench", required=True, help="bench of the configuration, such as loop")
    parser.add_argument("--corner", required=True, help="corner of the specification")
    parser.add_argument("--figure", required=True, help="figure that the bench prints, such as pm_deg")
    parser.add_argument("--nets", nargs="+", default=list(NETS), help=f"nets to trace (default {' '.join(NETS)})")
    parser.add_argument("--out", default="build/trace", help="folder for netlists, configurations, logs and report")
    parser.add_argument("--netlist", help="an extracted netlist already written, in place of a new extraction")
    parser.add_argument("--config", default=CONFIG, help=f"sign-off configuration from the root (default {CONFIG})")
    parser.add_argument("--cell", default=CELL, help=f"extracted cell (default {CELL})")
    args = parser.parse_args(argv)
    try:
        run(args)
    except TraceError as error:
        print(f"trace.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
