import copy
import json
import re
import shutil
import tomllib

import pytest

from truslew import sizing
from truslew.sizing import Range, SizingError

SMALL = "tests/cases/sizing_small.toml"
PMOS_RANGE = "*                                       L = (0.40 - 10)um   pmos"
WIDTH_RANGE = "*                                       W = (0.30 - 10)um"


def _toml_lines(table, prefix=""):
    scalars = [f"{key} = {json.dumps(value)}" for key, value in table.items() if not isinstance(value, dict)]
    lines = ([f"[{prefix}]"] if prefix and scalars else []) + scalars
    for key, value in table.items():
        if isinstance(value, dict):
            lines += ["", *_toml_lines(value, f"{prefix}.{key}" if prefix else key)]
    return lines


@pytest.fixture
def small(root):
    return tomllib.loads((root / SMALL).read_text())


@pytest.fixture
def write(tmp_path):
    def write_sizing(data):
        path = tmp_path / "sizing.toml"
        text = data if isinstance(data, str) else "\n".join(_toml_lines(data)) + "\n"
        path.write_text(text)
        return path

    return write_sizing


@pytest.fixture
def models(tmp_path):
    """A copy of the kit's model file in tmp_path, with old replaced by new count times."""
    def copy_models(old=None, new=None, count=1):
        path = tmp_path / sizing.MODEL_FILE
        shutil.copy(sizing.model_file(), path)
        if old is not None:
            text = path.read_text()
            assert text.count(old) == 2
            path.write_text(text.replace(old, new, count))
        return path

    return copy_models


def _fails(path, key, message=""):
    return pytest.raises(SizingError, match=re.escape(f"{path}: {key}: {message}"))


# real first cut
def test_real_sizing_loads(root):
    assert sizing.load("design/ota/sizing.toml").kit == "ihp-sg13g2"


def test_real_input_pair_is_matched(root):
    devices = sizing.load("design/ota/sizing.toml").devices
    m1, m2 = devices["M1"], devices["M2"]
    assert m1.model == m2.model == "sg13_hv_pmos"
    assert (m1.w, m1.l, m1.fingers) == (m2.w, m2.l, m2.fingers)


def test_real_input_pair_fingers_are_in_range(root):
    devices = sizing.load("design/ota/sizing.toml").devices
    assert [(devices[name].fingers, devices[name].finger_w) for name in ("M1", "M2")] == [(16, 10.0)] * 2


def test_small_sizing_loads(root):
    design = sizing.load(SMALL)
    assert sorted(design.devices) == sizing.DEVICE_NAMES


# model ranges, M1 is a pmos and M3 an nmos
def test_kit_model_ranges(root):
    assert sizing.model_ranges() == {
        "sg13_hv_nmos": {"l": Range(0.45, 10.0), "w": Range(0.3, 10.0)},
        "sg13_hv_pmos": {"l": Range(0.40, 10.0), "w": Range(0.3, 10.0)},
    }


@pytest.mark.parametrize(
    "device, key, value, valid",
    [
        ("M1", "w", 0.295, "sg13_hv_pmos, 0.3 to 10 um"),
        ("M1", "w", 10.005, "sg13_hv_pmos, 0.3 to 10 um"),
        ("M3", "w", 0.295, "sg13_hv_nmos, 0.3 to 10 um"),
        ("M3", "w", 10.005, "sg13_hv_nmos, 0.3 to 10 um"),
        ("M1", "l", 0.395, "sg13_hv_pmos, 0.4 to 10 um"),
        ("M1", "l", 10.005, "sg13_hv_pmos, 0.4 to 10 um"),
        ("M3", "l", 0.445, "sg13_hv_nmos, 0.45 to 10 um"),
        ("M3", "l", 10.005, "sg13_hv_nmos, 0.45 to 10 um"),
    ],
)
def test_outside_model_range_fails(small, write, device, key, value, valid):
    small["device"][device].update({key: value, "fingers": 1})
    path = write(small)
    with _fails(path, f"device.{device}.{key}", f"{'finger width ' if key == 'w' else ''}{value:g} um is outside"
                f" the valid range of {valid} (sg13g2_moshv_parm.lib)"):
        sizing.load(path)


@pytest.mark.parametrize(
    "device, key, value",
    [
        ("M1", "w", 0.3), ("M1", "w", 10.0), ("M3", "w", 0.3), ("M3", "w", 10.0),
        ("M1", "l", 0.40), ("M1", "l", 10.0), ("M3", "l", 0.45), ("M3", "l", 10.0),
    ],
)
def test_inside_model_range_passes(small, write, device, key, value):
    small["device"][device].update({key: value, "fingers": 1})
    mos = sizing.load(write(small)).devices[device]
    assert getattr(mos, key) == value


def test_wide_finger_of_many_fails(small, write):
    small["device"]["M1"].update({"w": 40.2, "fingers": 4})
    path = write(small)
    with _fails(path, "device.M1.w", "finger width 10.05 um is outside"):
        sizing.load(path)


# model file
def test_copied_model_file_is_read(root, models):
    assert sizing.load(SMALL, models()).devices["M1"].fingers == 4


@pytest.mark.parametrize(
    "old, new",
    [
        (WIDTH_RANGE, WIDTH_RANGE.replace("(0.30 - 10)", "(0.30 - )")),
        (WIDTH_RANGE, WIDTH_RANGE.replace("um", " nm")),
        (PMOS_RANGE, PMOS_RANGE.replace("0.40", "0.4.0")),
        (PMOS_RANGE, PMOS_RANGE.replace("pmos", "pfet")),
    ],
)
def test_garbled_range_line_fails(root, models, old, new):
    path = models(old, new)
    with pytest.raises(SizingError, match=re.escape(f"{path}:") + r"\d+: unreadable range line"):
        sizing.load(SMALL, path)


