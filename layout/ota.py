# Layout of the OTA, cell "ota"
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import box, centred, label, snap, via, wire, TRACK, STUB  # noqa: E402

PITCH = 0.68
KEEP = 0.42
SHIELD = "VSS"
TRUNK_PITCH = 1.05
INPUT_TRUNK_X = 33.6
# channels of the summing and storage nets, whose every neighbour must be the same on both sides
ISLAND_CHANNELS = ("inputs", "switches")
# gate drives of the input ties and storage switches, each with a second trunk at the mirror x
TWINS = ("tie", "tie_b", "store", "store_b")


class Router:
    """Rows of devices over channels of met3 tracks, one track a net, joined by met4 trunks.

    A terminal is a met1 point above its channel. It gets a via1 and a met2 stub straight down
    to its net's track. Nets that reach more than one channel get a met4 trunk at a fixed x.
    """

    def __init__(self, cell, pairs=None, twins=()):
        self.cell = cell
        self.pairs = pairs or {}
        self.twins = set(twins)
        self.channels = {}
        self.trunks = []
        self.tracks = {}
        self.ports = []
        self.blocked = []

    def channel(self, name, top, order, symmetric=False):
        """With symmetric, a net that has no mirror partner gets a track that reaches as far left as right."""
        self.channels[name] = {"top": top, "order": list(order), "stubs": [], "reach": {}, "symmetric": symmetric}

    def slot(self, name, net):
        """Index of a net's track; an entry "SP/SN" is one track shared by two nets that never overlap."""
        for index, entry in enumerate(self.channels[name]["order"]):
            if net in entry.split("/"):
                return index
        return None

    def track_y(self, name, net):
        found = self.channels[name]
        return snap(found["top"] - 0.4 - self.slot(name, net) * PITCH)

    def bottom(self, name):
        found = self.channels[name]
        return snap(found["top"] - 0.4 - (len(found["order"]) - 1) * PITCH - 0.4)

    def connect(self, name, net, point):
        x, y = point
        self.channels[name]["stubs"].append((net, snap(x), snap(y)))

    def reach(self, name, net, x):
        """Extend a track to x, for a trunk or a port."""
        self.channels[name]["reach"].setdefault(net, []).append(snap(x))

    def trunk(self, net, x, ends=(), highest=False, only=None):
        """A met4 trunk of a net at x over every channel that holds the net, and on to the y of ends.

        With highest, the trunk meets only the highest channel of the net, and the router gives
        the net its own trunk between channels as well. With only, it meets just the channels named,
        which makes a shield beside another trunk.
        """
        self.trunks.append((net, snap(x), [snap(y) for y in ends], highest, tuple(only or ())))

    def port(self, name, net, edges):
        """Carry a net's track in a channel out to the given x of the block's edges and label it there."""
        if self.slot(name, net) is None:
            self.channels[name]["order"].append(net)
        for x in edges:
            self.reach(name, net, x)
            self.ports.append((name, net, snap(x)))

    def block(self, x1, y1, x2, y2):
        """Keep the trunks that the router places out of a rectangle (a capacitor's top plate)."""
        self.blocked.append((x1, y1, x2, y2))

    def _open(self, x, low, high, limits):
        if not limits[0] <= x <= limits[1]:
            return False
        if any(x1 - 0.2 < x < x2 + 0.2 and low < y2 and high > y1 for x1, y1, x2, y2 in self.blocked):
            return False
        return all(abs(x - ox) >= TRUNK_PITCH or high < olow or low > ohigh for _, ox, olow, ohigh in self._placed)

    def _free(self, net, centre, low, high, limits, partner=None):
        """The free x nearest centre; with a partner's (low, high), -x must be free for it too."""
        for step in range(400):
            for x in (centre + step * 0.35, centre - step * 0.35):
                x = snap(x)
                if not self._open(x, low, high, limits):
                    continue
                if partner is None:
                    return x
                if abs(x) >= TRUNK_PITCH / 2 and self._open(-x, *partner, limits):
                    return x
        raise ValueError(f"no room for the trunk of {net}")

    def shields(self, name):
        """Extra VSS entries in a channel's order are shield tracks, at these y."""
        order = self.channels[name]["order"]
        top = self.channels[name]["top"]
        return [snap(top - 0.4 - i * PITCH) for i, net in enumerate(order)
                if net == SHIELD and order.index(net) != i]

    def draw(self, limits):
        spans = {}
        xs = {}
        for name, found in self.channels.items():
            for net, x, y in found["stubs"]:
                if self.slot(name, net) is None:
                    raise ValueError(f"{net} has no track in channel {name}")
                spans.setdefault(net, set()).add(name)
                xs.setdefault(net, []).append(x)
            for net, x in found["reach"].items():
                spans.setdefault(net, set()).add(name)
        guard = [y for name in self.channels for y in self.shields(name)]

        def met(net, highest, only=()):
            names = sorted(spans.get(net, ()), key=lambda name: self.track_y(name, net))
            if only:
                return [name for name in names if name in only]
            return names[-1:] if highest else names

        def heights(net, ends=(), highest=False, only=()):
            ys = [self.track_y(name, net) for name in met(net, highest, only)] + list(ends)
            return ys + guard if net == SHIELD and not highest and not only else ys

        def needs_trunk(net):
            return (len(spans[net]) >= 2 or (net == SHIELD and guard)) and net not in fixed

        self._placed = []
        for net, x, ends, highest, only in self.trunks:
            ys = heights(net, ends, highest, only)
            for other, ox, olow, ohigh in self._placed:
                if other != net and abs(x - ox) < TRUNK_PITCH - 0.35 and min(ys) < ohigh and max(ys) > olow:
                    raise ValueError(f"trunks of {net} and {other} clash at x = {x}")
            self._placed.append((net, x, min(ys), max(ys)))
        fixed = {net for net, _, _, highest, only in self.trunks if not highest and not only}

        # mirror pairs, and twins with themselves, get trunks at x and -x, so that each side sees the
        # same neighbours
        done = set()
        for net in sorted(spans, key=lambda net: (net not in self.twins, -len(spans[net]))):
            if net in done or not needs_trunk(net):
                continue
            ys = heights(net)
            centre = sorted(xs.get(net, [0]))[len(xs.get(net, [0])) // 2]
            partner = net if net in self.twins else self.pairs.get(net)
            if partner in spans and needs_trunk(partner):
                other = heights(partner)
                x = self._free(net, centre, min(ys), max(ys), limits, (min(other), max(other)))
                self._placed.append((net, x, min(ys), max(ys)))
                self._placed.append((partner, -x, min(other), max(other)))
                self.trunks += [(net, x, [], False, ()), (partner, -x, [], False, ())]
                done |= {net, partner}
                continue
            x = self._free(net, centre, min(ys), max(ys), limits)
            self._placed.append((net, x, min(ys), max(ys)))
            self.trunks.append((net, x, [], False, ()))
            done.add(net)
        for net, x, ends, highest, only in self.trunks:
            for name in met(net, highest, only):
                self.reach(name, net, x)

        for name, found in self.channels.items():
            extent = {}
            stubs = sorted(set(found["stubs"]), key=lambda stub: stub[1])
            for i, (net, x, y) in enumerate(stubs):
                ty = self.track_y(name, net)
                for other, ox, oy in stubs[i + 1:]:
                    if ox - x >= KEEP - 1e-6:
                        break
                    if other != net:
                        raise ValueError(f"stubs of {net} and {other} clash at x = {x} in channel {name}")
                via(self.cell, x, y, "m1", "m2")
                box(self.cell, "m2", x - STUB / 2, ty - 0.185, x + STUB / 2, y)
                centred(self.cell, "via2", x, ty, 0.2)
                extent.setdefault(net, []).append(x)
            for net, reach in found["reach"].items():
                extent.setdefault(net, []).extend(reach)
            for net, reach in extent.items():
                ty = self.track_y(name, net)
                low, high = min(reach), max(reach)
                if found["symmetric"] and net not in self.pairs and net != SHIELD:
                    high = max(abs(low), abs(high))
                    low = -high
                if high - low < 0.5:
                    low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
                box(self.cell, "m3", low - 0.2, ty - TRACK["m3"] / 2, high + 0.2, ty + TRACK["m3"] / 2)
                self.tracks[(name, net)] = (snap(low), snap(high), ty)

            # a shield covers the tracks beside it and meets every VSS trunk
            order = found["order"]
            for ty in self.shields(name):
                index = round((found["top"] - 0.4 - ty) / PITCH)
                beside = [self.tracks.get((name, net)) for entry in order[max(0, index - 1):index + 2]
                          for net in entry.split("/")]
                reach = [end for track in beside if track for end in track[:2]]
                reach += [x for net, x, _, highest, only in self.trunks if net == SHIELD and not highest and not only]
                box(self.cell, "m3", min(reach) - 0.2, ty - TRACK["m3"] / 2, max(reach) + 0.2, ty + TRACK["m3"] / 2)
                for net, x, _, highest, only in self.trunks:
                    if net == SHIELD and not highest and not only:
                        centred(self.cell, "via3", x, ty, 0.2)

        for net, x, ends, highest, only in self.trunks:
            tracks = [self.track_y(name, net) for name in met(net, highest, only)]
            ys = heights(net, ends, highest, only)
            if len(ys) < 2:
                continue
            wire(self.cell, "m4", x, min(ys), x, max(ys))
            for ty in tracks:
                centred(self.cell, "via3", x, ty, 0.2)
        for name, net, x in self.ports:
            label(self.cell, "m3", x, self.track_y(name, net), net)


# rows of devices

def count(w, nf):
    """Fingers for a device: its own nf, or more where a finger would pass 8 um."""
    fingers = nf
    while w / fingers > 8.001 or abs(w / fingers * 200 - round(w / fingers * 200)) > 1e-6:
        fingers += nf
    return fingers


def single(device, drain, gate, source, w, l, nf=1):
    fingers = count(w, nf)
    nets = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return {"device": device, "w": snap(w / fingers), "l": l, "gates": [gate] * fingers, "nets": nets}


def row_item(device, w, l, gates, nets):
    return {"device": device, "w": w, "l": l, "gates": list(gates), "nets": list(nets)}


def dummies(item):
    """A shorted dummy finger at each end, gate, source and drain on the net of the strip beside it."""
    first, last = item["nets"][0], item["nets"][-1]
    return dict(item, gates=[first] + item["gates"] + [last], nets=[first] + item["nets"] + [last])


def mirrored(item, names):
    """The item drawn as its mirror image with p and n nets exchanged, gate strap on the other side."""
    swap = lambda net: names.get(net, net)  # noqa: E731
    return dict(item, gates=[swap(net) for net in reversed(item["gates"])],
                nets=[swap(net) for net in reversed(item["nets"])],
                strap="left" if item.get("strap", "left") == "right" else "right")


def _extent(item):
    """Offset of the diffusion from the item's left edge, and the item's width."""
    split = len(set(item["gates"])) > 1
    sd = 0.34 if not split else max(0.34, snap(0.84 - item["l"]))
    length = len(item["gates"]) * (item["l"] + sd) + sd
    margin = 0 if split else 0.44
    return (margin if item.get("strap", "left") == "left" else 0), margin + length


def _kind(item):
    return "p" if item["device"].startswith("p") else "n"


def place_row(cell, router, channel, y, items, gap=1.0, split_gap=2.4):
    """Devices left to right from the centre line, a tap strip over each run of one kind; returns the row's top."""
    from devices import fingers, tap
    widths = [_extent(item)[1] for item in items]
    gaps = [0.8]
    for before, after in zip(items, items[1:]):
        gaps.append(gap if _kind(before) == _kind(after) else split_gap)
    total = sum(widths) + sum(gaps)
    x = -total / 2 - gaps[0] / 2
    groups = []
    for item, width, space in zip(items, widths, gaps):
        x += space
        margin, _ = _extent(item)
        found = fingers(cell, snap(x + margin), y, item["device"], item["w"], item["l"], item["gates"],
                        item["nets"], well=False, strap=item.get("strap", "left"))
        for net, points in found.items():
            if net != "box":
                for point in points:
                    router.connect(channel, net, point)
        if not groups or groups[-1]["kind"] != _kind(item) or space > gap:
            groups.append({"kind": _kind(item), "left": x, "right": x + width, "top": y + item["w"]})
        groups[-1]["right"] = x + width
        groups[-1]["top"] = max(groups[-1]["top"], y + item["w"])
        x += width

    top = y
    for group in groups:
        strip = snap(group["top"] + 0.35)
        left, right = snap(group["left"] - 0.5), snap(group["right"] + 0.5)
        tap(cell, left, strip, "n" if group["kind"] == "p" else "p", right - left, well=False)
        if group["kind"] == "p":
            box(cell, "nwell", left - 0.18, y - 0.18, right + 0.18, strip + 0.41 + 0.18)
        router.connect(channel, "VDD" if group["kind"] == "p" else "VSS", (left + 0.2, strip + 0.205))
        top = max(top, strip + 0.41)
    return snap(top), (snap(-total / 2), snap(total / 2))


def nets_of(items, extra=()):
    found = []
    for item in items:
        for net in item["nets"] + item["gates"]:
            if net not in found:
                found.append(net)
    kinds = {_kind(item) for item in items}
    found += [net for net in (["VSS"] if "n" in kinds else []) + (["VDD"] if "p" in kinds else []) if net not in found]
    return found + [net for net in extra if net not in found]


N, NL, P, PL = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"
SIDE = {"foldp": "foldn", "OUTP": "OUTN", "INP": "INN", "SP": "SN", "nsp": "nsn", "sinkp": "sinkn",
        "ncp": "ncn", "pcp": "pcn", "fpt": "fnt", "fpa": "fna", "fpb": "fnb", "fpx": "fnx", "AZP": "AZN",
        "capo": "cano", "caps": "cans", "cbpo": "cbno", "cbps": "cbns"}
SIDE.update({value: key for key, value in list(SIDE.items())})


def rows():
    """The OTA's rows from the bottom up, each as (channel, items, track order)."""
    flip = lambda items: [mirrored(item, SIDE) for item in reversed(items)]  # noqa: E731

    # sinks, nmos cascodes and their boosters
    sinks = row_item(N, 2, 2, ["CMG"] * 10, ["sinkp", "VSS", "sinkn", "VSS", "sinkp", "VSS", "sinkn", "VSS",
                                             "sinkp", "VSS", "sinkn"])
    left = [single(N, "ncp", "PRE", "VSS", 1, 0.15), single(NL, "ncp", "sinkp", "VSS", 8, 0.5),
            single(N, "OUTP", "ncp", "sinkp", 20, 1)]
    bottom = left + [dummies(sinks)] + flip(left) + [single(N, "CMG", "PRE", "VSS", 1, 0.15)]

    # bias mirrors from IBO and IBX
    ibo = row_item(N, 2, 2, ["IBO"] * 12, ["IBO", "VSS"] + ["tail", "VSS"] * 5 + ["pb"])
    ibx = row_item(N, 2, 2, ["IBX"] * 6, ["IBX", "VSS", "nsp", "VSS", "nsn", "VSS", "xb"])
    bias = [single(N, "fpt", "IBO", "VSS", 0.42, 2), dummies(ibx), dummies(ibo),
            single(N, "pc", "IBO", "VSS", 0.5, 4), single(N, "fnt", "IBO", "VSS", 0.42, 2)]

    # input pair in ABBA between the nulling pair
    pair = row_item(NL, 4.5, 0.3, ["INP", "INN", "INN", "INP"], ["foldn", "tail", "foldp", "tail", "foldn"])
    nulling = dummies(single(NL, "foldp", "SP", "nsp", 4, 0.5))
    inputs = [nulling, dummies(pair), mirrored(nulling, SIDE)]

    # input ties and storage switches
    ties = [single(NL, "AZP", "store", "SP", 2, 0.15), single(NL, "INP", "tie", "VCM", 1, 0.15),
            single(PL, "AZP", "store_b", "SP", 2, 0.35), single(PL, "INP", "tie_b", "VCM", 1, 0.35)]
    switches = ties + flip(ties)

    # pmos booster amplifiers, nmos half, and power-down pulls
    booster = [single(N, "pcp", "PRE", "VSS", 1, 0.15),
               row_item(N, 1, 2, ["fpx", "fpx"], ["fpx", "VSS", "pcp"]),
               row_item(N, 2, 1, ["ref", "foldp"], ["fpa", "fpt", "fpb"])]
    boosters = booster + flip(booster)

    # folding sources interdigitated, nulling current returns beside them
    pattern = ["foldp", "foldn", "foldn", "foldp", "foldp", "foldn", "foldn", "foldp", "foldp", "foldn"]
    strips = ["VDD"]
    for drain in pattern:
        strips += [drain, "VDD"]
    folding = row_item(P, 8, 1, ["pb"] * 20, strips)
    returns = single(P, "foldp", "xb", "VDD", 32, 2, nf=2)
    sources = [single(P, "xb", "xb", "VDD", 16, 2), returns, dummies(folding), mirrored(returns, SIDE)]

    # pmos cascodes and the nmos boosters' loads
    cascode = [single(P, "ncp", "pb", "VDD", 1, 2), single(PL, "OUTP", "pcp", "foldp", 80, 0.5, nf=5)]
    cascodes = cascode + flip(cascode)

    # pmos bias, level shift and the pmos boosters' pmos half
    boost = [row_item(P, 1.6, 1, ["pb", "pb"], ["fpa", "VDD", "fpb"]),
             single(P, "fpx", "pc", "fpa", 1.6, 1), single(P, "pcp", "pc", "fpb", 1.6, 1)]
    reference = [single(P, "pm", "pb", "VDD", 8, 1), single(P, "pb", "pc", "pm", 16, 1),
                 single(P, "ref", "pb", "VDD", 2, 1), single(P, "ref", "pb", "VSS", 60, 1),
                 single(P, "pc", "pc", "ref", 2, 1), single(P, "pb", "pre_b", "VDD", 1, 0.15),
                 single(P, "pc", "pre_b", "VDD", 1, 0.15), single(P, "xb", "pre_b", "VDD", 1, 0.15)]
    bias_p = boost + reference + flip(boost)

    # cmfb switches, nmos then pmos
    cmfb_n = [row_item(NL, 1, 0.15, ["P2", "chga"], ["OUTP", "capo", "VCM"]),
              row_item(NL, 1, 0.15, ["P2", "chga"], ["sense", "caps", "IBO"]),
              row_item(NL, 1, 0.15, ["P1", "chgb"], ["OUTP", "cbpo", "VCM"]),
              row_item(NL, 1, 0.15, ["P1", "chgb"], ["sense", "cbps", "IBO"])]
    cmfb_n = cmfb_n + [row_item(NL, 2, 0.15, ["link"], ["CMD", "sense"]),
                       row_item(NL, 1, 0.15, ["cmtie"], ["IBO", "sense"]),
                       row_item(NL, 2, 0.15, ["cmtie", "cmtie"], ["OUTP", "VCM", "OUTN"])] + flip(cmfb_n)
    cmfb_p = [row_item(PL, 1, 0.35, ["p2_b", "chga_b"], ["OUTP", "capo", "VCM"]),
              row_item(PL, 1, 0.35, ["p1_b", "chgb_b"], ["OUTP", "cbpo", "VCM"])]
    cmfb_p = cmfb_p + [row_item(PL, 2, 0.35, ["cmtie_b", "cmtie_b"], ["OUTP", "VCM", "OUTN"])] + flip(cmfb_p)

    return [
        ("sinks", bottom, ["VSS", "OUTP", "OUTN", "sinkp", "sinkn", "ncp", "ncn", "CMG", "PRE", "CMD", "IBO",
                            "IBX"]),
        ("bias", bias, ["VSS", "IBO", "IBX", "tail", "pb", "pc", "xb", "fpt", "fnt", "nsp", "nsn"]),
        ("inputs", inputs, ["SP/SN", "VSS", "INP", "VSS", "INN", "VSS", "foldp", "foldn", "tail", "nsp",
                              "nsn"]),
        ("switches", switches, ["SP/SN", "VSS", "VDD", "VCM", "tie", "tie_b", "store", "store_b", "VSS",
                                "INP/INN", "VSS", "AZP", "AZN"]),
        ("boosters", boosters, None),
        ("sources", sources, None),
        ("cascodes", cascodes, None),
        ("bias_p", bias_p, None),
        ("cmfb_n", cmfb_n, None),
        ("cmfb_p", cmfb_p, None),
    ]


CELLS = [
    ("sky130_fd_sc_hd__tapvpwrvgnd_1", {}),
    ("sky130_fd_sc_hd__inv_1", {"A": "PRE", "Y": "pre_b"}),
    ("sky130_fd_sc_hd__inv_1", {"A": "PRE", "Y": "link"}),
    ("sky130_fd_sc_hd__a221o_1", {"A1": "AZ1", "A2": "P1", "B1": "AZ2", "B2": "P2", "C1": "GAP", "X": "tie"}),
    ("sky130_fd_sc_hd__inv_1", {"A": "tie", "Y": "tie_b"}),
    ("sky130_fd_sc_hd__tapvpwrvgnd_1", {}),
    ("sky130_fd_sc_hd__a221o_1", {"A1": "AZ1", "A2": "P1E", "B1": "AZ2", "B2": "P2E", "C1": "PRE", "X": "store"}),
    ("sky130_fd_sc_hd__inv_1", {"A": "store", "Y": "store_b"}),
    ("sky130_fd_sc_hd__a21o_1", {"A1": "CMI", "A2": "P2", "B1": "PRE", "X": "cmtie"}),
    ("sky130_fd_sc_hd__inv_1", {"A": "cmtie", "Y": "cmtie_b"}),
    ("sky130_fd_sc_hd__tapvpwrvgnd_1", {}),
    ("sky130_fd_sc_hd__or2_1", {"A": "P1", "B": "PRE", "X": "chga"}),
    ("sky130_fd_sc_hd__inv_1", {"A": "chga", "Y": "chga_b"}),
    ("sky130_fd_sc_hd__or2_1", {"A": "P2", "B": "PRE", "X": "chgb"}),
    ("sky130_fd_sc_hd__inv_1", {"A": "chgb", "Y": "chgb_b"}),
    ("sky130_fd_sc_hd__inv_1", {"A": "P1", "Y": "p1_b"}),
    ("sky130_fd_sc_hd__inv_1", {"A": "P2", "Y": "p2_b"}),
    ("sky130_fd_sc_hd__tapvpwrvgnd_1", {}),
]

WIDTH = {"tapvpwrvgnd_1": 0.46, "inv_1": 1.38, "a221o_1": 3.68, "a21o_1": 2.76, "or2_1": 2.3}

# cmfb capacitors along the top: (top plate net, bottom plate net, side)
CAPS = [("capo", "caps", 4.9), ("cbpo", "cbps", 4.9), ("OUTP", "sense", 6.9),
        ("OUTN", "sense", 6.9), ("cbno", "cbns", 4.9), ("cano", "cans", 4.9)]

PORTS = ["INP", "INN", "OUTP", "OUTN", "AZP", "AZN", "SP", "SN", "VCM", "IBO", "IBX", "P1", "P2", "P1E", "P2E",
         "AZ1", "AZ2", "CMI", "PRE", "GAP", "CMD", "CMG", "VDD", "VSS"]


def draw_ota(layout):
    """Draw cell "ota" into a layout; returns the cell and {port: [(x, y), ...]} of its labels on met3."""
    from devices import res_high_po, mim, stdcell
    cell = layout.create_cell("ota")
    router = Router(cell, SIDE, TWINS)
    plan = rows()
    y = 0.0
    spans = []
    storage = {}
    for name, items, order in plan:
        nets = nets_of(items)
        given = {net for entry in order or [] for net in entry.split("/")}
        order = list(order or []) + [net for net in nets if net not in given]
        tracks = len(order)
        router.channel(name, y + 0.4 + (tracks - 1) * PITCH + 0.4, order, symmetric=name in ISLAND_CHANNELS)
        base = snap(y + 0.8 + (tracks - 1) * PITCH + 0.75)
        top, span = place_row(cell, router, name, base, items)
        spans.append(span)
        if name == "switches":
            # Trunks that come down to the gate tracks must keep off a storage track and its trunk,
            # which they would pass on one side only.
            for net in ("SP", "SN"):
                xs = [x for other, x, _ in router.channels[name]["stubs"] if other == net] + [storage[net]]
                router.block(min(xs) - 0.6, router.bottom(name), max(xs) + 0.6, router.track_y(name, net))
        y = top + 0.6
        if name == "inputs":
            # degeneration resistor on its own row, away from diffusion
            router.channel("degeneration", y + 0.4 + PITCH + 0.4, ["nsp", "nsn"])
            base = snap(y + 0.8 + PITCH + 1.4)
            resistor = res_high_po(cell, -(21 + 4.16) / 2, base, 21)
            router.connect("degeneration", "nsp", resistor["a"])
            router.connect("degeneration", "nsn", resistor["b"])
            y = snap(base + 1.6)

            # storage capacitors side by side on the centre line; each top plate is its net's trunk
            # between the input channel and the switch channel. Other trunks keep 2.5 um away, since
            # an output trunk along a plate edge couples about 1 fF onto the storage node.
            for net, sign in (("SP", -1), ("SN", 1)):
                x0 = snap(-18.5 if sign < 0 else 1.5)
                cap = mim(cell, x0, y + 1.0, 17, 17, tab="left" if sign < 0 else "right")
                via(cell, *cap["bottom"], "m3", "m4")
                router.trunk(net, cap["top"][0])
                storage[net] = cap["top"][0]
                router.trunk("VSS", cap["bottom"][0], [cap["bottom"][1]])
                plate = cap["box"]
                router.block(plate[0] - 2.5, plate[1], plate[2] + 2.5, plate[3])
            y = snap(y + 1.0 + 17 + 0.14 + 1.3)

            # input trunks at the mirror x of each other, each between two VSS shields
            for net, sign in (("INP", -1), ("INN", 1)):
                router.trunk(net, sign * INPUT_TRUNK_X)
                for offset in (-TRUNK_PITCH, TRUNK_PITCH):
                    router.trunk("VSS", sign * INPUT_TRUNK_X + offset, only=ISLAND_CHANNELS)

    # switch drivers
    widths = [WIDTH[name.split("__")[1]] for name, _ in CELLS]
    order = sorted({net for _, pins in CELLS for net in pins.values()}) + ["VSS", "VDD"]
    router.channel("drivers", y + 0.4 + (len(order) - 1) * PITCH + 0.4, order)
    rail = snap(y + 0.8 + (len(order) - 1) * PITCH + 0.9)
    x = -sum(widths) / 2
    taps = []
    for (name, pins), width in zip(CELLS, widths):
        found = stdcell(cell, snap(x), rail, name)
        for pin, net in pins.items():
            router.connect("drivers", net, found[pin])
        if not pins:
            taps.append(found)
        x += width
    router.connect("drivers", "VSS", (taps[0]["VGND"][0], rail + 0.1))
    router.connect("drivers", "VDD", taps[1]["VPWR"])
    router.connect("drivers", "VSS", (taps[2]["VGND"][0], rail + 0.1))
    router.connect("drivers", "VDD", taps[3]["VPWR"])
    spans.append((-sum(widths) / 2, sum(widths) / 2))
    y = rail + 2.96 + 3.0

    # cmfb capacitors over the drivers, each plate on its own trunk
    pitch = [size + 1.2 + 0.14 + 2.0 for _, _, size in CAPS]
    x = -sum(pitch) / 2
    for index, ((top, bottom, size), step) in enumerate(zip(CAPS, pitch)):
        left = index < len(CAPS) // 2
        cap = mim(cell, snap(x + (1.2 if left else 0.14)), y, size, size, tab="left" if left else "right")
        via(cell, *cap["bottom"], "m3", "m4")
        router.trunk(top, cap["top"][0], [cap["top"][1]], highest=True)
        router.trunk(bottom, cap["bottom"][0], [cap["bottom"][1]], highest=True)
        x += step
    spans.append((-sum(pitch) / 2, sum(pitch) / 2))
    ceiling = y + 7.1

    half = max(high for _, high in spans)
    edge = snap(half + 2.0)

    # ports at both edges, on the channel that holds the net nearest the centre line
    sides = (-edge, edge)
    router.port("inputs", "INP", sides)
    router.port("inputs", "INN", sides)
    router.port("inputs", "SP", sides[:1])
    router.port("inputs", "SN", sides[1:])
    router.port("switches", "AZP", sides)
    router.port("switches", "AZN", sides)
    router.port("switches", "VCM", sides)
    for net in ("OUTP", "OUTN", "CMG", "CMD", "IBO", "IBX", "VSS"):
        router.port("sinks", net, sides)
    for net in ("P1", "P2", "P1E", "P2E", "AZ1", "AZ2", "CMI", "PRE", "GAP", "VDD", "VSS"):
        router.port("drivers", net, sides)
    router.draw((-half - 4.0, half + 4.0))

    ports = {}
    for name, net, x in router.ports:
        ports.setdefault(net, []).append((x, router.track_y(name, net)))
    return cell, ports


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw_ota(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/ota.gds")
