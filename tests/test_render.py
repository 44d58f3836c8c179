import dataclasses
import re

import pytest

from truslew import render, sizing

SMALL = "tests/cases/sizing_small.toml"
PORTS = {
    "ota_pair": "ota_pair INP INN N1 N2 TAIL",
    "ota_mirror": "ota_mirror N1 N2 VSS",
}


@pytest.fixture
def design(root):
    return sizing.load(SMALL)


def _instances(netlist, device):
    return [line.split() for line in netlist.splitlines() if line.startswith(f"X{device}_")]


def _with_fingers(design, **fingers):
    devices = dict(design.devices)
    for name, count in fingers.items():
        devices[name] = dataclasses.replace(devices[name], fingers=count)
    return dataclasses.replace(design, devices=devices)


@pytest.mark.parametrize("cell", sorted(render.CELLS))
def test_small_sizing_renders_expected_netlist(root, design, cell):
    expected = (root / "tests" / "cases" / f"{cell}_small.spice").read_text()
    assert render.render_cell(design, cell) == expected


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_subckt_port_order(design, cell):
    netlist = render.render_cell(design, cell)
    assert [line for line in netlist.splitlines() if line.startswith(".subckt")] == [f".subckt {PORTS[cell]}"]


# drain, gate, source and bulk of each instance
@pytest.mark.parametrize(
    "cell, device, nodes",
    [
        ("ota_pair", "M2", ["N1", "INP", "TAIL", "TAIL"]),
        ("ota_pair", "M1", ["N2", "INN", "TAIL", "TAIL"]),
        ("ota_mirror", "M3", ["N2", "N2", "VSS", "VSS"]),
        ("ota_mirror", "M4", ["N1", "N2", "VSS", "VSS"]),
    ],
)
def test_polarity(design, cell, device, nodes):
    instances = _instances(render.render_cell(design, cell), device)
    assert instances
    assert all(fields[1:5] == nodes for fields in instances)


@pytest.mark.parametrize("cell", sorted(render.CELLS))
def test_no_multiplier(design, cell):
    assert not re.search(r"\bm=", render.render_cell(design, cell))


@pytest.mark.parametrize("cell, device", [("ota_pair", "M1"), ("ota_pair", "M2"), ("ota_mirror", "M3"), ("ota_mirror", "M4")])
def test_one_instance_per_finger(design, cell, device):
    mos = design.devices[device]
    instances = _instances(render.render_cell(design, cell), device)
    assert len(instances) == mos.fingers
    assert all(float(fields[6].removeprefix("w=").removesuffix("u")) == mos.finger_w for fields in instances)


@pytest.mark.parametrize("m1, m2", [(4, 2), (2, 4)])
def test_unequal_pair_fingers(design, m1, m2):
    netlist = render.render_cell(_with_fingers(design, M1=m1, M2=m2), "ota_pair")
    assert (len(_instances(netlist, "M1")), len(_instances(netlist, "M2"))) == (m1, m2)


def test_unknown_cell_raises(design):
    with pytest.raises(KeyError, match="ota_out"):
        render.render_cell(design, "ota_out")
