"""Layouts of the OTA's matched cells, assembled with klayout.db.

Unit devices come from the kit's Magic generators (devices.tcl), one finger
each. They are placed in common-centroid rows, strapped on Metal2 and Metal3
tracks and closed in a guard ring of their group's tap.
"""

import argparse
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from truslew import kit, sizing
from truslew.layout import placer

HERE = Path(__file__).parent
DBU = 0.001

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
# labels of a unit from Magic, which the cell replaces with its own
TEXT_DATATYPE = 25

# rules used for drawing, in um
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
VIA = 0.19
VIA_SPACE = 0.22
VIA_END = 0.05
ACTIV_GAP = 0.40
TRACK_SPACE = 0.50
RING_WIDTH = 1.00
RING_GAP = 1.20
WELL_OVER_RING = 0.70
CHANNEL_TAP = 0.60
IMPLANT_OVER_RING = 0.30
MIN_FINGER_W = 2.5
GRID = sizing.GRID_UM

# Metal3 tracks over the rows
TRACK_MAX = 2.0
TRACK_MIN = 0.5
TRACK_PAST_RISERS = 0.1  # left end, beyond the outer riser
TRACK_PAST_ARRAY = 0.5  # right end, beyond the last unit
STRAP_VIA_MARGIN = 0.005  # Via2 on a drain or source strap
LABEL_INSET = 0.3  # port label from the left end

# gate channel between facing rows
CHANNEL_TRACK = 0.6
CHANNEL_MARGIN = 0.6  # channel edge to its first track
GATE_STUB = 0.5  # Metal2 from a gate strap to its track
STUB_VIA_MARGIN = 0.05
PAIR_GAP = 2.0  # one row pair to the next

# Metal2 risers left of the array
RISER = 0.8
RISER_OFFSET = 1.0  # added to the track space at the array edge

MAGIC_TIMEOUT_S = 300


def _nets(device):
    return dict(zip("DGS", sizing.cell_nets(device)))


def _cell(name, first, second, ring, ports):
    # The dummies and the ring tie to the source that both devices share, as every bulk does.
    nets = {"A": _nets(first), "B": _nets(second)}
    return {
        "devices": (first, second),
        "rows": sizing.LAYOUT_ROWS[name],
        "ring": ring,
        "rail": nets["A"]["S"],
        "nets": nets,
        "ports": ports,
    }


# each matched cell: devices A and B, rows, ring tap, dummy rail, nets and labelled ports
CELLS = {
    "ota_pair": _cell("ota_pair", "M1", "M2", "ntap", ["INP", "INN", "N1", "N2", "TAIL"]),
    "ota_mirror": _cell("ota_mirror", "M3", "M4", "ptap", ["N1", "N2", "VSS"]),
}


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


# planning, before Magic runs

@dataclass(frozen=True)
class Plan:
    cell: str
    unit: str
    model: str
    finger_w: float
    l: float
    rows: list


def unit_name(device):
    width = f"{device.finger_w:g}".replace(".", "p")
    length = f"{device.l:g}".replace(".", "p")
    return f"{device.model}_w{width}_l{length}"


def plan(design, cell):
    spec = CELLS[cell]
    first, second = (design.devices[name] for name in spec["devices"])
    if (first.model, first.finger_w, first.l) != (second.model, second.finger_w, second.l):
        raise LayoutError(f"{cell}: {first.name} and {second.name} differ in model, finger width or length")
    if first.finger_w < MIN_FINGER_W:
        raise LayoutError(f"{cell}: finger width {first.finger_w:g} um is below {MIN_FINGER_W} um, too short for three tracks")
    # rows face each other in pairs around a gate channel, so a lone last row would have none
    if spec["rows"] > 1 and spec["rows"] % 2:
        raise LayoutError(f"{cell}: {spec['rows']} rows leave the last row without a facing row")
    try:
        rows = placer.pattern(first.fingers, second.fingers, spec["rows"])
    except placer.PlacementError as error:
        raise LayoutError(f"{cell}: {error}") from None
    return Plan(cell, unit_name(first), first.model, first.finger_w, first.l, rows)


