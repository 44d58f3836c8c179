import re

import numpy as np
import pytest

import benchdeck
from truslew import pending, spice
from truslew.spice import SpiceError

LOW, HIGH = 1.15, 2.15
LIMIT_VUS = 5.0
CROSSCHECK_TOLERANCE = 0.2
PHASE_TOLERANCE = 0.01
RSHUNT_TOLERANCE = 1e-3


def wave(*points):
    """An OTA whose OUT plays a PWL wave (us, V) whatever its inputs do."""
    pwl = " ".join(f"{time:.9g}u {volts:.9g}" for time, volts in points)
    # the bench sinks 10 uA from IBIAS, so it needs a DC path
    return "\n".join([
        ".subckt ota INP INN OUT IBIAS VDD VSS",
        "RBIAS VDD IBIAS 10k",
        f"VOUT OUT VSS pwl({pwl})",
        ".ends",
    ])


def edges(rise_vus, fall_vus):
    return wave((0, LOW), (0.5, LOW), (0.5 + 1 / rise_vus, HIGH),
                (1.5, HIGH), (1.5 + 1 / fall_vus, LOW), (2.5, LOW))


def slew(folder, cell):
    return benchdeck.run(folder, "slew", cell)


# synthetic edges
@pytest.mark.parametrize("rise, fall", [(4.0, 9.0), (9.0, 4.0)])
def test_each_edge_reads_its_own_slope(tmp_path, rise, fall):
    figures = slew(tmp_path, edges(rise, fall))
    assert figures["sr_rise_vus"] == pytest.approx(rise, rel=0.01)
    assert figures["sr_fall_vus"] == pytest.approx(fall, rel=0.01)


@pytest.mark.parametrize("rise, fall", [(4.95, 5.05), (5.05, 4.95)])
def test_slope_next_to_the_limit(tmp_path, rise, fall):
    figures = slew(tmp_path, edges(rise, fall))
    assert (figures["sr_rise_vus"] > LIMIT_VUS) is (rise > LIMIT_VUS)
    assert (figures["sr_fall_vus"] > LIMIT_VUS) is (fall > LIMIT_VUS)


# The real falling edge drops within a few ns and comes back before it slews.
# At tt it drops to 1.48 V and comes back to 1.65 V, about halfway.
def dipped(back_to):
    return wave((0, LOW), (0.5, LOW), (0.75, HIGH), (1.5, HIGH), (1.503, 1.5),
                (1.515, back_to), (1.515 + (back_to - LOW) / LIMIT_VUS, LOW), (2.5, LOW))


@pytest.mark.parametrize("back_to", [HIGH, 1.65], ids=["back_to_the_top", "halfway_back"])
def test_dip_on_the_falling_edge_reads_low(tmp_path, own_case, back_to):
    fall = slew(tmp_path, dipped(back_to))["sr_fall_vus"]
    name = "back-to-the-top" if back_to == HIGH else "halfway-back"
    own_case(f"bench-slew-dip-{name}", 0 < fall <= LIMIT_VUS * 1.01,
             f"a falling edge that dips and slews at {LIMIT_VUS:g} V/us reads {fall:.3f} V/us")


def test_dip_on_the_falling_edge_leaves_the_rise_alone(tmp_path, own_case):
    rise = slew(tmp_path, dipped(HIGH))["sr_rise_vus"]
    own_case("bench-slew-dip-moves-the-rise", rise == pytest.approx(4.0, rel=0.01),
             f"a rising edge of 4 V/us reads {rise:.3f} V/us when the falling edge dips past its 20 % level")


# ringing that crosses the 80 % level three times, on a 5 V/us edge
RINGING = {
    "sr_rise_vus": wave((0, LOW), (0.5, LOW), (0.7, HIGH), (0.72, 2.35), (0.76, 1.9), (0.8, 2.3),
                        (0.84, HIGH), (1.5, HIGH), (1.7, LOW), (2.5, LOW)),
    "sr_fall_vus": wave((0, LOW), (0.5, LOW), (0.7, HIGH), (1.5, HIGH), (1.7, LOW), (1.72, 0.95),
                        (1.76, 1.4), (1.8, 1.0), (1.84, LOW), (2.5, LOW)),
}


@pytest.mark.parametrize("figure", RINGING)
def test_ringing_on_the_end_level_reads_low(tmp_path, figure):
    value = slew(tmp_path, RINGING[figure])[figure]
    assert 0 < value <= LIMIT_VUS * 1.01


# edges that start, get to 40 % of the step and come back
SHORT = {
    "sr_rise_vus": wave((0, LOW), (0.5, LOW), (0.58, 1.55), (1.0, LOW), (1.5, LOW), (1.7, 0.15), (2.5, 0.15)),
    "sr_fall_vus": wave((0, LOW), (0.5, LOW), (0.7, HIGH), (1.5, HIGH), (1.58, 1.75), (1.9, HIGH), (2.5, HIGH)),
}


