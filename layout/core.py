"""Capacitor arrays and the core of the cyclic ADC, drawn with klayout.db."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402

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

    def cut(self, layer, x, y):
        size = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}[layer]
        self.centred(layer, x, y, size, size)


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
    ends = {"TP": [], "TN": []}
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
    # both collectors span the rows of all five trunks, so that TP's is as long as TN's
    low = min(min(ends["TP"]), min(ends["TN"]))
    high = max(max(ends["TP"]), max(ends["TN"]))
    for net in ("TP", "TN"):
        collector = right + COLLECTOR_X[net]
        pen.box("met3", collector - 0.3, low - 0.3, collector + 0.3, high + 0.3)
        ends[net] = (collector, low, high)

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
    # the bottom-plate trunks cross the ring's lower side on met2
    pen.box("met1", left, bottom_edge, left + ring_width, top_edge)
    pen.box("met1", ring_right - ring_width, bottom_edge, ring_right, top_edge)
    pen.box("met1", left, top_edge - ring_width, ring_right, top_edge)
    pen.box("met1", left, bottom_edge, ring_right, bottom_edge + ring_width)
    ends["dummy_ring"] = (left, bottom_edge, ring_right, top_edge)
    return ends


# ---------------------------------------------------------------------------
# transmission-gate chains

# A chain is a row of series NMOS fingers and a matching row of PMOS fingers, both turned so that
# the source and drain strips run along x. Strip i of both rows sits at the same y and one met1
# bridge across the gap makes each strip one net. NMOS gates are contacted on the left, PMOS
# gates on the right.
CHAIN_GAP = 0.8
CHAIN_PITCH = 0.84


def chain_strip_y(top, index):
    return top - 0.345 - CHAIN_PITCH * index


def chain_gate_y(top, index):
    return top - 0.765 - CHAIN_PITCH * index


def chain_bottom(top, count):
    return top - 0.69 - CHAIN_PITCH * count


def draw_chain(layout, parent, name, gap_x, top, width, strips, n_gates, p_gates):
    """Draws one chain with its gap centred on gap_x; returns the head points of every gate."""
    pen = Pen(layout, parent)
    for kind, gates, device, length in (("n", n_gates, "nfet_01v8_lvt", 0.15), ("p", p_gates, "pfet_01v8_lvt", 0.35)):
        child = layout.create_cell(name + "_" + kind)
        devices.fingers(child, 0, 0, device, width, length, list(gates), list(strips), split=True, well=False)
        if kind == "n":
            pen.place(child, gap_x - CHAIN_GAP / 2 - width, top, rotation=3)
        else:
            pen.place(child, gap_x + CHAIN_GAP / 2 + width, top - 0.1, mirror=True, rotation=3)
    heads = {"n": [], "p": []}
    for index in range(len(n_gates)):
        y = chain_gate_y(top, index)
        heads["n"].append((n_gates[index], gap_x - CHAIN_GAP / 2 - width - 0.365, y))
        heads["p"].append((p_gates[index], gap_x + CHAIN_GAP / 2 + width + 0.365, y))
    for index in range(len(strips)):
        y = chain_strip_y(top, index)
        pen.box("met1", gap_x - CHAIN_GAP / 2 - 0.5, y - 0.13, gap_x + CHAIN_GAP / 2 + 0.5, y + 0.13)
    return heads


def strip_via(pen, x, y, top_metal="met2"):
    """Via from a chain strip (met1) up to a vertical line."""
    order = ["met1", "met2", "met3", "met4"]
    pen.centred("met1", x, y, 0.32, 0.26)
    for level in range(order.index(top_metal)):
        lower, upper = order[level], order[level + 1]
        pen.cut({"met1": "via1", "met2": "via2", "met3": "via3"}[lower], x, y)
        size = {"met2": (0.28, 0.37), "met3": (0.5, 0.5), "met4": (0.5, 0.5)}[upper]
        pen.centred(upper, x, y, *size)


def jumper(pen, head_x, head_y, track_x):
    """met1 from a gate head to a met2 control track, with the via at the track."""
    pen.box("met1", min(head_x, track_x) - 0.16, head_y - 0.13, max(head_x, track_x) + 0.16, head_y + 0.13)
    pen.cut("via1", track_x, head_y)
    pen.centred("met2", track_x, head_y, 0.28, 0.32)


# ---------------------------------------------------------------------------
# one capacitor array

ROW_NETS = ["INP", "OUTP", "BUSP", "B2P", "B1P", "VREFP", "VCM", "VREFN", "B1N", "B2N", "BUSN", "OUTN", "INN"]
LINE_X = dict(zip(ROW_NETS, [24.8, 25.6, 26.4, 27.2, 28.7, 29.35, 30.0, 30.65, 31.3, 32.8, 33.6, 34.4, 35.2]))
PASS_DOWN = ["INP", "BUSP", "VREFP", "VCM", "VREFN", "BUSN", "INN"]
SWITCH_GAP_X = 30.0

# (top, width, strips, NMOS gates, PMOS gates)
CHAINS = [
    (-9.4, 8, ["INP", "BUSP", "OUTP"], ["INSQ", "INSQB"], ["INSQB", "INSQ"]),
    (-12.6, 6, ["OUTP", "B1P", "BUSP", "B2P", "VREFP", "B2N", "BUSN", "B1N", "OUTN"],
     ["HLD", "SIG", "SIG", "DP", "DN", "SIG", "SIG", "HLD"],
     ["HLDB", "SIGB", "SIGB", "DPB", "DNB", "SIGB", "SIGB", "HLDB"]),
    (-20.8, 2, ["B1P", "VCM", "B1N"], ["RSTQ", "RSTQ"], ["RSTB", "RSTB"]),
    (-23.97, 6, ["VCM", "B2P", "VREFN", "B2N", "VCM"], ["DM", "DN", "DP", "DM"], ["DMB", "DNB", "DPB", "DMB"]),
    (-28.82, 8, ["OUTN", "BUSN", "INN"], ["INSQB", "INSQ"], ["INSQ", "INSQB"]),
]
N_TRACKS = ["HLD", "SIG", "DP", "DN", "DM", "RSTQ", "INSQ", "INSQB"]
P_TRACKS = ["HLDB", "SIGB", "DPB", "DNB", "DMB", "RSTB", "INSQB", "INSQ"]
N_TRACK_X = {net: 20.5 - 0.6 * k for k, net in enumerate(N_TRACKS)}
P_TRACK_X = {net: 39.5 + 0.6 * k for k, net in enumerate(P_TRACKS)}
SWITCH_TOP, SWITCH_BOTTOM = -8.4, -32.3

# top-plate chain right of the block, centred on its middle row gap
TOP_GAP_X = 64.4
TOP_CHAIN = (26.475, 3, ["SUMN", "TN", "VCM", "TP", "SUMP"], ["HLD", "TOP", "TOP", "HLD"], ["HLDB", "TOPB", "TOPB", "HLDB"])
TOP_N_TRACK_X = {"HLD": 59.2, "TOP": 59.8}
TOP_P_TRACK_X = {"HLDB": 75.2, "TOPB": 75.8}
VCM_RISER_X = 76.4
VDD_X = 77.6
VSS_X = -3.5
EDGE_RIGHT = 79.0

TRACK_Y = dict(BUS_Y, VCM=-5.8, OUTP=-6.6, OUTN=-7.4)

# logic, in row order: (instance, kit cell, {pin: net})
LOGIC = [
    ("xgrst", "a221o_1", {"A1": "P1", "A2": "RST1", "B1": "P2", "B2": "RST2", "C1": "PRE", "X": "RSTQ"}),
    ("xgsig", "a22o_1", {"A1": "P1", "A2": "SAMP1", "B1": "P2", "B2": "SAMP2", "X": "SIG"}),
    ("xgtop", "a221o_1", {"A1": "P1E", "A2": "SAMP1", "B1": "P2E", "B2": "SAMP2", "C1": "RSTQ", "X": "TOP"}),
    ("xghld", "a22o_1", {"A1": "P1", "A2": "HOLD1", "B1": "P2", "B2": "HOLD2", "X": "HLD"}),
    ("xgck", "a22o_1", {"A1": "P1E", "A2": "SAMP1", "B1": "P2E", "B2": "SAMP2", "X": "CKS"}),
    ("xgsq", "or2_1", {"A": "P2", "B": "PRE", "X": "INSG"}),
    ("xck1", "dlygate4sd3_1", {"A": "CKS", "X": "CKD1"}),
    ("xck2", "dlygate4sd3_1", {"A": "CKD1", "X": "CKD2"}),
    ("xlsq", "dlxtp_1", {"D": "INSEL", "GATE": "INSG", "Q": "INSQ"}),
    ("xck3", "clkinv_2", {"A": "CKD2", "Y": "CKC"}),
    ("xhl1", "nand2_1", {"A": "UOP", "B": "HB", "Y": "H"}),
    ("xhl2", "nand2_1", {"A": "UON", "B": "H", "Y": "HB"}),
    ("xll1", "nand2_1", {"A": "LOP", "B": "LB", "Y": "L"}),
    ("xll2", "nand2_1", {"A": "LON", "B": "L", "Y": "LB"}),
    ("xhib", "buf_1", {"A": "H", "X": "HI"}),
    ("xlob", "buf_1", {"A": "L", "X": "LO"}),
    ("xgdp", "and2_1", {"A": "HLD", "B": "H", "X": "DP"}),
    ("xgdn", "and2_1", {"A": "HLD", "B": "LB", "X": "DN"}),
    ("xgdm", "a31o_1", {"A1": "HLD", "A2": "HB", "A3": "L", "B1": "RSTQ", "X": "DM"}),
    ("xisel", "inv_1", {"A": "INSQ", "Y": "INSQB"}),
    ("xisig", "inv_1", {"A": "SIG", "Y": "SIGB"}),
    ("xitop", "inv_4", {"A": "TOP", "Y": "TOPB"}),
    ("xihld", "inv_1", {"A": "HLD", "Y": "HLDB"}),
    ("xirst", "inv_1", {"A": "RSTQ", "Y": "RSTB"}),
    ("xidp", "inv_1", {"A": "DP", "Y": "DPB"}),
    ("xidn", "inv_1", {"A": "DN", "Y": "DNB"}),
    ("xidm", "inv_1", {"A": "DM", "Y": "DMB"}),
]
# nets that leave the array at its lower edge, besides the pass-through lines
BOTTOM_PORTS = ["P1", "P2", "P1E", "P2E", "SAMP1", "SAMP2", "HOLD1", "HOLD2", "RST1", "RST2", "PRE",
                "UOP", "UON", "LOP", "LON", "INSEL", "CKC", "HI", "LO"]
ROW_Y = -52.0          # origin of the logic row; VPWR is on top
ROW_START = -2.76
SITE = 0.46
TRACK_PITCH = 0.7


def kit_pins(layout, name):
    """Pin name to the (x, y) offset where an mcon fits on the pin's li1, nearest mid-height."""
    cell = layout.cell("sky130_fd_sc_hd__" + name)
    li = db.Region(cell.begin_shapes_rec(layout.find_layer(67, 20)))
    metal = db.Region(cell.begin_shapes_rec(layout.find_layer(68, 20)))
    pins = {}
    for shape in cell.shapes(layout.find_layer(67, 5)).each():
        if not shape.is_text():
            continue
        pin, x = shape.text.string, shape.text.x
        best = pins.get(pin)
        # the met1 pad must stay 0.14 um off both rails and off the cell's own met1
        for step in range(0, 33):
            y = 540 + step * 50
            cut = db.Region(db.Box(x - 85, y - 85, x + 85, y + 85))
            pad = db.Region(db.Box(x - 270, y - 300, x + 270, y + 300))
            if (cut - li).is_empty() and (pad & metal).is_empty():
                score = abs(y - 1190)
                if best is None or score < best[2]:
                    best = (x / 1000, y / 1000, score)
        if best is not None:
            pins[pin] = best
    width = (cell.bbox().width() - 380) / 1000
    return {pin: (x, y) for pin, (x, y, _) in pins.items()}, width


