"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, swept by tables/sweep.sp.

A table holds one device at one process corner on a grid of temperature, L,
VDS, VSB and VGS, per unit width at W = 10 um. Lookups interpolate in L (on a
log scale), VDS and VSB, and then along gm/ID or along the current density
ID/W. A device of fixed size and current keeps its density at every corner,
so corner evaluations go by density. Nothing is extrapolated.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("vgs", "temp", "l", "vds", "vsb", "id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
AXES = ("temp", "l", "vds", "vsb", "vgs")
WIDTH_UM = 10.0
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
DERIVED = ("id_w", "gm_id", "gm_gds", "ft", "gm_w", "gds_w", "cgg_w", "cgs_w", "cgd_w", "cdd_w")
TOLERANCE = 1e-9


class TableError(ValueError):
    pass


def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}" / "table.dat"


def load(folder, device, corner):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}")
    return read(table_path(folder, device, corner), device, corner)


def read(path, device="", corner=""):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"{path}: table not found") from None

    # every block of wrdata repeats its header, and the sweep scale comes first
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] in ("v-sweep", "#"):
            continue
        if line.lstrip().startswith("#"):
            continue
        if len(fields) != len(COLUMNS) + 1:
            raise TableError(f"{path}:{number}: expected {len(COLUMNS) + 1} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise TableError(f"{path}: no data")
    data = np.array(rows)
    for index, name in enumerate(COLUMNS):
        bad = ~np.isfinite(data[:, index])
        if bad.any():
            line = int(np.argmax(bad))
            raise TableError(f"{path}: column {name} is not a number in data row {line + 1}")
    return Table(path, device, corner, data)


@dataclass
class Curve:
    """One device at one temperature, L, VDS and VSB, along VGS."""

    table: "Table"
    where: str
    values: dict

    def quantity(self, name):
        raw = self.values
        width = WIDTH_UM
        if name in COLUMNS:
            return raw[name]
        if name == "id_w":
            return raw["id"] / width
        if name == "gm_id":
            return raw["gm"] / raw["id"]
        if name == "gm_gds":
            return raw["gm"] / raw["gds"]
        if name == "ft":
            return raw["gm"] / (2.0 * math.pi * raw["cgg"])
        if name.endswith("_w") and name[:-2] in COLUMNS:
            return raw[name[:-2]] / width
        raise TableError(f"unknown quantity {name!r}")

    def _strong_branch(self):
        """Indices from the peak of gm/ID upward in VGS, where gm/ID falls."""
        gm_id = self.quantity("gm_id")
        valid = (self.values["id"] > 0) & (self.values["gm"] > 0)
        if not valid.any():
            raise TableError(f"{self.where}: no conducting point")
        masked = np.where(valid, gm_id, -np.inf)
        peak = int(np.argmax(masked))
        branch = np.arange(peak, len(gm_id))
        branch = branch[valid[branch]]
        falling = np.all(np.diff(gm_id[branch]) < 0)
        if not falling:
            stop = int(np.argmax(np.diff(gm_id[branch]) >= 0))
            branch = branch[: stop + 1]
        return branch

    def max_gm_id(self):
        branch = self._strong_branch()
        return float(self.quantity("gm_id")[branch[0]])

    def by_gm_id(self, gm_id, name):
        branch = self._strong_branch()
        axis = self.quantity("gm_id")[branch]
        high, low = float(axis[0]), float(axis[-1])
        if not low - TOLERANCE <= gm_id <= high + TOLERANCE:
            raise TableError(f"{self.where}: gm/ID = {gm_id:g} is outside the swept range {low:.4g} to {high:.4g}")
        # gm/ID falls along the branch, so both are reversed for np.interp
        return float(np.interp(gm_id, axis[::-1], self.quantity(name)[branch][::-1]))

    def by_density(self, id_w, name):
        density = self.quantity("id_w")
        conducting = density > 0
        axis = np.log(density[conducting])
        if np.any(np.diff(axis) <= 0):
            raise TableError(f"{self.where}: ID/W does not rise with VGS")
        low, high = float(density[conducting][0]), float(density[conducting][-1])
        if not (id_w > 0 and low * (1 - TOLERANCE) <= id_w <= high * (1 + TOLERANCE)):
            raise TableError(f"{self.where}: ID/W = {id_w:g} A/um is outside the swept range {low:.4g} to {high:.4g} A/um")
        return float(np.interp(math.log(id_w), axis, self.quantity(name)[conducting]))


class Table:
    def __init__(self, path, device, corner, data):
        self.path = Path(path)
        self.device = device
        self.corner = corner
        self.grid = {}
        for name in AXES:
            self.grid[name] = np.unique(data[:, COLUMNS.index(name)])
        shape = tuple(len(self.grid[name]) for name in AXES)
        expected = int(np.prod(shape))
        if len(data) != expected:
            raise TableError(f"{self.path}: {len(data)} rows where the grid needs {expected}, the table is incomplete")
        keys = [COLUMNS.index(name) for name in AXES]
        order = np.lexsort([data[:, key] for key in reversed(keys)])
        data = data[order]
        for axis_index, name in enumerate(AXES):
            column = data[:, COLUMNS.index(name)].reshape(shape)
            expanded = self.grid[name].reshape([-1 if i == axis_index else 1 for i in range(len(AXES))])
            if not np.allclose(column, np.broadcast_to(expanded, shape), rtol=1e-9, atol=1e-15):
                raise TableError(f"{self.path}: the {name} axis is not a full grid")
        self.values = {name: data[:, index].reshape(shape) for index, name in enumerate(COLUMNS)}
        self.lengths_um = self.grid["l"] * 1e6

    def _bracket(self, name, value, grid, log=False, unit=""):
        low, high = float(grid[0]), float(grid[-1])
        if not low - TOLERANCE * max(1.0, abs(low)) <= value <= high + TOLERANCE * max(1.0, abs(high)):
            raise TableError(f"{self.path}: {name} = {value:.7g}{unit} is outside the swept range {low:g} to {high:g}{unit}")
        if len(grid) == 1:
            return [(0, 1.0)]
        position = np.log(grid) if log else grid
        target = math.log(value) if log else value
        index = int(np.clip(np.searchsorted(position, target) - 1, 0, len(grid) - 2))
        span = position[index + 1] - position[index]
        weight = float(np.clip((target - position[index]) / span, 0.0, 1.0))
        return [(index, 1.0 - weight), (index + 1, weight)]

    def curve(self, temp, l_um, vds, vsb=0.0):
        matches = np.flatnonzero(np.isclose(self.grid["temp"], temp, rtol=0, atol=1e-6))
        if len(matches) != 1:
            swept = ", ".join(f"{value:g}" for value in self.grid["temp"])
            raise TableError(f"{self.path}: temperature {temp:g} C is not one of the swept temperatures {swept}")
        temp_index = int(matches[0])
        lengths = self._bracket("L", l_um, self.lengths_um, log=True, unit=" um")
        drains = self._bracket("VDS", vds, self.grid["vds"], unit=" V")
        bulks = self._bracket("VSB", vsb, self.grid["vsb"], unit=" V")
        values = {}
        for name in COLUMNS:
            total = 0.0
            for l_index, l_weight in lengths:
                for d_index, d_weight in drains:
                    for b_index, b_weight in bulks:
                        weight = l_weight * d_weight * b_weight
                        if weight:
                            total = total + weight * self.values[name][temp_index, l_index, d_index, b_index, :]
            values[name] = np.asarray(total, dtype=float)
        where = f"{self.path} at {temp:g} C, L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"
        return Curve(self, where, values)

    def by_gm_id(self, gm_id, name, temp, l_um, vds, vsb=0.0):
        return self.curve(temp, l_um, vds, vsb).by_gm_id(gm_id, name)

    def by_density(self, id_w, name, temp, l_um, vds, vsb=0.0):
        return self.curve(temp, l_um, vds, vsb).by_density(id_w, name)

    def max_gm_id(self, temp, l_um, vds, vsb=0.0):
        return self.curve(temp, l_um, vds, vsb).max_gm_id()


def largest(values):
    """Index and value of the largest entry, refusing an empty or non-finite list."""
    values = list(values)
    if not values:
        raise TableError("no values to compare")
    if any(not math.isfinite(value) for value in values):
        raise TableError("a value to compare is not finite")
    index = max(range(len(values)), key=lambda position: values[position])
    return index, values[index]
