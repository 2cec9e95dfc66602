"""The drawn core of the cyclic ADC: the OTA between capacitor arrays A and B, at fixed coordinates."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv  # noqa: E402
from devices import CUT_SIZE, box, centred, fingers, label, place, snap, stdcell, tap, via  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---- capacitor array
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
# letter of each active unit by (column, row); rows and columns 0 and 5 are the dummy ring, row 0 at the bottom
LETTER = {(column, 4 - index): letter for index, line in enumerate(PATTERN) for column, letter in enumerate(line, 1)}
BOTTOM_NET = {"A": "B1P", "B": "B2P", "C": "B1N", "D": "B2N"}
TOP_NET = {"A": "TP", "B": "TP", "C": "TN", "D": "TN"}
# met2 trunk for each bottom plate, by side of its column and distance from the capm edge
TRUNK_SIDE = {"A": (-1, 0.25), "B": (-1, 0.85), "C": (1, 0.25), "D": (1, 0.85)}
# top-plate trunk in each row gap, from the gap above pattern row 0 to the gap below row 3
GAP_NETS = ["TN", "TP", "TN", "TP", "TN"]
BUS_Y = {"B1P": -2.6, "B2P": -3.4, "B2N": -4.2, "B1N": -5.0}
COLLECTOR_X = {"TP": 2.3, "TN": 3.3}       # met3 bars right of the block, from its right capm edge
GAP_CENTRE = [row * PITCH_Y + CAP + GAP_Y / 2 for row in range(5)]     # row gap above each unit row

# switch chains: (top, width, strips, NMOS gates, PMOS gates)
CHAIN_GAP = 0.8
CHAIN_PITCH = 0.84
CHAINS = [
    (-9.4, 8, ["INP", "BUSP", "OUTP"], ["INSQ", "INSQB"], ["INSQB", "INSQ"]),
    (-12.6, 6, ["OUTP", "B1P", "BUSP", "B2P", "VREFP", "B2N", "BUSN", "B1N", "OUTN"],
     ["HLD", "SIG", "SIG", "DP", "DN", "SIG", "SIG", "HLD"],
     ["HLDB", "SIGB", "SIGB", "DPB", "DNB", "SIGB", "SIGB", "HLDB"]),
    (-20.8, 2, ["B1P", "VCM", "B1N"], ["RSTQ", "RSTQ"], ["RSTB", "RSTB"]),
    (-23.97, 6, ["VCM", "B2P", "VREFN", "B2N", "VCM"], ["DM", "DN", "DP", "DM"], ["DMB", "DNB", "DPB", "DMB"]),
    (-28.82, 8, ["OUTN", "BUSN", "INN"], ["INSQB", "INSQ"], ["INSQ", "INSQB"]),
]
SWITCH_GAP_X = 30.0
SWITCH_TOP = -8.4
# met2 gate tracks, NMOS left of the switches and PMOS right of them
N_TRACK_X = {"HLD": 20.5, "SIG": 19.9, "DP": 19.3, "DN": 18.7, "DM": 18.1, "RSTQ": 17.5, "INSQ": 16.9, "INSQB": 16.3}
P_TRACK_X = {"HLDB": 39.5, "SIGB": 40.1, "DPB": 40.7, "DNB": 41.3, "DMB": 41.9, "RSTB": 42.5, "INSQB": 43.1,
             "INSQ": 43.7}
# source and drain lines over the switches, and the met3 tracks above them
LINE_X = {"INP": 24.8, "OUTP": 25.6, "BUSP": 26.4, "B2P": 27.2, "B1P": 28.7, "VREFP": 29.35, "VCM": 30.0,
          "VREFN": 30.65, "B1N": 31.3, "B2N": 32.8, "BUSN": 33.6, "OUTN": 34.4, "INN": 35.2}
PASS_DOWN = ["INP", "BUSP", "VREFP", "VCM", "VREFN", "BUSN", "INN"]
TRACK_Y = dict(BUS_Y, VCM=-5.8, OUTP=-6.6, OUTN=-7.4)

# top-plate chain right of the block, centred on its middle row gap
TOP_GAP_X = 64.4
TOP_CHAIN = (26.475, 3, ["SUMN", "TN", "VCM", "TP", "SUMP"], ["HLD", "TOP", "TOP", "HLD"],
             ["HLDB", "TOPB", "TOPB", "HLDB"])
TOP_N_TRACK_X = {"HLD": 59.2, "TOP": 59.8}
TOP_P_TRACK_X = {"HLDB": 75.2, "TOPB": 75.8}
VCM_RISER_X = 76.4
VDD_X = 77.6
VSS_X = -3.5
EDGE_RIGHT = 79.0
EDGE_BOTTOM = -58.44

# logic row: (instance, kit cell, x, {pin: net}); no pin may come within 0.5 um of a met2 line passing over the row
ROW_Y = -52.0          # VGND rail, VPWR is 2.72 above
ROW_START, ROW_END = -2.3, 77.28
LOGIC = [
    ("xgrst", "a221o_1", -2.3, {"A1": "P1", "A2": "RST1", "B1": "P2", "B2": "RST2", "C1": "PRE", "X": "RSTQ"}),
    ("xgsig", "a22o_1", 1.38, {"A1": "P1", "A2": "SAMP1", "B1": "P2", "B2": "SAMP2", "X": "SIG"}),
    ("xgtop", "a221o_1", 4.6, {"A1": "P1E", "A2": "SAMP1", "B1": "P2E", "B2": "SAMP2", "C1": "RSTQ", "X": "TOP"}),
    ("xghld", "a22o_1", 8.74, {"A1": "P1", "A2": "HOLD1", "B1": "P2", "B2": "HOLD2", "X": "HLD"}),
    ("xgck", "a22o_1", 11.96, {"A1": "P1E", "A2": "SAMP1", "B1": "P2E", "B2": "SAMP2", "X": "CKS"}),
    ("xgsq", "or2_1", 21.16, {"A": "P2", "B": "PRE", "X": "INSG"}),
    ("xck1", "dlygate4sd3_1", 23.46, {"A": "CKS", "X": "CKD1"}),
    ("xck2", "dlygate4sd3_1", 28.06, {"A": "CKD1", "X": "CKD2"}),
    ("xlsq", "dlxtp_1", 32.66, {"D": "INSEL", "GATE": "INSG", "Q": "INSQ"}),
    ("xck3", "clkinv_2", 43.24, {"A": "CKD2", "Y": "CKC"}),
    ("xhl1", "nand2_1", 45.08, {"A": "UOP", "B": "HB", "Y": "H"}),
    ("xhl2", "nand2_1", 46.46, {"A": "UON", "B": "H", "Y": "HB"}),
    ("xll1", "nand2_1", 48.3, {"A": "LOP", "B": "LB", "Y": "L"}),
    ("xll2", "nand2_1", 49.68, {"A": "LON", "B": "L", "Y": "LB"}),
    ("xhib", "buf_1", 51.06, {"A": "H", "X": "HI"}),
    ("xlob", "buf_1", 52.44, {"A": "L", "X": "LO"}),
    ("xgdp", "and2_1", 53.82, {"A": "HLD", "B": "H", "X": "DP"}),
    ("xgdn", "and2_1", 56.12, {"A": "HLD", "B": "LB", "X": "DN"}),
    ("xgdm", "a31o_1", 60.26, {"A1": "HLD", "A2": "HB", "A3": "L", "B1": "RSTQ", "X": "DM"}),
    ("xisel", "inv_1", 63.48, {"A": "INSQ", "Y": "INSQB"}),
    ("xisig", "inv_1", 64.86, {"A": "SIG", "Y": "SIGB"}),
    ("xitop", "inv_4", 66.24, {"A": "TOP", "Y": "TOPB"}),
    ("xihld", "inv_1", 69.0, {"A": "HLD", "Y": "HLDB"}),
    ("xirst", "inv_1", 70.38, {"A": "RSTQ", "Y": "RSTB"}),
    ("xidp", "inv_1", 71.76, {"A": "DP", "Y": "DPB"}),
    ("xidn", "inv_1", 73.14, {"A": "DN", "Y": "DNB"}),
    ("xidm", "inv_1", 75.9, {"A": "DM", "Y": "DMB"}),
]
# met3 tracks of the channels above and below the row; a pin on no track leaves at the lower edge
UPPER_Y = {"RSTQ": -48.04, "SIG": -47.34, "TOPB": -47.34, "TOP": -46.64, "HLD": -45.94, "CKS": -45.24,
           "CKD1": -45.24, "CKD2": -45.24, "HB": -45.24, "INSQB": -44.54, "INSQ": -43.84, "DM": -43.14,
           "DN": -42.44, "DP": -41.74, "INSG": -41.04, "HLDB": -41.04, "SIGB": -40.34, "DPB": -39.64,
           "DNB": -38.94, "DMB": -38.24, "RSTB": -37.54, "H": -36.84, "LB": -36.14, "L": -35.44}
LOWER_Y = {"PRE": -53.24, "P2": -53.94, "P1": -54.64, "SAMP2": -55.34, "SAMP1": -56.04, "P2E": -56.74, "P1E": -57.44}
PORT_METAL = {"SUMP": "m4", "SUMN": "m4", "OUTP": "m4", "OUTN": "m4", "VSS": "m1", "VDD": "m1"}


def chain_strip_y(top, index):
    return top - 0.345 - CHAIN_PITCH * index


def draw_cap_block(cell):
    """The 6 x 6 block of cap_mim_m3_1 units; returns where its nets leave it."""
    right = 5 * PITCH_X + CAP
    inner, width = 1.0, 0.8            # dummy ring's met1, off the outer capm edges
    for column in range(6):
        for row in range(6):
            x, y = column * PITCH_X, row * PITCH_Y
            middle_x, middle_y = x + CAP / 2, y + CAP / 2
            box(cell, "capm", x, y, x + CAP, y + CAP)
            box(cell, "m3", x - 0.14, y - 0.14, x + CAP + 0.14, y + CAP + 0.14)
            box(cell, "m4", middle_x - STRIP / 2, y, middle_x + STRIP / 2, y + CAP)
            for k in range(8):
                centred(cell, "via3", middle_x, y + 0.55 + k * 0.82, 0.2)

            # active unit: top-plate stub to its row gap, bottom-plate tab to its trunk
            letter = LETTER.get((column, row))
            if letter:
                if GAP_NETS[4 - row] == TOP_NET[letter]:
                    box(cell, "m4", middle_x - STRIP / 2, y + CAP, middle_x + STRIP / 2, GAP_CENTRE[row] + TRUNK / 2)
                else:
                    box(cell, "m4", middle_x - STRIP / 2, GAP_CENTRE[row - 1] - TRUNK / 2, middle_x + STRIP / 2, y)
                side, offset = TRUNK_SIDE[letter]
                edge = x if side < 0 else x + CAP
                box(cell, "m3", edge - side * 0.14, middle_y - 0.25, edge + side * (offset + 0.2), middle_y + 0.25)
                centred(cell, "via2", edge + side * offset, middle_y, 0.2)
                continue

            # dummy: top plate joins bottom plate on an outward tab, then VSS on the ring's met1
            if column in (0, 5):
                side = -1 if column == 0 else 1
                edge = x if side < 0 else x + CAP
                via_x, via_y = edge + side * 0.5, middle_y
                box(cell, "m3", edge - side * 0.14, middle_y - 0.25, edge + side * 0.7, middle_y + 0.25)
                box(cell, "m4", middle_x, middle_y - 0.25, edge + side * 0.7, middle_y + 0.25)
                box(cell, "m1", via_x, via_y - 0.16, edge + side * (inner + width / 2), via_y + 0.16)
            else:
                side = -1 if row == 0 else 1
                edge = y if side < 0 else y + CAP
                via_x, via_y = middle_x, edge + side * 0.5
                box(cell, "m3", middle_x - 0.25, edge - side * 0.14, middle_x + 0.25, edge + side * 0.7)
                box(cell, "m4", middle_x - STRIP / 2, edge, middle_x + STRIP / 2, edge + side * 0.7)
                box(cell, "m1", via_x - 0.16, via_y, via_x + 0.16, edge + side * (inner + width / 2))
            for layer in ("via3", "via2", "via1"):
                centred(cell, layer, via_x, via_y, CUT_SIZE[layer])
            centred(cell, "m2", via_x, via_y, 0.4)
            centred(cell, "m1", via_x, via_y, 0.32)

    # bottom-plate trunks, down through the lower dummy row to one met3 bus a net below the block
    for column in range(1, 5):
        for letter, (side, offset) in TRUNK_SIDE.items():
            trunk_x = column * PITCH_X + (0 if side < 0 else CAP) + side * offset
            bus_y = BUS_Y[BOTTOM_NET[letter]]
            box(cell, "m2", trunk_x - 0.15, bus_y - 0.2, trunk_x + 0.15, 4 * PITCH_Y + CAP / 2 + 0.25)
            centred(cell, "via2", trunk_x, bus_y, 0.2)
    for bus_y in BUS_Y.values():
        box(cell, "m3", PITCH_X - 1.2, bus_y - 0.2, 4 * PITCH_X + CAP + 1.2, bus_y + 0.2)

    # top-plate trunks in the row gaps, leaving on the right for one met3 collector a net
    ends = {"TP": [], "TN": []}
    for pattern_row, net in enumerate(GAP_NETS):
        row_below = 4 - pattern_row
        yc = GAP_CENTRE[row_below]
        users = [column * PITCH_X + CAP / 2 for (column, row), letter in LETTER.items()
                 if row in (row_below, row_below + 1) and TOP_NET[letter] == net]
        collector = right + COLLECTOR_X[net]
        box(cell, "m4", min(users) - STRIP / 2, yc - TRUNK / 2, collector + 0.3, yc + TRUNK / 2)
        centred(cell, "via3", collector, yc, 0.2)
        ends[net].append(yc)
    # both collectors span the rows of all five trunks, so that TP's is as long as TN's
    low, high = min(ends["TP"] + ends["TN"]), max(ends["TP"] + ends["TN"])
    for net in ("TP", "TN"):
        collector = right + COLLECTOR_X[net]
        box(cell, "m3", collector - 0.3, low - 0.3, collector + 0.3, high + 0.3)
        ends[net] = (collector, low, high)

    # ring sides; the bottom-plate trunks cross the lower one on met2
    left = bottom = -inner - width
    top = 5 * PITCH_Y + CAP + inner + width
    ring_right = right + inner + width
    box(cell, "m1", left, bottom, left + width, top)
    box(cell, "m1", ring_right - width, bottom, ring_right, top)
    box(cell, "m1", left, top - width, ring_right, top)
    box(cell, "m1", left, bottom, ring_right, bottom + width)
    ends["dummy_ring"] = (left, bottom, ring_right, top)
    return ends


def draw_chain(cell, name, gap_x, chain, n_tracks, p_tracks):
    """One transmission-gate chain with its gap centred on gap_x; returns (net, track x, y) of every gate.

    The NMOS and PMOS rows are turned so that their source and drain strips run along x, and one met1
    bridge across the gap joins strip i of both. Gates are jumpered on met1 out to their met2 tracks.
    """
    top, width, strips, n_gates, p_gates = chain
    heads = []
    for side, gates, device, length, tracks in ((-1, n_gates, "nfet_01v8_lvt", 0.15, n_tracks),
                                                (1, p_gates, "pfet_01v8_lvt", 0.35, p_tracks)):
        child = cell.layout().create_cell(name + ("_n" if side < 0 else "_p"))
        fingers(child, 0, 0, device, width, length, list(gates), list(strips), split=True, well=False)
        place(cell, child, gap_x + side * (CHAIN_GAP / 2 + width), top if side < 0 else top - 0.1,
              rotation=3, mirror=side > 0)
        head_x = gap_x + side * (CHAIN_GAP / 2 + width + 0.365)
        for index, net in enumerate(gates):
            x, y = tracks[net], top - 0.765 - CHAIN_PITCH * index
            box(cell, "m1", min(head_x, x) - 0.16, y - 0.13, max(head_x, x) + 0.16, y + 0.13)
            centred(cell, "via1", x, y, 0.15)
            centred(cell, "m2", x, y, 0.28, 0.32)
            heads.append((net, x, y))
    for index in range(len(strips)):
        y = chain_strip_y(top, index)
        box(cell, "m1", gap_x - CHAIN_GAP / 2 - 0.5, y - 0.13, gap_x + CHAIN_GAP / 2 + 0.5, y + 0.13)
    return heads


def strip_via(cell, x, y, top_metal="m2"):
    """Via stack from a chain strip on met1 up to a vertical line."""
    centred(cell, "m1", x, y, 0.32, 0.26)
    centred(cell, "via1", x, y, 0.15)
    centred(cell, "m2", x, y, 0.28, 0.37)
    if top_metal != "m2":
        via(cell, x, y, "m2", top_metal)


def stub(cell, x, y_from, y_to, via_at_end=True):
    """met2 from a kit cell pin's pad to a met3 track, or on to the lower edge."""
    via(cell, x, y_from, "m1", "m2")
    box(cell, "m2", x - 0.14, min(y_from, y_to) - 0.185, x + 0.14, max(y_from, y_to) + 0.185)
    if via_at_end:
        centred(cell, "via2", x, y_to, 0.2)


