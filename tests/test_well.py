import klayout.db as db
import pytest

from truslew import kit, well

LAYER = (40, 2)
KIT_LAYER = (31, 0)

LYP = """<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
 <properties><name>Activ.drawing</name><source>1/0</source></properties>
 <properties><name>NWell.drawing</name><source>40/2</source></properties>
</layer-properties>
"""

TUB = """* a tub like the kit's, small enough to check by hand
.subckt tub NWell bn
.params
+ab=1e-12
+pb=4e-6
+abus=ab/1e-12
+pbs=pb/1u
dbottom bn NWell bottom_mod area=abus pj=pbs
.model bottom_mod d tnom=27 level=1 tlevc=0
+cj=100e-18
+mj=0.5
+vj=0.7
+cjsw=400e-18
+mjsw=0.3
+php=0.6
.ends tub

.subckt box isosub NWell bn
xtub NWell bn tub ab=1e-12 pb=4e-6
dinner isosub NWell inner_mod area=1000
.model inner_mod d cj=1e-15
.ends box
"""

# isolbox as the kit builds it: a shorted p-well diode, and a tub with a corner of fixed size
ISOLBOX = """* isolbox with the kit's ports and size parameters
.subckt isolbox isosub NWell bn
.params
+ab=9e-12
+pb=12e-6
+scaling=1e-6
+abus=ab/(scaling*scaling)
+pbs=pb/scaling
dpwell isosub NWell pwell_mod area=abus
xtub NWell bn tub abus=abus pbs=pbs
.model pwell_mod d cj=1e-15
.ends isolbox

.subckt tub NWell bn
.params
+abus=9
+pbs=12
dcorner bn NWell corner_mod area=1.0e-10 pj=14.4
darea bn NWell area_mod area=abus pj=pbs
.model corner_mod d tnom=27 level=1 tlevc=0
+cjsw=390e-18
+mjsw=0.3
+php=0.51
.model area_mod d tnom=27 level=1 tlevc=0
+cj=70e-18
+mj=0.39
+vj=0.34
+cjsw=470e-18
+mjsw=0.28
+php=0.64
.ends tub
"""

# the two wells of the comparison: the pair's on the layout of 6ff76b5, and a larger one
WELLS = ((2013.6, 185.8), (3000.0, 220.0))


