import dataclasses
import hashlib
import math
from pathlib import Path

import numpy as np
import pytest

from truslew import limits, parasitics, predict, sizer, sizing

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
    assert set(choices.margins) == {row.name for row in spec.rows}
    for row in spec.rows:
        limit = row.minimum if row.minimum is not None else row.maximum
        assert choices.margins[row.name] >= sizing.LEAST_MARGIN * abs(limit), row.name


def test_range_includes_both_ends(small, root, tmp_path, spec):
    path = _edited(tmp_path, root / SMALL, "i_out_ua = [350.0, 375.0]", "i_out_ua = { from = 275.0, to = 375.0, step = 25.0 }")
    assert sizing.load_choices(path, spec).i_out_ua == (275.0, 300.0, 325.0, 350.0, 375.0)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('kit = "ihp-sg13g2"', 'kit = "nokit"', "unknown kit 'nokit'"),
        ("i_tail_ua = [30.0]", "i_tail_ua = [42.5]", "odd number of bias fingers"),
        ("i_out_ua = [350.0, 375.0]", "i_out_ua = [301.0]", "not a whole number"),
        ("pair = [160.0]", "pair = [150.0]", "does not split"),
        ("dc_gain = 7.0", "dc_gain = 6.9", "margin.dc_gain: 6.9 dB is less than 10% of the limit, 7 dB"),
        ("iq = 80.0", "iq = 80.0\nnoise = 1.0", "margin.noise: no binding row"),
        ("iq = 80.0\n", "", "margin.iq: missing"),
        ("cc_pf = [2.0, 2.2]", "cc_pf = { from = 3.2, to = 3.0, step = 0.2 }", "below its start"),
        ("cc_pf = [2.0, 2.2]", 'cc_pf = "3 pF"', "expected a list or a range"),
        ("rz_kohm = [3.5, 4.0]", "rz_kohm = [4.0, 4.0]", "repeated"),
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
    ("tail = [1.0]", "tail = [0.395]", "0.395 um is outside the tables of sg13_hv_pmos, 0.4 to 10 um"),
    ("stage = [1.0]", "stage = [1.002]", "off the 0.005 um grid"),
])
def test_length_outside_tables_fails(root, tmp_path, spec, models, old, new, message):
    choices = sizing.load_choices(_edited(tmp_path, root / SMALL, old, new), spec)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_lengths(choices, models)


def test_length_on_a_grid_line_passes(small, models):
    assert small.lengths["stage"] == (1.0,) and small.lengths["mirror"] == (4.0,)
    sizing.check_lengths(small, models)


@pytest.mark.parametrize("old, new, message", [
    ("stage = [1.0]", "stage = [0.55]", "length.stage: 0.55 um is not a grid line of the tables of sg13_hv_nmos, which hold L = 0.45, 0.5, 0.6,"),
    ("pair = [1.0]", "pair = [1.25]", "length.pair: 1.25 um is not a grid line of the tables of sg13_hv_pmos, which hold L = 0.4, 0.6,"),
])
def test_length_between_grid_lines_fails(root, tmp_path, spec, models, old, new, message):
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


# 10 % of each limit, the least margin that the choices may give
LEAST = {"dc_gain": 7.0, "ugf": 1.0, "phase_margin": 6.0, "slew_rise": 0.5, "slew_fall": 0.5,
         "slew_rise_phase": 0.5, "slew_fall_phase": 0.5, "hd3": 6.0, "iq": 80.0}


def _with_margins(tmp_path, source, margins):
    text = source.read_text()
    head = text[:text.index("[margin]")]
    path = tmp_path / "choices.toml"
    path.write_text(head + "[margin]\n" + "".join(f"{name} = {value!r}\n" for name, value in margins.items()))
    return path


def test_least_margins_are_a_tenth_of_each_limit(spec):
    assert set(LEAST) == {row.name for row in spec.rows}
    for row in spec.rows:
        limit = row.minimum if row.minimum is not None else row.maximum
        assert LEAST[row.name] == pytest.approx(sizing.LEAST_MARGIN * abs(limit), rel=1e-12)


def test_margins_of_exactly_ten_percent_load(root, tmp_path, spec):
    choices = sizing.load_choices(_with_margins(tmp_path, root / SMALL, LEAST), spec)
    assert choices.margins == LEAST


@pytest.mark.parametrize("row", sorted(LEAST))
def test_margin_just_under_ten_percent_fails(root, tmp_path, spec, row):
    short = round(LEAST[row] - 0.01, 6)
    path = _with_margins(tmp_path, root / SMALL, {**LEAST, row: short})
    with pytest.raises(sizing.SizingError, match=f"margin.{row}: {short:g} .* is less than 10% of the limit") as caught:
        sizing.load_choices(path, spec)
    assert "\n" not in str(caught.value)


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
    assert design.devices["M5"].fingers == 12 and design.devices["M7"].fingers == 140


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


