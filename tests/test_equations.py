import math

import numpy as np
import pytest
import sympy

from truslew import equations
from truslew.equations import AnalysisError

VT = equations.thermal_voltage(27)
GAIN = 10.0
RATIO = 0.01


# the column's figures
@pytest.mark.parametrize(
    "e, percent",
    [(2.0, 0.125), (4.0, 0.50), (5.0, 0.78)],
    ids=["hd3_at_2v", "hd3_at_4v", "hd3_at_5v"],
)
def test_column_hd3(e, percent):
    assert 100 * equations.bipolar_hd3(GAIN, e, RATIO, VT) == pytest.approx(percent, rel=0.02)


def test_column_bare_pair_at_18_mv():
    assert 100 * equations.bare_pair_hd3_series(0.018, VT) == pytest.approx(1.0, rel=0.02)


def test_exact_bare_pair_at_18_mv():
    # The exact tanh curve reaches 1 % at about 18.2 mV.
    assert 100 * equations.bare_pair_hd3(0.018, VT) == pytest.approx(1.0, rel=0.03)


def test_column_slew_of_1_mhz_amplifier():
    slew = equations.bipolar_slew_from_unity_gain(1e6, VT)
    assert slew * 1e-6 == pytest.approx(0.325, rel=0.02)


def test_slew_is_twice_unity_gain_times_vt():
    i_tail, cc = 100e-6, 5e-12
    unity_gain = equations.bipolar_unity_gain(i_tail, cc, VT)
    assert equations.bipolar_slew(i_tail, cc) == pytest.approx(2 * unity_gain * VT, rel=1e-12)


# the tolerance must catch a wrong VT
@pytest.mark.parametrize(
    "vt",
    [equations.thermal_voltage(100), 2 * VT],
    ids=["vt_at_100c", "vt_doubled"],
)
def test_wrong_vt_misses_column(vt):
    assert 100 * equations.bipolar_hd3(GAIN, 2.0, RATIO, vt) != pytest.approx(0.125, rel=0.02)


# second methods
def test_mos_hd3_matches_exact_at_small_amplitude():
    closed = equations.mos_hd3(GAIN, 0.05, RATIO, 0.2)
    exact = equations.exact_hd3(GAIN, 0.05, RATIO, "square", 0.2)
    assert exact == pytest.approx(closed, rel=0.01)


def test_bipolar_hd3_matches_exact_at_small_amplitude():
    closed = equations.bipolar_hd3(GAIN, 0.5, RATIO, VT)
    exact = equations.exact_hd3(GAIN, 0.5, RATIO, "bipolar", VT)
    assert exact == pytest.approx(closed, rel=0.03)


def test_bipolar_series_fails_near_slew_limit():
    closed = equations.bipolar_hd3(GAIN, 5.0, RATIO, VT)
    exact = equations.exact_hd3(GAIN, 5.0, RATIO, "bipolar", VT)
    assert exact > 1.5 * closed


def test_bipolar_series_is_arctanh():
    third = sympy.Rational(1, 3)
    fifth = sympy.Rational(1, 5)
    assert equations.series_coefficients("bipolar") == {1: 1, 3: third, 5: fifth}


def test_mos_series_inverts_square_law():
    coefficients = equations.series_coefficients("square")
    assert coefficients[1] == 1
    assert coefficients[3] == sympy.Rational(1, 8)
    assert coefficients[5] == sympy.Rational(7, 128)


def test_cos_cubed_split():
    data = equations.series()
    assert data["cos3_fundamental"] == sympy.Rational(3, 4)
    assert data["cos3_third"] == sympy.Rational(1, 4)


# X = (w/w1) E/(2 VT) cos wt, so the bipolar cube carries a further 1/2^2
def test_bipolar_hd3_factor_follows_from_series():
    cube = equations.series_coefficients("bipolar")[3]
    factor = cube * equations.series()["cos3_third"] / 2**2
    assert factor == sympy.Rational(1, 48)

    e = 2.0
    expected = GAIN * float(factor) * (e / VT) ** 2 * RATIO**3
    assert equations.bipolar_hd3(GAIN, e, RATIO, VT) == pytest.approx(expected, rel=1e-12)


