#!/usr/bin/env python3
"""Datasheet plots from signoff's run folders: residues, residue error per phase, codes and the wake-up."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import adcmeas  # noqa: E402


def finish(fig, axis, out, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def residue_plot(folder, out, vdd, label):
    table = adcmeas.read_table(os.path.join(folder, "conv.txt"))
    time = table["time"]
    edges = adcmeas.rising_edges(time, table["valid"], vdd / 2)
    if not edges:
        raise adcmeas.MeasureError("no conversion in the residue run")
    start = edges[0] - 6.5 * 500e-9
    window = (time > start) & (time < start + 6 * 500e-9)
    fig, axis = plt.subplots(figsize=(6, 2.8), dpi=100)
    axis.plot((time[window] - start) * 1e6, table["vout"][window], lw=1)
    finish(fig, axis, out, "time from the start of phase 10 (us)", "OUTP - OUTN (V)",
           f"Residues of one conversion, vin = {table['vin'][window][0]:+.4f} V\n{label}")


def code_plot(folder, out, vdd, label):
    table = adcmeas.read_table(os.path.join(folder, "conv.txt"))
    results = adcmeas.conversions(table, 500e-9, vdd)
    vin = np.array([level for _, level, _ in results])
    error = np.array([code - adcmeas.ideal_code(level) for _, level, code in results])
    fig, axis = plt.subplots(figsize=(6, 2.6), dpi=100)
    axis.stem(vin, error)
    axis.set_ylim(-2.5, 2.5)
    finish(fig, axis, out, "differential input (V)", "code - ideal (LSB)",
           f"The 16 fast inputs at code centres\n{label}")


def phase_plot(folder, out, vdd, label):
    table = adcmeas.read_table(os.path.join(folder, "conv.txt"))
    records = adcmeas.residue_phases(table, 500e-9, vdd)
    fig, axis = plt.subplots(figsize=(6, 2.8), dpi=100)
    for conversion in sorted({record[0] for record in records}):
        mine = [record for record in records if record[0] == conversion]
        phases = [record[1] for record in mine]
        errors = [100 * record[5] / (2 * adcmeas.VREF) for record in mine]
        axis.plot(phases, errors, marker="o", lw=1, label=f"conversion {conversion + 1}")
    axis.axhline(0.15, color="k", lw=0.8, ls="--")
    axis.axhline(-0.15, color="k", lw=0.8, ls="--")
    axis.set_xticks(range(1, 10))
    axis.legend(fontsize=7, ncol=4)
    finish(fig, axis, out, "phase", "residue error (% of 2 Vref)",
           f"Residue error of each phase, limit dashed\n{label}")


def wake_plot(folder, out, vdd, label):
    table = adcmeas.read_table(os.path.join(folder, "conv.txt"))
    time = table["time"]
    enable = adcmeas.enable_time(table, vdd)
    window = (time > enable - 0.5e-6) & (time < enable + 7e-6)
    fig, axis = plt.subplots(figsize=(6, 2.8), dpi=100)
    for offset, name in enumerate(("en", "rdy", "pre", "valid")):
        axis.plot((time[window] - enable) * 1e6, table[name][window] / vdd + 1.3 * (3 - offset), lw=1)
        axis.text(-0.45, 1.3 * (3 - offset) + 0.3, name.upper(), fontsize=7)
    axis.set_yticks([])
    finish(fig, axis, out, "time from EN (us)", "", f"Wake-up from power-down\n{label}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["residue", "phases", "codes", "wake"])
    parser.add_argument("folder", help="a run folder holding conv.txt")
    parser.add_argument("out")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--label", required=True, help="the run that made the data, for the title")
    args = parser.parse_args()
    plot = {"residue": residue_plot, "phases": phase_plot, "codes": code_plot, "wake": wake_plot}[args.kind]
    plot(args.folder, args.out, args.vdd, args.label)


if __name__ == "__main__":
    main()
