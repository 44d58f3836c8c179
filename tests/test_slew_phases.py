import math
import sys

import numpy as np
import pytest

import benchdeck

# the scripts import variant from their own folder, as they do when run
sys.path.insert(0, str(benchdeck.ROOT / "benches"))
import variant  # noqa: E402

phases = benchdeck.bench_script("slew_phases")

EDGE = 0.5e-6
NS = 1e-9
US = 1e-6
UA = 1e-6

CELL = """* amp
.subckt ota INP INN OUT IBIAS VDD VSS
XM1_1 n2 INN tail tail sg13_hv_pmos w=10u l=2u ng=1
XM1_2 n2 INN tail tail sg13_hv_pmos w=10u l=2u ng=1
XM2_1 n1 INP tail tail sg13_hv_pmos w=10u l=2u ng=1
XM3_1 n2 n2 VSS VSS sg13_hv_nmos w=10u l=3u ng=1
XM4_1 n1 n2 VSS VSS sg13_hv_nmos w=10u l=3u ng=1
XM5_1 tail IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XM5_2 tail IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XM5_3 tail IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XM6_1 OUT n1 VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
XM7_1 OUT IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XM8_1 IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XRZ n1 nz VSS rppd w=1u l=21u b=0
XCC nz OUT cap_cmim w=34u l=34u
.ends ota
"""


def ramp(points):
    """Times in s and values of a piecewise linear waveform, sampled unevenly."""
    times, values = zip(*points)
    grid = np.unique(np.concatenate([np.linspace(times[0], times[-1], 4001), np.geomspace(1e-9, times[-1], 500),
                                     times]))
    return grid, np.interp(grid, times, values)


def record(time, out, **currents):
    found = {name: np.zeros_like(time) for name in list(phases.NETS) + [m.name for m in phases.METERS]}
    for name in phases.M5_VALUES:
        found[name] = np.zeros_like(time)
    found.update(time=time, out=out)
    found.update(currents)
    return found


def edge(before=1.0, after=2.0, time=EDGE):
    return phases.Edge("rising" if after > before else "falling", time, before, after)


# means and slopes

def test_mean_weights_uneven_steps_by_their_length():
    time = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 3.0])
    values = np.array([0.0, 0.0, 10.0, 10.0, 0.0, 0.0])
    assert phases.mean(time, values, 0.0, 3.0) == pytest.approx((0.05 + 0.1 + 0.05) * 10 / 3.0)
    assert np.mean(values) != pytest.approx(phases.mean(time, values, 0.0, 3.0))


def test_mean_of_a_ramp_between_samples():
    time, values = ramp([(0.0, 0.0), (1.0, 1.0)])
    assert phases.mean(time, values, 0.2, 0.7) == pytest.approx(0.45, rel=1e-9)


def test_mean_outside_the_record_fails():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(variant.StudyError, match="outside the record"):
        phases.mean(time, time, 0.5, 1.01)


def test_interval_mean_takes_out_step_to_step_ringing():
    time = np.arange(0.0, 100e-9, 0.5e-9)
    ringing = 12e-6 + 4e-6 * (-1) ** np.arange(time.size)
    grid = np.arange(10e-9, 90e-9, 1e-9)
    assert phases.interval_mean(time, ringing, grid) == pytest.approx(12e-6, rel=1e-9)


def test_running_slope_of_a_known_ramp():
    time, values = ramp([(0.0, 1.0), (100e-9, 1.0 + 100e-9 * 5 / US)])
    grid, slopes = phases.running_slope(time, values, 10e-9, 90e-9)
    assert slopes * US == pytest.approx(5.0)
    assert grid[0] == pytest.approx(10e-9) and grid[-1] == pytest.approx(90e-9)


# the phase window

def slewing_edge(phase_vus=5.0):
    """A rising edge: 30 ns at 15 V/us, 20 ns at 2 V/us, then the phase slope to 2 V."""
    m7_end = EDGE + 30 * NS
    stall_end = m7_end + 20 * NS
    stall_top = 1.0 + 0.45 + 0.04
    settled = stall_end + (2.0 - stall_top) / (phase_vus / US)
    return ramp([(0.0, 1.0), (EDGE, 1.0), (m7_end, 1.45), (stall_end, stall_top), (settled, 2.0), (2.5e-6, 2.0)])


