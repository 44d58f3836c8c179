import functools
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from truslew import cli, compare, limits, predict, spice
from truslew.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = "design/ota/ota.spice"
LIMITS = "signoff/ota.toml"
CORNERS = [corner.name for corner in limits.load(ROOT / LIMITS).corners]
ROWS = list(compare.BENCH_FIGURES)
BENCH = {"dc_gain": 75.0, "ugf": 16.0, "phase_margin": 70.0, "slew_rise": 7.0, "slew_fall": 11.0,
         "slew_rise_phase": 6.0, "slew_fall_phase": 10.0, "hd3": -70.0, "iq": 200.0}
HEADER = "row,where,value,unit,netlist"
OPEN = {"open_dc_gain": 80.0, "open_ugf": 10.0, "open_phase_margin": 65.0}


@pytest.fixture
def kit(root):
    try:
        spice.spiceinit()
    except SpiceError as error:
        pytest.fail(f"the ngspice tests need the IHP SG13G2 kit: {error}")
    if shutil.which("ngspice") is None:
        pytest.fail("the ngspice tests need ngspice on PATH")
    if not (root / NETLIST).is_file():
        pytest.fail(f"{NETLIST} is missing, render it with `python -m truslew.render --out design/ota`")


def changed_limits(folder, old, new):
    """signoff/ota.toml and the specification that it includes, copied under folder with old replaced by new in the latter."""
    signoff = folder / "signoff"
    signoff.mkdir()
    shutil.copy(ROOT / LIMITS, signoff / "ota.toml")
    specification = (ROOT / "signoff/ota.limits.toml").read_text()
    assert old in specification
    (signoff / "ota.limits.toml").write_text(specification.replace(old, new))
    return signoff / "ota.toml"


@pytest.fixture
def corners(root):
    return limits.load(LIMITS)


# tolerances, one table for both sources
EDGES = [
    ("open_dc_gain", 80.0, 1.49, 1.51),
    ("open_ugf", 10.0, 0.99, 1.01),
    ("open_phase_margin", 65.0, 4.99, 5.01),
]


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("name, simulated, inside, outside", EDGES, ids=[edge[0] for edge in EDGES])
def test_open_loop_at_each_tolerance(name, simulated, inside, outside, sign):
    assert OPEN[name] == simulated
    for offset, passed in ((inside, True), (outside, False)):
        rows = compare.compare({**OPEN, name: simulated + sign * offset}, OPEN, compare.OPEN_LOOP_FIGURES)
        assert [row.name for row in rows] == list(compare.OPEN_LOOP_FIGURES)
        row = next(row for row in rows if row.name == name)
        assert row.passed is passed
        assert row.difference == pytest.approx(sign * offset)
        assert all(other.passed for other in rows if other.name != name)


def test_compare_with_a_missing_figure_fails():
    predicted = {name: value for name, value in OPEN.items() if name != "open_ugf"}
    with pytest.raises(SpiceError, match="open_ugf: no predicted value"):
        compare.compare(predicted, OPEN, compare.OPEN_LOOP_FIGURES)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_compare_with_a_value_that_is_not_finite_fails(value):
    with pytest.raises(SpiceError, match="cannot compare"):
        compare.compare({**OPEN, "open_ugf": value}, OPEN, compare.OPEN_LOOP_FIGURES)


def test_compare_with_a_garbled_prediction_fails():
    with pytest.raises(SpiceError, match="not a number"):
        compare.compare({**OPEN, "open_dc_gain": "78 dB"}, OPEN, compare.OPEN_LOOP_FIGURES)


def test_compare_against_a_zero_simulation_fails():
    with pytest.raises(SpiceError, match="zero"):
        compare.compare(OPEN, {**OPEN, "open_ugf": 0.0}, compare.OPEN_LOOP_FIGURES)


def test_units_of_the_limits_are_checked(root, tmp_path):
    changed = changed_limits(tmp_path, 'unit = "MHz"', 'unit = "kHz"')
    with pytest.raises(SpiceError, match="open_ugf is in 'kHz'"):
        compare.check_units(limits.load(changed), compare.OPEN_LOOP_FIGURES)
    compare.check_units(limits.load(LIMITS), compare.OPEN_LOOP_FIGURES)


