"""Bench decks as the sign-off tool assembles them, run by our own ngspice runner in the tests."""

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from truslew import limits, spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "build" / "benches"
NETLIST = ROOT / "design" / "ota" / "ota.spice"
LIMITS = ROOT / "signoff" / "ota.limits.toml"

# the [spice] options of signoff/ota.toml
OPTIONS = "rshunt=1e12"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def bench_body(name):
    """The xschem netlist of a bench without the cells that xschem expanded into it."""
    path = BENCHES / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, netlist the benches with `make benches`")
    return spice.bench_body(path.read_text())


corner_header = spice.corner_header


def deck(name, cell, corner=None, vdd=3.3, options=OPTIONS, body=None, seed=None):
    """The bench NAME around the cell text, at a corner of the specification or with no models.

    body replaces the bench's netlist, for a deck of our own around the same cell. seed picks
    one mismatch sample at the corner.
    """
    if seed is not None and corner is None:
        raise ValueError("a mismatch sample needs a corner")
    header = corner_header(corner, seed) if corner is not None else f".param vdd={vdd:g}"
    option = f".option {options}" if options else ""
    text = bench_body(name) if body is None else body
    return f"* bench {name}\n{header}\n{option}\n{cell}\n{text}\n.end\n"


def figures(log):
    """Every 'name = number' line that a run printed, the last value of each name."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(folder, name, cell, corner=None, **options):
    """Figures of one bench run; an ngspice error or a failed measure raises SpiceError."""
    if shutil.which("ngspice") is None:
        pytest.fail("the bench tests need ngspice on PATH")
    return figures(spice.run_deck(folder, name, deck(name, cell, corner, **options)))


def case(name):
    """A deck body of our own in tests/cases."""
    return (ROOT / "tests" / "cases" / name).read_text()


def ota_cell():
    return NETLIST.read_text()


def corner(name):
    return limits.load(LIMITS).corner(name)


def bench_script(name):
    """A post script of benches/, loaded as a module."""
    path = ROOT / "benches" / f"{name}.py"
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module
