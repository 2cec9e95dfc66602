#!/usr/bin/env python3
"""Coupling of the core's p and n island nets, side by side, from an extracted netlist."""

import argparse
import re
import sys

# nets that float while a residue is formed, p side first
ISLANDS = [("SUMP", "SUMN"), ("xa_tp", "xa_tn"), ("xb_tp", "xb_tn"), ("SP", "SN")]

# nets that hold still through a conversion, left out unless asked for
STATIC = {"VSS", "VDD", "VCM", "VREFP", "VREFN", "IBO", "IBX", "CMG", "CMD", "xota_pb", "xota_pc", "xota_pm",
          "xota_ref", "xota_xb", "xota_tail"}

PAIRS = [("SUMP", "SUMN"), ("SP", "SN"), ("OUTP", "OUTN"), ("OAP", "OAN"), ("VINP", "VINN"), ("VREFP", "VREFN"),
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
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)f?", text, re.IGNORECASE)
    if not match:
        raise NetlistError("unreadable capacitance " + text)
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_caps(path):
    """{frozenset((a, b)): farads} of every two-terminal capacitor card, parallel ones summed."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    caps = {}
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise NetlistError("garbled capacitor card: " + line)
        count += 1
        a, b, value = fields[1], fields[2], parse_value(fields[3])
        if a != b:
            key = frozenset((a, b))
            caps[key] = caps.get(key, 0.0) + value
    if not count:
        raise NetlistError("no capacitor cards in " + path)
    return caps


def table(caps, static=False):
    """Rows (p, n, net, its mirror, C from p to net, C from n to the mirror, difference), largest first."""
    rows = []
    for p, n in ISLANDS:
        others = set()
        for key in caps:
            if p in key:
                others |= key - {p}
            if n in key:
                others |= {mirror(net) for net in key - {n}}
        for other in sorted(others - {p, n}):
            if other in STATIC and not static:
                continue
            cp = caps.get(frozenset((p, other)), 0.0)
            cn = caps.get(frozenset((n, mirror(other))), 0.0)
            rows.append((p, n, other, mirror(other), cp, cn, cp - cn))
    rows.sort(key=lambda row: -abs(row[6]))
    return rows


def totals(caps):
    """Total wiring capacitance of each island net: (p, n, C of p, C of n)."""
    return [(p, n, sum(value for key, value in caps.items() if p in key),
             sum(value for key, value in caps.items() if n in key)) for p, n in ISLANDS]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--all", action="store_true", help="list the static nets too")
    parser.add_argument("--min", type=float, default=0.01, help="smallest difference listed, fF")
    parser.add_argument("--fail-above", type=float, default=None,
                        help="exit 1 if a listed difference is larger than this, fF")
    args = parser.parse_args(argv)
    try:
        caps = read_caps(args.netlist)
    except (OSError, NetlistError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2

    rows = table(caps, args.all)
    print("%-6s %-6s %-16s %-16s %9s %9s %9s" % ("p", "n", "net", "mirror", "p fF", "n fF", "diff fF"))
    for p, n, other, twin, cp, cn, diff in rows:
        if abs(diff) >= args.min * 1e-15:
            print("%-6s %-6s %-16s %-16s %9.3f %9.3f %+9.3f" % (p, n, other, twin, cp * 1e15, cn * 1e15,
                                                                 diff * 1e15))
    print()
    for p, n, cp, cn in totals(caps):
        print("total %-6s %8.3f fF   %-6s %8.3f fF   diff %+7.3f fF" % (p, cp * 1e15, n, cn * 1e15,
                                                                     (cp - cn) * 1e15))
    worst = max((abs(row[6]) for row in rows), default=0.0)
    print(f"worst_diff_fF = {worst * 1e15:.4f}")
    if args.fail_above is not None and worst > args.fail_above * 1e-15:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
