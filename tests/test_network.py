import math

import numpy as np
import pytest

from truslew import network, predict
from truslew.network import PredictError

FREQUENCIES = np.logspace(0, 9, 361)


def two_pole(gain, first, second, sign=1.0, frequencies=FREQUENCIES):
    s = 1j * frequencies
    return sign * gain / ((1 + s / first) * (1 + s / second))


def single_pole(gain_db, pole_hz, frequencies=FREQUENCIES):
    return 10 ** (gain_db / 20) / (1 + 1j * frequencies / pole_hz)


# first crossing
def test_crossing_is_interpolated_in_log_f():
    frequency, phase = network.crossing([1e6, 1e8], [10.0, 0.1], [-90.0, -110.0])
    assert frequency == pytest.approx(1e7)
    assert phase == pytest.approx(-100.0)


def test_crossing_just_inside_the_sweep():
    frequency, _ = network.crossing([1e6, 1e7, 1e8], [100.0, 10.0, 0.999], [0.0, 0.0, 0.0])
    assert frequency == pytest.approx(1e8, rel=2e-3)


def test_crossing_just_outside_the_sweep_is_none():
    assert network.crossing([1e6, 1e7, 1e8], [100.0, 10.0, 1.001], [0.0, 0.0, 0.0]) is None


def test_gain_below_1_at_the_start_is_none():
    assert network.crossing([1e6, 1e7], [0.9, 0.1], [0.0, 0.0]) is None


def test_first_of_two_crossings_is_taken():
    frequency, _ = network.crossing([1e5, 1e6, 1e7, 1e8], [10.0, 0.1, 10.0, 0.1], [0.0] * 4)
    assert frequency == pytest.approx(10**5.5)


# loop figures
def test_two_pole_loop_reads_its_crossing_and_margin():
    loop = network.loop_figures(FREQUENCIES, two_pole(1e4, 1e3, 2e7))
    # |T| = 1 where f^2 (1 + f^2 / f2^2) = (A f1)^2, phase -90 - atan(f / f2)
    crossing = 2e7 * math.sqrt((math.sqrt(1 + 4 * (1e7 / 2e7) ** 2) - 1) / 2)
    assert loop.dc_gain == pytest.approx(80, abs=1e-4)
    assert loop.ugf == pytest.approx(crossing / 1e6, rel=2e-3)
    assert loop.phase_margin == pytest.approx(90 - math.degrees(math.atan(crossing / 2e7)), abs=0.2)


def test_single_pole_loop_has_90_degrees():
    frequencies = np.logspace(0, 8, 401)
    loop = network.loop_figures(frequencies, single_pole(60, 100, frequencies))
    assert loop.dc_gain == pytest.approx(60, abs=1e-3)
    assert loop.ugf == pytest.approx(0.1, rel=0.01)
    assert loop.phase_margin == pytest.approx(90, abs=0.5)


def test_loop_past_minus_180_degrees_reads_negative():
    # Three poles at 10 kHz under 30 dB cross 0 dB near -215 degrees, which a wrapped phase shows as +145.
    frequencies = np.logspace(0, 8, 401)
    response = 10 ** (30 / 20) * single_pole(0, 1e4, frequencies) ** 3
    ratio = math.sqrt(10 ** (30 / 20 * 2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(ratio))
    loop = network.loop_figures(frequencies, response)
    assert expected < -30
    assert loop.phase_margin == pytest.approx(expected, abs=0.5)


def test_loop_past_180_degrees_at_crossover_reads_negative():
    # DR5: three poles take the phase past -180 degrees before 0 dB
    s = 1j * FREQUENCIES
    gain = 1e4 / ((1 + s / 1e3) * (1 + s / 1e6) * (1 + s / 2e6))
    assert network.loop_figures(FREQUENCIES, gain).phase_margin < 0


@pytest.mark.parametrize("phase", [180.0, -180.0, 90.0, -90.0])
def test_loop_far_from_0_degrees_at_low_frequency_is_refused(phase):
    response = single_pole(60, 10) * np.exp(1j * np.radians(phase))
    with pytest.raises(PredictError, match="not near 0"):
        network.loop_figures(FREQUENCIES, response)


@pytest.mark.parametrize("phase, refused", [(19.9, False), (-19.9, False), (20.1, True), (-20.1, True)])
def test_low_frequency_phase_edge(phase, refused):
    gain = np.array([100.0, 0.3]) * np.exp(1j * np.radians([phase, phase - 90]))
    if refused:
        with pytest.raises(PredictError, match="not near 0"):
            network.loop_figures([1.0, 10.0], gain)
    else:
        assert math.isfinite(network.loop_figures([1.0, 10.0], gain).phase_margin)


def test_inverted_loop_is_refused():
    with pytest.raises(PredictError, match="not near 0"):
        network.loop_figures(FREQUENCIES, two_pole(1e4, 1e3, 2e7, sign=-1.0))


def test_loop_without_a_crossing_fails():
    with pytest.raises(PredictError, match="does not cross 0 dB"):
        network.loop_figures(FREQUENCIES, two_pole(1e9, 1e3, 1e12))


# Tian's double injection
def test_tian_loop_of_a_loaded_transconductor():
    # gm from INN to OUT into Go, with Ci hanging on INN: T = gm / (Go + s Ci)
    nodal = network.Network(["OUT", "INN"])
    nodal.transconductance("OUT", "VSS", "INN", "VSS", 1e-3)
    nodal.conductance("OUT", "VSS", 1e-6)
    nodal.capacitance("INN", "VSS", 1e-12)
    frequencies = np.array([1.0, 1e3, 1e6])
    expected = 1e-3 / (1e-6 + 2j * math.pi * frequencies * 1e-12)
    assert predict.tian_loop(nodal, frequencies) == pytest.approx(expected, rel=1e-9)
