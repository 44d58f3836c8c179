"""Rows of one unit transistor, strapped on Metal3 tracks and closed in a guard ring.

Even rows have their gates up and odd rows are mirrored to face them across a
channel of gate tracks. A ring of the group's tap encloses the rows, and an
n-tap group also gets its n-well.
"""

from dataclasses import dataclass, field

import klayout.db as db

from truslew import sizing
from truslew.layout import placer
from truslew.layout.builder import (
    ACTIV_GAP, CONT, CONT_IN_ACTIV, CONT_SPACE, IMPLANT_OVER_RING, RING_GAP, TRACK_SPACE, VIA,
    VIA_END, VIA_SPACE, WELL_OVER_RING, Builder, LayoutError, box, snap,
)
from truslew.layout.units import Request

MIN_FINGER_W = 2.5

# Metal3 tracks over the rows
TRACK_MAX = 0.6
TRACK_MIN = 0.5
TRACK_PAST_RISERS = 0.1  # left end, beyond the outer riser
TRACK_PAST_ARRAY = 0.5  # right end, beyond the last unit
STRAP_VIA_MARGIN = 0.005  # Via2 on a drain or source strap
LABEL_INSET = 0.3  # port label from the left end

# gate channel between facing rows
CHANNEL_TRACK = 0.6
CHANNEL_MARGIN = 0.6  # channel edge to its first track
CHANNEL_TAP = 0.6
GATE_STUB = 0.5  # Metal2 from a gate strap to its track
STUB_VIA_MARGIN = 0.05
PAIR_GAP = 2.0  # one row pair to the next

# Metal2 risers left of the array
RISER = 0.8
RISER_OFFSET = 1.0  # added to the track space at the array edge


@dataclass(frozen=True)
class Group:
    """Unit fingers of one model and size in rows; letters name the devices, D the dummies."""
    name: str
    unit: Request
    rows: list
    nets: dict  # letter: {"D": drain, "G": gate, "S": source}
    rail: str  # dummies and ring
    ring: str  # ntap or ptap
    ports: list = field(default_factory=list)
    order: tuple = ()  # tracks over a row from its outer edge in; sorted from the bottom up if empty
    trim: bool = False  # tracks end at the last unit that uses them
    joined: tuple = ()  # nets whose tracks span only their units and are joined outside the group


@dataclass
class Drawn:
    """A group's cell and where its nets can be reached, in the cell's own um."""
    cell: db.Cell
    tracks: dict  # net: [(y1, y2)] on Metal3
    spans: dict  # net: [(x1, x2) of each track]
    track_left: float
    track_right: float
    ring: db.DBox  # outer edge of the ring


def plan(name, design, letters, make_rows, ring, ports=(), order=(), trim=False, joined=()):
    """A group of the sizing's devices, letters mapping to device names, on the rows that make_rows gives."""
    devices = [design.devices[device] for device in letters.values()]
    first = devices[0]
    for other in devices[1:]:
        if (first.model, first.finger_w, first.l) != (other.model, other.finger_w, other.l):
            raise LayoutError(f"{name}: {first.name} and {other.name} differ in model, finger width or length")
    if first.finger_w < MIN_FINGER_W:
        raise LayoutError(f"{name}: finger width {first.finger_w:g} um is below {MIN_FINGER_W} um, too short for three tracks")
    try:
        found = make_rows()
    except placer.PlacementError as error:
        raise LayoutError(f"{name}: {error}") from None
    # rows face each other in pairs around a gate channel, so a lone last row would have none
    if len(found) > 1 and len(found) % 2:
        raise LayoutError(f"{name}: {len(found)} rows leave the last row without a facing row")
    nets = {letter: dict(zip("DGS", sizing.cell_nets(device))) for letter, device in letters.items()}
    rails = {pins["S"] for pins in nets.values()}
    if len(rails) != 1:
        raise LayoutError(f"{name}: devices have different sources {sorted(rails)}, so the dummies have no rail")
    return Group(name, Request(first.model, first.finger_w, first.l), found, nets, rails.pop(), ring, list(ports), tuple(order), trim, tuple(joined))


def matched(name, design, first, second, ring, ports):
    """Two matched devices of the sizing in ABBA rows, as many as the sizing's layout rule gives."""
    a, b = design.devices[first], design.devices[second]
    return plan(name, design, {"A": first, "B": second},
                lambda: placer.pattern(a.fingers, b.fingers, sizing.LAYOUT_ROWS[name]), ring, ports)


