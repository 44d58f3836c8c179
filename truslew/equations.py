"""Reverse-direction analysis of a Miller amplifier's input pair.

Following "Are Op Amps Really Linear?", the output is taken as a perfect
sinusoid E sin wt and the input that it needs is worked out backwards. The
input pair must deliver the whole Miller current E w C_C cos wt, so its
modulation factor X = E w C_C cos wt / I_T grows with w/w1, and the pair's
transfer curve turns it into third harmonic, excess phase and a slew limit.
"""

import math
from functools import lru_cache

import numpy as np
import sympy

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


class AnalysisError(ValueError):
    pass


def thermal_voltage(celsius=27.0):
    if celsius is None:
        raise AnalysisError("temperature is missing")
    kelvin = _positive("temperature in kelvin", _number("temperature", celsius) + ZERO_CELSIUS)
    return BOLTZMANN * kelvin / CHARGE


def _number(name, value):
    if value is None:
        raise AnalysisError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise AnalysisError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise AnalysisError(f"{name} must be finite, got {value!r}")
    return number


def _points(value):
    if value is None:
        raise AnalysisError("points per period is missing")
    if isinstance(value, bool) or not isinstance(value, int) or value < 16:
        raise AnalysisError(f"need an integer of at least 16 points per period, got {value!r}")
    return value


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise AnalysisError(f"{name} must be positive, got {value!r}")
    return number


def _modulation(x):
    x = np.asarray(x, dtype=float)
    if np.any(~np.isfinite(x)):
        raise AnalysisError("modulation factor is not finite")
    peak = float(np.max(np.abs(x))) if x.size else 0.0
    if peak >= 1.0:
        raise AnalysisError(f"modulation factor reaches {peak:.4g}: the pair is fully switched and the output is slew limited")
    return x


def _operating_point(gain, e, ratio, scale, scale_name):
    return (
        _positive("G", gain),
        _positive("E", e),
        _positive("w/w1", ratio),
        _positive(scale_name, scale),
    )


# symbolic derivations

@lru_cache(maxsize=None)
def series():
    """Series of the pair's inverse transfer curves and the third-harmonic factors."""
    x, u, c = sympy.symbols("X u c", real=True)

    # bipolar: DV / (2 VT) = arctanh(X)
    bipolar = sympy.series(sympy.atanh(x), x, 0, 6).removeO()

    # square law: X = u sqrt(1 - u^2/4), inverted as a series u(X)
    forward = sympy.series(u * sympy.sqrt(1 - u**2 / 4), u, 0, 6).removeO()
    a1, a3, a5 = sympy.symbols("a1 a3 a5")
    trial = a1 * x + a3 * x**3 + a5 * x**5
    residual = sympy.expand(forward.subs(u, trial)) - x
    solution = sympy.solve([residual.coeff(x, power) for power in (1, 3, 5)], [a1, a3, a5], dict=True)
    solution = [item for item in solution if item[a1] == 1][0]
    mos = trial.subs(solution)

    # cos^3 splits into 3/4 at the fundamental and 1/4 at the third
    cube = sympy.expand(sympy.fu(sympy.cos(c) ** 3, measure=lambda e: -e.count(sympy.cos)))
    fundamental = cube.coeff(sympy.cos(c))
    third = cube.coeff(sympy.cos(3 * c))
    return {
        "X": x,
        "bipolar": sympy.expand(bipolar),
        "square": sympy.expand(mos),
        "cos3_fundamental": fundamental,
        "cos3_third": third,
    }


def series_coefficients(law):
    """Coefficients of DV/k as a series in X, for the "bipolar" or "square" law."""
    data = series()
    if law not in ("bipolar", "square"):
        raise AnalysisError(f"unknown pair law {law!r}")
    form = law
    polynomial = sympy.Poly(data[form], data["X"])
    return {int(power[0]): sympy.nsimplify(value) for power, value in zip(polynomial.monoms(), polynomial.coeffs())}


# bipolar pair, after the column

def bipolar_error_voltage(x, vt):
    """DV = 2 VT arctanh(X), the pair's input for a modulation X."""
    return 2.0 * _positive("VT", vt) * np.arctanh(_modulation(x))


def modulation_factor(e, w, cc, i_tail, t=0.0):
    """X = E w C_C cos wt / I_T."""
    e = _positive("E", e)
    w = _positive("frequency", w)
    cc = _positive("C_C", cc)
    i_tail = _positive("I_T", i_tail)
    if t is None:
        raise AnalysisError("time is missing")
    t = np.asarray(t, dtype=float)
    if np.any(~np.isfinite(t)):
        raise AnalysisError("time is not finite")
    return e * w * cc * np.cos(w * t) / i_tail