def test_mos_hd3_factor_follows_from_series():
    cube = equations.series_coefficients("square")[3]
    factor = cube * equations.series()["cos3_third"]
    assert factor == sympy.Rational(1, 32)

    e, vov = 0.5, 0.2
    expected = GAIN * float(factor) * (e / vov) ** 2 * RATIO**3
    assert equations.mos_hd3(GAIN, e, RATIO, vov) == pytest.approx(expected, rel=1e-12)


def test_excess_phase_factors_follow_from_series():
    fundamental = equations.series()["cos3_fundamental"]
    bipolar = equations.series_coefficients("bipolar")[3] * fundamental / 2**2
    mos = equations.series_coefficients("square")[3] * fundamental
    assert bipolar == sympy.Rational(1, 16)
    assert mos == sympy.Rational(3, 32)

    e, vov = 2.0, 0.2
    stretch = 1 + float(bipolar) * (RATIO * e / VT) ** 2
    assert equations.bipolar_excess_phase(GAIN, e, RATIO, VT) == pytest.approx(
        math.degrees(math.atan(GAIN * RATIO * stretch)), rel=1e-12
    )
    stretch = 1 + float(mos) * (RATIO * e / vov) ** 2
    assert equations.mos_excess_phase(GAIN, e, RATIO, vov) == pytest.approx(
        math.degrees(math.atan(GAIN * RATIO * stretch)), rel=1e-12
    )


# weak inversion
def test_weak_inversion_is_bipolar_with_n_vt():
    n = 1.3
    weak = equations.weak_inversion_hd3(GAIN, 0.5, RATIO, n, VT)
    assert weak == pytest.approx(equations.bipolar_hd3(GAIN, 0.5, RATIO, n * VT), rel=1e-12)
    assert weak == pytest.approx(equations.exact_hd3(GAIN, 0.5, RATIO, "bipolar", n * VT), rel=0.01)


# square-law pair
def test_square_law_round_trip():
    u = np.array([-1.3, -0.5, -0.01, 0.0, 0.2, 0.9, 1.4])
    vov = 0.2
    x = equations.square_law_current(u)
    assert equations.square_law_error_voltage(x, vov) / vov == pytest.approx(u, rel=1e-9, abs=1e-12)


def test_square_law_refuses_past_full_switching():
    with pytest.raises(AnalysisError, match="sqrt"):
        equations.square_law_current(math.sqrt(2) * 1.0001)


def test_square_law_accepts_just_inside_full_switching():
    x = equations.square_law_current(math.sqrt(2) * 0.9999)
    assert 0.999 < x < 1.0


@pytest.mark.parametrize(
    "u",
    [[0.1, 1.5], [1.5, 0.1], [0.1, -1.5]],
    ids=["peak_last", "peak_first", "negative_peak"],
)
def test_square_law_checks_peak(u):
    with pytest.raises(AnalysisError):
        equations.square_law_current(u)


# full switching
def test_unit_modulation_raises():
    with pytest.raises(AnalysisError, match="slew limited"):
        equations.bipolar_error_voltage(1.0, VT)


# E = 6 V at w1/100 puts the peak X at about 1.16
def test_input_past_slew_limit_raises():
    with pytest.raises(AnalysisError, match="slew limited"):
        equations.required_input(GAIN, 6.0, RATIO, "bipolar", VT)
    with pytest.raises(AnalysisError, match="slew limited"):
        equations.exact_hd3(GAIN, 6.0, RATIO, "bipolar", VT)


@pytest.mark.parametrize(
    "x",
    [[0.2, 1.0], [1.0, 0.2], [0.2, -1.0]],
    ids=["peak_last", "peak_first", "negative_peak"],
)
@pytest.mark.parametrize("inverse", ["bipolar", "square"])
def test_modulation_checks_peak(x, inverse):
    with pytest.raises(AnalysisError, match="slew limited"):
        if inverse == "bipolar":
            equations.bipolar_error_voltage(x, VT)
        else:
            equations.square_law_error_voltage(x, 0.2)


