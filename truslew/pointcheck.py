"""Second simulation of the gm/ID tables at one operating point per device."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from truslew import gmid, pending, spice

POLARITY = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}
QUANTITIES = ("id_w", "gm_gds", "ft")
TOLERANCE = 0.01
# gm/gds between VDS grid lines rests on the cubic in VDS
OFF_GRID_GDS_TOLERANCE = 0.02

# the checked points, all at tt, 27 C and gm/ID = 12
CORNER = "tt"
TEMP = 27.0
VSB = 0.0
GM_ID = 12.0


class Case(NamedTuple):
    w_um: float
    fingers: int
    l_um: float
    vds: float

    @property
    def finger_um(self):
        return self.w_um / self.fingers


# one case at each finger width, then VDS and L between grid lines
CASES = (
    Case(5.0, 2, 1.0, 1.0),
    Case(10.0, 2, 1.0, 1.0),
    Case(20.0, 2, 1.0, 1.0),
    Case(20.0, 2, 1.0, 0.45),
    Case(20.0, 2, 1.0, 0.9),
    Case(20.0, 2, 1.0, 2.6),
    Case(20.0, 2, 1.25, 1.0),
    Case(20.0, 2, 2.5, 1.0),
)


# sweep limits
STEP = 0.001
WINDOW = 0.25
VGS_MAX = 3.6
MAX_POINTS = 4001
OP_GM_ID_TOLERANCE = 0.002

DECK = """\
* {title}
.lib cornerMOShv.lib mos_{corner}
.temp {temp:g}

