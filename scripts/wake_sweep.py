#!/usr/bin/env python3
"""Wake-up time of the wake bench with EN moved over one CLK period, against the bench's worst-phase figure."""

import argparse
import glob
import os
import re
import subprocess
import sys

PERIOD = 500e-9
COARSE = [index * PERIOD / 8 for index in range(8)]
# around the delay at which RDY crosses the CLK edge that takes it
FINE = [-5e-9, -2.5e-9, -1e-9, 1e-9, 2.5e-9, 5e-9]
# RDY arriving within about 10 ns after a CLK edge was still seen at that edge at tt and ff_cold, so the worst
# phase can lie further past the step
PAST = [7.5e-9, 10e-9, 15e-9, 20e-9]


class SweepError(Exception):
    pass


def delay_text(delay):
    return f"{delay * 1e9:.4f}".rstrip("0").rstrip(".") + "n"


def parse_delay(text):
    scale = 1e-9 if text.endswith("n") else 1.0
    try:
        return float(text.rstrip("n")) * scale
    except ValueError:
        raise SweepError(f"unexpected delay {text}")


def read_run(folder):
    """(corner, delay, figures) of one run folder, named CORNER_en_delay_DELAY, from its deck and post log."""
    deck = os.path.join(folder, "run.sp")
    log = os.path.join(folder, "post.log")
    for path in (deck, log):
        if not os.path.isfile(path):
            raise SweepError(f"no {path}")
    with open(deck) as handle:
        text = handle.read()
    corner = os.path.basename(os.path.normpath(folder)).partition("_en_delay_")[0]
    delays = re.findall(r"^\.param en_delay=(\S+)$", text, re.MULTILINE)
    if not delays:
        raise SweepError(f"{deck}: no en_delay")
    figures = {}
    with open(log) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if not equals or name.startswith("#"):
                continue
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise SweepError(f"{log}: {name.strip()} is not a number")
    return corner, round(parse_delay(delays[-1]), 12), figures


def collect(out):
    runs = {}
    for folder in sorted(glob.glob(os.path.join(out, "spec", "wake", "*"))):
        if os.path.isdir(folder):
            corner, delay, figures = read_run(folder)
            runs[(corner, delay)] = figures
    return runs


def fine_delays(wait, offsets=FINE, period=PERIOD):
    """Delays just before and after the one that moves RDY onto the CLK edge that takes it at zero delay."""
    return sorted({round((wait + offset) % period, 12) for offset in offsets})


def complete(corners, delays, out):
    try:
        check_runs(collect(out), corners, delays)
    except SweepError:
        return False
    return True


def simulate(batches, jobs, reuse=False):
    """Run each (corners, delays, out) batch through signoff sim, side by side, and read every run back.

    With reuse, a batch whose folder already holds every run is read without simulating it again."""
    if reuse:
        batches_to_run = [batch for batch in batches if not complete(*batch)]
    else:
        batches_to_run = batches
    share = max(1, jobs // max(1, len(batches_to_run)))
    processes = []
    for corners, delays, out in batches_to_run:
        command = ["signoff", "sim", "signoff/adc.toml", "wake", "--corner", ",".join(corners),
                   "--at", "en_delay=" + ",".join(delay_text(delay) for delay in delays), "-j", str(share),
                   "--out", out]
        print(" ".join(command), flush=True)
        processes.append(subprocess.Popen(command))
    for process in processes:
        process.wait()
    runs = {}
    for corners, delays, out in batches:
        found = collect(out)
        check_runs(found, corners, delays)
        runs.update(found)
    return runs


def check_runs(runs, corners, delays):
    for corner in corners:
        for delay in delays:
            figures = runs.get((corner, round(delay, 12)))
            if figures is None or "wake_measured_us" not in figures or "wake_us" not in figures:
                raise SweepError(f"no wake figures for {corner} at en_delay={delay_text(delay)}")


def summary(corner, runs):
    points = sorted((delay, figures) for (name, delay), figures in runs.items() if name == corner)
    if not points or points[0][0] != 0.0:
        raise SweepError(f"{corner}: the sweep has no run at zero delay")
    worst_delay, worst = max(((delay, figures["wake_measured_us"]) for delay, figures in points),
                             key=lambda point: point[1])
    bench = points[0][1]["wake_us"]
    figures = [figures["wake_us"] for _, figures in points]
    return {
        "points": len(points),
        "worst": worst,
        "worst_delay": worst_delay,
        "bench": bench,
        "spread": max(figures) - min(figures),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/signoff/wake-sweep")
    parser.add_argument("--reuse", action="store_true", help="read finished batches instead of running them again")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")

    try:
        runs = simulate([(corners, COARSE, args.out + "-coarse")], args.jobs, args.reuse)
        for stage, offsets in (("fine", FINE), ("past", PAST)):
            batches = []
            for corner in corners:
                wait = runs[(corner, 0.0)].get("sync_wait_us")
                if wait is None:
                    raise SweepError(f"{corner}: no sync_wait_us at zero delay")
                batches.append(([corner], fine_delays(wait * 1e-6, offsets), f"{args.out}-{stage}-{corner}"))
            runs.update(simulate(batches, args.jobs, args.reuse))

        for corner in corners:
            print(f"\n{corner}: en_delay (ns), wake-up measured (us), worst-phase figure (us)")
            for (name, delay), figures in sorted(runs.items()):
                if name == corner:
                    print(f"  {delay * 1e9:7.1f}  {figures['wake_measured_us']:.4f}  {figures['wake_us']:.2f}")
        print()
        print("| Corner | Runs | Swept worst (us) | At en_delay (ns) | Bench figure (us) | Figure spread (us) |")
        print("|---|---|---|---|---|---|")
        short = []
        for corner in corners:
            result = summary(corner, runs)
            print(f"| {corner} | {result['points']} | {result['worst']:.4f} | {result['worst_delay'] * 1e9:.1f} | "
                  f"{result['bench']:.2f} | {result['spread']:.2f} |")
            if result["worst"] > result["bench"]:
                short.append(corner)
        for corner in short:
            print(f"wake_sweep: {corner}: a swept EN phase took longer than the bench's figure", file=sys.stderr)
        return 1 if short else 0
    except SweepError as error:
        print(f"wake_sweep: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
