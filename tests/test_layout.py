import dataclasses

import pytest

from truslew import sizing
from truslew.layout import __main__ as layout_command
from truslew.layout import mirror, ota, pair, rows, units
from truslew.layout.builder import LayoutError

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

    monkeypatch.setattr(units.subprocess, "run", refuse)
    monkeypatch.setattr(units.subprocess, "Popen", refuse)


# real design
def test_real_pair_plan(design):
    found = pair.plan(design)
    assert found.rows == ["D" + "ABBA" * 2 + "D"] * 4
    assert (found.unit.w, found.unit.l) == (10.0, 1.0)


def test_real_mirror_plan(design):
    assert mirror.plan(design).rows == ["DABBAD"]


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

    monkeypatch.setattr(units, "generate", unreachable)
    with pytest.raises(LayoutError, match="ota_pair"):
        layout_command.build(variant, tmp_path)


@pytest.mark.parametrize("field, value", [("l", 2.5), ("w", 600.0)])
def test_pair_mismatch_refused(design, field, value):
    variant = resized(design, M2={field: value})
    with pytest.raises(LayoutError, match="differ"):
        pair.plan(variant)


def test_narrow_finger_refused(design):
    narrow = design.devices["M1"].fingers * (rows.MIN_FINGER_W - 0.1)
    variant = resized(design, M1={"w": narrow}, M2={"w": narrow})
    assert variant.devices["M1"].finger_w < rows.MIN_FINGER_W
    with pytest.raises(LayoutError, match="below"):
        pair.plan(variant)


def test_finger_at_minimum_width_placed(design):
    edge = design.devices["M1"].fingers * rows.MIN_FINGER_W
    variant = resized(design, M1={"w": edge}, M2={"w": edge})
    assert pair.plan(variant).unit.w == rows.MIN_FINGER_W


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
        units.generate([mirror.plan(design).unit], tmp_path / "units")


def test_generate_units_needs_magic_on_path(design, tmp_path, monkeypatch, no_magic):
    rcfile = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    rcfile.parent.mkdir(parents=True)
    rcfile.write_text("")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(LayoutError, match="magic not found"):
        units.generate([mirror.plan(design).unit], tmp_path / "units")


def test_odd_row_count_above_one_is_refused(design, no_magic, monkeypatch):
    monkeypatch.setitem(sizing.LAYOUT_ROWS, "ota_pair", 7)
    with pytest.raises(LayoutError, match="7 rows leave the last row without a facing row"):
        pair.plan(resized(design, M1={"fingers": 56}, M2={"fingers": 56}))


# ports of the matched cells
@pytest.mark.parametrize("plan", [pair.plan, mirror.plan])
def test_ports_are_the_cell_nets(design, plan):
    group = plan(design)
    nets = {net for pins in group.nets.values() for net in pins.values()} | {group.rail}
    assert set(group.ports) == nets


# groups of the whole OTA
def test_real_bias_row(design):
    group = ota.bias_plan(design)
    assert len(group.rows) == ota.BIAS_ROWS
    assert group.rows[1] == group.rows[0][::-1]
    for row in group.rows:
        centre = [index for index, letter in enumerate(row) if letter == "C"]
        assert abs(sum(centre) / len(centre) - (len(row) - 1) / 2) <= 0.5
    assert {letter: "".join(group.rows).count(letter) for letter in "ABC"} == {"A": 150, "B": 12, "C": 4}
    assert group.rail == "VDD"
    assert group.nets["B"]["D"] == "TAIL"


def test_bias_row_refuses_odd_count(design):
    with pytest.raises(LayoutError, match="ota_bias: 5 fingers of C do not split into 2 equal rows"):
        ota.bias_plan(resized(design, M8={"fingers": 5, "w": 50.0}))


def test_bias_row_refuses_mixed_sizes(design):
    with pytest.raises(LayoutError, match="differ in model, finger width or length"):
        ota.bias_plan(resized(design, M5={"l": 3.0}))


def test_real_second_stage(design):
    group = ota.second_plan(design)
    assert group.rows == ["D" + "A" * 28 + "D"]
    assert group.nets["A"] == {"D": "OUT", "G": "N1", "S": "VSS"}


# command line
@pytest.mark.parametrize("text, message", [(None, "file not found"), ("kit = [\n", "not valid TOML")])
def test_bad_sizing_fails_in_one_line(tmp_path, capsys, no_magic, text, message):
    path = tmp_path / "sizing.toml"
    if text is not None:
        path.write_text(text)
    assert layout_command.main(["--sizing", str(path), "--out", str(tmp_path / "ota")]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith(f"truslew layout: {path}: {message}")
    assert len(output.err.splitlines()) == 1
    assert not (tmp_path / "ota").exists()


# the whole OTA, drawn once through Magic
@pytest.fixture(scope="module")
def ota_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    layout_command.build(sizing.load(REAL), folder, [ota.NAME])
    return folder


@pytest.fixture(scope="module")
def drawn_ota(ota_folder):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(ota_folder / "ota.gds"))
    return layout


@pytest.fixture
def bias_drawn(ota_folder):
    import klayout.db as db

    def draw(group):
        layout = db.Layout()
        layout.dbu = 0.001
        unit = units.read_mos(layout, ota_folder / "units" / f"{group.unit.name}.gds")
        return rows.assemble(layout, group, unit)

    return draw


def test_bias_tracks_keep_out_outside_and_tail_short(design, bias_drawn):
    group = ota.bias_plan(design)
    drawn = bias_drawn(group)
    for row in range(ota.BIAS_ROWS):
        spans = {net: drawn.tracks[net][row] for net in ota.BIAS_TRACKS}
        ordered = sorted(spans, key=lambda net: spans[net][0])
        assert ordered == list(ota.BIAS_TRACKS if row % 2 == 0 else ota.BIAS_TRACKS[::-1])
    out_left, out_right = drawn.spans["OUT"][0]
    for left, right in drawn.spans["TAIL"]:
        assert right - left < (out_right - out_left) / 4
        assert left > out_left


def test_track_order_must_name_the_row_nets(design, bias_drawn):
    group = dataclasses.replace(ota.bias_plan(design), order=("OUT", "VDD", "TAIL"))
    with pytest.raises(LayoutError, match="track order"):
        bias_drawn(group)


def test_ota_labels_sit_on_their_metal(drawn_ota):
    import klayout.db as db

    from truslew.layout import builder

    top = drawn_ota.top_cell()
    found = {}
    for name in ("Metal1", "Metal3", "Metal4", "TopMetal1"):
        metal = db.Region(top.begin_shapes_rec(drawn_ota.layer(*builder.kit_layers()[name])))
        for shape in top.shapes(drawn_ota.layer(*builder.kit_layers()[f"{name}.text"])).each():
            point = shape.text.position()
            assert not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), shape.text.string
            found[shape.text.string] = name
    assert set(found) == {"INP", "INN", "OUT", "IBIAS", "VDD", "VSS", "n1", "n2", "tail", "nz"}


def test_ota_places_every_group_on_the_grid(drawn_ota):
    top = drawn_ota.top_cell()
    names = set()
    for instance in top.each_inst():
        names.add(drawn_ota.cell(instance.cell_index).name)
        displacement = instance.dcplx_trans.disp
        for value in (displacement.x, displacement.y):
            assert abs(value / sizing.GRID_UM - round(value / sizing.GRID_UM)) < 1e-6
    assert {pair.NAME, mirror.NAME, ota.BIAS, ota.SECOND} <= names
    assert len(names) == 6
