"""The phases of each edge of the slew bench, with the OTA's devices metered and its inner nets recorded."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from truslew import limits, spice
from variant import CONFIG, ROOT, StudyError, from_root, load_config, number, run_study

SCRIPT = "benches/slew_phases.py"
BENCH = "slew"
DECK = "build/benches/slew.spice"
NETLIST = "design/ota/ota.spice"
LIMITS = "signoff/ota.toml"
CORNERS = ("ss_3v0_125c", "ss_3v0_m40c", "ff_3v0_m40c")
OUT = "build/slew_phases"
PLOTS = "doc"
JOBS = 4
RECORD = "slew_phases.txt"
REPORT = "slew_phases_report.txt"

# timing and levels of the bench deck
RISE_S = 0.5e-6
FALL_S = 1.5e-6
SETTLED_S = (0.49e-6, 1.49e-6, 2.49e-6)
EDGE_SPAN_S = 1e-6
LEVELS = (0.2, 0.8)
PHASE_S = 20e-9
PHASE_MINIMUM_S = 40e-9

# markers of our own
M6_OFF = 0.1
SLOPE_SPAN_S = 5e-9
SLOPE_STEP_S = 0.5e-9
PEAK_LEVEL = 0.9
DIP_LEAST_V = 10e-3
DIP_HOLD_S = 2e-9
BEFORE_S = 10e-9
TAIL_STILL_VUS = 0.5

BENCH_FIGURES = ("sr_rise_vus", "sr_fall_vus", "sr_rise_phase_vus", "sr_fall_phase_vus")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


# meters

@dataclass(frozen=True)
class Meter:
    """A 0 V source between one terminal of every finger of a device and that terminal's net.

    ngspice gives the current out of the terminal into the net, and sign turns it into the
    direction that the report uses.
    """

    name: str
    device: str
    terminal: int
    sign: int

    @property
    def node(self):
        return "meter_" + self.name.replace(" ", "_")

    @property
    def source(self):
        return "V" + self.node

    @property
    def vector(self):
        return "i_" + self.name.replace(" ", "_").lower()


# PMOS drains out of the drain, NMOS drains into it, gates out of the gate into their net,
# and C_C from OUT into the capacitor
METERS = (
    Meter("M1", "XM1", 0, 1),
    Meter("M2", "XM2", 0, 1),
    Meter("M3", "XM3", 0, -1),
    Meter("M4", "XM4", 0, -1),
    Meter("M5", "XM5", 0, 1),
    Meter("M6", "XM6", 0, -1),
    Meter("M7", "XM7", 0, 1),
    Meter("M1 gate", "XM1", 1, 1),
    Meter("M2 gate", "XM2", 1, 1),
    Meter("M6 gate", "XM6", 1, 1),
    Meter("C_C", "XCC", 1, -1),
)

NETS = {"out": "v(out)", "inp": "v(inp)", "ibias": "v(ibias)", "n1": "v(xdut.n1)", "n2": "v(xdut.n2)",
        "tail": "v(xdut.tail)", "nz": "v(xdut.nz)"}

# PSP's own figures of M5's first finger; the current and conductances are scaled to every finger
M5_DEVICE = "XM5"
M5_VALUES = {"M5 channel": "ids", "M5 vdsat": "vdss", "M5 gm": "gm", "M5 gds": "gds"}
M5_SCALED = ("M5 channel", "M5 gm", "M5 gds")


def is_finger(device, name):
    return name.upper() == device or re.fullmatch(re.escape(device) + r"_\d+", name.upper()) is not None


def nodes_of(words):
    return [word for word in words[1:] if "=" not in word][:-1]


def model_of(words):
    return [word for word in words[1:] if "=" not in word][-1]


def metered_cell(text, meters=METERS):
    """The OTA's netlist with the meters inside its subcircuit, the PSP instance of M5's first finger and M5's fingers."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if len(ends) != 1:
        raise StudyError(f"the OTA netlist has {len(ends)} .ends lines, expected one subcircuit")

    sources = []
    instance = None
    fingers = 0
    for meter in meters:
        nets = set()
        for index, line in enumerate(lines):
            words = line.split()
            if not words or not is_finger(meter.device, words[0]):
                continue

            # The nodes are read from the element's first line only.
            nodes = nodes_of(words)
            if meter.terminal >= len(nodes):
                raise StudyError(f"{words[0]} has no terminal {meter.terminal + 1} on its first line")
            nets.add(nodes[meter.terminal])
            words[1 + meter.terminal] = meter.node
            lines[index] = " ".join(words)
            if meter.device == M5_DEVICE and meter.terminal == 0:
                fingers += 1
                if instance is None:
                    instance = f"@n.xdut.{words[0]}.n{model_of(words)}".lower()
        if not nets:
            raise StudyError(f"the OTA netlist has no device {meter.device} to meter")
        if len(nets) != 1:
            raise StudyError(f"the fingers of {meter.device} reach {len(nets)} nets at terminal {meter.terminal + 1}")
        sources.append(f"{meter.source} {meter.node} {nets.pop()} 0")
    if instance is None:
        raise StudyError(f"the OTA netlist has no device {M5_DEVICE}")

    lines[ends[0]:ends[0]] = [f"* meters of {SCRIPT}"] + sources
    return "\n".join(lines) + "\n", instance, fingers


