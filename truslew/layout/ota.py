"""The whole OTA: the signed-off pair and mirror, the bias row, M6, R_Z and C_C, wired.

The pair sits bottom left with the mirror to its right, so that n1 and n2 pass
between them on straight Metal3 bridges. M6 follows the mirror, R_Z stands on
the n1 jog between them and C_C sits over the mirror. The bias row runs
across the top under the VDD strap.
"""

import klayout.db as db

from truslew.layout import mirror, pair, placer, rows, units
from truslew.layout.builder import RING_WIDTH, Builder, LayoutError, snap

NAME = "ota"
BIAS = "ota_bias"
SECOND = "ota_m6"
BIAS_ROWS = 2
# OUT on the outside beside VDD, away from tail and IBIAS
BIAS_TRACKS = ("OUT", "VDD", "TAIL", "IBIAS")

# floorplan
GROUP_GAP = 4.0  # outline to outline, room for one Metal4 trunk
TRUNK = 1.0  # Metal4
STRAP = 3.0  # Metal1 supply straps
TAB = 4.0  # Metal5 tab of C_C's bottom plate
LANDING = 2.0  # via stack on a resistor pad
LABEL_LENGTH = 2.0  # Metal3 piece that carries a port label in the top cell
LABEL_INSET = 0.3


def bias_plan(design):
    devices = design.devices
    counts = [("A", devices["M7"].fingers), ("B", devices["M5"].fingers), ("C", devices["M8"].fingers)]
    return rows.plan(BIAS, design, {"A": "M7", "B": "M5", "C": "M8"},
                     lambda: placer.centred(counts, BIAS_ROWS), "ntap",
                     order=BIAS_TRACKS, trim=True, joined=("TAIL",))


def second_plan(design):
    return rows.plan(SECOND, design, {"A": "M6"},
                     lambda: placer.centred([("A", design.devices["M6"].fingers)]), "ptap")


PLANS = (pair.plan, mirror.plan, bias_plan, second_plan)


def passive_requests(design):
    return units.Request(design.rz.model, design.rz.w, design.rz.l), units.Request(design.cc.model, design.cc.w, design.cc.l)


def requests(design):
    return [plan(design).unit for plan in PLANS] + list(passive_requests(design))


class Placed:
    """A drawn group at an offset in the top cell, with its reach points in top-cell um."""

    def __init__(self, top, drawn, x, y):
        self.offset = place_cell(top, drawn.cell, x, y)
        self.drawn = drawn
        self.box = drawn.cell.dbbox().moved(self.offset)
        self.ring = drawn.ring.moved(self.offset)
        self.left = drawn.track_left + self.offset.x
        self.right = drawn.track_right + self.offset.x

    def tracks(self, net):
        return [(y1 + self.offset.y, y2 + self.offset.y) for y1, y2 in self.drawn.tracks[net]]

    def track(self, net, pick=min):
        return pick(self.tracks(net), key=lambda span: span[0])

    def reach(self, net, span):
        """Left and right ends of the track of net at span."""
        x1, x2 = self.drawn.spans[net][self.tracks(net).index(span)]
        return x1 + self.offset.x, x2 + self.offset.x


def place_cell(top, cell, x, y):
    """An instance of cell with its outline's lower left corner at (x, y), on the grid."""
    outline = cell.dbbox()
    offset = db.DVector(snap(x - outline.left), snap(y - outline.bottom))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset)))
    return offset