def draw_cap_array(layout):
    """One array: capacitor block, switches, logic row and their routes. Returns the cell and its port points."""
    cell = layout.create_cell("cap_array")
    block = draw_cap_block(cell)
    ring_left, ring_bottom, ring_right, _ = block["dummy_ring"]
    ports = {}

    # switches; each gate line drops from its highest gate to the channel above the logic row
    lines, strips = {}, {}
    for index, chain in enumerate(CHAINS):
        for net, x, y in draw_chain(cell, "cap_array_switch%d" % index, SWITCH_GAP_X, chain, N_TRACK_X, P_TRACK_X):
            lines[x] = (net, max(y, lines.get(x, (net, y))[1]))
        for k, net in enumerate(chain[2]):
            strips.setdefault(net, []).append(chain_strip_y(chain[0], k))
    for net, x in LINE_X.items():
        for y in strips[net]:
            strip_via(cell, x, y)
        low = EDGE_BOTTOM if net in PASS_DOWN else min(strips[net]) - 0.16
        box(cell, "m2", x - 0.14, low, x + 0.14, TRACK_Y.get(net, max(strips[net])) + 0.185)
        if net in PASS_DOWN:
            ports[net] = (x, EDGE_BOTTOM + 0.2)

    # taps of the switches, VSS to the left and VDD to the right
    nwell_bottom = CHAINS[-1][0] - 0.69 - 2 * CHAIN_PITCH - 1.2
    box(cell, "nwell", SWITCH_GAP_X + 0.22, nwell_bottom, SWITCH_GAP_X + 8.6, SWITCH_TOP + 0.2)
    for tap_y in (SWITCH_TOP - 0.41, nwell_bottom + 0.4):
        metal = tap(cell, 21.6, tap_y, "p", 7.6)
        box(cell, "m1", VSS_X - 0.3, metal[1], metal[2], metal[3])
        metal = tap(cell, 30.8, tap_y, "n", 7.4, well=False)
        box(cell, "m1", metal[0], metal[1], VDD_X + 0.3, metal[3])

    # top-plate chain; its gate lines run on past the top strip, so that a plate or summing wire
    # above the chain crosses them just as its partner below does
    top, width, nets = TOP_CHAIN[:3]
    strip_y = {net: chain_strip_y(top, k) for k, net in enumerate(nets)}
    for net, x, _ in draw_chain(cell, "cap_array_top", TOP_GAP_X, TOP_CHAIN, TOP_N_TRACK_X, TOP_P_TRACK_X):
        lines[x] = (net, strip_y[nets[0]] + 0.35)
    n_left = TOP_GAP_X - CHAIN_GAP / 2 - width
    p_right = TOP_GAP_X + CHAIN_GAP / 2 + width
    for net in ("TP", "TN"):
        collector, y = block[net][0], strip_y[net]
        strip_via(cell, n_left + 1.0, y, "m4")
        box(cell, "m4", collector - 0.25, y - 0.17, n_left + 1.0, y + 0.17)
        centred(cell, "via3", collector, y, 0.2)
    for net in ("SUMP", "SUMN"):
        y = strip_y[net]
        strip_via(cell, p_right - 1.4, y, "m4")
        box(cell, "m4", p_right - 1.4, y - 0.25, EDGE_RIGHT, y + 0.25)
        ports[net] = (EDGE_RIGHT - 0.3, y)
    vcm_y = strip_y["VCM"]
    strip_via(cell, p_right - 1.0, vcm_y, "m3")
    box(cell, "m3", p_right - 1.0, vcm_y - 0.17, VCM_RISER_X + 0.17, vcm_y + 0.17)
    box(cell, "nwell", TOP_GAP_X + 0.22, top - 0.69 - 4 * CHAIN_PITCH - 0.5, p_right + 0.4, top + 1.3)
    metal = tap(cell, n_left, top + 0.5, "p", width)
    box(cell, "m1", ring_right - 0.4, metal[1], metal[2], metal[3])
    metal = tap(cell, TOP_GAP_X + 0.5, top + 0.5, "n", width, well=False)
    box(cell, "m1", metal[0], metal[1], VDD_X + 0.3, metal[3])

    # met3 shields where the plate nets cross the control lines: VSS under TP and TN, VCM under SUMP and SUMN
    shield_x, shield_y = TOP_N_TRACK_X["HLD"] - 0.5, top + 0.705
    box(cell, "m3", shield_x - 0.25, min(strip_y["TP"], strip_y["TN"]) - 0.4, TOP_N_TRACK_X["TOP"] + 0.35,
        shield_y + 0.25)
    centred(cell, "via1", shield_x, shield_y, 0.15)
    centred(cell, "m2", shield_x, shield_y, 0.28, 0.37)
    centred(cell, "via2", shield_x, shield_y, 0.2)
    sums = (strip_y["SUMP"], strip_y["SUMN"])
    box(cell, "m3", TOP_P_TRACK_X["HLDB"] - 0.35, min(sums) - 0.4, VCM_RISER_X + 0.17, max(sums) + 0.4)
    box(cell, "m3", VCM_RISER_X - 0.17, TRACK_Y["VCM"] - 0.17, VCM_RISER_X + 0.17, vcm_y + 0.17)

    # VSS line and a met3 cover between the plate collectors and the gate tracks. HLD ran beside the TN
    # collector and its three gap trunks, but beside only one of TP's, and gave TN twice the coupling.
    bottom = min(block["TP"][1], block["TN"][1]) - 1.0
    box(cell, "m2", shield_x - 0.14, bottom, shield_x + 0.14, shield_y)
    box(cell, "m3", block["TN"][0] + 0.6, bottom, TOP_N_TRACK_X["TOP"] + 0.35, shield_y + 0.25)

    # tracks above the switches
    box(cell, "m3", LINE_X["VCM"] - 0.17, TRACK_Y["VCM"] - 0.17, VCM_RISER_X + 0.17, TRACK_Y["VCM"] + 0.17)
    for net in ("OUTP", "OUTN"):
        x, y = LINE_X[net], TRACK_Y[net]
        via(cell, x, y, "m2", "m4")
        box(cell, "m4", x, y - 0.17, EDGE_RIGHT, y + 0.17)
        ports[net] = (EDGE_RIGHT - 0.3, y)
    for net in ("B1P", "B2P", "B2N", "B1N", "VCM"):
        centred(cell, "via2", LINE_X[net], TRACK_Y[net], 0.2)

    # logic row; its rails and well run whole along it, so the gaps between cells need no fill cells
    pins = []
    for _, kind, x, nets in LOGIC:
        found, _ = stdcell(cell, x, ROW_Y, kind)
        pins += [(net, *found[pin]) for pin, net in nets.items()]
    box(cell, "m1", ROW_START, ROW_Y - 0.24, ROW_END, ROW_Y + 0.24)
    box(cell, "m1", ROW_START, ROW_Y + 2.48, ROW_END, ROW_Y + 2.96)
    box(cell, "nwell", ROW_START - 0.19, ROW_Y + 1.305, ROW_END + 0.19, ROW_Y + 3.69)

    # The cells' sources are on DVSS but their bodies are the substrate, which only VSS may tap, so
    # kit tap cells are left out. A p+ strip below the row goes to VSS and an n+ strip above it to DVDD.
    metal = tap(cell, ROW_START, ROW_Y - 0.8, "p", ROW_END - ROW_START)
    box(cell, "m1", VSS_X - 0.3, metal[1], metal[2], metal[3])
    box(cell, "m1", VSS_X - 0.3, metal[1], VSS_X + 0.3, ring_bottom)
    box(cell, "m1", VSS_X - 0.3, ring_bottom, ring_left + 0.4, ring_bottom + 0.8)
    metal = tap(cell, ROW_START, ROW_Y + 3.1, "n", ROW_END - ROW_START, well=False)
    for x in (metal[0], metal[2] - 0.3):
        box(cell, "m1", x, ROW_Y + 2.72, x + 0.3, metal[3])
    # The VDD column is narrowed beside the end of the DVDD rail, and only there, to keep the plate
    # and output wires that cross it higher up exactly as they were.
    box(cell, "m1", VDD_X - 0.15, ROW_Y + 2.48, VDD_X + 0.3, ROW_Y + 3.6)
    box(cell, "m1", VDD_X - 0.3, ROW_Y + 3.6, VDD_X + 0.3, top + 0.91)
    for net, x, y in (("DVSS", 17.25, ROW_Y), ("DVDD", 18.25, ROW_Y + 2.72)):
        via(cell, x, y, "m1", "m2")
        box(cell, "m2", x - 0.14, EDGE_BOTTOM, x + 0.14, y + 0.185)
        ports[net] = (x, EDGE_BOTTOM + 0.2)

    # channels: the gate lines and the pins on a track, the rest down to a port at the lower edge
    ends = {}
    for net, x, _ in pins + [(net, x, None) for x, (net, _) in lines.items()]:
        ends.setdefault(net, []).append(x)
    for net, y in list(UPPER_Y.items()) + list(LOWER_Y.items()):
        box(cell, "m3", min(ends[net]) - 0.3, y - 0.17, max(ends[net]) + 0.3, y + 0.17)
    for x, (net, high) in lines.items():
        box(cell, "m2", x - 0.14, UPPER_Y[net] - 0.185, x + 0.14, high + 0.16)
        centred(cell, "via2", x, UPPER_Y[net], 0.2)
    for net, x, y in pins:
        if net in UPPER_Y:
            stub(cell, x, y, UPPER_Y[net])
        elif net in ports:
            stub(cell, x, y, LOWER_Y[net])
        else:
            stub(cell, x, y, EDGE_BOTTOM, via_at_end=False)
            if net in LOWER_Y:
                centred(cell, "via2", x, LOWER_Y[net], 0.2)
            ports[net] = (x, EDGE_BOTTOM + 0.2)

    ports["VSS"] = (VSS_X, ROW_Y)
    ports["VDD"] = (VDD_X, ROW_Y + 2.72)
    for net, (x, y) in ports.items():
        label(cell, PORT_METAL.get(net, "m2"), x, y, net)
    ports["edge_bottom"] = EDGE_BOTTOM
    return cell, ports


