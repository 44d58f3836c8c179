"""Loader of design/ota/sizing.toml.

Every consumer (netlist writer, layout script, benches) reads the sizing
through load(), so a sizing fault patches this one module.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
GRID_UM = 0.005

# kit minimums in um
MOS_MODELS = {
    "sg13_hv_nmos": {"w_min": 0.15, "l_min": 0.45},
    "sg13_hv_pmos": {"w_min": 0.15, "l_min": 0.40},
}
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

    def length(self, table, key, prefix, minimum):
        value = self.get(table, key, prefix, float)
        if not _on_grid(value):
            self.fail(f"{prefix}.{key}", f"{value} um is off the {GRID_UM} um grid")
        if value < minimum - 1e-9:
            self.fail(f"{prefix}.{key}", f"{value} um is below the kit's minimum of {minimum} um")
        return value


def load(path="design/ota/sizing.toml"):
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
    devices = {}
    for name in DEVICE_NAMES:
        prefix = f"device.{name}"
        entry = reader.get(table, name, "device", dict)
        model = reader.get(entry, "model", prefix, str)
        if model not in MOS_MODELS:
            reader.fail(f"{prefix}.model", f"unknown device model {model!r}")
        limits = MOS_MODELS[model]
        fingers = reader.get(entry, "fingers", prefix, int)
        w = reader.length(entry, "w", prefix, limits["w_min"])
        l = reader.length(entry, "l", prefix, limits["l_min"])
        finger_w = w / fingers
        if not _on_grid(finger_w):
            reader.fail(f"{prefix}.w", f"{w} um over {fingers} fingers is off the {GRID_UM} um grid")
        if finger_w < limits["w_min"] - 1e-9:
            reader.fail(f"{prefix}.w", f"finger width {finger_w:g} um is below the kit's minimum of {limits['w_min']} um")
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