# with margins of 10 %: the candidate just past the target and the one just inside
AT_LEAST_MARGIN = {
    "dc_gain": (76.99, 77.01),
    "ugf": (10.99, 11.01),
    "phase_margin": (65.99, 66.01),
    "slew_rise": (5.49, 5.51),
    "slew_fall": (5.49, 5.51),
    "slew_rise_phase": (5.49, 5.51),
    "slew_fall_phase": (5.49, 5.51),
    "hd3": (-65.99, -66.01),
    "iq": (720.01, 719.99),
}


@pytest.mark.parametrize("row", sorted(AT_LEAST_MARGIN))
def test_candidate_just_past_a_ten_percent_target_is_refused(root, tmp_path, spec, row):
    choices = sizing.load_choices(_with_margins(tmp_path, root / SMALL, LEAST), spec)
    goal = sizer.targets(spec, choices)[row]
    past, inside = AT_LEAST_MARGIN[row]
    assert goal.meets([past, inside]).tolist() == [False, True]
    # the specification's own limit is left as it is
    limit = spec.row(row).minimum if spec.row(row).minimum is not None else spec.row(row).maximum
    assert goal.row.minimum == spec.row(row).minimum and goal.row.maximum == spec.row(row).maximum
    assert abs(goal.bound - limit) == pytest.approx(LEAST[row])


# one candidate

@pytest.mark.parametrize("step, kept", [(-1e-3, True), (1e-3, False)])
def test_candidate_just_past_one_target_is_refused(small_search, models, step, kept):
    spec, choices, result = small_search
    best = result.best
    least = min(best.predictions, key=lambda prediction: prediction.rows["ugf"])
    margins = dict(choices.margins, ugf=least.rows["ugf"] - 10.0 + step)
    goals = sizer.targets(spec, dataclasses.replace(choices, margins=margins))
    grid = [(best.design.rz, best.design.cc)]
    outcome = sizer.evaluate(best.device_set, choices, spec, models, grid, goals)
    assert (outcome.design is not None) == kept
    if not kept:
        # a corner of our own is tried after the screen, one candidate at a time
        own = spec.corner(least.corner).own
        assert outcome.refused == f"{least.corner}: ugf" if own else outcome.refused.endswith("loop or slew")
        assert outcome.met["ugf"] is False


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
    code = sizer.main(["--choices", SMALL, "--out", str(out), "--jobs", "1", "--schematic"])
    assert code == 0
    text = (out / "sizing.toml").read_text()
    assert text.startswith(sizing.HEADER)
    design = sizing.load(out / "sizing.toml")
    assert design.i_tail_ua == 30.0
    assert {path.name for path in out.iterdir()} >= {"sizing.toml", "ota.spice", "ota.sch", "ota.sym"}
    assert "[prediction.ss_3v0_125c]" in text and "[fault.tail_halved.ss_3v0_125c]" in text
    assert 'ugf = { corner = "ss_rbcs_cwcs_3v0_125c"' in text
    assert "device sets" in capsys.readouterr().err


def test_out_of_reach_row_is_named_and_nothing_written(root, tmp_path, capsys):
    # the UGF's margin grows with its limit, to 10 % of 1000 MHz
    path = _edited(tmp_path, root / SMALL, "ugf = 1.0", "ugf = 100.0")
    before = _folder_digest(root / "design" / "ota")
    code = sizer.main(["--choices", str(path), "--limits", OUT_OF_REACH, "--jobs", "1", "--schematic"])
    error = capsys.readouterr().err
    assert code == 1
    assert "ugf never met: best" in error and "target of 1100.0 MHz" in error
    assert "dc_gain never met" not in error
    assert _folder_digest(root / "design" / "ota") == before


@pytest.mark.parametrize("argument, message", [
    ("--choices=tests/cases/missing.toml", "file not found"),
    ("--tables=build/nowhere", "build/nowhere"),
])
def test_unreadable_input_fails_in_one_line(root, capsys, argument, message):
    assert sizer.main([argument, "--out", "build/unused", "--jobs", "1", "--schematic"]) == 2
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
    path = _edited(tmp_path, root / SMALL, "hd3 = 6.0", "hd3 = 40.0")
    assert sizer.main(["--choices", str(path), "--out", str(tmp_path / "ota"), "--jobs", "1", "--schematic"]) == 1
    error = capsys.readouterr().err
    assert "hd3 never met: best -7" in error and "target of -100.0 dBc" in error
    assert not (tmp_path / "ota").exists()


# the drawn sizing

DRAWN = "tests/cases/sizing_small.toml"
EXTRACTED = "tests/cases/extracted_small.spice"


