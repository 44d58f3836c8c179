import math
import re

import numpy as np
import pytest

from truslew import gmid
from truslew.gmid import TableError

EXCERPT = "tests/cases/gmid_excerpt"
SHORTEST_UM = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.4}

# between the excerpt's grid lines in L and VDS, on a grid line of VSB
POINT = {"temp": 27, "l_um": 1.4, "vds": 0.6, "vsb": 0, "finger_um": 10.0}

# Steps past an edge are far above the loader's tolerance of 1e-9 and far below any grid spacing.
STEP = 1e-6


@pytest.fixture(params=gmid.DEVICES)
def device(request):
    return request.param


@pytest.fixture
def table(root, device):
    return gmid.load(EXCERPT, device, "tt")


@pytest.fixture
def curve(table):
    return table.curve(**POINT)


def excerpt_lines(root, device):
    return (root / EXCERPT / f"{device}_tt" / "table.dat").read_text().splitlines()


def data_indices(lines):
    return [index for index, line in enumerate(lines) if not line.startswith(("#", "v-sweep"))]


def write_table(folder, lines):
    path = folder / "broken_tt" / "table.dat"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# excerpt grid
def test_excerpt_holds_its_grid(table, device):
    assert table.device == device
    assert table.corner == "tt"
    assert table.widths_um == pytest.approx([2.5, 10])
    assert table.grid["temp"].tolist() == [27, 125]
    assert table.lengths_um == pytest.approx([SHORTEST_UM[device], 1, 2])
    assert table.grid["vds"] == pytest.approx([0.3, 1.0])
    assert table.grid["vsb"].tolist() == [0, 1]
    assert table.grid["vgs"] == pytest.approx(np.arange(91) * 0.02, abs=1e-9)


def test_excerpt_values_fill_the_grid(table):
    assert table.values["id"].shape == (2, 2, 3, 2, 2, 91)
    assert np.all(table.values["id"] > 0)


# lookups inside the grid
def test_gm_id_lookup_between_grid_points(table):
    density = table.by_gm_id(12, "id_w", **POINT)
    assert math.isfinite(density)
    assert density > 0


def test_density_lookup_between_grid_points(table):
    gm_id = table.by_density(1e-7, "gm_id", **POINT)
    assert 1 < gm_id < table.max_gm_id(**POINT)


def test_density_lookup_at_grid_vgs_returns_the_table_row(table):
    # L, VDS and VSB on grid lines, so the curve is one row of the table
    row = table.values["id"][1, 1, 1, 0, 1, 40] / 10
    vgs = table.by_density(row, "vgs", temp=125, l_um=1, vds=0.3, vsb=1, finger_um=10)
    assert vgs == pytest.approx(0.8, abs=1e-9)


# grid edges
def grid_edges(table, axis):
    grid = table.lengths_um if axis == "L" else table.grid[axis.lower()]
    return float(grid[0]), float(grid[-1])


ARGUMENTS = {"L": "l_um", "VDS": "vds", "VSB": "vsb"}


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("axis", ARGUMENTS)
def test_lookup_past_grid_edge_fails(table, axis, side):
    low, high = grid_edges(table, axis)
    value = low - STEP if side == "below" else high + STEP
    with pytest.raises(TableError, match=rf"{axis} = \S+ (um|V) is outside the swept range"):
        table.by_gm_id(10, "id_w", **{**POINT, ARGUMENTS[axis]: value})


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("axis", ARGUMENTS)
def test_lookup_at_grid_edge_passes(table, axis, side):
    low, high = grid_edges(table, axis)
    value = low if side == "low" else high
    assert table.by_gm_id(10, "id_w", **{**POINT, ARGUMENTS[axis]: value}) > 0


# VSB grid lines
# Values of the excerpt at gm/ID = 12 and POINT, as read before VSB was held to its grid lines
ON_GRID_LINE = {
    ("sg13_hv_nmos", 0): {"id_w": 5.956030593952484e-07, "ft": 321225141.2536482, "gm_gds": 94.8575373384198,
                          "vgs": 0.7228331282815573},
    ("sg13_hv_nmos", 1): {"id_w": 6.414400953765766e-07, "ft": 351158738.6818035, "gm_gds": 82.14553367556192,
                          "vgs": 0.9822865369668813},
    ("sg13_hv_pmos", 0): {"id_w": 1.8565102405399108e-07, "ft": 91840980.11626495, "gm_gds": 659.3992779081539,
                          "vgs": 0.75360565182517},
    ("sg13_hv_pmos", 1): {"id_w": 1.8862846288271516e-07, "ft": 94828447.34051394, "gm_gds": 513.8528944202577,
                          "vgs": 1.1674429861789757},
}