def assemble(layout, group, unit):
    top = layout.create_cell(group.name)
    build = Builder(layout, top)
    rows = group.rows

    def pins(letter):
        return group.nets.get(letter)

    # pitches
    pitch_x = snap(unit.activ.width() + ACTIV_GAP)
    row_nets = sorted({net for nets in group.nets.values() for pin, net in nets.items() if pin != "G"} | {group.rail})
    if group.order:
        if sorted(group.order) != row_nets:
            raise LayoutError(f"{group.name}: track order {list(group.order)} is not the row nets {row_nets}")
        row_nets = list(group.order)
    gate_nets = sorted({nets["G"] for nets in group.nets.values()} | {group.rail})
    track_w = snap(min(TRACK_MAX, (unit.drain.height() - 2 * VIA_END - (len(row_nets) - 1) * TRACK_SPACE) / len(row_nets)))
    if track_w < TRACK_MIN:
        raise LayoutError(f"{group.name}: strap of {unit.drain.height():g} um too short for {len(row_nets)} tracks")
    # tracks spread over the whole strap, to keep their coupling low
    row_pitch = track_w + TRACK_SPACE
    if len(row_nets) > 1:
        row_pitch = snap(max(row_pitch, (unit.drain.height() - 2 * VIA_END - track_w) / (len(row_nets) - 1)))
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
    spans = {}

    def track(net, y1, y2, columns):
        left, right = track_left, track_right
        if group.trim and columns:
            right = column_x(max(columns)) + unit.activ.right + TRACK_PAST_ARRAY
        if net in group.joined:
            left = column_x(min(columns)) + unit.activ.left - TRACK_PAST_ARRAY
        tracks.setdefault(net, []).append((y1, y2))
        spans.setdefault(net, []).append((left, right))
        build.rect("Metal3", db.DBox(left, y1, right, y2))

    left_end = column_x(0) + unit.activ.left
    right_end = column_x(width - 1) + unit.activ.right
    riser_pitch = RISER + TRACK_SPACE
    nets = sorted(set(row_nets) | set(gate_nets))
    riser_x = {net: left_end - RISER_OFFSET - (i + 1) * riser_pitch for i, net in enumerate(nets)}
    track_left = min(riser_x.values()) - TRACK_PAST_RISERS
    track_right = right_end + TRACK_PAST_ARRAY

    for index, row in enumerate(rows):
        trans, sense = origins[index]
        start = (trans * unit.drain).bottom + VIA_END
        # an own order runs from the outer edge of each row, and a mirrored row starts at its channel
        order = row_nets[::-1] if group.order and sense < 0 else row_nets
        for number, net in enumerate(order):
            y1 = snap(start + number * row_pitch)
            y2 = y1 + track_w
            users = [column for column, letter in enumerate(row)
                     if net in ((pins(letter)["D"], pins(letter)["S"]) if pins(letter) else (group.rail,))]
            track(net, y1, y2, users)
            for column, letter in enumerate(row):
                for pin, shape in (("D", unit.drain), ("S", unit.source)):
                    pin_net = pins(letter)[pin] if pins(letter) else group.rail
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
            users = [column for index in (2 * pair, 2 * pair + 1) if index < len(rows)
                     for column, letter in enumerate(rows[index])
                     if (pins(letter)["G"] if pins(letter) else group.rail) == net]
            track(net, y1, y2, users)
            for index in (2 * pair, 2 * pair + 1):
                if index >= len(rows):
                    continue
                trans, sense = origins[index]
                for column, letter in enumerate(rows[index]):
                    if (pins(letter)["G"] if pins(letter) else group.rail) != net:
                        continue
                    gate = db.DTrans(column_x(column), 0) * trans * unit.gate
                    x1 = snap(gate.center().x - GATE_STUB / 2)
                    stub = box(x1, gate.center().y, x1 + GATE_STUB, y2 if sense > 0 else y1)
                    build.rect("Metal2", stub)
                    build.vias("Via2", db.DBox(x1, y1, x1 + GATE_STUB, y2), VIA, VIA_SPACE, STUB_VIA_MARGIN)

    # risers join the tracks of one net
    for net, spans_y in tracks.items():
        if net in group.joined:
            continue
        x = snap(riser_x[net])
        low = min(y1 for y1, _ in spans_y)
        high = max(y2 for _, y2 in spans_y)
        build.rect("Metal2", db.DBox(x, low, x + RISER, high))
        for y1, y2 in spans_y:
            build.vias("Via2", db.DBox(x, y1, x + RISER, y2), VIA, VIA_SPACE, VIA_END)

    # ring and wells
    array = db.DBox()
    for instance in top.each_inst():
        array += instance.dbbox()
    array += db.DBox(track_left, array.bottom, track_right, array.top)
    inner = array.enlarged(RING_GAP, RING_GAP)
    inner = db.DBox(snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top))
    outer = build.ring(inner, group.ring)
    x = snap(riser_x[group.rail])
    build.rect("Metal2", db.DBox(x, outer.bottom, x + RISER, min(y1 for y1, _ in tracks[group.rail])))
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
        if group.ring == "ptap":
            build.rect("pSD", strip.enlarged(IMPLANT_OVER_RING, IMPLANT_OVER_RING))

    build.rect("ThickGateOx", outer.enlarged(WELL_OVER_RING, WELL_OVER_RING))
    if group.ring == "ntap":
        build.rect("NWell", outer.enlarged(WELL_OVER_RING, WELL_OVER_RING))
        for index in range(len(rows)):
            trans, _ = origins[index]
            implant = trans * unit.implant
            build.rect("pSD", db.DBox(column_x(0) + implant.left, implant.bottom,
                                      column_x(width - 1) + implant.right, implant.top))

    # port labels on the tracks
    for net in group.ports:
        y1, y2 = tracks[net][0]
        build.label("Metal3", net, track_left + LABEL_INSET, (y1 + y2) / 2)

    top.flatten(-1, True)
    return Drawn(top, tracks, spans, track_left, track_right, outer)