vd d 0 {vd:.4f}
vg g 0 {vg}
vs s 0 0
vb b 0 0
xm d g s b {device} w={width:g}u l={length:g}u ng={fingers}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
{analysis}
quit
.endc
.end
"""


class Row(NamedTuple):
    quantity: str
    table: float
    simulated: float
    error: float
    passed: bool


def table_point(table, gm_id, temp, l_um, vds, vsb, finger_um):
    curve = table.curve(temp, l_um, vds, vsb, finger_um)
    return {name: curve.by_gm_id(gm_id, name) for name in ("vgs", *QUANTITIES)}


# ngspice runs

def find_crossing(vgs, gm_id, target):
    """VGS where gm/ID falls through the target, above the peak of gm/ID."""
    vgs = np.asarray(vgs, dtype=float)
    gm_id = np.asarray(gm_id, dtype=float)
    peak = int(np.argmax(gm_id))
    if gm_id[peak] < target:
        raise spice.SpiceError(f"gm/ID peaks at {gm_id[peak]:.4g} in the window, below the target {target:g}")
    below = np.flatnonzero(gm_id[peak:] <= target)
    if not len(below):
        raise spice.SpiceError(
            f"gm/ID = {target:g} is not crossed between VGS = {vgs[peak]:.3f} V and {vgs[-1]:.3f} V"
        )
    index = peak + int(below[0])
    if index == peak:
        return float(vgs[index])
    high, low = gm_id[index - 1], gm_id[index]
    fraction = (high - target) / (high - low)
    return float(vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1]))


def _deck(title, device, corner, temp, width, fingers, length, vds, vgs, analysis):
    polarity = POLARITY[device]
    return DECK.format(
        title=title,
        corner=corner,
        temp=temp,
        vd=polarity * vds,
        vg=f"{polarity * vgs:.7f}" if vgs else "0",
        device=device,
        width=width,
        length=length,
        fingers=fingers,
        analysis=analysis,
    )


def simulate_point(device, corner, w_um, fingers, l_um, vds, gm_id, folder, temp=27, expected_vgs=None):
    if device not in POLARITY:
        raise spice.SpiceError(f"unknown device {device!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("sweep.txt", "op.txt"):
        (folder / name).unlink(missing_ok=True)
    polarity = POLARITY[device]
    instance = f"@n.xm.n{device}"

    # sweep window on the 1 mV grid
    if expected_vgs is None:
        start, stop = 0.0, VGS_MAX
    else:
        start = max(0.0, round((expected_vgs - WINDOW) / STEP) * STEP)
        stop = round((expected_vgs + WINDOW) / STEP) * STEP
    points = int(round((stop - start) / STEP)) + 1
    if points > MAX_POINTS:
        raise spice.SpiceError(f"a sweep of {points} points exceeds the limit of {MAX_POINTS}")

    # VGS sweep
    sweep = "\n".join(
        [
            f"save {instance}[ids] {instance}[gm] v(g)",
            f"dc vg {polarity * start:.4f} {polarity * stop:.4f} {polarity * STEP:.4f}",
            f"let vgs = {polarity} * v(g)",
            f"let ids = {instance}[ids]",
            f"let gm = {instance}[gm]",
            "wrdata sweep.txt vgs ids gm",
        ]
    )
    title = f"VGS sweep of {device} at {corner}, W = {w_um:g} um in {fingers} fingers"
    spice.run_deck(folder, "sweep", _deck(title, device, corner, temp, w_um, fingers, l_um, vds, 0.0, sweep))
    swept = spice.read_columns(folder / "sweep.txt", ("vgs", "ids", "gm"), rows=points)
    conducting = (swept["ids"] > 0) & (swept["gm"] > 0)
    if not conducting.any():
        raise spice.SpiceError(f"{folder / 'sweep.txt'}: the device does not conduct in the window")
    vgs = find_crossing(swept["vgs"][conducting], swept["gm"][conducting] / swept["ids"][conducting], gm_id)

    # operating point
    names = ("vgs", "ids", "gm", "gds", "cgg")
    point = "\n".join(
        [
            "op",
            f"let vgs = {polarity} * v(g)",
            *(f"let {name} = {instance}[{name}]" for name in names[1:]),
            f"wrdata op.txt {' '.join(names)}",
        ]
    )
    title = f"operating point of {device} at {corner}, W = {w_um:g} um in {fingers} fingers"
    spice.run_deck(folder, "op", _deck(title, device, corner, temp, w_um, fingers, l_um, vds, vgs, point))
    values = {name: float(column[0]) for name, column in spice.read_columns(folder / "op.txt", names, rows=1).items()}
    for name in names[1:]:
        if values[name] <= 0:
            raise spice.SpiceError(f"{folder / 'op.txt'}: {name} = {values[name]:g} is not positive")

    # The sweep and the op must land on the same point, or the interpolation went astray.
    simulated_gm_id = values["gm"] / values["ids"]
    if abs(simulated_gm_id / gm_id - 1) > OP_GM_ID_TOLERANCE:
        raise spice.SpiceError(
            f"{folder / 'op.txt'}: gm/ID = {simulated_gm_id:.5g} at VGS = {vgs:.5f} V, the sweep gave {gm_id:g}"
        )

    return {
        "vgs": values["vgs"],
        "id_w": values["ids"] / w_um,
        "gm_id": simulated_gm_id,
        "gm_gds": values["gm"] / values["gds"],
        "ft": values["gm"] / (2 * math.pi * values["cgg"]),
    }


# comparison

def tolerances(table, case):
    """1 % everywhere, and 2 % on gm/gds where VDS lies between grid lines."""
    on_grid = np.any(np.isclose(table.grid["vds"], case.vds, rtol=0, atol=1e-9))
    limits = dict.fromkeys(QUANTITIES, TOLERANCE)
    if not on_grid:
        limits["gm_gds"] = OFF_GRID_GDS_TOLERANCE
    return limits


def compare(table_values, simulated, tolerance=TOLERANCE):
    rows = []
    for name in QUANTITIES:
        limit = tolerance[name] if isinstance(tolerance, dict) else tolerance
        reference, value = float(table_values[name]), float(simulated[name])
        if not (math.isfinite(reference) and math.isfinite(value)) or reference == 0:
            raise spice.SpiceError(f"{name}: cannot compare {value:g} with a table value of {reference:g}")
        error = abs(value - reference) / abs(reference)
        rows.append(Row(name, reference, value, error, error <= limit))
    return rows


def worst(rows):
    if not rows:
        raise spice.SpiceError("no rows to compare")
    return max(rows, key=lambda row: row.error)


# command

def case_name(device, case):
    name = f"tables-point-{device}-w{case.w_um:g}-ng{case.fingers}"
    if case.l_um != 1.0:
        name += f"-l{case.l_um:g}"
    if case.vds != 1.0:
        name += f"-vds{case.vds:g}"
    return name


def run_cases(tables, out, cases=CASES):
    results = []
    for device in POLARITY:
        table = gmid.load(tables, device, CORNER)
        for case in cases:
            name = case_name(device, case)
            expected = table_point(table, GM_ID, TEMP, case.l_um, case.vds, VSB, case.finger_um)
            simulated = simulate_point(
                device, CORNER, case.w_um, case.fingers, case.l_um, case.vds, GM_ID, Path(out) / name, temp=TEMP,
                expected_vgs=expected["vgs"],
            )
            results.append((name, device, case, compare(expected, simulated, tolerances(table, case))))
    return results


def _format(results, keys):
    lines = [
        f"{'device':<14}{'W/um':>6}{'ng':>4}{'L/um':>6}{'VDS/V':>7}  {'quantity':<8}{'table':>13}{'simulated':>13}"
        f"{'error':>9}  result"
    ]
    for _, device, case, rows in results:
        for row in rows:
            lines.append(
                f"{device:<14}{case.w_um:>6g}{case.fingers:>4}{case.l_um:>6g}{case.vds:>7g}  {row.quantity:<8}"
                f"{row.table:>13.5g}{row.simulated:>13.5g}{100 * row.error:>8.2f}%  {'pass' if row.passed else 'miss'}"
            )
    lines.append("")
    for name, _, _, rows in results:
        failed = [row for row in rows if not row.passed]
        largest = worst(rows)
        if not failed:
            status = "pass"
        elif pending.is_listed(keys, name):
            status = "listed miss"
        else:
            status = "miss"
        lines.append(f"{name:<48}{status:<13}worst {largest.quantity} {100 * largest.error:.2f}%")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="truslew tables-check")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default="build/tables/check")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    try:
        keys = pending.keys(args.pending)
        results = run_cases(args.tables, args.out)
    except (spice.SpiceError, pending.PendingError, gmid.TableError) as error:
        print(f"truslew tables-check: {error}", file=sys.stderr)
        return 2

    print(_format(results, keys))
    unlisted = [
        name for name, *_, rows in results if not all(row.passed for row in rows) and not pending.is_listed(keys, name)
    ]
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main())
