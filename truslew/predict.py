"""Predictions of every binding row for a sizing, at every corner, from the gm/ID tables.

The operating point of the follower at VCM is solved from the tables, every
device is linearised there with its own gm, gds and capacitances, and a nodal
model of the whole amplifier gives the loop gain in unity feedback (Tian's
double injection at the OUT to INN wire), the open loop of the second
simulation and the closed loop of gain 10. Slew, HD3 and supply current follow
from the same operating point. Nothing here runs SPICE.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from truslew import gmid, limits, parasitics, passives, sizing, well
from truslew.network import LOW_PHASE_LIMIT, Loop, Network, PredictError, crossing, loop_figures

# bench facts: load, bias, gain-of-10 network and the HD3 point
LOAD_OHM = 10e3
LOAD_F = 10e-12
FEEDBACK_OHM = 90e3
GROUND_OHM = 10e3
HD3_HZ = 100e3
HD3_AMPLITUDE = 1.0
INPUT_SPAN = 0.5
OUTPUT_SPAN = 1.0
SATURATION_MARGIN = 0.05
SLEW_LEVELS = (0.2, 0.8)

# solver limits, by count
OP_ITERATIONS = 40
DIODE_ITERATIONS = 20
SPLIT_ITERATIONS = 30
# 10 uV, well above the ripple that the 0.1 mV drain rounding of the curves leaves
OP_TOLERANCE = 1e-5
HD3_SAMPLES = 64
FREQUENCIES = np.logspace(0, 9, 9 * 40 + 1)
# a search first solves every fourth frequency (10 per decade)
COARSE_STEP = 4

# tables of the devices with pre_layout=0, as Magic writes them into the extracted netlist
POST_FOLDER = "post"

ROWS = ("dc_gain", "ugf", "phase_margin", "slew_rise", "slew_fall", "slew_rise_phase", "slew_fall_phase", "hd3", "iq")


# devices at one corner

@dataclass
class Point:
    """One device linearised at its operating point, totals over its fingers."""

    name: str
    vgs: float
    vds: float
    current: float
    vdsat: float
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdg: float
    cdd: float
    cgsol: float
    cgdol: float
    cjd: float

    @property
    def headroom(self):
        return self.vds - self.vdsat


class Device:
    def __init__(self, mos, table, temp):
        self.mos = mos
        self.table = table
        self.temp = temp
        self._curves = {}

    def curve(self, vds):
        # VDS is taken to 0.1 mV, so the solver's many nearby drains share one curve
        key = round(vds, 4)
        if key not in self._curves:
            try:
                self._curves[key] = self.table.curve(self.temp, self.mos.l, key, 0.0, self.mos.finger_w)
            except gmid.TableError as error:
                raise PredictError(f"{self.mos.name}: {error}") from None
        return self._curves[key]

    def vgs(self, current, vds):
        if not current > 0:
            raise PredictError(f"{self.mos.name}: drain current {current:g} A is not positive")
        try:
            return self.curve(vds).by_density(current / self.mos.w, "vgs")
        except gmid.TableError as error:
            raise PredictError(f"{self.mos.name}: {error}") from None

    def current(self, vgs, vds):
        try:
            return self.curve(vds).at_vgs(vgs, "id") * self.mos.fingers
        except gmid.TableError as error:
            raise PredictError(f"{self.mos.name}: {error}") from None

    def diode(self, current):
        vgs = self.vgs(current, 1.0)
        for _ in range(DIODE_ITERATIONS):
            updated = self.vgs(current, vgs)
            if abs(updated - vgs) < OP_TOLERANCE:
                return updated
            vgs = updated
        raise PredictError(f"{self.mos.name}: diode voltage did not settle in {DIODE_ITERATIONS} steps")

    def point(self, vgs, vds):
        curve = self.curve(vds)
        values = {}
        for name in ("id", "gm", "gds", "cgg", "cgd", "cdg", "cdd", "cgsol", "cgdol", "cjd"):
            values[name] = curve.at_vgs(vgs, name) * self.mos.fingers
        return Point(
            self.mos.name, vgs, vds, values["id"], curve.at_vgs(vgs, "vdsat"), values["gm"], values["gds"],
            values["cgg"], values["cgd"], values["cdg"], values["cdd"], values["cgsol"], values["cgdol"],
            values["cjd"],
        )


@dataclass
class Models:
    """Tables and passive values, loaded once for many predictions."""

    tables: dict
    passives: object
    well_model: object = None
    post: dict = field(default_factory=dict)

    @classmethod
    def load(cls, tables="build/tables", passive_folder="build/passives", processes=gmid.CORNERS, post=False):
        """With post, also the tables of the devices as the extracted netlist sets them (pre_layout=0)."""
        loaded, extracted = {}, {}
        try:
            for model in gmid.DEVICES:
                for process in processes:
                    loaded[model, process] = gmid.load(tables, model, process)
                    if post:
                        extracted[model, process] = gmid.load(Path(tables) / POST_FOLDER, model, process)
            values = passives.load(passive_folder)
        except gmid.TableError as error:
            raise PredictError(str(error)) from None
        except passives.PassiveError as error:
            raise PredictError(str(error)) from None
        return cls(loaded, values, post=extracted)

    def table(self, model, process, post=False):
        tables = self.post if post else self.tables
        if (model, process) not in tables:
            kind = "post-layout table" if post else "table"
            raise PredictError(f"no {kind} of {model} at process {process!r}")
        return tables[model, process]

    def well_capacitance(self, area_um2, perimeter_um, well_v, temp_c):
        """The pair's n-well to the substrate in F, from the kit's junction data, loaded once."""
        try:
            if self.well_model is None:
                self.well_model = well.WellModel()
            return self.well_model.capacitance(area_um2, perimeter_um, well_v, temp_c)
        except well.WellError as error:
            raise PredictError(f"the pair's well: {error}") from None


# what the layout adds

@dataclass(frozen=True)
class Wiring:
    """Capacitance in F that the layout adds to ground per net and between nets, the pair's well on tail
    apart, and the series resistance of the R_Z and C_C branch."""

    ground: dict = field(default_factory=dict)
    coupling: dict = field(default_factory=dict)
    well: float = 0.0
    series_ohm: float = 0.0

    def total(self, net):
        own = self.ground.get(net, 0.0) + (self.well if net == "tail" else 0.0)
        return own + sum(value for pair, value in self.coupling.items() if net in pair)

    def between(self, a, b):
        return self.coupling.get(tuple(sorted((a, b))), 0.0)

    def stamp(self, network, node):
        for net, value in self.ground.items():
            network.capacitance(node(net), "VSS", value)
        if self.well:
            network.capacitance(node("tail"), "VSS", self.well)
        for (a, b), value in self.coupling.items():
            network.capacitance(node(a), node(b), value)


NO_WIRING = Wiring()


def layout_wiring(found, well_um, models, corner, tail_v):
    """The wiring of parasitics.toml unscaled, and the pair's well of (area, perimeter) at tail_v and the corner."""
    if found is None:
        return NO_WIRING
    junction = 0.0
    if well_um is not None:
        junction = models.well_capacitance(well_um[0], well_um[1], tail_v, corner.temp)
    return Wiring(dict(found.ground), dict(found.coupling), junction, found.series_ohm)