def test_window_ends_at_the_last_80_percent_crossing():
    time, out = slewing_edge()
    window = phases.phase_window(time, out, edge())
    assert not window.average
    assert np.interp(window.stop, time, out) == pytest.approx(1.8, abs=1e-9)
    assert window.stop - window.start == pytest.approx(20 * NS)
    assert phases.phase_slope(time, out, edge(), window) * US == pytest.approx(5.0, rel=1e-6)


def test_window_skips_an_earlier_crossing_of_the_falling_level():
    # The falling output dips through its 80 % level at once, comes back and slews down at 6 V/us.
    slew_start = 1.5e-6 + 30 * NS
    time, out = ramp([(0.0, 2.0), (1.5e-6, 2.0), (1.5e-6 + 5 * NS, 1.1), (slew_start, 1.5),
                      (slew_start + 0.5 / 6 * US, 1.0), (2.5e-6, 1.0)])
    falling = edge(2.0, 1.0, 1.5e-6)
    window = phases.phase_window(time, out, falling)
    assert window.stop == pytest.approx(slew_start + 0.3 / 6 * US, rel=1e-6)
    assert phases.phase_slope(time, out, falling, window) * US == pytest.approx(6.0, rel=1e-6)


@pytest.mark.parametrize("crossing_ns, average", [(39.9, True), (40.1, False)])
def test_edge_crossing_inside_40_ns_takes_its_20_to_80_average(crossing_ns, average):
    span = crossing_ns * NS / 0.8
    time, out = ramp([(0.0, 1.0), (EDGE, 1.0), (EDGE + span, 2.0), (2.5e-6, 2.0)])
    window = phases.phase_window(time, out, edge())
    assert window.average is average
    assert phases.phase_slope(time, out, edge(), window) == pytest.approx(1.0 / span, rel=1e-6)


def test_output_that_never_reaches_its_level_fails():
    time, out = ramp([(0.0, 1.0), (EDGE, 1.0), (1.0e-6, 1.7), (2.5e-6, 1.7)])
    with pytest.raises(variant.StudyError, match="never crosses 1.8 V"):
        phases.phase_window(time, out, edge())


# markers of the rising edge

def rising_record(m6_low=0.0):
    time, out = slewing_edge()
    m6 = np.where((time > EDGE + 2 * NS) & (time < EDGE + 30 * NS), m6_low, 100 * UA)
    return record(time, out, M6=m6, M7=np.full_like(time, 170 * UA))


def test_m7_phase_stall_and_recovery_of_a_known_edge():
    found = rising_record()
    window = phases.phase_window(found["time"], found["out"], edge())
    markers = phases.rise_markers(found, edge(), window)
    # M6 is sampled on the record's grid of 0.625 ns, so its steps are found to within one sample
    assert (markers["m7_begin"] - EDGE) / NS == pytest.approx(2.0, abs=0.63)
    assert (markers["m7_end"] - EDGE) / NS == pytest.approx(30.0, abs=0.63)
    assert markers["m7_slope"] * US == pytest.approx(15.0, rel=0.01)
    assert markers["m7_reach"] == pytest.approx(0.45, abs=0.01)
    assert markers["stall_slope"] * US == pytest.approx(2.0, rel=1e-3)
    assert EDGE + 30 * NS < markers["stall_time"] < EDGE + 50 * NS
    assert markers["stall_m6"] == pytest.approx(100 * UA)
    assert markers["peak_slope"] * US == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("fraction, off", [(0.099, True), (0.101, False)])
def test_m6_counts_as_off_below_a_tenth_of_m7(fraction, off):
    found = rising_record(m6_low=fraction * 170 * UA)
    window = phases.phase_window(found["time"], found["out"], edge())
    markers = phases.rise_markers(found, edge(), window)
    assert markers["m6_least_share"] == pytest.approx(fraction)
    assert (markers["m6_least_time"] - EDGE) / NS == pytest.approx(2.0, abs=0.63)
    assert math.isfinite(markers["m7_end"]) is off
    assert math.isfinite(markers["m7_slope"]) is off

    # the stall is found either way
    assert markers["stall_slope"] * US == pytest.approx(2.0, rel=1e-3)
    assert markers["peak_slope"] * US == pytest.approx(5.0, rel=1e-3)


