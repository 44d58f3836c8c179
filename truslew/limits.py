"""Reader of the specification and of our own rows: the corners and binding rows of signoff/ota.toml and its include."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from truslew.kit import NAME as KIT
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")


class LimitsError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    own: bool = False


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None

    def meets(self, value):
        """True when value lies inside the limit; a value that is not finite never does."""
        if value is None or not math.isfinite(value):
            return False
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None and value > self.maximum:
            return False
        return True

    def margin(self, value):
        """Distance to the limit in the row's unit, negative when the limit is missed."""
        if value is None or not math.isfinite(value):
            return -math.inf
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)


@dataclass(frozen=True)
class Limits:
    path: str
    corners: tuple
    rows: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise LimitsError(f"{self.path}: no corner named {name!r}")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise LimitsError(f"{self.path}: no binding row named {name!r}")


def _number(path, where, table, key, required=True):
    if key not in table:
        if required:
            raise LimitsError(f"{path}: {where}: {key} missing")
        return None
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"{path}: {where}: {key} = {value!r} is not a number")
    return float(value)


def _text(path, where, table, key, default=None):
    value = table.get(key, default)
    if not isinstance(value, str) or not value:
        raise LimitsError(f"{path}: {where}: {key} missing or not a string")
    return value


def _read(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LimitsError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path}: not valid TOML ({error})") from None


def _merged(path, chain=()):
    """The file's kit, corners and rows after those of its includes, whose paths are given from the project's root.

    Corners of the innermost file, the specification's, come first; those of our own files are marked own.
    """
    data = _read(path)
    included = data.get("include")
    if included is None:
        merged = dict(data)
        merged["corner"] = [dict(entry, own=False) for entry in data.get("corner", [])]
        return merged
    if not isinstance(included, str) or not included:
        raise LimitsError(f"{path}: include = {included!r} is not a path")
    # every configuration lives in a folder one below the root
    inner_path = (path.resolve().parent.parent / included).resolve()
    if inner_path in chain:
        raise LimitsError(f"{path}: {included} is included twice")
    inner = _merged(inner_path, chain + (path.resolve(),))
    for key in ("kit", "kind"):
        if key in data and key in inner:
            raise LimitsError(f"{path}: {key} is given here and in {included}")
    merged = dict(inner)
    merged.update({key: value for key, value in data.items() if key not in ("corner", "spec", "include")})
    merged["corner"] = list(inner.get("corner", [])) + [dict(entry, own=True) for entry in data.get("corner", [])]
    merged["spec"] = list(inner.get("spec", [])) + list(data.get("spec", []))
    return merged


def load(path="signoff/ota.toml"):
    path = Path(path)
    data = _merged(path)

    kit = data.get("kit")
    if kit != KIT:
        raise LimitsError(f"{path}: unknown kit {kit!r}, only {KIT} is supported")

    corners = []
    for index, entry in enumerate(data.get("corner", [])):
        where = f"corner {index + 1}"
        name = _text(path, where, entry, "name")
        process = _text(path, name, entry, "process")
        if process not in PROCESSES:
            raise LimitsError(f"{path}: {name}: unknown process {process!r}")
        passives = {}
        for key in ("res", "cap"):
            passives[key] = _text(path, name, entry, key, "typ")
            if passives[key] not in PASSIVE_CORNERS:
                raise LimitsError(f"{path}: {name}: unknown {key} corner {passives[key]!r}")
        vdd = _number(path, name, entry, "vdd")
        temp = _number(path, name, entry, "temp")
        corners.append(Corner(name, process, vdd, temp, passives["res"], passives["cap"], entry.get("own", False) is True))
    if not corners:
        raise LimitsError(f"{path}: no corners")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise LimitsError(f"{path}: a corner name is repeated")

    rows = []
    names = [entry.get("name") for entry in data.get("spec", [])]
    if len(set(names)) != len(names):
        raise LimitsError(f"{path}: a row name is repeated")
    for index, entry in enumerate(data.get("spec", [])):
        where = f"spec {index + 1}"
        name = _text(path, where, entry, "name")
        if entry.get("stretch", False):
            continue
        minimum = _number(path, name, entry, "min", required=False)
        maximum = _number(path, name, entry, "max", required=False)
        if minimum is None and maximum is None:
            raise LimitsError(f"{path}: {name}: neither min nor max")
        rows.append(Row(name, _text(path, name, entry, "figure"), entry.get("unit", ""), minimum, maximum))
    if not rows:
        raise LimitsError(f"{path}: no binding rows")
    return Limits(str(path), tuple(corners), tuple(rows))