# operating point

@dataclass
class OperatingPoint:
    vin: float
    i_tail: float
    i_out: float
    ibias: float
    nodes: dict
    points: dict

    def margins(self):
        return {name: point.headroom for name, point in self.points.items()}


def _split(devices, i_tail, n1):
    """Current of M1 such that M1 and the mirror output M4 together carry the tail current."""
    m3, m4 = devices["M3"], devices["M4"]

    def excess(i1):
        return i1 + m4.current(m3.diode(i1), n1) - i_tail

    low, high = 0.3 * i_tail, 0.7 * i_tail
    f_low, f_high = excess(low), excess(high)
    if f_low > 0 or f_high < 0:
        raise PredictError(f"the mirror cannot share a tail current of {i_tail * 1e6:.4g} uA")
    for _ in range(SPLIT_ITERATIONS):
        middle = low - f_low * (high - low) / (f_high - f_low)
        f_middle = excess(middle)
        if abs(f_middle) < 1e-6 * i_tail:
            return middle
        if f_middle < 0:
            low, f_low = middle, f_middle
        else:
            high, f_high = middle, f_middle
    raise PredictError(f"the split of the tail current did not settle in {SPLIT_ITERATIONS} steps")


def operating_point(devices, vdd, vin, ibias, vcm):
    """The follower with INP at vin and the load returned to VCM."""
    vsg8 = devices["M8"].diode(ibias)
    out = vin
    # first guess of one VSG above the input
    tail = vin + 0.8
    for _ in range(OP_ITERATIONS):
        i_tail = devices["M5"].current(vsg8, vdd - tail)
        i_out = devices["M7"].current(vsg8, vdd - out)
        n1 = devices["M6"].vgs(i_out - (out - vcm) / LOAD_OHM, out)
        i1 = _split(devices, i_tail, n1)
        i2 = i_tail - i1
        n2 = devices["M3"].diode(i1)
        new_tail = vin + devices["M2"].vgs(i2, tail - n1)
        new_out = new_tail - devices["M1"].vgs(i1, new_tail - n2)
        change = max(abs(new_tail - tail), abs(new_out - out))
        tail, out = new_tail, new_out
        if change < OP_TOLERANCE:
            break
    else:
        raise PredictError(f"operating point at VIN = {vin:.3f} V did not settle in {OP_ITERATIONS} steps")

    nodes = {"VDD": vdd, "VSS": 0.0, "INP": vin, "INN": out, "OUT": out,
             "tail": tail, "n1": n1, "n2": n2, "nz": n1, "IBIAS": vdd - vsg8}
    points = {}
    for name, (drain, gate, source) in sizing.CONNECTIONS.items():
        polarity = 1 if devices[name].mos.model == "sg13_hv_nmos" else -1
        vgs = polarity * (nodes[gate] - nodes[source])
        vds = polarity * (nodes[drain] - nodes[source])
        points[name] = devices[name].point(vgs, vds)
    return OperatingPoint(vin, i_tail, i_out, ibias, nodes, points)