# ---- OTA
PITCH = 0.68
N, NL, P, PL = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"
SIDE = {"foldp": "foldn", "OUTP": "OUTN", "INP": "INN", "SP": "SN", "nsp": "nsn", "sinkp": "sinkn",
        "ncp": "ncn", "pcp": "pcn", "fpt": "fnt", "fpa": "fna", "fpb": "fnb", "fpx": "fnx", "AZP": "AZN",
        "capo": "cano", "caps": "cans", "cbpo": "cbno", "cbps": "cbns"}
SIDE.update({value: key for key, value in list(SIDE.items())})


# device items
def item(device, w, l, gates, nets, strap="left"):
    return {"device": device, "w": w, "l": l, "gates": list(gates), "nets": list(nets), "strap": strap}


def single(device, drain, gate, source, w, l, fingers=1):
    while w / fingers > 8.001 or abs(w / fingers * 200 - round(w / fingers * 200)) > 1e-6:
        fingers += 1
    nets = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return item(device, snap(w / fingers), l, [gate] * fingers, nets)


def dummies(found):
    first, last = found["nets"][0], found["nets"][-1]
    return dict(found, gates=[first] + found["gates"] + [last], nets=[first] + found["nets"] + [last])


def mirrored(found):
    swap = lambda net: SIDE.get(net, net)  # noqa: E731
    return dict(found, gates=[swap(net) for net in reversed(found["gates"])],
                nets=[swap(net) for net in reversed(found["nets"])],
                strap="right" if found["strap"] == "left" else "left")


