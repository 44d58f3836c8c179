import dataclasses
import itertools
import re

import pytest

from truslew import render, sizing

SMALL = "tests/cases/sizing_small.toml"
PORTS = {
    "ota_pair": "ota_pair INP INN N1 N2 TAIL",
    "ota_mirror": "ota_mirror N1 N2 VSS",
    "ota": "ota INP INN OUT IBIAS VDD VSS",
}
OTA_NETS = {
    "M1": ["n2", "INN", "tail", "tail"],
    "M2": ["n1", "INP", "tail", "tail"],
    "M3": ["n2", "n2", "VSS", "VSS"],
    "M4": ["n1", "n2", "VSS", "VSS"],
    "M5": ["tail", "IBIAS", "VDD", "VDD"],
    "M6": ["OUT", "n1", "VSS", "VSS"],
    "M7": ["OUT", "IBIAS", "VDD", "VDD"],
    "M8": ["IBIAS", "IBIAS", "VDD", "VDD"],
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
        *(("ota", device, nodes) for device, nodes in OTA_NETS.items()),
    ],
)
def test_polarity(design, cell, device, nodes):
    instances = _instances(render.render_cell(design, cell), device)
    assert instances
    assert all(fields[1:5] == nodes for fields in instances)


@pytest.mark.parametrize("cell", sorted(render.CELLS))
def test_no_multiplier(design, cell):
    assert not re.search(r"\bm=", render.render_cell(design, cell))


@pytest.mark.parametrize(
    "cell, device",
    [("ota_pair", "M1"), ("ota_pair", "M2"), ("ota_mirror", "M3"), ("ota_mirror", "M4"), *(("ota", device) for device in OTA_NETS)],
)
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


# whole OTA
PINS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rppd": 3, "cap_cmim": 2}


def _ota_instances(design):
    """Name, nets and model of every instance, the model found by its pin count."""
    instances = []
    for line in render.render_cell(design, "ota").splitlines():
        if line.startswith("X"):
            fields = line.split()
            model = next(field for field in fields[1:] if field in PINS)
            pins = fields.index(model) - 1
            assert pins == PINS[model], line
            instances.append((fields[0], fields[1 : pins + 1], model))
    return instances


def test_ota_passives(design):
    lines = render.render_cell(design, "ota").splitlines()
    assert "XRZ n1 nz VSS rppd w=1u l=4u b=0" in lines
    assert "XCC nz OUT cap_cmim w=25u l=25u" in lines


def test_ota_is_flat_and_in_device_order(design):
    names = [name.split("_")[0] for name, _, _ in _ota_instances(design)]
    assert [name for name, _ in itertools.groupby(names)] == [f"X{device}" for device in sizing.DEVICE_NAMES] + ["XRZ", "XCC"]


def test_ota_inner_nets(design):
    nets = {net for _, pins, _ in _ota_instances(design) for net in pins}
    assert nets - set(PORTS["ota"].split()[1:]) == {"n1", "n2", "tail", "nz"}


@pytest.mark.parametrize("m6, m7", [(5, 2), (2, 5)])
def test_unequal_output_fingers(design, m6, m7):
    netlist = render.render_cell(_with_fingers(design, M6=m6, M7=m7), "ota")
    assert (len(_instances(netlist, "M6")), len(_instances(netlist, "M7"))) == (m6, m7)


# xschem views and headers
def test_unknown_view_raises(design):
    with pytest.raises(KeyError, match="ota.vhd"):
        render.render_view(design, "ota.vhd")


@pytest.mark.parametrize(
    "cells, names",
    [
        (None, ["ota_pair.spice", "ota_mirror.spice", "ota.spice", "ota.sch", "ota.sym"]),
        (["ota"], ["ota.spice", "ota.sch", "ota.sym"]),
        (["ota_pair"], ["ota_pair.spice"]),
    ],
)
def test_write_adds_views_with_ota(design, tmp_path, cells, names):
    written = render.write(design, tmp_path, cells=cells)
    assert [path.name for path in written] == names
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(names)


# A copy in another folder must render byte for byte the same files, so the header names the file only.
def test_copy_renders_same_files(root, design, tmp_path):
    copy = tmp_path / "elsewhere" / "sizing_small.toml"
    copy.parent.mkdir()
    copy.write_text((root / SMALL).read_text())
    here = render.write(design, tmp_path / "here")
    there = render.write(sizing.load(copy), tmp_path / "there")
    assert [path.read_bytes() for path in here] == [path.read_bytes() for path in there]
    assert all("generated by truslew.render from sizing_small.toml; do not edit" in path.read_text() for path in here)


# ports of the matched cells
@pytest.mark.parametrize("cell", ["ota_pair", "ota_mirror"])
def test_matched_cell_ports_are_its_nets(design, cell):
    netlist = render.render_cell(design, cell)
    nets = {net for line in netlist.splitlines() if line.startswith("X") for net in line.split()[1:5]}
    assert nets == set(PORTS[cell].split()[1:])


# command line
@pytest.mark.parametrize("text, message", [(None, "file not found"), ("kit = [\n", "not valid TOML")])
def test_bad_sizing_fails_in_one_line(tmp_path, capsys, text, message):
    path = tmp_path / "sizing.toml"
    if text is not None:
        path.write_text(text)
    assert render.main(["--sizing", str(path), "--out", str(tmp_path / "ota")]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith(f"truslew netlist: {path}: {message}")
    assert len(output.err.splitlines()) == 1
    assert not (tmp_path / "ota").exists()
