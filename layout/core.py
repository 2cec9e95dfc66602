"""Capacitor arrays and the core of the cyclic ADC, drawn with klayout.db."""

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL_PURPOSE = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


def nm(value):
    return int(round(value * 1000))


class Pen:
    """Draws boxes in um on one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL_PURPOSE[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def place(self, child, x, y, mirror=False, rotation=0):
        trans = db.Trans(rotation, mirror, nm(x), nm(y))
        return self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    # cuts
    def cut(self, layer, x, y):
        size = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}[layer]
        self.centred(layer, x, y, size, size)

    def via(self, bottom, top, x, y, horizontal=True):
        """A via stack between two metals (li, met1 .. met4) at one point."""
        order = ["li", "met1", "met2", "met3", "met4"]
        cuts = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}
        # pad sizes in the long and short direction for each metal
        pads = {"li": (0.17, 0.17), "met1": (0.32, 0.26), "met2": (0.32, 0.26),
                "met3": (0.38, 0.38), "met4": (0.34, 0.34)}
        first, last = order.index(bottom), order.index(top)
        for level in range(first, last):
            self.cut(cuts[order[level]], x, y)
        for level in range(first, last + 1):
            name = order[level]
            if name == "li":
                if level == first:
                    self.centred("li", x, y, 0.17, 0.17)
                continue
            along, across = pads[name]
            if name == "met1" and first == 0:
                along, across = 0.29, 0.29
            if horizontal:
                self.centred(name, x, y, along, across)
            else:
                self.centred(name, x, y, across, along)


# ---------------------------------------------------------------------------
# capacitor block

CAP = 6.9          # capm side, 95 fF at 2 fF/um2
GAP_X = 2.6        # capm to capm across a column gap, room for the bottom-plate tabs
GAP_Y = 1.5        # capm to capm across a row gap, room for one top-plate trunk
PITCH_X = CAP + GAP_X
PITCH_Y = CAP + GAP_Y
STRIP = 1.0        # top-plate met4 strip down the middle of every unit
TRUNK = 0.5        # met4 top-plate trunk width

# Common centroid: every capacitor has one unit in each row and column and its centroid at the
# middle, and the pattern maps onto itself when mirrored with p and n exchanged.
PATTERN = ["ABDC", "DCAB", "CDBA", "BACD"]       # top row first
BOTTOM_NET = {"A": "B1P", "B": "B2P", "C": "B1N", "D": "B2N"}
TOP_NET = {"A": "TP", "B": "TP", "C": "TN", "D": "TN"}
# met2 trunk for each bottom plate, by side of its column and distance from the capm edge
TRUNK_SIDE = {"A": (-1, 0.25), "B": (-1, 0.85), "C": (1, 0.25), "D": (1, 0.85)}
# top-plate trunk in each row gap, from the gap above pattern row 0 to the gap below row 3
GAP_NETS = ["TN", "TP", "TN", "TP", "TN"]
BUS_Y = {"B1P": -2.6, "B2P": -3.4, "B2N": -4.2, "B1N": -5.0}
COLLECTOR_X = {"TP": 2.3, "TN": 3.3}       # met3 bars right of the block, from its right capm edge


def unit_origin(column, row):
    """Lower left of the capm of unit (column, row); 0 and 5 are the dummy ring, row 0 at the bottom."""
    return column * PITCH_X, row * PITCH_Y


def pattern_letter(column, row):
    if 1 <= column <= 4 and 1 <= row <= 4:
        return PATTERN[4 - row][column - 1]
    return None


def gap_centre(row_below):
    """Centre of the row gap above ring row row_below."""
    return row_below * PITCH_Y + CAP + GAP_Y / 2


def draw_cap_block(pen):
    """The 6 x 6 block of cap_mim_m3_1 units; returns where its nets leave it."""
    ends = {"TP": [], "TN": [], "bottom": {}, "dummy_ring": None}
    right = 5 * PITCH_X + CAP

    # units
    for column in range(6):
        for row in range(6):
            x, y = unit_origin(column, row)
            pen.box("capm", x, y, x + CAP, y + CAP)
            pen.box("met3", x - 0.14, y - 0.14, x + CAP + 0.14, y + CAP + 0.14)
            middle = x + CAP / 2
            pen.box("met4", middle - STRIP / 2, y, middle + STRIP / 2, y + CAP)
            for k in range(8):
                pen.cut("via3", middle, y + 0.55 + k * 0.82)

    # active units: top-plate stubs and bottom-plate tabs
    for column in range(1, 5):
        for row in range(1, 5):
            letter = pattern_letter(column, row)
            x, y = unit_origin(column, row)
            middle = x + CAP / 2
            net = TOP_NET[letter]
            pattern_row = 4 - row
            if GAP_NETS[pattern_row] == net:
                top = gap_centre(row) + TRUNK / 2
                pen.box("met4", middle - STRIP / 2, y + CAP, middle + STRIP / 2, top)
            else:
                bottom = gap_centre(row - 1) - TRUNK / 2
                pen.box("met4", middle - STRIP / 2, bottom, middle + STRIP / 2, y)
            side, offset = TRUNK_SIDE[letter]
            edge = x if side < 0 else x + CAP
            trunk_x = edge + side * offset
            far = edge + side * (offset + 0.2)
            tab_y = y + CAP / 2
            pen.box("met3", edge - side * 0.14, tab_y - 0.25, far, tab_y + 0.25)
            pen.cut("via2", trunk_x, tab_y)

    # bottom-plate trunks, down through the lower dummy row to one met3 bus a net below the block
    first_x = unit_origin(1, 0)[0] - 1.2
    last_x = unit_origin(4, 0)[0] + CAP + 1.2
    for column in range(1, 5):
        x, _ = unit_origin(column, 0)
        for letter, (side, offset) in TRUNK_SIDE.items():
            edge = x if side < 0 else x + CAP
            trunk_x = edge + side * offset
            bus_y = BUS_Y[BOTTOM_NET[letter]]
            top = unit_origin(column, 4)[1] + CAP / 2 + 0.25
            pen.box("met2", trunk_x - 0.15, bus_y - 0.2, trunk_x + 0.15, top)
            pen.cut("via2", trunk_x, bus_y)
    for net, bus_y in BUS_Y.items():
        pen.box("met3", first_x, bus_y - 0.2, last_x, bus_y + 0.2)
        ends["bottom"][net] = (first_x, last_x, bus_y)

    # top-plate trunks in the row gaps, leaving on the right for one met3 collector a net
    for pattern_row_gap, net in enumerate(GAP_NETS):
        row_below = 4 - pattern_row_gap
        yc = gap_centre(row_below)
        users = []
        for row in (row_below, row_below + 1):
            for column in range(1, 5):
                letter = pattern_letter(column, row)
                if letter and TOP_NET[letter] == net:
                    users.append(unit_origin(column, row)[0] + CAP / 2)
        start = min(users) - STRIP / 2
        collector = right + COLLECTOR_X[net]
        pen.box("met4", start, yc - TRUNK / 2, collector + 0.3, yc + TRUNK / 2)
        pen.cut("via3", collector, yc)
        ends[net].append(yc)
    for net in ("TP", "TN"):
        collector = right + COLLECTOR_X[net]
        pen.box("met3", collector - 0.3, min(ends[net]) - 0.3, collector + 0.3, max(ends[net]) + 0.3)
        ends[net] = (collector, min(ends[net]), max(ends[net]))

    # dummy ring: each unit's top plate joins its bottom plate on an outward tab, then VSS on met1
    ring_inner = 1.0
    ring_width = 0.8
    left, bottom_edge = -ring_inner - ring_width, -ring_inner - ring_width
    top_edge = 5 * PITCH_Y + CAP + ring_inner + ring_width
    ring_right = right + ring_inner + ring_width
    for column in range(6):
        for row in range(6):
            if pattern_letter(column, row):
                continue
            x, y = unit_origin(column, row)
            middle_x, middle_y = x + CAP / 2, y + CAP / 2
            if column in (0, 5):
                side = -1 if column == 0 else 1
                edge = x if side < 0 else x + CAP
                via_x, via_y = edge + side * 0.5, middle_y
                pen.box("met3", edge - side * 0.14, middle_y - 0.25, edge + side * 0.7, middle_y + 0.25)
                pen.box("met4", middle_x, middle_y - 0.25, edge + side * 0.7, middle_y + 0.25)
                ring_x = edge + side * (ring_inner + ring_width / 2)
                pen.box("met1", via_x, via_y - 0.16, ring_x, via_y + 0.16)
            else:
                side = -1 if row == 0 else 1
                edge = y if side < 0 else y + CAP
                via_x, via_y = middle_x, edge + side * 0.5
                pen.box("met3", middle_x - 0.25, edge - side * 0.14, middle_x + 0.25, edge + side * 0.7)
                pen.box("met4", middle_x - STRIP / 2, edge, middle_x + STRIP / 2, edge + side * 0.7)
                ring_y = edge + side * (ring_inner + ring_width / 2)
                pen.box("met1", via_x - 0.16, via_y, via_x + 0.16, ring_y)
            pen.cut("via3", via_x, via_y)
            pen.cut("via2", via_x, via_y)
            pen.cut("via1", via_x, via_y)
            pen.centred("met2", via_x, via_y, 0.4, 0.4)
            pen.centred("met1", via_x, via_y, 0.32, 0.32)
    # ring on met1, open at the bottom where the bottom-plate trunks leave
    pen.box("met1", left, bottom_edge, left + ring_width, top_edge)
    pen.box("met1", ring_right - ring_width, bottom_edge, ring_right, top_edge)
    pen.box("met1", left, top_edge - ring_width, ring_right, top_edge)
    pen.box("met1", left, bottom_edge, ring_right, bottom_edge + ring_width)
    ends["dummy_ring"] = (left, bottom_edge, ring_right, top_edge)
    ends["right"] = right
    return ends


# ---------------------------------------------------------------------------
# build

def build_capblock(layout):
    cell = layout.create_cell("dev_capblock")
    pen = Pen(layout, cell)
    ends = draw_cap_block(pen)
    for net in ("TP", "TN"):
        x, y, _ = ends[net]
        pen.label("met3", net, x, y)
    for net, (x, _, y) in ends["bottom"].items():
        pen.label("met3", net, x + 0.3, y)
    left, bottom, _, _ = ends["dummy_ring"]
    pen.label("met1", "VSS", left + 0.4, bottom + 0.4)
    return cell


def main(argv):
    target = argv[1] if len(argv) > 1 else "core"
    layout = db.Layout()
    layout.dbu = 0.001
    builders = {"dev_capblock": build_capblock}
    cell = builders[target](layout)
    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    layout.write(os.path.join(out, target + ".gds"))


if __name__ == "__main__":
    main(sys.argv)