def _parasitics_of(tmp_path, design):
    """parasitics.toml as truslew parasitics writes it after drawing design."""
    found = parasitics.from_netlist(EXTRACTED)
    path = tmp_path / "parasitics.toml"
    path.write_text(parasitics.to_text(found, design, (2000.0, 180.0)))
    return parasitics.load(path)


def test_drawn_sizing_is_kept_when_it_was_extracted(root, tmp_path):
    design = sizing.load(DRAWN)
    wiring = _parasitics_of(tmp_path, design)
    assert wiring.drawn == parasitics.drawn_table(design)
    assert sizer.drawn_sizing(DRAWN, wiring) == design


@pytest.mark.parametrize("old, new", [
    ('[device.M6]\nmodel = "sg13_hv_nmos"\nw = 12.0', '[device.M6]\nmodel = "sg13_hv_nmos"\nw = 15.0'),
    ("ibias_ua = 5.0", "ibias_ua = 6.0"),
])
def test_drawn_sizing_is_dropped_when_the_sizing_moved_on(root, tmp_path, old, new):
    wiring = _parasitics_of(tmp_path, sizing.load(DRAWN))
    text = (root / DRAWN).read_text()
    assert text.count(old) == 1
    moved = tmp_path / "sizing.toml"
    moved.write_text(text.replace(old, new))
    assert sizing.load(moved) != sizing.load(DRAWN)
    assert sizer.drawn_sizing(moved, wiring) is None


def test_drawn_sizing_that_does_not_load_is_dropped(root, tmp_path):
    wiring = _parasitics_of(tmp_path, sizing.load(DRAWN))
    assert sizer.drawn_sizing(tmp_path / "missing.toml", wiring) is None


def test_search_counts_are_read_back(root, tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text((root / DRAWN).read_text() + "\n[search]\ndevice_sets = 12\ncandidates = 96\n")
    assert sizer.search_counts(path) == (12, 96)


def test_search_counts_without_a_search_table_fail(root):
    assert "[search]" not in (root / DRAWN).read_text()
    with pytest.raises(sizer.SizerError, match="no search counts to keep"):
        sizer.search_counts(DRAWN)


# corners of our own

def _with_own(spec, *corners):
    return dataclasses.replace(spec, corners=spec.corners + tuple(corners))


HOT_LOW_RZ = limits.Corner("ss_rbcs_cwcs_3v0_125c", "ss", 3.0, 125.0, "bcs", "wcs", own=True)


def outside(nine, name):
    """True for a corner that the specification's file lacks."""
    return name not in {corner.name for corner in nine.corners}


@pytest.fixture
def nine(spec):
    """Our configuration at the specification's corners alone."""
    return dataclasses.replace(spec, corners=tuple(corner for corner in spec.corners if not corner.own))


def test_own_corners_come_after_the_specifications(nine):
    theirs, ours = sizer.corner_order(_with_own(nine, HOT_LOW_RZ))
    assert [corner.name for corner in theirs[:3]] == list(sizer.FIRST_CORNERS)
    assert len(theirs) == 9 and ours == [HOT_LOW_RZ]


def test_a_candidate_that_misses_only_at_an_own_corner_is_refused(small_search, models, nine):
    _, choices, result = small_search
    best = result.best
    own = predict.CornerModel(best.design, models, HOT_LOW_RZ).prediction(best.design.rz, best.design.cc).rows["ugf"]
    least = min(prediction.rows["ugf"] for prediction in best.predictions if not outside(nine, prediction.corner))
    assert own < least
    grid = [(best.design.rz, best.design.cc)]
    for target, kept in ((own - 1e-3, True), (own + 1e-3, False)):
        goals = sizer.targets(nine, dataclasses.replace(choices, margins=dict(choices.margins, ugf=target - 10.0)))
        outcome = sizer.evaluate(best.device_set, choices, _with_own(nine, HOT_LOW_RZ), models, grid, goals)
        assert (outcome.design is not None) == kept
        if kept:
            assert [prediction.corner for prediction in outcome.predictions][-1] == HOT_LOW_RZ.name
        else:
            assert outcome.refused == f"{HOT_LOW_RZ.name}: ugf"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_corner_that_sets_each_margin_in_both_orders(spec, order):
    rows = {row.name: 0.0 for row in spec.rows}
    found = [
        predict.Prediction("cold", dict(rows, ugf=12.0, iq=500.0), *[None] * 7),
        predict.Prediction("hot", dict(rows, ugf=11.0, iq=400.0), *[None] * 7),
    ]
    setting = sizing.setting_corners(spec, [found[index] for index in order])
    assert setting["ugf"] == ("hot", pytest.approx(1.0))
    assert setting["iq"] == ("cold", pytest.approx(300.0))
