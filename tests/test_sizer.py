import dataclasses
import hashlib
import math
from pathlib import Path

import numpy as np
import pytest

from truslew import limits, predict, sizer, sizing

ROOT = Path(__file__).resolve().parents[1]
CHOICES = "design/ota/choices.toml"
SMALL = "tests/cases/choices_small.toml"
LIMITS = "signoff/ota.toml"
OUT_OF_REACH = "tests/cases/limits_ugf_1000.toml"


@pytest.fixture
def small(root, spec):
    return sizing.load_choices(SMALL, spec)


@pytest.fixture(scope="module")
def small_search(models):
    spec = limits.load(ROOT / LIMITS)
    choices = sizing.load_choices(ROOT / SMALL, spec)
    return spec, choices, sizer.search(choices, spec, models)


def _edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / "choices.toml"
    path.write_text(text.replace(old, new))
    return path


def _folder_digest(folder):
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in sorted(folder.iterdir()) if path.is_file()}


# choices

def test_committed_choices_load(root, spec):
    choices = sizing.load_choices(CHOICES, spec)
    assert choices.margins["dc_gain"] >= sizing.LEAST_GAIN_MARGIN
    assert set(choices.margins) == {row.name for row in spec.rows}


def test_range_includes_both_ends(small, root, tmp_path, spec):
    path = _edited(tmp_path, root / SMALL, "i_out_ua = [175.0, 200.0]", "i_out_ua = { from = 150.0, to = 250.0, step = 25.0 }")
    assert sizing.load_choices(path, spec).i_out_ua == (150.0, 175.0, 200.0, 225.0, 250.0)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('kit = "ihp-sg13g2"', 'kit = "nokit"', "unknown kit 'nokit'"),
        ("i_tail_ua = [20.0]", "i_tail_ua = [22.5]", "odd number of bias fingers"),
        ("i_out_ua = [175.0, 200.0]", "i_out_ua = [176.0]", "not a whole number"),
        ("pair = [160.0]", "pair = [150.0]", "does not split"),
        ("dc_gain = 2.0", "dc_gain = 1.9", "less than 2 dB"),
        ("iq = 0.0", "iq = 0.0\nnoise = 1.0", "margin.noise: no binding row"),
        ("iq = 0.0\n", "", "margin.iq: missing"),
        ("cc_pf = [1.6, 1.8]", "cc_pf = { from = 1.8, to = 1.6, step = 0.2 }", "below its start"),
        ("cc_pf = [1.6, 1.8]", 'cc_pf = "2 pF"', "expected a list or a range"),
        ("rz_kohm = [5.5, 6.0]", "rz_kohm = [5.5, 5.5]", "repeated"),
        ("bias_finger = 10.0", "bias_finger = 7.5", "not one of the allowed finger widths"),
    ],
)
def test_bad_choice_fails_in_one_line(root, tmp_path, spec, old, new, message):
    path = _edited(tmp_path, root / SMALL, old, new)
    with pytest.raises(sizing.SizingError, match=message) as caught:
        sizing.load_choices(path, spec)
    assert "\n" not in str(caught.value)


def test_missing_choices_fail(tmp_path, spec):
    with pytest.raises(sizing.SizingError, match="file not found"):
        sizing.load_choices(tmp_path / "choices.toml", spec)


def test_garbled_choices_fail(tmp_path, spec):
    path = tmp_path / "choices.toml"
    path.write_text("[bias\nibias_ua = 10\n")
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.load_choices(path, spec)


@pytest.mark.parametrize("old, new, message", [
    ("pair = [1.0]", "pair = [12.0]", "12 um is outside the tables of sg13_hv_pmos, 0.4 to 10 um"),
    ("mirror = [4.0]", "mirror = [0.42]", "0.42 um is outside the tables of sg13_hv_nmos, 0.45 to 10 um"),
    ("stage = [0.5]", "stage = [0.502]", "off the 0.005 um grid"),
])
def test_length_outside_tables_fails(root, tmp_path, spec, models, old, new, message):
    choices = sizing.load_choices(_edited(tmp_path, root / SMALL, old, new), spec)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_lengths(choices, models)


def test_finger_width_outside_tables_fails(root, tmp_path, spec, models):
    path = _edited(tmp_path, root / SMALL, "finger = [2.5, 5.0, 10.0]\nbias_finger = 10.0", "finger = [2.5, 5.0, 7.5, 10.0]\nbias_finger = 10.0")
    with pytest.raises(sizing.SizingError, match="7.5 um is not a finger width of the tables"):
        sizing.check_lengths(sizing.load_choices(path, spec), models)