# nodal model of the OTA

def build_network(op, rz_ohm, cc_farad, config, connections=None, wiring=NO_WIRING):
    """config: 'loop' (INN apart from OUT for the probe), 'open' (INN at AC ground), 'gain' (gain of 10).

    With rz_ohm None the network leaves out R_Z and C_C.
    """
    nodes = ["n1", "n2", "tail", "nz", "OUT", "IBIAS"]
    if config in ("loop", "gain"):
        nodes.append("INN")
    if config in ("open", "gain"):
        nodes.append("INP")
    network = Network(nodes)

    def node(name):
        if name == "INN" and config == "open":
            return "VCM"
        if name == "INP" and config == "loop":
            return "VCM"
        return name

    for name, (drain, gate, source) in (connections or sizing.CONNECTIONS).items():
        network.device(op.points[name], node(drain), node(gate), node(source))
    # without passives the caller adds R_Z and C_C through Network.solve(added=...)
    if rz_ohm is not None:
        network.conductance(*sizing.PASSIVE_CONNECTIONS["rz"], 1 / rz_ohm)
        network.capacitance(*sizing.PASSIVE_CONNECTIONS["cc"], cc_farad)
    network.conductance("OUT", "VCM", 1 / LOAD_OHM)
    network.capacitance("OUT", "VSS", LOAD_F)
    wiring.stamp(network, node)
    if config == "gain":
        network.conductance("OUT", "INN", 1 / FEEDBACK_OHM)
        network.conductance("INN", "VCM", 1 / GROUND_OHM)
    return network


def tian_loop(network, frequencies, added=None):
    """Loop gain at the OUT to INN wire from a voltage and a current injection."""
    # voltage injection: v(INN) - v(OUT) = 1
    voltage = network.solve(frequencies, {}, extra=[("INN", "OUT", 1.0)], added=added)
    out, inn = network.index["OUT"], network.index["INN"]
    t_voltage = -voltage[..., out] / voltage[..., inn]

    # current injection into INN with the probe at 0 V; the probe's branch current leaves INN toward OUT
    current = network.solve(frequencies, {"INN": 1.0}, extra=[("INN", "OUT", 0.0)], added=added)
    toward_out = current[..., -1]
    t_current = toward_out / (1.0 - toward_out)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


# slew

# The follower's edges are modelled on a grid of the output's progress x from 0
# to 1 of the step. The pair's charge balance gives the time at which the tail
# current has paid for each x (the slewing line); the fast start of each edge
# is a ramp at M7's or M6's limit, and the rising edge joins the line through
# the lag of the Miller loop. Both bench figures are read off that trajectory.
SLEW_POINTS = 41
SLEW_ITERATIONS = 3
DRIFT_STEP = 0.5
LINE_CREEP = 1e-3
SLEW_WINDOW = 20e-9
SLEW_SETTLED = 40e-9
SLEW_STEP = 0.25e-9
SLEW_SPAN = 1e-6
GATE_POINTS = 25
# M6 is taken as nearly off, not off, where the model asks it for no current
SINK_FLOOR = 0.01
# The screen counts a quarter of the off device's gate capacitance on the rising
# edge and none on the falling one. IBIAS droops on the falling edge and lifts the
# tail current, so with a quarter there the full model of the sizing with C_C of
# 3.2 pF and I_T of 40 uA came up to 8 % above the bound at ff_3v0_m40c. With none
# it stayed under 0.95 of the bound for that sizing and 0.67 for the first cut, but
# the sizing with C_C of 2.2 pF and I_T of 30 uA, whose M5 is 1 um long, reaches
# 1.10 I_T/C_C at ff_3v0_m40c, so the falling bound also allows the droop a quarter.
SCREEN_GATE = 0.25
SCREEN_DROOP = 1.25
# The rising ramp starts once the step's charge has pulled n1 down and cut M6
# off, and the falling one once n1 has risen to turn M6 on hard. Both delays
# are fixed numbers, set against the slew bench of the sizing committed in
# d8d9e53 and not modelled; benches/slew_study.py holds what they give on
# other sizings.
RISE_DELAY = 8e-9
FALL_DELAY = 2e-9


@dataclass
class SlewLine:
    """The charge line of one edge: x against the time at which the pair has paid for it."""

    rising: bool
    x: np.ndarray
    charge: np.ndarray
    current: np.ndarray
    compensation: np.ndarray
    c_tail: float

    def times(self, rz_ohm, cc_farad):
        """Time of each x, zero where the charge that the step injected runs out.

        R_Z's drop at the C_C current moves nz against n1, which is linear in R_Z.
        """
        direction = 1.0 if self.rising else -1.0
        charge = self.charge - direction * cc_farad * rz_ohm * self.compensation
        if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(self.current)) and np.all(self.current > 0)):
            raise PredictError("the pair's charge line of the slew model is not finite or its tail current not positive")
        # Where n1 recovering would hand C_C's charge back, the output does not wait for
        # the tail and only M7 holds it, so the line keeps its highest charge; the small
        # rise per step keeps the times in order.
        charge = np.maximum.accumulate(charge)
        charge = charge + LINE_CREEP * (charge[-1] - charge[0]) * self.x
        paid = np.concatenate([[0.0], np.cumsum(np.diff(charge) / (0.5 * (self.current[1:] + self.current[:-1])))])
        return paid - np.interp(0.0, charge, paid)