# unit devices from Magic

def magic_rcfile():
    try:
        return kit.tech_file("magic", f"{kit.NAME}.magicrc")
    except kit.KitError as error:
        raise LayoutError(str(error)) from None


def generate_units(plans, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    units = {plan.unit: plan for plan in plans}
    lines = [f"set outdir {{{folder}}}", "set units {"]
    for name, unit in sorted(units.items()):
        lines.append(f"    {{{name} {unit.model} {unit.finger_w:g} {unit.l:g}}}")
    lines.append("}")
    script = folder / "units.tcl"
    script.write_text("\n".join(lines) + "\n")
    for name in units:
        (folder / f"{name}.gds").unlink(missing_ok=True)

    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic not found on PATH")
    environment = dict(os.environ, TRUSLEW_UNITS=str(script), PDK=kit.NAME)
    try:
        result = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), str(HERE / "devices.tcl")],
            cwd=folder, env=environment, capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise LayoutError(f"Magic took longer than {MAGIC_TIMEOUT_S} s; see {script}") from None
    (folder / "magic.out").write_text(result.stdout + result.stderr)
    missing = [name for name in units if not (folder / f"{name}.gds").is_file()]
    if result.returncode != 0 or missing:
        raise LayoutError(f"Magic failed (exit {result.returncode}), missing {missing}; see {folder / 'magic.out'}")
    return {name: folder / f"{name}.gds" for name in units}


# unit geometry

@dataclass
class Unit:
    cell: db.Cell
    activ: db.DBox
    drain: db.DBox
    source: db.DBox
    gate: db.DBox
    implant: db.DBox
    extent: db.DBox


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def boxes(layout, cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(layout, name)))
    region.merge()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def read_unit(layout, path):
    source = db.Layout()
    source.read(str(path))
    top = source.top_cell()
    cell = layout.create_cell(top.name)
    cell.copy_tree(top)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == TEXT_DATATYPE:
            cell.shapes(index).clear()

    activ = boxes(layout, cell, "Activ")
    if len(activ) != 1:
        raise LayoutError(f"{path}: expected one Activ shape, found {len(activ)}")
    activ = activ[0]
    strips = {"D": None, "S": None, "G": None}
    for shape in boxes(layout, cell, "Metal2"):
        if shape.center().y > activ.top:
            strips["G"] = shape
        elif shape.center().x < activ.center().x:
            strips["D"] = shape
        else:
            strips["S"] = shape
    if any(shape is None for shape in strips.values()):
        raise LayoutError(f"{path}: drain, source and gate straps not all found on Metal2")
    implant = db.DBox()
    for shape in boxes(layout, cell, "pSD"):
        implant += shape
    return Unit(cell, activ, strips["D"], strips["S"], strips["G"], implant, cell.dbbox())


# assembly

