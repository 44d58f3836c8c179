import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from truslew import limits, predict, report, sizing
from truslew.predict import PredictError

ROOT = Path(__file__).resolve().parents[1]

REAL = "design/ota/sizing.toml"
FIRST_CUT = "tests/cases/sizing_first_cut.toml"
LIMITS = "signoff/ota.toml"


@pytest.fixture
def design(root):
    return sizing.load(FIRST_CUT)


def resized(design, **changes):
    devices = dict(design.devices)
    for name, fields in changes.items():
        devices[name] = dataclasses.replace(devices[name], **fields)
    return dataclasses.replace(design, devices=devices)


def long_pair(design):
    """The design review's 800/3 um pair with I6 near 300 uA."""
    pair = {"w": 800.0, "l": 3.0, "fingers": 80}
    return resized(design, M1=pair, M2=pair, M7={"w": 300.0, "fingers": 60})


# limits of every binding row
EDGES = {"dc_gain": 70, "ugf": 10, "phase_margin": 60, "slew_rise": 5, "slew_fall": 5, "slew_rise_phase": 5,
         "slew_fall_phase": 5, "hd3": -60, "iq": 800}


@pytest.mark.parametrize("row", sorted(EDGES))
def test_just_past_each_limit_is_unmet(spec, row):
    limit = spec.row(row)
    assert limit.minimum == EDGES[row] or limit.maximum == EDGES[row]
    step = 1e-3
    inside = EDGES[row] + (step if limit.minimum is not None else -step)
    outside = EDGES[row] - (step if limit.minimum is not None else -step)
    rows = {name: EDGES[name] + (1 if spec.row(name).minimum is not None else -1) for name in EDGES}
    assert report.unmet(spec, {**rows, row: inside}) == []
    assert report.unmet(spec, {**rows, row: outside}) == [row]


def test_a_value_that_is_not_finite_is_unmet(spec):
    rows = {name: EDGES[name] + (1 if spec.row(name).minimum is not None else -1) for name in EDGES}
    assert report.unmet(spec, {**rows, "ugf": math.nan}) == ["ugf"]


@pytest.mark.parametrize("margin, met", [(0.0499, False), (0.0501, True)])
def test_headroom_just_past_50_mv_is_unmet(margin, met):
    assert report.headroom_met({"M5": margin, "M1": 0.3}) is met


# worst corner
def fake(corner, **rows):
    return SimpleNamespace(corner=corner, rows=rows)


@pytest.mark.parametrize("order", [1, -1], ids=["low_first", "high_first"])
def test_worst_of_a_lower_bound_is_the_least(spec, order):
    predictions = [fake("tt", ugf=14.0), fake("ss_3v0_125c", ugf=9.5)][::order]
    worst, margin = report.worst(spec, predictions, "ugf")
    assert worst.corner == "ss_3v0_125c"
    assert margin == pytest.approx(-0.5)


@pytest.mark.parametrize("order", [1, -1], ids=["low_first", "high_first"])
def test_worst_of_an_upper_bound_is_the_greatest(spec, order):
    predictions = [fake("tt", hd3=-80.0), fake("ss_3v0_125c", hd3=-70.0)][::order]
    worst, margin = report.worst(spec, predictions, "hd3")
    assert worst.corner == "ss_3v0_125c"
    assert margin == pytest.approx(10.0)


def test_worst_of_no_corners_fails(spec):
    with pytest.raises(PredictError, match="no corners"):
        report.worst(spec, [], "ugf")


# the first cut at every corner
@pytest.fixture(scope="module")
def first_cut(models):
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]
    design = sizing.load(root / FIRST_CUT)
    spec = limits.load(root / LIMITS)
    return report.evaluate(design, spec, models)


def test_every_corner_and_row_is_predicted(first_cut, spec):
    assert [prediction.corner for prediction in first_cut.predictions] == [corner.name for corner in spec.corners]
    for prediction in first_cut.predictions:
        assert set(prediction.rows) == {row.name for row in spec.rows}
        assert all(math.isfinite(value) for value in prediction.rows.values())


def test_hand_calculation_of_ugf_at_tt(first_cut):
    # UGF = gm1 / (2 pi C_C), by hand from the operating point
    tt = first_cut.predictions[0]
    gm1 = tt.op.points["M1"].gm
    assert tt.open_loop.ugf == pytest.approx(gm1 / (2 * math.pi * tt.cc_farad) / 1e6, rel=0.15)