# deck

def bench_body(path):
    """The bench's netlist without the subcircuits that xschem expanded into it."""
    try:
        return spice.bench_body(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"{from_root(path)}: {error.strerror}, netlist the benches with `make benches`") from None


def bench_load(body):
    """The bench's load resistor and capacitor in Ohm and F, both from OUT to VCM."""
    found = {}
    for line in body.splitlines():
        words = line.split()
        if words and words[0].upper() in ("RLOAD", "CLOAD"):
            if len(words) < 4 or [word.upper() for word in words[1:3]] != ["OUT", "VCM"]:
                raise StudyError(f"the bench's {words[0]} does not run from OUT to VCM: {line.strip()!r}")
            try:
                found[words[0].upper()] = number(words[3])
            except ValueError:
                raise StudyError(f"cannot read the value {words[3]!r} of the bench's {words[0]}") from None
    if set(found) != {"RLOAD", "CLOAD"}:
        raise StudyError("the bench has no RLOAD or no CLOAD")
    return found["RLOAD"], found["CLOAD"]


def spice_options(config=CONFIG):
    return load_config(config).settings.get("spice", {}).get("options", "")


def corner_header(corner):
    try:
        return spice.corner_header(corner)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None


def column(name):
    return name.replace(" ", "_").lower()


def record_columns():
    return ["time"] + [f"node_{name}" for name in NETS] + [meter.vector for meter in METERS] + \
        [column(name) for name in M5_VALUES]


def record_commands(instance):
    """The save line for before the bench's transient, and the lines that write the record after it."""
    values = {name: f"{instance}[{value}]" for name, value in M5_VALUES.items()}
    save = "save all " + " ".join(values.values())
    lets = [f"let node_{name} = {vector}" for name, vector in NETS.items()]
    lets += [f"let {meter.vector} = v.xdut.{meter.source.lower()}#branch" for meter in METERS]
    lets += [f"let {column(name)} = {vector}" for name, vector in values.items()]
    write = ["set wr_singlescale", "set wr_vecnames", f"wrdata {RECORD} " + " ".join(record_columns()[1:])]
    return save, lets + write


def deck(body, cell, corner, options, instance):
    save, after = record_commands(instance)
    lines = body.splitlines()
    trans = [index for index, line in enumerate(lines) if re.match(r"^\s*tran\s", line, re.IGNORECASE)]
    if len(trans) != 1:
        raise StudyError(f"the bench has {len(trans)} tran lines, expected one")
    index = trans[0]
    lines[index + 1:index + 1] = after
    lines[index:index] = [save]
    option = f".option {options}" if options else ""
    title = f"* slew bench at {corner.name} with the OTA metered, written by {SCRIPT}"
    return "\n".join([title, corner_header(corner), option, cell, *lines, ".end", ""])


def bench_figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in BENCH_FIGURES if name not in found]
    if missing:
        raise StudyError(f"the bench printed no {', '.join(missing)}")
    return {name: found[name] for name in BENCH_FIGURES}


def read_record(path, fingers=1):
    """The record of one run: time, the nets, the meters in their report direction and M5's own figures."""
    try:
        columns = spice.read_columns(path, record_columns())
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    if np.any(np.diff(columns["time"]) <= 0):
        raise StudyError(f"{path}: the time column does not rise from row to row")
    record = {"time": columns["time"]}
    record.update({name: columns[f"node_{name}"] for name in NETS})
    record.update({meter.name: meter.sign * columns[meter.vector] for meter in METERS})
    for name in M5_VALUES:
        record[name] = columns[column(name)] * (fingers if name in M5_SCALED else 1)
    return record


