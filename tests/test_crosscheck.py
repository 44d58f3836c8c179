import math
import shutil
import sys

import numpy as np
import pytest

from truslew import crosscheck, limits, spice
from truslew.crosscheck import CrosscheckError

NETLIST = "design/ota/ota.spice"
LIMITS = "signoff/ota.limits.toml"
FOLLOWER_TOLERANCE_V = 5e-3
SIMULATED = {
    "dc_gain": 80.0, "ugf": 10.0, "phase_margin": 65.0,
    "loop_dc_gain": 79.0, "loop_ugf": 12.0, "loop_phase_margin": 62.0,
    "slew_rise": 8.0, "slew_fall": 9.0, "iq": 450.0,
}


@pytest.fixture
def kit(root):
    try:
        spice.spiceinit()
    except spice.SpiceError as error:
        pytest.fail(f"the ngspice tests need the IHP SG13G2 kit: {error}")
    if shutil.which("ngspice") is None:
        pytest.fail("the ngspice tests need ngspice on PATH")
    if not (root / NETLIST).is_file():
        pytest.fail(f"{NETLIST} is missing, render it with `python -m truslew.render --out design/ota`")


@pytest.fixture
def corners(root):
    return limits.load(LIMITS)


# first 0 dB crossing
FREQUENCY = np.logspace(0, 8, 401)


def _single_pole(dc_gain_db, pole_hz, frequency=FREQUENCY):
    return 10 ** (dc_gain_db / 20) / (1 + 1j * frequency / pole_hz)


def _parts(response):
    return response.real, response.imag


def test_crossing_is_interpolated_in_log_f():
    assert crosscheck.first_crossing([1e6, 1e8], [20.0, -20.0]) == pytest.approx(1e7)


def test_crossing_just_inside_the_sweep():
    assert crosscheck.first_crossing([1e6, 1e7, 1e8], [40.0, 20.0, -0.01]) == pytest.approx(1e8, rel=2e-3)


def test_crossing_just_outside_the_sweep_fails():
    with pytest.raises(CrosscheckError, match="stays above 0 dB"):
        crosscheck.first_crossing([1e6, 1e7, 1e8], [40.0, 20.0, 0.01])


def test_gain_below_0_db_at_the_start_fails():
    with pytest.raises(CrosscheckError, match="never crosses"):
        crosscheck.first_crossing([1e6, 1e7], [-1.0, -20.0])


def test_first_of_two_crossings_is_taken():
    crossing = crosscheck.first_crossing([1e5, 1e6, 1e7, 1e8], [10.0, -10.0, 10.0, -10.0])
    assert crossing == pytest.approx(10**5.5)


# phase margin
def test_single_pole_loop_has_90_degrees():
    figures = crosscheck.loop_figures(FREQUENCY, *_parts(_single_pole(60, 100)))
    assert figures["dc_gain"] == pytest.approx(60, abs=1e-3)
    assert figures["ugf"] == pytest.approx(0.1, rel=0.01)
    assert figures["phase_margin"] == pytest.approx(90, abs=0.5)


