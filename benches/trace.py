"""Which net's wiring capacitance moves a figure of the extracted OTA, found by removing one net's capacitors at a time."""

import argparse
import math
import shutil
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from truslew.parasitics import net_of
from truslew.spice import statements
from variant import (CONFIG, ROOT, StudyError, from_root, load_config, number, run_study, signoff, simulate,
                     write_variant)

CELL = "ota"
NETS = ("n1", "n2", "tail", "nz", "OUT")
EXTRACTED = "build/extracted/{cell}.spice"


# netlist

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
            raise StudyError(f"{self.path}: no net {name}")
        return self.spelling[name.lower()]


def read_netlist(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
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
            raise StudyError(f"{path}:{start + 1}: cannot read the capacitor {' '.join(words)!r}") from None
        netlist.capacitors.append(Capacitor(words[0], (words[1], words[2]), farads, range(start, end)))
    if not netlist.capacitors:
        raise StudyError(f"{path}: no wiring capacitor")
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
        raise StudyError(f"{netlist.path}: {name} has no wiring capacitor")
    dropped = {index for capacitor in taken for index in capacitor.lines}
    farads = math.fsum(capacitor.farads for capacitor in taken)
    kept = [line for index, line in enumerate(netlist.lines) if index not in dropped]
    note = f"* the {len(taken)} wiring capacitors of {name} ({farads * 1e15:.6g} fF) removed"
    return "\n".join(kept[:1] + [note] + kept[1:]) + "\n", taken


# sign-off runs

def extract(config, cell, log):
    done, last = signoff(["extract", config, cell], log)
    if done.returncode != 0:
        raise StudyError(f"signoff extract {config} {cell} exited {done.returncode}: {last}")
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
    config = load_config(args.config)

    # netlist
    if args.netlist:
        source = ROOT / args.netlist
        if not source.is_file():
            raise StudyError(f"{args.netlist}: no such netlist")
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
        return write_variant(config, folder / f"{label}.toml", f"{config.name}-trace", table="cell",
                             entry=args.cell, keys={"extracted": from_root(path)})

    def figure(variant, label, schematic=False):
        figures = simulate(variant, args.bench, args.corner, folder / f"{label}.log", [args.figure], schematic)
        return figures[args.figure]

    # runs, one after another
    plain_config = config_for("plain", plain_path)
    plain = figure(plain_config, "plain")
    print(f"extracted: {args.figure} = {plain:.5g}")
    reference = figure(plain_config, "schematic", schematic=True)
    print(f"schematic: {args.figure} = {reference:.5g}")
    traced = {}
    for name, path in variants.items():
        traced[name] = figure(config_for(f"without_{name}", path), f"without_{name}")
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
    return run_study(parser, run, argv)


if __name__ == "__main__":
    sys.exit(main())
