#!/usr/bin/env python3
"""INL and DNL curves of one model_ramp run folder, for the datasheet."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_curves(path):
    if not os.path.isfile(path):
        raise SystemExit(f"plot_linearity: no curve file {path}")
    codes, inl, dnl = [], [], []
    with open(path) as handle:
        for row in csv.DictReader(handle):
            try:
                codes.append(int(row["code"]))
                inl.append(float(row["inl_lsb"]))
                dnl.append(float(row["dnl_lsb"]))
            except (KeyError, TypeError, ValueError):
                raise SystemExit(f"plot_linearity: {path} has a garbled row")
    if len(codes) != 1023:
        raise SystemExit(f"plot_linearity: {path} holds {len(codes)} transitions, not 1023")
    return codes, inl, dnl


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="model_ramp run folder, for example build/signoff/model-ramp/spec/model_ramp/ss_cold")
    parser.add_argument("out", help="PNG file to write")
    parser.add_argument("--label", required=True, help="the run that made the data, for the title")
    args = parser.parse_args()
    codes, inl, dnl = read_curves(os.path.join(args.run, "linearity_fast.csv"))
    corner = os.path.basename(os.path.normpath(args.run))

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=90, sharex=True)
    top.plot(codes, inl, lw=0.6)
    top.set_ylabel("INL (LSB)")
    top.set_title(f"Model with parameters from block runs on the extracted core, {corner}, 333 kS/s\n"
                  f"INL against the line through the first and last transitions; {args.label}", fontsize=8)
    bottom.plot(codes[:-1], dnl[:-1], lw=0.6)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.axhline(0, color="k", lw=0.4)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