# bad arguments
@pytest.mark.parametrize("value", [0.0, -1.0], ids=["zero", "negative"])
@pytest.mark.parametrize(
    "call, name",
    [
        (lambda v: equations.modulation_factor(2.0, 1e6, 5e-12, v), "I_T"),
        (lambda v: equations.modulation_factor(2.0, 1e6, v, 100e-6), "C_C"),
        (lambda v: equations.modulation_factor(2.0, v, 5e-12, 100e-6), "frequency"),
        (lambda v: equations.bipolar_unity_gain(v, 5e-12, VT), "I_T"),
        (lambda v: equations.bipolar_unity_gain(100e-6, v, VT), "C_C"),
    ],
    ids=["modulation_i_t", "modulation_c_c", "modulation_frequency", "unity_gain_i_t", "unity_gain_c_c"],
)
def test_non_positive_argument_is_named(call, name, value):
    with pytest.raises(AnalysisError, match=name):
        call(value)


@pytest.mark.parametrize(
    "call",
    [
        lambda: equations.bipolar_hd3(None, 2.0, RATIO, VT),
        lambda: equations.bipolar_hd3(GAIN, 2.0, RATIO, None),
        lambda: equations.mos_hd3(GAIN, None, RATIO, 0.2),
        lambda: equations.bipolar_unity_gain(100e-6, None, VT),
        lambda: equations.modulation_factor(2.0, 1e6, 5e-12, None),
        lambda: equations.bipolar_error_voltage(None, VT),
        lambda: equations.square_law_current(None),
        lambda: equations.exact_hd3(GAIN, 2.0, None, "bipolar", VT),
        lambda: equations.thermal_voltage(None),
        lambda: equations.modulation_factor(2.0, 1e6, 5e-12, 100e-6, t=None),
        lambda: equations.required_input(GAIN, 2.0, RATIO, "bipolar", VT, points=None),
    ],
    ids=[
        "hd3_gain",
        "hd3_vt",
        "mos_hd3_amplitude",
        "unity_gain_c_c",
        "modulation_i_t",
        "error_voltage_x",
        "square_law_u",
        "exact_ratio",
        "thermal_voltage_celsius",
        "modulation_time",
        "required_input_points",
    ],
)
def test_missing_argument_raises(call):
    with pytest.raises(AnalysisError):
        call()


@pytest.mark.parametrize(
    "call",
    [
        lambda: equations.required_input(GAIN, 2.0, RATIO, "cmos", 0.2),
        lambda: equations.exact_hd3(GAIN, 2.0, RATIO, "cmos", 0.2),
        lambda: equations.exact_phase(GAIN, 2.0, RATIO, "cmos", 0.2),
        lambda: equations.series_coefficients("cmos"),
    ],
    ids=["required_input", "exact_hd3", "exact_phase", "series_coefficients"],
)
def test_unknown_pair_law_raises(call):
    with pytest.raises(AnalysisError):
        call()


# printed report
def test_report_carries_column_figures():
    words = equations.report().split()
    for figure in ("6.01", "9.14", "-55.6", "-42.0", "-34.6"):
        assert figure in words


@pytest.mark.parametrize("e, column", [(2.0, "6.01"), (5.0, "9.14")], ids=["phase_at_2v", "phase_at_5v"])
def test_report_sets_eq17_phase_beside_column(e, column):
    ours = f"{equations.bipolar_excess_phase(GAIN, e, RATIO, VT):.2f}"
    rows = [line.split() for line in equations.report().splitlines()]
    row = next(words for words in rows if column in words)
    assert row[0] == f"{e:.1f}"
    assert ours in row


def test_too_few_points_raise():
    with pytest.raises(AnalysisError):
        equations.bare_pair_hd3(0.018, equations.thermal_voltage(27), points=4)