def test_missing_range_line_fails(root, models):
    path = models(PMOS_RANGE + "\n", "")
    with pytest.raises(SizingError, match=re.escape(f"{path}:") + r"\d+: no L range for pmos"):
        sizing.load(SMALL, path)


def test_repeated_range_line_fails(root, models):
    path = models(PMOS_RANGE, PMOS_RANGE.replace("pmos", "nmos"))
    with pytest.raises(SizingError, match=re.escape(f"{path}:") + r"\d+: second L range for nmos"):
        sizing.load(SMALL, path)


def test_empty_range_fails(root, models):
    path = models(WIDTH_RANGE, WIDTH_RANGE.replace("(0.30 - 10)", "(10 - 0.30)"))
    with pytest.raises(SizingError, match="range 10 - 0.3 um is empty"):
        sizing.load(SMALL, path)


def test_missing_range_head_fails(root, models):
    path = models("Valid range for model:", "Range:", 2)
    with pytest.raises(SizingError, match=re.escape(f"{path}: no 'Valid range for model:' line")):
        sizing.load(SMALL, path)


# The file holds two copies of the header, and either may be the odd one.
@pytest.mark.parametrize("copy_number", [0, 1])
def test_disagreeing_range_copies_fail(root, models, copy_number):
    path = models()
    text = path.read_text()
    first = text.index(WIDTH_RANGE)
    at = text.index(WIDTH_RANGE, first + 1) if copy_number else first
    path.write_text(text[:at] + WIDTH_RANGE.replace("0.30", "0.50") + text[at + len(WIDTH_RANGE):])
    with pytest.raises(SizingError, match=re.escape(f"{path}:") + r"\d+: valid range differs from the one on line \d+"):
        sizing.load(SMALL, path)


def test_binary_model_file_fails(root, tmp_path):
    path = tmp_path / sizing.MODEL_FILE
    path.write_bytes(b"* Valid range for model: \xff\xfe\n")
    with pytest.raises(SizingError, match=re.escape(f"{path}: model file is not text")):
        sizing.load(SMALL, path)


def test_missing_model_file_fails(root, tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(SizingError, match=re.escape(f"{path}: model file not found")):
        sizing.load(SMALL, path)


def test_unset_pdk_root_fails(root, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT is not set"):
        sizing.load(SMALL)


# 5 nm grid
@pytest.mark.parametrize("key", ["w", "l"])
def test_off_grid_fails(small, write, key):
    small["device"]["M1"][key] = 2.002
    path = write(small)
    with _fails(path, f"device.M1.{key}", "2.002 um is off the"):
        sizing.load(path)


def test_fingers_off_grid_fails(small, write):
    small["device"]["M1"]["fingers"] = 3
    path = write(small)
    with _fails(path, "device.M1.w", "8.0 um over 3 fingers is off the"):
        sizing.load(path)


# file faults
def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SizingError) as error:
        sizing.load(path)
    assert str(error.value) == f"{path}: file not found"


def test_garbled_file_fails(write):
    path = write("kit = ihp-sg13g2\n[bias\n")
    with pytest.raises(SizingError, match=re.escape(f"{path}: not valid TOML")):
        sizing.load(path)


# missing keys, wrong values
@pytest.mark.parametrize("keys", [("device", "M5", "l"), ("bias", "i_tail_ua"), ("rz",)])
def test_missing_key_fails(small, write, keys):
    table = small
    for key in keys[:-1]:
        table = table[key]
    del table[keys[-1]]
    path = write(small)
    with _fails(path, ".".join(keys), "missing"):
        sizing.load(path)


def test_wrong_type_fails(small, write):
    small["device"]["M1"]["w"] = "20"
    path = write(small)
    with _fails(path, "device.M1.w", "expected a number"):
        sizing.load(path)


def test_unknown_model_fails(small, write):
    small["device"]["M1"]["model"] = "sg13_lv_pmos"
    path = write(small)
    with _fails(path, "device.M1.model", "unknown device model"):
        sizing.load(path)


def test_extra_device_fails(small, write):
    small["device"]["M9"] = copy.deepcopy(small["device"]["M8"])
    path = write(small)
    with _fails(path, "device.M9", "unknown device"):
        sizing.load(path)


def test_wrong_kit_fails(small, write):
    small["kit"] = "nokit"
    path = write(small)
    with _fails(path, "kit", "unknown kit 'nokit'"):
        sizing.load(path)


# message form
FAULTS = [
    ('kit = "ihp-sg13g2', 'kit = "ihp-sg13g2\n'),  # unterminated string
    ('kit = "ihp-sg13g2"', 'kit = "nokit"'),
    ("ibias_ua = 5.0", "ibias_ua = -5.0"),
    ("w = 8.0", 'w = "20"'),
    ("w = 8.0", "w = 2.002"),
    ("w = 8.0", "w = 80.0"),
    ("fingers = 4", "fingers = 3"),
    ("fingers = 4", "fingers = 0"),
    ("[rz]", "[rx]"),
    ('"sg13_hv_pmos"', '"nomos\\nnext"'),  # newline inside the value
]


@pytest.mark.parametrize("old, new", FAULTS)
def test_message_is_one_line_led_by_path(root, write, old, new):
    path = write((root / SMALL).read_text().replace(old, new, 1))
    with pytest.raises(SizingError) as error:
        sizing.load(path)
    message = str(error.value)
    assert message.startswith(f"{path}: ")
    assert "\n" not in message
