import math

import numpy as np
import pytest

import benchdeck
from truslew.spice import SpiceError

LOAD_OHM = 10e3
LOAD_FARAD = 10e-12
OUTPUT_OHM = 10.0
STAGE_SIEMENS = 1e-3

# second simulation at tt: probe against the open loop
OPEN_LOOP_GAIN_DB = 0.5
OPEN_LOOP_UGF = 0.03
OPEN_LOOP_PM_DEG = 2.0

# synthetic loops, read against the exact response
GAIN_DB = 0.05
UGF = 0.015
PM_DEG = 1.0


# synthetic OTAs of ideal elements
def synthetic(gain=1e4, poles=(1e3,), bandpass=None, lowpass=None, inverted=False):
    """An OTA macromodel: a gain stage with real poles, an optional resonant path beside it, and a 10 Ohm output."""
    plus, minus = ("INN", "INP") if inverted else ("INP", "INN")
    lines = [".subckt ota INP INN OUT IBIAS VDD VSS", "rbias IBIAS VDD 100k"]
    first, *others = poles
    resistance = gain / STAGE_SIEMENS
    lines += [
        f"g0 VSS p0 {plus} {minus} {STAGE_SIEMENS}",
        f"r0 p0 VSS {resistance:g}",
        f"c0 p0 VSS {1 / (2 * math.pi * first * resistance):g}",
    ]
    node = "p0"
    for index, pole in enumerate(others, 1):
        lines += [
            f"g{index} VSS p{index} {node} VSS {STAGE_SIEMENS}",
            f"r{index} p{index} VSS {1 / STAGE_SIEMENS:g}",
            f"c{index} p{index} VSS {STAGE_SIEMENS / (2 * math.pi * pole):g}",
        ]
        node = f"p{index}"

    side = None
    if bandpass:
        siemens, ohm, centre, quality = bandpass
        omega = 2 * math.pi * centre
        farad = quality / (ohm * omega)
        lines += [
            f"gside VSS side {plus} {minus} {siemens}",
            f"rside side VSS {ohm:g}",
            f"lside side VSS {1 / (omega ** 2 * farad):g}",
            f"cside side VSS {farad:g}",
        ]
        side = "side"
    if lowpass:
        factor, centre, quality = lowpass
        omega = 2 * math.pi * centre
        farad = 1e-12
        henry = 1 / (omega ** 2 * farad)
        lines += [
            f"eside drive VSS {plus} {minus} {factor}",
            f"rside drive mid {math.sqrt(henry / farad) / quality:g}",
            f"lside mid side {henry:g}",
            f"cside side VSS {farad:g}",
        ]
        side = "side"

    if side:
        lines += [f"esum sum tap {node} VSS 1", f"etap tap VSS {side} VSS 1"]
    else:
        lines.append(f"esum sum VSS {node} VSS 1")
    lines += [f"rout sum OUT {OUTPUT_OHM:g}", ".ends ota"]
    return "\n".join(lines) + "\n"


def response(frequency, gain=1e4, poles=(1e3,), bandpass=None, lowpass=None):
    """The exact loop gain of the macromodel in the bench, with its load returned to VCM."""
    s = 2j * np.pi * frequency
    value = gain * np.ones_like(s)
    for pole in poles:
        value = value / (1 + s / (2 * np.pi * pole))
    if bandpass:
        siemens, ohm, centre, quality = bandpass
        omega = 2 * np.pi * centre
        farad = quality / (ohm * omega)
        henry = 1 / (omega ** 2 * farad)
        value = value + siemens / (1 / ohm + 1 / (s * henry) + s * farad)
    if lowpass:
        factor, centre, quality = lowpass
        omega = 2 * np.pi * centre
        value = value + factor / (1 + s / (omega * quality) + (s / omega) ** 2)
    load = 1 / (1 / LOAD_OHM + s * LOAD_FARAD)
    return value * load / (OUTPUT_OHM + load)


def crossings(**model):
    """(frequency, phase margin) of every 0 dB crossing, on a fine grid."""
    frequency = np.logspace(0, 9, 90001)
    gain = response(frequency, **model)
    gain_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for index in np.flatnonzero(np.diff(np.sign(gain_db))):
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        crossing = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
        found.append((crossing, 180 + phase[index] + fraction * (phase[index + 1] - phase[index])))
    return gain_db[0], found