def test_loop_past_minus_180_degrees_reads_negative():
    # Three poles at 10 kHz under 30 dB cross 0 dB near -215 degrees, which a wrapped phase shows as +145.
    response = 10 ** (30 / 20) * _single_pole(0, 1e4) ** 3
    ratio = math.sqrt(10 ** (30 / 20 * 2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(ratio))
    figures = crosscheck.loop_figures(FREQUENCY, *_parts(response))
    assert expected < -30
    assert figures["phase_margin"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("phase", [180.0, -180.0, 90.0, -90.0])
def test_loop_far_from_0_degrees_at_low_frequency_is_refused(phase):
    response = _single_pole(60, 10) * np.exp(1j * np.radians(phase))
    with pytest.raises(CrosscheckError, match="not within 20 deg of 0"):
        crosscheck.loop_figures(FREQUENCY, *_parts(response))


@pytest.mark.parametrize("phase, refused", [(19.9, False), (-19.9, False), (20.1, True), (-20.1, True)])
def test_low_frequency_phase_edge(phase, refused):
    gain = np.array([40.0, -10.0])
    phases = np.array([phase, phase - 90])
    if refused:
        with pytest.raises(CrosscheckError, match="not within"):
            crosscheck.phase_margin([1.0, 10.0], gain, phases)
    else:
        assert math.isfinite(crosscheck.phase_margin([1.0, 10.0], gain, phases))


def test_unwrapped_phase_runs_past_minus_180():
    angles = np.radians([-10.0, -100.0, -190.0, -280.0])
    phase = crosscheck.unwrapped_phase(np.cos(angles), np.sin(angles))
    assert phase == pytest.approx([-10.0, -100.0, -190.0, -280.0])


# slew between 20 % and 80 %
TIME = np.linspace(0, 1e-6, 1001)


def _ramp(start, end, slope, delay=100e-9):
    step = end - start
    travelled = np.clip(slope * (TIME - delay), 0, abs(step))
    return start + math.copysign(1, step) * travelled


def test_tian_gain_of_a_loaded_transconductor():
    # gm from INN to OUT into Go, with Ci on INN: T = gm / (Go + s Ci), probe solved by hand
    s = 2j * math.pi * np.array([1.0, 1e3, 1e6])
    gm, go, ci = 1e-3, 1e-6, 1e-12
    expected = gm / (go + s * ci)
    # voltage injection: v(inn) - v(out) = 1, and the probe current s ci v(inn) leaves OUT
    inn = 1 / (1 + (gm + s * ci) / go)
    voltage = {"out": inn - 1, "inn": inn}
    # current injection into inn: the current toward OUT through the probe is (go + gm)/(go + gm + s ci)
    current = (go + gm) / (go + gm + s * ci)
    assert crosscheck.tian_gain(voltage, current) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("start, end", [(1.0, 2.0), (2.0, 1.0)], ids=["rising", "falling"])
def test_linear_edge(start, end):
    assert crosscheck.slew_rate(TIME, _ramp(start, end, 5e6), start, end) == pytest.approx(5e6, rel=1e-6)


@pytest.mark.parametrize("depth", [1.75, 1.15], ids=["past_20_percent", "past_80_percent"])
def test_non_monotonic_falling_edge_reads_low(depth):
    value = _ramp(2.0, 1.0, 5e6)
    dip = (TIME > 5e-9) & (TIME < 15e-9)
    value[dip] = depth
    rate = crosscheck.slew_rate(TIME, value, 2.0, 1.0)
    assert 0 < rate < 5e6


def test_ringing_on_the_end_level_reads_low():
    value = _ramp(1.0, 2.0, 5e6)
    late = TIME > 400e-9
    value[late] = 2.0 - 0.3 * np.cos(2 * np.pi * 20e6 * (TIME[late] - 400e-9)) * np.exp(-(TIME[late] - 400e-9) / 100e-9)
    assert 0 < crosscheck.slew_rate(TIME, value, 1.0, 2.0) <= 5e6 * (1 + 1e-9)


@pytest.mark.parametrize("reached", [0.79, 0.81])
def test_end_level_edge(reached):
    value = _ramp(1.0, 1.0 + reached, 5e6)
    if reached < 0.8:
        with pytest.raises(CrosscheckError, match="short of the 80 % level"):
            crosscheck.slew_rate(TIME, value, 1.0, 2.0)
    else:
        assert crosscheck.slew_rate(TIME, value, 1.0, 2.0) == pytest.approx(5e6, rel=1e-6)


def test_edge_that_never_leaves_the_start_fails():
    with pytest.raises(CrosscheckError, match="short of the 80 % level"):
        crosscheck.slew_rate(TIME, np.full_like(TIME, 1.0), 1.0, 2.0)


def test_window_that_starts_past_the_20_percent_level_fails():
    with pytest.raises(CrosscheckError, match="already past the 20 % level"):
        crosscheck.slew_rate(TIME, _ramp(1.25, 2.0, 5e6), 1.0, 2.0)


@pytest.mark.parametrize(
    "time, value",
    [([0.0], [1.0]), ([0.0, 1.0, 1.0], [1.0, 1.5, 2.0]), ([0.0, 1.0, 2.0], [1.0, math.nan, 2.0]), ([0.0, 1.0], [1.0])],
    ids=["one_point", "time_not_rising", "nan", "lengths_differ"],
)
def test_bad_waveform_fails(time, value):
    with pytest.raises(CrosscheckError):
        crosscheck.slew_rate(time, value, 1.0, 2.0)


# ngspice output
def _write_loop(path, response, frequency=None):
    frequency = np.logspace(-1, 9, crosscheck.AC_ROWS) if frequency is None else frequency
    lines = [" frequency      out_re         out_im"]
    lines += [f" {f:.7e}  {value.real:.7e}  {value.imag:.7e}" for f, value in zip(frequency, response)]
    path.write_text("\n".join(lines) + "\n")


def test_loop_output_is_read(tmp_path):
    frequency = np.logspace(-1, 9, crosscheck.AC_ROWS)
    _write_loop(tmp_path / "loop.txt", _single_pole(80, 100, frequency))
    figures = crosscheck.read_loop(tmp_path / "loop.txt")
    assert figures["dc_gain"] == pytest.approx(80, abs=1e-3)
    assert figures["ugf"] == pytest.approx(1.0, rel=0.01)


def test_short_sweep_fails(tmp_path):
    frequency = np.logspace(-1, 9, crosscheck.AC_ROWS)[:-1]
    _write_loop(tmp_path / "loop.txt", _single_pole(80, 100, frequency), frequency)
    with pytest.raises(CrosscheckError, match="data rows"):
        crosscheck.read_loop(tmp_path / "loop.txt")


def test_loop_refusal_names_the_file(tmp_path):
    frequency = np.logspace(-1, 9, crosscheck.AC_ROWS)
    _write_loop(tmp_path / "loop.txt", -_single_pole(80, 100, frequency))
    with pytest.raises(CrosscheckError, match=r"loop\.txt: the loop phase is"):
        crosscheck.read_loop(tmp_path / "loop.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no output"),
        ("", "empty output"),
        (" time vout\n 0.0 1.1\n 1e-6 1.#5\n", "not a number"),
        (" time out\n 0.0 1.1\n", "missing"),
    ],
    ids=["missing", "empty", "garbled", "column"],
)
def test_bad_slew_output_fails(tmp_path, text, message):
    path = tmp_path / "slew.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.read_slew(path, 1.65)