def gds(path, rectangles, layer=LAYER, child_rectangles=()):
    """A GDS with rectangles in um on one layer, some of them in a placed child cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    index = layout.layer(*layer)
    for box in rectangles:
        top.shapes(index).insert(db.DBox(*box))
    if child_rectangles:
        child = layout.create_cell("child")
        for box in child_rectangles:
            child.shapes(index).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0, 0))))
    layout.write(str(path))
    return path


def library(tmp_path, text=TUB):
    path = tmp_path / "tub.lib"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def kit_model():
    return well.WellModel()


# kit files

def test_kit_library_is_the_kits_diode_library():
    path = well.kit_library()
    assert path.name == "diodes.lib" and path.is_file()
    assert path.parent == kit.root() / "libs.tech" / "ngspice" / "models"


def test_kit_library_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(well.WellError, match="PDK_ROOT is not set"):
        well.kit_library()


def test_kit_without_the_diode_library_fails(tmp_path, monkeypatch):
    (tmp_path / kit.NAME / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(well.WellError, match=r"diodes\.lib: not found"):
        well.kit_library()


# layer and geometry

def test_layer_comes_from_the_layer_file(tmp_path):
    (tmp_path / "test.lyp").write_text(LYP)
    assert well.well_layer(tmp_path / "test.lyp") == LAYER


def test_layer_file_without_the_well_fails(tmp_path):
    (tmp_path / "test.lyp").write_text(LYP.replace("NWell.drawing", "NWell.pin"))
    with pytest.raises(well.WellError, match="no NWell.drawing"):
        well.well_layer(tmp_path / "test.lyp")


def test_missing_layer_file_fails(tmp_path):
    with pytest.raises(well.WellError, match="missing.lyp"):
        well.well_layer(tmp_path / "missing.lyp")


def test_rectangle(tmp_path):
    found = well.well_geometry(gds(tmp_path / "one.gds", [(0, 0, 10, 20)]), LAYER)
    assert found.area_um2 == pytest.approx(200)
    assert found.perimeter_um == pytest.approx(60)
    assert found.polygons == 1


def test_overlapping_rectangles_merge_across_the_hierarchy(tmp_path):
    path = gds(tmp_path / "two.gds", [(0, 0, 10, 20)], child_rectangles=[(5, 0, 15, 20)])
    found = well.well_geometry(path, LAYER)
    assert found.area_um2 == pytest.approx(300)
    assert found.perimeter_um == pytest.approx(70)
    assert found.polygons == 1


def test_gds_without_the_well_fails(tmp_path):
    path = gds(tmp_path / "bare.gds", [(0, 0, 10, 20)], layer=(1, 0))
    with pytest.raises(well.WellError, match="no layer 40/2"):
        well.well_geometry(path, LAYER)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(well.WellError, match="no such GDS"):
        well.well_geometry(tmp_path / "missing.gds", LAYER)


def test_well_of_gds_with_a_layer_file(tmp_path):
    (tmp_path / "test.lyp").write_text(LYP)
    path = gds(tmp_path / "two.gds", [(0, 0, 10, 20)], child_rectangles=[(5, 0, 15, 20)])
    found = well.well_of_gds(path, tmp_path / "test.lyp")
    assert (found.area_um2, found.perimeter_um) == pytest.approx((300, 70))


def test_well_of_gds_with_the_kit_layer_file(tmp_path):
    found = well.well_of_gds(gds(tmp_path / "kit.gds", [(0, 0, 10, 20)], layer=KIT_LAYER))
    assert (found.area_um2, found.perimeter_um) == pytest.approx((200, 60))


def test_well_of_gds_without_the_well_fails(tmp_path):
    (tmp_path / "test.lyp").write_text(LYP)
    path = gds(tmp_path / "bare.gds", [(0, 0, 10, 20)], layer=(1, 0))
    with pytest.raises(well.WellError, match="no layer 40/2"):
        well.well_of_gds(path, tmp_path / "test.lyp")


# capacitance

def test_capacitance_against_a_hand_calculation(tmp_path):
    found = well.junctions(library(tmp_path), "tub", {"ab": 200e-12, "pb": 60e-6}, ("tail", "vss"))
    # bottom and sidewall at 2 V of reverse bias and at tnom
    hand = 200 * 100e-18 * (1 + 2 / 0.7) ** -0.5 + 60 * 400e-18 * (1 + 2 / 0.6) ** -0.3
    assert hand == pytest.approx(25.64e-15, rel=1e-3)
    assert well.well_capacitance(found, 2.0, 27) == pytest.approx(hand, rel=1e-6)


def test_diode_with_both_ends_on_the_well_is_left_out(tmp_path):
    found = well.junctions(library(tmp_path), "box", {}, ("tail", "tail", "vss"))
    assert [junction.model for junction in found] == ["bottom_mod"]


def test_kit_tub_matches_ngspice():
    found = well.well_junctions(well.kit_library(), well.Well(4040.01, 255.12, 1))
    # ngspice-45 reads cd = 150.025 fF and 3.37333 fF for doutcaparea and doutcapcorner at 2 V and 125 C
    assert well.well_capacitance(found, 2.0, 125) == pytest.approx(153.398e-15, rel=1e-4)


@pytest.mark.parametrize("line", ["+cj=100e-18e", "+cj 100e-18", "+cj=hundred"])
def test_garbled_model_line_fails(tmp_path, line):
    path = library(tmp_path, TUB.replace("+cj=100e-18", line))
    with pytest.raises(well.WellError, match=r"tub\.lib:10"):
        well.junctions(path, "tub", {}, ("tail", "vss"))


def test_forward_bias_fails(tmp_path):
    found = well.junctions(library(tmp_path), "tub", {}, ("tail", "vss"))
    with pytest.raises(well.WellError, match="forward is outside the depletion formula"):
        well.well_capacitance(found, -1.0, 27)


def test_forward_bias_just_inside_and_just_past_the_sidewall_limit(tmp_path):
    # at tnom the sidewall gives out first, at fcs * php = 0.5 * 0.6 V forward
    found = well.junctions(library(tmp_path), "tub", {}, ("tail", "vss"))
    assert well.well_capacitance(found, -0.3 + 1e-6, 27) > well.well_capacitance(found, 0.0, 27)
    with pytest.raises(well.WellError, match="forward is outside the depletion formula"):
        well.well_capacitance(found, -0.3 - 1e-6, 27)


# a well of any size from one reading

def test_model_matches_the_tub_read_for_each_well(tmp_path):
    path = library(tmp_path, ISOLBOX)
    model = well.WellModel(path)
    for area, perimeter in WELLS:
        direct = well.well_capacitance(well.well_junctions(path, well.Well(area, perimeter, 1)), 2.0, 27)
        assert model.capacitance(area, perimeter, 2.0, 27) == pytest.approx(direct, rel=1e-9)


def test_model_counts_the_fixed_corner_once(tmp_path):
    model = well.WellModel(library(tmp_path, ISOLBOX))
    area, perimeter = WELLS[1]
    hand = (area * 70e-18 * (1 + 2 / 0.34) ** -0.39 + perimeter * 470e-18 * (1 + 2 / 0.64) ** -0.28
            + 14.4 * 390e-18 * (1 + 2 / 0.51) ** -0.3)
    assert model.capacitance(area, perimeter, 2.0, 27) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("area, perimeter", [(0.0, 220.0), (-1e-9, 220.0), (3000.0, 0.0), (3000.0, -1e-9)])
def test_well_without_size_fails(tmp_path, area, perimeter):
    model = well.WellModel(library(tmp_path, ISOLBOX))
    with pytest.raises(well.WellError, match="is not a well"):
        model.capacitance(area, perimeter, 2.0, 27)


def test_smallest_well_is_valued(tmp_path):
    model = well.WellModel(library(tmp_path, ISOLBOX))
    corner = 14.4 * 390e-18 * (1 + 2 / 0.51) ** -0.3
    assert model.capacitance(1e-9, 1e-9, 2.0, 27) == pytest.approx(corner, rel=1e-6)


def test_model_forward_bias_just_inside_and_just_past_the_bottom_limit(tmp_path):
    # the bottom gives out first, at fc * vj = 0.5 * 0.34 V forward
    model = well.WellModel(library(tmp_path, ISOLBOX))
    assert model.capacitance(3000.0, 220.0, -0.17 + 1e-6, 27) > model.capacitance(3000.0, 220.0, 0.0, 27)
    with pytest.raises(well.WellError, match="forward is outside the depletion formula"):
        model.capacitance(3000.0, 220.0, -0.17 - 1e-6, 27)


def test_model_without_a_library_fails(tmp_path):
    with pytest.raises(well.WellError, match="missing.lib"):
        well.WellModel(tmp_path / "missing.lib")


def test_model_with_a_garbled_model_line_fails(tmp_path):
    path = library(tmp_path, ISOLBOX.replace("+cj=70e-18", "+cj=70e-18e"))
    with pytest.raises(well.WellError, match=r"tub\.lib:25"):
        well.WellModel(path)


def test_model_that_changes_with_size_fails(tmp_path):
    path = library(tmp_path, ISOLBOX.replace("+cj=70e-18", "+cj='70e-18*(1+abus/1000)'"))
    with pytest.raises(well.WellError, match="changes with the well's size"):
        well.WellModel(path)


@pytest.mark.parametrize("area, perimeter", WELLS)
@pytest.mark.parametrize("well_v", [1.564, 2.5])
@pytest.mark.parametrize("temp_c", [27.0, 125.0])
def test_kit_model_matches_the_kit_tub(kit_model, area, perimeter, well_v, temp_c):
    direct = well.well_capacitance(well.well_junctions(well.kit_library(), well.Well(area, perimeter, 1)),
                                   well_v, temp_c)
    assert kit_model.capacitance(area, perimeter, well_v, temp_c) == pytest.approx(direct, rel=1e-9)


def test_kit_model_matches_ngspice(kit_model):
    # ngspice-45 reads cd = 157.9541 fF and 3.278666 fF for doutcaparea and doutcapcorner at 2.5 V and 27 C
    assert kit_model.capacitance(3000.0, 220.0, 2.5, 27) == pytest.approx(161.2328e-15, rel=1e-5)
