# SKY130 device and wiring functions for klayout.db; every size is in um and every point is (x, y)
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "subcut": (81, 53),
}
METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# pad (x, y) that a metal needs around the cut below it and the cut above it
PAD_BELOW = {"m1": (0.26, 0.32), "m2": (0.28, 0.32), "m3": (0.5, 0.5), "m4": (0.5, 0.5)}
PAD_ABOVE = {"li": (0.33, 0.33), "m1": (0.26, 0.32), "m2": (0.28, 0.37), "m3": (0.5, 0.5)}
CUT_SIZE = {"mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}

DEVICES = {
    "nfet_01v8": ("n", False), "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False), "pfet_01v8_lvt": ("p", True),
}


def snap(value):
    return round(value * 200) / 200


def box(cell, layer, x1, y1, x2, y2):
    """Rectangle on a named layer, corners in um snapped to the 5 nm grid."""
    index = cell.layout().layer(*LAYERS[layer])
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(index).insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    return (x1, y1, x2, y2)


def centred(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    return box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, metal, x, y, text):
    """Port label on a metal, read by LVS; the point must lie on that metal in the top cell."""
    index = cell.layout().layer(*LABELS[metal])
    cell.shapes(index).insert(db.Text(text, db.Trans(round(snap(x) * 1000), round(snap(y) * 1000))))


def via(cell, x, y, lower, upper, cols=1, rows=1):
    """Via stack from one metal to another (li, m1 .. m4) centred on a point, with a pad on each level."""
    low, high = METALS.index(lower), METALS.index(upper)
    for level in range(low, high):
        cut = CUTS[METALS[level]]
        size = CUT_SIZE[cut]
        pitch = size + {"mcon": 0.19, "via1": 0.17, "via2": 0.2, "via3": 0.2}[cut]
        for i in range(cols):
            for j in range(rows):
                centred(cell, cut, x + (i - (cols - 1) / 2) * pitch, y + (j - (rows - 1) / 2) * pitch, size)
    for level in range(low, high + 1):
        metal = METALS[level]
        sizes = ([PAD_BELOW[metal]] if level > low else []) + ([PAD_ABOVE[metal]] if level < high else [])
        width = max(size[0] for size in sizes) + (cols - 1) * 0.4
        height = max(size[1] for size in sizes) + (rows - 1) * 0.4
        centred(cell, metal, x, y, width, height)
    return (x, y)


def _implant(cell, kind, x1, y1, x2, y2, lvt, well):
    margin = 0.125
    box(cell, "nsdm" if kind == "n" else "psdm", x1 - margin, y1 - margin, x2 + margin, y2 + margin)
    if lvt:
        box(cell, "lvtn", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    if kind == "p" and well:
        box(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def _sd_column(cell, xc, y, w, end=None):
    """Contacts from a source or drain strip to met1; returns the via1 point at its middle or at one end.

    With end ("top" or "bottom") the met1 is only a pad at that end, which keeps the coupling between
    a switch's source and drain to their li columns.
    """
    yc = y + w / 2
    count = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34
    if end:
        # contacts on the half of the strip nearest the pad only
        half = (count + 1) // 2
        first = yc + span / 2 - (half - 1) * 0.34 if end == "top" else yc - span / 2
        for i in range(half):
            centred(cell, "licon", xc, first + i * 0.34, 0.17)
        box(cell, "li", xc - 0.085, first - 0.165, xc + 0.085, first + (half - 1) * 0.34 + 0.165)
        yc += span / 2 if end == "top" else -span / 2
        centred(cell, "mcon", xc, yc, 0.17)
        centred(cell, "m1", xc, yc, 0.26, 0.34)
        return (snap(xc), snap(yc))
    for i in range(count):
        centred(cell, "licon", xc, yc - span / 2 + i * 0.34, 0.17)
    box(cell, "li", xc - 0.085, yc - span / 2 - 0.165, xc + 0.085, yc + span / 2 + 0.165)
    mcount = max(1, int(span / 0.36 + 1e-6) + 1)
    mspan = (mcount - 1) * 0.36
    for i in range(mcount):
        centred(cell, "mcon", xc, yc - mspan / 2 + i * 0.36, 0.17)
    height = max(mspan + 0.17 + 0.12, 0.34)
    box(cell, "m1", xc - 0.13, yc - height / 2, xc + 0.13, yc + height / 2)
    return (snap(xc), snap(yc))


def _gate_head(cell, xc, y1, y2):
    """Poly head with its contact up to a met1 pad; returns the pad centre."""
    yc = (y1 + y2) / 2
    centred(cell, "licon", xc, yc, 0.17)
    centred(cell, "npc", xc, yc, 0.37)
    centred(cell, "li", xc, yc, 0.33)
    centred(cell, "mcon", xc, yc, 0.17)
    centred(cell, "m1", xc, yc, 0.32)
    return (snap(xc), snap(yc))


def fingers(cell, x, y, device, w, l, gates, nets, split=None, well=True, strap="left", ends=None):
    """Row of gate fingers on one diffusion: gates[i] names finger i, nets[i] the strip left of it.

    (x, y) is the lower left corner of the diffusion, w the width of one finger. Gates are
    contacted below the diffusion, in one strap with its contact on the side named by strap when
    every finger has the same gate net, else each finger on its own. Returns {net: [(x, y), ...]}
    of met1 points that take a via1, and "box" with the outline of the device.
    """
    kind, lvt = DEVICES[device]
    if len(nets) != len(gates) + 1:
        raise ValueError("a row of n fingers has n + 1 source and drain strips")
    if split is None:
        split = len(set(gates)) > 1
    sd = 0.34 if not split else max(0.34, snap(0.84 - l))
    pitch = l + sd
    length = len(gates) * pitch + sd
    terminals = {}

    box(cell, "diff", x, y, x + length, y + w)
    for i, net in enumerate(nets):
        terminals.setdefault(net, []).append(_sd_column(cell, x + i * pitch + sd / 2, y, w, (ends or {}).get(net)))

    head = (y - 0.53, y - 0.2)
    for i, net in enumerate(gates):
        gx = x + sd + i * pitch
        box(cell, "poly", gx, y - 0.2 if not split else head[0], gx + l, y + w + 0.13)
        if split:
            width = max(l, 0.33)
            box(cell, "poly", gx + l / 2 - width / 2, head[0], gx + l / 2 + width / 2, head[1])
            terminals.setdefault(net, []).append(_gate_head(cell, gx + l / 2, *head))
    if split:
        box(cell, "npc", x + sd - 0.2, head[0] - 0.02, x + length - sd + 0.2, head[1] + 0.02)
    elif strap == "left":
        contact = x - 0.275
        box(cell, "poly", contact - 0.165, head[0], x + length - sd, head[1])
        terminals.setdefault(gates[0], []).append(_gate_head(cell, contact, *head))
    else:
        contact = x + length + 0.275
        box(cell, "poly", x + sd, head[0], contact + 0.165, head[1])
        terminals.setdefault(gates[0], []).append(_gate_head(cell, contact, *head))

    margin = 0 if split else 0.44
    left = x - (margin if strap == "left" else 0)
    right = x + length + (margin if strap == "right" else 0)
    _implant(cell, kind, x, y, x + length, y + w, lvt, well)
    terminals["box"] = (snap(left - 0.3), snap(y - 0.6), snap(right + 0.3), snap(y + w + 0.3))
    return terminals


def place(cell, child, x, y, rotation=0, mirror=False):
    """Instance of child with its origin at (x, y), mirrored about x if asked, then turned by rotation x 90 degrees."""
    trans = db.Trans(rotation, mirror, round(snap(x) * 1000), round(snap(y) * 1000))
    cell.insert(db.CellInstArray(child.cell_index(), trans))


def tap(cell, x, y, kind, length, height=0.41, well=True):
    """Substrate (kind "p") or n-well (kind "n") tap strip from its lower left corner, with met1 on top.

    Returns the met1 rectangle (x1, y1, x2, y2).
    """
    box(cell, "tap", x, y, x + length, y + height)
    horizontal = length >= height
    run = length if horizontal else height
    count = max(1, int((run - 0.24 - 0.17) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34
    mid = (x + length / 2, y + height / 2)
    for i in range(count):
        offset = -span / 2 + i * 0.34
        if horizontal:
            centred(cell, "licon", mid[0] + offset, mid[1], 0.17)
        else:
            centred(cell, "licon", mid[0], mid[1] + offset, 0.17)
    mcount = max(1, int((run - 0.24 - 0.17) / 0.38 + 1e-6) + 1)
    mspan = (mcount - 1) * 0.38
    for i in range(mcount):
        offset = -mspan / 2 + i * 0.38
        if horizontal:
            centred(cell, "mcon", mid[0] + offset, mid[1], 0.17)
        else:
            centred(cell, "mcon", mid[0], mid[1] + offset, 0.17)
    reach = max(span / 2 + 0.165, mspan / 2 + 0.085)
    if horizontal:
        box(cell, "li", mid[0] - reach, mid[1] - 0.085, mid[0] + reach, mid[1] + 0.085)
        metal = box(cell, "m1", mid[0] - mspan / 2 - 0.145, mid[1] - 0.145, mid[0] + mspan / 2 + 0.145, mid[1] + 0.145)
    else:
        box(cell, "li", mid[0] - 0.085, mid[1] - reach, mid[0] + 0.085, mid[1] + reach)
        metal = box(cell, "m1", mid[0] - 0.145, mid[1] - mspan / 2 - 0.145, mid[0] + 0.145, mid[1] + mspan / 2 + 0.145)
    box(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + height + 0.125)
    if kind == "n" and well:
        box(cell, "nwell", x - 0.18, y - 0.18, x + length + 0.18, y + height + 0.18)
    return metal


def guard_ring(cell, x1, y1, x2, y2, kind, width=0.41, well=True):
    """Tap ring whose inner edge is the rectangle given; returns the four met1 sides."""
    sides = [
        tap(cell, x1 - width, y1 - width, kind, x2 - x1 + 2 * width, width, well=False),
        tap(cell, x1 - width, y2, kind, x2 - x1 + 2 * width, width, well=False),
        tap(cell, x1 - width, y1, kind, width, y2 - y1, well=False),
        tap(cell, x2, y1, kind, width, y2 - y1, well=False),
    ]
    # li and met1 run unbroken round the corners
    half = width / 2
    for xa, ya, xb, yb in ((x1 - half, y1 - half, x2 + half, y1 - half), (x1 - half, y2 + half, x2 + half, y2 + half),
                           (x1 - half, y1 - half, x1 - half, y2 + half), (x2 + half, y1 - half, x2 + half, y2 + half)):
        box(cell, "li", xa - 0.085, ya - 0.085, xb + 0.085, yb + 0.085)
        box(cell, "m1", xa - 0.145, ya - 0.145, xb + 0.145, yb + 0.145)
    if kind == "n" and well:
        box(cell, "nwell", x1 - width - 0.18, y1 - width - 0.18, x2 + width + 0.18, y2 + width + 0.18)
    return sides


def mim(cell, x, y, w, l, pitch=0.8, tab="left"):
    """cap_mim_m3_1 with its capm from (x, y), w by l; returns {"top": m4 point, "bottom": m3 point, "box"}.

    The met3 bottom plate reaches 1.2 um past the capm on the side named by tab for its own
    via3, and the met4 top plate equals the capm.
    """
    box(cell, "capm", x, y, x + w, y + l)
    if tab == "left":
        plate = box(cell, "m3", x - 1.2, y - 0.14, x + w + 0.14, y + l + 0.14)
        bottom = x - 0.75
    else:
        plate = box(cell, "m3", x - 0.14, y - 0.14, x + w + 1.2, y + l + 0.14)
        bottom = x + w + 0.75
    box(cell, "m4", x, y, x + w, y + l)
    columns = max(1, int((w - 0.48) / pitch) + 1)
    rows = max(1, int((l - 0.48) / pitch) + 1)
    x0 = x + w / 2 - (columns - 1) * pitch / 2
    y0 = y + l / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            centred(cell, "via3", x0 + i * pitch, y0 + j * pitch, 0.2)
    return {"top": (snap(x + w / 2), snap(y + l / 2)), "bottom": (snap(bottom), snap(y + l / 2)),
            "box": plate}


def res_high_po(cell, x, y, l, w=0.35):
    """sky130_fd_pr__res_high_po of body length l from its left end at (x, y), along x; returns {"a", "b", "box"}.

    Each end is a 2.16 um head holding a 0.19 by 2 um contact, and the resistor marker spans
    exactly l between the two contacts, which is the length that extraction reports.
    """
    body = (x + 2.08, x + 2.08 + l)
    box(cell, "poly", x, y, body[1] + 2.08, y + w)
    box(cell, "polyres", *body[:1], y, body[1], y + w)
    terminals = {}
    for name, start in (("a", x + 0.08), ("b", body[1])):
        box(cell, "licon", start, y + (w - 0.19) / 2, start + 2.0, y + (w + 0.19) / 2)
        box(cell, "li", start - 0.08, y, start + 2.08, y + w)
        for i in range(4):
            centred(cell, "mcon", start + 0.315 + i * 0.455, y + w / 2, 0.17)
        box(cell, "m1", start - 0.02, y + w / 2 - 0.145, start + 2.02, y + w / 2 + 0.145)
        terminals[name] = (snap(start + 1.0), snap(y + w / 2))
    height = max(w + 0.4, 1.27)
    outline = (x - 0.2, y + w / 2 - height / 2, body[1] + 2.28, y + w / 2 + height / 2)
    box(cell, "rpm", *outline)
    box(cell, "psdm", *outline)
    box(cell, "npc", x - 0.095, y - 0.095, body[1] + 2.175, y + w + 0.095)
    terminals["box"] = outline
    return terminals


# pin points (x, y) of the kit cells used, on their li1 at a spot where an mcon and a met1 pad clear the cell's
# own met1 and both rails, and the cell's width
KIT_PINS = {
    "a21o_1": (2.76, {"A1": (2.070, 1.19), "A2": (2.530, 1.19), "B1": (1.150, 1.19), "X": (0.230, 1.19)}),
    "a221o_1": (3.68, {"A1": (2.095, 1.19), "A2": (2.555, 1.19), "B1": (1.615, 1.19), "B2": (0.695, 1.19),
                       "C1": (0.235, 1.19), "X": (3.475, 0.54)}),
    "a22o_1": (3.22, {"A1": (1.610, 1.19), "A2": (2.070, 1.19), "B1": (1.155, 1.19), "B2": (0.235, 1.19),
                      "X": (2.990, 1.89)}),
    "a31o_1": (3.22, {"A1": (2.075, 1.19), "A2": (1.615, 1.19), "A3": (1.155, 1.19), "B1": (2.535, 1.19),
                      "X": (0.235, 0.69)}),
    "and2_1": (2.30, {"A": (0.690, 1.19), "B": (1.150, 1.19), "X": (2.070, 1.19)}),
    "buf_1": (1.38, {"A": (0.230, 1.19), "X": (1.140, 1.69)}),
    "clkinv_2": (1.84, {"A": (1.150, 1.19), "Y": (1.610, 1.19)}),
    "dlxtp_1": (5.52, {"D": (1.610, 1.14), "GATE": (0.210, 1.19), "Q": (5.290, 0.64)}),
    "dlygate4sd3_1": (3.68, {"A": (0.230, 1.19), "X": (3.470, 1.19)}),
    "fill_1": (0.46, {}),
    "inv_1": (1.38, {"A": (0.445, 1.19), "Y": (0.905, 1.19)}),
    "inv_4": (2.30, {"A": (0.230, 1.19), "Y": (2.070, 1.19)}),
    "nand2_1": (1.38, {"A": (1.145, 1.19), "B": (0.225, 1.19), "Y": (0.685, 1.19)}),
    "or2_1": (2.30, {"A": (1.150, 1.19), "B": (0.230, 1.19), "X": (2.070, 1.19)}),
}


def stdcell(cell, x, y, kind):
    """Kit cell sky130_fd_sc_hd__<kind> with its origin at (x, y), an mcon and met1 pad on each pin.

    Returns {pin: (x, y)} of the pads and the cell's width.
    """
    import os
    layout = cell.layout()
    name = "sky130_fd_sc_hd__" + kind
    kit = layout.cell(name)
    if kit is None:
        source = db.Layout()
        source.read(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
        kit = layout.create_cell(name)
        kit.copy_tree(source.cell(name))
    cell.insert(db.CellInstArray(kit.cell_index(), db.Trans(round(snap(x) * 1000), round(snap(y) * 1000))))
    width, offsets = KIT_PINS[kind]
    pins = {}
    for pin, (px, py) in offsets.items():
        centred(cell, "mcon", x + px, y + py, 0.17)
        centred(cell, "m1", x + px, y + py, 0.26, 0.32)
        pins[pin] = (snap(x + px), snap(y + py))
    return pins, width