def flip(items):
    return [mirrored(found) for found in reversed(items)]


def extent(found):
    """Offset of the diffusion from the item's left edge, and the item's width."""
    split = len(set(found["gates"])) > 1
    sd = 0.34 if not split else max(0.34, snap(0.84 - found["l"]))
    margin = 0 if split else 0.44
    return (margin if found["strap"] == "left" else 0), margin + len(found["gates"]) * (found["l"] + sd) + sd


# rows from the bottom up: (name, items, channel below the row from the top down, nets whose stubs go up)
def rows():
    bottom = [single(N, "ncp", "PRE", "VSS", 1, 0.15), single(NL, "ncp", "sinkp", "VSS", 8, 0.5),
              single(N, "OUTP", "ncp", "sinkp", 20, 1)]
    sinks = item(N, 2, 2, ["CMG"] * 10, ["sinkp", "VSS", "sinkn", "VSS"] * 2 + ["sinkp", "VSS", "sinkn"])
    ibo = item(N, 2, 2, ["IBO"] * 12, ["IBO", "VSS"] + ["tail", "VSS"] * 5 + ["pb"])
    ibx = item(N, 2, 2, ["IBX"] * 6, ["IBX", "VSS", "nsp", "VSS", "nsn", "VSS", "xb"])
    pair = item(NL, 4.5, 0.3, ["INP", "INN", "INN", "INP"], ["foldn", "tail", "foldp", "tail", "foldn"])
    nulling = dummies(single(NL, "foldp", "SP", "nsp", 4, 0.5))
    ties = [single(NL, "INP", "tie", "VCM", 1, 0.15), single(PL, "INP", "tie_b", "VCM", 1, 0.35)]
    store = [single(NL, "AZP", "store", "SP", 2, 0.15), single(PL, "AZP", "store_b", "SP", 2, 0.35)]
    booster = [single(N, "pcp", "PRE", "VSS", 1, 0.15), item(N, 1, 2, ["fpx", "fpx"], ["fpx", "VSS", "pcp"]),
               item(N, 2, 1, ["ref", "foldp"], ["fpa", "fpt", "fpb"])]
    strips = ["VDD"]
    for drain in ["foldp", "foldn", "foldn", "foldp"] * 2 + ["foldp", "foldn"]:
        strips += [drain, "VDD"]
    folding = item(P, 8, 1, ["pb"] * 20, strips)
    returns = single(P, "foldp", "xb", "VDD", 32, 2)
    cascode = [single(P, "ncp", "pb", "VDD", 1, 2), single(PL, "OUTP", "pcp", "foldp", 80, 0.5)]
    boost = [item(P, 1.6, 1, ["pb", "pb"], ["fpa", "VDD", "fpb"]), single(P, "fpx", "pc", "fpa", 1.6, 1),
             single(P, "pcp", "pc", "fpb", 1.6, 1)]
    reference = [single(P, "pm", "pb", "VDD", 8, 1), single(P, "pb", "pc", "pm", 16, 1),
                 single(P, "ref", "pb", "VDD", 2, 1), single(P, "ref", "pb", "VSS", 60, 1),
                 single(P, "pc", "pc", "ref", 2, 1), single(P, "pb", "pre_b", "VDD", 1, 0.15),
                 single(P, "pc", "pre_b", "VDD", 1, 0.15), single(P, "xb", "pre_b", "VDD", 1, 0.15)]
    cmfb_n = [item(NL, 1, 0.15, ["P2", "chga"], ["OUTP", "capo", "VCM"]),
              item(NL, 1, 0.15, ["P2", "chga"], ["sense", "caps", "IBO"]),
              item(NL, 1, 0.15, ["P1", "chgb"], ["OUTP", "cbpo", "VCM"]),
              item(NL, 1, 0.15, ["P1", "chgb"], ["sense", "cbps", "IBO"])]
    cmfb_p = [item(PL, 1, 0.35, ["p2_b", "chga_b"], ["OUTP", "capo", "VCM"]),
              item(PL, 1, 0.35, ["p1_b", "chgb_b"], ["OUTP", "cbpo", "VCM"])]
    middle_n = [item(NL, 2, 0.15, ["link"], ["CMD", "sense"]), item(NL, 1, 0.15, ["cmtie"], ["IBO", "sense"]),
                item(NL, 2, 0.15, ["cmtie", "cmtie"], ["OUTP", "VCM", "OUTN"])]
    middle_p = [item(PL, 2, 0.35, ["cmtie_b", "cmtie_b"], ["OUTP", "VCM", "OUTN"])]
    return [
        ("cmfb_p", cmfb_p + middle_p + flip(cmfb_p),
         ["VDD", "OUTP", "OUTN", "VCM", "p1_b", "p2_b", "chga_b", "chgb_b", "cmtie_b", "capo/cano", "cbpo/cbno"], ()),
        ("cmfb_n", cmfb_n + middle_n + flip(cmfb_n),
         ["VSS", "OUTP", "OUTN", "VCM", "P1", "P2", "chga", "chgb", "sense", "IBO", "CMD", "link", "cmtie",
          "capo/cano", "caps/cans", "cbpo/cbno", "cbps/cbns"], ()),
        ("sinks", bottom + [dummies(sinks)] + flip(bottom) + [single(N, "CMG", "PRE", "VSS", 1, 0.15)],
         ["VSS", "PRE", "CMG", "sinkp", "sinkn", "ncp/ncn", "OUTP", "OUTN"], ()),
        ("cascodes", cascode + flip(cascode),
         ["VDD", "ncp/ncn", "pb", "pcp/pcn", "foldp", "foldn", "OUTP", "OUTN"], ()),
        ("sources", [single(P, "xb", "xb", "VDD", 16, 2), returns, dummies(folding), mirrored(returns)],
         ["VDD", "xb", "foldp", "foldn", "pb"], ()),
        ("bias_p", boost + reference + flip(boost),
         ["VDD", "VSS", "pb", "pc", "ref", "pm", "pre_b", "xb", "fpa/fna", "fpb/fnb", "fpx/fnx", "pcp/pcn"], ()),
        ("bias", [single(N, "fpt", "IBO", "VSS", 0.42, 2), dummies(ibx), dummies(ibo),
                  single(N, "pc", "IBO", "VSS", 0.5, 4), single(N, "fnt", "IBO", "VSS", 0.42, 2)],
         ["VSS", "IBO", "IBX", "tail", "pb", "pc", "xb", "fpt/fnt", "nsp", "nsn"], ()),
        ("boosters", booster + flip(booster),
         ["VSS", "PRE", "pcp/pcn", "fpx/fnx", "fpa/fna", "fpt/fnt", "fpb/fnb", "ref", "foldp", "foldn"], ()),
        ("switches", store + flip(store), ["VSS", "VDD", "store", "store_b", "AZP/AZN"], ("SP", "SN")),
        ("inputs", ties + [nulling, dummies(pair), mirrored(nulling)] + flip(ties),
         ["VSS", "VDD", "tie", "tie_b", "VCM", "tail", "nsp", "nsn", "foldp", "foldn", "VSS", "SP/SN", "VSS", "",
          "INP", "", "", "", "", "INN", ""], ()),
    ]