# our open-loop deck
def _single_pole(dc_gain_db, pole_hz, frequency):
    return 10 ** (dc_gain_db / 20) / (1 + 1j * frequency / pole_hz)


def _write_open_loop(path, response, frequency=None):
    frequency = np.logspace(-1, 9, compare.AC_ROWS) if frequency is None else frequency
    lines = [" frequency      out_re         out_im"]
    lines += [f" {f:.7e}  {value.real:.7e}  {value.imag:.7e}" for f, value in zip(frequency, response)]
    path.write_text("\n".join(lines) + "\n")


def test_open_loop_output_is_read(tmp_path):
    frequency = np.logspace(-1, 9, compare.AC_ROWS)
    _write_open_loop(tmp_path / "open_loop.txt", _single_pole(80, 100, frequency))
    figures = compare.read_open_loop(tmp_path / "open_loop.txt")
    assert figures["open_dc_gain"] == pytest.approx(80, abs=1e-3)
    assert figures["open_ugf"] == pytest.approx(1.0, rel=0.01)
    assert figures["open_phase_margin"] == pytest.approx(90, abs=0.5)


def test_short_sweep_fails(tmp_path):
    frequency = np.logspace(-1, 9, compare.AC_ROWS)[:-1]
    _write_open_loop(tmp_path / "open_loop.txt", _single_pole(80, 100, frequency), frequency)
    with pytest.raises(SpiceError, match="data rows"):
        compare.read_open_loop(tmp_path / "open_loop.txt")


def test_open_loop_refusal_names_the_file(tmp_path):
    frequency = np.logspace(-1, 9, compare.AC_ROWS)
    _write_open_loop(tmp_path / "open_loop.txt", -_single_pole(80, 100, frequency))
    with pytest.raises(SpiceError, match=r"open_loop\.txt: open-loop phase at 0.1 Hz is"):
        compare.read_open_loop(tmp_path / "open_loop.txt")


@pytest.mark.parametrize("text, message", [(None, "no output"), ("", "empty output")], ids=["missing", "empty"])
def test_bad_open_loop_output_fails(tmp_path, text, message):
    path = tmp_path / "open_loop.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        compare.read_open_loop(path)


def test_garbled_open_loop_output_fails(tmp_path):
    path = tmp_path / "open_loop.txt"
    frequency = np.logspace(-1, 9, compare.AC_ROWS)
    _write_open_loop(path, _single_pole(80, 100, frequency))
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceError, match="open_loop.txt:8: not a number"):
        compare.read_open_loop(path)


def test_deck_takes_the_corner_from_the_limits(root, corners):
    text = compare.deck(NETLIST, corners.corner("ss_3v0_125c"), points=50, start="0.1", stop="1e+09")
    lines = text.splitlines()
    assert lines[0].startswith("* open-loop gain")
    for expected in (".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                     ".temp 125", "vdd vdd 0 3", "vcm vcm 0 1.5", "ibias ibias 0 10u", f".include {root / NETLIST}",
                     "ac dec 50 0.1 1e+09"):
        assert expected in lines
    assert "{" not in text


def test_deck_without_its_values_fails(root, corners):
    with pytest.raises(SpiceError, match="'points' is undefined"):
        compare.deck(NETLIST, corners.corner("tt"))


def test_deck_for_a_missing_netlist_fails(tmp_path, corners):
    with pytest.raises(SpiceError, match="netlist not found"):
        compare.deck(tmp_path / "ota.spice", corners.corner("tt"), points=50, start="0.1", stop="1e+09")


def test_missing_kit_fails(root, tmp_path, corners, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="kit not found"):
        compare.simulate_open_loop(NETLIST, corners.corner("tt"), tmp_path / "run")


# predict-check
def _open_predictor(shift=None):
    def predict_open(sizing_path, limits_path, corners):
        assert (sizing_path, limits_path) == ("design/ota/sizing.toml", LIMITS)
        return {corner: {**OPEN, **(shift or {})} for corner in corners}

    return predict_open


