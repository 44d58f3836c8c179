import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from truslew import render, sizing
from truslew import schematic as schematic_runner
from truslew.schematic import NetlistError

SMALL = "tests/cases/sizing_small.toml"
PORTS = ("INP", "INN", "OUT", "IBIAS", "VDD", "VSS")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)

# xschem adds m=1 to every instance, which is the simulator's default
DEFAULTS = {"m": 1.0}

# pin box of a symbol on layer 5, with its name and direction
PIN = re.compile(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)")


@dataclass(frozen=True)
class Device:
    model: str
    nodes: tuple
    parameters: dict


@dataclass(frozen=True)
class Netlist:
    source: str
    cell: str
    ports: tuple
    devices: dict


# netlist reader
def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    value, suffix = match.groups()
    return float(value) * SCALE.get((suffix or "").lower(), 1.0)


def _instance(fields, where):
    nodes = []
    for field in fields[1:]:
        if "=" in field:
            break
        nodes.append(field)
    if len(nodes) < 2:
        raise NetlistError(f"{where}: {fields[0]} needs nodes and a model")

    parameters = dict(DEFAULTS)
    given = set()
    for field in fields[1 + len(nodes) :]:
        key, _, value = field.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: {field!r} is not a parameter")
        if key.lower() in given:
            raise NetlistError(f"{where}: {key} is given twice")
        given.add(key.lower())
        parameters[key.lower()] = number(value, where)
    return Device(nodes[-1], tuple(nodes[:-1]), parameters)


def parse(path):
    """The one .subckt of a flat netlist, each instance read as model, nodes and numeric parameters."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise NetlistError(f"{path}: not found") from None

    cell = ports = None
    ended = False
    devices = {}
    for index, line in enumerate(lines, 1):
        where = f"{path}:{index}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}: second .subckt")
            if len(fields) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            cell, ports = fields[1], tuple(fields[2:])
        elif keyword == ".ends":
            if cell is None or ended:
                raise NetlistError(f"{where}: .ends without .subckt")
            ended = True
        elif cell is None or ended:
            raise NetlistError(f"{where}: line outside the .subckt: {line.strip()!r}")
        elif fields[0][0].isalpha():
            if fields[0] in devices:
                raise NetlistError(f"{where}: second instance {fields[0]}")
            devices[fields[0]] = _instance(fields, where)
        else:
            raise NetlistError(f"{where}: unreadable line {line.strip()!r}")

    if cell is None:
        raise NetlistError(f"{path}: no .subckt")
    if not ended:
        raise NetlistError(f"{path}: no .ends")
    return Netlist(str(path), cell, ports, devices)


def _shown(value):
    return "none" if value is None else f"{value:g}"


def differences(left, right):
    found = []
    if left.cell != right.cell:
        found.append(f"cell {left.cell} in {left.source}, {right.cell} in {right.source}")
    if left.ports != right.ports:
        found.append(f"ports {' '.join(left.ports)} in {left.source}, {' '.join(right.ports)} in {right.source}")
    for name in sorted(left.devices.keys() - right.devices.keys()):
        found.append(f"{name}: only in {left.source}")
    for name in sorted(right.devices.keys() - left.devices.keys()):
        found.append(f"{name}: only in {right.source}")

    for name in sorted(left.devices.keys() & right.devices.keys()):
        one, other = left.devices[name], right.devices[name]
        if one.model != other.model:
            found.append(f"{name}: model {one.model} against {other.model}")
        if one.nodes != other.nodes:
            found.append(f"{name}: nodes {' '.join(one.nodes)} against {' '.join(other.nodes)}")
        for key in sorted(one.parameters.keys() | other.parameters.keys()):
            first, second = one.parameters.get(key), other.parameters.get(key)
            if first is None or second is None or not math.isclose(first, second, rel_tol=1e-9):
                found.append(f"{name}: {key} {_shown(first)} against {_shown(second)}")
    return found


def xschem_netlist(schematic, folder):
    return schematic_runner.netlist(schematic, folder, subckt=True)


def compare(schematic, rendered, folder):
    """Differences between a rendered netlist and xschem's netlist of the schematic."""
    return differences(parse(rendered), parse(xschem_netlist(schematic, folder)))