def gate_charge(device, vds):
    """VGS and the charge on the gate-to-source-and-bulk capacitance from VGS = 0, totals over the fingers."""
    curve = device.curve(vds)
    axis = curve.values["vgs"]
    grid = np.linspace(0.0, float(axis[-1]), 4 * GATE_POINTS)
    capacitance = [curve.at_vgs(vgs, "cgg") - curve.at_vgs(vgs, "cgd") + curve.at_vgs(vgs, "cgsol") for vgs in grid]
    steps = 0.5 * (np.array(capacitance[1:]) + np.array(capacitance[:-1])) * np.diff(grid)
    return grid, np.concatenate([[0.0], np.cumsum(steps)]) * device.mos.fingers


def _charge_at(vgs, axis, charge):
    # below VGS = 0 the gate keeps the capacitance that it has at 0
    vgs = np.asarray(vgs, dtype=float)
    slope = (charge[1] - charge[0]) / (axis[1] - axis[0])
    return np.where(vgs < axis[0], charge[0] + slope * (vgs - axis[0]), np.interp(vgs, axis, charge))


def slew_line(devices, vdd, vcm, ibias, cc_farad, rising, wiring=NO_WIRING):
    """The charge line of the rising or falling edge of the 1 V step about VCM, without R_Z."""
    low, high = vcm - INPUT_SPAN, vcm + INPUT_SPAN
    start = operating_point(devices, vdd, low if rising else high, ibias, vcm)
    points = start.points
    on, off = ("M1", "M2") if rising else ("M2", "M1")
    vin = high if rising else low
    direction = 1.0 if rising else -1.0
    x = np.linspace(0.0, 1.0, SLEW_POINTS)
    out = start.nodes["OUT"] + direction * x

    # node capacitances beside C_C and the off device's gate
    c_tail = (points["M1"].cjd + points["M2"].cjd + points["M5"].cjd + points["M5"].cgdol + max(points["M5"].cgd, 0.0)
              + wiring.total("tail"))
    c_n1 = points["M6"].cgg + points["M4"].cdd + points["M2"].cdd + wiring.total("n1")
    load_f = LOAD_F + wiring.total("OUT")
    vgs_axis, gate = gate_charge(devices[off], points[off].vds)

    # IBIAS carries the gates of M5, M7 and M8, and the drains of M7 and M5 couple into it
    c_bias = sum(points[name].cgg + points[name].cgsol + points[name].cgdol for name in ("M5", "M7", "M8"))
    c_bias += wiring.total("IBIAS")
    c_m7 = points["M7"].cgd + points["M7"].cgdol + wiring.between("IBIAS", "OUT")
    c_m5 = points["M5"].cgd + points["M5"].cgdol + wiring.between("IBIAS", "tail")
    vsg8 = devices["M8"].diode(ibias)

    rate = np.full(SLEW_POINTS, start.i_tail / (cc_farad + c_tail + points[off].cgg))
    shift = np.zeros(SLEW_POINTS)
    before = None
    for _ in range(SLEW_ITERATIONS):
        compensation = cc_farad * rate
        tail, current, n1, reach = (np.empty(SLEW_POINTS) for _ in range(4))
        for index in range(SLEW_POINTS):
            on_current = start.i_tail
            for _ in range(SLEW_ITERATIONS):
                vsg_on = devices[on].vgs(max(on_current, 1e-3 * start.i_tail), points[on].vds)
                tail[index] = (out[index] if rising else vin) + vsg_on
                current[index] = devices["M5"].current(vsg8 + shift[index], vdd - tail[index])
                on_current = current[index] - (c_tail * rate[index] if rising else 0.0)

            # M6 carries what M7 gives less the load, CL and C_C
            source = devices["M7"].current(vsg8 + shift[index], vdd - out[index])
            reach[index] = (source - (out[index] - vcm) / LOAD_OHM) / (load_f + cc_farad)
            sink = source - (out[index] - vcm) / LOAD_OHM - direction * (load_f * rate[index] + compensation[index])
            n1[index] = devices["M6"].vgs(max(sink, SINK_FLOOR * start.i_out), out[index])

        # charge that the tail current must pay for each x
        vsg_off = tail - (vin if rising else out)
        off_charge = _charge_at(vsg_off, vgs_axis, gate) - _charge_at(points[off].vgs, vgs_axis, gate)
        # n1 moves by the half of each new step: near M6's cut-off its VGS answers the rate so steeply
        # that the full step swings from one iteration to the next
        if before is not None:
            n1 = DRIFT_STEP * n1 + (1 - DRIFT_STEP) * before
        before = n1
        drift = n1 - start.nodes["n1"]
        charge = (cc_farad * (x - direction * drift) + direction * c_n1 * (-drift)
                  + c_tail * (tail - start.nodes["tail"]) + off_charge)
        line = SlewLine(rising, x, charge, current, compensation, c_tail + points[off].cgg)
        time = line.times(0.0, cc_farad)
        # before the line starts the step's own charge has paid, so the line's first slope stands there
        rate = np.gradient(x, time)
        first = int(np.argmax(time > 0))
        rate[:first] = rate[first]
        # and the rising output never outruns what M7 gives CL and C_C beside the load
        if rising:
            rate = np.minimum(rate, reach)

        # IBIAS moves by the capacitive divider, and only M8's diode pulls it back
        push = direction * c_m7 * rate + c_m5 * np.gradient(tail, time)
        shift = -(c_m7 * x + direction * c_m5 * (tail - start.nodes["tail"])) * direction / c_bias
        for index in range(1, SLEW_POINTS):
            if time[index] > 0:
                step = time[index] - max(time[index - 1], 0.0)
                shift[index] = shift[index - 1] - step * (push[index] + points["M8"].gm * shift[index - 1]) / c_bias
    return line


