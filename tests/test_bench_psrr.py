import math

import pytest

import benchdeck
from truslew import spice
from truslew.spice import SpiceError

LIMIT_DB = 60.0
FREQUENCY = 1e3
CORE_OHM = 1e3

# synthetic OTAs, read against the exact follower
EXACT_DB = 0.01

# Second simulation at tt. The follower reads |1 + A_dm| where the open loop gives
# |A_dm|, 0.002 dB apart at the 75 dB of loop gain the OTA has at 1 kHz.
OPEN_LOOP_DB = 0.1


# synthetic OTAs of ideal elements
def synthetic(gain, supply_gain, pole_hz=None):
    """An OTA whose ideal output is gain times INP - INN, with an optional pole, plus supply_gain times VDD."""
    lines = [
        ".subckt ota INP INN OUT IBIAS VDD VSS",
        "rbias IBIAS VDD 100k",
        f"gin VSS core INP INN {gain / CORE_OHM:g}",
        f"rcore core VSS {CORE_OHM:g}",
    ]
    if pole_hz:
        lines.append(f"ccore core VSS {1 / (2 * math.pi * pole_hz * CORE_OHM):g}")
    lines += [
        f"esupply supply VSS VDD VSS {supply_gain:.9g}",
        "eout OUT supply core VSS 1",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def exact_db(gain, supply_gain, pole_hz=None):
    """-20 log10 |OUT/VDD| of the follower, supply_gain / (1 + A) at 1 kHz."""
    loop = gain / (1 + 1j * FREQUENCY / pole_hz) if pole_hz else gain
    return -20 * math.log10(abs(supply_gain / (1 + loop)))


def supply_gain_for(gain, target_db):
    return (1 + gain) * 10 ** (-target_db / 20)


def psrr(folder, cell, corner=None):
    return benchdeck.run(folder, "psrr", cell, corner)["psrr_db"]


KNOWN = {
    "flat_80_db": (1e4, 1.0, None),
    "pole_at_100_hz": (1e5, 1.0, 100.0),
}


@pytest.mark.parametrize("model", KNOWN.values(), ids=KNOWN.keys())
def test_known_rejection(tmp_path, model):
    read = psrr(tmp_path, synthetic(*model))
    assert read == pytest.approx(exact_db(*model), abs=EXACT_DB)


# more supply gain than loop gain
def test_bad_rejection_reads_negative(tmp_path):
    read = psrr(tmp_path, synthetic(10.0, 20.0))
    assert read == pytest.approx(exact_db(10.0, 20.0), abs=EXACT_DB)
    assert read < 0


@pytest.mark.parametrize("target_db", [59.9, 60.1])
def test_rejection_next_to_the_limit(tmp_path, target_db):
    gain = 1e4
    read = psrr(tmp_path, synthetic(gain, supply_gain_for(gain, target_db)))
    assert read == pytest.approx(target_db, abs=EXACT_DB)
    assert (read > LIMIT_DB) is (target_db > LIMIT_DB)


# An OUT that never answers has no AC at all, so db() has nothing to take.
# It must come out as a missing figure, never as 0 dB or a huge rejection.
DEAD = {
    "floating": ".subckt ota INP INN OUT IBIAS VDD VSS\nrbias IBIAS VDD 100k\n.ends\n",
    "stuck": ".subckt ota INP INN OUT IBIAS VDD VSS\nrbias IBIAS VDD 100k\nvstuck OUT VSS 1.65\n.ends\n",
}


@pytest.mark.parametrize("name", DEAD)
def test_output_that_never_answers_prints_no_figure(tmp_path, name):
    try:
        figures = benchdeck.run(tmp_path, "psrr", DEAD[name])
    except SpiceError:
        figures = benchdeck.figures((tmp_path / "psrr.out").read_text())
    assert "psrr_db" not in figures, figures


# second simulation at tt
def test_bench_against_the_open_loop_at_tt(tmp_path):
    tt = benchdeck.corner("tt")
    cell = benchdeck.ota_cell()
    bench = psrr(tmp_path / "bench", cell, tt)
    text = benchdeck.deck("psrr_open_loop", cell, tt, body=benchdeck.case("psrr_open_loop.sp"))
    open_loop = benchdeck.figures(spice.run_deck(tmp_path / "open", "psrr_open_loop", text))
    ratio_db = open_loop["open_input_db"] - open_loop["open_supply_db"]
    shown = (f"bench psrr_db {bench:.3f} dB, open loop |A_dm| {open_loop['open_input_db']:.3f} dB "
             f"over |A_dd| {open_loop['open_supply_db']:.3f} dB = {ratio_db:.3f} dB")
    print(shown)
    assert ratio_db > 0, shown
    assert bench > 0, shown
    assert bench == pytest.approx(ratio_db, abs=OPEN_LOOP_DB), shown


# The ideal IBIAS sink lets the gates of M5, M7 and M8 follow VDD exactly. A
# resistor to ground in its place passes VDD's ripple into the bias current.
BIAS_OHM = 220e3


def test_resistor_bias_costs_rejection_at_tt(tmp_path):
    tt = benchdeck.corner("tt")
    cell = benchdeck.ota_cell()
    ideal = psrr(tmp_path / "ideal", cell, tt)
    body = benchdeck.bench_body("psrr").replace("IBIAS IBIAS 0 10u", f"RBIAS IBIAS 0 {BIAS_OHM:g}")
    assert "RBIAS" in body, "no IBIAS sink in the psrr bench"
    text = benchdeck.deck("psrr", cell, tt, body=body)
    resistor = benchdeck.figures(spice.run_deck(tmp_path / "resistor", "psrr", text))["psrr_db"]
    shown = f"psrr_db {ideal:.2f} dB with the ideal sink, {resistor:.2f} dB with {BIAS_OHM / 1e3:g} kOhm to ground"
    print(shown)
    assert resistor < ideal, shown
    assert resistor > LIMIT_DB, shown