@pytest.mark.parametrize("figure", SHORT)
def test_edge_short_of_the_80_percent_level_fails(tmp_path, figure):
    with pytest.raises(SpiceError, match="measure"):
        slew(tmp_path, SHORT[figure])
    assert figure not in benchdeck.figures((tmp_path / "slew.out").read_text())


def test_output_that_never_moves_fails(tmp_path):
    with pytest.raises(SpiceError, match="measure"):
        slew(tmp_path, wave((0, 1.65), (2.5, 1.65)))


# A stuck output is never quite flat: here it sits 0.1 mV apart at the two
# samples and jumps 10 mV as each input edge couples through.
def test_stuck_output_with_glitches_fails(tmp_path, own_case):
    stuck = wave((0, 1.65), (0.5, 1.65), (0.501, 1.66), (0.51, 1.6501), (1.5, 1.6501),
                 (1.501, 1.64), (1.51, 1.65), (2.5, 1.65))
    try:
        figures = slew(tmp_path, stuck)
    except SpiceError:
        figures = {}
    printed = {name: figures[name] for name in ("sr_rise_vus", "sr_fall_vus") if name in figures}
    own_case("bench-slew-stuck-output", not printed,
             f"an output that does not follow the 1 V step prints {printed}")


# Slewing phase: the rising edge of the real OTA runs fast on M7 alone, stalls
# and only then slews on the pair, and the falling edge dips in its first ns.
PHASE_FIGURES = ("sr_rise_phase_vus", "sr_fall_phase_vus")
FAST_VUS, FAST_NS, STALL_NS = 15.0, 35.0, 10.0


def rising_phases(slew_vus, fall_vus=9.0):
    fast_end = 0.5 + FAST_NS / 1e3
    level = LOW + FAST_VUS * FAST_NS / 1e3
    stall_end = fast_end + STALL_NS / 1e3
    top = stall_end + (HIGH - level) / slew_vus
    return wave((0, LOW), (0.5, LOW), (fast_end, level), (stall_end, level), (top, HIGH),
                (1.5, HIGH), (1.5 + 1 / fall_vus, LOW), (2.5, LOW))


@pytest.mark.parametrize("slope", [4.8, 5.2])
def test_rising_phase_skips_the_fast_start_and_the_stall(tmp_path, slope):
    figures = slew(tmp_path, rising_phases(slope))
    assert figures["sr_rise_phase_vus"] == pytest.approx(slope, rel=0.01)
    assert figures["sr_rise_vus"] > slope * 1.1


def falling_phases(slew_vus, rise_vus=4.0):
    dip_at, dip_to, back_at, back_to = 1.503, 1.30, 1.510, 1.90
    return wave((0, LOW), (0.5, LOW), (0.5 + 1 / rise_vus, HIGH), (1.5, HIGH), (dip_at, dip_to),
                (back_at, back_to), (back_at + (back_to - LOW) / slew_vus, LOW), (2.5, LOW))


def test_falling_phase_reads_the_slope_after_the_dip(tmp_path):
    figures = slew(tmp_path, falling_phases(6.0))
    assert figures["sr_fall_phase_vus"] == pytest.approx(6.0, rel=0.01)


@pytest.mark.parametrize("rise, fall", [(4.95, 5.05), (5.05, 4.95)])
def test_phases_next_to_the_limit(tmp_path, rise, fall):
    figures = slew(tmp_path, wave((0, LOW), (0.5, LOW), (0.5 + 1 / rise, HIGH), (1.5, HIGH),
                                  (1.5 + 1 / fall, LOW), (2.5, LOW)))
    assert (figures["sr_rise_phase_vus"] > LIMIT_VUS) is (rise > LIMIT_VUS)
    assert (figures["sr_fall_phase_vus"] > LIMIT_VUS) is (fall > LIMIT_VUS)


@pytest.mark.parametrize("rise, fall", [(4.8, 6.5), (6.5, 4.8)])
def test_each_phase_reads_its_own_edge(tmp_path, rise, fall):
    figures = slew(tmp_path, edges(rise, fall))
    assert figures["sr_rise_phase_vus"] == pytest.approx(rise, rel=0.01)
    assert figures["sr_fall_phase_vus"] == pytest.approx(fall, rel=0.01)


# 30 V/us crosses the 80 % level 27 ns after the input edge
@pytest.mark.parametrize("fast", ["rise", "fall"])
def test_edge_inside_40_ns_falls_back_to_the_average(tmp_path, fast):
    rise, fall = (30.0, 6.0) if fast == "rise" else (6.0, 30.0)
    text = benchdeck.deck("slew", edges(rise, fall))
    log = spice.run_deck(tmp_path, "slew", text)
    figures = benchdeck.figures(log)
    assert figures[f"sr_{fast}_phase_vus"] == figures[f"sr_{fast}_vus"]
    assert figures[f"sr_{fast}_phase_vus"] == pytest.approx(30.0, rel=0.01)
    edge = "rising" if fast == "rise" else "falling"
    assert f"{edge} edge crosses its 80 % level within 40 ns" in log
    other = "fall" if fast == "rise" else "rise"
    assert figures[f"sr_{other}_phase_vus"] == pytest.approx(6.0, rel=0.01)


