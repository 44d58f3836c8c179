import dataclasses
import math

import numpy as np
import pytest

from truslew import predict, sizing
from truslew.predict import PredictError

CHOSEN = "design/ota/sizing.toml"
FIRST_CUT = "tests/cases/sizing_first_cut.toml"
STEP = 2 * predict.INPUT_SPAN


def progress_of(pieces, span=predict.SLEW_SPAN, step=predict.SLEW_STEP):
    """Progress on the model's time grid from (duration in s, slope in V/us) pieces, held at the step's end."""
    time = np.arange(0.0, span, step)
    slope = np.zeros_like(time)
    start = 0.0
    for duration, vus in pieces:
        slope[(time >= start) & (time < start + duration)] = vus * 1e6 / STEP
        start += duration
    slope[time >= start] = pieces[-1][1] * 1e6 / STEP
    progress = np.minimum(np.concatenate([[0.0], np.cumsum(slope[:-1]) * step]), 1.0)
    return time, progress


# the model's own reading of its trajectory, as the bench reads an edge

@pytest.mark.parametrize("phase", [4.8, 5.2])
def test_the_phase_of_a_stalled_edge_is_its_later_slope(phase):
    time, progress = progress_of([(35e-9, 15.0), (10e-9, 0.0), (1e-6, phase)])
    average, found = predict.edge_figures(time, progress)
    assert found == pytest.approx(phase, rel=0.01)
    assert average > phase


def test_an_edge_inside_40_ns_reads_its_average():
    time, progress = progress_of([(1e-6, 30.0)])
    average, found = predict.edge_figures(time, progress)
    assert found == average == pytest.approx(30.0, rel=0.02)


def test_an_edge_that_never_reaches_80_percent_fails():
    time, progress = progress_of([(1e-6, 0.0)])
    with pytest.raises(PredictError, match="does not reach 80%"):
        predict.edge_figures(time, progress)


# the charge line

def test_a_charge_line_that_falls_back_is_held_at_its_highest_charge():
    # the dip from 1 to 0.5 pC pays for nothing, so x = 0.5 comes as soon as x = 0.25
    x = np.linspace(0.0, 1.0, 5)
    line = predict.SlewLine(True, x, np.array([0.0, 1.0, 0.5, 2.0, 3.0]) * 1e-12, np.full(5, 20e-6), np.zeros(5), 1e-12)
    times = line.times(0.0, 1e-12)
    assert np.all(np.diff(times) > 0)
    assert times[2] - times[1] < 1e-3 * (times[-1] - times[0])
    assert times[-1] - times[0] == pytest.approx(150e-9, rel=2e-3)


@pytest.mark.parametrize("charge, current", [([0.0, 1.0, math.nan, 2.0, 3.0], 20e-6), ([0.0, 1.0, 2.0, 3.0, 4.0], 0.0)],
                         ids=["nan_charge", "no_current"])
def test_a_garbled_charge_line_fails(charge, current):
    x = np.linspace(0.0, 1.0, 5)
    line = predict.SlewLine(True, x, np.array(charge) * 1e-12, np.full(5, current), np.zeros(5), 1e-12)
    with pytest.raises(PredictError, match="not finite or its tail current not positive"):
        line.times(0.0, 1e-12)


def test_a_straight_line_takes_charge_over_current():
    # 2 pC over 20 uA is 100 ns, whatever R_Z is where no current flows in C_C
    x = np.linspace(0.0, 1.0, 5)
    line = predict.SlewLine(True, x, x * 2e-12, np.full(5, 20e-6), np.zeros(5), 1e-12)
    assert line.times(5e3, 2e-12)[-1] == pytest.approx(100e-9, rel=2e-3)


# the least of the pair's line and the output stage

@pytest.fixture(scope="module")
def tt(models):
    from pathlib import Path

    from truslew import limits

    root = Path(__file__).resolve().parents[1]
    design = sizing.load(root / CHOSEN)
    model = predict.CornerModel(design, models, limits.load(root / "signoff/ota.toml").corner("tt"))
    rz, cc = model.passive_values(design.rz, design.cc)
    return model, rz, cc


@pytest.mark.parametrize("m7, m6", [(1.0, 2.0), (2.0, 1.0)], ids=["m7_least", "m6_least"])
def test_each_edge_takes_its_output_stage_limit_where_that_is_least(tt, monkeypatch, m7, m6):
    model, rz, cc = tt
    monkeypatch.setattr(predict, "slew_limits", lambda devices, op, cc_farad, load_f=predict.LOAD_F: (m7, m6))
    found = predict.slew_rates(model.devices, model.op, model.slew_lines(cc), rz, cc, 15.0)
    for row, limit in (("slew_rise", m7), ("slew_rise_phase", m7), ("slew_fall", m6), ("slew_fall_phase", m6)):
        assert found[row] == pytest.approx(limit, rel=1e-9)


def test_each_edge_takes_the_pair_where_that_is_least(tt):
    model, rz, cc = tt
    found = model.slew(rz, cc, 15.0)
    assert found["slew_rise_phase"] < 0.9 * found["m7_limit"]
    assert found["slew_fall_phase"] < 0.9 * found["m6_limit"]


@pytest.mark.parametrize("ugf", [math.nan, 0.0, -1.0])
def test_the_rising_edge_needs_a_ugf(tt, ugf):
    model, rz, cc = tt
    with pytest.raises(PredictError, match="needs a UGF"):
        model.slew(rz, cc, ugf)


def test_an_output_stage_that_cannot_drive_the_load_fails(tt, monkeypatch):
    model, rz, cc = tt
    monkeypatch.setattr(predict, "slew_limits", lambda devices, op, cc_farad, load_f=predict.LOAD_F: (-1.0, 5.0))
    with pytest.raises(PredictError, match="cannot drive the load"):
        model.slew(rz, cc, 15.0)


# the screen's bound

@pytest.mark.parametrize("path", [CHOSEN, FIRST_CUT])
@pytest.mark.parametrize("corner", ["tt", "ss_3v0_125c", "ff_3v0_m40c", "ss_3v0_m40c"])
def test_the_screen_bound_lies_above_the_full_model(root, spec, models, path, corner):
    design = sizing.load(path)
    prediction = predict.predict_corner(design, models, spec.corner(corner))
    model = predict.CornerModel(design, models, spec.corner(corner))
    bounds = predict.slew_bounds(model.devices, prediction.op, prediction.cc_farad)
    for row in ("slew_rise_phase", "slew_fall_phase"):
        assert prediction.rows[row] < float(bounds[row])


@pytest.mark.parametrize("length", [0.4, 4.0])
def test_a_pair_of_another_length_predicts_its_edges(root, spec, models, length):
    # a short pair once swung n1 from one iteration of the charge line to the next
    design = sizing.load(CHOSEN)
    devices = {name: dataclasses.replace(mos, l=length) if name in ("M1", "M2") else mos
               for name, mos in design.devices.items()}
    changed = dataclasses.replace(design, devices=devices)
    for corner in ("tt", "ss_3v0_125c", "ff_3v0_m40c"):
        rows = predict.predict_corner(changed, models, spec.corner(corner)).rows
        assert all(1.0 < rows[row] < 30.0 for row in predict.SLEW_ROWS)