@pytest.mark.parametrize("vsb", [0.2, 0.5, 0.999])
def test_vsb_between_grid_lines_fails(table, vsb):
    expected = (f"{table.path}: VSB = {vsb:g} V lies between the grid lines 0 and 1 V,"
                " and the tables hold VSB only on their grid lines")
    with pytest.raises(TableError) as error:
        table.curve(**{**POINT, "vsb": vsb})
    assert str(error.value) == expected


@pytest.mark.parametrize("vsb", [0, 1])
def test_vsb_on_a_grid_line_reads_as_before(table, device, vsb):
    curve = table.curve(**{**POINT, "vsb": vsb})
    for name, value in ON_GRID_LINE[(device, vsb)].items():
        assert curve.by_gm_id(12, name) == pytest.approx(value, rel=1e-12), name


@pytest.mark.parametrize("vsb, line", [(1e-10, 0), (-1e-10, 0), (1 - 1e-10, 1), (1 + 1e-10, 1)])
def test_vsb_within_tolerance_of_a_grid_line_reads_that_line(table, vsb, line):
    near = table.curve(**{**POINT, "vsb": vsb})
    exact = table.curve(**{**POINT, "vsb": line})
    for name in gmid.MEASURED:
        assert np.array_equal(near.values[name], exact.values[name]), name


@pytest.mark.parametrize("vsb", [-0.2, 1.2])
def test_vsb_outside_the_grid_fails(table, vsb):
    with pytest.raises(TableError, match=rf"VSB = {vsb:g} V is outside the swept range 0 to 1 V"):
        table.curve(**{**POINT, "vsb": vsb})


def test_excerpt_top_length_is_2_um(table):
    with pytest.raises(TableError, match="L = 2.1 um"):
        table.curve(27, 2.1, 0.6, 0, 10)


@pytest.mark.parametrize("temp", [26, 27.001, 27.5, -40, 124, 124.999, 125.001])
def test_unswept_temperature_fails(table, temp):
    with pytest.raises(TableError, match=rf"temperature {temp:g} C is not one of the swept temperatures 27, 125"):
        table.curve(temp, 1.4, 0.6, 0, 10)


@pytest.mark.parametrize("temp", [27, 125])
def test_swept_temperature_passes(table, temp):
    assert table.max_gm_id(temp, 1.4, 0.6, 0, 10) > 0


def test_gm_id_above_the_peak_fails(curve):
    with pytest.raises(TableError, match=r"gm/ID = \S+ is outside the swept range"):
        curve.by_gm_id(curve.max_gm_id() * (1 + STEP), "vgs")


def test_gm_id_below_the_strong_branch_fails(curve):
    lowest = float(curve.quantity("gm_id")[-1])
    with pytest.raises(TableError, match=r"gm/ID = \S+ is outside the swept range"):
        curve.by_gm_id(lowest * (1 - STEP), "vgs")


def clean_gm_id(curve):
    return np.where(curve.clean, curve.quantity("gm_id"), -np.inf)


def test_gm_id_at_the_peak_passes(curve):
    peak = int(np.argmax(clean_gm_id(curve)))
    assert curve.by_gm_id(curve.max_gm_id(), "vgs") == pytest.approx(curve.values["vgs"][peak])


def test_gm_id_at_the_top_of_the_sweep_passes(curve):
    assert curve.by_gm_id(float(curve.quantity("gm_id")[-1]), "vgs") == pytest.approx(1.8)


def test_density_above_the_sweep_fails(curve):
    highest = float(curve.quantity("id_w")[-1])
    with pytest.raises(TableError, match=r"ID/W = \S+ A/um is outside the swept range"):
        curve.by_density(highest * (1 + STEP), "vgs")


def test_density_below_the_sweep_fails(curve):
    lowest = float(curve.quantity("id_w")[curve.clean][0])
    with pytest.raises(TableError, match=r"ID/W = \S+ A/um is outside the swept range"):
        curve.by_density(lowest * (1 - STEP), "vgs")