def test_stuck_output_prints_no_phase(tmp_path):
    with pytest.raises(SpiceError, match="measure"):
        slew(tmp_path, wave((0, 1.65), (2.5, 1.65)))
    printed = benchdeck.figures((tmp_path / "slew.out").read_text())
    assert not set(PHASE_FIGURES) & set(printed)


# second simulation at tt
def crossings(time, value, level):
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def edge_slope(time, value, at, low=0.3, high=0.7):
    """V/us from the first crossing of the low level to the last of the high level, within 1 us of the edge."""
    start, end = np.interp([at - 10e-9, at + 990e-9], time, value)
    inside = (time >= at) & (time <= at + 1e-6)
    first = crossings(time[inside], value[inside], start + low * (end - start))[0]
    last = crossings(time[inside], value[inside], start + high * (end - start))[-1]
    return (high - low) * abs(end - start) / (last - first) / 1e6


def phase_slope(time, value, at, window=20e-9):
    """V/us over the window before the last crossing of the 80 % level, within 1 us of the edge."""
    start, end = np.interp([at - 10e-9, at + 990e-9], time, value)
    inside = (time >= at) & (time <= at + 1e-6)
    last = crossings(time[inside], value[inside], start + 0.8 * (end - start))[-1]
    before, after = np.interp([last - window, last], time, value)
    return abs(after - before) / window / 1e6


def test_slew_figures_agree_with_the_waveform_at_tt(tmp_path, own_case):
    text = benchdeck.deck("slew", benchdeck.ota_cell(), benchdeck.corner("tt"))
    text, found = re.subn(r"^tran .*$", r"\g<0>\nset wr_singlescale\nset wr_vecnames\nwrdata out.txt v(out)",
                          text, count=1, flags=re.MULTILINE)
    assert found == 1, "no tran line in the slew bench"
    figures = benchdeck.figures(spice.run_deck(tmp_path, "slew", text))
    columns = spice.read_columns(tmp_path / "out.txt", ["time", "v(out)"])

    waveform = {
        "sr_rise_vus": edge_slope(columns["time"], columns["v(out)"], 0.5e-6),
        "sr_fall_vus": edge_slope(columns["time"], columns["v(out)"], 1.5e-6),
        "sr_rise_phase_vus": phase_slope(columns["time"], columns["v(out)"], 0.5e-6),
        "sr_fall_phase_vus": phase_slope(columns["time"], columns["v(out)"], 1.5e-6),
    }
    report = ", ".join(f"{name} bench {figures[name]:.3f} waveform {value:.3f} "
                       f"({figures[name] / value - 1:+.1%})" for name, value in waveform.items())
    print(report)
    # the averages against a 30 to 70 % slope, the phases against the same window read in Python
    agree = {name: figures[name] == pytest.approx(value, rel=CROSSCHECK_TOLERANCE if name in ("sr_rise_vus", "sr_fall_vus")
                                                  else PHASE_TOLERANCE)
             for name, value in waveform.items()}
    keys = pending.keys(benchdeck.ROOT / "signoff" / "pending")
    cases = {name: f"bench-slew-{name.removesuffix('_vus')}-waveform-tt" for name in waveform}
    # listed misses last, since a listed miss ends the test
    for name in sorted(waveform, key=lambda name: pending.is_listed(keys, cases[name])):
        own_case(cases[name], agree[name], report)


# rshunt, with the systematic offset (about 11 uV) held to 1 uV rather than a fraction of itself
RSHUNT = {
    "slew": {name: {"rel": RSHUNT_TOLERANCE} for name in ("sr_rise_vus", "sr_fall_vus") + PHASE_FIGURES},
    "supply": {"iq_ua": {"rel": RSHUNT_TOLERANCE}},
    "psrr": {"psrr_db": {"rel": RSHUNT_TOLERANCE}},
    "offset": {"vos_mv": {"abs": 1e-3}},
}


@pytest.mark.parametrize("bench", RSHUNT)
def test_rshunt_moves_no_nominal_figure(tmp_path, bench):
    tt = benchdeck.corner("tt")
    shunted = benchdeck.run(tmp_path / "shunted", bench, benchdeck.ota_cell(), tt)
    bare = benchdeck.run(tmp_path / "bare", bench, benchdeck.ota_cell(), tt, options="")
    report = ", ".join(f"{name} {shunted[name]:g} against {bare[name]:g}" for name in RSHUNT[bench])
    print(report)
    for name, tolerance in RSHUNT[bench].items():
        assert shunted[name] == pytest.approx(bare[name], **tolerance), report
