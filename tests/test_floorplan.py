import os
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "floorplan.py"
WIDTH = 240
WHITE = 0xFFFFFF

# layer/datatype of the kit
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
NWELL = (31, 0)
MIM = (36, 0)


def unit(layout, name, layers):
    cell = layout.create_cell(name)
    for index, layer in enumerate(layers):
        inset = 0.5 * index
        cell.shapes(layout.layer(*layer)).insert(db.DBox(inset, inset, 10 - inset, 6 - inset))
    return cell


def write_gds(path, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    pair = unit(layout, "unit_pair", [NWELL, ACTIV, GATPOLY, METAL1])
    mirror = unit(layout, "unit_mirror", [ACTIV, GATPOLY, METAL2, MIM])
    for count in range(tops):
        top = layout.create_cell(f"top{count}")
        top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(0, 0)))
        top.insert(db.DCellInstArray(mirror.cell_index(), db.DTrans(db.DVector(14, 0))))
    layout.write(str(path))
    return path


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=environment)


def chunks(png):
    assert png[:8] == b"\x89PNG\r\n\x1a\n"
    found = []
    position = 8
    while position < len(png):
        length, kind = struct.unpack(">I4s", png[position:position + 8])
        body = png[position + 8:position + 8 + length]
        (crc,) = struct.unpack(">I", png[position + 8 + length:position + 12 + length])
        assert crc == zlib.crc32(kind + body)
        found.append((kind, body))
        position += 12 + length
    return found


def assert_refused(result, message):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert message in lines[0]


@pytest.fixture
def gds(tmp_path):
    return write_gds(tmp_path / "two_units.gds")


# drawn picture
def test_picture_has_width_text_and_labels(gds, tmp_path):
    out = tmp_path / "floorplan.png"
    labels = ["--label", "pair=unit_pair", "--label", "mirror=unit_mirror"]
    result = run(gds, "--out", out, "--width", WIDTH, *labels)
    assert result.returncode == 0, result.stderr

    png = out.read_bytes()
    found = chunks(png)
    assert found[0][0] == b"IHDR"
    width, height = struct.unpack(">II", found[0][1][:8])
    assert width == WIDTH
    assert 0 < height < width

    texts = [body.decode("latin-1") for kind, body in found if kind == b"tEXt"]
    assert any("doc/floorplan.py" in text and str(gds) in text for text in texts)

    # white pixels can only come from the labels and their frames
    pixels = lay.PixelBuffer.from_png_data(png)
    assert any(pixels.pixel(x, height // 2) & WHITE == WHITE for x in range(width))


def test_default_width(gds, tmp_path):
    out = tmp_path / "floorplan.png"
    assert run(gds, "--out", out).returncode == 0
    assert struct.unpack(">I", out.read_bytes()[16:20])[0] == 900


# refusals
def test_missing_gds_fails(tmp_path):
    out = tmp_path / "floorplan.png"
    assert_refused(run(tmp_path / "absent.gds", "--out", out), "absent.gds")
    assert not out.exists()


def test_unknown_label_cell_fails(gds, tmp_path):
    out = tmp_path / "floorplan.png"
    assert_refused(run(gds, "--out", out, "--label", "bias=ota_bias"), "ota_bias")
    assert not out.exists()


def test_two_top_cells_fail(tmp_path):
    out = tmp_path / "floorplan.png"
    assert_refused(run(write_gds(tmp_path / "twice.gds", tops=2), "--out", out), "top0, top1")
    assert not out.exists()


def test_missing_layer_properties_fail(gds, tmp_path):
    (tmp_path / "kit" / "ihp-sg13g2" / "libs.tech").mkdir(parents=True)
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "kit"))
    assert_refused(run(gds, "--out", tmp_path / "floorplan.png", environment=environment), "sg13g2.lyp")


def test_unwritable_output_fails(gds, tmp_path):
    assert_refused(run(gds, "--out", tmp_path / "absent" / "floorplan.png"), "absent")