def test_hand_calculation_of_each_slew_law_at_tt(first_cut):
    tt = first_cut.predictions[0]
    op, cc, slew = tt.op, tt.cc_farad, tt.slew
    load = 0.3 / predict.LOAD_OHM

    # M7 against the load: I6 less the load's current at 80 % of the step, over CL + C_C
    assert slew["m7_limit"] == pytest.approx((op.i_out - load) / (predict.LOAD_F + cc) / 1e6, rel=1e-6)

    # the pair's tail current over C_C and the tail node on the rising edge, M2's gate the most of it
    c_tail = op.points["M2"].cgg + op.points["M1"].cjd + op.points["M2"].cjd + op.points["M5"].cjd
    assert 1e-12 < c_tail < 5e-12
    assert slew["slew_rise_phase"] == pytest.approx(op.i_tail / (cc + c_tail) / 1e6, rel=0.15)

    # on the falling edge M1's gate takes between none and all of its capacitance when on
    gate = op.points["M1"].cgg - op.points["M1"].cgd + op.points["M1"].cgsol
    assert op.i_tail / (cc + gate) / 1e6 < slew["slew_fall_phase"] < op.i_tail / cc / 1e6

    # the rising edge also charges the tail, so it is the slower one
    assert slew["slew_rise_phase"] < 0.9 * slew["slew_fall_phase"]


def test_supply_current_is_tail_second_stage_and_bias(first_cut):
    for prediction in first_cut.predictions:
        op = prediction.op
        assert prediction.rows["iq"] == pytest.approx((op.i_tail + op.i_out + 10e-6) * 1e6)


def test_follower_offset_is_small(first_cut):
    # DR1 in the model: the loop settles OUT at VCM
    for prediction in first_cut.predictions:
        assert abs(prediction.op.nodes["OUT"] - prediction.op.vin) < 5e-3


def test_second_stage_sets_hd3_at_the_specification_point(first_cut):
    # DR8: the M6 term is the larger one at tt and ss_3v0_125c
    for prediction in first_cut.predictions[:3]:
        assert prediction.hd3["stage"] > prediction.hd3["pair"]


def test_fault_margins_are_predicted(first_cut):
    faults = {(fault, corner, row): value for fault, corner, row, value in first_cut.faults}
    assert faults["tail halved", "ss_3v0_125c", "slew_fall"] < 5
    assert faults["C_C cut to a third", "ff_3v0_m40c", "phase_margin"] < 60


def test_report_prints_every_corner_and_marks_unmet(first_cut):
    text = report.format_report(first_cut)
    for prediction in first_cut.predictions:
        assert any(line.startswith(prediction.corner) for line in text.splitlines())
    assert "unmet" in text


# design review findings
def test_dr1_inverted_input_pair_is_refused(design, spec, models, monkeypatch):
    swapped = dict(sizing.CONNECTIONS, M1=("n2", "INP", "tail"), M2=("n1", "INN", "tail"))
    monkeypatch.setattr(sizing, "CONNECTIONS", swapped)
    with pytest.raises(PredictError, match="not near 0"):
        predict.predict_corner(design, models, spec.corner("tt"))


def test_dr2_long_pair_misses_phase_margin_at_ff_cold(design, spec, models):
    prediction = predict.predict_corner(long_pair(design), models, spec.corner("ff_3v0_m40c"))
    assert prediction.op.i_out == pytest.approx(300e-6, rel=0.05)
    assert prediction.rows["phase_margin"] < 60


def test_dr3_long_pair_slows_the_rising_edge_by_the_tail_ratio(design, spec, models):
    short = predict.predict_corner(design, models, spec.corner("tt"))
    prediction = predict.predict_corner(long_pair(design), models, spec.corner("tt"))
    slew, op = prediction.slew, prediction.op
    assert slew["c_tail"] > 2 * short.slew["c_tail"]
    assert slew["slew_rise_phase"] == pytest.approx(op.i_tail / (prediction.cc_farad + slew["c_tail"]) / 1e6, rel=0.15)
    assert slew["slew_rise_phase"] < 0.75 * short.slew["slew_rise_phase"]


def test_dr6_corners_are_evaluated_at_fixed_density(design, spec, models):
    densities, gm_id = [], []
    for name in ("tt", "ss_3v0_125c", "ff_3v0_m40c"):
        point = predict.predict_corner(design, models, spec.corner(name)).op.points["M1"]
        densities.append(point.current / design.devices["M1"].w)
        gm_id.append(point.gm / point.current)
    assert max(densities) / min(densities) < 1.02
    assert gm_id[1] < gm_id[0] < gm_id[2]


@pytest.mark.parametrize("mirror, above", [((5.0, 1.0, 1), False), ((10.0, 2.0, 2), True)], ids=["5-1", "10-2"])
def test_dr7_mirror_length_sets_the_dc_gain(design, spec, models, own_case, mirror, above):
    w, l, fingers = mirror
    shape = {"w": w, "l": l, "fingers": fingers}
    prediction = predict.predict_corner(resized(design, M3=shape, M4=shape), models, spec.corner("ss_3v0_125c"))
    gain = prediction.rows["dc_gain"]
    side = "above" if above else "below"
    own_case(f"dr7-mirror-{w:g}-{l:g}", (gain > 70) is above,
             f"a {w:g}/{l:g} um mirror predicts {gain:.2f} dB at ss_3v0_125c, expected {side} 70 dB")