def test_transient_that_stops_early_fails(tmp_path):
    path = tmp_path / "slew.txt"
    path.write_text(" time vout\n 0.0 1.15\n 1e-6 1.15\n 2e-6 2.15\n")
    with pytest.raises(CrosscheckError, match="transient ends at"):
        crosscheck.read_slew(path, 1.65)


def test_supply_output_with_two_rows_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(" vout vmid idd\n 1.65 1.65 4e-4\n 1.65 1.65 4e-4\n")
    with pytest.raises(CrosscheckError, match="data rows"):
        crosscheck.read_supply(path)


# testbench decks
@pytest.mark.parametrize("name", ["loop", "slew", "supply"])
def test_deck_takes_the_corner_from_the_limits(root, corners, name):
    text = crosscheck.deck(name, NETLIST, corners.corner("ss_3v0_125c"), points=50, start="0.1", stop="1e+09",
                           low="1", high="2", delay="1e-06", edge="1e-09", width="2e-06", period="2e-05",
                           max_step="1e-09")
    lines = text.splitlines()
    assert lines[0].startswith("* crosscheck")
    for expected in (".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                     ".temp 125", "vdd vdd 0 3", "vcm vcm 0 1.5", "ibias ibias 0 10u", f".include {root / NETLIST}"):
        assert expected in lines
    assert "{" not in text


def test_deck_without_its_values_fails(root, corners):
    with pytest.raises(CrosscheckError, match="'points' is undefined"):
        crosscheck.deck("loop", NETLIST, corners.corner("tt"))


def test_deck_for_a_missing_netlist_fails(tmp_path, corners):
    with pytest.raises(CrosscheckError, match="netlist not found"):
        crosscheck.deck("supply", tmp_path / "ota.spice", corners.corner("tt"))


def test_missing_kit_fails(root, tmp_path, corners, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CrosscheckError, match="kit not found"):
        crosscheck.simulate(NETLIST, corners.corner("tt"), tmp_path / "run")


def test_units_of_the_limits_are_checked(root, tmp_path):
    changed = tmp_path / "ota.limits.toml"
    changed.write_text((root / LIMITS).read_text().replace('unit = "MHz"', 'unit = "kHz"'))
    with pytest.raises(CrosscheckError, match="ugf is in 'kHz'"):
        crosscheck.check_units(limits.load(changed))
    crosscheck.check_units(limits.load(LIMITS))


# tolerances
EDGES = [
    ("dc_gain", 80.0, 1.49, 1.51),
    ("ugf", 10.0, 0.99, 1.01),
    ("phase_margin", 65.0, 4.99, 5.01),
    ("loop_dc_gain", 79.0, 1.49, 1.51),
    ("loop_ugf", 12.0, 1.19, 1.21),
    ("loop_phase_margin", 62.0, 4.99, 5.01),
    ("slew_rise", 8.0, 0.79, 0.81),
    ("slew_fall", 9.0, 0.89, 0.91),
    ("iq", 450.0, 44.9, 45.1),
]


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("name, simulated, inside, outside", EDGES, ids=[edge[0] for edge in EDGES])
def test_compare_at_each_tolerance(name, simulated, inside, outside, sign):
    assert SIMULATED[name] == simulated
    for offset, passed in ((inside, True), (outside, False)):
        rows = crosscheck.compare({**SIMULATED, name: simulated + sign * offset}, SIMULATED)
        assert [row.name for row in rows] == list(crosscheck.FIGURES)
        row = next(row for row in rows if row.name == name)
        assert row.passed is passed
        assert row.difference == pytest.approx(sign * offset)
        assert all(other.passed for other in rows if other.name != name)


def test_compare_with_a_missing_figure_fails():
    predicted = {name: value for name, value in SIMULATED.items() if name != "iq"}
    with pytest.raises(CrosscheckError, match="iq: no predicted value"):
        crosscheck.compare(predicted, SIMULATED)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_compare_with_a_value_that_is_not_finite_fails(value):
    with pytest.raises(CrosscheckError, match="cannot compare"):
        crosscheck.compare({**SIMULATED, "ugf": value}, SIMULATED)


def test_compare_with_a_garbled_prediction_fails():
    with pytest.raises(CrosscheckError, match="not a number"):
        crosscheck.compare({**SIMULATED, "dc_gain": "78 dB"}, SIMULATED)


def test_compare_against_a_zero_simulation_fails():
    with pytest.raises(CrosscheckError, match="zero"):
        crosscheck.compare(SIMULATED, {**SIMULATED, "iq": 0.0})


# command
def _predictor(shift=None):
    def predict(sizing_path, limits_path, corners):
        assert (sizing_path, limits_path) == ("design/ota/sizing.toml", LIMITS)
        return {corner: {**SIMULATED, **(shift or {})} for corner in corners}

    return predict


@pytest.fixture
def command(root, tmp_path, monkeypatch):
    calls = []

    def simulate(netlist, corner, folder):
        assert netlist.read_text().startswith("* ota:")
        calls.append(corner.name)
        return dict(SIMULATED)

    monkeypatch.setattr(crosscheck, "simulate", simulate)
    pending = tmp_path / "pending"
    pending.write_text("truslew:miss/*   any own case\n")

    def run(predictor, *options):
        argv = ["--out", str(tmp_path / "out"), "--pending", str(pending), *options]
        return crosscheck.main(argv, predictor=predictor)

    run.calls = calls
    run.pending = pending
    run.out = tmp_path / "out"
    return run


def test_command_passes(command, capsys):
    assert command(_predictor()) == 0
    # corners run in parallel, so they may finish in any order
    assert sorted(command.calls) == sorted(crosscheck.DEFAULT_CORNERS)
    assert (command.out / "ota.spice").is_file()
    output = capsys.readouterr().out
    assert output.count("pass") == 3 * len(crosscheck.FIGURES)


def _result(output, corner, row):
    return next(line for line in output.splitlines() if line.split()[:2] == [corner, row]).split("  ")[-1].strip()


def test_unlisted_miss_exits_1(command, capsys):
    assert command(_predictor({"ugf": 12.0}), "--corners", "tt") == 1
    output = capsys.readouterr().out
    assert _result(output, "tt", "ugf") == "miss"
    assert _result(output, "tt", "dc_gain") == "pass"


def test_listed_miss_exits_0(command, capsys):
    command.pending.write_text("truslew:miss/crosscheck-tt-ugf   predictor misses the mirror pole\n")
    assert command(_predictor({"ugf": 12.0}), "--corners", "tt") == 0
    assert _result(capsys.readouterr().out, "tt", "ugf") == "listed miss"


def test_miss_listed_for_another_corner_exits_1(command):
    command.pending.write_text("truslew:miss/crosscheck-tt-ugf   predictor misses the mirror pole\n")
    assert command(_predictor({"ugf": 12.0}), "--corners", "tt", "ff_3v0_m40c") == 1


def test_missing_predictor_exits_2(command, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "truslew.predict", None)
    assert command(None) == 2
    assert "truslew.predict cannot be imported" in capsys.readouterr().err
    assert command.calls == []


def test_failing_predictor_exits_2(command, monkeypatch, capsys):
    from truslew import predict

    def refuse(*args, **kwargs):
        raise predict.PredictError("build/tables/sg13_hv_nmos_tt/table.npy: table not found")

    monkeypatch.setattr(predict, "second_simulation", refuse)
    assert command(None) == 2
    error = capsys.readouterr().err
    assert "truslew predict: build/tables/sg13_hv_nmos_tt/table.npy: table not found" in error
    assert len(error.strip().splitlines()) == 1


def test_prediction_without_a_corner_exits_2(command, capsys):
    assert command(lambda sizing_path, limits_path, corners: {"tt": dict(SIMULATED)}) == 2
    assert "no figures for corner ss_3v0_125c" in capsys.readouterr().err


def test_unknown_corner_exits_2(command, capsys):
    assert command(_predictor(), "--corners", "nocorner") == 2
    assert "no corner named 'nocorner'" in capsys.readouterr().err


def test_missing_pending_list_exits_2(command, capsys):
    command.pending.unlink()
    assert command(_predictor()) == 2
    assert "pending list not found" in capsys.readouterr().err


# These run ngspice on the rendered netlist, some 20 s together.
def test_follower_settles_at_vcm(kit, corners, tmp_path):
    point = crosscheck.follower(NETLIST, corners.corner("tt"), tmp_path / "supply")
    assert point["vcm"] == pytest.approx(1.65)
    assert abs(point["out"] - point["vcm"]) < FOLLOWER_TOLERANCE_V, f"DR1: the follower sits at {point['out']:.4f} V"


def test_simulate_at_tt(kit, corners, tmp_path):
    figures = crosscheck.simulate(NETLIST, corners.corner("tt"), tmp_path)
    assert list(figures) == list(crosscheck.FIGURES)
    assert all(math.isfinite(value) and value > 0 for value in figures.values()), figures

    columns = spice.read_columns(tmp_path / "loop" / "loop.txt", ("out_re", "out_im"))
    phase = crosscheck.unwrapped_phase(columns["out_re"], columns["out_im"])
    assert abs(phase[0]) < 1.0


# The second simulation of the predictions at its three corners, about 30 s on 2 cores.
def test_second_simulation_of_the_predictions(kit, root, tmp_path, capsys):
    code = crosscheck.main(["--out", str(tmp_path / "crosscheck")])
    output = capsys.readouterr()
    print(output.out)
    assert code == 0, output.out + output.err
    assert output.out.count("\n") >= 3 * len(crosscheck.FIGURES)