@pytest.mark.parametrize("end", ["bottom", "top"])
def test_density_at_the_sweep_ends_passes(curve, end):
    index = int(np.flatnonzero(curve.clean)[0 if end == "bottom" else -1])
    density = float(curve.quantity("id_w")[index])
    assert curve.by_density(density, "vgs") == pytest.approx(curve.values["vgs"][index], abs=1e-9)


def test_leakage_below_the_clean_part_is_left_out(curve):
    # the clean part starts at VGS = 0 for the NMOS and a few steps up for the PMOS
    first = int(np.flatnonzero(curve.clean)[0])
    assert np.all(curve.clean[first:])
    assert curve.values["vgs"][first] < 0.1


@pytest.mark.parametrize("value", [0.0, -1e-7, math.nan])
def test_density_that_is_not_positive_fails(curve, value):
    with pytest.raises(TableError, match="ID/W"):
        curve.by_density(value, "vgs")


# consistency
@pytest.mark.parametrize("gm_id", [4, 8, 12, 16, 20])
def test_gm_id_and_density_lookups_invert_each_other(table, gm_id):
    density = table.by_gm_id(gm_id, "id_w", **POINT)
    assert table.by_density(density, "gm_id", **POINT) == pytest.approx(gm_id, rel=0.005)


@pytest.mark.parametrize("density", [1e-9, 1e-8, 1e-7])
def test_gm_id_falls_with_temperature_at_fixed_density(table, density):
    cold = table.by_density(density, "gm_id", **{**POINT, "temp": 27})
    hot = table.by_density(density, "gm_id", **{**POINT, "temp": 125})
    assert hot < cold


# largest and smallest values
@pytest.mark.parametrize("values, expected", [([1, 3], (1, 3)), ([3, 1], (0, 3)), ([-2, -5, -1], (2, -1))])
def test_largest_finds_index_and_value(values, expected):
    assert gmid.largest(values) == expected


@pytest.mark.parametrize("values", [[], [1, math.nan], [math.inf, 2]])
def test_largest_refuses_empty_or_non_finite(values):
    with pytest.raises(TableError):
        gmid.largest(values)


def test_max_gm_id_is_the_largest_on_the_strong_branch(curve):
    gm_id = curve.quantity("gm_id")
    peak = int(np.argmax(clean_gm_id(curve)))
    assert curve.max_gm_id() == pytest.approx(float(np.max(gm_id[peak:])))
    assert np.all(np.diff(gm_id[peak:]) < 0)


# Synthetic table with a known gm/ID peak at VGS = 0.6 V. The peak is 25 S/A at
# 27 C and 20 S/A at 125 C, so a mix-up of temperatures shows.
SYNTHETIC_VGS = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2)
SYNTHETIC_GM_ID = (10, 20, 25, 15, 8, 4)
SYNTHETIC_SCALE = {27: 1.0, 125: 0.8}


def synthetic_rows():
    rows = []
    for temp, scale in SYNTHETIC_SCALE.items():
        for length in (1e-6, 2e-6):
            for vds in (0.3, 1.0):
                for vsb in (0, 1):
                    for step, (vgs, gm_id) in enumerate(zip(SYNTHETIC_VGS, SYNTHETIC_GM_ID)):
                        current = 1e-9 * 10**step * 1e-6 / length
                        gm = scale * gm_id * current
                        measured = [current, gm, 1e-3 * gm, 0.2 * gm, 1e-14, 7e-15, 3e-15, 2e-15, 1e-15,
                                    4e-16, 4e-16, 2e-15, 2e-15, 0.5, 0.1]
                        grid = [vgs, vgs, 10e-6, temp, length, vds, vsb]
                        rows.append(" ".join(f"{value:.8g}" for value in [*grid, *measured]))
    return rows


@pytest.fixture(params=["forward", "reversed"])
def synthetic(tmp_path, request):
    rows = synthetic_rows()
    if request.param == "reversed":
        rows.reverse()
    path = tmp_path / "synthetic.dat"
    path.write_text("\n".join(["v-sweep " + " ".join(gmid.COLUMNS), *rows]) + "\n")
    return gmid.read(path)


@pytest.mark.parametrize("temp, peak", list(zip(SYNTHETIC_SCALE, (25, 20))))
def test_synthetic_max_gm_id_in_either_row_order(synthetic, temp, peak):
    assert synthetic.max_gm_id(temp, 1.5, 0.5, 1, 10) == pytest.approx(peak)


def test_synthetic_peak_vgs_in_either_row_order(synthetic):
    assert synthetic.by_gm_id(25, "vgs", 27, 1, 0.3, 0, 10) == pytest.approx(0.6)