def test_m6_off_at_the_edge_fails():
    found = rising_record()
    found["M6"][found["time"] <= EDGE + 2 * NS] = 0.0
    window = phases.phase_window(found["time"], found["out"], edge())
    with pytest.raises(variant.StudyError, match="already at the rising edge"):
        phases.rise_markers(found, edge(), window)


def test_m6_that_stays_off_fails():
    found = rising_record()
    found["M6"][found["time"] > EDGE + 2 * NS] = 0.0
    window = phases.phase_window(found["time"], found["out"], edge())
    with pytest.raises(variant.StudyError, match="stays off through the phase window"):
        phases.rise_markers(found, edge(), window)


# markers of the falling edge

FALL = 1.5e-6


def falling_edge(early=()):
    """A falling edge from 2 V with a dip to 1.70 V at 6 ns, a return to 1.74 V at 12 ns, then 6 V/us to 1 V.

    early holds (ns, V) points before the dip.
    """
    points = [(0.0, 2.0), (FALL, 2.0)] + [(FALL + ns * NS, volts) for ns, volts in early]
    points += [(FALL + 6 * NS, 1.70), (FALL + 12 * NS, 1.74), (FALL + 12 * NS + 0.74 / 6 * US, 1.0), (2.5e-6, 1.0)]
    return ramp(points)


def fall_markers(time, out, m6=None):
    found = record(time, out, M6=np.full_like(time, 300 * UA) if m6 is None else m6)
    falling = edge(2.0, 1.0, FALL)
    return phases.fall_markers(found, falling, phases.phase_window(time, out, falling))


def test_falling_dip_and_its_return():
    # The output is lower 20 ns after the edge than in the dip, so only the turn tells the dip apart.
    time, out = falling_edge()
    assert np.interp(FALL + 20 * NS, time, out) < 1.70
    m6 = np.where((time > FALL) & (time < FALL + 4 * NS), 2.5e-3, 300 * UA)
    markers = fall_markers(time, out, m6)
    assert markers["dip_depth"] == pytest.approx(0.30, abs=1e-9)
    assert (markers["dip_time"] - FALL) / NS == pytest.approx(6.0)
    assert markers["rebound"] == pytest.approx(0.04, abs=1e-9)
    assert (markers["rebound_time"] - FALL) / NS == pytest.approx(12.0)
    assert markers["m6_peak"] == pytest.approx(2.5e-3)


@pytest.mark.parametrize("early, dip_ns", [
    ([(3.0, 1.90), (3.95, 1.905), (4.9, 1.90)], 6.0),
    ([(3.0, 1.90), (4.05, 1.905), (5.1, 1.90)], 3.0),
    ([(3.0, 1.9901), (4.0, 1.995), (5.5, 1.9901)], 6.0),
    ([(3.0, 1.9899), (4.0, 1.995), (5.5, 1.9899)], 3.0),
])
def test_dip_needs_2_ns_above_a_low_10_mv_down(early, dip_ns):
    time, out = falling_edge(early)
    assert (fall_markers(time, out)["dip_time"] - FALL) / NS == pytest.approx(dip_ns)


def test_falling_edge_without_a_dip_has_no_markers():
    time, out = ramp([(0.0, 2.0), (FALL, 2.0), (FALL + 1.0 / 6 * US, 1.0), (2.5e-6, 1.0)])
    markers = fall_markers(time, out)
    assert all(math.isnan(value) for value in markers.values())


# report of both edges

def bench_run(m6_low):
    time, out = ramp([(0.0, 1.0), (EDGE, 1.0), (EDGE + 30 * NS, 1.45), (EDGE + 50 * NS, 1.49),
                      (EDGE + 152 * NS, 2.0), (FALL, 2.0), (FALL + 6 * NS, 1.70), (FALL + 12 * NS, 1.74),
                      (FALL + 12 * NS + 0.74 / 6 * US, 1.0), (2.5e-6, 1.0)])
    m6 = np.where((time > EDGE + 2 * NS) & (time < EDGE + 30 * NS), m6_low, 100 * UA)
    corner = phases.limits.Corner("ss_3v0_125c", "ss", 3.0, 125.0, "wcs", "wcs")
    figures = dict.fromkeys(phases.BENCH_FIGURES, 5.0)
    return phases.Run(corner, figures, record(time, out, M6=m6, M7=np.full_like(time, 170 * UA)))