def bipolar_unity_gain(i_tail, cc, vt):
    """w1 = I_T / (2 VT C_C)."""
    return _positive("I_T", i_tail) / (2.0 * _positive("VT", vt) * _positive("C_C", cc))


def bipolar_hd3(gain, e, ratio, vt):
    """HD3 = G (1/48) (E/VT)^2 (w/w1)^3, the column's equation (19)."""
    gain, e, ratio, vt = _operating_point(gain, e, ratio, vt, "VT")
    return gain / 48.0 * (e / vt) ** 2 * ratio**3


def bipolar_excess_phase(gain, e, ratio, vt):
    """Phase of the input against the output in degrees, the column's equation (17)."""
    gain, e, ratio, vt = _operating_point(gain, e, ratio, vt, "VT")
    return math.degrees(math.atan(gain * ratio * (1.0 + (ratio * e / vt) ** 2 / 16.0)))


def linear_phase(gain, ratio):
    return math.degrees(math.atan(_positive("G", gain) * _positive("w/w1", ratio)))


def bipolar_slew(i_tail, cc):
    """I_T / C_C in V/s, equal to 2 w1 VT."""
    return _positive("I_T", i_tail) / _positive("C_C", cc)


def bipolar_slew_from_unity_gain(f1, vt):
    return 2.0 * 2.0 * math.pi * _positive("unity-gain frequency", f1) * _positive("VT", vt)


def bare_pair_hd3_series(amplitude, vt):
    """Leading term of the tanh pair's HD3, (1/48) (A/VT)^2."""
    return (_positive("input amplitude", amplitude) / _positive("VT", vt)) ** 2 / 48.0


def bare_pair_hd3(amplitude, vt, points=256):
    """HD3 of a bipolar pair's output current for a sinusoidal input of this amplitude (tanh curve)."""
    amplitude = _positive("input amplitude", amplitude)
    vt = _positive("VT", vt)
    points = _points(points)
    phase = 2.0 * math.pi * np.arange(points) / points
    current = np.tanh(amplitude * np.sin(phase) / (2.0 * vt))
    return _harmonic_ratio(current, 3)


# square-law MOS pair

def square_law_current(u):
    """X = u sqrt(1 - u^2/4) with u = DV/Vov, each device at I_T/2 and Vov at balance."""
    u = np.asarray(u, dtype=float)
    if np.any(~np.isfinite(u)):
        raise AnalysisError("normalised input is not finite")
    peak = float(np.max(np.abs(u))) if u.size else 0.0
    if peak > math.sqrt(2.0):
        raise AnalysisError(f"normalised input {peak:.4g} is past full switching at sqrt(2)")
    return u * np.sqrt(1.0 - u**2 / 4.0)


def square_law_error_voltage(x, vov):
    """Exact inverse of the square-law pair: DV = Vov sign(X) sqrt(2 (1 - sqrt(1 - X^2)))."""
    x = _modulation(x)
    vov = _positive("Vov", vov)
    return vov * np.sign(x) * np.sqrt(2.0 * (1.0 - np.sqrt(1.0 - x**2)))


def mos_unity_gain(i_tail, cc, vov):
    """w1 = gm / C_C with gm = I_T / Vov for the pair into a mirror."""
    return _positive("I_T", i_tail) / (_positive("Vov", vov) * _positive("C_C", cc))


def mos_hd3(gain, e, ratio, vov):
    """HD3 = G (1/32) (E/Vov)^2 (w/w1)^3."""
    gain, e, ratio, vov = _operating_point(gain, e, ratio, vov, "Vov")
    return gain / 32.0 * (e / vov) ** 2 * ratio**3


def mos_excess_phase(gain, e, ratio, vov):
    gain, e, ratio, vov = _operating_point(gain, e, ratio, vov, "Vov")
    return math.degrees(math.atan(gain * ratio * (1.0 + 3.0 / 32.0 * (ratio * e / vov) ** 2)))


def mos_slew(unity_gain, vov):
    """I_T / C_C = w1 Vov in V/s, w1 in rad/s."""
    return _positive("w1", unity_gain) * _positive("Vov", vov)


def weak_inversion_hd3(gain, e, ratio, n, vt):
    """The bipolar law with VT replaced by n VT."""
    return bipolar_hd3(gain, e, ratio, _positive("n", n) * _positive("VT", vt))


# exact evaluation

def _harmonic_ratio(wave, order):
    spectrum = np.fft.rfft(np.asarray(wave, dtype=float))
    fundamental = abs(spectrum[1])
    if fundamental == 0:
        raise AnalysisError("the wave has no fundamental")
    return abs(spectrum[order]) / fundamental