def test_dr9_m5_headroom_at_ss_cold_is_unmet(design, spec, models):
    prediction = predict.predict_corner(design, models, spec.corner("ss_3v0_m40c"))
    assert prediction.headroom["M5"] < predict.SATURATION_MARGIN
    assert not report.headroom_met(prediction.headroom)


def test_dr9_m5_headroom_is_met_at_tt(design, spec, models):
    prediction = predict.predict_corner(design, models, spec.corner("tt"))
    assert prediction.headroom["M5"] > predict.SATURATION_MARGIN


# command
def run(capsys, *argv):
    code = report.main(list(argv))
    return code, capsys.readouterr()


def test_command_prints_every_corner(root, capsys):
    code, output = run(capsys, "--no-faults")
    assert code == 0
    assert "ss_3v0_125c" in output.out and "worst corner" in output.out


def fails_in_one_line(capsys, argv, message):
    code, output = run(capsys, *argv)
    assert code == 2
    assert message in output.err
    assert len(output.err.strip().splitlines()) == 1


@pytest.mark.parametrize(
    "change, message",
    [
        (None, "file not found"),
        (("kit = ", "kit == "), "not valid TOML"),
        (('model = "sg13_hv_nmos"', 'model = "sg13_lv_nmos"'), "unknown device model 'sg13_lv_nmos'"),
        (('kit = "ihp-sg13g2"', 'kit = "nokit"'), "unknown kit 'nokit'"),
    ],
    ids=["missing", "garbled", "model", "kit"],
)
def test_bad_sizing_fails_in_one_line(root, tmp_path, capsys, change, message):
    path = tmp_path / "sizing.toml"
    if change is not None:
        path.write_text((root / REAL).read_text().replace(*change, 1))
    fails_in_one_line(capsys, [str(path)], message)


def copied_limits(folder, change):
    """signoff/ota.toml and the specification it includes, copied under folder with change made in the first that holds it."""
    signoff = folder / "signoff"
    signoff.mkdir()
    texts = {name: (ROOT / "signoff" / name).read_text() for name in ("ota.toml", "ota.limits.toml")}
    if change is not None:
        name = next(name for name, text in texts.items() if change[0] in text)
        texts[name] = texts[name].replace(*change, 1)
    for name, text in texts.items():
        (signoff / name).write_text(text)
    return signoff / "ota.toml"


@pytest.mark.parametrize(
    "change, message",
    [
        (("[[spec]]", "[[spec]"), "not valid TOML"),
        (('name = "iq"', 'name = "noise"'), "binding row 'noise' has no prediction"),
        (('kit = "ihp-sg13g2"', 'kit = "nokit"'), "unknown kit 'nokit'"),
        (('include = "signoff/ota.limits.toml"', 'include = "signoff/none.toml"'), "file not found"),
    ],
    ids=["garbled", "unknown_row", "kit", "include_missing"],
)
def test_bad_limits_fail_in_one_line(root, tmp_path, capsys, change, message):
    fails_in_one_line(capsys, ["--limits", str(copied_limits(tmp_path, change)), "--no-faults"], message)


def test_missing_limits_fail_in_one_line(root, tmp_path, capsys):
    fails_in_one_line(capsys, ["--limits", str(tmp_path / "ota.toml"), "--no-faults"], "file not found")


def test_missing_tables_fail_in_one_line(root, tmp_path, capsys):
    fails_in_one_line(capsys, ["--tables", str(tmp_path)], "table not found")


def test_finger_width_outside_the_tables_fails(design, spec, models):
    odd = resized(design, M6={"w": 140.0, "fingers": 20})
    with pytest.raises(PredictError, match="finger width 7 um is not one of the swept finger widths"):
        predict.predict_corner(odd, models, spec.corner("tt"))


# the search's screen
@pytest.mark.parametrize("corner", ["tt", "ff_3v0_m40c", "ss_3v0_125c"])
def test_screen_gives_the_figures_of_the_full_sweep(design, spec, models, corner):
    model = predict.CornerModel(design, models, spec.corner(corner))
    rz = np.array([1e3, 2e3, 4e3, 6e3, 2e4])
    cc = np.array([1.5e-12, 2e-12, 3e-12, 2e-12, 1e-12])
    screened = model.loops(rz, cc)
    for number in range(len(rz)):
        network = predict.build_network(model.op, rz[number], cc[number], "loop")
        full = predict.loop_figures(predict.FREQUENCIES, predict.tian_loop(network, predict.FREQUENCIES))
        assert screened[:, number] == pytest.approx([full.dc_gain, full.ugf, full.phase_margin], rel=1e-9)


