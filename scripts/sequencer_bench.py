#!/usr/bin/env python3
"""Builds and runs the sequencer's Icarus testbench and reset test, and prints their figures."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RTL = ["rtl/sequencer.sv", "model/cyclic_adc_model.sv"]
PARAMS = "tests/cases/model_ideal.params"

# testbench file, top module, figures it must print once each
BENCHES = {
    "bench": ("tests/rtl/sequencer_bench.sv", "sequencer_bench",
              ["conversions", "samples", "broken", "codes_checked", "failures"]),
    "reset": ("tests/rtl/sequencer_reset.sv", "sequencer_reset", ["reads", "unknown_outputs", "failures"]),
}

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
FAIL = re.compile(r"^FAIL at .+")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class BenchError(Exception):
    pass


def parse_log(text, wanted):
    """Figures and failure lines of one run; any other line, or a figure missing or given twice, is an error."""
    figures = {}
    failures = []
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if finished:
            raise BenchError(f"line {number} after $finish: {line!r}")
        if FAIL.match(line):
            failures.append(line)
            continue
        if FINISH.match(line):
            finished = True
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"unparsed line {number}: {line!r}")
        name, value = match.group(1), int(match.group(2))
        if name not in wanted:
            raise BenchError(f"unexpected figure on line {number}: {line!r}")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        figures[name] = value
    if not finished:
        raise BenchError("the run did not reach $finish")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BenchError("no " + ", ".join(missing))
    if figures["failures"] != len(failures):
        raise BenchError(f"failures = {figures['failures']} but {len(failures)} FAIL lines")
    return figures, failures


def combine(bench, reset):
    """The two figures that the rows judge: failures of both runs added, unknown outputs of the reset test."""
    return {
        "failures": bench["failures"] + reset["failures"],
        "unknown_outputs": reset["unknown_outputs"],
        "codes_checked": bench["codes_checked"],
        "reset_reads": reset["reads"],
    }


def run(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def run_bench(key, work):
    source, top, wanted = BENCHES[key]
    files = RTL + [source]
    for path in files + [PARAMS]:
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise BenchError(f"missing {path}")
    image = os.path.join(work, f"{top}.vvp")
    run(["iverilog", "-g2012", "-s", top, "-o", image] + files, ROOT)
    text = run(["vvp", "-n", image], ROOT)
    with open(os.path.join(work, f"{top}.log"), "w") as log:
        log.write(text)
    return parse_log(text, wanted)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="exit 1 when a figure is above zero")
    args = parser.parse_args()

    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "rtl", "sequencer_bench"))
    os.makedirs(work, exist_ok=True)
    try:
        bench, bench_failures = run_bench("bench", work)
        reset, reset_failures = run_bench("reset", work)
    except BenchError as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 2

    # the first failures of each run, on stderr so that no figure is read from them
    for line in bench_failures[:20] + reset_failures[:20]:
        print(line, file=sys.stderr)
    figures = combine(bench, reset)
    for name, value in figures.items():
        print(f"{name} = {value}")
    if args.check and (figures["failures"] or figures["unknown_outputs"]):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
