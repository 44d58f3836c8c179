"""Loader of design/ota/sizing.toml.

Every consumer (netlist writer, layout script, benches) reads the sizing
through load(), so a sizing fault patches this one module.
"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from truslew import spice

KIT = "ihp-sg13g2"
GRID_UM = 0.005

# the kit's hv MOS parameters, whose header gives each model's valid range
MODEL_FILE = "sg13g2_moshv_parm.lib"
RANGE_HEAD = "Valid range for model:"
RANGE_LINE = re.compile(r"([LW])\s*=\s*\(\s*(\d+(?:\.\d+)?)\s*-\s*(\d+(?:\.\d+)?)\s*\)\s*um(?:\s+(nmos|pmos))?")

# device model and the type that the range lines name
MOS_MODELS = {
    "sg13_hv_nmos": "nmos",
    "sg13_hv_pmos": "pmos",
}

# kit minimums in um
PASSIVE_MODELS = {
    "rz": {"rppd": {"w_min": 0.5, "l_min": 0.5}},
    "cc": {"cap_cmim": {"w_min": 1.14, "l_min": 1.14}},
}
DEVICE_NAMES = ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8"]


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    w: float
    l: float
    fingers: int

    @property
    def finger_w(self):
        return round(self.w / self.fingers, 6)


@dataclass(frozen=True)
class Range:
    low: float
    high: float

    def holds(self, value):
        return self.low - 1e-9 <= value <= self.high + 1e-9


@dataclass(frozen=True)
class Passive:
    model: str
    value: float
    w: float
    l: float


@dataclass(frozen=True)
class Sizing:
    path: str
    kit: str
    cell: str
    ibias_ua: float
    i_tail_ua: float
    i_out_ua: float
    devices: dict
    rz: Passive
    cc: Passive


def _on_grid(value):
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def model_file():
    try:
        return spice.models_folder() / MODEL_FILE
    except spice.SpiceError as error:
        raise SizingError(str(error)) from None


def _range_block(path, lines, start):
    """The ranges of the block whose head is on lines[start], keyed by (type, 'l' or 'w')."""
    found = {}
    text = lines[start].split(RANGE_HEAD, 1)[1]
    number = start
    while text.strip():
        match = RANGE_LINE.fullmatch(text.strip())
        if not match:
            raise SizingError(f"{path}:{number + 1}: unreadable range line {lines[number].strip()!r}")
        key, low, high, kind = match.groups()
        low, high = float(low), float(high)
        if not 0 < low < high:
            raise SizingError(f"{path}:{number + 1}: range {low:g} - {high:g} um is empty")
        for name in [kind] if kind else sorted(set(MOS_MODELS.values())):
            if (name, key.lower()) in found:
                raise SizingError(f"{path}:{number + 1}: second {key} range for {name}")
            found[name, key.lower()] = Range(low, high)
        number += 1
        if number == len(lines) or not lines[number].startswith("*"):
            break
        text = lines[number][1:]

    for name in sorted(set(MOS_MODELS.values())):
        for key in ("l", "w"):
            if (name, key) not in found:
                raise SizingError(f"{path}:{start + 1}: no {key.upper()} range for {name}")
    return found


def model_ranges(path=None):
    """Valid L and finger W of each MOS model in um, from the header of the kit's model file."""
    path = Path(path) if path else model_file()
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SizingError(f"{path}: model file not found") from None
    except UnicodeDecodeError:
        raise SizingError(f"{path}: model file is not text") from None

    # The file repeats the header for each model, so every copy must agree.
    blocks = [(number, _range_block(path, lines, number)) for number, line in enumerate(lines) if RANGE_HEAD in line]
    if not blocks:
        raise SizingError(f"{path}: no {RANGE_HEAD!r} line")
    first_line, first = blocks[0]
    for number, block in blocks[1:]:
        if block != first:
            raise SizingError(f"{path}:{number + 1}: valid range differs from the one on line {first_line + 1}")
    return {model: {key: first[kind, key] for key in ("l", "w")} for model, kind in MOS_MODELS.items()}


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, key, message):
        raise SizingError(f"{self.path}: {key}: {message}")

    def get(self, table, key, prefix, kind):
        name = f"{prefix}.{key}" if prefix else key
        if not isinstance(table, dict) or key not in table:
            self.fail(name, "missing")
        value = table[key]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                self.fail(name, f"expected a number, got {value!r}")
            value = float(value)
            if not math.isfinite(value) or value <= 0:
                self.fail(name, f"must be a positive number, got {value!r}")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                self.fail(name, f"expected an integer, got {value!r}")
            if value < 1:
                self.fail(name, f"must be 1 or more, got {value}")
        elif not isinstance(value, kind):
            self.fail(name, f"expected {kind.__name__}, got {value!r}")
        return value

    def length(self, table, key, prefix, minimum=None):
        value = self.get(table, key, prefix, float)
        if not _on_grid(value):
            self.fail(f"{prefix}.{key}", f"{value} um is off the {GRID_UM} um grid")
        if minimum is not None and value < minimum - 1e-9:
            self.fail(f"{prefix}.{key}", f"{value} um is below the kit's minimum of {minimum} um")
        return value

    def within(self, key, what, value, model, valid, source):
        if not valid.holds(value):
            self.fail(key, f"{what} is outside the valid range of {model}, {valid.low:g} to {valid.high:g} um ({source})")


