#!/usr/bin/env python3
"""Code, transfer, wake-up and residue figures from the waveforms that the converter benches write."""

import argparse
import csv
import math
import os
import sys
from collections import namedtuple

import numpy as np

VREF = 0.6
BITS = 10


class MeasureError(Exception):
    pass


def ideal_code(vin, vref=VREF):
    code = math.floor((1 << (BITS - 1)) * (vin / vref + 1.0))
    return min(max(code, 0), (1 << BITS) - 1)


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no header line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {', '.join(sorted(table))}")
    return table[name]


def crossings(time, signal, threshold, rising=True, sampled=False):
    """Threshold crossings, interpolated, or at the first timepoint past the threshold as an adc_bridge sees them."""
    high = signal > threshold
    moves = ~high[:-1] & high[1:] if rising else high[:-1] & ~high[1:]
    edges = []
    for index in np.nonzero(moves)[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        edges.append(t1 if sampled else t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return edges


def rising_edges(time, signal, threshold):
    return crossings(time, signal, threshold, rising=True)


def falling_edges(time, signal, threshold):
    return crossings(time, signal, threshold, rising=False)


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.4g} s is outside the record")
    return float(np.interp(when, time, signal))


def read_code(table, when, threshold):
    code = 0
    for bit in range(BITS - 1, -1, -1):
        level = value_at(table["time"], column(table, f"code{bit}"), when)
        code = (code << 1) | (1 if level > threshold else 0)
    return code


def conversions(table, period, vdd):
    """One (sample time, input, code) per VALID pulse; the input is sampled five clock periods earlier."""
    time = column(table, "time")
    valid = column(table, "valid")
    vin = column(table, "vin")
    threshold = vdd / 2
    results = []
    for edge in rising_edges(time, valid, threshold):
        if edge + period / 4 > time[-1]:
            break
        sample = edge - 5 * period
        level = value_at(time, vin, sample)
        for probe in (sample - period / 2, sample + period / 4):
            if abs(value_at(time, vin, probe) - level) > 1e-5:
                raise MeasureError(f"input moves near the sampling instant {sample:.4g} s")
        results.append((sample, level, read_code(table, edge + period / 4, threshold)))
    return results


def read_levels(path, speed=None):
    """The inputs of a list in column vin_v, in its order; with speed, only the rows of that speed."""
    if not os.path.isfile(path):
        raise MeasureError(f"no input list {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    try:
        levels = [float(row["vin_v"]) for row in rows if speed is None or row["speed"] == speed]
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"{path}: every row needs a number in column vin_v (and a speed, where one is asked)")
    if not levels:
        raise MeasureError(f"{path}: no inputs" + (f" for speed {speed}" if speed else ""))
    return levels


def code_error(results, cases, vref=VREF):
    """Largest abs(code - ideal) over every conversion; every case must be converted at least once."""
    if not results:
        raise MeasureError("no conversion was completed")
    worst = 0
    seen = set()
    for _, level, code in results:
        matched = [index for index, vin in enumerate(cases) if abs(vin - level) < 1e-5]
        if not matched:
            raise MeasureError(f"converted input {level:.6f} V is not in the input list")
        seen.update(matched)
        worst = max(worst, abs(code - ideal_code(level, vref)))
    missing = [cases[index] for index in range(len(cases)) if index not in seen]
    if missing:
        raise MeasureError(f"inputs never converted: {missing}")
    return worst


def enable_time(table, vdd):
    """The last rising edge of EN in the record."""
    edges = rising_edges(column(table, "time"), column(table, "en"), vdd / 2)
    if not edges:
        raise MeasureError("EN never rises")
    return edges[-1]


def corner_tolerance(corner):
    """Code error that a conversion may have at the corner: 1 LSB at typical, 2 LSB elsewhere."""
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")
    return 1 if corner == "tt" else 2


def wake_time(results, enable, period, vref=VREF, tolerance=2):
    """From EN rising to the end of the first conversion after which every code lies within tolerance.

    A conversion ends when its CODE is registered, five clock periods after its input sample."""
    results = [result for result in results if result[0] > enable]
    if not results:
        raise MeasureError("no conversion was completed after EN rose")
    good_from = None
    for sample, level, code in results:
        if abs(code - ideal_code(level, vref)) <= tolerance:
            if good_from is None:
                good_from = sample
        else:
            good_from = None
    if good_from is None:
        raise MeasureError("the last conversion is wrong")
    return good_from + 5 * period - enable


def enable_gap(table, vdd):
    """The last falling edge of EN and the rising edge that follows it."""
    time = column(table, "time")
    en = column(table, "en")
    falls = falling_edges(time, en, vdd / 2)
    if not falls:
        raise MeasureError("EN never falls")
    rises = [edge for edge in rising_edges(time, en, vdd / 2) if edge > falls[-1]]
    if not rises:
        raise MeasureError("EN does not rise again after it falls")
    return falls[-1], rises[0]


def enable_break(table, period, vdd, vref=VREF):
    """EN falls inside a conversion and rises again: (phase in which EN fell, VALID pulses of conversions that EN
    broke, code error of the first conversion sampled after EN rose)."""
    fall, rise = enable_gap(table, vdd)
    time = column(table, "time")
    threshold = vdd / 2
    edges = rising_edges(time, column(table, "valid"), threshold)
    before = [edge for edge in edges if edge < fall]
    if not before:
        raise MeasureError("no conversion was completed before EN fell")
    broken_sample = before[-1] - 5 * period + 6 * period
    phase = math.ceil((fall - broken_sample) / (period / 2))
    broken = [edge for edge in edges if edge > fall and edge - 5 * period < rise]
    after = [result for result in conversions(table, period, vdd) if result[0] > rise]
    if not after:
        raise MeasureError("no conversion was completed after EN rose again")
    _, level, code = after[0]
    return phase, len(broken), abs(code - ideal_code(level, vref))


def release_alignment(table, enable, period, vdd):
    """RDY rising, the rising CLK edge whose synchroniser stage first took it, and the step that carried RDY over.

    The sequencer leaves reset (PRE falls) on the falling CLK edge after the one that took RDY, so that edge is the
    last rising CLK edge before PRE falls. RDY and CLK are timed as the bridges into the sequencer see them, at the
    first timepoint past the threshold."""
    time = column(table, "time")
    threshold = vdd / 2
    releases = [edge for edge in falling_edges(time, column(table, "pre"), threshold) if edge > enable]
    if not releases:
        raise MeasureError("PRE never falls after EN rose")
    clocks = [edge for edge in crossings(time, column(table, "clk"), threshold, sampled=True)
              if enable < edge < releases[0]]
    if not clocks:
        raise MeasureError("no rising CLK edge between EN rising and the release")
    taken = clocks[-1]
    ready = [edge for edge in crossings(time, column(table, "rdy"), threshold, sampled=True) if enable < edge <= taken]
    if not ready:
        raise MeasureError("RDY does not rise between EN rising and the CLK edge that released the sequencer")
    if taken - ready[-1] > 1.01 * period:
        raise MeasureError(f"RDY rose {(taken - ready[-1]) * 1e9:.1f} ns before the CLK edge that released the "
                           "sequencer, more than a clock period")
    index = int(np.searchsorted(time, ready[-1]))
    return ready[-1], taken, time[index] - time[index - 1]


def worst_phase_wake(wake, ready, taken, period, step=0.0):
    """The wake-up time had RDY risen just after a CLK edge, so that the synchroniser waited a whole period.

    RDY's crossing is known only to within the step that carried it over the threshold, and at another EN phase the
    bridge may see it that much later, so the step is added too."""
    return wake + max(0.0, period - (taken - ready)) + step


def residue_phases(table, period, vdd, vref=VREF):
    """One record per residue phase: (conversion, phase, previous decision, decision, previous residue, error,
    residue, input sample time).

    Each residue is read 2 ns before the CLK edge that ends its phase, and the decision from the latches of the array
    that holds it, in the middle of the phase. Phase 1 follows the input sample, whose DAC level is VCM, so its
    previous decision is 0."""
    time = column(table, "time")
    valid = column(table, "valid")
    out = column(table, "vout")
    vin = column(table, "vin")
    threshold = vdd / 2
    half = period / 2
    records = []
    conversion = 0
    for edge in rising_edges(time, valid, threshold):
        start = edge - 6.5 * period
        if start - half < time[0]:
            continue
        end0 = start + 3 * half
        previous = value_at(time, vin, end0)
        last = 0
        for phase in range(1, 10):
            end = end0 + phase * half
            residue = value_at(time, out, end - 2e-9)
            array = "a" if phase % 2 else "b"
            middle = end - half / 2
            hi = value_at(time, column(table, f"{array}_hi"), middle) > threshold
            lo = value_at(time, column(table, f"{array}_lo"), middle) > threshold
            if hi and not lo:
                raise MeasureError(f"array {array} latches say above +Vref/4 but below -Vref/4 at {middle:.4g} s")
            decision = 1 if hi else (0 if lo else -1)
            error = residue - (2 * previous - decision * vref)
            records.append((conversion, phase, last, decision, previous, error, residue, end0))
            previous = residue
            last = decision
        conversion += 1
    if not records:
        raise MeasureError("no complete conversion in the record")
    return records


Transfer = namedtuple("Transfer", "sample vin code estimate decisions r9 b")


def transfer_estimates(table, period, vdd, vref=VREF):
    """One Transfer per conversion: the input that the loop's decisions and its last residue stand for.

    r0 = Vref (d1/2 + ... + d9/512) + r9/512, with d_k and r9 as residue_phases reads them. The final bit b is B's
    upper latch, which decides on r9 at zero threshold on the edge that ends phase 9 and holds until the sequencer
    takes it half a period later; it is read in between. The code that d_k and b give must be the sequencer's own."""
    time = column(table, "time")
    b_hi = column(table, "b_hi")
    threshold = vdd / 2
    phases = {}
    for record in residue_phases(table, period, vdd, vref):
        phases.setdefault(record[7], []).append(record)

    estimates = []
    for sample, level, code in conversions(table, period, vdd):
        matched = [key for key in phases if abs(key - sample) < period / 4]
        if not matched:
            raise MeasureError(f"conversion sampled at {sample * 1e6:.3f} us has no residue phases in the record")
        records = phases[matched[0]]
        decisions = tuple(record[3] for record in records)
        r9 = records[-1][6]
        b = 1 if value_at(time, b_hi, sample + 4.75 * period) > threshold else 0
        expected = 511 + sum(d << (9 - k) for k, d in enumerate(decisions, start=1)) + b
        expected = min(max(expected, 0), (1 << BITS) - 1)
        if expected != code:
            raise MeasureError(f"conversion sampled at {sample * 1e6:.3f} us: CODE is {code} but the latches give "
                               f"{expected} (d = {list(decisions)}, b = {b})")
        estimate = vref * sum(d / (1 << k) for k, d in enumerate(decisions, start=1)) + r9 / 512
        estimates.append(Transfer(sample, level, code, estimate, decisions, r9, b))
    if not estimates:
        raise MeasureError("no conversion was completed")
    return estimates


def transfer_error(records, cases, vref=VREF):
    """Largest abs(estimate - input) in LSB over the conversions of inputs within full scale.

    Every input of the list must be converted, as for the code error."""
    code_error([(record.sample, record.vin, record.code) for record in records], cases, vref)
    lsb = 2 * vref / (1 << BITS)
    inside = [record for record in records if abs(record.vin) <= vref]
    if not inside:
        raise MeasureError("no converted input lies within full scale")
    return max(abs(record.estimate - record.vin) for record in inside) / lsb


def check_residue_inputs(records, levels):
    """Every input of the list must be converted once, in the order of the list."""
    converted = [record[4] for record in records if record[1] == 1]
    if len(converted) != len(levels):
        raise MeasureError(f"{len(converted)} conversions in the record for {len(levels)} inputs in the list")
    for number, (level, expected) in enumerate(zip(converted, levels), start=1):
        if abs(level - expected) > 1e-5:
            raise MeasureError(f"conversion {number} has input {level:+.6f} V, the list {expected:+.6f} V")


def residue_errors(table, period, vdd, vref=VREF):
    """Worst residue error abs(r_k - (2 r_(k-1) - d_k Vref)) / (2 Vref), and a (constant, gain) fit per array."""
    records = residue_phases(table, period, vdd, vref)
    fits = {}
    for array, parity in (("a", 1), ("b", 0)):
        points = [(record[4], record[5]) for record in records if record[1] % 2 == parity]
        if len(points) < 2:
            raise MeasureError(f"array {array}: fewer than two residues")
        x = np.array([point[0] for point in points])
        y = np.array([point[1] for point in points])
        slope, constant = np.polyfit(x, y, 1)
        fits[array] = (constant, slope / 2)
    worst = max(abs(record[5]) for record in records) / (2 * vref)
    return worst, fits


def memory_errors(records, vref=VREF):
    """Worst error among phases after a +1 or -1 decision, and among phases after a 0."""
    after_dac = [abs(record[5]) for record in records if record[2] != 0]
    after_zero = [abs(record[5]) for record in records if record[2] == 0]
    if not after_dac or not after_zero:
        raise MeasureError("the record needs phases after both kinds of decision")
    return max(after_dac) / (2 * vref), max(after_zero) / (2 * vref)


def first_after(estimates, when):
    after = [record for record in estimates if record.sample > when]
    if not after:
        raise MeasureError("no conversion was completed after EN rose")
    return after[0]


def print_transfer(estimates, vref):
    lsb = 2 * vref / (1 << BITS)
    for record in estimates:
        print(f"# t={record.sample * 1e6:9.3f} us vin={record.vin:+.6f} V code={record.code:4d} "
              f"ideal={ideal_code(record.vin, vref):4d} estimate={record.estimate:+.6f} V "
              f"transfer={(record.estimate - record.vin) / lsb:+.3f} LSB")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["conv", "wake", "residue", "break"])
    parser.add_argument("--data", default=None, help="wrdata file (default: $SIGNOFF_DIR/conv.txt)")
    parser.add_argument("--speed", choices=["fast", "slow"], default="fast")
    parser.add_argument("--cases", default=None,
                        help="input list (default: tests/cases/residue_inputs.csv for residue, "
                             "tests/cases/dc_inputs.csv otherwise)")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = args.data or os.path.join(folder, "conv.txt")
    cases = args.cases or ("tests/cases/residue_inputs.csv" if args.mode == "residue" else "tests/cases/dc_inputs.csv")
    period = 500e-9 if args.speed == "fast" else 4e-6
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    except (KeyError, ValueError):
        print("adcmeas: SIGNOFF_VDD, SIGNOFF_VREFP and SIGNOFF_VREFN must be set", file=sys.stderr)
        return 2
    lsb = 2 * vref / (1 << BITS)
    try:
        table = read_table(data)
        if args.mode == "conv":
            estimates = transfer_estimates(table, period, vdd, vref)
            print_transfer(estimates, vref)
            for record in estimates:
                if abs(record.vin) > vref:
                    print(f"# vin={record.vin:+.6f} V is beyond full scale and left out of transfer_err_lsb")
            results = [(record.sample, record.vin, record.code) for record in estimates]
            inputs = read_levels(cases, args.speed)
            print(f"conversions = {len(results)}")
            print(f"code_err_lsb = {code_error(results, inputs, vref)}")
            print(f"transfer_err_lsb = {transfer_error(estimates, inputs, vref):.3f}")
        elif args.mode == "wake":
            tolerance = corner_tolerance(os.environ.get("SIGNOFF_CORNER"))
            estimates = transfer_estimates(table, period, vdd, vref)
            print_transfer(estimates, vref)
            results = [(record.sample, record.vin, record.code) for record in estimates]
            enable = enable_time(table, vdd)
            wake = wake_time(results, enable, period, vref, tolerance)
            first = first_after(estimates, enable)
            ready, taken, step = release_alignment(table, enable, period, vdd)
            print(f"code_tolerance_lsb = {tolerance}")
            print(f"rdy_us = {(ready - enable) * 1e6:.4f}")
            print(f"rdy_step_us = {step * 1e6:.4f}")
            print(f"sync_wait_us = {(taken - ready) * 1e6:.4f}")
            print(f"wake_measured_us = {wake * 1e6:.4f}")
            print(f"first_transfer_err_lsb = {abs(first.estimate - first.vin) / lsb:.3f}")
            # worst EN phase, rounded up to 10 ns
            worst = worst_phase_wake(wake, ready, taken, period, step)
            print(f"wake_us = {math.ceil(worst * 1e8 - 1e-6) / 100:.2f}")
        elif args.mode == "break":
            # A VALID from a broken conversion fails the latch check, so the code figures are printed first.
            phase, broken, error = enable_break(table, period, vdd, vref)
            print(f"en_fall_phase = {phase}")
            print(f"broken_valid = {broken}")
            print(f"first_code_err_lsb = {error}")
            estimates = transfer_estimates(table, period, vdd, vref)
            print_transfer(estimates, vref)
            first = first_after(estimates, enable_gap(table, vdd)[1])
            print(f"first_transfer_err_lsb = {abs(first.estimate - first.vin) / lsb:.3f}")
        else:
            records = residue_phases(table, period, vdd, vref)
            check_residue_inputs(records, read_levels(cases))
            for conversion, phase, last, decision, previous, error, _, _ in records:
                print(f"# conversion {conversion} phase {phase} after {last:+d} d={decision:+d} "
                      f"in={previous:+.5f} V err={error / (2 * vref) * 100:+.5f} %")
            worst, fits = residue_errors(table, period, vdd, vref)
            after_dac, after_zero = memory_errors(records, vref)
            print(f"err_pct = {worst * 100:.5f}")
            print(f"err_after_dac_pct = {after_dac * 100:.5f}")
            print(f"err_after_zero_pct = {after_zero * 100:.5f}")
            for array, (constant, slope) in fits.items():
                print(f"{array}_const_pct = {constant / (2 * vref) * 100:.5f}")
                print(f"{array}_slope_pct = {slope * 100:.5f}")
    except MeasureError as error:
        print(f"adcmeas: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