def kind(found):
    return "p" if found["device"].startswith("p") else "n"


def draw_row(cell, y, placed, ends=None):
    """Devices at their x, a tap strip over each run of one kind; returns the terminals and the row's top."""
    terminals, groups = [], []
    for x, found in placed:
        margin, width = extent(found)
        points = dv.fingers(cell, x + margin, y, found["device"], found["w"], found["l"], found["gates"],
                            found["nets"], well=False, strap=found["strap"], ends=ends)
        terminals += [(net, px, py) for net, spots in points.items() if net != "box" for px, py in spots]
        if groups and groups[-1][0] == kind(found) and x - groups[-1][2] < 1.05:
            groups[-1][2:] = [x + width, max(groups[-1][3], y + found["w"])]
        else:
            groups.append([kind(found), x, x + width, y + found["w"]])
    top = y
    for side, left, right, high in groups:
        strip = snap(high + 0.35)
        dv.tap(cell, left - 0.5, strip, "n" if side == "p" else "p", right - left + 1.0, well=False)
        if side == "p":
            box(cell, "nwell", left - 0.68, y - 0.18, right + 0.68, strip + 0.59)
        terminals.append(("VDD" if side == "p" else "VSS", snap(left - 0.3), strip + 0.205))
        top = max(top, strip + 0.41)
    return terminals, snap(top)