def required_input(gain, e, ratio, law, scale, points=1024):
    """One period of the input that gives a perfect output E sin wt.

    law is "bipolar" (scale = VT, or n VT in weak inversion) or "square"
    (scale = Vov). The pair's modulation is X = (w/w1)(E/k) cos wt with
    k = 2 VT or Vov, which keeps w1 the small-signal unity-gain frequency.
    """
    gain = _positive("G", gain)
    e = _positive("E", e)
    ratio = _positive("w/w1", ratio)
    scale = _positive("VT" if law == "bipolar" else "Vov", scale)
    points = _points(points)
    phase = 2.0 * math.pi * np.arange(points) / points
    if law == "bipolar":
        x = ratio * e / (2.0 * scale) * np.cos(phase)
        error = bipolar_error_voltage(x, scale)
    elif law == "square":
        x = ratio * e / scale * np.cos(phase)
        error = square_law_error_voltage(x, scale)
    else:
        raise AnalysisError(f"unknown pair law {law!r}")
    return e / gain * np.sin(phase) + error


def exact_hd3(gain, e, ratio, law, scale, points=1024):
    """HD3 of the required input, referred to its fundamental, by FFT."""
    return _harmonic_ratio(required_input(gain, e, ratio, law, scale, points), 3)


def exact_phase(gain, e, ratio, law, scale, points=1024):
    """Phase of the required input's fundamental against the output, in degrees."""
    wave = required_input(gain, e, ratio, law, scale, points)
    spectrum = np.fft.rfft(wave)
    # sin wt has phase -90 degrees in the FFT
    return math.degrees(np.angle(spectrum[1])) + 90.0


def db(ratio):
    ratio = _positive("ratio", ratio)
    return 20.0 * math.log10(ratio)


# the column's cases

COLUMN = {
    "gain": 10.0,
    "ratio": 0.01,
    "amplitudes": (2.0, 4.0, 5.0),
    "hd3_percent": {2.0: 0.125, 4.0: 0.50, 5.0: 0.78},
    "simulated_dbc": {2.0: -55.6, 4.0: -42.0, 5.0: -34.6},
    "phase_deg": {2.0: 6.01, 5.0: 9.14},
    "bare_pair_mv": 18.0,
    "unity_gain_hz": 1e6,
    "slew_v_per_us": 0.325,
}


def report(celsius=27.0):
    vt = thermal_voltage(celsius)
    gain, ratio = COLUMN["gain"], COLUMN["ratio"]
    lines = [f"VT at {celsius:g} C = {vt * 1e3:.2f} mV, G = {gain:g}, w = w1/{1 / ratio:g}", ""]
    lines.append(f"{'E (V)':>6} {'column HD3':>11} {'eq. (19)':>9} {'exact':>9} {'column sim':>11} {'eq. (19)':>9} {'exact':>9}")
    lines.append(f"{'':>6} {'(%)':>11} {'(%)':>9} {'(%)':>9} {'(dBc)':>11} {'(dBc)':>9} {'(dBc)':>9}")
    for e in COLUMN["amplitudes"]:
        closed = bipolar_hd3(gain, e, ratio, vt)
        exact = exact_hd3(gain, e, ratio, "bipolar", vt)
        lines.append(
            f"{e:6.1f} {COLUMN['hd3_percent'][e]:11.3f} {100 * closed:9.3f} {100 * exact:9.3f}"
            f" {COLUMN['simulated_dbc'][e]:11.1f} {db(closed):9.1f} {db(exact):9.1f}"
        )
    lines.append("")
    lines.append(f"{'E (V)':>6} {'column phase':>13} {'eq. (17)':>9} {'exact':>9} {'linear':>9}  (degrees)")
    for e in (2.0, 5.0):
        lines.append(
            f"{e:6.1f} {COLUMN['phase_deg'][e]:13.2f} {bipolar_excess_phase(gain, e, ratio, vt):9.2f}"
            f" {exact_phase(gain, e, ratio, 'bipolar', vt):9.2f} {linear_phase(gain, ratio):9.2f}"
        )
    lines.append("")
    amplitude = COLUMN["bare_pair_mv"] * 1e-3
    lines.append(
        f"bare pair at {COLUMN['bare_pair_mv']:g} mV: HD3 = {100 * bare_pair_hd3_series(amplitude, vt):.3f} % (series),"
        f" {100 * bare_pair_hd3(amplitude, vt):.3f} % (exact tanh), column: 1 %"
    )
    slew = bipolar_slew_from_unity_gain(COLUMN["unity_gain_hz"], vt) * 1e-6
    lines.append(f"slew of a 1 MHz amplifier, 2 w1 VT = {slew:.3f} V/us (column: {COLUMN['slew_v_per_us']} V/us)")
    return "\n".join(lines)


def main(argv=None):
    print(report())
    return 0


if __name__ == "__main__":
    main()
