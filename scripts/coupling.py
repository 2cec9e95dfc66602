#!/usr/bin/env python3
"""Coupling bench of the drawn core: wiring capacitance of its summing and storage nodes, from the extracted netlist."""

import argparse
import os
import re
import sys

# figure nodes, p side first
SUMMING = ("SUMP", "SUMN")
STORAGE = ("SP", "SN")
OUTPUTS = ("OUTP", "OUTN")

# nets that float while a residue is formed, p side first
ISLANDS = [("SUMP", "SUMN"), ("xa_tp", "xa_tn"), ("xb_tp", "xb_tn"), ("SP", "SN")]

# nets that hold still through a conversion, left out of the listing
STATIC = {"VSS", "VDD", "VCM", "VREFP", "VREFN", "IBO", "IBX", "CMG", "xota_pb", "xota_pc", "xota_pm",
          "xota_ref", "xota_xb", "xota_tail"}

# DP and DN are decisions that drive both sides and have no mirror
PAIRS = [("SUMP", "SUMN"), ("SP", "SN"), ("OUTP", "OUTN"), ("VINP", "VINN"), ("VREFP", "VREFN"),
         ("AZP", "AZN"), ("A_BUSP", "A_BUSN"), ("B_BUSP", "B_BUSN"), ("A_UOP", "A_UON"), ("A_LOP", "A_LON"),
         ("B_UOP", "B_UON"), ("B_LOP", "B_LON")]
PAIRS += [(prefix + p, prefix + n) for prefix in ("xa_", "xb_") for p, n in
          [("tp", "tn"), ("b1p", "b1n"), ("b2p", "b2n")]]
PAIRS += [("xota_" + p, "xota_" + n) for p, n in
          [("foldp", "foldn"), ("sinkp", "sinkn"), ("ncp", "ncn"), ("pcp", "pcn"), ("fpt", "fnt"), ("fpa", "fna"),
           ("fpb", "fnb"), ("fpx", "fnx"), ("nsp", "nsn"), ("capo", "cano"), ("caps", "cans"), ("cbpo", "cbno"),
           ("cbps", "cbns")]]
MIRROR = dict(PAIRS)
MIRROR.update({n: p for p, n in PAIRS})

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def mirror(net):
    return MIRROR.get(net, net)


def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?", text, re.IGNORECASE)
    if not match:
        raise NetlistError("unreadable capacitance " + text)
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_netlist(path):
    """({frozenset((a, b)): farads} of the capacitor cards, parallel ones summed; every net on a card or device)."""
    with open(path) as handle:
        text = re.sub(r"\n[ \t]*\+", " ", handle.read())
    caps = {}
    nets = set()
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        if fields[0][0] not in "cC":
            nets.update(field for field in fields[1:] if "=" not in field)
            continue

        # Refuse any card but "C a b value", because a multiplier or a third node would be misread.
        if len(fields) != 4:
            raise NetlistError("garbled capacitor card: " + line.strip())
        count += 1
        a, b, value = fields[1], fields[2], parse_value(fields[3])
        nets.update((a, b))
        if a != b:
            key = frozenset((a, b))
            caps[key] = caps.get(key, 0.0) + value
    if not count:
        raise NetlistError("no capacitor cards in " + path)
    return caps, nets


def between(caps, a, b):
    return caps.get(frozenset((a, b)), 0.0)


def total(caps, net):
    return sum(value for key, value in caps.items() if net in key)


def figures(caps, nets):
    """{name: fF} of the bench's figures, each worst figure ahead of its two sides."""
    missing = [net for net in SUMMING + STORAGE + OUTPUTS if net not in nets]
    if missing:
        raise NetlistError("no net " + ", ".join(missing) + " in the netlist")

    sides = {"sum_cross": [], "store_out": [], "sum_total": []}
    for summing, storage, own, opposite in zip(SUMMING, STORAGE, OUTPUTS, reversed(OUTPUTS)):
        sides["sum_cross"].append(abs(between(caps, summing, own) - between(caps, summing, opposite)))
        sides["store_out"].append(between(caps, storage, own) + between(caps, storage, opposite))
        sides["sum_total"].append(total(caps, summing))

    result = {}
    for name, (p, n) in sides.items():
        result[name + "_ff"] = max(p, n) * 1e15
        result[name + "_p_ff"] = p * 1e15
        result[name + "_n_ff"] = n * 1e15
    return result


def table(caps):
    """Rows (p, n, net, its mirror, C from p to net, C from n to the mirror, difference), largest first."""
    rows = []
    for p, n in ISLANDS:
        others = set()
        for key in caps:
            if p in key:
                others |= key - {p}
            if n in key:
                others |= {mirror(net) for net in key - {n}}
        for other in sorted(others - {p, n} - STATIC):
            cp = between(caps, p, other)
            cn = between(caps, n, mirror(other))
            rows.append((p, n, other, mirror(other), cp, cn, cp - cn))
    rows.sort(key=lambda row: -abs(row[6]))
    return rows


def listing(caps, smallest):
    print("%-6s %-6s %-16s %-16s %9s %9s %9s" % ("p", "n", "net", "mirror", "p fF", "n fF", "diff fF"))
    for p, n, other, twin, cp, cn, diff in table(caps):
        if abs(diff) >= smallest * 1e-15:
            print("%-6s %-6s %-16s %-16s %9.3f %9.3f %+9.3f" % (p, n, other, twin, cp * 1e15, cn * 1e15, diff * 1e15))
    print()
    for p, n in ISLANDS:
        cp, cn = total(caps, p), total(caps, n)
        print("total %-6s %8.3f fF   %-6s %8.3f fF   diff %+7.3f fF" % (p, cp * 1e15, n, cn * 1e15, (cp - cn) * 1e15))
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--list", action="store_true", help="list the island nets' couplings, p beside n")
    parser.add_argument("--min", type=float, default=0.01, help="smallest difference listed, fF")
    args = parser.parse_args(argv)
    if not args.netlist:
        parser.error("no netlist given and $SIGNOFF_NETLIST is not set")

    try:
        caps, nets = read_netlist(args.netlist)
        values = figures(caps, nets)
    except (OSError, NetlistError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2

    if args.list:
        listing(caps, args.min)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