def cells(text, label):
    rows = [line[phases.LABEL:].split()[:-1] for line in text.splitlines() if line[:phases.LABEL].strip() == label]
    assert len(rows) == 1
    return rows[0]


@pytest.mark.parametrize("fraction, blank", [(0.0, False), (0.2, True)])
def test_report_leaves_m7_markers_blank_when_m6_stays_on(fraction, blank):
    rising, falling = phases.phases(bench_run(fraction * 170 * UA), 1e4, 1e-11)
    text = phases.table([rising])
    for label in ("from", "to", "slope", "mean M7", "(M7 - M6 - load) / (C_L + C_C)"):
        assert (cells(text, label) == ["-"]) is blank
    assert cells(text, "share of M7") == [f"{fraction * 100:.0f}"]
    assert cells(text, "lowest slope") == ["2.00"]
    assert cells(phases.table([falling]), "return after the dip") == ["0.040"]


# plots

@pytest.mark.parametrize("values, expected", [
    ([0.0, 25.0], (-2.0, 30.0)),
    ([0.0, 40.0], (-2.0, 42.0)),
    ([-10.0, 10.0], (-11.0, 30.0)),
])
def test_current_axis_widens_past_its_least_range(values, expected):
    assert phases.current_limits(np.array(values), (-2.0, 30.0)) == pytest.approx(expected)


# balances

def balanced(**changes):
    currents = {"M5": 18 * UA, "M1": 12 * UA, "M2": 0.5 * UA, "M1 gate": 0.0, "M2 gate": 5.5 * UA, "M3": 12 * UA,
                "M4": 12 * UA, "M6": 75 * UA, "M7": 160 * UA, "C_C": 11.3 * UA, "M6 gate": 0.2 * UA,
                "M5 channel": 18.2 * UA, "load": 25 * UA, "C_L": 60 * UA}
    currents["C_C"] = currents["M4"] - currents["M2"] - currents["M6 gate"]
    currents["load"] = currents["M7"] - currents["M6"] - currents["C_L"] - currents["C_C"]
    currents.update(changes)
    slopes = {"out": 6 / US * 1e-6 * 1e6, "inp": 0.0, "tail": 5 / US * 1e-6 * 1e6, "n1": -0.8e6, "nz": -0.6e6}
    slopes["out"], slopes["tail"] = 6e6, 5.5e6
    return currents, slopes


def test_metered_currents_that_balance_leave_nothing():
    currents, slopes = balanced()
    found = phases.balances(currents, slopes)
    assert found["tail"] == pytest.approx(0.0, abs=1e-15)
    assert found["out"] == pytest.approx(0.0, abs=1e-15)
    assert found["n1"] == pytest.approx(0.0, abs=1e-15)
    assert found["c_tail"] == pytest.approx((18 - 12 - 0.5) * UA / 5.5e6)
    assert found["c_gate"] == pytest.approx(5.5 * UA / 5.5e6)
    assert found["c_c"] == pytest.approx(currents["C_C"] / 6.6e6)


def test_a_current_missing_from_the_tail_is_left_over():
    currents, slopes = balanced(M1=11.5 * UA)
    assert phases.balances(currents, slopes)["tail"] == pytest.approx(0.5 * UA)


@pytest.mark.parametrize("slope_vus, defined", [(0.49, False), (0.51, True)])
def test_still_tail_gives_no_capacitance(slope_vus, defined):
    currents, slopes = balanced()
    slopes["tail"] = slope_vus * 1e6
    assert math.isfinite(phases.balances(currents, slopes)["c_tail"]) is defined


def test_falling_edge_takes_the_gate_of_m1_against_out():
    currents, slopes = balanced(**{"M1 gate": 7.0 * UA, "M2 gate": 0.0})
    slopes.update(out=-6.5e6, tail=-0.2e6)
    assert phases.balances(currents, slopes, rising=False)["c_gate"] == pytest.approx(7.0 * UA / 6.3e6)