@pytest.fixture
def check(root, tmp_path, monkeypatch):
    calls = []

    def simulate(netlist, corner, folder):
        assert netlist.read_text().startswith("* ota:")
        calls.append(corner.name)
        return dict(OPEN)

    monkeypatch.setattr(compare, "simulate_open_loop", simulate)
    pending = tmp_path / "pending"
    pending.write_text("truslew:miss/*   any own case\n")

    def run(predictor, *options):
        argv = ["--out", str(tmp_path / "out"), "--pending", str(pending), *options]
        return compare.predict_check(argv, predictor=predictor)

    run.calls = calls
    run.pending = pending
    run.out = tmp_path / "out"
    return run


def _result(output, corner, row):
    return next(line for line in output.splitlines() if line.split()[:2] == [corner, row]).split("  ")[-1].strip()


def test_predict_check_passes(check, capsys):
    assert check(_open_predictor()) == 0
    # corners run in parallel, so they may finish in any order
    assert sorted(check.calls) == sorted(compare.OPEN_LOOP_CORNERS)
    assert (check.out / "ota.spice").is_file()
    assert capsys.readouterr().out.count("pass") == 3 * len(compare.OPEN_LOOP_FIGURES)


def test_predict_check_unlisted_miss_exits_1(check, capsys):
    assert check(_open_predictor({"open_ugf": 12.0}), "--corners", "tt") == 1
    output = capsys.readouterr().out
    assert _result(output, "tt", "open_ugf") == "miss"
    assert _result(output, "tt", "open_dc_gain") == "pass"


def test_predict_check_listed_miss_exits_0(check, capsys):
    check.pending.write_text("truslew:miss/predict-tt-open_ugf   predictor misses the mirror pole\n")
    assert check(_open_predictor({"open_ugf": 12.0}), "--corners", "tt") == 0
    assert _result(capsys.readouterr().out, "tt", "open_ugf") == "listed miss"


def test_predict_check_miss_listed_for_another_corner_exits_1(check):
    check.pending.write_text("truslew:miss/predict-tt-open_ugf   predictor misses the mirror pole\n")
    assert check(_open_predictor({"open_ugf": 12.0}), "--corners", "tt", "ff_3v0_m40c") == 1


def test_predict_check_failing_predictor_exits_2(check, capsys):
    def refuse(*args, **kwargs):
        raise predict.PredictError("build/tables/sg13_hv_nmos_tt/table.npy: table not found")

    assert check(refuse) == 2
    error = capsys.readouterr().err
    assert "truslew predict: build/tables/sg13_hv_nmos_tt/table.npy: table not found" in error
    assert len(error.strip().splitlines()) == 1
    assert check.calls == []


def test_predict_check_prediction_without_a_corner_exits_2(check, capsys):
    assert check(lambda sizing_path, limits_path, corners: {"tt": dict(OPEN)}) == 2
    assert "no prediction at corner ss_3v0_125c" in capsys.readouterr().err


def test_predict_check_unknown_corner_exits_2(check, capsys):
    assert check(_open_predictor(), "--corners", "nocorner") == 2
    assert "no corner named 'nocorner'" in capsys.readouterr().err


def test_predict_check_missing_pending_list_exits_2(check, capsys):
    check.pending.unlink()
    assert check(_open_predictor()) == 2
    assert "pending list not found" in capsys.readouterr().err


# The open loop in ngspice at tt, and predict-check at its three corners, about 10 s on 2 cores.
def test_open_loop_at_tt(kit, corners, tmp_path):
    figures = compare.simulate_open_loop(NETLIST, corners.corner("tt"), tmp_path)
    assert list(figures) == list(compare.OPEN_LOOP_FIGURES)
    assert all(math.isfinite(value) and value > 0 for value in figures.values()), figures


def test_predict_check_of_the_open_loop(kit, root, tmp_path, capsys):
    code = compare.predict_check(["--out", str(tmp_path / "compare")])
    output = capsys.readouterr()
    print(output.out)
    assert code == 0, output.out + output.err
    assert output.out.count("\n") >= 3 * len(compare.OPEN_LOOP_FIGURES)


# bench-check against sign-off's values


def _lines(bench=BENCH, netlist="schematic"):
    return [f"{row},{corner},{value},{compare.TOLERANCES[row][0]},{netlist}" for corner in CORNERS for row, value in bench.items()]


