import dataclasses

import pytest

from truslew import sizing
from truslew.layout import cells
from truslew.layout.cells import LayoutError

REAL = "design/ota/sizing.toml"


@pytest.fixture
def design(root):
    return sizing.load(REAL)


def resized(design, **changes):
    """The design with some devices' fields replaced, e.g. M1={"fingers": 3}."""
    devices = dict(design.devices)
    for name, fields in changes.items():
        devices[name] = dataclasses.replace(devices[name], **fields)
    return dataclasses.replace(design, devices=devices)


@pytest.fixture
def no_magic(monkeypatch):
    def refuse(*args, **kwargs):
        pytest.fail("Magic was started")

    monkeypatch.setattr(cells.subprocess, "run", refuse)
    monkeypatch.setattr(cells.subprocess, "Popen", refuse)


# real design
def test_real_pair_plan(design):
    found = cells.plan(design, "ota_pair")
    assert found.rows == ["D" + "ABBA" * 4 + "D"] * 4
    assert (found.finger_w, found.l) == (10.0, 2.0)


def test_real_mirror_plan(design):
    assert cells.plan(design, "ota_mirror").rows == ["DABBAD"]


# refusals ahead of Magic
@pytest.mark.parametrize("fingers_m1, fingers_m2", [(3, 3), (4, 2), (2, 4), (28, 28)])
def test_unplaceable_fingers_refused_before_magic(design, tmp_path, monkeypatch, fingers_m1, fingers_m2):
    # Scale w with the finger count to keep the 10 um finger of the real pair.
    variant = resized(
        design,
        M1={"fingers": fingers_m1, "w": 10.0 * fingers_m1},
        M2={"fingers": fingers_m2, "w": 10.0 * fingers_m2},
    )
    assert variant.devices["M1"].finger_w == variant.devices["M2"].finger_w == 10.0

    def unreachable(*args, **kwargs):
        pytest.fail("generate_units ran before the pattern was refused")

    monkeypatch.setattr(cells, "generate_units", unreachable)
    with pytest.raises(LayoutError, match="ota_pair"):
        cells.build(variant, tmp_path)


@pytest.mark.parametrize("field, value", [("l", 2.5), ("w", 600.0)])
def test_pair_mismatch_refused(design, field, value):
    variant = resized(design, M2={field: value})
    with pytest.raises(LayoutError, match="differ"):
        cells.plan(variant, "ota_pair")


def test_narrow_finger_refused(design):
    narrow = design.devices["M1"].fingers * (cells.MIN_FINGER_W - 0.1)
    variant = resized(design, M1={"w": narrow}, M2={"w": narrow})
    assert variant.devices["M1"].finger_w < cells.MIN_FINGER_W
    with pytest.raises(LayoutError, match="below"):
        cells.plan(variant, "ota_pair")


def test_finger_at_minimum_width_placed(design):
    edge = design.devices["M1"].fingers * cells.MIN_FINGER_W
    variant = resized(design, M1={"w": edge}, M2={"w": edge})
    assert cells.plan(variant, "ota_pair").finger_w == cells.MIN_FINGER_W


# Magic environment
def test_generate_units_needs_pdk_root(design, tmp_path, monkeypatch, no_magic):
    # A stub magic on PATH makes the lookup pass, so only PDK_ROOT is missing.
    tools = tmp_path / "bin"
    tools.mkdir()
    stub = tools / "magic"
    stub.write_text("#!/bin/sh\nexit 1\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="PDK_ROOT"):
        cells.generate_units([cells.plan(design, "ota_mirror")], tmp_path / "units")


def test_generate_units_needs_magic_on_path(design, tmp_path, monkeypatch, no_magic):
    rcfile = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    rcfile.parent.mkdir(parents=True)
    rcfile.write_text("")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(LayoutError, match="magic not found"):
        cells.generate_units([cells.plan(design, "ota_mirror")], tmp_path / "units")


def test_odd_row_count_above_one_is_refused(design, no_magic, monkeypatch):
    monkeypatch.setitem(cells.CELLS, "ota_pair", {**cells.CELLS["ota_pair"], "rows": 7})
    with pytest.raises(LayoutError, match="7 rows leave the last row without a facing row"):
        cells.plan(resized(design, M1={"fingers": 56}, M2={"fingers": 56}), "ota_pair")


# ports of the matched cells
@pytest.mark.parametrize("cell", sorted(cells.CELLS))
def test_ports_are_the_cell_nets(cell):
    spec = cells.CELLS[cell]
    nets = {net for pins in spec["nets"].values() for net in pins.values()} | {spec["rail"]}
    assert set(spec["ports"]) == nets


# command line
@pytest.mark.parametrize("text, message", [(None, "file not found"), ("kit = [\n", "not valid TOML")])
def test_bad_sizing_fails_in_one_line(tmp_path, capsys, no_magic, text, message):
    path = tmp_path / "sizing.toml"
    if text is not None:
        path.write_text(text)
    assert cells.main(["--sizing", str(path), "--out", str(tmp_path / "ota")]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith(f"truslew layout: {path}: {message}")
    assert len(output.err.splitlines()) == 1
    assert not (tmp_path / "ota").exists()