def write_record(path, columns):
    names = phases.record_columns()
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_record_meters_turn_into_currents_that_balance(tmp_path):
    # ngspice's branch currents flow out of each terminal into its net.
    time = np.linspace(0.4e-6, 0.7e-6, 301)
    columns = {name: np.zeros_like(time) for name in phases.record_columns()}
    columns["time"] = time
    columns["node_out"] = 1.5 + 5e6 * (time - 0.4e-6)
    columns["node_tail"] = 2.0 + 5e6 * (time - 0.4e-6)
    columns["i_m5"] += 18e-6
    columns["i_m1"] += 12e-6
    columns["i_m2"] += 1e-6
    columns["i_m2_gate"] += 5e-6
    columns["i_m7"] += 160e-6
    columns["i_m6"] -= 60e-6
    columns["i_c_c"] -= 10e-6
    columns["m5_channel"] += 6e-6
    path = tmp_path / "record.txt"
    write_record(path, columns)

    found = phases.read_record(path, fingers=3)
    assert found["M6"][0] == pytest.approx(60e-6) and found["C_C"][0] == pytest.approx(10e-6)
    assert found["M5 channel"][0] == pytest.approx(18e-6)

    # The load takes what M7 leaves: 160 - 60 - 10 = 90 uA, 40 uA in 8 pF at 5 V/us and 50 uA in its resistor.
    window = phases.Window(0.5e-6, 0.52e-6, False)
    vcm = float(np.mean(columns["node_out"][(time >= 0.5e-6) & (time <= 0.52e-6)])) - 0.5
    currents, slopes, balance = phases.window_figures(found, window, 1e4, 8e-12, vcm)
    assert slopes["out"] == pytest.approx(5e6)
    assert currents["load"] == pytest.approx(50e-6, rel=1e-3)
    assert balance["tail"] == pytest.approx(0.0, abs=1e-12)
    assert balance["out"] == pytest.approx(0.0, abs=1e-9)


def test_missing_record_fails_with_one_line(tmp_path):
    with pytest.raises(variant.StudyError, match="ngspice wrote no output") as error:
        phases.read_record(tmp_path / "slew_phases.txt")
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:2] + [lines[2].replace("e", "x", 1)] + lines[3:], "not a number"),
    (lambda lines: [lines[0].replace("i_m7", "i_m8")] + lines[1:], "column i_m7 missing"),
    (lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:], "fields under a header"),
    (lambda lines: lines[:1] + [lines[2], lines[1]] + lines[3:], "does not rise"),
])
def test_garbled_record_fails_with_one_line(tmp_path, garble, message):
    time = np.linspace(0.0, 1e-6, 5)
    columns = {name: time.copy() for name in phases.record_columns()}
    path = tmp_path / "slew_phases.txt"
    write_record(path, columns)
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(variant.StudyError, match=message) as error:
        phases.read_record(path)
    assert "\n" not in str(error.value)


# worst corner

@pytest.mark.parametrize("values, expected", [
    ({"ss_3v0_125c": 5.07, "ff_3v0_125c": 4.54}, "ff_3v0_125c"),
    ({"ff_3v0_125c": 4.54, "ss_3v0_125c": 5.07}, "ff_3v0_125c"),
    ({"ss_3v0_125c": 4.54, "ff_3v0_125c": 5.07}, "ss_3v0_125c"),
    ({"ff_3v0_125c": 5.07, "ss_3v0_125c": 4.54}, "ss_3v0_125c"),
    ({"ss_3v0_m40c": 5.0, "tt": 5.0}, "ss_3v0_m40c"),
])
def test_worst_is_the_lowest_slope(values, expected):
    assert phases.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(variant.StudyError, match="no corner"):
        phases.worst({})


# netlist and deck

def test_meters_split_every_finger_from_its_net():
    text, instance, fingers = phases.metered_cell(CELL)
    lines = text.splitlines()
    assert "XM1_1 meter_M1 INN tail tail sg13_hv_pmos w=10u l=2u ng=1" not in lines
    assert "XM1_2 meter_M1 meter_M1_gate tail tail sg13_hv_pmos w=10u l=2u ng=1" in lines
    assert "XM3_1 meter_M3 n2 VSS VSS sg13_hv_nmos w=10u l=3u ng=1" in lines
    assert "XCC nz meter_C_C cap_cmim w=34u l=34u" in lines
    assert "XM8_1 IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1" in lines
    assert "Vmeter_M5 meter_M5 tail 0" in lines and "Vmeter_M6_gate meter_M6_gate n1 0" in lines
    assert lines.index("Vmeter_C_C meter_C_C OUT 0") < lines.index(".ends ota")
    assert sum(line.startswith("Vmeter_") for line in lines) == len(phases.METERS)
    assert instance == "@n.xdut.xm5_1.nsg13_hv_pmos" and fingers == 3