def edge_trajectory(line, rz_ohm, cc_farad, ramp_vus, delay, lag):
    """Progress x on a time grid: the ramp until it meets the line, then the line, through a lag on the rising edge."""
    time = np.arange(0.0, SLEW_SPAN, SLEW_STEP)
    target = np.interp(time, line.times(rz_ohm, cc_farad), line.x, right=1.0)
    ramp = np.clip(ramp_vus * 1e6 * (time - delay), 0.0, None)
    progress = np.minimum(ramp, target)
    joined = np.flatnonzero((ramp >= target) & (time > delay))
    if len(joined):
        # after the join the output follows the line, never faster than the ramp's rate
        start = joined[0]
        value = target[start]
        weight = SLEW_STEP / lag if line.rising else 1.0
        most = ramp_vus * 1e6 * SLEW_STEP
        for index in range(start, len(time)):
            progress[index] = value
            value += min(weight * (target[index] - value), most)
    return time, progress


def edge_figures(time, progress, low=SLEW_LEVELS[0], high=SLEW_LEVELS[1]):
    """The bench's two figures of one edge in V/us: the 20 to 80 % average and the slewing phase."""
    if progress[-1] < high:
        raise PredictError(f"the slew model's output does not reach {high:.0%} of the step within {SLEW_SPAN * 1e6:g} us")
    end = int(np.argmax(progress >= high))
    t_high = time[end - 1] + (high - progress[end - 1]) * SLEW_STEP / (progress[end] - progress[end - 1])
    t_low = float(np.interp(low, progress, time)) if progress[0] < low else 0.0
    average = (high - low) * 2 * INPUT_SPAN / (t_high - t_low) / 1e6
    if t_high < SLEW_SETTLED:
        return average, average
    before = float(np.interp(t_high - SLEW_WINDOW, time, progress))
    return average, (high - before) * 2 * INPUT_SPAN / SLEW_WINDOW / 1e6


def slew_limits(devices, op, cc_farad, load_f=LOAD_F):
    """Ramp rates of the fast starts in V/us: M7 against CL, C_C and the load, and M6 pulling down."""
    load_current = (SLEW_LEVELS[1] - 0.5) * 2 * INPUT_SPAN / LOAD_OHM
    m7 = (op.i_out - load_current) / (load_f + cc_farad)

    # M6 can pull down with n1 up to one saturation voltage below the tail of the falling step
    vin_low = op.vin - INPUT_SPAN
    tail_low = vin_low + devices["M2"].vgs(op.i_tail, max(op.nodes["tail"] - op.nodes["n1"], 0.3))
    n1_top = tail_low - op.points["M2"].vdsat
    sink = devices["M6"].current(n1_top, op.nodes["OUT"])
    m6 = (sink - op.i_out - load_current) / (load_f + cc_farad)
    return m7 / 1e6, m6 / 1e6


SLEW_ROWS = ("slew_rise", "slew_fall", "slew_rise_phase", "slew_fall_phase")


def slew_bounds(devices, op, cc_farad, load_f=LOAD_F):
    """Bounds of the slewing phases in V/us for the search's screen: the tail current into C_C and part of the off gate.

    cc_farad may be an array, which gives arrays. The full model adds the tail's junctions,
    n1's drift, IBIAS's droop and the lag of the rising edge; the droop raises the falling
    edge's current, so the bound holds only with SCREEN_GATE on the rising edge alone and
    SCREEN_DROOP on the falling one, which a test checks.
    """
    gate = op.points["M2"].cgg - op.points["M2"].cgd + op.points["M2"].cgsol
    m7, m6 = slew_limits(devices, op, cc_farad, load_f)
    rise = np.minimum(op.i_tail / (cc_farad + SCREEN_GATE * gate) / 1e6, m7)
    fall = np.minimum(SCREEN_DROOP * op.i_tail / cc_farad / 1e6, m6)
    return {"slew_rise_phase": rise, "slew_fall_phase": fall}