def load_kit(layout, names):
    source = db.Layout()
    source.read(KIT_CELLS)
    for name in names:
        full = "sky130_fd_sc_hd__" + name
        if layout.cell(full) is None:
            layout.create_cell(full).copy_tree(source.cell(full))


def place_logic(layout, blocked):
    """Places the logic row on the site grid, skipping any x where a pin would meet a line from above."""
    load_kit(layout, {entry[1] for entry in LOGIC} | {"tapvpwrvgnd_1", "fill_1"})
    placed, pins = [], []
    x = ROW_START
    since_tap = 99.0
    for instance, kind, nets in LOGIC:
        offsets, width = kit_pins(layout, kind)
        while True:
            if since_tap > 8.0:
                placed.append(("tapvpwrvgnd_1", x))
                x += SITE
                since_tap = 0.0
                continue
            clear = all(abs(x + offsets[pin][0] - line) > 0.5 for pin in nets for line in blocked)
            if clear:
                break
            placed.append(("fill_1", x))
            x += SITE
            since_tap += SITE
        placed.append((kind, x))
        for pin, net in nets.items():
            pins.append((net, x + offsets[pin][0], ROW_Y + offsets[pin][1], instance + "/" + pin))
        x += width
        since_tap += width
    placed.append(("tapvpwrvgnd_1", x))
    x += SITE
    return placed, pins, x