def _predictor(changes=None):
    """Predictions equal to the bench figures, except for {(corner, row): value}."""

    def predict(sizing_path, limits_path, tables, passive_folder, parasitics_path=None, with_well=True):
        assert (sizing_path, limits_path, tables, passive_folder) == ("design/ota/sizing.toml", LIMITS, "tables", "passives")
        assert parasitics_path is None
        figures = {corner: dict(BENCH) for corner in CORNERS}
        for (corner, row), value in (changes or {}).items():
            figures[corner][row] = value
        return figures

    return predict


@pytest.fixture
def command(root, tmp_path):
    values = tmp_path / "values.csv"
    pending = tmp_path / "pending"
    pending.write_text("truslew:miss/*   any own case\n")

    def run(predictor, *options, lines=None):
        values.write_text("\n".join([HEADER, *(_lines() if lines is None else lines)]) + "\n")
        argv = ["--values", str(values), "--pending", str(pending), "--tables", "tables", "--passives", "passives",
                *options]
        return compare.bench_check(argv, predictor=predictor)

    run.values = values
    run.pending = pending
    return run


def _table(output):
    return [line.split() for line in output.splitlines()[1:]]



def test_every_corner_and_row_passes(command, capsys):
    assert command(_predictor()) == 0
    table = _table(capsys.readouterr().out)
    assert [line[:2] for line in table] == [[corner, row] for corner in CORNERS for row in ROWS]
    assert all(line[-1] == "pass" for line in table)


# tolerances, prediction minus bench figure
EDGES = [
    ("dc_gain", 1.49, 1.51),
    ("ugf", 1.59, 1.61),
    ("phase_margin", 4.99, 5.01),
    ("slew_rise", 0.69, 0.71),
    ("slew_fall", 1.09, 1.11),
    ("hd3", 2.99, 3.01),
    ("iq", 19.9, 20.1),
]


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("row, inside, outside", EDGES, ids=[edge[0] for edge in EDGES])
def test_each_tolerance(command, capsys, row, inside, outside, sign):
    for offset, code, result in ((inside, 0, "pass"), (outside, 1, "miss")):
        assert command(_predictor({("ss_3v0_125c", row): BENCH[row] + sign * offset})) == code
        output = capsys.readouterr().out
        assert _result(output, "ss_3v0_125c", row) == result
        assert sum(line[-1] == "pass" for line in _table(output)) == len(CORNERS) * len(ROWS) - (code == 1)


@pytest.mark.parametrize("row, predicted", [("dc_gain", 76.5), ("dc_gain", 73.5), ("slew_rise", 7.7), ("slew_rise", 6.3)])
def test_exactly_at_the_tolerance_passes(command, capsys, row, predicted):
    assert command(_predictor({("tt", row): predicted})) == 0
    assert _result(capsys.readouterr().out, "tt", row) == "pass"


def test_relative_difference_is_shown_in_percent(command, capsys):
    command(_predictor({("tt", "ugf"): 20.0, ("tt", "dc_gain"): 76.5}))
    table = {tuple(line[:2]): line for line in _table(capsys.readouterr().out)}
    assert table["tt", "ugf"][2:6] == ["20", "16", "+25.00", "%"]
    assert table["tt", "dc_gain"][2:6] == ["76.5", "75", "+1.50", "dB"]


# pending list
def test_listed_miss_exits_0(command, capsys):
    command.pending.write_text("truslew:miss/predict-tt-ugf   the mirror pole is left out\n")
    assert command(_predictor({("tt", "ugf"): 20.0})) == 0
    assert _result(capsys.readouterr().out, "tt", "ugf") == "listed miss"


def test_unlisted_miss_exits_1(command, capsys):
    assert command(_predictor({("tt", "ugf"): 20.0})) == 1
    assert _result(capsys.readouterr().out, "tt", "ugf") == "miss"


def test_miss_listed_for_another_corner_exits_1(command, capsys):
    command.pending.write_text("truslew:miss/predict-tt-ugf   the mirror pole is left out\n")
    assert command(_predictor({("ss_3v0_125c", "ugf"): 20.0})) == 1
    assert _result(capsys.readouterr().out, "ss_3v0_125c", "ugf") == "miss"