def load(path="design/ota/sizing.toml", model_path=None):
    """The sizing at path, checked against the model file (the kit's by default)."""
    path = Path(path)
    reader = _Reader(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: file not found") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None

    kit = reader.get(data, "kit", "", str)
    if kit != KIT:
        reader.fail("kit", f"unknown kit {kit!r}, only {KIT} is supported")
    cell = reader.get(data, "cell", "", str)

    bias = reader.get(data, "bias", "", dict)
    ibias = reader.get(bias, "ibias_ua", "bias", float)
    i_tail = reader.get(bias, "i_tail_ua", "bias", float)
    i_out = reader.get(bias, "i_out_ua", "bias", float)

    table = reader.get(data, "device", "", dict)
    for extra in sorted(set(table) - set(DEVICE_NAMES)):
        reader.fail(f"device.{extra}", "unknown device")
    model_path = Path(model_path) if model_path else model_file()
    ranges = model_ranges(model_path)
    devices = {}
    for name in DEVICE_NAMES:
        prefix = f"device.{name}"
        entry = reader.get(table, name, "device", dict)
        model = reader.get(entry, "model", prefix, str)
        if model not in MOS_MODELS:
            reader.fail(f"{prefix}.model", f"unknown device model {model!r}")
        fingers = reader.get(entry, "fingers", prefix, int)
        w = reader.length(entry, "w", prefix)
        l = reader.length(entry, "l", prefix)
        finger_w = w / fingers
        if not _on_grid(finger_w):
            reader.fail(f"{prefix}.w", f"{w} um over {fingers} fingers is off the {GRID_UM} um grid")
        reader.within(f"{prefix}.w", f"finger width {finger_w:g} um", finger_w, model, ranges[model]["w"], model_path.name)
        reader.within(f"{prefix}.l", f"{l:g} um", l, model, ranges[model]["l"], model_path.name)
        devices[name] = Mos(name, model, w, l, fingers)

    passives = {}
    for key, unit in (("rz", "ohm"), ("cc", "pf")):
        entry = reader.get(data, key, "", dict)
        model = reader.get(entry, "model", key, str)
        if model not in PASSIVE_MODELS[key]:
            reader.fail(f"{key}.model", f"unknown device model {model!r}")
        limits = PASSIVE_MODELS[key][model]
        passives[key] = Passive(
            model,
            reader.get(entry, unit, key, float),
            reader.length(entry, "w", key, limits["w_min"]),
            reader.length(entry, "l", key, limits["l_min"]),
        )

    return Sizing(str(path), kit, cell, ibias, i_tail, i_out, devices, passives["rz"], passives["cc"])