# x of each device's left edge in each row, and the base of each row's devices (its channel lies below)
ROW_X = {
    "cmfb_p": [-7.42, -4.25, -1.08, 2.08, 5.25],
    "cmfb_n": [-16.63, -13.26, -9.89, -6.52, -3.15, -0.88, 1.39, 4.15, 7.52, 10.89, 14.26],
    "sinks": [-27.375, -25.105, -22.485, -15.345, 14.075, 21.215, 23.835, 26.105],
    "cascodes": [-13.8, -9.68, 0.5, 10.68],
    "sources": [-29.28, -22.82, -11.68, 19.14],
    "bias_p": [-26.765, -22.305, -19.185, -16.065, -12.945, -8.485, -5.365, 7.135, 10.255, 12.525, 14.795, 17.065,
               20.185, 23.305],
    "bias": [-33.76, -29.64, -9.58, 24.52, 30.64],
    "boosters": [-12.25, -9.98, -3.52, 0.5, 4.52, 10.98],
    "switches": [-5.64, -1.97, 0.5, 4.37],
    "inputs": [-14.19, -10.52, -6.65, -2.79, 3.79, 9.05, 12.92],
}
ROW_BASE = {"cmfb_p": 33.74, "cmfb_n": 49.53, "sinks": 67.84, "cascodes": 83.51, "sources": 97.14, "bias_p": 115.53,
            "bias": 132.56, "boosters": 143.59, "switches": 151.22, "inputs": 192.0}
RAIL_Y, GUARD_Y, CMFB_CAPS_Y, STORAGE_Y = 19.0, 24.11, 52.89, 157.34


CELLS = [("inv_1", {"A": "PRE", "Y": "pre_b"}), ("inv_1", {"A": "PRE", "Y": "link"}),
         ("a221o_1", {"A1": "AZ1", "A2": "P1", "B1": "AZ2", "B2": "P2", "C1": "GAP", "X": "tie"}),
         ("inv_1", {"A": "tie", "Y": "tie_b"}),
         ("a221o_1", {"A1": "AZ1", "A2": "P1E", "B1": "AZ2", "B2": "P2E", "C1": "PRE", "X": "store"}),
         ("inv_1", {"A": "store", "Y": "store_b"}),
         ("a21o_1", {"A1": "CMI", "A2": "P2", "B1": "PRE", "X": "cmtie"}), ("inv_1", {"A": "cmtie", "Y": "cmtie_b"}),
         ("or2_1", {"A": "P1", "B": "PRE", "X": "chga"}), ("inv_1", {"A": "chga", "Y": "chga_b"}),
         ("or2_1", {"A": "P2", "B": "PRE", "X": "chgb"}), ("inv_1", {"A": "chgb", "Y": "chgb_b"}),
         ("inv_1", {"A": "P1", "Y": "p1_b"}), ("inv_1", {"A": "P2", "Y": "p2_b"})]
DRIVER_ORDER = ["DVSS", "DVDD", "VSS", "AZ1", "AZ2", "CMI", "GAP", "P1", "P1E", "P2", "P2E", "PRE", "chga", "chga_b",
                "chgb", "chgb_b", "cmtie", "cmtie_b", "link", "p1_b", "p2_b", "pre_b", "store", "store_b", "tie", "tie_b"]
CAPS = [("capo", "caps", 4.9), ("cbpo", "cbps", 4.9), ("OUTP", "sense", 6.9),
        ("OUTN", "sense", 6.9), ("cbno", "cbns", 4.9), ("cano", "cans", 4.9)]