def test_screen_marks_a_loop_without_crossing(design, spec, models):
    model = predict.CornerModel(design, models, spec.corner("tt"))
    # 10 mF of C_C puts the crossing below the 1 Hz start of the sweep
    screened = model.loops(np.array([1e3, 1e3]), np.array([2e-12, 1e-2]))
    assert np.isfinite(screened[:, 0]).all()
    assert np.isnan(screened[1:, 1]).all()


def test_screen_dc_gain_is_the_loop_gain_at_the_first_frequency(design, spec, models):
    model = predict.CornerModel(design, models, spec.corner("ss_3v0_125c"))
    assert model.dc_gain() == pytest.approx(predict.predict_corner(design, models, spec.corner("ss_3v0_125c")).rows["dc_gain"], abs=1e-4)


def test_hd3_is_worked_once_per_passive_pair(design, spec, models, monkeypatch):
    model = predict.CornerModel(design, models, spec.corner("tt"))
    calls = []
    original = predict.hd3_terms
    monkeypatch.setattr(predict, "hd3_terms", lambda *args, **options: calls.append(args) or original(*args, **options))
    first = model.hd3(2e3, 2e-12)
    first["total"] = 0.0
    assert model.hd3(2e3, 2e-12)["total"] > 0
    model.hd3(3e3, 2e-12)
    assert len(calls) == 2


# wiring from the layout

N1_WIRING_F = 100e-15


def node_capacitances(points):
    """Every capacitance on n1 and on OUT, the 10 pF load included, as a hand calculation takes them."""
    n1 = points["M6"].cgg + points["M6"].cgsol + points["M6"].cgdol
    n1 += sum(points[name].cdd + points[name].cjd + points[name].cgdol for name in ("M2", "M4"))
    out = predict.LOAD_F + sum(points[name].cdd + points[name].cjd + points[name].cgdol for name in ("M6", "M7"))
    return n1, out


def test_wiring_on_n1_costs_the_phase_margin_of_the_moved_poles(design, spec, models):
    model = predict.CornerModel(design, models, spec.corner("tt"))
    rz, cc = model.passive_values(design.rz, design.cc)

    def loop(wiring):
        network = predict.build_network(model.op, rz, cc, "loop", wiring=wiring)
        return predict.loop_figures(predict.FREQUENCIES, predict.tian_loop(network, predict.FREQUENCIES))

    before = loop(predict.NO_WIRING)
    after = loop(predict.Wiring(ground={"n1": N1_WIRING_F}))
    drop = before.phase_margin - after.phase_margin

    # The lone p2 = gm6 C_C / (C1 C2 + C_C (C1 + C2)) gives 14 % less than the model, since
    # R_Z C1 puts the third pole near 150 MHz and the wiring moves it too; the pair of poles
    # of the stage with its nulling resistor (Allen and Holberg) takes both, the zero stays.
    c1, c2 = node_capacitances(model.op.points)
    gm6 = model.op.points["M6"].gm
    zero = 1 / (cc * (rz - 1 / gm6))

    def lag(ugf_mhz, c1):
        omega = 2 * math.pi * ugf_mhz * 1e6
        poles = np.roots([rz * c1 * c2 * cc, c1 * c2 + cc * (c1 + c2), gm6 * cc])
        return np.degrees(np.sum(np.angle(1 - 1j * omega / poles)) - math.atan(omega / zero))

    hand = lag(after.ugf, c1 + N1_WIRING_F) - lag(before.ugf, c1)
    print(f"C1 {c1 * 1e15:.1f} fF, C2 {c2 * 1e15:.1f} fF, gm6 {gm6 * 1e3:.3f} mS, R_Z {rz:.0f} Ohm, C_C {cc * 1e12:.3f} pF,"
          f" zero {zero / (2 * math.pi * 1e6):.1f} MHz; UGF {before.ugf:.3f} to {after.ugf:.3f} MHz;"
          f" phase margin {before.phase_margin:.3f} to {after.phase_margin:.3f} deg, {drop:.3f} deg against {hand:.3f} by hand")
    assert 0.3 < drop < 2.0
    assert drop == pytest.approx(hand, rel=0.10)


def test_wiring_to_ground_on_n1_moves_no_operating_point(design, spec, models):
    model = predict.CornerModel(design, models, spec.corner("tt"))
    rz, cc = model.passive_values(design.rz, design.cc)
    network = predict.build_network(model.op, rz, cc, "loop", wiring=predict.Wiring(ground={"n1": N1_WIRING_F}))
    bare = predict.build_network(model.op, rz, cc, "loop")
    index = network.index["n1"]
    assert np.array_equal(network.g, bare.g)
    assert network.c[index, index] - bare.c[index, index] == pytest.approx(N1_WIRING_F, rel=1e-12)
    assert np.count_nonzero(network.c - bare.c) == 1