def test_split_takes_the_widest_finger():
    assert sizing.split(320.0, (2.5, 5.0, 10.0), 8) == (32, 10.0)
    assert sizing.split(40.0, (2.5, 5.0, 10.0), 8) == (8, 5.0)
    assert sizing.split(5.0, (2.5, 5.0, 10.0), 2) == (2, 2.5)
    assert sizing.split(30.0, (2.5, 5.0, 10.0), 8) is None


# grid

def test_passives_are_drawn_for_their_values(small, models):
    resistor = models.passives.resistor("typ", 27.0)
    capacitor = models.passives.capacitor("typ", 27.0)
    for rz, cc in sizer.passive_grid(small, models):
        assert resistor.value(rz.w, rz.l) == pytest.approx(rz.value, rel=2e-3)
        assert capacitor.value(cc.w, cc.l) * 1e12 == pytest.approx(cc.value, rel=2e-3)
        assert sizing.on_grid(rz.l) and sizing.on_grid(cc.w)


def test_device_sets_run_by_nominal_current(root, spec):
    choices = sizing.load_choices(CHOICES, spec)
    currents = [item.nominal(choices) for item in sizer.device_sets(choices)]
    assert currents == sorted(currents)
    assert currents[0] == choices.ibias_ua + choices.i_tail_ua[0] + choices.i_out_ua[0]


def test_stage_rests_n1_near_n2(small, models, spec):
    chosen = sizer.device_sets(small)[0]
    design = sizer.build_design(small, chosen, models, sizer.passive_grid(small, models)[0])
    op = predict.CornerModel(design, models, spec.corner("tt")).op
    assert abs(op.nodes["n1"] - op.nodes["n2"]) < 0.05
    assert design.devices["M5"].fingers == 8 and design.devices["M7"].fingers == 70


# targets

@pytest.mark.parametrize("row, limit, sign", [("ugf", 10.0, 1), ("hd3", -60.0, -1)])
def test_target_just_inside_and_just_past(spec, row, limit, sign):
    goal = sizer.Target(spec.row(row), 0.5)
    bound = limit + sign * 0.5
    assert goal.bound == bound
    assert goal.meets([bound + sign * 1e-6, bound - sign * 1e-6, math.nan]).tolist() == [True, False, False]


@pytest.mark.parametrize("row, pair, worse, better", [
    ("ugf", (11.0, 12.0), 11.0, 12.0),
    ("ugf", (12.0, 11.0), 11.0, 12.0),
    ("hd3", (-70.0, -65.0), -65.0, -70.0),
    ("hd3", (-65.0, -70.0), -65.0, -70.0),
])
def test_worse_and_better_in_both_orders(spec, row, pair, worse, better):
    goal = sizer.Target(spec.row(row), 0.0)
    assert goal.worse(*pair) == worse
    assert goal.better(*pair) == better
    assert np.isnan(goal.worse(math.nan, pair[0]))
    assert goal.better(math.nan, pair[0]) == pair[0]


# one candidate

@pytest.mark.parametrize("step, kept", [(-1e-3, True), (1e-3, False)])
def test_candidate_just_past_one_target_is_refused(small_search, models, step, kept):
    spec, choices, result = small_search
    best = result.best
    value = min(prediction.rows["ugf"] for prediction in best.predictions)
    margins = dict(choices.margins, ugf=value - 10.0 + step)
    goals = sizer.targets(spec, dataclasses.replace(choices, margins=margins))
    grid = [(best.design.rz, best.design.cc)]
    outcome = sizer.evaluate(best.device_set, choices, spec, models, grid, goals)
    assert (outcome.design is not None) == kept
    if not kept:
        assert outcome.refused.endswith("loop or slew") and outcome.met["ugf"] is False


# ranking

def _outcome(index, iq, least):
    chosen = sizer.DeviceSet(index, 20.0, 175.0, 2.0, 320.0, 3.0, 20.0, 2.0, 0.5)
    return sizer.Outcome(chosen, 1, design=object(), iq=iq, least=least, passive=0)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_least_current_wins_whichever_comes_first(first, second):
    found = [_outcome(0, 230.0, 0.5), _outcome(1, 210.0, 0.01)]
    assert sizer.choose(None, [found[first], found[second]]) is found[1]


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_equal_current_goes_to_the_larger_margin(first, second):
    found = [_outcome(0, 210.0, 0.01), _outcome(1, 210.0, 0.2)]
    assert sizer.choose(None, [found[first], found[second]]) is found[1]