# measurements

def at(time, values, when):
    return float(np.interp(when, time, values))


def slope(time, values, start, stop):
    return (at(time, values, stop) - at(time, values, start)) / (stop - start)


def mean(time, values, start, stop):
    """Time-weighted mean over [start, stop], so that uneven time steps count by their length."""
    if not time[0] <= start < stop <= time[-1]:
        raise StudyError(f"the span {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def crossings(time, values, level, start, stop):
    """Every time in [start, stop] at which the values pass the level, interpolated."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside]
    above = v > level
    found = np.flatnonzero(above[1:] != above[:-1])
    return [float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])) for i in found]


def crossing(time, values, level, start, stop, last):
    found = crossings(time, values, level, start, stop)
    if not found:
        raise StudyError(f"the output never crosses {level:.4g} V between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return found[-1] if last else found[0]


def running_slope(time, values, start, stop, span=SLOPE_SPAN_S, step=SLOPE_STEP_S):
    """Slope over a span centred on each point of a regular grid from start to stop."""
    grid = np.arange(start, stop + step / 2, step)
    ahead = np.interp(grid + span / 2, time, values)
    behind = np.interp(grid - span / 2, time, values)
    return grid, (ahead - behind) / span


@dataclass
class Edge:
    name: str
    time: float
    before: float
    after: float

    @property
    def rising(self):
        return self.after > self.before

    def level(self, fraction):
        return self.before + fraction * (self.after - self.before)

    def reach(self, value):
        return (value - self.before) / (self.after - self.before)


def edges(record):
    low, high, end = (at(record["time"], record["out"], when) for when in SETTLED_S)
    return [Edge("rising", RISE_S, low, high), Edge("falling", FALL_S, high, end)]


@dataclass
class Window:
    start: float
    stop: float
    average: bool


def phase_window(time, out, edge):
    """The bench's slewing phase: the 20 ns before the last 80 % crossing, or the 20 to 80 % span of a fast edge."""
    low, high = LEVELS
    stop = crossing(time, out, edge.level(high), edge.time, edge.time + EDGE_SPAN_S, last=True)
    if stop - edge.time >= PHASE_MINIMUM_S:
        return Window(stop - PHASE_S, stop, False)
    start = crossing(time, out, edge.level(low), edge.time, edge.time + EDGE_SPAN_S, last=False)
    return Window(start, stop, True)


def phase_slope(time, out, edge, window):
    """Magnitude of the output's slope over the window in V/s, read as the bench reads it."""
    if window.average:
        return abs(edge.level(LEVELS[1]) - edge.level(LEVELS[0])) / (window.stop - window.start)
    return abs(edge.level(LEVELS[1]) - at(time, out, window.start)) / (window.stop - window.start)


def m6_off(time, m6, m7, start, stop):
    """The first span after start in which M6 sinks less than a tenth of M7's current, None if it never does."""
    margin = m6 - M6_OFF * m7
    if at(time, margin, start) <= 0:
        raise StudyError("M6 is below a tenth of M7 already at the rising edge")
    found = crossings(time, margin, 0.0, start, stop)
    if not found:
        return None
    if len(found) < 2:
        raise StudyError("M6 turns off after the rising edge and stays off through the phase window")
    return found[0], found[1]


def m6_least(time, m6, m7, start, stop):
    """The sample from start to stop at which M6 carries the least share of M7's current."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    index = inside[int(np.argmin(m6[inside] / m7[inside]))]
    return float(time[index]), float(m6[index]), float(m6[index] / m7[index])


def rise_markers(record, edge, window):
    """M6's least current, M7's phase while M6 is off, the stall after it and the highest slope after the stall.

    An edge on which M6 never falls below a tenth of M7 has no M7 phase, so its markers are NaN and
    the stall is looked for from M6's least share on.
    """
    time, out, m6, m7 = record["time"], record["out"], record["M6"], record["M7"]
    least_time, least, share = m6_least(time, m6, m7, edge.time, window.stop)
    alone = m6_off(time, m6, m7, edge.time, window.stop)
    markers = {"m6_least": least, "m6_least_share": share, "m6_least_time": least_time}
    if alone is None:
        markers.update(m7_begin=math.nan, m7_end=math.nan, m7_slope=math.nan, m7_reach=math.nan)
        after = least_time
    else:
        begin, after = alone
        markers.update(m7_begin=begin, m7_end=after, m7_slope=slope(time, out, begin, after),
                       m7_reach=edge.reach(at(time, out, after)))

    # stall and recovery
    grid, slopes = running_slope(time, out, after, window.stop)
    stall = int(np.argmin(slopes))
    top = crossing(time, out, edge.level(PEAK_LEVEL), edge.time, edge.time + EDGE_SPAN_S, last=True)
    later, later_slopes = running_slope(time, out, grid[stall], top)
    peak = int(np.argmax(later_slopes))
    half = SLOPE_SPAN_S / 2
    markers.update({
        "stall_slope": float(slopes[stall]),
        "stall_time": float(grid[stall]),
        "stall_m6": mean(time, m6, grid[stall] - half, grid[stall] + half),
        "peak_slope": float(later_slopes[peak]),
        "peak_time": float(later[peak]),
        "peak_reach": edge.reach(at(time, out, later[peak])),
    })
    return markers


def dip(time, out, before, start, stop):
    """Index of the output's first dip before stop, None if it has none.

    A dip is a low at least DIP_LEAST_V under the level before the edge that the output then stays above
    for DIP_HOLD_S. The hold must be longer than the bench's largest time step (1 ns), or a steady fall
    would count as a dip at every sample. It also skips the feedthrough of the step, which can lift OUT
    by 2 mV for under a nanosecond on the way down.
    """
    inside = np.flatnonzero((time >= start) & (time <= stop))
    times, values = time[inside], out[inside]
    lows = np.flatnonzero(values <= np.minimum.accumulate(values))
    held = np.diff(np.append(times[lows], times[-1]))
    found = np.flatnonzero((held >= DIP_HOLD_S) & (values[lows] < before - DIP_LEAST_V))
    if not found.size:
        return None
    return int(inside[lows[found[0]]])


def fall_markers(record, edge, window):
    """The early dip of the falling edge, M6's peak up to the output's return, and that return before the window."""
    time, out = record["time"], record["out"]
    lowest = dip(time, out, edge.before, edge.time, window.start)
    if lowest is None:
        return dict.fromkeys(("dip_depth", "dip_time", "m6_peak", "rebound", "rebound_time"), math.nan)

    back = (time >= time[lowest]) & (time <= window.start)
    rebound = int(np.argmax(np.where(back, out, -np.inf)))
    inside = (time >= edge.time) & (time <= time[rebound])
    return {
        "dip_depth": edge.before - float(out[lowest]),
        "dip_time": float(time[lowest]),
        "m6_peak": float(np.max(record["M6"][inside])),
        "rebound": float(out[rebound] - out[lowest]),
        "rebound_time": float(time[rebound]),
    }


def window_figures(record, window, resistance, capacitance, vcm, rising=True):
    """Mean currents and slopes over a window, with the load's share, and the balances they give."""
    time = record["time"]
    start, stop = window.start, window.stop
    currents = {meter.name: mean(time, record[meter.name], start, stop) for meter in METERS}
    currents["M5 channel"] = mean(time, record["M5 channel"], start, stop)
    slopes = {name: slope(time, record[name], start, stop) for name in ("out", "inp", "tail", "n1", "nz")}
    currents["load"] = (mean(time, record["out"], start, stop) - vcm) / resistance
    currents["C_L"] = capacitance * slopes["out"]
    return currents, slopes, balances(currents, slopes, rising)


def balances(currents, slopes, rising=True):
    """What the metered currents of each node leave over, in A, and the capacitances they imply, in F.

    The device that the edge turns off is M2 on a rising edge (gate INP) and M1 on a falling one (gate OUT).
    """
    i = currents
    swing = slopes["out"] - slopes["nz"]
    off, gate = ("M2", "inp") if rising else ("M1", "out")
    across = slopes["tail"] - slopes[gate]
    result = {
        "tail": i["M5"] - i["M1"] - i["M2"] - i["M1 gate"] - i["M2 gate"],
        "out": i["M7"] + i["M1 gate"] - i["M6"] - i["load"] - i["C_L"] - i["C_C"],
        "n1": i["C_C"] + i["M2"] + i["M6 gate"] - i["M4"],
        "n2": i["M1"] - i["M3"],
        "m5_own": i["M5 channel"] - i["M5"],
        "c_c": i["C_C"] / swing if swing != 0 else math.nan,
        "c_tail": math.nan,
        "c_gate": i[f"{off} gate"] / across if across != 0 else math.nan,
    }

    # A tail that barely moves gives no capacitance worth the name.
    if abs(slopes["tail"]) * 1e-6 >= TAIL_STILL_VUS:
        result["c_tail"] = (i["M5"] - i["M1"] - i["M2"]) / slopes["tail"]
    return result


def m5_change(record, edge, window, vdd):
    """M5 at the end of the window against 10 ns before the edge, its current change split to first order.

    gm and gds are the means of the two points, so the two parts need not add up exactly.
    """
    time = record["time"]
    before, after = edge.time - BEFORE_S, window.stop

    def both(name):
        return at(time, record[name], before), at(time, record[name], after)

    channel, gm, gds, ibias, tail = (both(name) for name in ("M5 channel", "M5 gm", "M5 gds", "ibias", "tail"))
    top = SETTLED_S[1]
    return {
        "before": at(time, record["M5"], before),
        "vsd": vdd - tail[1],
        "vdsat": at(time, record["M5 vdsat"], after),
        "change": channel[1] - channel[0],
        "gate": -(gm[0] + gm[1]) / 2 * (ibias[1] - ibias[0]),
        "drain": -(gds[0] + gds[1]) / 2 * (tail[1] - tail[0]),
        "ibias": ibias[1] - ibias[0],
        "top_vsd": vdd - at(time, record["tail"], top),
        "top_vdsat": at(time, record["M5 vdsat"], top),
    }


def worst(values):
    """The corner with the lowest value; of equal values the first named wins."""
    if not values:
        raise StudyError("no corner to compare")
    return min(values, key=lambda name: values[name])


# runs

@dataclass
class Run:
    corner: limits.Corner
    figures: dict
    record: dict


@dataclass
class Phase:
    run: Run
    edge: Edge
    window: Window
    slope: float
    currents: dict
    slopes: dict
    balance: dict
    markers: dict
    m5: dict


def simulate(corner, body, cell, options, instance, fingers, folder):
    text = deck(body, cell, corner, options, instance)
    try:
        log = spice.run_deck(folder, BENCH, text)
    except spice.SpiceError as error:
        raise StudyError(f"{corner.name}: {error}") from None
    return Run(corner, bench_figures(log), read_record(Path(folder) / RECORD, fingers))


def phases(run, resistance, capacitance):
    found = []
    record, vdd = run.record, run.corner.vdd
    for edge in edges(record):
        window = phase_window(record["time"], record["out"], edge)
        currents, slopes, balance = window_figures(record, window, resistance, capacitance, vdd / 2, edge.rising)
        if edge.rising:
            markers = rise_markers(record, edge, window)
            names = ("M7", "M6", "load", "C_L", "C_C")
            if math.isnan(markers["m7_begin"]):
                shares = dict.fromkeys(names, math.nan)
            else:
                alone = Window(markers["m7_begin"], markers["m7_end"], False)
                shares = window_figures(record, alone, resistance, capacitance, vdd / 2)[0]
            markers.update({f"m7 {name}": shares[name] for name in names})
            markers["m7_law"] = (shares["M7"] - shares["M6"] - shares["load"]) / (capacitance + balance["c_c"])
        else:
            markers = fall_markers(record, edge, window)
        found.append(Phase(run, edge, window, phase_slope(record["time"], record["out"], edge, window), currents,
                           slopes, balance, markers, m5_change(record, edge, window, vdd)))
    return found


# report

LABEL = 46
CELL = 13


def row(label, cells, unit=""):
    return f"{label:<{LABEL}}" + "".join(f"{cell:>{CELL}}" for cell in cells) + (f"  {unit}" if unit else "")


def table(items):
    """One edge at every corner, a column each."""
    edge = items[0].edge
    uA, Vus, ns = 1e6, 1e-6, 1e9
    prefix = "sr_rise" if edge.rising else "sr_fall"

    def line(label, unit, value, form="{:.2f}"):
        cells = []
        for item in items:
            found = value(item)
            cells.append(form.format(found) if math.isfinite(found) else "-")
        return row(label, cells, unit)

    def after_edge(key):
        return lambda item: (item.markers[key] - item.edge.time) * ns

    off = "M2" if edge.rising else "M1"
    lines = [f"{edge.name} edge", row("", [item.run.corner.name for item in items]), ""]
    lines += [
        line(f"bench {prefix}_vus", "V/us", lambda item: item.run.figures[f"{prefix}_vus"], "{:.3f}"),
        line(f"bench {prefix}_phase_vus", "V/us", lambda item: item.run.figures[f"{prefix}_phase_vus"], "{:.3f}"),
        line("phase slope from the record", "V/us", lambda item: item.slope * Vus, "{:.3f}"),
        line("window from", "ns", lambda item: (item.window.start - item.edge.time) * ns, "{:.1f}"),
        line("window to", "ns", lambda item: (item.window.stop - item.edge.time) * ns, "{:.1f}"),
    ]
    if any(item.window.average for item in items):
        lines.append(row("20 to 80 % average in place of the window", ["yes" if item.window.average else "no"
                                                                        for item in items]))

    if edge.rising:
        lines += ["", "M6 at its least share of M7, up to the window's end"]
        lines += [
            line("M6", "uA", lambda item: item.markers["m6_least"] * uA),
            line("share of M7", "%", lambda item: item.markers["m6_least_share"] * 100, "{:.0f}"),
            line("at", "ns", after_edge("m6_least_time"), "{:.1f}"),
        ]
        lines += ["", "M7 alone (M6 below a tenth of M7)"]
        lines += [
            line("from", "ns", after_edge("m7_begin"), "{:.1f}"),
            line("to", "ns", after_edge("m7_end"), "{:.1f}"),
            line("slope", "V/us", lambda item: item.markers["m7_slope"] * Vus),
            line("output reached", "%", lambda item: item.markers["m7_reach"] * 100, "{:.0f}"),
        ]
        for name in ("M7", "M6", "load", "C_L", "C_C"):
            lines.append(line(f"mean {name}", "uA", lambda item, name=name: item.markers[f"m7 {name}"] * uA))
        lines.append(line("(M7 - M6 - load) / (C_L + C_C)", "V/us", lambda item: item.markers["m7_law"] * Vus))
        lines += ["", "stall and recovery (5 ns slopes after M6 is back or at its least)"]
        lines += [
            line("lowest slope", "V/us", lambda item: item.markers["stall_slope"] * Vus),
            line("lowest slope at", "ns", after_edge("stall_time"), "{:.1f}"),
            line("M6 there", "uA", lambda item: item.markers["stall_m6"] * uA),
            line("highest slope after it, up to 90 %", "V/us", lambda item: item.markers["peak_slope"] * Vus),
            line("highest slope at", "ns", after_edge("peak_time"), "{:.1f}"),
            line("output there", "%", lambda item: item.markers["peak_reach"] * 100, "{:.0f}"),
        ]
    else:
        lines += ["", "early dip"]
        lines += [
            line("depth below the start", "V", lambda item: item.markers["dip_depth"], "{:.3f}"),
            line("lowest at", "ns", after_edge("dip_time"), "{:.1f}"),
            line("M6 peak", "uA", lambda item: item.markers["m6_peak"] * uA, "{:.0f}"),
            line("return after the dip", "V", lambda item: item.markers["rebound"], "{:.3f}"),
            line("return at", "ns", after_edge("rebound_time"), "{:.1f}"),
        ]

    lines += ["", "mean currents over the window"]
    lines.append(line("M5 drain 10 ns before the edge", "uA", lambda item: item.m5["before"] * uA))
    names = ("M5 channel", "M5", "M1", "M2", "M3", "M4", "M6", "M7", "C_C", "M1 gate", "M2 gate", "M6 gate", "load",
             "C_L")
    labels = {"M5 channel": "M5 channel (PSP ids)", "M5": "M5 drain", "C_C": "C_C, from OUT",
              "load": "load resistor", "C_L": "load capacitor"}
    for name in names:
        lines.append(line(labels.get(name, name), "uA", lambda item, name=name: item.currents[name] * uA))

    lines += ["", "slopes over the window"]
    for name in ("out", "tail", "n1", "nz"):
        lines.append(line(name, "V/us", lambda item, name=name: item.slopes[name] * Vus))

    lines += ["", "M5 at the end of the window"]
    lines += [
        line("VSD", "V", lambda item: item.m5["vsd"], "{:.3f}"),
        line("vdsat", "V", lambda item: item.m5["vdsat"], "{:.3f}"),
        line("channel change from 10 ns before the edge", "uA", lambda item: item.m5["change"] * uA, "{:+.2f}"),
        line("  gm x change of VSG", "uA", lambda item: item.m5["gate"] * uA, "{:+.2f}"),
        line("  gds x change of VSD", "uA", lambda item: item.m5["drain"] * uA, "{:+.2f}"),
        line("IBIAS change", "mV", lambda item: item.m5["ibias"] * 1e3, "{:+.1f}"),
    ]
    if edge.rising:
        lines += ["", "M5 settled at the top, 10 ns before the falling edge"]
        lines += [
            line("VSD", "V", lambda item: item.m5["top_vsd"], "{:.3f}"),
            line("vdsat", "V", lambda item: item.m5["top_vdsat"], "{:.3f}"),
        ]

    lines += ["", "balances over the window"]
    lines += [
        line("tail: M5 - M1 - M2 - M1 gate - M2 gate", "uA", lambda item: item.balance["tail"] * uA, "{:+.3f}"),
        line("OUT: M7 + M1 gate - M6 - load - C_L - C_C", "uA", lambda item: item.balance["out"] * uA, "{:+.3f}"),
        line("n1: C_C + M2 + M6 gate - M4", "uA", lambda item: item.balance["n1"] * uA, "{:+.3f}"),
        line("n2: M1 - M3, gates of M3 and M4 unmetered", "uA", lambda item: item.balance["n2"] * uA, "{:+.3f}"),
        line("M5 channel - M5 drain, its own drain", "uA", lambda item: item.balance["m5_own"] * uA, "{:+.3f}"),
        line("C_C = C_C current / d(out - nz)/dt", "pF", lambda item: item.balance["c_c"] * 1e12, "{:.3f}"),
        line("C_tail = (M5 - M1 - M2) / d(tail)/dt", "pF", lambda item: item.balance["c_tail"] * 1e12, "{:.3f}"),
        line(f"{off} gate current / d(tail - gate)/dt", "pF", lambda item: item.balance["c_gate"] * 1e12, "{:.3f}"),
    ]

    lowest = worst({item.run.corner.name: item.slope for item in items})
    lines += ["", f"lowest phase slope of the {edge.name} edge: {lowest}"]
    return "\n".join(lines) + "\n"


def report(netlist, found):
    header = f"phases of the slew bench on {netlist}, written by {SCRIPT}\n\n"
    return header + table([pair[0] for pair in found]) + "\n\n" + table([pair[1] for pair in found])


# plots

COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")
STYLES = ("-", "--", ":")
PLOT_STEP_S = 0.25e-9
PLOT_MEAN_S = 2e-9
RISE_SPAN_S = (-10e-9, 190e-9)
FALL_SPAN_S = (-10e-9, 140e-9)
HEADROOM = 0.05


def interval_mean(time, values, grid, span=PLOT_MEAN_S):
    """Mean of the values over span about each grid point, from the running integral."""
    integral = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) * np.diff(time) / 2)))
    ahead = np.interp(grid + span / 2, time, integral)
    behind = np.interp(grid - span / 2, time, integral)
    return (ahead - behind) / span