class Builder:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def rect(self, name, shape):
        self.top.shapes(layer(self.layout, name)).insert(shape)

    def label(self, name, text, x, y):
        self.top.shapes(layer(self.layout, name)).insert(db.DText(text, db.DTrans(x, y)))

    def vias(self, name, area, size, space, margin):
        """An array of square cuts inside area, keeping margin to its edges."""
        pitch = size + space
        columns = max(1, int((area.width() - 2 * margin - size) / pitch + 1e-9) + 1)
        rows = max(1, int((area.height() - 2 * margin - size) / pitch + 1e-9) + 1)
        span_x = (columns - 1) * pitch + size
        span_y = (rows - 1) * pitch + size
        if span_x > area.width() + 1e-9 or span_y > area.height() + 1e-9:
            raise LayoutError(f"no room for {name} in {area}")
        x0 = snap(area.center().x - span_x / 2)
        y0 = snap(area.center().y - span_y / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.rect(name, db.DBox(x, y, x + size, y + size))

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


def assemble(layout, cell, unit, rows):
    spec = CELLS[cell]
    top = layout.create_cell(cell)
    build = Builder(layout, top)

    # pitches
    pitch_x = snap(unit.activ.width() + ACTIV_GAP)
    row_nets = sorted({net for letter in "AB" for pin, net in spec["nets"][letter].items() if pin != "G"} | {spec["rail"]})
    gate_nets = sorted({spec["nets"][letter]["G"] for letter in "AB"} | {spec["rail"]})
    track_w = snap(min(TRACK_MAX, (unit.drain.height() - 2 * VIA_END - (len(row_nets) - 1) * TRACK_SPACE) / len(row_nets)))
    if track_w < TRACK_MIN:
        raise LayoutError(f"{cell}: strap of {unit.drain.height():g} um too short for {len(row_nets)} tracks")
    channel = 2 * CHANNEL_MARGIN + len(gate_nets) * CHANNEL_TRACK + (len(gate_nets) - 1) * TRACK_SPACE

    # rows: even rows have their gates up, odd rows are mirrored to face them
    head = unit.gate.top
    pair_pitch = snap(2 * (head - unit.activ.bottom) + channel + PAIR_GAP)
    width = len(rows[0])
    origins = []
    for index in range(len(rows)):
        base = (index // 2) * pair_pitch
        if index % 2 == 0:
            origins.append((db.DTrans(0, False, 0, base - unit.activ.bottom), 1))
        else:
            origins.append((db.DTrans(db.DTrans.M0, db.DVector(0, base - unit.activ.bottom + 2 * head + channel)), -1))
    channel_base = [(pair * pair_pitch) + head - unit.activ.bottom for pair in range((len(rows) + 1) // 2)]

    def column_x(column):
        return snap(column * pitch_x)

    # unit instances
    for index, row in enumerate(rows):
        trans, _ = origins[index]
        for column, _letter in enumerate(row):
            place = db.DTrans(column_x(column), 0) * trans
            top.insert(db.DCellInstArray(unit.cell.cell_index(), place))

    # tracks over each row and in each channel
    tracks = {}

    def track(net, y1, y2):
        tracks.setdefault(net, []).append((y1, y2))

    left_end = column_x(0) + unit.activ.left
    right_end = column_x(width - 1) + unit.activ.right
    riser_pitch = RISER + TRACK_SPACE
    nets = sorted(set(row_nets) | set(gate_nets))
    riser_x = {net: left_end - RISER_OFFSET - (i + 1) * riser_pitch for i, net in enumerate(nets)}
    track_left = min(riser_x.values()) - TRACK_PAST_RISERS
    track_right = right_end + TRACK_PAST_ARRAY

    for index, row in enumerate(rows):
        trans, _ = origins[index]
        strap = trans * unit.drain
        start = strap.bottom + VIA_END
        for number, net in enumerate(row_nets):
            y1 = snap(start + number * (track_w + TRACK_SPACE))
            y2 = y1 + track_w
            track(net, y1, y2)
            build.rect("Metal3", db.DBox(track_left, y1, track_right, y2))
            for column, letter in enumerate(row):
                pins = spec["nets"].get(letter)
                for pin, shape in (("D", unit.drain), ("S", unit.source)):
                    pin_net = pins[pin] if pins else spec["rail"]
                    if pin_net != net:
                        continue
                    strip = db.DTrans(column_x(column), 0) * trans * shape
                    cut = db.DBox(strip.left, y1, strip.right, y2)
                    build.vias("Via2", cut, VIA, VIA_SPACE, STRAP_VIA_MARGIN)

    for pair, base in enumerate(channel_base):
        lower = base + CHANNEL_MARGIN
        for number, net in enumerate(gate_nets):
            y1 = snap(lower + number * (CHANNEL_TRACK + TRACK_SPACE))
            y2 = y1 + CHANNEL_TRACK
            track(net, y1, y2)
            build.rect("Metal3", db.DBox(track_left, y1, track_right, y2))
            for index in (2 * pair, 2 * pair + 1):
                if index >= len(rows):
                    continue
                trans, sense = origins[index]
                for column, letter in enumerate(rows[index]):
                    pins = spec["nets"].get(letter)
                    if (pins["G"] if pins else spec["rail"]) != net:
                        continue
                    gate = db.DTrans(column_x(column), 0) * trans * unit.gate
                    x1 = snap(gate.center().x - GATE_STUB / 2)
                    stub = box(x1, gate.center().y, x1 + GATE_STUB, y2 if sense > 0 else y1)
                    build.rect("Metal2", stub)
                    build.vias("Via2", db.DBox(x1, y1, x1 + GATE_STUB, y2), VIA, VIA_SPACE, STUB_VIA_MARGIN)

    # risers join the tracks of one net
    for net, spans in tracks.items():
        x = snap(riser_x[net])
        low = min(y1 for y1, _ in spans)
        high = max(y2 for _, y2 in spans)
        build.rect("Metal2", db.DBox(x, low, x + RISER, high))
        for y1, y2 in spans:
            build.vias("Via2", db.DBox(x, y1, x + RISER, y2), VIA, VIA_SPACE, VIA_END)

    # ring and wells
    array = db.DBox()
    for instance in top.each_inst():
        array += instance.dbbox()
    array += db.DBox(track_left, array.bottom, track_right, array.top)
    inner = array.enlarged(RING_GAP, RING_GAP)
    inner = db.DBox(snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top))
    outer = build.ring(inner, spec["ring"])
    rail = spec["rail"]
    x = snap(riser_x[rail])
    spans = tracks[rail]
    build.rect("Metal2", db.DBox(x, outer.bottom, x + RISER, min(y1 for y1, _ in spans)))
    build.vias("Via1", db.DBox(x, outer.bottom, x + RISER, inner.bottom), VIA, VIA_SPACE, VIA_END)

    # taps along the channels between facing rows, because a row pair is
    # taller than the 20 um that LU.a allows from a P+ area to a well tie
    for pair, base in enumerate(channel_base):
        if 2 * pair + 1 >= len(rows):
            continue
        middle = snap(base + channel / 2)
        strip = db.DBox(inner.left, middle - CHANNEL_TAP / 2, inner.right, middle + CHANNEL_TAP / 2)
        build.rect("Activ", strip)
        build.rect("Metal1", strip)
        build.vias("Cont", strip.enlarged(-CONT_IN_ACTIV, 0), CONT, CONT_SPACE, CONT_IN_ACTIV)
        if spec["ring"] == "ptap":
            build.rect("pSD", strip.enlarged(IMPLANT_OVER_RING, IMPLANT_OVER_RING))

    build.rect("ThickGateOx", outer.enlarged(WELL_OVER_RING, WELL_OVER_RING))
    if spec["ring"] == "ntap":
        build.rect("NWell", outer.enlarged(WELL_OVER_RING, WELL_OVER_RING))
        for index in range(len(rows)):
            trans, _ = origins[index]
            implant = trans * unit.implant
            build.rect("pSD", db.DBox(column_x(0) + implant.left, implant.bottom,
                                      column_x(width - 1) + implant.right, implant.top))

    # port labels on the tracks
    for net in spec["ports"]:
        y1, y2 = tracks[net][0]
        build.label("Metal3.text", net, track_left + LABEL_INSET, (y1 + y2) / 2)

    top.flatten(-1, True)
    return top


def build(design, folder, cells=None):
    folder = Path(folder)
    cells = list(cells or CELLS)
    plans = [plan(design, cell) for cell in cells]
    units = generate_units(plans, folder / "units")
    written = []
    for item in plans:
        layout = db.Layout()
        layout.dbu = DBU
        unit = read_unit(layout, units[item.unit])
        top = assemble(layout, item.cell, unit, item.rows)
        for cell in list(layout.each_cell()):
            if cell.cell_index() != top.cell_index():
                layout.delete_cell(cell.cell_index())
        target = folder / f"{item.cell}.gds"
        layout.write(str(target))
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="truslew layout")
    parser.add_argument("--sizing", default="design/ota/sizing.toml")
    parser.add_argument("--out", default="build/ota")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        written = build(sizing.load(args.sizing), args.out, args.cells)
    except (sizing.SizingError, LayoutError, OSError) as error:
        print(f"truslew layout: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