def assemble(layout, design, paths):
    drawn = {}
    for plan in PLANS:
        group = plan(design)
        drawn[group.name] = rows.assemble(layout, group, units.read_mos(layout, paths[group.unit.name]))
    rz_request, cc_request = passive_requests(design)
    resistor = units.read_resistor(layout, paths[rz_request.name])
    capacitor = units.read_capacitor(layout, paths[cc_request.name])

    top = layout.create_cell(NAME)
    build = Builder(layout, top)

    # groups
    input_pair = Placed(top, drawn[pair.NAME], 0, 0)
    column = input_pair.box.right + GROUP_GAP
    first_n1 = input_pair.track("N1")
    # the mirror's first N1 track at the height of the pair's
    load_cell = drawn[mirror.NAME]
    load_n1_height = min(y1 for y1, _ in load_cell.tracks["N1"]) - load_cell.cell.dbbox().bottom
    load = Placed(top, load_cell, column, first_n1[0] - load_n1_height)
    # a C_C wider than the mirror pushes R_Z and M6 out, so that R_Z's via stacks clear its plates
    cc_right = column + capacitor.cell.dbbox().width()
    gap_left = max(load.box.right, cc_right)
    second_x = max(load.box.right + GROUP_GAP, cc_right + resistor.extent.width() + 2 * GROUP_GAP)
    second = Placed(top, drawn[SECOND], second_x, load.box.bottom)
    jog_x = snap((gap_left + second.box.left) / 2)

    # n1 and n2 bridges, pair to mirror
    for net in ("N1", "N2"):
        span = load.track(net)
        if span not in input_pair.tracks(net):
            raise LayoutError(f"{NAME}: the mirror's {net} track at {span} meets no {net} track of the pair")
        build.rect("Metal3", db.DBox(input_pair.right, span[0], load.left, span[1]))
    n1_bridge = db.DBox(input_pair.right, first_n1[0], load.left, first_n1[1])
    n2_span = load.track("N2")
    n2_bridge = db.DBox(input_pair.right, n2_span[0], load.left, n2_span[1])

    # R_Z in the gap, over the mirror and M6
    rz_base = max(load.box.top, second.box.top) + GROUP_GAP
    rz_offset = place_cell(top, resistor.cell, jog_x - resistor.extent.width() / 2, rz_base)
    low_pad, high_pad = (pad.moved(rz_offset) for pad in resistor.ends)
    rz_x = snap(low_pad.center().x)

    # C_C over the mirror, and the bias row above whichever of the pair, R_Z and C_C reaches higher
    cc_offset = place_cell(top, capacitor.cell, column, rz_base)
    plate = capacitor.bottom.moved(cc_offset)
    top_plate = capacitor.top.moved(cc_offset)
    rz_top = resistor.cell.dbbox().moved(rz_offset).top
    cc_top = capacitor.cell.dbbox().moved(cc_offset).top
    bias = Placed(top, drawn[BIAS], 0, max(input_pair.box.top, rz_top, cc_top) + GROUP_GAP)

    # n1 jog: mirror, gate of M6 and the low end of R_Z
    load_n1 = load.track("N1")
    gate_n1 = second.track("N1")
    build.rect("Metal3", db.DBox(load.right, load_n1[0], rz_x + TRUNK / 2, load_n1[1]))
    build.rect("Metal3", db.DBox(rz_x - TRUNK / 2, gate_n1[0], second.left, gate_n1[1]))
    low_landing = db.DBox(rz_x - LANDING / 2, low_pad.top - LANDING, rz_x + LANDING / 2, low_pad.top)
    build.stack("Metal2", "Metal4", low_landing)
    build.rect("Metal4", db.DBox(rz_x - TRUNK / 2, load_n1[0], rz_x + TRUNK / 2, low_landing.top))
    for y1, y2 in (load_n1, gate_n1):
        build.via("Metal3", "Metal4", db.DBox(rz_x - TRUNK / 2, y1, rz_x + TRUNK / 2, y2))

    # tail: top track of the pair up through both bias rows, which M5 alone uses
    tail_x = snap(input_pair.box.right + GROUP_GAP / 2)
    pair_tail = input_pair.track("TAIL", max)
    bias_tails = bias.tracks("TAIL")
    for span in bias_tails:
        x1, x2 = bias.reach("TAIL", span)
        if not (bias.left <= tail_x - TRUNK / 2 and tail_x + TRUNK / 2 <= bias.right):
            raise LayoutError(f"{NAME}: the tail trunk at x = {tail_x:g} um lies outside the bias row's tracks")
        # A pair narrower than M5's units leaves the trunk beside the trimmed track, so the track is drawn out to it.
        if tail_x - TRUNK / 2 < x1 or tail_x + TRUNK / 2 > x2:
            reach = db.DBox(min(x1, tail_x - TRUNK / 2), span[0], max(x2, tail_x + TRUNK / 2), span[1])
            build.rect("Metal3", reach)
    build.rect("Metal3", db.DBox(input_pair.right, pair_tail[0], tail_x + TRUNK / 2, pair_tail[1]))
    tail_trunk = db.DBox(tail_x - TRUNK / 2, pair_tail[0], tail_x + TRUNK / 2, max(y2 for _, y2 in bias_tails))
    build.rect("Metal4", tail_trunk)
    for y1, y2 in [pair_tail] + bias_tails:
        build.via("Metal3", "Metal4", db.DBox(tail_x - TRUNK / 2, y1, tail_x + TRUNK / 2, y2))

    if plate.top + GROUP_GAP > bias.box.bottom + 1e-9:
        raise LayoutError(f"{NAME}: C_C reaches y = {plate.top:g} um, into the bias row")
    if top_plate.right > low_landing.left:
        raise LayoutError(f"{NAME}: C_C overlaps R_Z")

    # nz: top plate to the high end of R_Z on TopMetal1
    high_landing = db.DBox(rz_x - LANDING / 2, high_pad.bottom, rz_x + LANDING / 2, high_pad.bottom + LANDING)
    build.stack("Metal2", "TopMetal1", high_landing)
    nz_tab = db.DBox(top_plate.right - LANDING, high_landing.bottom, high_landing.right, high_landing.top)
    build.rect("TopMetal1", nz_tab)

    # OUT: bottom plate up to the bias row, M6's drain out to the right-hand trunk
    bias_out = bias.track("OUT")
    tab_x = snap(plate.center().x)
    tab = db.DBox(tab_x - TAB / 2, plate.top - TAB, tab_x + TAB / 2, bias_out[1])
    build.rect("Metal5", tab)
    build.stack("Metal3", "Metal5", db.DBox(tab.left, bias_out[0], tab.right, bias_out[1]))
    out_x = snap(max(second.box.right, bias.box.right) + GROUP_GAP / 2)
    second_out = second.track("OUT")
    build.rect("Metal3", db.DBox(second.right, second_out[0], out_x + TRUNK / 2, second_out[1]))
    build.rect("Metal3", db.DBox(bias.reach("OUT", bias_out)[1], bias_out[0], out_x + TRUNK / 2, bias_out[1]))
    out_trunk = db.DBox(out_x - TRUNK / 2, second_out[0], out_x + TRUNK / 2, bias_out[1])
    build.rect("Metal4", out_trunk)
    for y1, y2 in (second_out, bias_out):
        build.via("Metal3", "Metal4", db.DBox(out_x - TRUNK / 2, y1, out_x + TRUNK / 2, y2))

    # supply straps over the rings
    vdd = db.DBox(bias.ring.left, bias.ring.top - RING_WIDTH, bias.ring.right, bias.ring.top - RING_WIDTH + STRAP)
    build.rect("Metal1", vdd)
    if abs(load.ring.bottom - second.ring.bottom) > 1e-9:
        raise LayoutError(f"{NAME}: the rings of the mirror and M6 do not share a bottom edge for the VSS strap")
    vss = db.DBox(load.ring.left, load.ring.bottom + RING_WIDTH - STRAP, second.ring.right, load.ring.bottom + RING_WIDTH)
    build.rect("Metal1", vss)

    # labels
    for name, net, group in (("INP", "INP", input_pair), ("INN", "INN", input_pair), ("IBIAS", "IBIAS", bias)):
        y1, y2 = group.track(net)
        piece = db.DBox(group.left + LABEL_INSET, y1, group.left + LABEL_INSET + LABEL_LENGTH, y2)
        build.rect("Metal3", piece)
        build.label("Metal3", name, piece.center().x, piece.center().y)
    build.label("Metal1", "VDD", vdd.center().x, vdd.center().y)
    build.label("Metal1", "VSS", vss.center().x, vss.center().y)
    build.label("Metal4", "OUT", out_trunk.center().x, out_trunk.center().y)
    build.label("Metal3", "n1", n1_bridge.center().x, n1_bridge.center().y)
    build.label("Metal3", "n2", n2_bridge.center().x, n2_bridge.center().y)
    build.label("Metal4", "tail", tail_trunk.center().x, tail_trunk.center().y)
    build.label("TopMetal1", "nz", nz_tab.center().x, nz_tab.center().y)
    return top