def assign_tracks(spans, first_y, step):
    """Left-edge packing: nets whose x spans do not overlap share a track. Returns {net: y}."""
    tracks, result = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(tracks):
            if low > end + 0.9:
                tracks[index] = high
                result[net] = first_y + step * index
                break
        else:
            tracks.append(high)
            result[net] = first_y + step * (len(tracks) - 1)
    return result


def stub(pen, x, y_from, y_to, via_at_end=True):
    """met2 stub from a kit cell pin (y_from) to a met3 track (via2 at y_to)."""
    pen.cut("mcon", x, y_from)
    pen.centred("met1", x, y_from, 0.26, 0.32)
    pen.cut("via1", x, y_from)
    pen.centred("met2", x, y_from, 0.28, 0.32)
    low, high = min(y_from, y_to), max(y_from, y_to)
    pen.box("met2", x - 0.14, low - 0.185, x + 0.14, high + 0.185)
    if via_at_end:
        pen.cut("via2", x, y_to)


def draw_cap_array(layout, name="cap_array"):
    """One array: capacitor block, switches, logic and their routes. Returns the cell and its port points."""
    cell = layout.create_cell(name)
    pen = Pen(layout, cell)
    ports = {}
    block = draw_cap_block(pen)
    ring_left, ring_bottom, ring_right, _ = block["dummy_ring"]

    # switches
    heads = {"n": [], "p": []}
    strips = {}
    for index, (top, width, nets, n_gates, p_gates) in enumerate(CHAINS):
        found = draw_chain(layout, cell, "%s_switch%d" % (name, index), SWITCH_GAP_X, top, width, nets, n_gates, p_gates)
        heads["n"] += found["n"]
        heads["p"] += found["p"]
        for k, net in enumerate(nets):
            strips.setdefault(net, []).append(chain_strip_y(top, k))
    for net, head_x, head_y in heads["n"]:
        jumper(pen, head_x, head_y, N_TRACK_X[net])
    for net, head_x, head_y in heads["p"]:
        jumper(pen, head_x, head_y, P_TRACK_X[net])
    gate_span = {}
    for side, tracks in (("n", N_TRACK_X), ("p", P_TRACK_X)):
        for net, x in tracks.items():
            ys = [y for gate, _, y in heads[side] if gate == net]
            gate_span[(side, net)] = (x, min(ys), max(ys))

    # source and drain lines over the switches
    row_bottom = ROW_Y - 0.24
    for net, x in LINE_X.items():
        for y in strips[net]:
            strip_via(pen, x, y)
        low, high = min(strips[net]), max(strips[net])
        if net in TRACK_Y:
            high = TRACK_Y[net]
        if net in PASS_DOWN:
            low = None
        ports[net] = (x, low, high)

    # taps of the switches, VSS to the left and VDD to the right
    nwell_bottom = chain_bottom(CHAINS[-1][0], 2) - 1.2
    pen.box("nwell", SWITCH_GAP_X + 0.22, nwell_bottom, SWITCH_GAP_X + 8.6, SWITCH_TOP + 0.2)
    for tap_y in (SWITCH_TOP - 0.41, nwell_bottom + 0.4):
        metal = devices.tap(cell, 21.6, tap_y, "p", 7.6)
        pen.box("met1", VSS_X - 0.3, metal[1], metal[2], metal[3])
        metal = devices.tap(cell, 30.8, tap_y, "n", 7.4, well=False)
        pen.box("met1", metal[0], metal[1], VDD_X + 0.3, metal[3])

    # top-plate chain
    top, width, nets, n_gates, p_gates = TOP_CHAIN
    found = draw_chain(layout, cell, name + "_top", TOP_GAP_X, top, width, nets, n_gates, p_gates)
    for net, head_x, head_y in found["n"]:
        jumper(pen, head_x, head_y, TOP_N_TRACK_X[net])
    for net, head_x, head_y in found["p"]:
        jumper(pen, head_x, head_y, TOP_P_TRACK_X[net])
    strip_y = {net: chain_strip_y(top, k) for k, net in enumerate(nets)}

    # Every gate track runs on past the top strip, so that a plate or summing wire above the chain
    # crosses it just as its partner below does.
    beyond = strip_y[nets[0]] + 0.35
    for side, tracks, heads_found in (("n", TOP_N_TRACK_X, found["n"]), ("p", TOP_P_TRACK_X, found["p"])):
        for net, x in tracks.items():
            ys = [y for gate, _, y in heads_found if gate == net]
            gate_span[("top" + side, net)] = (x, min(ys), beyond)
    n_left = TOP_GAP_X - CHAIN_GAP / 2 - width
    p_right = TOP_GAP_X + CHAIN_GAP / 2 + width
    for net in ("TP", "TN"):
        collector, _, _ = block[net]
        y = strip_y[net]
        strip_via(pen, n_left + 1.0, y, "met4")
        pen.box("met4", collector - 0.25, y - 0.17, n_left + 1.0, y + 0.17)
        pen.cut("via3", collector, y)
    for net in ("SUMP", "SUMN"):
        y = strip_y[net]
        strip_via(pen, p_right - 1.4, y, "met4")
        pen.box("met4", p_right - 1.4, y - 0.25, EDGE_RIGHT, y + 0.25)
        ports[net] = (EDGE_RIGHT - 0.3, y)
    y = strip_y["VCM"]
    strip_via(pen, p_right - 1.0, y, "met3")
    pen.box("met3", p_right - 1.0, y - 0.17, VCM_RISER_X + 0.17, y + 0.17)

    # met3 shields where the plate nets cross the control lines: VSS under TP and TN, VCM under SUMP and SUMN
    tap_y = top + 0.5 + 0.205
    low, high = min(strip_y["TP"], strip_y["TN"]) - 0.4, max(strip_y["TP"], strip_y["TN"]) + 0.4
    pen.box("met3", TOP_N_TRACK_X["HLD"] - 0.75, low, TOP_N_TRACK_X["TOP"] + 0.35, tap_y + 0.25)
    pen.cut("via1", TOP_N_TRACK_X["HLD"] - 0.5, tap_y)
    pen.centred("met2", TOP_N_TRACK_X["HLD"] - 0.5, tap_y, 0.28, 0.37)
    pen.cut("via2", TOP_N_TRACK_X["HLD"] - 0.5, tap_y)

    # VSS line and a met3 cover between the plate collectors and the gate tracks. HLD ran beside the TN
    # collector and its three gap trunks, but beside only one of TP's, and gave TN twice the coupling.
    shield_x = TOP_N_TRACK_X["HLD"] - 0.5
    bottom = min(block["TP"][1], block["TN"][1]) - 1.0
    pen.box("met2", shield_x - 0.14, bottom, shield_x + 0.14, tap_y)
    pen.box("met3", block["TN"][0] + 0.6, bottom, TOP_N_TRACK_X["TOP"] + 0.35, tap_y + 0.25)
    low, high = min(strip_y["SUMP"], strip_y["SUMN"]) - 0.4, max(strip_y["SUMP"], strip_y["SUMN"]) + 0.4
    pen.box("met3", TOP_P_TRACK_X["HLDB"] - 0.35, low, VCM_RISER_X + 0.17, high)
    pen.box("met3", VCM_RISER_X - 0.17, TRACK_Y["VCM"] - 0.17, VCM_RISER_X + 0.17, y + 0.17)
    pen.box("nwell", TOP_GAP_X + 0.22, chain_bottom(top, 4) - 0.5, p_right + 0.4, top + 1.3)
    tap_y = top + 0.5
    metal = devices.tap(cell, n_left, tap_y, "p", width)
    pen.box("met1", ring_right - 0.4, metal[1], metal[2], metal[3])
    metal = devices.tap(cell, TOP_GAP_X + 0.5, tap_y, "n", width, well=False)
    pen.box("met1", metal[0], metal[1], VDD_X + 0.3, metal[3])

    # tracks above the switches
    pen.box("met3", LINE_X["VCM"] - 0.17, TRACK_Y["VCM"] - 0.17, VCM_RISER_X + 0.17, TRACK_Y["VCM"] + 0.17)
    for net in ("OUTP", "OUTN"):
        x, y = LINE_X[net], TRACK_Y[net]
        pen.cut("via2", x, y)
        pen.centred("met3", x, y, 0.5, 0.5)
        pen.cut("via3", x, y)
        pen.centred("met4", x, y, 0.5, 0.5)
        pen.box("met4", x, y - 0.17, EDGE_RIGHT, y + 0.17)
        ports[net + "_edge"] = (EDGE_RIGHT - 0.3, y)
    for net in ("B1P", "B2P", "B2N", "B1N", "VCM"):
        pen.cut("via2", LINE_X[net], TRACK_Y[net])

    # logic row and its two channels
    from_above = {}
    for (side, net), (x, low, high) in gate_span.items():
        from_above.setdefault(net, []).append(x)
    blocked = [x for xs in from_above.values() for x in xs] + [LINE_X[net] for net in PASS_DOWN] + [VDD_X]
    placed, pins, row_end = place_logic(layout, blocked)
    for kind, x in placed:
        pen.place(layout.cell("sky130_fd_sc_hd__" + kind), x, ROW_Y)
    pen.box("met1", VSS_X - 0.3, ROW_Y - 0.24, ROW_START, ROW_Y + 0.24)
    pen.box("met1", row_end, ROW_Y + 2.48, VDD_X + 0.3, ROW_Y + 2.96)
    pen.box("met1", VSS_X - 0.3, ring_bottom, VSS_X + 0.3, ROW_Y + 0.24)
    pen.box("met1", VSS_X - 0.3, ring_bottom, ring_left + 0.4, ring_bottom + 0.8)
    pen.box("met1", VDD_X - 0.3, ROW_Y + 2.48, VDD_X + 0.3, tap_y + 0.41)

    upper_nets = set(from_above)
    for net, _, _, _ in pins:
        if net not in BOTTOM_PORTS and net not in ("CKC", "HI", "LO"):
            upper_nets.add(net)
    spans = {}
    for net, x, _, _ in pins:
        if net in upper_nets:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    for net, xs in from_above.items():
        for x in xs:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    upper_first = ROW_Y + 2.96 + 1.0
    upper = assign_tracks(spans, upper_first, TRACK_PITCH)
    for net, y in upper.items():
        low, high = spans[net]
        pen.box("met3", low - 0.3, y - 0.17, high + 0.3, y + 0.17)
    channel_top = max(upper.values()) + 0.5
    if channel_top > SWITCH_BOTTOM - 0.5:
        raise RuntimeError("logic channel reaches the switches")
    for net, x, y, _ in pins:
        if net in upper:
            stub(pen, x, y, upper[net])
    for (side, net), (x, low, high) in gate_span.items():
        pen.box("met2", x - 0.14, upper[net] - 0.185, x + 0.14, high + 0.16)
        pen.cut("via2", x, upper[net])

    lower_nets = {"P1", "P2", "P1E", "P2E", "SAMP1", "SAMP2", "PRE"}
    spans = {}
    for net, x, _, _ in pins:
        if net in lower_nets:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    lower = assign_tracks(spans, ROW_Y - 0.24 - 1.0, -TRACK_PITCH)
    edge_bottom = min(lower.values()) - 1.0
    for net, y in lower.items():
        low, high = spans[net]
        pen.box("met3", low - 0.3, y - 0.17, high + 0.3, y + 0.17)
    done = set()
    for net, x, y, _ in pins:
        if net in lower:
            first = net not in done
            stub(pen, x, y, edge_bottom if first else lower[net], via_at_end=not first)
            if first:
                pen.cut("via2", x, lower[net])
                ports[net] = (x, edge_bottom + 0.2)
                done.add(net)
        elif net in BOTTOM_PORTS:
            stub(pen, x, y, edge_bottom, via_at_end=False)
            ports[net] = (x, edge_bottom + 0.2)

    # lines that pass down through the logic gap to the lower edge
    for net in PASS_DOWN:
        x, low, high = ports[net]
        pen.box("met2", x - 0.14, edge_bottom, x + 0.14, high + 0.185)
        ports[net] = (x, edge_bottom + 0.2)
    for net in ("OUTP", "B2P", "B1P", "B1N", "B2N", "OUTN"):
        x, low, high = ports[net]
        pen.box("met2", x - 0.14, low - 0.16, x + 0.14, high + 0.185)
        del ports[net]
    ports["OUTP"] = ports.pop("OUTP_edge")
    ports["OUTN"] = ports.pop("OUTN_edge")
    ports["VSS"] = (VSS_X, ROW_Y)
    ports["VDD"] = (VDD_X, ROW_Y + 2.72)
    ports["edge_bottom"] = edge_bottom
    return cell, ports