def test_missing_device_fails():
    with pytest.raises(variant.StudyError, match="no device XCC"):
        phases.metered_cell(CELL.replace("XCC nz OUT cap_cmim w=34u l=34u\n", ""))


def test_fingers_on_two_nets_fail():
    with pytest.raises(variant.StudyError, match="fingers of XM1 reach 2 nets"):
        phases.metered_cell(CELL.replace("XM1_2 n2 INN", "XM1_2 n1 INN"))


def test_netlist_of_two_subcircuits_fails():
    with pytest.raises(variant.StudyError, match="2 .ends lines"):
        phases.metered_cell(CELL + ".subckt other A\n.ends other\n")


BODY = """**.subckt slew
xdut INP OUT OUT IBIAS VDD 0 ota
RLOAD OUT VCM 10k m=1
CLOAD OUT VCM 10p m=1
.control
set num_threads=1
tran 0.5n 2.5u 0 1n
meas tran out_low find v(out) at=0.49u
.endc
"""


def test_load_is_read_from_the_bench():
    assert phases.bench_load(BODY) == pytest.approx((1e4, 1e-11))


@pytest.mark.parametrize("body, message", [(BODY.replace("CLOAD OUT VCM 10p m=1\n", ""), "no RLOAD or no CLOAD"),
                                           (BODY.replace("CLOAD OUT VCM", "CLOAD OUT 0"), "does not run from OUT"),
                                           (BODY.replace("10k", "10x"), "cannot read the value")])
def test_load_that_cannot_be_read_fails(body, message):
    with pytest.raises(variant.StudyError, match=message):
        phases.bench_load(body)


def test_record_is_saved_before_the_transient_and_written_after_it(monkeypatch, tmp_path):
    monkeypatch.setattr(phases.spice, "models_folder", lambda: tmp_path)
    corner = phases.limits.Corner("ss_3v0_125c", "ss", 3.0, 125.0, "wcs", "wcs")
    lines = phases.deck(BODY, "* cell", corner, "rshunt=1e12", "@n.xdut.xm5_1.nsg13_hv_pmos").splitlines()
    tran = lines.index("tran 0.5n 2.5u 0 1n")
    assert lines[tran - 1] == "save all " + " ".join(f"@n.xdut.xm5_1.nsg13_hv_pmos[{value}]"
                                                     for value in phases.M5_VALUES.values())
    assert lines[tran + 1] == "let node_out = v(out)"
    assert lines.index(f"wrdata {phases.RECORD} " + " ".join(phases.record_columns()[1:])) < \
        lines.index("meas tran out_low find v(out) at=0.49u")
    assert lines[0].startswith("* ") and ".option rshunt=1e12" in lines and lines[-1] == ".end"


def test_bench_without_one_transient_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(phases.spice, "models_folder", lambda: tmp_path)
    corner = phases.limits.Corner("tt", "tt", 3.3, 27.0, "typ", "typ")
    with pytest.raises(variant.StudyError, match="0 tran lines"):
        phases.deck(BODY.replace("tran 0.5n", "* tran 0.5n"), "* cell", corner, "", "@n.x")


def test_bench_figures_are_read_from_the_log():
    log = "sr_rise_vus = 7.18\nsr_fall_vus = 8.69\nsr_rise_phase_vus = 5.07\nsr_fall_phase_vus = 6.60\n"
    assert phases.bench_figures(log)["sr_rise_phase_vus"] == 5.07
    with pytest.raises(variant.StudyError, match="printed no sr_fall_phase_vus"):
        phases.bench_figures(log.replace("sr_fall_phase_vus = 6.60", "sr_fall_phase_vus = nan"))


def test_missing_netlist_ends_the_script_with_one_line(capsys):
    assert phases.main(["--netlist", "design/ota/no_such.spice", "--plots", ""]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["slew_phases.py: design/ota/no_such.spice: No such file or directory"]
