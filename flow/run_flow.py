#!/usr/bin/env python3
"""Stock ORFS flow on the sequencer, with its slack, violations, area and power."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
PROJECT_DIR = FLOW_DIR.parent
TYPICAL_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CORNERS = ("slow", "fast")

# OpenSTA gives about 1e30 for a corner with no constrained path
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


def parse_corner_report(text):
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(setup|hold)_slack (\w+) (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise FlowError(f"corner report line {number} unreadable: {line!r}")
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        if abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{check} at the {corner} corner has no constrained path")
        slacks[(check, corner)] = value

    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise FlowError(f"corner report has no {check} slack for the {corner} corner")
    return slacks


def count_drc_report(text):
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def count_violations(route_metrics, drc_text):
    try:
        drc = int(route_metrics["detailedroute__route__drc_errors"])
        antenna = int(route_metrics["detailedroute__antenna__violating__nets"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"route metrics lack a violation count: {error}") from error
    if drc < 0 or antenna < 0:
        raise FlowError("route metrics give a negative violation count")

    listed = count_drc_report(drc_text)
    if listed != drc:
        raise FlowError(f"DRC report lists {listed} violations, the route metrics {drc}")
    return drc + antenna


def read_area(final_metrics):
    try:
        cells = float(final_metrics["finish__design__instance__area__stdcell"])
        die = float(final_metrics["finish__design__die__area"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"final metrics lack an area: {error}") from error
    if cells <= 0 or die <= 0:
        raise FlowError("final metrics give no area")
    return cells, die


def parse_power_report(text):
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5:
            try:
                total = float(fields[4])
            except ValueError:
                break
            if total <= 0:
                raise FlowError("power report gives no power")
            return total
    raise FlowError("power report has no total line")


def parse_annotation(text):
    match = re.search(r"^vcd\s+(\d+)", text, re.MULTILINE)
    if not match:
        raise FlowError("activity report has no vcd line")
    return int(match.group(1))


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} unreadable: {error}") from error


def run(command, log, **options):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    args = parser.parse_args()

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    design = "sky130hd/sequencer/base"
    reports = out / "reports" / design
    results = out / "results" / design
    logs = out / "logs" / design

    # running converter's activity
    vvp = out / "activity.vvp"
    run(["iverilog", "-g2012", "-o", str(vvp), "-s", "sequencer_tb", "-s", "sequencer_activity",
         str(PROJECT_DIR / "rtl/sequencer.sv"), str(PROJECT_DIR / "tests/rtl/sequencer_tb.sv"),
         str(FLOW_DIR / "activity.sv")], out / "activity_build.log")
    run(["vvp", "-n", str(vvp)], out / "activity.log", cwd=out)
    vcd = out / "sequencer_activity.vcd"
    read_text(vcd)

    # stock flow
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={out}", "FLOW_VARIANT=base", "NUM_CORES=1", "finish"], out / "flow.log")

    # typical power
    environment = dict(os.environ, RESULTS_DIR=str(results), REPORTS_DIR=str(reports),
                       TYPICAL_LIB=str(Path(os.environ["PDK_ROOT"]) / TYPICAL_LIB), ACTIVITY_VCD=str(vcd))
    run(["openroad", "-no_init", "-exit", str(FLOW_DIR / "power.tcl")], out / "power.log", env=environment)

    slacks = parse_corner_report(read_text(reports / "6_corners.rpt"))
    violations = count_violations(read_json(logs / "5_2_route.json"), read_text(reports / "5_route_drc.rpt"))
    cells, die = read_area(read_json(logs / "6_report.json"))
    power = parse_power_report(read_text(reports / "6_power_typical.rpt"))
    if parse_annotation(read_text(reports / "6_activity.rpt")) == 0:
        raise FlowError("no pin took its activity from the converter run")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_slow_ns = {slacks[('setup', 'slow')]:.3f}")
    print(f"hold_slack_slow_ns = {slacks[('hold', 'slow')]:.3f}")
    print(f"setup_slack_fast_ns = {slacks[('setup', 'fast')]:.3f}")
    print(f"hold_slack_fast_ns = {slacks[('hold', 'fast')]:.3f}")
    print(f"violations = {violations}")
    print(f"area_um2 = {cells:.1f}")
    print(f"die_area_um2 = {die:.1f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