def slew_rates(devices, op, lines, rz_ohm, cc_farad, ugf_mhz, load_f=LOAD_F):
    """The four slew figures in V/us, each as the least of the pair's line and the output stage's limit.

    lines holds the rising and falling SlewLine for cc_farad; ugf_mhz sets the lag of the rising edge.
    """
    m7, m6 = slew_limits(devices, op, cc_farad, load_f)
    if not (m7 > 0 and m6 > 0):
        raise PredictError(f"the output stage cannot drive the load: M7 gives {m7:.3g} V/us and M6 {m6:.3g} V/us")
    if not (math.isfinite(ugf_mhz) and ugf_mhz > 0):
        raise PredictError(f"the rising edge's lag needs a UGF, not {ugf_mhz!r} MHz")
    lag = 1 / (2 * math.pi * ugf_mhz * 1e6)
    rise = edge_figures(*edge_trajectory(lines[True], rz_ohm, cc_farad, m7, RISE_DELAY, lag))
    fall = edge_figures(*edge_trajectory(lines[False], rz_ohm, cc_farad, m6, FALL_DELAY, lag))
    return {
        "c_tail": lines[True].c_tail,
        "slew_rise": min(rise[0], m7),
        "slew_fall": min(fall[0], m6),
        "slew_rise_phase": min(rise[1], m7),
        "slew_fall_phase": min(fall[1], m6),
        "m7_limit": m7,
        "m6_limit": m6,
    }


# distortion

def third_harmonic(samples):
    spectrum = np.fft.rfft(samples) / len(samples)
    return 2 * abs(spectrum[3])


def hd3_terms(devices, op, rz_ohm, cc_farad, vdd, vcm, frequency=HD3_HZ, amplitude=HD3_AMPLITUDE, wiring=NO_WIRING):
    """Pair and second-stage third harmonic at the output of the gain-of-10 stage, as fractions of E.

    E is the output's amplitude; the defaults are the specification's point.
    """
    network = build_network(op, rz_ohm, cc_farad, "gain", wiring=wiring)
    frequencies = np.array([frequency, 3 * frequency])
    drive = network.solve(frequencies, {}, extra=[("INP", None, 1.0)])
    out, inn, inp = network.index["OUT"], network.index["INN"], network.index["INP"]
    gain = drive[:, out]
    scale = amplitude / abs(gain[0])
    differential = abs(drive[0, inp] - drive[0, inn]) * scale

    theta = 2 * math.pi * np.arange(HD3_SAMPLES) / HD3_SAMPLES

    # pair: each side's VSG for its share of the tail current, from the tables
    pair = devices["M1"]
    x = op.points["M1"].gm * differential / op.i_tail
    if x >= 0.99:
        raise PredictError(f"the pair is driven to X = {x:.3f} of its tail current at the HD3 point")
    vsd = op.points["M1"].vds
    share = op.i_tail / 2 / pair.mos.w
    modulation = x * np.cos(theta)
    try:
        curve = pair.curve(vsd)
        swing = curve.smooth_vgs(share * (1 + modulation)) - curve.smooth_vgs(share * (1 - modulation))
    except gmid.TableError as error:
        raise PredictError(f"M1: {error}") from None
    pair_term = third_harmonic(swing) * abs(gain[1]) / amplitude

    # second stage: M6 carries M7's current less the load, the load capacitor and C_C
    omega = 2 * math.pi * frequency
    load = 1 / (1 / LOAD_OHM + 1 / (FEEDBACK_OHM + GROUND_OHM))
    m6, m7 = devices["M6"], devices["M7"]
    vsg7 = op.points["M7"].vgs
    gate = []
    for t in theta:
        vout = op.nodes["OUT"] + amplitude * math.sin(t)
        source = m7.current(vsg7, vdd - vout)
        sink = source - (vout - vcm) / load - (LOAD_F + wiring.total("OUT") + cc_farad) * omega * amplitude * math.cos(t)
        try:
            gate.append(m6.curve(vout).smooth_vgs([sink / m6.mos.w])[0])
        except gmid.TableError as error:
            raise PredictError(f"M6: {error}") from None
    error = third_harmonic(np.array(gate))

    # the error in series with M6's gate reaches OUT through the closed loop at 3f
    injection = network.solve(frequencies[1:], {"OUT": op.points["M6"].gm}, extra=[("INP", None, 0.0)])
    stage_term = error * abs(injection[0, out]) / amplitude
    return {"pair": pair_term, "stage": stage_term, "x": x}


# one corner

@dataclass
class Prediction:
    corner: str
    rows: dict
    op: OperatingPoint
    loop: Loop
    open_loop: Loop
    slew: dict
    hd3: dict
    rz_ohm: float
    cc_farad: float
    headroom: dict = field(default_factory=dict)


def corner_devices(design, models, corner, post=False):
    devices = {}
    for name, mos in design.devices.items():
        devices[name] = Device(mos, models.table(mos.model, corner.process, post), corner.temp)
    return devices


