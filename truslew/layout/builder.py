"""Boxes, cuts, tracks, rings and labels on the kit's layers, drawn with klayout.db."""

import functools
import re

import klayout.db as db

from truslew import kit, sizing

DBU = 0.001
GRID = sizing.GRID_UM

# labels of a unit from Magic, which the cell replaces with its own
TEXT_DATATYPE = 25

# kit rules used for drawing, in um
CONT = 0.16  # Cnt.a
CONT_SPACE = 0.18  # Cnt.b
CONT_IN_ACTIV = 0.07  # Cnt.c
VIA = 0.19  # V1.a, Vn.a
VIA_SPACE = 0.22  # V1.b, Vn.b
VIA_ARRAY_SPACE = 0.29  # Vn.b1, in an array of more than three rows and columns
VIA_ARRAY_COUNT = 3
VIA_END = 0.05  # Vn.c1
TOP_VIA = 0.42  # TV1.a
TOP_VIA_SPACE = 0.42  # TV1.b
TOP_VIA_IN_METAL5 = 0.1  # TV1.c
TOP_VIA_IN_TOP_METAL = 0.42  # TV1.d
MIN_WIDTH = {
    "Metal1": 0.16,  # M1.a
    "Metal2": 0.2,  # Mn.a
    "Metal3": 0.2,
    "Metal4": 0.2,
    "Metal5": 0.2,
    "TopMetal1": 1.64,  # TM1.a
}

# own drawing distances
ACTIV_GAP = 0.40  # unit to unit
TRACK_SPACE = 0.50  # track to track, beside wide metal
RING_WIDTH = 1.00
RING_GAP = 1.20  # array to ring
WELL_OVER_RING = 0.70
IMPLANT_OVER_RING = 0.30

LAYER_FILE = ("klayout", "tech", "sg13g2.lyp")
LAYER_ENTRY = re.compile(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)(?:@\d+)?</source>")


class LayoutError(RuntimeError):
    pass


def read_layers(path):
    """Layer name (Metal1, Metal1.text) to GDS layer and datatype, from a KLayout .lyp file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from None
    found = {}
    for name, number, datatype in LAYER_ENTRY.findall(text):
        found[name.removesuffix(".drawing")] = (int(number), int(datatype))
    if not found:
        raise LayoutError(f"{path}: no layer entries")
    return found


@functools.cache
def kit_layers():
    try:
        return read_layers(kit.tech_file(*LAYER_FILE))
    except kit.KitError as error:
        raise LayoutError(str(error)) from None


def layer(layout, name):
    layers = kit_layers()
    if name not in layers:
        raise LayoutError(f"layer {name} is not in the kit's layer file")
    return layout.layer(*layers[name])


def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def snapped(shape):
    return db.DBox(snap(shape.left), snap(shape.bottom), snap(shape.right), snap(shape.top))


def boxes(layout, cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(layout, name)))
    region.merge()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


class Builder:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def rect(self, name, shape):
        least = MIN_WIDTH.get(name)
        if least is not None and min(shape.width(), shape.height()) < least - 1e-9:
            raise LayoutError(f"{self.top.name}: {name} of {min(shape.width(), shape.height()):g} um at {shape} is narrower than {least:g} um")
        self.top.shapes(layer(self.layout, name)).insert(shape)

    def label(self, name, text, x, y):
        self.top.shapes(layer(self.layout, f"{name}.text")).insert(db.DText(text, db.DTrans(x, y)))

    def vias(self, name, area, size, space, margin, array_space=None):
        """An array of square cuts inside area, keeping margin to its edges.

        With array_space, an array of more than VIA_ARRAY_COUNT rows and columns
        is drawn at that wider pitch.
        """
        def count(length, pitch):
            return max(1, int((length - 2 * margin - size) / pitch + 1e-9) + 1)

        pitch = size + space
        columns, rows = count(area.width(), pitch), count(area.height(), pitch)
        if array_space is not None and min(columns, rows) > VIA_ARRAY_COUNT:
            pitch = size + array_space
            columns, rows = count(area.width(), pitch), count(area.height(), pitch)
        span_x = (columns - 1) * pitch + size
        span_y = (rows - 1) * pitch + size
        if span_x + 2 * margin > area.width() + 1e-9 or span_y + 2 * margin > area.height() + 1e-9:
            raise LayoutError(f"no room for {name} in {area}")
        x0 = snap(area.center().x - span_x / 2)
        y0 = snap(area.center().y - span_y / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.rect(name, db.DBox(x, y, x + size, y + size))

    def via(self, lower, upper, area):
        """Cuts joining two adjacent metals over area."""
        names = {
            ("Metal1", "Metal2"): "Via1",
            ("Metal2", "Metal3"): "Via2",
            ("Metal3", "Metal4"): "Via3",
            ("Metal4", "Metal5"): "Via4",
        }
        if (lower, upper) == ("Metal5", "TopMetal1"):
            self.vias("TopVia1", area.enlarged(-TOP_VIA_IN_TOP_METAL + TOP_VIA_IN_METAL5, -TOP_VIA_IN_TOP_METAL + TOP_VIA_IN_METAL5),
                      TOP_VIA, TOP_VIA_SPACE, TOP_VIA_IN_METAL5)
            return
        if (lower, upper) not in names:
            raise LayoutError(f"no via from {lower} to {upper}")
        self.vias(names[(lower, upper)], area, VIA, VIA_SPACE, VIA_END, VIA_ARRAY_SPACE)

    def stack(self, lower, upper, area):
        """Metal and cuts from lower up to upper over area."""
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        start, end = order.index(lower), order.index(upper)
        for index in range(start, end):
            self.rect(order[index], area)
            self.via(order[index], order[index + 1], area)
        self.rect(upper, area)

    def ring(self, inner, tap):
        """A closed tap ring of Activ, contacts and Metal1 around inner."""
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        sides = [
            db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
            db.DBox(outer.left, inner.top, outer.right, outer.top),
            db.DBox(outer.left, inner.bottom, inner.left, inner.top),
            db.DBox(inner.right, inner.bottom, outer.right, inner.top),
        ]
        for side in sides:
            self.rect("Activ", side)
            self.rect("Metal1", side)
        for side in sides[:2]:
            self.vias("Cont", side.enlarged(-CONT_IN_ACTIV, 0), CONT, CONT_SPACE, CONT_IN_ACTIV)
        for side in sides[2:]:
            self.vias("Cont", side.enlarged(0, -2 * CONT_IN_ACTIV - CONT_SPACE), CONT, CONT_SPACE, CONT_IN_ACTIV)
        if tap == "ptap":
            implant = db.Region(outer.enlarged(IMPLANT_OVER_RING, IMPLANT_OVER_RING).to_itype(self.layout.dbu))
            implant -= db.Region(inner.enlarged(-IMPLANT_OVER_RING, -IMPLANT_OVER_RING).to_itype(self.layout.dbu))
            self.top.shapes(layer(self.layout, "pSD")).insert(implant)
        return outer
