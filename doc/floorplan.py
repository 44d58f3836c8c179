"""Floorplan picture of an OTA layout, drawn from its GDS by KLayout in batch."""

import argparse
import fnmatch
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# run as a plain script, so the package is found from the checkout
sys.path.insert(0, str(ROOT))

from truslew import kit  # noqa: E402
from truslew.layout import builder  # noqa: E402

SCRIPT = "doc/floorplan.py"

# layers of the kit's .lyp that are drawn, by their names there
SHOWN = (
    "NWell.drawing",
    "PWell.drawing",
    "Activ.drawing",
    "GatPoly.drawing",
    "Metal1.drawing",
    "Metal2.drawing",
    "Metal3.drawing",
    "Metal4.drawing",
    "Metal5.drawing",
    "MIM.drawing",
    "TopMetal1.drawing",
    "PolyRes.drawing",
    "SalBlock.drawing",
    "RES.drawing",
)

BACKGROUND = 0x000000
LABEL_COLOR = 0xFFFFFF
MARGIN = 0.03
# label height against the picture width, and the advance of one character against the height
LABEL_HEIGHT = 0.028
SMALLEST_LABEL = 0.014
ADVANCE = 0.85
# Hershey sans serif of KLayout, which is scaled with the text size, unlike the default font
FONT = "2"


class FloorplanError(RuntimeError):
    pass


def label_argument(text):
    name, separator, cell = text.partition("=")
    if not separator or not name or not cell:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=CELL")
    return name, cell


def load(view, gds):
    path = Path(gds)
    if not path.is_file():
        raise FloorplanError(f"{gds}: no such GDS")
    try:
        index = view.load_layout(str(path), False)
    except RuntimeError as error:
        raise FloorplanError(f"{gds}: {str(error).splitlines()[0]}") from None
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if not tops:
        raise FloorplanError(f"{gds}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise FloorplanError(f"{gds}: several top cells ({names})")
    return index, layout, tops[0]


def show_layers(view, lyp):
    try:
        view.load_layer_props(str(lyp))
    except RuntimeError as error:
        raise FloorplanError(f"{lyp}: {str(error).splitlines()[0]}") from None
    names = set()
    for node in view.each_layer():
        names.add(node.name)
        node.visible = node.name in SHOWN
    missing = [name for name in SHOWN if name not in names]
    if missing:
        raise FloorplanError(f"{lyp}: no layer {', '.join(missing)}")


def instance_boxes(top, pattern):
    boxes = []
    for item in top.begin_instances_rec().each():
        if fnmatch.fnmatchcase(item.inst_cell().name, pattern):
            boxes.append(item.inst_cell().dbbox().transformed(item.dtrans() * item.inst_dtrans()))
    return boxes


def label_layer(view, index, layer, name, color, fill):
    properties = lay.LayerProperties()
    properties.name = name
    properties.source_cellview = index
    properties.source_layer_index = layer
    properties.frame_color = color
    properties.fill_color = color
    properties.dither_pattern = 0 if fill else 1
    properties.width = 2
    view.insert_layer(view.end_layers(), properties)


def add_labels(view, index, layout, top, labels, picture, pixel):
    # The labels go on layers of their own in the loaded copy, which is never written back.
    # The last layers of the list are drawn on top, so the backing hides the layout under the text.
    backing = layout.layer(db.LayerInfo("floorplan label backing"))
    text_layer = layout.layer(db.LayerInfo("floorplan labels"))
    for name, cell in labels:
        boxes = instance_boxes(top, cell)
        if not boxes:
            raise FloorplanError(f"{top.name} holds no instance of {cell} (label {name})")
        for box in boxes:
            top.shapes(text_layer).insert(box)
            height = min(LABEL_HEIGHT * picture.width(), box.width() / (ADVANCE * len(name) + 1))
            height = max(height, SMALLEST_LABEL * picture.width())
            center = box.center()
            half_width = (ADVANCE * len(name) + 1) * height / 2
            top.shapes(backing).insert(db.DBox(center.x - half_width, center.y - height,
                                               center.x + half_width, center.y + height))

            # Texts are drawn with one-pixel strokes, so each is written twice a pixel apart to read bolder.
            for shift in (0, pixel):
                text = db.DText(name, db.DTrans(center + db.DVector(shift, 0)))
                text.size = height
                text.halign = db.HAlign.HAlignCenter
                text.valign = db.VAlign.VAlignCenter
                top.shapes(text_layer).insert(text)

    label_layer(view, index, backing, "label backing", BACKGROUND, fill=True)
    label_layer(view, index, text_layer, "labels", LABEL_COLOR, fill=False)


def text_chunk(keyword, text):
    body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1", "replace")
    return struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))


def with_text(png, keyword, text):
    # IHDR is always the first chunk, and tEXt may follow it anywhere
    header_end = 8 + 12 + struct.unpack(">I", png[8:12])[0]
    return png[:header_end] + text_chunk(keyword, text) + png[header_end:]


def draw(gds, lyp, labels, width):
    view = lay.LayoutView()
    view.set_config("background-color", f"#{BACKGROUND:06x}")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", FONT)
    view.set_config("text-color", f"#{LABEL_COLOR:06x}")

    index, layout, top = load(view, gds)
    show_layers(view, lyp)
    view.max_hier()

    outline = top.dbbox()
    if outline.empty():
        raise FloorplanError(f"{gds}: {top.name} is empty")
    picture = outline.enlarged(MARGIN * outline.width(), MARGIN * outline.width())
    add_labels(view, index, layout, top, labels, picture, picture.width() / width)

    height = max(1, round(width * picture.height() / picture.width()))
    pixels = view.get_pixels_with_options(width, height, 0, 1, 0, picture)
    png = pixels.to_png_data()
    return with_text(png, "Description", f"Generated by {SCRIPT} from {gds} (top cell {top.name})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=SCRIPT)
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument(
        "--label",
        type=label_argument,
        action="append",
        default=[],
        metavar="NAME=CELL",
        help="write NAME on every instance of CELL under the top cell, CELL may be a pattern such as rppd_*",
    )
    args = parser.parse_args(argv)
    if args.width < 16:
        parser.error("--width must be at least 16 pixels")

    try:
        lyp = kit.tech_file(*builder.LAYER_FILE)
        png = draw(args.gds, lyp, args.label, args.width)
        Path(args.out).write_bytes(png)
    except (kit.KitError, FloorplanError, OSError) as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        return 1
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