def draw_ota(layout):
    trunks, ports, edge = TRUNKS, PORTS, EDGE
    cell = layout.create_cell("ota")
    tracks, reach = {}, {}

    def channel(name, y0, order):
        for k, entry in enumerate(order):
            for net in entry.split("/"):
                if net:
                    tracks.setdefault((name, net), []).append(snap(y0 + 0.4 + (len(order) - 1 - k) * PITCH))
        return snap(y0 + 0.8 + (len(order) - 1) * PITCH)

    def connect(name, net, x, y):
        ty = tracks[(name, net)][0]
        via(cell, x, y, "m1", "m2")
        box(cell, "m2", x - 0.14, min(y, ty - 0.185), x + 0.14, max(y, ty + 0.185))
        centred(cell, "via2", x, ty, 0.2)
        reach.setdefault((name, net), []).append(snap(x))

    # drivers with their own supplies, p taps on VSS below and n taps on DVDD above
    channel("drivers", 0.0, DRIVER_ORDER)
    rail = RAIL_Y
    x = -sum(dv.KIT_PINS[name][0] for name, _ in CELLS) / 2
    for name, pins in CELLS:
        found, width = dv.stdcell(cell, x, rail, name)
        for pin, net in pins.items():
            connect("drivers", net, *found[pin])
        x += width
    left, right = -x - 1.6, x + 1.6
    dv.tap(cell, left, rail - 1.0, "p", right - left)
    connect("drivers", "VSS", left + 1.0, rail - 0.795)
    box(cell, "m1", left, rail - 0.24, right, rail + 0.24)
    connect("drivers", "DVSS", right - 0.3, rail)
    dv.tap(cell, left, rail + 3.07, "n", right - left, well=False)
    box(cell, "nwell", left - 0.2, rail + 1.305, right + 0.2, rail + 3.66)
    box(cell, "m1", left, rail + 2.48, right, rail + 3.42)
    connect("drivers", "DVDD", left + 0.3, rail + 2.72)

    # n-well guard on VDD between the drivers and the analog rows
    dv.tap(cell, -edge + 0.3, GUARD_Y, "n", 2 * edge - 0.6, height=0.5)
    for sign in (-1, 1):
        via(cell, sign * (edge - 1.55), GUARD_Y + 0.25, "m1", "m4")
    cmfb_caps(cell, CMFB_CAPS_Y)

    # analog rows; the storage switches take their storage node up and their output down
    for name, items, order, up in rows():
        base = ROW_BASE[name]
        channel(name, base - 1.55 - (len(order) - 1) * PITCH, order)
        placed = list(zip(ROW_X[name], items))
        ends = {net: "top" for net in up} | ({"AZP": "bottom", "AZN": "bottom"} if up else {})
        terminals, top = draw_row(cell, base, placed, ends)
        if up:
            channel(name + "_up", top + 0.6, ["VSS", "SP/SN", "VSS"])
        for net, px, py in terminals:
            connect(name + "_up" if net in up else name, net, px, py)
        if name == "inputs":
            ring = (placed[2][0] - 0.8, base - 1.0, placed[-3][0] + extent(placed[-3][1])[1] + 0.8, top - 0.41)
            dv.guard_ring(cell, *ring, "p")
            connect(name, "VSS", ring[0] - 0.205, ring[1])

    storage(cell, STORAGE_Y, connect)

    # degeneration resistor over the inputs
    top_track = channel("degeneration", top + 0.6, ["nsp", "nsn"])
    resistor = dv.res_high_po(cell, -(21 + 4.16) / 2, top_track + 1.4, 21)
    connect("degeneration", "nsp", *resistor["a"])
    connect("degeneration", "nsn", *resistor["b"])

    # trunks, then every track from its first to its last stub, trunk or port
    for net, x, only, ends in trunks:
        names = [name for (name, other) in tracks if other == net and (only is None or name in only)]
        ys = [y for name in names for y in tracks[(name, net)]] + list(ends)
        box(cell, "m4", x - 0.17, min(ys) - 0.17, x + 0.17, max(ys) + 0.17)
        for name in names:
            for ty in tracks[(name, net)]:
                centred(cell, "via3", x, ty, 0.2)
            reach.setdefault((name, net), []).append(x)
    for net, name, sides in ports:
        for sign in sides:
            reach.setdefault((name, net), []).append(sign * edge)
            label(cell, "m3", sign * (edge - 0.2), tracks[(name, net)][0], net)
    for (name, net), ys in tracks.items():
        xs = reach.get((name, net))
        if not xs:
            raise ValueError(f"track {net} in {name} reaches nothing")
        for ty in ys:
            low, high = (-edge, edge) if net in ("VSS", "VDD") else (min(xs), max(xs))
            box(cell, "m3", low - 0.2, ty - 0.17, high + 0.2, ty + 0.17)
    label(cell, "m4", -edge + 0.5, tracks[("drivers", "VSS")][0], "VSS")
    label(cell, "m4", -edge + 1.55, tracks[("cmfb_p", "VDD")][0], "VDD")
    return cell, {net: tracks[(name, net)][0] for net, name, _ in ports} | {
        "VSS": tracks[("drivers", "VSS")][0], "VDD": tracks[("cmfb_p", "VDD")][0],
        "SP": tracks[("inputs", "SP")][0]}


def storage(cell, y, connect):
    """The two storage capacitors over the switches in a p+ ring, each top plate a trunk to the inputs channel."""
    bottom = snap(y + 0.8)
    for net, x0, tab in (("SP", -18.5, "left"), ("SN", 1.5, "right")):
        cap = dv.mim(cell, x0, bottom, 17, 17, tab=tab)
        via(cell, *cap["bottom"], "m3", "m4")
        label(cell, "m4", *cap["top"], net)
    ring = (-20.5, bottom - 0.7, 20.5, bottom + 17.7)
    dv.guard_ring(cell, *ring, "p")
    connect("switches_up", "VSS", ring[0] + 1.0, ring[1] - 0.205)


def cmfb_caps(cell, y):
    pitch = [size + 1.2 + 0.14 + 2.0 for _, _, size in CAPS]
    x = -sum(pitch) / 2
    for index, ((top, bottom, size), step) in enumerate(zip(CAPS, pitch)):
        left = index < len(CAPS) // 2
        cap = dv.mim(cell, snap(x + (1.2 if left else 0.14)), y + 0.6, size, size, tab="left" if left else "right")
        via(cell, *cap["bottom"], "m3", "m4")
        x += step


EDGE = 36.0
PORTS = [(net, "drivers", (-1,)) for net in ("AZ1", "AZ2", "CMI", "GAP", "P1", "P1E", "P2", "P2E", "PRE", "DVDD", "DVSS")]
PORTS += [("VCM", "cmfb_n", (-1,)), ("CMD", "cmfb_n", (-1,)), ("OUTP", "sinks", (-1, 1)), ("OUTN", "sinks", (-1, 1)),
          ("CMG", "sinks", (-1,)), ("IBO", "bias", (-1,)), ("IBX", "bias", (-1,)), ("AZP", "switches", (-1,)),
          ("AZN", "switches", (1,)), ("INP", "inputs", (-1, 1)), ("INN", "inputs", (-1, 1))]
# (net, x, channels or every one that holds the net, further y to reach)
TRUNKS = [("VSS", -35.5, None, ()), ("VSS", 35.5, None, ()), ("VDD", -34.45, None, (24.36,)),
          ("VDD", 34.45, None, (24.36,)),
          ("P1", -7.5, None, ()), ("P2", -6.5, None, ()), ("chga", -3.5, None, ()), ("chgb", -2.5, None, ()),
          ("cmtie", -1.5, None, ()), ("link", -12.5, None, ()), ("chga_b", 5.7, None, ()), ("chgb_b", 1.5, None, ()),
          ("cmtie_b", -0.5, None, ()), ("p1_b", 10.0, None, ()), ("p2_b", 11.0, None, ()),
          ("capo", -23.07, None, (55.85,)), ("caps", -26.27, None, (55.85,)), ("cbpo", -14.83, None, (55.85,)),
          ("cbps", -18.03, None, (55.85,)), ("OUTP", -5.59, None, (56.85,)), ("sense", -9.79, None, (56.85,)),
          ("OUTN", 3.59, None, (56.85,)), ("sense", 7.79, None, (56.85,)), ("cbno", 12.83, None, (55.85,)),
          ("cbns", 16.03, None, (55.85,)), ("cano", 21.07, None, (55.85,)), ("cans", 24.27, None, (55.85,)),
          ("PRE", -28.5, None, ()), ("store", -29.5, None, ()), ("store_b", 29.5, None, ()),
          ("tie", -30.5, None, ()), ("tie_b", 30.5, None, ()), ("pre_b", 28.5, None, ()),
          ("VCM", 31.5, None, ()), ("IBO", -31.5, None, ()),
          ("foldp", -22.0, None, ()), ("foldn", 22.0, None, ()), ("tail", 23.2, None, ()),
          ("nsp", -24.4, None, ()), ("nsn", 24.4, None, ()), ("pb", -27.0, None, ()), ("pc", 27.0, None, ()),
          ("xb", -25.8, None, ()), ("fpt", -16.0, None, ()), ("fnt", 16.0, None, ()), ("fpa", -14.8, None, ()),
          ("fna", 14.8, None, ()), ("fpb", -13.6, None, ()), ("fnb", 13.6, None, ()), ("fpx", -12.4, None, ()),
          ("fnx", 12.4, None, ()), ("pcp", -11.2, None, ()), ("pcn", 11.2, None, ()), ("ref", 0.0, None, ()),
          ("ncp", -9.0, None, ()), ("ncn", 9.0, None, ()),
          ("SP", -10.0, None, ()), ("SN", 10.0, None, ()),
          ("VSS", -19.25, ("switches_up", "inputs"), (166.55,)), ("VSS", 19.25, ("switches_up", "inputs"), (166.55,))]


