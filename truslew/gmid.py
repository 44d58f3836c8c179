"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, swept by tables/sweep.sp.

A table holds one finger of a device at one process corner on a grid of
finger width, temperature, L, VDS, VSB and VGS, per unit width of that finger.
A curve is taken at a swept finger width, temperature and VSB, interpolated
in L (on a log scale) and VDS (a cubic through the four nearest grid lines),
and then read along gm/ID or along the current density ID/W. A device of fixed
size and current keeps its density at every corner, so corner evaluations go
by density. Nothing is extrapolated, and VSB is never interpolated.
"""

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = (
    "vgs", "w", "temp", "l", "vds", "vsb",
    "id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cdg", "cgsol", "cgdol", "cjd", "cjs", "vth", "vdsat",
)
AXES = ("w", "temp", "l", "vds", "vsb", "vgs")
MEASURED = COLUMNS[len(AXES):]
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TOLERANCE = 1e-9

# voltages are interpolated as they are, every other column on a log scale
# wherever all its neighbours in the grid are positive
LINEAR = ("vth", "vdsat")
VDS_POINTS = 4


class TableError(ValueError):
    pass


def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}" / "table.npy"


def load(folder, device, corner):
    """The packed table of make tables, or a text table (the test excerpt) in the same folder."""
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}")
    packed = table_path(folder, device, corner)
    text = packed.with_name("table.dat")
    if packed.is_file():
        return read_packed(packed, device, corner)
    if text.is_file():
        return read(text, device, corner)
    raise TableError(f"{packed}: table not found")


# text tables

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
    return from_rows(path, device, corner, np.array(rows))


def from_rows(path, device, corner, data):
    for index, name in enumerate(COLUMNS):
        bad = ~np.isfinite(data[:, index])
        if bad.any():
            line = int(np.argmax(bad))
            raise TableError(f"{path}: column {name} is not a number in data row {line + 1}")
    grid = {name: np.unique(data[:, COLUMNS.index(name)]) for name in AXES}
    shape = tuple(len(grid[name]) for name in AXES)
    expected = int(np.prod(shape))
    if len(data) != expected:
        raise TableError(f"{path}: {len(data)} rows where the grid needs {expected}, the table is incomplete")
    keys = [COLUMNS.index(name) for name in AXES]
    order = np.lexsort([data[:, key] for key in reversed(keys)])
    data = data[order]
    for axis_index, name in enumerate(AXES):
        column = data[:, COLUMNS.index(name)].reshape(shape)
        expanded = grid[name].reshape([-1 if i == axis_index else 1 for i in range(len(AXES))])
        if not np.allclose(column, np.broadcast_to(expanded, shape), rtol=1e-9, atol=1e-15):
            raise TableError(f"{path}: the {name} axis is not a full grid")
    measured = [COLUMNS.index(name) for name in MEASURED]
    return Table(path, device, corner, grid, data[:, measured].reshape(*shape, len(MEASURED)))


# packed tables

def read_raw(path):
    """Plots of an ngspice binary rawfile written with appendwrite, as (names, data) pairs."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise TableError(f"{path}: rawfile not found") from None
    plots = []
    position = 0
    while position < len(blob):
        marker = blob.find(b"Binary:\n", position)
        if marker < 0:
            raise TableError(f"{path}: header without data at byte {position}")
        header = blob[position:marker].decode("ascii", errors="replace").splitlines()
        fields = {}
        names = []
        in_variables = False
        for line in header:
            if in_variables:
                parts = line.split()
                if len(parts) < 2:
                    raise TableError(f"{path}: garbled variable line {line!r}")
                names.append(parts[1])
            elif line.startswith("Variables:"):
                in_variables = True
            elif ":" in line:
                key, _, value = line.partition(":")
                fields[key.strip()] = value.strip()
        if "real" not in fields.get("Flags", ""):
            raise TableError(f"{path}: plot at byte {position} is not real data")
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise TableError(f"{path}: plot at byte {position} has no variable or point count") from None
        if count != len(names):
            raise TableError(f"{path}: plot at byte {position} lists {len(names)} of {count} variables")
        start = marker + len(b"Binary:\n")
        end = start + 8 * count * points
        if end > len(blob):
            raise TableError(f"{path}: plot at byte {position} is cut short")
        data = np.frombuffer(blob[start:end], dtype="<f8").reshape(points, count)
        plots.append(([name.split("(")[-1].rstrip(")") for name in names], data))
        position = end
    if not plots:
        raise TableError(f"{path}: no plots")
    return plots