@pytest.fixture
def small(root, tmp_path):
    folder = tmp_path / "ota"
    render.write(sizing.load(SMALL), folder)
    return folder


def _netlist(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


CELL = """\
* test cell
.subckt ota INP INN OUT IBIAS VDD VSS
XM1_1 n2 INN tail tail sg13_hv_pmos w=10u l=2u ng=1
XRZ n1 nz VSS rppd w=1u l=5.5u b=0
.ends ota
"""


# schematic against netlist
def test_design_schematic_matches_netlist(root, tmp_path):
    found = compare(root / "design" / "ota" / "ota.sch", root / "design" / "ota" / "ota.spice", tmp_path)
    assert not found, "\n".join(found)


def test_small_schematic_matches_netlist(small, tmp_path):
    found = compare(small / "ota.sch", small / "ota.spice", tmp_path / "xschem")
    assert not found, "\n".join(found)


def test_schematic_port_order(small, tmp_path):
    assert parse(xschem_netlist(small / "ota.sch", tmp_path / "xschem")).ports == PORTS


def test_symbol_pins_in_testbench(small, tmp_path):
    text = (small / "ota.sym").read_text()
    pins = {name: ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2) for x1, y1, x2, y2, name, _ in PIN.findall(text)}
    assert list(pins) == list(PORTS)
    xs = [x for x, _ in pins.values()]
    ys = [y for _, y in pins.values()]
    assert pins["INP"][0] == pins["INN"][0] == min(xs)
    assert pins["OUT"][0] == max(xs)
    assert pins["VDD"][1] == min(ys)
    assert pins["IBIAS"][1] == pins["VSS"][1] == max(ys)

    # each pin driven by a port of its own direction, so xschem sees no open net
    kinds = {"INP": "ipin", "INN": "ipin", "OUT": "opin", "IBIAS": "ipin", "VDD": "iopin", "VSS": "iopin"}
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"C {{{(small / 'ota.sym').as_posix()}}} 0 0 0 0 {{name=x1}}")
    for index, (name, (x, y)) in enumerate(pins.items(), 1):
        lines.append(f"C {{{kinds[name]}.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab={name.lower()}}}")
    bench = tmp_path / "bench" / "bench.sch"
    bench.parent.mkdir()
    bench.write_text("\n".join(lines) + "\n")

    netlist = xschem_netlist(bench, tmp_path / "xschem").read_text()
    assert [line.strip() for line in netlist.splitlines() if line.startswith("x1 ")] == ["x1 inp inn out ibias vdd vss ota"]


@pytest.mark.parametrize("view", render.VIEWS)
def test_view_header_names_sizing_file(small, view):
    head = (small / view).read_text().splitlines()[:3]
    assert "* generated by truslew.render from sizing_small.toml; do not edit" in head