# ---- # core: the OTA between array A (left) and array B (right, mirrored)
SHARED = ["P1", "P2", "P1E", "P2E", "PRE", "VCM", "VREFP", "VREFN", "VDD", "VSS", "DVDD", "DVSS"]
OTA_DOWN = ["P1", "P2", "P1E", "P2E", "PRE", "VCM", "VDD", "VSS", "DVDD", "DVSS"]
ARRAY_PINS = ["SAMP1", "SAMP2", "HOLD1", "HOLD2", "RST1", "RST2", "INSEL", "UOP", "UON", "LOP", "LON",
              "CKC", "HI", "LO", "BUSP", "BUSN"]
ARRAY_X = 120.5


def m4_via(cell, x, y):
    """via3 with its pads, met3 below and met4 above."""
    centred(cell, "via3", x, y, 0.2)
    centred(cell, "m3", x, y, 0.38, 0.34)
    centred(cell, "m4", x, y, 0.5)


def draw_core(layout):
    ota, oy = draw_ota(layout)
    array, ap = draw_cap_array(layout)
    cell = layout.create_cell("core")
    cell.insert(db.CellInstArray(ota.cell_index(), db.Trans(0, 0)))
    dy = snap(oy["INN"] - ap["SUMP"][1])
    cell.insert(db.CellInstArray(array.cell_index(), db.Trans(0, False, round(-ARRAY_X * 1000), round(dy * 1000))))
    cell.insert(db.CellInstArray(array.cell_index(), db.Trans(2, True, round(ARRAY_X * 1000), round(dy * 1000))))
    edge = EDGE + 0.2
    shared = {net: [] for net in SHARED}
    bottom = -2.0
    for sign, prefix in ((-1, "A_"), (1, "B_")):
        def at(x):
            return sign * x

        def port(net):
            x, y = ap[net]
            return snap(at(ARRAY_X - x)), snap(y + dy)

        # summing nodes straight into the inputs channel, SUMN with a jog onto its track
        xe, ys = port("SUMP")
        box(cell, "m4", min(xe, at(edge + 0.8)), ys - 0.25, max(xe, at(edge + 0.8)), ys + 0.25)
        m4_via(cell, at(edge + 0.8), ys)
        box(cell, "m3", min(at(edge), at(edge + 0.8)), ys - 0.17, max(at(edge), at(edge + 0.8)), ys + 0.17)
        xe, yn = port("SUMN")
        jog = at(edge + 1.8)
        box(cell, "m4", min(xe, jog), yn - 0.25, max(xe, jog), yn + 0.25)
        box(cell, "m4", jog - 0.25, oy["INP"], jog + 0.25, yn + 0.25)
        m4_via(cell, jog, oy["INP"])
        box(cell, "m3", min(at(edge), jog), oy["INP"] - 0.17, max(at(edge), jog), oy["INP"] + 0.17)
        if sign < 0:
            label(cell, "m4", xe + 0.3, ys, "SUMP")
            label(cell, "m4", xe + 0.3, yn, "SUMN")

        # loop wires: each array output down to the OTA's output, its own side's nulling sense on the way
        column = {"OUTP": edge + 2.8, "OUTN": edge + 3.8}
        for net in ("OUTP", "OUTN"):
            xe, ya = port(net)
            x = at(column[net])
            box(cell, "m4", min(xe, x), ya - 0.17, max(xe, x), ya + 0.17)
            box(cell, "m4", x - 0.17, oy[net], x + 0.17, ya + 0.17)
            m4_via(cell, x, oy[net])
            box(cell, "m3", min(at(edge), x), oy[net] - 0.17, max(at(edge), x), oy[net] + 0.17)
            if sign < 0:
                label(cell, "m4", x, (ya + oy[net]) / 2, net)
        net = "OUTP" if sign < 0 else "OUTN"
        sense, x = oy["AZP" if sign < 0 else "AZN"], at(column[net])
        m4_via(cell, x, sense)
        box(cell, "m3", min(at(edge), x), sense - 0.17, max(at(edge), x), sense + 0.17)

        # the CMFB drive onto the sinks' gate, left side only
        if sign < 0:
            x = at(edge + 1.8)
            box(cell, "m4", x - 0.17, oy["CMD"], x + 0.17, oy["CMG"])
            for net in ("CMD", "CMG"):
                m4_via(cell, x, oy[net])
                box(cell, "m3", x, oy[net] - 0.17, -edge, oy[net] + 0.17)
            label(cell, "m4", x, oy["CMG"], "CMG")
            for net in ("IBO", "IBX", "AZ1", "AZ2", "CMI", "GAP"):
                label(cell, "m3", -EDGE, oy[net], net)
            for net in OTA_DOWN:
                shared[net].append((-54.5 - 0.8 * OTA_DOWN.index(net), oy[net], "m3"))

        # array pins: down to the shared channel, or labels for the core's own pins
        for net in ("P1", "P2", "P1E", "P2E", "PRE", "VCM", "VREFP", "VREFN", "DVDD", "DVSS"):
            shared[net].append((*port(net), "m2"))
        for net in ("VDD", "VSS"):
            x, y = port(net)
            via(cell, x, y, "m1", "m2")
            shared[net].append((x, y, "m2"))
        if sign < 0:
            label(cell, "m2", *port("INP"), "VINP")
            label(cell, "m2", *port("INN"), "VINN")
        else:
            shared["VCM"] += [(*port("INP"), "m2"), (*port("INN"), "m2")]
            shared["VSS"].append((*port("INSEL"), "m2"))
        for net in ARRAY_PINS:
            if net != "INSEL" or sign < 0:
                label(cell, "m2", *port(net), prefix + net)
    label(cell, "m4", -10.0, oy["SP"], "SP")
    label(cell, "m4", 10.0, oy["SP"], "SN")

    # shared channel under everything, one met3 track a net
    for k, net in enumerate(SHARED):
        y = bottom - 0.7 * k
        xs = [x for x, _, _ in shared[net]]
        box(cell, "m3", min(xs) - 0.3, y - 0.17, max(xs) + 0.3, y + 0.17)
        for x, top, layer in shared[net]:
            if layer == "m3":
                box(cell, "m3", x - 0.2, top - 0.17, -edge, top + 0.17)
                centred(cell, "via2", x, top, 0.2)
            box(cell, "m2", x - 0.14, y - 0.185, x + 0.14, top + 0.185)
            centred(cell, "via2", x, y, 0.2)
        label(cell, "m3", min(xs), y, net)
    return cell


def main(argv):
    builders = {"core": draw_core, "ota": draw_ota, "cap_array": draw_cap_array}
    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    for target in argv[1:] or list(builders):
        layout = db.Layout()
        layout.dbu = 0.001
        builders[target](layout)
        layout.write(os.path.join(out, target + ".gds"))


if __name__ == "__main__":
    main(sys.argv)
