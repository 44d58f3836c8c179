import numpy as np
import pytest

from truslew import gmid, pointcheck, spice
from truslew.pointcheck import Row
from truslew.spice import SpiceError

TABLE = {"id_w": 1.0, "gm_gds": 1.0, "ft": 1.0}
NMOS_TABLE = "build/tables/sg13_hv_nmos_tt/table.npy"
CASE = "tables-point-sg13_hv_nmos-w5-ng2"


# tolerance edge
@pytest.mark.parametrize(
    "value, passed",
    [(1.0101, False), (1.0099, True), (0.9899, False), (0.9901, True)],
    ids=["above_outside", "above_inside", "below_outside", "below_inside"],
)
def test_compare_at_one_percent(value, passed):
    rows = pointcheck.compare(TABLE, {name: value for name in TABLE})
    assert [row.quantity for row in rows] == ["id_w", "gm_gds", "ft"]
    assert all(row.passed is passed for row in rows)
    assert rows[0].error == pytest.approx(abs(value - 1.0))


def test_tolerance_per_quantity():
    rows = pointcheck.compare(TABLE, {"id_w": 1.0, "gm_gds": 1.015, "ft": 1.0}, {"id_w": 0.01, "gm_gds": 0.02, "ft": 0.01})
    assert all(row.passed for row in rows)
    rows = pointcheck.compare(TABLE, {"id_w": 1.0, "gm_gds": 1.015, "ft": 1.0})
    assert [row.passed for row in rows] == [True, False, True]


@pytest.mark.parametrize("vds, gds_tolerance", [(1.0, 0.01), (0.9, 0.02), (3.6, 0.01)])
def test_gm_gds_gets_two_percent_between_vds_grid_lines(root, vds, gds_tolerance):
    table = gmid.load("tests/cases/gmid_excerpt", "sg13_hv_nmos", "tt")
    table.grid["vds"] = np.array([0.3, 1.0, 3.6])
    limits = pointcheck.tolerances(table, pointcheck.Case(20.0, 2, 1.0, vds))
    assert limits == {"id_w": 0.01, "gm_gds": gds_tolerance, "ft": 0.01}


@pytest.mark.parametrize(
    "case, name",
    [
        (pointcheck.Case(5.0, 2, 1.0, 1.0), "tables-point-sg13_hv_nmos-w5-ng2"),
        (pointcheck.Case(20.0, 2, 1.0, 0.9), "tables-point-sg13_hv_nmos-w20-ng2-vds0.9"),
        (pointcheck.Case(20.0, 2, 2.5, 1.0), "tables-point-sg13_hv_nmos-w20-ng2-l2.5"),
    ],
)
def test_case_names(case, name):
    assert pointcheck.case_name("sg13_hv_nmos", case) == name


def test_every_finger_width_of_the_tables_is_checked():
    assert {case.finger_um for case in pointcheck.CASES} == {2.5, 5.0, 10.0}


def test_compare_refuses_a_zero_table_value():
    with pytest.raises(SpiceError):
        pointcheck.compare({**TABLE, "ft": 0.0}, TABLE)


@pytest.mark.parametrize("order", [1, -1], ids=["small_first", "large_first"])
def test_worst_picks_the_largest_error(order):
    rows = [Row("id_w", 1.0, 1.02, 0.02, False), Row("ft", 1.0, 1.09, 0.09, False)][::order]
    assert pointcheck.worst(rows).quantity == "ft"


def test_command_without_tables_exits_2(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("")
    code = pointcheck.main(["--tables", str(tmp_path), "--out", str(tmp_path / "check"), "--pending", str(pending)])
    assert code == 2
    assert "table not found" in capsys.readouterr().err


# ngspice output
GOOD = " d              vgs            ids            gm\n-1.0000000e+00  7.4540330e-01  1.3800968e-06  1.6561112e-05\n"


def test_op_output_is_read_by_name(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(GOOD)
    values = spice.read_columns(path, ("vgs", "ids", "gm"), rows=1)
    assert values["ids"][0] == pytest.approx(1.3800968e-06)


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no output"),
        ("", "empty output"),
        (GOOD.replace("1.3800968e-06", "1.38009#8e-06"), "not a number"),
        (GOOD.replace(" gm\n", " gds\n"), "missing"),
        (GOOD.replace("  1.6561112e-05", ""), "fields under a header"),
        (GOOD + GOOD.splitlines()[1] + "\n", "data rows"),
        (GOOD.replace("1.3800968e-06", "nan"), "not finite"),
    ],
    ids=["missing", "empty", "garbled", "column", "short", "extra", "nan"],
)
def test_bad_output_raises(tmp_path, text, message):
    path = tmp_path / "op.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        spice.read_columns(path, ("vgs", "ids", "gm"), rows=1)


def test_error_in_the_log_raises():
    log = "Circuit: * op\n\nError: Could not find library file cornerMOShv.lib\nngspice-45 done\n"
    with pytest.raises(SpiceError, match="Could not find library"):
        spice.check_log(log, "op.sp")


def test_target_outside_the_window_raises():
    with pytest.raises(SpiceError, match="not crossed"):
        pointcheck.find_crossing([0.5, 0.6, 0.7], [20.0, 18.0, 16.0], 12.0)
    with pytest.raises(SpiceError, match="below the target"):
        pointcheck.find_crossing([0.8, 0.9, 1.0], [10.0, 9.0, 8.0], 12.0)


def test_crossing_is_interpolated():
    assert pointcheck.find_crossing([0.70, 0.71, 0.72], [14.0, 13.0, 11.0], 12.0) == pytest.approx(0.715)


# This one runs ngspice and reads the swept tables, so `make tables` must come first.
def test_simulated_point_needs_tables_and_matches_at_20_um(root, tmp_path):
    if not (root / NMOS_TABLE).is_file():
        pytest.fail(f"{NMOS_TABLE} is missing, run `make tables` before `make test`")
    table = gmid.load("build/tables", "sg13_hv_nmos", "tt")
    expected = pointcheck.table_point(table, 12.0, 27, 1.0, 1.0, 0.0, 10.0)
    simulated = pointcheck.simulate_point(
        "sg13_hv_nmos", "tt", 20.0, 2, 1.0, 1.0, 12.0, tmp_path / "run", temp=27, expected_vgs=expected["vgs"]
    )
    assert simulated["gm_id"] == pytest.approx(12.0, rel=1e-3)
    rows = pointcheck.compare(expected, simulated)
    assert all(row.passed for row in rows), pointcheck.worst(rows)