def pack(raw_path, table_file, grid_file, device, corner, pre_layout=1):
    plots = read_raw(raw_path)
    rows = []
    for names, data in plots:
        # the sweep scale comes first and is not a table column
        if names[1:] != list(COLUMNS):
            raise TableError(f"{raw_path}: plot holds {' '.join(names[1:])}, expected {' '.join(COLUMNS)}")
        rows.append(data[:, 1:])
    table = from_rows(Path(raw_path), device, corner, np.concatenate(rows))

    grid = {
        "generator": "tables/run.sh and truslew.gmid pack, from the sweep of make tables",
        "device": device,
        "corner": corner,
        "pre_layout": pre_layout,
        "axes": {name: table.grid[name].tolist() for name in AXES},
        "measured": list(MEASURED),
    }
    grid_file, table_file = Path(grid_file), Path(table_file)
    grid_file.write_text(json.dumps(grid, indent=1) + "\n")
    partial = table_file.with_suffix(".partial.npy")
    np.save(partial, table.data)
    os.replace(partial, table_file)
    return table


def read_packed(path, device, corner):
    path = Path(path)
    grid_path = path.with_name("grid.json")
    try:
        grid = json.loads(grid_path.read_text())
    except FileNotFoundError:
        raise TableError(f"{grid_path}: grid not found") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{grid_path}: not valid JSON ({error})") from None
    if grid.get("device") != device or grid.get("corner") != corner:
        raise TableError(f"{grid_path}: holds {grid.get('device')} {grid.get('corner')}, expected {device} {corner}")
    if grid.get("measured") != list(MEASURED):
        raise TableError(f"{grid_path}: measured columns {grid.get('measured')} are not {list(MEASURED)}")
    try:
        axes = {name: np.array(grid["axes"][name], dtype=float) for name in AXES}
    except (KeyError, TypeError, ValueError):
        raise TableError(f"{grid_path}: an axis is missing or not numeric") from None
    try:
        data = np.load(path, mmap_mode="r")
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: cannot be read ({error})") from None
    shape = tuple(len(axes[name]) for name in AXES) + (len(MEASURED),)
    if data.shape != shape:
        raise TableError(f"{path}: shape {data.shape} does not match the grid {shape}")
    return Table(path, device, corner, axes, data)


# lookups

@dataclass
class Curve:
    """One finger at one width, temperature, L, VDS and VSB, along VGS."""

    table: "Table"
    where: str
    finger_um: float
    values: dict
    clean: np.ndarray

    def quantity(self, name):
        raw = self.values
        if name in raw:
            return raw[name]
        if name == "id_w":
            return raw["id"] / self.finger_um
        if name == "gm_id":
            return raw["gm"] / raw["id"]
        if name == "gm_gds":
            return raw["gm"] / raw["gds"]
        if name == "ft":
            return raw["gm"] / (2.0 * math.pi * raw["cgg"])
        if name.endswith("_w") and name[:-2] in MEASURED:
            return raw[name[:-2]] / self.finger_um
        raise TableError(f"unknown quantity {name!r}")

    def _strong_branch(self):
        """Indices from the peak of gm/ID upward in VGS, where gm/ID falls."""
        gm_id = self.quantity("gm_id")
        valid = self.clean & (self.values["id"] > 0) & (self.values["gm"] > 0)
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
        vgs = float(np.interp(gm_id, axis[::-1], self.values["vgs"][branch][::-1]))
        return self.at_vgs(vgs, name)

    def _density_axis(self):
        density = self.quantity("id_w")
        conducting = self.clean & (density > 0)
        axis = np.log(density[conducting])
        if np.any(np.diff(axis) <= 0):
            raise TableError(f"{self.where}: ID/W does not rise with VGS")
        return density, conducting, axis

    def by_density(self, id_w, name):
        density, conducting, axis = self._density_axis()
        low, high = float(density[conducting][0]), float(density[conducting][-1])
        if not (id_w > 0 and low * (1 - TOLERANCE) <= id_w <= high * (1 + TOLERANCE)):
            raise TableError(f"{self.where}: ID/W = {id_w:g} A/um is outside the swept range {low:.4g} to {high:.4g} A/um")
        return float(np.interp(math.log(id_w), axis, self.quantity(name)[conducting]))

    def smooth_vgs(self, densities, margin=3, order=5):
        """VGS at each current density from a polynomial fit of log ID/W over the grid lines around them.

        The density lookup is piecewise linear in VGS, and its kinks would show as false
        harmonics in a distortion estimate, so that estimate inverts this smooth fit instead.
        """
        densities = np.asarray(densities, dtype=float)
        density, conducting, axis = self._density_axis()
        low, high = float(density[conducting][0]), float(density[conducting][-1])
        if not (np.all(densities > 0) and densities.min() >= low and densities.max() <= high):
            raise TableError(f"{self.where}: ID/W from {densities.min():g} to {densities.max():g} A/um"
                             f" is outside the swept range {low:.4g} to {high:.4g} A/um")
        gates = self.values["vgs"][conducting]
        first = max(int(np.searchsorted(axis, math.log(densities.min()))) - 1 - margin, 0)
        last = min(int(np.searchsorted(axis, math.log(densities.max()))) + margin, len(axis) - 1)
        if last - first < 2:
            raise TableError(f"{self.where}: too few points near ID/W = {densities.mean():g} A/um for a smooth fit")
        centre = gates[first:last + 1].mean()
        fit = np.polynomial.Polynomial.fit(gates[first:last + 1] - centre, axis[first:last + 1],
                                           min(order, last - first))
        slope = fit.deriv()
        targets = np.log(densities)
        vgs = np.interp(targets, axis, gates) - centre
        for _ in range(20):
            step = (fit(vgs) - targets) / slope(vgs)
            vgs = vgs - step
            if np.max(np.abs(step)) < 1e-12:
                break
        else:
            raise TableError(f"{self.where}: the smooth fit did not invert in 20 steps")
        return vgs + centre

    def at_vgs(self, vgs, name):
        """A quantity at a gate voltage inside the sweep, interpolated linearly in VGS."""
        axis = self.values["vgs"]
        if not axis[0] - TOLERANCE <= vgs <= axis[-1] + TOLERANCE:
            raise TableError(f"{self.where}: VGS = {vgs:.6g} V is outside the swept range {axis[0]:g} to {axis[-1]:g} V")
        quantity = self.quantity(name)
        index = int(np.clip(np.searchsorted(axis, vgs) - 1, 0, len(axis) - 2))
        pair = quantity[index:index + 2]
        if name not in LINEAR and name != "vgs" and np.all(pair > 0):
            return float(np.exp(np.interp(vgs, axis[index:index + 2], np.log(pair))))
        return float(np.interp(vgs, axis[index:index + 2], pair))


