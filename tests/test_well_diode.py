import sys
from pathlib import Path

import klayout.db as db
import pytest

import benchdeck

# the scripts import variant from their own folder, as they do when run
sys.path.insert(0, str(benchdeck.ROOT / "benches"))
import variant  # noqa: E402

well_diode = benchdeck.bench_script("well_diode")

LAYER = (40, 2)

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


# layer and geometry

def test_layer_comes_from_the_layer_file(tmp_path):
    (tmp_path / "test.lyp").write_text(LYP)
    assert well_diode.well_layer(tmp_path / "test.lyp") == LAYER


def test_layer_file_without_the_well_fails(tmp_path):
    (tmp_path / "test.lyp").write_text(LYP.replace("NWell.drawing", "NWell.pin"))
    with pytest.raises(variant.StudyError, match="no NWell.drawing"):
        well_diode.well_layer(tmp_path / "test.lyp")


def test_rectangle(tmp_path):
    well = well_diode.well_geometry(gds(tmp_path / "one.gds", [(0, 0, 10, 20)]), LAYER)
    assert well.area_um2 == pytest.approx(200)
    assert well.perimeter_um == pytest.approx(60)
    assert well.polygons == 1


def test_overlapping_rectangles_merge_across_the_hierarchy(tmp_path):
    path = gds(tmp_path / "two.gds", [(0, 0, 10, 20)], child_rectangles=[(5, 0, 15, 20)])
    well = well_diode.well_geometry(path, LAYER)
    assert well.area_um2 == pytest.approx(300)
    assert well.perimeter_um == pytest.approx(70)
    assert well.polygons == 1


def test_gds_without_the_well_fails(tmp_path):
    path = gds(tmp_path / "bare.gds", [(0, 0, 10, 20)], layer=(1, 0))
    with pytest.raises(variant.StudyError, match="no layer 40/2"):
        well_diode.well_geometry(path, LAYER)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(variant.StudyError, match="no such GDS"):
        well_diode.well_geometry(tmp_path / "missing.gds", LAYER)


def test_missing_gds_ends_the_script_with_one_line(tmp_path, capsys):
    assert well_diode.main(["--gds", str(tmp_path / "missing.gds"), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("well_diode.py:")


# capacitance

def test_capacitance_against_a_hand_calculation(tmp_path):
    found = well_diode.junctions(library(tmp_path), "tub", {"ab": 200e-12, "pb": 60e-6}, ("tail", "vss"))
    # bottom and sidewall at 2 V of reverse bias and at tnom
    hand = 200 * 100e-18 * (1 + 2 / 0.7) ** -0.5 + 60 * 400e-18 * (1 + 2 / 0.6) ** -0.3
    assert hand == pytest.approx(25.64e-15, rel=1e-3)
    assert well_diode.well_capacitance(found, 2.0, 27) == pytest.approx(hand, rel=1e-6)


def test_diode_with_both_ends_on_the_well_is_left_out(tmp_path):
    found = well_diode.junctions(library(tmp_path), "box", {}, ("tail", "tail", "vss"))
    assert [junction.model for junction in found] == ["bottom_mod"]


def test_kit_tub_matches_ngspice():
    from truslew import kit

    path = kit.tech_file("ngspice", "models", "diodes.lib")
    found = well_diode.well_junctions(path, well_diode.Well(4040.01, 255.12, 1))
    # ngspice-45 reads cd = 150.025 fF and 3.37333 fF for doutcaparea and doutcapcorner at 2 V and 125 C
    assert well_diode.well_capacitance(found, 2.0, 125) == pytest.approx(153.398e-15, rel=1e-4)


@pytest.mark.parametrize("line", ["+cj=100e-18e", "+cj 100e-18", "+cj=hundred"])
def test_garbled_model_line_fails(tmp_path, line):
    path = library(tmp_path, TUB.replace("+cj=100e-18", line))
    with pytest.raises(variant.StudyError, match=r"tub\.lib:10"):
        well_diode.junctions(path, "tub", {}, ("tail", "vss"))


def test_forward_bias_fails(tmp_path):
    found = well_diode.junctions(library(tmp_path), "tub", {}, ("tail", "vss"))
    with pytest.raises(variant.StudyError, match="forward is outside the depletion formula"):
        well_diode.well_capacitance(found, -1.0, 27)


# sign-off output

def test_figures_from_the_summary_line():
    output = "slew ss_3v0_125c: out_low=1.0003, sr_rise_vus=7.1841, sr_fall_vus=8.6951\nrow slew_rise, met\n"
    figures = variant.read_figures(output, "slew", "ss_3v0_125c")
    assert figures == {"out_low": 1.0003, "sr_rise_vus": 7.1841, "sr_fall_vus": 8.6951}


@pytest.mark.parametrize("output", ["", "slew tt: sr_rise_vus=7.1\n", "slew ss_3v0_125c: sr_rise_vus=fast\n"])
def test_unread_summary_fails(output):
    with pytest.raises(variant.StudyError):
        variant.read_figures(output, "slew", "ss_3v0_125c")
