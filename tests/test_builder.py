import klayout.db as db
import pytest

from truslew.layout import builder
from truslew.layout.builder import Builder, LayoutError


@pytest.fixture
def drawing():
    layout = db.Layout()
    layout.dbu = builder.DBU
    return layout, Builder(layout, layout.create_cell("test"))


def region(layout, cell, name):
    found = db.Region(cell.begin_shapes_rec(builder.layer(layout, name)))
    found.merge()
    return found


# layers from the kit's file
def test_layers_read_from_the_kit():
    layers = builder.kit_layers()
    assert layers["Metal1"] == (8, 0)
    assert layers["Metal3.text"] == (30, 25)
    assert layers["TopMetal1"] == (126, 0)


def test_missing_layer_file_fails(tmp_path):
    with pytest.raises(LayoutError, match="No such file"):
        builder.read_layers(tmp_path / "none.lyp")


def test_layer_file_without_entries_fails(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_text("<layer-properties><properties><name>Metal1</name></properties>")
    with pytest.raises(LayoutError, match="no layer entries"):
        builder.read_layers(path)


def test_unknown_layer_fails(drawing):
    layout, _ = drawing
    with pytest.raises(LayoutError, match="Metal9"):
        builder.layer(layout, "Metal9")


# minimum widths
@pytest.mark.parametrize("name", ["Metal1", "Metal2", "TopMetal1"])
def test_width_just_below_the_rule_is_refused(drawing, name):
    _, build = drawing
    least = builder.MIN_WIDTH[name]
    build.rect(name, db.DBox(0, 0, least, 5))
    with pytest.raises(LayoutError, match=f"{name} of"):
        build.rect(name, db.DBox(0, 0, least - builder.GRID, 5))
    with pytest.raises(LayoutError, match=f"{name} of"):
        build.rect(name, db.DBox(0, 0, 5, least - builder.GRID))


# cuts
def test_small_array_keeps_the_plain_space(drawing):
    layout, build = drawing
    build.via("Metal3", "Metal4", db.DBox(0, 0, 1.5, 1.5))
    cuts = list(region(layout, build.top, "Via3").each())
    assert len(cuts) == 9
    xs = sorted({cut.bbox().left * layout.dbu for cut in cuts})
    assert xs[1] - xs[0] == pytest.approx(builder.VIA + builder.VIA_SPACE)


def test_large_array_takes_the_array_space(drawing):
    layout, build = drawing
    build.via("Metal3", "Metal4", db.DBox(0, 0, 3.0, 3.0))
    cuts = list(region(layout, build.top, "Via3").each())
    xs = sorted({cut.bbox().left * layout.dbu for cut in cuts})
    assert len(xs) > builder.VIA_ARRAY_COUNT
    assert xs[1] - xs[0] == pytest.approx(builder.VIA + builder.VIA_ARRAY_SPACE)


def test_no_room_for_a_cut_fails(drawing):
    _, build = drawing
    with pytest.raises(LayoutError, match="no room for Via2"):
        build.vias("Via2", db.DBox(0, 0, 0.25, 1), builder.VIA, builder.VIA_SPACE, builder.VIA_END)


def test_unknown_via_fails(drawing):
    _, build = drawing
    with pytest.raises(LayoutError, match="no via from Metal1 to Metal3"):
        build.via("Metal1", "Metal3", db.DBox(0, 0, 1, 1))


def test_stack_reaches_top_metal(drawing):
    layout, build = drawing
    area = db.DBox(0, 0, 2, 2)
    build.stack("Metal2", "TopMetal1", area)
    for name in ("Via2", "Via3", "Via4", "TopVia1"):
        assert not region(layout, build.top, name).is_empty(), name
    inner = area.enlarged(-builder.TOP_VIA_IN_TOP_METAL, -builder.TOP_VIA_IN_TOP_METAL).to_itype(layout.dbu)
    assert region(layout, build.top, "TopVia1").inside(db.Region(inner)).count() == region(layout, build.top, "TopVia1").count()


# rings
@pytest.mark.parametrize("tap", ["ntap", "ptap"])
def test_ring_closes_around_its_inside(drawing, tap):
    layout, build = drawing
    inner = db.DBox(0, 0, 10, 6)
    outer = build.ring(inner, tap)
    assert outer == inner.enlarged(builder.RING_WIDTH, builder.RING_WIDTH)
    for name in ("Metal1", "Activ"):
        shapes = list(region(layout, build.top, name).each())
        assert len(shapes) == 1
        assert shapes[0].holes() == 1
        assert shapes[0].bbox().to_dtype(layout.dbu) == outer
    implant = region(layout, build.top, "pSD")
    assert implant.is_empty() == (tap == "ntap")


def test_label_on_its_track(drawing):
    layout, build = drawing
    track = db.DBox(0, 0, 20, 2)
    build.rect("Metal3", track)
    build.label("Metal3", "n1", 5, 1)
    texts = [shape.text for shape in build.top.shapes(builder.layer(layout, "Metal3.text")).each()]
    assert [text.string for text in texts] == ["n1"]
    assert track.contains(texts[0].position() * layout.dbu)