def test_synthetic_lookup_stays_on_the_strong_branch(synthetic):
    # 20 S/A is reached at 0.4 V in weak inversion and at 0.7 V on the strong side
    assert synthetic.by_gm_id(20, "vgs", 27, 1, 0.3, 0, 10) == pytest.approx(0.7)


# broken tables
def test_missing_table_names_the_file(tmp_path):
    expected = re.escape(str(gmid.table_path(tmp_path, "sg13_hv_nmos", "tt")))
    with pytest.raises(TableError, match=f"{expected}: table not found"):
        gmid.load(tmp_path, "sg13_hv_nmos", "tt")


def test_truncated_table_is_incomplete(root, device, tmp_path):
    lines = excerpt_lines(root, device)
    dropped = set(data_indices(lines)[-10:])
    path = write_table(tmp_path, [line for index, line in enumerate(lines) if index not in dropped])
    with pytest.raises(TableError, match=re.escape(str(path)) + ".*incomplete"):
        gmid.read(path)


@pytest.mark.parametrize("column", gmid.COLUMNS)
def test_nan_names_file_and_column(root, tmp_path, column):
    lines = excerpt_lines(root, "sg13_hv_nmos")
    index = data_indices(lines)[500]
    fields = lines[index].split()
    fields[gmid.COLUMNS.index(column) + 1] = "nan"
    lines[index] = " ".join(fields)
    path = write_table(tmp_path, lines)
    with pytest.raises(TableError, match=re.escape(str(path)) + f": column {column} is not a number"):
        gmid.read(path)


def replace_field(fields):
    return [*fields[:7], "gm", *fields[8:]]


def drop_field(fields):
    return fields[:-1]


def extra_field(fields):
    return [*fields, "0"]


@pytest.mark.parametrize("garble", [replace_field, drop_field, extra_field])
def test_garbled_line_names_file_and_line(root, tmp_path, garble):
    lines = excerpt_lines(root, "sg13_hv_pmos")
    index = data_indices(lines)[123]
    lines[index] = " ".join(garble(lines[index].split()))
    path = write_table(tmp_path, lines)
    with pytest.raises(TableError, match=re.escape(f"{path}:{index + 1}: ")):
        gmid.read(path)


def test_comment_lines_are_skipped(root, tmp_path):
    lines = excerpt_lines(root, "sg13_hv_nmos")
    lines.insert(data_indices(lines)[10], "#no space after the mark 1 2 3")
    table = gmid.read(write_table(tmp_path, lines))
    assert table.values["id"].size == 2 * 2 * 3 * 2 * 2 * 91


@pytest.mark.parametrize("device, corner, message", [
    ("sg13_lv_nmos", "tt", "unknown device 'sg13_lv_nmos'"),
    ("sg13_hv_nmos", "typical", "unknown corner 'typical'"),
])
def test_unknown_device_or_corner_fails(root, device, corner, message):
    with pytest.raises(TableError, match=message):
        gmid.load(EXCERPT, device, corner)


@pytest.mark.parametrize("lookup", ["by_gm_id", "by_density"])
def test_unknown_quantity_fails(table, lookup):
    value = 10 if lookup == "by_gm_id" else 1e-7
    with pytest.raises(TableError, match="unknown quantity 'gain'"):
        getattr(table, lookup)(value, "gain", **POINT)


# finger widths
def test_each_width_is_its_own_curve(table):
    narrow = table.by_gm_id(12, "id_w", **{**POINT, "finger_um": 2.5})
    wide = table.by_gm_id(12, "id_w", **POINT)
    assert narrow != pytest.approx(wide, rel=1e-3)


@pytest.mark.parametrize("finger_um", [5.0, 2.4, 10.001, 20.0])
def test_unswept_finger_width_fails(table, finger_um):
    with pytest.raises(TableError, match=rf"finger width {finger_um:g} um is not one of the swept finger widths 2.5, 10 um"):
        table.curve(27, 1.4, 0.6, 0, finger_um)


# interpolation weights
def test_lagrange_weights_are_exact_on_a_grid_line():
    grid = np.array([0.1, 0.2, 0.4, 0.8, 1.6])
    nodes, weights = gmid.lagrange_weights(grid, 0.4)
    assert weights[list(nodes).index(2)] == pytest.approx(1.0)
    assert np.sum(np.abs(weights)) == pytest.approx(1.0)