# ---------------------------------------------------------------------------
# the core: the OTA between array A and array B, B mirrored

GAP = 11.4             # array edge to the OTA's edge
CORE_SHARED = ["P1", "P2", "P1E", "P2E", "PRE", "VCM", "VREFP", "VREFN", "VDD", "VSS"]
OTA_DOWN = ["VCM", "P1", "P2", "P1E", "P2E", "PRE", "VDD", "VSS"]
OTA_LABELS = {"OUTP": "OAP", "OUTN": "OAN", "SP": "SP", "SN": "SN", "IBO": "IBO", "IBX": "IBX", "AZ1": "AZ1",
              "AZ2": "AZ2", "CMI": "CMI", "GAP": "GAP", "CMD": "CMD", "CMG": "CMG"}
ARRAY_PORTS = ["SAMP1", "SAMP2", "HOLD1", "HOLD2", "RST1", "RST2", "INSEL", "UOP", "UON", "LOP", "LON",
               "CKC", "HI", "LO", "BUSP", "BUSN"]


def draw_core(layout):
    import ota as ota_module
    ota, ota_ports = ota_module.draw_ota(layout)
    array, array_ports = draw_cap_array(layout)
    cell = layout.create_cell("core")
    pen = Pen(layout, cell)
    pen.place(ota, 0, 0)
    edge = ota.bbox().right / 1000
    centre = sum(y for _, y in ota_ports["INP"][:1] + ota_ports["INN"][:1]) / 2
    dy = centre - TOP_CHAIN[0] + 0.345 + 2 * CHAIN_PITCH
    dx = edge + GAP + EDGE_RIGHT
    pen.place(array, -dx, dy)
    pen.place(array, dx, dy, mirror=True, rotation=2)
    labels = []

    # per side: sign -1 is array A on the left, +1 array B on the right
    channel = {}
    for sign, prefix in ((-1, "A_"), (1, "B_")):
        def at(x):
            return sign * x

        # the highest port of a net on this side, so that a column from it passes every lower one
        port_x = {}
        for net, points in ota_ports.items():
            here = [point for point in points if point[0] * sign > 0]
            if here:
                port_x[net] = max(here, key=lambda point: point[1])
        x_edge = at(edge)

        # summing plates: met4 from the array, a met4 jog, via3 onto a met3 stub of the OTA port
        for net, ota_net, column in (("SUMP", "INN", 1.2), ("SUMN", "INP", 2.0)):
            y_from = array_ports[net][1] + dy
            px, py = port_x[ota_net]
            jog = at(edge + column)
            pen.box("met3", px, py - 0.17, jog, py + 0.17)
            pen.cut("via3", jog, py)
            pen.centred("met3", jog, py, 0.38, 0.34)
            pen.box("met4", jog - 0.17, min(py, y_from) - 0.17, jog + 0.17, max(py, y_from) + 0.17)
            pen.box("met4", at(edge + GAP), y_from - 0.25, jog, y_from + 0.25)
            if sign < 0:
                labels.append(("met4", net, at(edge + GAP - 0.3), y_from))

        # array bus to the nulling sense inputs, met2 risers beside the array
        for net, ota_net, column in (("OUTN", "AZN", 9.6), ("OUTP", "AZP", 10.4)):
            y_from = array_ports[net][1] + dy
            px, py = port_x[ota_net]
            riser = at(edge + column)
            pen.box("met4", at(edge + GAP), y_from - 0.17, riser, y_from + 0.17)
            for cut in ("via3", "via2"):
                pen.cut(cut, riser, y_from)
            pen.centred("met4", riser, y_from, 0.38, 0.38)
            pen.centred("met3", riser, y_from, 0.5, 0.5)
            pen.box("met2", riser - 0.14, y_from - 0.185, riser + 0.14, py + 0.185)
            pen.box("met3", px, py - 0.17, riser + sign * 0.19, py + 0.17)
            pen.cut("via2", riser, py)
            if sign < 0:
                labels.append(("met4", net, at(edge + GAP - 0.3), y_from))

        # VSS shield in met3 where the summing plates cross the risers and the columns below
        sums = [array_ports[net][1] + dy for net in ("SUMP", "SUMN")]
        low, high = min(sums) - 0.6, max(sums) + 0.6
        for net in OTA_DOWN:
            if low - 0.5 < port_x[net][1] < high + 0.5:
                raise RuntimeError("OTA port %s lies under the summing-plate shield" % net)
        vss_column = at(edge + 3.0 + 0.8 * OTA_DOWN.index("VSS"))
        pen.box("met3", at(edge + 2.6), low, at(edge + 10.8), high)
        pen.cut("via2", vss_column, (low + high) / 2)

        # OTA nets that go down to the channel under the arrays
        for k, net in enumerate(OTA_DOWN):
            column = at(edge + 3.0 + 0.8 * k)
            px, py = port_x[net]
            pen.box("met3", px, py - 0.17, column, py + 0.17)
            pen.cut("via2", column, py)
            pen.centred("met3", column, py, 0.38, 0.34)
            channel.setdefault(net, []).append((column, py))

        # array pins that join the channel
        def array_point(net):
            x, y = array_ports[net]
            return (-dx + x if sign < 0 else dx - x), y + dy
        for net in ("P1", "P2", "P1E", "P2E", "PRE", "VCM", "VREFP", "VREFN"):
            channel.setdefault(net, []).append(array_point(net))
        for net in ("VDD", "VSS"):
            x, y = array_point(net)
            pen.cut("via1", x, y)
            pen.centred("met2", x, y, 0.28, 0.32)
            channel[net].append((x, y))
        if sign < 0:
            labels += [("met2", "VINP", *array_point("INP")), ("met2", "VINN", *array_point("INN"))]
            for net in ARRAY_PORTS:
                labels.append(("met2", prefix + net, *array_point(net)))
        else:
            channel["VCM"] += [array_point("INP"), array_point("INN")]
            channel["VSS"].append(array_point("INSEL"))
            for net in ARRAY_PORTS:
                if net != "INSEL":
                    labels.append(("met2", prefix + net, *array_point(net)))

        for net, core_net in OTA_LABELS.items():
            if net in port_x and (sign < 0 or net == "SN"):
                labels.append(("met3", core_net, *port_x[net]))

    # channel under both arrays and the OTA, one met3 track a net
    first = array_ports["edge_bottom"] + dy - 1.0
    for k, net in enumerate(CORE_SHARED):
        y = first - TRACK_PITCH * k
        xs = [x for x, _ in channel[net]]
        pen.box("met3", min(xs) - 0.3, y - 0.17, max(xs) + 0.3, y + 0.17)
        for x, top in channel[net]:
            pen.box("met2", x - 0.14, y - 0.185, x + 0.14, top + 0.185)
            pen.cut("via2", x, y)
        labels.append(("met3", net, min(xs), y))

    for layer, text, x, y in labels:
        pen.label(layer, text, x, y)
    return cell


PORT_LAYER = {"SUMP": "met4", "SUMN": "met4", "OUTP": "met4", "OUTN": "met4", "VSS": "met1", "VDD": "met1"}


# ---------------------------------------------------------------------------
# build

def build_cap_array(layout):
    cell, ports = draw_cap_array(layout)
    pen = Pen(layout, cell)
    for net, point in ports.items():
        if net == "edge_bottom":
            continue
        pen.label(PORT_LAYER.get(net, "met2"), net, *point)
    return cell


def build_ota(layout):
    import ota as ota_module
    cell, _ = ota_module.draw_ota(layout)
    return cell


def main(argv):
    builders = {"core": draw_core, "cap_array": build_cap_array, "ota": build_ota}
    targets = argv[1:] or ["core", "cap_array", "ota"]
    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    for target in targets:
        layout = db.Layout()
        layout.dbu = 0.001
        builders[target](layout)
        layout.write(os.path.join(out, target + ".gds"))


if __name__ == "__main__":
    main(sys.argv)