def measure(tmp_path, **model):
    return benchdeck.run(tmp_path, "loop", synthetic(**model))


def assert_first_crossing(tmp_path, **model):
    dc_gain_db, found = crossings(**model)
    figures = measure(tmp_path, **model)
    frequency, margin = found[0]
    shown = f"bench {figures}, exact {dc_gain_db:.3f} dB, crossings {found}"
    assert figures["dc_gain_db"] == pytest.approx(dc_gain_db, abs=GAIN_DB), shown
    assert figures["ugf_mhz"] == pytest.approx(frequency / 1e6, rel=UGF), shown
    assert figures["pm_deg"] == pytest.approx(margin, abs=PM_DEG), shown
    return figures, found


# the probe on known loops
def test_two_pole_loop(tmp_path):
    assert_first_crossing(tmp_path, poles=(1e3, 5e6))


def test_loop_past_minus_180_degrees_reads_negative(tmp_path):
    figures, found = assert_first_crossing(tmp_path, poles=(1e3, 1e6, 2e6))
    assert found[0][1] < 0
    assert figures["pm_deg"] < 0


def test_later_crossing_with_a_larger_margin_is_not_taken(tmp_path):
    figures, found = assert_first_crossing(tmp_path, bandpass=(1e-3, 3e3, 100e6, 4))
    assert len(found) == 3
    assert max(margin for _, margin in found[1:]) > found[0][1] + 10


def test_later_crossing_with_a_smaller_margin_is_not_taken(tmp_path):
    figures, found = assert_first_crossing(tmp_path, poles=(1e3, 3e6), lowpass=(0.5, 100e6, 5))
    assert len(found) == 3
    assert min(margin for _, margin in found[1:]) < found[0][1] - 10


@pytest.mark.parametrize("model", [{"poles": (2e9,)}, {"gain": 0.5}], ids=["above_0_db", "below_0_db"])
def test_loop_that_never_crosses_0_db_fails(tmp_path, model):
    assert not crossings(**model)[1]
    try:
        figures = measure(tmp_path, **model)
    except SpiceError:
        return
    assert "ugf_mhz" not in figures and "pm_deg" not in figures


def test_inverted_inputs_print_no_figures(tmp_path):
    try:
        figures = measure(tmp_path, poles=(1e3, 5e6), inverted=True)
    except SpiceError:
        return
    assert not {"dc_gain_db", "ugf_mhz", "pm_deg"} & set(figures)


# second simulation at tt
def test_probe_against_the_open_loop_at_tt(tmp_path):
    corner = benchdeck.corner("tt")
    cell = benchdeck.ota_cell()
    probe = benchdeck.run(tmp_path / "probe", "loop", cell, corner)
    log = benchdeck.spice.run_deck(tmp_path / "open", "open_loop", benchdeck.deck("open_loop", cell, corner, body=benchdeck.case("open_loop.sp")))
    open_loop = benchdeck.figures(log)
    shown = f"probe {probe}, open loop {open_loop}"
    print(shown)
    assert probe["dc_gain_db"] == pytest.approx(open_loop["open_gain_low"], abs=OPEN_LOOP_GAIN_DB), shown
    assert probe["ugf_mhz"] == pytest.approx(open_loop["open_ugf_hz"] / 1e6, rel=OPEN_LOOP_UGF), shown
    assert probe["pm_deg"] == pytest.approx(180 + open_loop["open_phase_ugf"], abs=OPEN_LOOP_PM_DEG), shown


def test_rshunt_moves_no_loop_figure(tmp_path):
    corner = benchdeck.corner("tt")
    cell = benchdeck.ota_cell()
    with_shunt = benchdeck.run(tmp_path / "shunt", "loop", cell, corner)
    without = benchdeck.run(tmp_path / "plain", "loop", cell, corner, options="")
    print(f"with rshunt {with_shunt}, without {without}")
    for name in ("dc_gain_db", "ugf_mhz", "pm_deg"):
        assert with_shunt[name] == pytest.approx(without[name], rel=1e-3), f"{name}: {with_shunt[name]} against {without[name]}"