def headroom(devices, design, corner, vcm):
    """Least VDS beyond VDSAT per device, over the input range of the follower and the output swing."""
    worst = {}

    def keep(name, margin):
        worst[name] = min(worst.get(name, math.inf), margin)

    for vin in (vcm - INPUT_SPAN, vcm + INPUT_SPAN):
        try:
            margins = operating_point(devices, corner.vdd, vin, design.ibias_ua * 1e-6, vcm).margins()
        except PredictError:
            # a device pushed below the lowest VDS of the tables is far out of saturation
            margins = dict.fromkeys(sizing.CONNECTIONS, -math.inf)
        for name, margin in margins.items():
            if name not in ("M3", "M8"):
                keep(name, margin)

    # OUT at either end of 2 Vpp into the load and the gain-of-10 network
    load = 1 / (1 / LOAD_OHM + 1 / (FEEDBACK_OHM + GROUND_OHM))
    vsg = devices["M8"].diode(design.ibias_ua * 1e-6)
    for out in (vcm - OUTPUT_SPAN, vcm + OUTPUT_SPAN):
        try:
            m7 = devices["M7"].point(vsg, corner.vdd - out)
            sink = m7.current - (out - vcm) / load
            m6 = devices["M6"].point(devices["M6"].vgs(sink, out), out)
            keep("M6", m6.headroom)
            keep("M7", m7.headroom)
        except PredictError:
            keep("M6", -math.inf)
            keep("M7", -math.inf)
    return worst


class CornerModel:
    """One sizing's devices and operating point at one corner, for any R_Z and C_C.

    The operating point does not depend on the passives, so a search solves it once
    and tries many R_Z and C_C values on it.
    """

    def __init__(self, design, models, corner, parasitics=None, well_um=None):
        self.design = design
        self.models = models
        self.corner = corner
        self.vcm = corner.vdd / 2
        # the extracted block's devices carry less overlap charge, since the wiring brings its own
        self.devices = corner_devices(design, models, corner, post=parasitics is not None)
        self.op = operating_point(self.devices, corner.vdd, self.vcm, design.ibias_ua * 1e-6, self.vcm)
        if parasitics is not None and well_um is None and parasitics.well_area_um2 is not None:
            well_um = (parasitics.well_area_um2, parasitics.well_perimeter_um)
        self.wiring = layout_wiring(parasitics, well_um, models, corner, self.op.nodes["tail"])
        self.load_f = LOAD_F + self.wiring.total("OUT")
        self.iq = (self.op.i_tail + self.op.i_out + self.op.ibias) * 1e6
        self._headroom = None
        self._hd3 = {}
        self._lines = {}

    def passive_values(self, rz, cc):
        try:
            rz_ohm = self.models.passives.resistance(self.corner.res, self.corner.temp, rz.w, rz.l)
            cc_farad = self.models.passives.capacitance(self.corner.cap, self.corner.temp, cc.w, cc.l)
        except passives.PassiveError as error:
            raise PredictError(str(error)) from None
        return rz_ohm + self.wiring.series_ohm, cc_farad

    @property
    def headroom(self):
        if self._headroom is None:
            self._headroom = headroom(self.devices, self.design, self.corner, self.vcm)
        return self._headroom

    def dc_gain(self):
        """Loop gain at the lowest frequency, where C_C is an open circuit."""
        network = build_network(self.op, 1.0, 0.0, "loop", wiring=self.wiring)
        return 20 * math.log10(abs(tian_loop(network, FREQUENCIES[:1])[0]))

    def loops(self, rz_ohm, cc_farad):
        """Loop figures for arrays of R_Z and C_C, as arrays; a failed figure reads as NaN.

        The loop is solved on every fourth point of FREQUENCIES and then on the fine
        points around the coarse crossing, which gives the figures of loop_figures
        unless the gain dips through 0 dB and back between two coarse points.
        """
        rz_ohm, cc_farad = np.atleast_1d(rz_ohm), np.atleast_1d(cc_farad)
        network = build_network(self.op, None, None, "loop", wiring=self.wiring)
        added = (
            (1 / rz_ohm)[:, None, None] * network.pattern(*sizing.PASSIVE_CONNECTIONS["rz"]),
            cc_farad[:, None, None] * network.pattern(*sizing.PASSIVE_CONNECTIONS["cc"]),
        )
        coarse = tian_loop(network, FREQUENCIES[::COARSE_STEP], added)
        count = len(rz_ohm)
        figures = np.full((3, count), np.nan)
        phase = np.degrees(np.unwrap(np.angle(coarse), axis=1))
        below = np.abs(coarse) < 1.0
        found = below.any(axis=1) & ~below[:, 0] & (np.abs(phase[:, 0]) <= LOW_PHASE_LIMIT)
        first = np.argmax(below, axis=1)
        figures[0] = 20 * np.log10(np.abs(coarse[:, 0]))
        if not found.any():
            return figures
        chosen = np.flatnonzero(found)
        starts = (first[chosen] - 1) * COARSE_STEP
        window = starts[:, None] + np.arange(COARSE_STEP + 1)[None, :]
        subset = tuple(part[chosen] for part in added)
        fine = tian_loop(network, FREQUENCIES[window], subset)
        fine_phase = np.degrees(np.angle(fine))
        anchor = phase[chosen, first[chosen] - 1]
        fine_phase = fine_phase + 360 * np.round((anchor - fine_phase[:, 0]) / 360)[:, None]
        fine_phase = np.degrees(np.unwrap(np.radians(fine_phase), axis=1))
        for row, number in enumerate(chosen):
            frequency, phase_at = crossing(FREQUENCIES[window[row]], np.abs(fine[row]), fine_phase[row])
            figures[1, number] = frequency / 1e6
            figures[2, number] = 180.0 + phase_at
        return figures

    def slew_lines(self, cc_farad):
        # kept per C_C, since the sizer tries every R_Z on the same lines
        key = float(cc_farad)
        if key not in self._lines:
            ibias = self.design.ibias_ua * 1e-6
            self._lines[key] = {rising: slew_line(self.devices, self.corner.vdd, self.vcm, ibias, key, rising, self.wiring)
                                for rising in (True, False)}
        return self._lines[key]

    def slew(self, rz_ohm, cc_farad, ugf_mhz):
        return slew_rates(self.devices, self.op, self.slew_lines(cc_farad), rz_ohm, cc_farad, ugf_mhz, self.load_f)

    def slew_bounds(self, cc_farad):
        return slew_bounds(self.devices, self.op, cc_farad, self.load_f)

    def hd3(self, rz_ohm, cc_farad):
        # kept per R_Z and C_C, since a search asks for HD3 before the full prediction does
        key = (rz_ohm, cc_farad)
        if key not in self._hd3:
            terms = hd3_terms(self.devices, self.op, rz_ohm, cc_farad, self.corner.vdd, self.vcm, wiring=self.wiring)
            terms["total"] = terms["pair"] + terms["stage"]
            self._hd3[key] = terms
        return dict(self._hd3[key])

    def prediction(self, rz, cc):
        rz_ohm, cc_farad = self.passive_values(rz, cc)
        op = self.op
        loop = loop_figures(FREQUENCIES, tian_loop(build_network(op, rz_ohm, cc_farad, "loop", wiring=self.wiring), FREQUENCIES))
        opened = build_network(op, rz_ohm, cc_farad, "open", wiring=self.wiring)
        response = opened.solve(FREQUENCIES, {}, extra=[("INP", None, 1.0)])
        open_loop = loop_figures(FREQUENCIES, response[:, opened.index["OUT"]], "open-loop")
        slew = self.slew(rz_ohm, cc_farad, loop.ugf)
        hd3 = self.hd3(rz_ohm, cc_farad)
        rows = {
            "dc_gain": loop.dc_gain,
            "ugf": loop.ugf,
            "phase_margin": loop.phase_margin,
            "slew_rise": float(slew["slew_rise"]),
            "slew_fall": float(slew["slew_fall"]),
            "slew_rise_phase": float(slew["slew_rise_phase"]),
            "slew_fall_phase": float(slew["slew_fall_phase"]),
            "hd3": decibels(hd3["total"]),
            "iq": self.iq,
        }
        prediction = Prediction(self.corner.name, rows, op, loop, open_loop, slew, hd3, rz_ohm, cc_farad)
        prediction.headroom = self.headroom
        return prediction