def lagrange_weights(grid, value, points=VDS_POINTS):
    """Indices and weights of a polynomial through the nearest grid lines."""
    count = min(points, len(grid))
    if count == 1:
        return np.array([0]), np.array([1.0])
    index = int(np.clip(np.searchsorted(grid, value) - 1, 0, len(grid) - 2))
    first = int(np.clip(index - (count // 2 - 1), 0, len(grid) - count))
    nodes = np.arange(first, first + count)
    xs = grid[nodes]
    weights = np.ones(count)
    for i in range(count):
        for j in range(count):
            if i != j:
                weights[i] *= (value - xs[j]) / (xs[i] - xs[j])
    return nodes, weights


class Table:
    def __init__(self, path, device, corner, grid, data):
        self.path = Path(path)
        self.device = device
        self.corner = corner
        self.grid = grid
        self.data = data
        self.widths_um = grid["w"] * 1e6
        self.lengths_um = grid["l"] * 1e6
        self.log_columns = np.array([name not in LINEAR for name in MEASURED])
        self.log_lengths = np.log(self.lengths_um)
        self.vgs_axis = np.asarray(grid["vgs"], dtype=float)
        self.id_column = MEASURED.index("id")
        self.gm_column = MEASURED.index("gm")
        self._slabs = {}

    @property
    def values(self):
        return {name: self.data[..., index] for index, name in enumerate(MEASURED)}

    def _check_range(self, name, value, grid, unit=""):
        low, high = float(grid[0]), float(grid[-1])
        if not low - TOLERANCE * max(1.0, abs(low)) <= value <= high + TOLERANCE * max(1.0, abs(high)):
            raise TableError(f"{self.path}: {name} = {value:.7g}{unit} is outside the swept range {low:g} to {high:g}{unit}")

    def _grid_line(self, name, value, grid, unit=""):
        # VSB is read on a grid line only. The lines lie 1 V apart, and a mix of two of them at
        # equal VGS blends curves whose thresholds differ by about 0.4 V, which reads ID/W and fT
        # far too low.
        self._check_range(name, value, grid, unit)
        near = np.abs(grid - value) <= TOLERANCE * np.maximum(1.0, np.abs(grid))
        if not near.any():
            index = int(np.searchsorted(grid, value))
            raise TableError(
                f"{self.path}: {name} = {value:.7g}{unit} lies between the grid lines"
                f" {grid[index - 1]:g} and {grid[index]:g}{unit}, and the tables hold {name} only on their grid lines"
            )
        return np.array([int(np.argmax(near))]), np.array([1.0])

    def _exact(self, name, value, grid, unit):
        matches = [index for index, item in enumerate(grid) if abs(item - value) <= 1e-6]
        if len(matches) != 1:
            swept = ", ".join(f"{item:g}" for item in grid)
            raise TableError(f"{self.path}: {name} {value:g}{unit} is not one of the swept {name}s {swept}{unit}")
        return matches[0]

    def _slab(self, width_index, temp_index):
        """One width and temperature in memory, with the log of its positive values."""
        key = (width_index, temp_index)
        if key not in self._slabs:
            values = np.array(self.data[width_index, temp_index], dtype=float)
            positive = values > 0
            logs = np.log(np.where(positive, values, 1.0))
            self._slabs[key] = (values, logs, positive)
        return self._slabs[key]

    def curve(self, temp, l_um, vds, vsb, finger_um):
        width_index = self._exact("finger width", finger_um, self.widths_um, " um")
        temp_index = self._exact("temperature", temp, self.grid["temp"], " C")
        self._check_range("L", l_um, self.lengths_um, " um")
        l_nodes, l_weights = lagrange_weights(self.log_lengths, math.log(l_um))
        self._check_range("VDS", vds, self.grid["vds"], " V")
        d_nodes, d_weights = lagrange_weights(self.grid["vds"], vds)
        b_nodes, b_weights = self._grid_line("VSB", vsb, self.grid["vsb"], unit=" V")

        # block of (L, VDS, VSB, VGS, quantity) around the point, grid lines of zero weight left out
        weights = l_weights[:, None, None] * d_weights[None, :, None] * b_weights[None, None, :]
        used = [np.flatnonzero(np.any(weights != 0, axis=other)) for other in ((1, 2), (0, 2), (0, 1))]
        weights = weights[np.ix_(*used)]
        pick = np.ix_(l_nodes[used[0]], d_nodes[used[1]], b_nodes[used[2]])
        values, logs, positive = self._slab(width_index, temp_index)
        block, logged, sign = values[pick], logs[pick], positive[pick]
        flat = weights.reshape(-1)
        count = flat.size
        mixed = flat @ block.reshape(count, -1)

        # log scale wherever the whole block is positive
        inside = self.log_columns & np.all(sign.reshape(count, *sign.shape[3:]), axis=0)
        mixed = mixed.reshape(block.shape[3:])
        if inside.any():
            mixed = np.where(inside, np.exp((flat @ logged.reshape(count, -1)).reshape(block.shape[3:])), mixed)

        # Leakage at the bottom of the sweep changes sign between grid lines, and a
        # linear mix of values decades apart there would show a false gm/ID peak.
        clean = inside[:, self.id_column] & inside[:, self.gm_column]

        values = {name: mixed[:, index] for index, name in enumerate(MEASURED)}
        values["vgs"] = self.vgs_axis
        where = (
            f"{self.path} at {temp:g} C, W = {finger_um:g} um per finger, L = {l_um:g} um,"
            f" VDS = {vds:g} V, VSB = {vsb:g} V"
        )
        return Curve(self, where, float(self.widths_um[width_index]), values, clean)

    def by_gm_id(self, gm_id, name, temp, l_um, vds, vsb, finger_um):
        return self.curve(temp, l_um, vds, vsb, finger_um).by_gm_id(gm_id, name)

    def by_density(self, id_w, name, temp, l_um, vds, vsb, finger_um):
        return self.curve(temp, l_um, vds, vsb, finger_um).by_density(id_w, name)

    def max_gm_id(self, temp, l_um, vds, vsb, finger_um):
        return self.curve(temp, l_um, vds, vsb, finger_um).max_gm_id()


def largest(values):
    """Index and value of the largest entry, refusing an empty or non-finite list."""
    values = list(values)
    if not values:
        raise TableError("no values to compare")
    if any(not math.isfinite(value) for value in values):
        raise TableError("a value to compare is not finite")
    index = max(range(len(values)), key=lambda position: values[position])
    return index, values[index]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m truslew.gmid")
    commands = parser.add_subparsers(dest="command", required=True)
    packing = commands.add_parser("pack", help="pack one sweep's rawfile into table.npy and grid.json")
    packing.add_argument("raw")
    packing.add_argument("table")
    packing.add_argument("grid")
    packing.add_argument("device", choices=DEVICES)
    packing.add_argument("corner", choices=CORNERS)
    packing.add_argument("--pre-layout", type=int, choices=(0, 1), default=1)
    args = parser.parse_args(argv)
    try:
        table = pack(args.raw, args.table, args.grid, args.device, args.corner, args.pre_layout)
    except TableError as error:
        print(f"truslew.gmid pack: {error}", file=sys.stderr)
        return 1
    print(f"{args.table}: {' x '.join(str(size) for size in table.data.shape)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
