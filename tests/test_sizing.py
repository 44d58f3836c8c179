import copy
import json
import re
import tomllib

import pytest

from truslew import sizing
from truslew.sizing import SizingError

SMALL = "tests/cases/sizing_small.toml"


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


def test_small_sizing_loads(root):
    design = sizing.load(SMALL)
    assert sorted(design.devices) == sizing.DEVICE_NAMES


# kit minimums, M1 is a pmos and M3 an nmos
@pytest.mark.parametrize(
    "device, key, value",
    [("M1", "w", 0.145), ("M3", "w", 0.145), ("M3", "l", 0.445), ("M1", "l", 0.395)],
)
def test_below_kit_minimum_fails(small, write, device, key, value):
    small["device"][device].update({key: value, "fingers": 1})
    path = write(small)
    with _fails(path, f"device.{device}.{key}", f"{value} um is below the kit's minimum"):
        sizing.load(path)


@pytest.mark.parametrize(
    "device, key, value",
    [("M1", "w", 0.15), ("M3", "w", 0.15), ("M3", "l", 0.45), ("M1", "l", 0.40)],
)
def test_at_kit_minimum_passes(small, write, device, key, value):
    small["device"][device].update({key: value, "fingers": 1})
    mos = sizing.load(write(small)).devices[device]
    assert getattr(mos, key) == value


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
