import functools
from pathlib import Path

import pytest

from truslew import benchcheck, cli, limits, predict

ROOT = Path(__file__).resolve().parents[1]
LIMITS = "signoff/ota.limits.toml"
CORNERS = [corner.name for corner in limits.load(ROOT / LIMITS).corners]
ROWS = list(benchcheck.FIGURES)
BENCH = {"dc_gain": 75.0, "ugf": 16.0, "phase_margin": 70.0, "slew_rise": 7.0, "slew_fall": 11.0, "hd3": -70.0,
         "iq": 200.0}
HEADER = "row,where,value,unit,netlist"


def _lines(bench=BENCH, netlist="schematic"):
    return [f"{row},{corner},{value},{benchcheck.FIGURES[row][0]},{netlist}" for corner in CORNERS for row, value in bench.items()]


def _predictor(changes=None):
    """Predictions equal to the bench figures, except for {(corner, row): value}."""

    def predict(sizing_path, limits_path, tables, passive_folder):
        assert (sizing_path, limits_path, tables, passive_folder) == ("design/ota/sizing.toml", LIMITS, "tables", "passives")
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
        return benchcheck.main(argv, predictor=predictor)

    run.values = values
    run.pending = pending
    return run


def _table(output):
    return [line.split() for line in output.splitlines()[1:]]


def _result(output, corner, row):
    return next(line for line in output.splitlines() if line.split()[:2] == [corner, row]).split("  ")[-1].strip()


def test_every_corner_and_row_passes(command, capsys):
    assert command(_predictor()) == 0
    table = _table(capsys.readouterr().out)
    assert [line[:2] for line in table] == [[corner, row] for corner in CORNERS for row in ROWS]
    assert all(line[-1] == "pass" for line in table)


# tolerances, prediction minus bench figure
EDGES = [
    ("dc_gain", 1.99, 2.01),
    ("ugf", 3.19, 3.21),
    ("phase_margin", 4.99, 5.01),
    ("slew_rise", 1.39, 1.41),
    ("slew_fall", 2.19, 2.21),
    ("hd3", 2.99, 3.01),
    ("iq", 39.9, 40.1),
]


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("row, inside, outside", EDGES, ids=[edge[0] for edge in EDGES])
def test_each_tolerance(command, capsys, row, inside, outside, sign):
    for offset, code, result in ((inside, 0, "pass"), (outside, 1, "miss")):
        assert command(_predictor({("ss_3v0_125c", row): BENCH[row] + sign * offset})) == code
        output = capsys.readouterr().out
        assert _result(output, "ss_3v0_125c", row) == result
        assert sum(line[-1] == "pass" for line in _table(output)) == len(CORNERS) * len(ROWS) - (code == 1)


@pytest.mark.parametrize("row, predicted", [("dc_gain", 77.0), ("dc_gain", 73.0), ("slew_rise", 8.4), ("slew_rise", 5.6)])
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


def test_miss_listed_for_the_second_simulation_exits_1(command):
    command.pending.write_text("truslew:miss/crosscheck-tt-ugf   the mirror pole is left out\n")
    assert command(_predictor({("tt", "ugf"): 20.0})) == 1


# values file
def test_order_of_the_values_does_not_matter(command, capsys):
    lines = _lines({**BENCH, "ugf": 14.0})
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
    assert benchcheck.main(argv, predictor=_predictor()) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert f"truslew bench-check: {command.values}" in output.err
    assert message in output.err


def test_missing_pending_list_exits_2(command, capsys):
    command.pending.unlink()
    assert command(_predictor()) == 2
    assert f"{command.pending}: pending list not found" in capsys.readouterr().err


def test_limits_in_another_unit_exit_2(command, tmp_path, capsys):
    changed = tmp_path / "ota.limits.toml"
    changed.write_text((ROOT / LIMITS).read_text().replace('unit = "V/us"', 'unit = "V/ns"'))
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
    assert benchcheck.main(argv) == 2
    assert str(tmp_path / "none") in capsys.readouterr().err


@pytest.mark.parametrize(
    "figures, message",
    [
        ({corner: {**BENCH} for corner in CORNERS[:-1]}, "no prediction at corner ff_3v6_125c"),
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
    assert "ff_3v0_m40c  iq" in next(line for line in body if line.endswith("  miss"))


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