# failures of the run
def test_missing_xschem_fails(small, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(NetlistError, match="xschem is not on PATH"):
        compare(small / "ota.sch", small / "ota.spice", tmp_path / "xschem")


def test_missing_pdk_root_fails(small, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NetlistError, match="PDK_ROOT is not set"):
        xschem_netlist(small / "ota.sch", tmp_path / "xschem")


def test_missing_schematic_fails(small, tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        xschem_netlist(small / "nokit.sch", tmp_path / "xschem")


def test_missing_symbol_fails(small, tmp_path):
    schematic = small / "ota.sch"
    schematic.write_text(schematic.read_text().replace("sg13g2_pr/sg13_hv_nmos.sym", "sg13g2_pr/nokit_nmos.sym"))
    with pytest.raises(NetlistError, match="nokit_nmos"):
        xschem_netlist(schematic, tmp_path / "xschem")


# reader
def test_reader_reads_units_and_default_m(tmp_path):
    netlist = parse(_netlist(tmp_path, CELL))
    assert netlist.ports == PORTS
    device = netlist.devices["XM1_1"]
    assert (device.model, device.nodes) == ("sg13_hv_pmos", ("n2", "INN", "tail", "tail"))
    assert device.parameters == pytest.approx({"w": 10e-6, "l": 2e-6, "ng": 1, "m": 1})


@pytest.mark.parametrize("text", ["1u", "1e-6", "0.000001", "1000n", ".001m"])
def test_number_forms(text):
    assert number(text, "here") == pytest.approx(1e-6)


@pytest.mark.parametrize(
    "line, message",
    [
        ("XM1_2 n2 INN tail tail sg13_hv_pmos w=10x l=2u", "not a number"),
        ("XM1_2 w=10u l=2u", "needs nodes and a model"),
        ("XM1_2 n2 INN tail tail sg13_hv_pmos w= l=2u", "not a parameter"),
        ("XM1_2 n2 INN tail tail sg13_hv_pmos w=10u w=2u", "given twice"),
        ("XM1_1 n2 INN tail tail sg13_hv_pmos w=10u l=2u", "second instance"),
        ("+ l=2u", "unreadable line"),
        (".param w=1u", "unreadable line"),
    ],
)
def test_garbled_line_fails(tmp_path, line, message):
    text = CELL.replace(".ends ota", f"{line}\n.ends ota")
    with pytest.raises(NetlistError, match=message):
        parse(_netlist(tmp_path, text))


@pytest.mark.parametrize(
    "text, message",
    [
        (CELL.replace(".ends ota\n", ""), "no .ends"),
        ("* nothing\n", "no .subckt"),
        (CELL + "XM9 a b c d sg13_hv_pmos\n", "outside the .subckt"),
        (CELL + CELL, "second .subckt"),
    ],
)
def test_broken_cell_fails(tmp_path, text, message):
    with pytest.raises(NetlistError, match=message):
        parse(_netlist(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        parse(tmp_path / "nokit.spice")


# comparison
def _compared(tmp_path, left, right):
    (tmp_path / "left").mkdir()
    (tmp_path / "right").mkdir()
    one = tmp_path / "left" / "cell.spice"
    other = tmp_path / "right" / "cell.spice"
    one.write_text(left)
    other.write_text(right)
    return differences(parse(one), parse(other))


def test_same_cell_has_no_differences(tmp_path):
    assert _compared(tmp_path, CELL, CELL.replace("b=0", "b=0 m=1")) == []


@pytest.mark.parametrize(
    "changed, expected",
    [
        (CELL.replace("n2 INN", "n1 INN"), "XM1_1: nodes n2 INN tail tail against n1 INN tail tail"),
        (CELL.replace("l=2u", "l=2.5u"), "XM1_1: l 2e-06 against 2.5e-06"),
        (CELL.replace("b=0", "b=0 m=2"), "XRZ: m 1 against 2"),
        (CELL.replace(" b=0", ""), "XRZ: b 0 against none"),
        (CELL.replace("rppd", "rsil"), "XRZ: model rppd against rsil"),
        (CELL.replace("INP INN OUT", "INN INP OUT"), "ports INP INN OUT IBIAS VDD VSS in"),
    ],
)
def test_one_difference_is_reported(tmp_path, changed, expected):
    found = _compared(tmp_path, CELL, changed)
    assert len(found) == 1
    assert found[0].startswith(expected)


@pytest.mark.parametrize("side", ["left", "right"])
def test_device_on_one_side_is_reported(tmp_path, side):
    fewer = "".join(line for line in CELL.splitlines(keepends=True) if not line.startswith("XRZ"))
    left, right = (CELL, fewer) if side == "left" else (fewer, CELL)
    found = _compared(tmp_path, left, right)
    assert found == [f"XRZ: only in {tmp_path / side / 'cell.spice'}"]