@pytest.mark.parametrize("value", [0.15, 0.5, 1.5])
def test_lagrange_weights_follow_a_cubic(value):
    grid = np.array([0.1, 0.2, 0.4, 0.8, 1.6])
    nodes, weights = gmid.lagrange_weights(grid, value)
    cubic = lambda x: 2 - x + 3 * x**2 - 0.5 * x**3  # noqa: E731
    assert len(nodes) == 4
    assert np.dot(weights, cubic(grid[nodes])) == pytest.approx(cubic(value))


def test_two_grid_lines_interpolate_linearly():
    nodes, weights = gmid.lagrange_weights(np.array([0.3, 1.0]), 0.65)
    assert list(nodes) == [0, 1]
    assert weights == pytest.approx([0.5, 0.5])


# packed tables
def raw_plot(names, rows):
    header = [
        "Title: * test",
        "Plotname: DC transfer characteristic",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
        *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)),
        "Binary:",
    ]
    return ("\n".join(header) + "\n").encode() + np.array(rows, dtype="<f8").tobytes()


def synthetic_raw(rows):
    names = ["v(v-sweep)", *(f"v({name})" for name in gmid.COLUMNS)]
    plots = []
    for index in range(0, len(rows), len(SYNTHETIC_VGS)):
        block = [[float(value) for value in row.split()] for row in rows[index:index + len(SYNTHETIC_VGS)]]
        plots.append(raw_plot(names, block))
    return b"".join(plots)


@pytest.fixture
def packed(tmp_path):
    raw = tmp_path / "table.raw"
    raw.write_bytes(synthetic_raw(synthetic_rows()))
    folder = tmp_path / "sg13_hv_nmos_tt"
    folder.mkdir()
    gmid.pack(raw, folder / "table.npy", folder / "grid.json", "sg13_hv_nmos", "tt")
    return folder


def test_pack_round_trip(tmp_path, packed):
    table = gmid.load(tmp_path, "sg13_hv_nmos", "tt")
    assert table.data.shape == (1, 2, 2, 2, 2, 6, len(gmid.MEASURED))
    assert table.max_gm_id(125, 1.5, 0.5, 1, 10) == pytest.approx(20)


def test_cut_rawfile_fails(tmp_path):
    raw = tmp_path / "table.raw"
    raw.write_bytes(synthetic_raw(synthetic_rows())[:-8])
    with pytest.raises(TableError, match="cut short"):
        gmid.read_raw(raw)


def test_rawfile_with_other_columns_fails(tmp_path):
    raw = tmp_path / "table.raw"
    raw.write_bytes(raw_plot(["v(v-sweep)", "v(vgs)", "i(id)"], [[0, 0, 1e-9]]))
    with pytest.raises(TableError, match="expected vgs w temp"):
        gmid.pack(raw, tmp_path / "table.npy", tmp_path / "grid.json", "sg13_hv_nmos", "tt")


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(TableError, match="rawfile not found"):
        gmid.read_raw(tmp_path / "table.raw")


def test_packed_table_without_its_grid_fails(tmp_path, packed):
    (packed / "grid.json").unlink()
    with pytest.raises(TableError, match="grid not found"):
        gmid.load(tmp_path, "sg13_hv_nmos", "tt")


def test_packed_table_of_another_device_fails(tmp_path, packed):
    packed.rename(tmp_path / "sg13_hv_pmos_tt")
    with pytest.raises(TableError, match="holds sg13_hv_nmos tt, expected sg13_hv_pmos tt"):
        gmid.load(tmp_path, "sg13_hv_pmos", "tt")


def test_packed_table_of_the_wrong_shape_fails(tmp_path, packed):
    np.save(packed / "table.npy", np.zeros((1, 2, 3)))
    with pytest.raises(TableError, match="does not match the grid"):
        gmid.load(tmp_path, "sg13_hv_nmos", "tt")


# the tables of make tables
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_swept_tables_cover_the_ota_at_3v6(root, device):
    if not gmid.table_path("build/tables", device, "tt").is_file():
        pytest.fail("build/tables is missing, run `make tables` before `make test`")
    table = gmid.load("build/tables", device, "tt")
    assert table.widths_um.tolist() == [2.5, 5, 10]
    assert table.grid["vds"][0] <= 0.05 and table.grid["vds"][-1] >= 3.6
    assert len(table.grid["vds"]) >= 20
    assert table.values["cgsol"].min() > 0 and table.values["cgdol"].min() > 0