# values file
def test_order_of_the_values_does_not_matter(command, capsys):
    lines = _lines({**BENCH, "ugf": 15.0})
    assert command(_predictor(), lines=lines) == 0
    forward = capsys.readouterr().out
    assert command(_predictor(), lines=lines[::-1]) == 0
    assert capsys.readouterr().out == forward
    assert command(_predictor(), lines=lines[1::2] + lines[::2]) == 0
    assert capsys.readouterr().out == forward


def test_other_rows_corners_and_netlists_are_ignored(command, capsys):
    assert command(_predictor()) == 0
    plain = capsys.readouterr().out
    extra = [
        "psrr,tt,123.4,dB,schematic",
        "offset,tt,not measured,mV,schematic",
        "dc_gain,nocorner,12,dB,schematic",
        "dc_gain,tt,12,dB,extracted",
        "dc_gain,tt,75,dB,extracted",
    ]
    assert command(_predictor(), lines=extra + _lines()) == 0
    assert capsys.readouterr().out == plain


def test_netlist_is_chosen(command, capsys):
    lines = _lines() + _lines({**BENCH, "iq": 300.0}, netlist="extracted")
    assert command(_predictor(), "--netlist", "extracted", lines=lines) == 1
    assert _result(capsys.readouterr().out, "tt", "iq") == "miss"


def _without(corner, row):
    return [line for line in _lines() if not line.startswith(f"{row},{corner},")]


BAD_VALUES = {
    "missing": (None, "values file not found"),
    "empty": ("", "header lacks row, where, value, unit, netlist"),
    "header": ("row,where,value,netlist\n" + "\n".join(line.rsplit(",", 2)[0] + ",schematic" for line in _lines()),
               "header lacks unit"),
    "short_line": ("\n".join([HEADER, *_lines(), "iq,tt,200"]), "expected 5 fields"),
    "long_line": ("\n".join([HEADER, *_lines(), "iq,tt,200,uA,schematic,again"]), "expected 5 fields"),
    "not_text": (b"row,where,value,unit,netlist\n\xff\xfe,tt\n", "not a readable CSV file"),
    "garbled": ("\n".join([HEADER, *_without("tt", "ugf"), "ugf,tt,16 MHz,MHz,schematic"]), "'16 MHz' is not a number"),
    "nan": ("\n".join([HEADER, *_without("tt", "ugf"), "ugf,tt,nan,MHz,schematic"]), "nan is not finite"),
    "inf": ("\n".join([HEADER, *_without("tt", "ugf"), "ugf,tt,-inf,MHz,schematic"]), "-inf is not finite"),
    "twice": ("\n".join([HEADER, *_lines(), "ugf,ff_3v6_125c,16,MHz,schematic"]), "ugf at ff_3v6_125c is given twice"),
    "absent": ("\n".join([HEADER, *_without("ff_3v6_125c", "slew_fall")]), "no slew_fall at ff_3v6_125c"),
    "other_netlist_only": ("\n".join([HEADER, *_lines(netlist="extracted")]), "no dc_gain at tt for the schematic"),
    "unit": ("\n".join([HEADER, *_without("tt", "ugf"), "ugf,tt,16000,kHz,schematic"]), "is in 'kHz', the limits give 'MHz'"),
    "zero": ("\n".join([HEADER, *_without("tt", "iq"), "iq,tt,0,uA,schematic"]), "tt: iq: simulated value is zero"),
}


@pytest.mark.parametrize("name", BAD_VALUES)
def test_bad_values_file_exits_2(command, capsys, name):
    text, message = BAD_VALUES[name]
    if isinstance(text, bytes):
        command.values.write_bytes(text)
    elif text is not None:
        command.values.write_text(text + "\n")
    argv = ["--values", str(command.values), "--pending", str(command.pending), "--tables", "tables",
            "--passives", "passives"]
    if text is None:
        command.values.unlink(missing_ok=True)
    assert compare.bench_check(argv, predictor=_predictor()) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert f"truslew bench-check: {command.values}" in output.err
    assert message in output.err