def predict_corner(design, models, corner, parasitics=None):
    return CornerModel(design, models, corner, parasitics).prediction(design.rz, design.cc)


# all corners

def check_rows(spec):
    for row in spec.rows:
        if row.name not in ROWS:
            raise PredictError(f"{spec.path}: binding row {row.name!r} has no prediction")


def predictions(design, spec, models, corners=None, parasitics=None):
    """A Prediction at each named corner, or at every corner of the limits; with parasitics, of the extracted block."""
    check_rows(spec)
    chosen = spec.corners if corners is None else [spec.corner(name) for name in corners]
    return [predict_corner(design, models, corner, parasitics) for corner in chosen]


def load_parasitics(path, with_well=True):
    """parasitics.toml, without the pair's well where sign-off's netlist, which has none, is the reference."""
    if path is None:
        return None
    try:
        found = parasitics.load(path)
    except parasitics.ParasiticsError as error:
        raise PredictError(str(error)) from None
    return found if with_well else found.without_well()


def predict(sizing_path="design/ota/sizing.toml", limits_path="signoff/ota.toml", corners=None,
            tables="build/tables", passive_folder="build/passives", models=None, parasitics_path=None, with_well=True):
    """{corner: {row: value}} of the binding rows."""
    design, spec = load_inputs(sizing_path, limits_path)
    models = models or Models.load(tables, passive_folder, post=parasitics_path is not None)
    wiring = load_parasitics(parasitics_path, with_well)
    found = predictions(design, spec, models, corners, wiring)
    return {prediction.corner: dict(prediction.rows) for prediction in found}


def load_inputs(sizing_path, limits_path):
    try:
        design = sizing.load(sizing_path)
    except sizing.SizingError as error:
        raise PredictError(str(error)) from None
    try:
        spec = limits.load(limits_path)
    except limits.LimitsError as error:
        raise PredictError(str(error)) from None
    return design, spec


def decibels(value):
    return 20 * math.log10(value) if value > 0 else -math.inf