def current_limits(values, least, headroom=HEADROOM):
    """The least range of a current axis, widened to hold the values with headroom."""
    low, high = float(np.min(values)), float(np.max(values))
    room = headroom * (high - low)
    return min(least[0], low - room), max(least[1], high + room)


def plot(path, items, netlist, span):
    """OUT, n1 and nz, tail and the currents of one edge, the corners overlaid, each phase window drawn thick."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    rising = items[0].edge.rising
    on, off = ("M1", "M2") if rising else ("M2", "M1")
    # label, curves and the least range of a current axis
    panels = [
        ("OUT (V)", ["out"], None),
        ("n1, nz (V)", ["n1", "nz"], None),
        ("tail (V)", ["tail"], None),
        ("uA", ["M5", on, f"{off} gate"], (-2.0, 30.0)),
        ("uA", ["M7", "M6"], (-20.0, 420.0)),
    ]
    figure, axes = plt.subplots(len(panels), 1, figsize=(6.4, 8.4), sharex=True)
    held = [[] for _ in panels]
    for colour, item in zip(COLOURS, items):
        record, edge = item.run.record, item.edge
        grid = np.arange(edge.time + span[0], edge.time + span[1], PLOT_STEP_S)
        shown = (grid - edge.time) * 1e9
        steady = (grid + PLOT_MEAN_S / 2 <= edge.time) | ((grid >= item.window.start) & (grid <= item.window.stop))
        for axis, (_, names, _), kept in zip(axes, panels, held):
            for style, name in zip(STYLES, names):
                # The meters ring from step to step under the trapezoidal rule, so currents are drawn as 2 ns means.
                if name in NETS:
                    values = np.interp(grid, record["time"], record[name])
                else:
                    values = interval_mean(record["time"], record[name], grid) * 1e6
                axis.plot(shown, values, color=colour, linestyle=style, linewidth=1.0)
                kept.append(values[steady])
        window = np.linspace(item.window.start, item.window.stop, 20)
        axes[0].plot((window - edge.time) * 1e9, np.interp(window, record["time"], record["out"]), color=colour,
                     linewidth=5, alpha=0.4)

    corners = [Line2D([], [], color=colour, label=item.run.corner.name) for colour, item in zip(COLOURS, items)]
    axes[0].legend(handles=corners, fontsize="small", loc="lower right" if rising else "upper right")
    for axis, (label, names, _) in zip(axes, panels):
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
        if len(names) > 1:
            styles = [Line2D([], [], color="black", linestyle=style, linewidth=1.0, label=name)
                      for style, name in zip(STYLES, names)]
            axis.legend(handles=styles, fontsize="small", loc="upper right", ncol=len(names))

    # The current axes are scaled to the rest before the edge and to the phase windows only, so the
    # spikes of the switching pair and of M6 on the falling edge run off the axis instead of flattening
    # the phases.
    for axis, (_, _, least), kept in zip(axes, panels, held):
        if least:
            axis.set_ylim(*current_limits(np.concatenate(kept), least))
    axes[-1].set_xlabel(f"time after the {items[0].edge.name} input edge (ns)")
    figure.suptitle(f"{items[0].edge.name.capitalize()} edge of the slew bench, phase windows drawn thick\n"
                    f"generated by {SCRIPT} from {netlist}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(path, dpi=72, metadata={"Description": f"Generated by {SCRIPT} from {netlist}"})
    plt.close(figure)


# study

def run(args):
    try:
        text = (ROOT / args.netlist).read_text()
    except OSError as error:
        raise StudyError(f"{args.netlist}: {error.strerror}") from None
    cell, instance, fingers = metered_cell(text)
    body = bench_body(ROOT / DECK)
    resistance, capacitance = bench_load(body)
    options = spice_options()
    try:
        specification = limits.load(ROOT / LIMITS)
        corners = [specification.corner(name) for name in dict.fromkeys([*CORNERS, *args.corner])]
    except limits.LimitsError as error:
        raise StudyError(str(error)) from None

    # one run folder per corner
    out = Path(args.out).resolve()
    with ThreadPoolExecutor(max(1, min(args.jobs, JOBS))) as pool:
        runs = list(pool.map(lambda corner: simulate(corner, body, cell, options, instance, fingers,
                                                     out / corner.name), corners))

    found = [phases(item, resistance, capacitance) for item in runs]
    netlist = from_root(ROOT / args.netlist)
    text = report(netlist, found)
    (out / REPORT).write_text(text)
    print(text, end="")

    if args.plots:
        plots = Path(args.plots)
        plots.mkdir(parents=True, exist_ok=True)
        rise, fall = plots / f"{args.prefix}_rise.png", plots / f"{args.prefix}_fall.png"
        plot(rise, [pair[0] for pair in found], netlist, RISE_SPAN_S)
        plot(fall, [pair[1] for pair in found], netlist, FALL_SPAN_S)
        print(f"\nplots {from_root(rise)} and {from_root(fall)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=SCRIPT)
    parser.add_argument("--netlist", default=NETLIST, help=f"OTA netlist from the root (default {NETLIST})")
    parser.add_argument("--corner", action="append", default=[],
                        help=f"a corner beside {', '.join(CORNERS)}, once for each corner")
    parser.add_argument("--out", default=OUT, help=f"folder for the decks, records and report (default {OUT})")
    parser.add_argument("--plots", default=PLOTS,
                        help=f"folder for PREFIX_rise.png and PREFIX_fall.png, empty for none (default {PLOTS})")
    parser.add_argument("--prefix", default="slew", help="first word of the plots' names (default slew)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"parallel ngspice runs, at most {JOBS}")
    return run_study(parser, run, argv)


if __name__ == "__main__":
    sys.exit(main())