def test_missing_pending_list_exits_2(command, capsys):
    command.pending.unlink()
    assert command(_predictor()) == 2
    assert f"{command.pending}: pending list not found" in capsys.readouterr().err


def test_limits_in_another_unit_exit_2(command, tmp_path, capsys):
    changed = changed_limits(tmp_path, 'unit = "V/us"', 'unit = "V/ns"')
    assert command(None, "--limits", str(changed)) == 2
    assert f"{changed}: slew_rise is in 'V/ns'" in capsys.readouterr().err


# predictions
def test_failing_predictor_exits_2(command, capsys):
    def refuse(*args, **kwargs):
        raise predict.PredictError("build/tables/sg13_hv_nmos_tt/table.npy: table not found")

    assert command(refuse) == 2
    assert "truslew predict: build/tables/sg13_hv_nmos_tt/table.npy: table not found" in capsys.readouterr().err


def test_missing_tables_exit_2(command, tmp_path, capsys):
    argv = ["--values", str(command.values), "--pending", str(command.pending), "--tables", str(tmp_path / "none")]
    command.values.write_text("\n".join([HEADER, *_lines()]) + "\n")
    assert compare.bench_check(argv) == 2
    assert str(tmp_path / "none") in capsys.readouterr().err


@pytest.mark.parametrize(
    "figures, message",
    [
        ({corner: {**BENCH} for corner in CORNERS[:-1]}, f"no prediction at corner {CORNERS[-1]}"),
        ({corner: {**BENCH, "iq": float("nan")} for corner in CORNERS}, "the prediction of iq at tt is nan"),
        ({corner: {**BENCH, "ugf": None} for corner in CORNERS}, "the prediction of ugf at tt is None"),
        ([], "the prediction is list"),
    ],
    ids=["corner", "nan", "none", "list"],
)
def test_bad_prediction_exits_2(command, capsys, figures, message):
    assert command(lambda *args, **kwargs: figures) == 2
    error = capsys.readouterr().err
    assert "design/ota/sizing.toml" in error
    assert message in error


# table for the documents
def test_table_is_written_as_restructured_text(command, tmp_path, capsys):
    command.pending.write_text("truslew:miss/predict-tt-ugf   the mirror pole is left out\n")
    out = tmp_path / "bench.rst"
    assert command(_predictor({("tt", "ugf"): 20.0, ("ff_3v0_m40c", "iq"): 150.0}), "--out", str(out)) == 1
    lines = out.read_text().splitlines()
    assert lines[0].startswith(".. table::")
    assert "truslew bench-check" in lines[0] and str(command.values) in lines[0]
    rule = lines[2]
    assert lines[4] == rule and lines[-1] == rule
    assert lines[3].split() == ["corner", "row", "predicted", "bench", "difference", "result"]
    body = lines[5:-1]
    assert len(body) == len(CORNERS) * len(ROWS)
    starts = [index for index, character in enumerate(rule) if character == "=" and rule[index - 1] == " "]
    for line in body:
        assert all(line[start - 1] == " " for start in starts)
    assert body[1].split() == ["tt", "ugf", "20", "16", "+25.00", "%", "listed", "miss"]
    assert next(line for line in body if line.endswith("  miss")).split()[:2] == ["ff_3v0_m40c", "iq"]


def test_command_is_registered(root, tmp_path, capsys):
    assert cli.main(["bench-check", "--values", str(tmp_path / "values.csv")]) == 2
    assert "values file not found" in capsys.readouterr().err


# The real predictor at all nine corners, against made-up bench figures, about 2 s.
def test_real_predictions(command, models, capsys):
    code = command(functools.partial(predict.predict, models=models), "--tables", "build/tables", "--passives", "build/passives")
    table = _table(capsys.readouterr().out)
    expected = predict.predict(models=models)
    assert [line[:2] for line in table] == [[corner, row] for corner in CORNERS for row in ROWS]
    for corner, row, predicted, bench, *_ in table:
        assert float(predicted) == pytest.approx(expected[corner][row], rel=1e-3)
        assert float(bench) == BENCH[row]
    assert code == (1 if any(line[-1] == "miss" for line in table) else 0)