def test_outcome_without_candidate_is_never_chosen():
    empty = sizer.Outcome(sizer.DeviceSet(0, 20.0, 150.0, 2.0, 80.0, 2.0, 5.0, 1.0, 0.5), 4, iq=1.0)
    assert sizer.choose(None, [empty]) is None


# the search

def test_search_is_repeatable_over_workers(small_search, models, tmp_path):
    spec, choices, result = small_search
    again = sizer.search(choices, spec, models, jobs=2)
    assert rank(again.best) == rank(result.best)
    first = sizing.to_text(result.best.design, result.best.predictions, spec, [], result.sets, result.candidates)
    assert sizing.to_text(again.best.design, again.best.predictions, spec, [], again.sets, again.candidates) == first


def rank(outcome):
    return sizer.rank(outcome)


def test_chosen_sizing_meets_every_target(small_search):
    spec, choices, result = small_search
    goals = sizer.targets(spec, choices)
    assert len(result.best.predictions) == len(spec.corners)
    for prediction in result.best.predictions:
        for name, value in prediction.rows.items():
            assert goals[name].meets(value), (prediction.corner, name, value)
        assert 1e3 * min(prediction.headroom.values()) >= goals[sizer.HEADROOM].bound


def test_size_writes_loadable_sizing_and_views(root, tmp_path, capsys):
    out = tmp_path / "ota"
    code = sizer.main(["--choices", SMALL, "--out", str(out), "--jobs", "1"])
    assert code == 0
    text = (out / "sizing.toml").read_text()
    assert text.startswith(sizing.HEADER)
    design = sizing.load(out / "sizing.toml")
    assert design.i_tail_ua == 20.0
    assert {path.name for path in out.iterdir()} >= {"sizing.toml", "ota.spice", "ota.sch", "ota.sym"}
    assert "[prediction.ss_3v0_125c]" in text and "[fault.tail_halved.ss_3v0_125c]" in text
    assert "device sets" in capsys.readouterr().err


def test_out_of_reach_row_is_named_and_nothing_written(root, capsys):
    before = _folder_digest(root / "design" / "ota")
    code = sizer.main(["--choices", SMALL, "--limits", OUT_OF_REACH, "--jobs", "1"])
    error = capsys.readouterr().err
    assert code == 1
    assert "ugf never met: best" in error and "target of 1000.5 MHz" in error
    assert "dc_gain never met" not in error
    assert _folder_digest(root / "design" / "ota") == before


@pytest.mark.parametrize("argument, message", [
    ("--choices=tests/cases/missing.toml", "file not found"),
    ("--tables=build/nowhere", "build/nowhere"),
])
def test_unreadable_input_fails_in_one_line(root, capsys, argument, message):
    assert sizer.main([argument, "--out", "build/unused", "--jobs", "1"]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]


# rows never met

def test_unmet_rows_take_the_best_figure_in_both_orders(spec, small):
    goals = sizer.targets(spec, small)
    chosen = sizer.DeviceSet(0, 20.0, 150.0, 2.0, 80.0, 2.0, 5.0, 1.0, 0.5)
    low = sizer.Outcome(chosen, 1, met={"ugf": False, "dc_gain": True}, best={"ugf": 8.0, "dc_gain": 71.0})
    high = sizer.Outcome(chosen, 1, met={"ugf": False, "dc_gain": False}, best={"ugf": 9.0, "dc_gain": 69.0})
    for outcomes in ([low, high], [high, low]):
        found = sizer.unmet_rows(outcomes, goals)
        assert [(name, best) for name, best, _ in found] == [("ugf", 9.0)]


def test_committed_sizing_meets_every_target(root, spec, models):
    goals = sizer.targets(spec, sizing.load_choices(CHOICES, spec))
    for prediction in predict.predictions(sizing.load("design/ota/sizing.toml"), spec, models):
        for name, value in prediction.rows.items():
            assert goals[name].meets(value), (prediction.corner, name, value)
        assert goals[sizer.HEADROOM].meets(1e3 * min(prediction.headroom.values()))


def test_hd3_out_of_reach_is_named(root, tmp_path, capsys):
    path = _edited(tmp_path, root / SMALL, "hd3 = 3.0", "hd3 = 40.0")
    assert sizer.main(["--choices", str(path), "--out", str(tmp_path / "ota"), "--jobs", "1"]) == 1
    error = capsys.readouterr().err
    assert "hd3 never met: best -6" in error and "target of -100.0 dBc" in error
    assert not (tmp_path / "ota").exists()
