"""Values of the nulling resistor (rppd) and the Miller capacitor (cap_cmim) at every passive corner.

tables/passives.sp measures a grid of rppd and cap_cmim geometries at the
temperatures of the specification, one ngspice run per passive corner of the
kit (typ, bcs, wcs), and writes rppd.dat and cap_cmim.dat into
build/passives/<corner>. This module fits, per corner and temperature,

    R = sheet * L / W + 2 * head / W                 (Ohm; W, L in um)
    C = area * W * L + perimeter * 2 * (W + L)       (fF; W, L in um)

with sheet in Ohm/sq, head in Ohm*um, area in fF/um2 and perimeter in fF/um,
each by least squares on the relative error. A corner or a temperature that
was not swept is an error, never an extrapolation.
"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from truslew import spice
from truslew.limits import PASSIVE_CORNERS
from truslew.sizing import PASSIVE_MODELS

CORNERS = PASSIVE_CORNERS
TEMPS = (-40.0, 27.0, 125.0)
DECK = Path(__file__).resolve().parents[1] / "tables" / "passives.sp"
FOLDER = "build/passives"
TABLE = "fit.txt"
TOLERANCE = 1e-9

# the two measured files of a run, their value column and the kit minimums in um
FILES = {"rppd": ("rppd.dat", "r_ohm"), "cap_cmim": ("cap_cmim.dat", "c_farad")}
MINIMUM_UM = {"rppd": PASSIVE_MODELS["rz"]["rppd"], "cap_cmim": PASSIVE_MODELS["cc"]["cap_cmim"]}
COLUMNS = ("temp_c", "w_um", "l_um")
FEMTO = 1e-15


class PassiveError(ValueError):
    pass


@dataclass(frozen=True)
class Resistor:
    """rppd at one res corner and temperature."""

    sheet: float  # Ohm/sq
    head: float  # Ohm*um, one head
    misfit: float  # largest relative misfit over the swept geometries
    points: int

    def value(self, w_um, l_um):
        return self.sheet * l_um / w_um + 2 * self.head / w_um


@dataclass(frozen=True)
class Capacitor:
    """cap_cmim at one cap corner and temperature."""

    area: float  # fF/um2
    perimeter: float  # fF/um
    misfit: float
    points: int

    def value(self, w_um, l_um):
        return (self.area * w_um * l_um + self.perimeter * 2 * (w_um + l_um)) * FEMTO


def _temp(temp, where):
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise PassiveError(f"{where}: temperature {temp!r} is not a number")
    for swept in TEMPS:
        if abs(temp - swept) <= TOLERANCE:
            return swept
    raise PassiveError(f"{where}: {temp:g} C was not swept, only {', '.join(f'{t:g}' for t in TEMPS)} C")


def _size(device, name, value):
    minimum = MINIMUM_UM[device][f"{name}_min"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PassiveError(f"{device}: {name} = {value!r} is not a number")
    if value < minimum:
        raise PassiveError(f"{device}: {name} = {value:g} um is below the kit minimum of {minimum:g} um")
    return float(value)


@dataclass(frozen=True)
class Passives:
    folder: str
    resistors: dict  # (corner, temp) -> Resistor
    capacitors: dict  # (corner, temp) -> Capacitor

    def _fit(self, fits, device, corner, temp):
        key = f"{device} at {corner!r}"
        if corner not in {swept for swept, _ in fits}:
            known = ", ".join(dict.fromkeys(swept for swept, _ in fits))
            raise PassiveError(f"{self.folder}: no {device} corner {corner!r}, only {known}")
        return fits[corner, _temp(temp, f"{self.folder}: {key}")]

    def resistor(self, res_corner, temp):
        return self._fit(self.resistors, "rppd", res_corner, temp)

    def capacitor(self, cap_corner, temp):
        return self._fit(self.capacitors, "cap_cmim", cap_corner, temp)

    def resistance(self, res_corner, temp, w_um, l_um):
        """Ohm of rppd (b = 0) of drawn W and L in um."""
        fit = self.resistor(res_corner, temp)
        return fit.value(_size("rppd", "w", w_um), _size("rppd", "l", l_um))

    def capacitance(self, cap_corner, temp, w_um, l_um):
        """Farad of cap_cmim of drawn W and L in um."""
        fit = self.capacitor(cap_corner, temp)
        return fit.value(_size("cap_cmim", "w", w_um), _size("cap_cmim", "l", l_um))

    def sheet(self, res_corner, temp):
        return self.resistor(res_corner, temp).sheet

    def head(self, res_corner, temp):
        return self.resistor(res_corner, temp).head

    def area(self, cap_corner, temp):
        return self.capacitor(cap_corner, temp).area

    def perimeter(self, cap_corner, temp):
        return self.capacitor(cap_corner, temp).perimeter


# reading and fitting

def _read(path, value):
    if not path.is_file():
        raise PassiveError(f"{path}: file not found, run `make passives`")
    try:
        columns = spice.read_columns(path, (*COLUMNS, value))
    except spice.SpiceError as error:
        raise PassiveError(str(error)) from None
    return columns


def _least_squares(path, temp, basis, measured):
    """Coefficients of measured ~ basis @ x, minimising the relative error."""
    weights = 1 / measured
    solution, _, rank, _ = np.linalg.lstsq(basis * weights[:, None], measured * weights, rcond=None)
    if rank < basis.shape[1]:
        raise PassiveError(f"{path}: the geometries at {temp:g} C do not determine the fit")
    misfit = float(np.max(np.abs(basis @ solution / measured - 1)))
    if not all(math.isfinite(x) and x > 0 for x in solution):
        raise PassiveError(f"{path}: the fit at {temp:g} C is not positive and finite ({solution})")
    return [float(x) for x in solution], misfit


def fit_file(path, device):
    """Fits of one measured file per swept temperature."""
    path = Path(path)
    name, value = FILES[device]
    columns = _read(path, value)
    temps, w, l, measured = (columns[key] for key in (*COLUMNS, value))
    if np.any(w <= 0) or np.any(l <= 0) or np.any(measured <= 0):
        raise PassiveError(f"{path}: a size or a measured value is not positive")
    unknown = sorted({float(t) for t in temps if not any(abs(t - swept) <= TOLERANCE for swept in TEMPS)})
    if unknown:
        raise PassiveError(f"{path}: temperature {', '.join(f'{t:g}' for t in unknown)} C was not asked for")

    fits = {}
    geometries = None
    for temp in TEMPS:
        rows = np.abs(temps - temp) <= TOLERANCE
        if not rows.any():
            raise PassiveError(f"{path}: no rows at {temp:g} C")
        sizes = sorted(zip(w[rows], l[rows]))
        if len(set(sizes)) != len(sizes):
            raise PassiveError(f"{path}: a geometry is repeated at {temp:g} C")
        if geometries is not None and sizes != geometries:
            raise PassiveError(f"{path}: the geometries at {temp:g} C differ from those at {TEMPS[0]:g} C")
        geometries = sizes
        wr, lr, yr = w[rows], l[rows], measured[rows]
        if device == "rppd":
            (sheet, head), misfit = _least_squares(path, temp, np.column_stack([lr / wr, 2 / wr]), yr)
            fits[temp] = Resistor(sheet, head, misfit, int(rows.sum()))
        else:
            basis = np.column_stack([wr * lr, 2 * (wr + lr)]) * FEMTO
            (area, perimeter), misfit = _least_squares(path, temp, basis, yr)
            fits[temp] = Capacitor(area, perimeter, misfit, int(rows.sum()))
    return fits


def load_corners(folder=FOLDER, corners=CORNERS):
    folder = Path(folder)
    resistors, capacitors = {}, {}
    for corner in corners:
        if corner not in CORNERS:
            raise PassiveError(f"unknown passive corner {corner!r}, only {', '.join(CORNERS)}")
        for device, fits in (("rppd", resistors), ("cap_cmim", capacitors)):
            path = folder / corner / FILES[device][0]
            for temp, fit in fit_file(path, device).items():
                fits[corner, temp] = fit
    return Passives(str(folder), resistors, capacitors)


def load(folder=FOLDER):
    """The fits of all three passive corners, from the runs of `make passives`."""
    return load_corners(folder, CORNERS)


# ngspice runs

def render(corner):
    if corner not in CORNERS:
        raise PassiveError(f"unknown passive corner {corner!r}, only {', '.join(CORNERS)}")
    try:
        template = DECK.read_text()
    except FileNotFoundError:
        raise PassiveError(f"{DECK}: deck not found") from None
    text = template.replace("CORNER", corner)
    for line in (f".lib cornerRES.lib res_{corner}", f".lib cornerCAP.lib cap_{corner}"):
        if text.count(line) != 1:
            raise PassiveError(f"{DECK}: the line {line!r} is not there exactly once")
    return text


def run(corner, out=FOLDER):
    """One ngspice run of the deck at a passive corner, in out/<corner>."""
    folder = Path(out) / corner
    text = render(corner)
    folder.mkdir(parents=True, exist_ok=True)
    for name, _ in FILES.values():
        (folder / name).unlink(missing_ok=True)
    spice.run_deck(folder, "passives", text)
    return folder


def run_all(corners=CORNERS, out=FOLDER, jobs=None):
    jobs = max(1, min(len(corners), jobs or os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda corner: run(corner, out), corners))


def table(passives, corners=CORNERS):
    """The fitted figures, one line per corner and temperature."""
    lines = [
        f"{'corner':<7}{'temp':>6}  {'sheet':>9}  {'head':>8}  {'R misfit':>8}  "
        f"{'area':>9}  {'perimeter':>9}  {'C misfit':>8}",
        f"{'':<7}{'C':>6}  {'Ohm/sq':>9}  {'Ohm*um':>8}  {'%':>8}  {'fF/um2':>9}  {'fF/um':>9}  {'%':>8}",
    ]
    for corner in corners:
        for temp in TEMPS:
            r, c = passives.resistor(corner, temp), passives.capacitor(corner, temp)
            lines.append(
                f"{corner:<7}{temp:>6g}  {r.sheet:>9.3f}  {r.head:>8.3f}  {100 * r.misfit:>8.3f}  "
                f"{c.area:>9.5f}  {c.perimeter:>9.5f}  {100 * c.misfit:>8.4f}"
            )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m truslew.passives",
        description="Run tables/passives.sp at the passive corners and print the fitted rppd and cap_cmim figures.",
    )
    parser.add_argument("--out", default=FOLDER, help="folder of the run folders (default %(default)s)")
    parser.add_argument("corners", nargs="*", default=list(CORNERS), help="passive corners (default: typ bcs wcs)")
    args = parser.parse_args(argv)
    corners = list(dict.fromkeys(args.corners))
    stamp = Path(args.out) / TABLE
    try:
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown:
            raise PassiveError(f"unknown passive corner {', '.join(map(repr, unknown))}, only {', '.join(CORNERS)}")
        stamp.unlink(missing_ok=True)
        run_all(corners, args.out)
        text = table(load_corners(args.out, corners), corners)
    except (PassiveError, spice.SpiceError) as error:
        print(f"passives: {error}", file=sys.stderr)
        return 2
    header = f"# python -m truslew.passives --out {args.out} {' '.join(corners)}"
    stamp.write_text(f"{header}\n{text}\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
