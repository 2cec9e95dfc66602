#!/usr/bin/env python3
"""Parameters of the real-number model from the block runs, and the model's residue equation in Python."""

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit, least_squares

from adcmeas import crossings as edges

NAMES = ["vref", "ratio_a", "ratio_b", "dac_a", "dac_b", "offset_a", "offset_b", "ratio_in", "offset_in", "memory",
         "beta", "tau", "slew", "dead_time", "th_a_hi", "th_a_lo", "th_b_hi", "th_b_lo", "th_b_zero",
         "comparator_delay"]
MAX_LEVELS = 16

# C1 / (C1 + C2 + input and bus capacitance) of the arrays as designed; the gain fit below takes up any error in it
BETA = 0.44

# fewest hold phases of one array, past the input hold, and fewest input holds that the array fit accepts
FEWEST_PHASES = 6
FEWEST_INPUT_HOLDS = 3

# The first conversion after power-up is left out of every fit. It follows the power-up state and not a
# previous conversion, as no later conversion does.
FIRST_FITTED = 1


class ParamError(Exception):
    pass


# Parameter files

def read_params(path):
    """({name: value}, [(level, dB), ...]) from a parameter file; any unknown, repeated, missing or garbled line fails."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise ParamError(f"{path}: {error.strerror}")
    values, aol = {}, []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise ParamError(f"{path}:{number}: not a number")
        if fields[0] == "aol":
            if len(numbers) != 2:
                raise ParamError(f"{path}:{number}: not 'aol LEVEL DB'")
            if aol and numbers[0] <= aol[-1][0]:
                raise ParamError(f"{path}:{number}: aol levels must rise")
            aol.append(tuple(numbers))
            continue
        if len(numbers) != 1:
            raise ParamError(f"{path}:{number}: not 'NAME VALUE'")
        if fields[0] not in NAMES:
            raise ParamError(f"{path}:{number}: unknown parameter {fields[0]}")
        if fields[0] in values:
            raise ParamError(f"{path}: {fields[0]} given twice")
        values[fields[0]] = numbers[0]
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParamError(f"{path}: missing {', '.join(missing)}")
    if not aol or len(aol) > MAX_LEVELS:
        raise ParamError(f"{path}: needs 1 to {MAX_LEVELS} aol lines")
    if min(values["vref"], values["beta"], values["tau"], values["slew"]) <= 0:
        raise ParamError(f"{path}: vref, beta, tau and slew must be positive")
    return values, aol


def write_params(path, values, aol, title):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParamError(f"missing {', '.join(missing)}")
    lines = [f"# {title}"] + [f"{name} {values[name]:.9g}" for name in NAMES]
    lines += [f"aol {level:.6g} {db:.6g}" for level, db in aol]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# Residue equation, as the model computes it

def gain_at(level, aol):
    levels = [point[0] for point in aol]
    gains = [point[1] for point in aol]
    return 10 ** (float(np.interp(level, levels, gains)) / 20)


def held_residue(sample, decision, ratio, dac, offset, previous, values, aol):
    """2 v - d Vref through the array's errors and the loop's finite gain at the level where the output ends."""
    ideal = ratio * sample - dac * decision * values["vref"] + offset + values["memory"] * previous
    level = ideal
    for _ in range(4):
        loop_gain = gain_at(level, aol) * values["beta"]
        level = ideal * loop_gain / (1 + loop_gain)
    return level


def settled(start, target, available, slew, tau):
    """Slewing at the slew rate while the step exceeds slew * tau, then single-pole settling."""
    step = target - start
    if available <= 0:
        return start
    linear = slew * tau
    if abs(step) > linear:
        slew_time = (abs(step) - linear) / slew
        if slew_time >= available:
            return start + math.copysign(slew * available, step)
        return target - math.copysign(linear, step) * math.exp(-(available - slew_time) / tau)
    return target - step * math.exp(-available / tau)


def residue(phase, ratio, dac, offset, values, aol, period):
    available = period / 2 - values["dead_time"]
    target = held_residue(phase.sample, phase.decision, ratio, dac, offset, phase.start, values, aol)
    return settled(phase.start, target, available, values["slew"], values["tau"])


# Gain against output level

def gain_levels(text):
    """[(level, dB)] from the gain run's printed level_K_v and aol_K_db lines, sorted by level."""
    if re.search(r"(?m)^\s*error:", text):
        raise ParamError("the gain run reports an error")
    levels = {int(key): float(value) for key, value in re.findall(r"(?m)^level_(\d+)_v\s*=\s*(\S+)", text)}
    gains = {int(key): float(value) for key, value in re.findall(r"(?m)^aol_(\d+)_db\s*=\s*(\S+)", text)}
    if not levels or set(levels) != set(gains):
        raise ParamError("the gain run's levels and gains do not pair up")
    points = sorted((levels[key], gains[key]) for key in levels)
    if any(not math.isfinite(db) or db <= 0 for _, db in points):
        raise ParamError("a gain is not a positive number of dB")
    if any(second[0] - first[0] < 1e-3 for first, second in zip(points, points[1:])):
        raise ParamError("two gain levels coincide")
    return points


# Comparator trip points

def trip_point(time, clock, ramp, latch, vdd, settle):
    """(trip level, delay) of one clocked comparator on a rising ramp.

    The latch is read 8 ns after every rising clock edge past the settling time. It must read low, then high from
    one edge on; the trip point lies halfway between the ramp levels at those two edges, and the delay runs from
    that edge to the latch's rise."""
    threshold = vdd / 2
    clocks = [edge for edge in edges(time, clock, threshold) if edge > settle and edge + 8e-9 < time[-1]]
    if len(clocks) < 3:
        raise ParamError("fewer than three clock edges in the comparator record")
    states = [float(np.interp(edge + 8e-9, time, latch)) > threshold for edge in clocks]
    flips = [index for index in range(1, len(states)) if states[index] != states[index - 1]]
    if len(flips) != 1 or states[0]:
        raise ParamError("a latch does not go from low to high exactly once along its ramp")
    index = flips[0]
    level = (np.interp(clocks[index - 1], time, ramp) + np.interp(clocks[index], time, ramp)) / 2
    rises = [edge for edge in edges(time, latch, threshold) if clocks[index] < edge < clocks[index] + 8e-9]
    if not rises:
        raise ParamError("no latch edge after the deciding clock edge")
    return float(level), rises[0] - clocks[index]


def trip_points(table, vdd, settle=150e-9):
    values, delays = {}, []
    for name, clock in (("a_hi", "ck_a"), ("a_lo", "ck_a"), ("b_hi", "ck_b"), ("b_lo", "ck_b"), ("b_zero", "ck_b")):
        level, delay = trip_point(column(table, "time"), column(table, clock), column(table, f"x_{name}"),
                                  column(table, f"q_{name}"), vdd, settle)
        values[f"th_{name}"] = level
        delays.append(delay)
    values["comparator_delay"] = max(delays)
    return values


# Hold phases of the converter

@dataclass
class Phase:
    conversion: int
    number: int
    decision: int
    sample: float
    start: float
    end: float
    begins: float
    ends: float


def column(table, name):
    if name not in table:
        raise ParamError(f"no column {name}")
    return table[name]


# The end of a hold is read this long before the early edge falls. Read at the edge's crossing, the output was
# already moving with the switching that the edge starts, and array A's fitted ratio and DAC errors moved by 0.08
# and 0.12% between runs that differ only in the simulator's truncation test (ss_cold); 1 to 5 ns before it they
# agree within 0.01%.
END_LEAD = 2e-9


def hold_phases(table, period, vdd):
    """Every residue phase of every complete conversion, numbered from the VALID pulses as the residue bench does
    (conversion 0 is the first after power-up).

    A phase's hold begins as its P1 or P2 rises and ends as the early edge of the same phase falls, when the
    other array's summing plates open. Its end value is read END_LEAD before that edge, as the residue bench reads
    it, since the switching that starts at the edge already moves the output at its crossing. The sample is the
    previous phase's end value (the input for phase 1), and the output starts from there (from zero after the
    auto-zero for phase 1). The decision is read from the holding array's latches in the middle of the phase."""
    time = column(table, "time")
    out = column(table, "vout")
    threshold = vdd / 2
    half = period / 2
    rises = {1: edges(time, column(table, "p1"), threshold), 2: edges(time, column(table, "p2"), threshold)}
    falls = {1: edges(time, column(table, "p1e"), threshold, False),
             2: edges(time, column(table, "p2e"), threshold, False)}
    phases = []
    complete = 0
    for conversion, valid in enumerate(edges(time, column(table, "valid"), threshold)):
        end0 = valid - 5 * period
        if end0 - half < time[0]:
            continue
        sample = float(np.interp(end0, time, column(table, "vin")))
        start = 0.0
        for number in range(1, 10):
            which = 1 if number % 2 else 2
            nominal = end0 + (number - 1) * half
            begins = [edge for edge in rises[which] if nominal - 10e-9 < edge < nominal + 60e-9]
            ends = [edge for edge in falls[which] if nominal + half - 10e-9 < edge < nominal + half + 30e-9]
            if len(begins) != 1 or len(ends) != 1:
                raise ParamError(f"no single hold window for phase {number} near {nominal * 1e6:.3f} us")
            array = "a" if which == 1 else "b"
            middle = nominal + half / 2
            hi = np.interp(middle, time, column(table, f"{array}_hi")) > threshold
            lo = np.interp(middle, time, column(table, f"{array}_lo")) > threshold
            if hi and not lo:
                raise ParamError(f"array {array} latches say above +Vref/4 but below -Vref/4 at {middle:.4g} s")
            end = float(np.interp(ends[0] - END_LEAD, time, out))
            phases.append(Phase(conversion, number, 1 if hi else (0 if lo else -1), sample, start, end, begins[0],
                                ends[0]))
            sample = start = end
        complete += 1
    if complete < 2:
        raise ParamError("fewer than two complete conversions in the record")
    return phases


def fitted(phases):
    """The phases of every conversion after the first one after power-up."""
    return [phase for phase in phases if phase.conversion >= FIRST_FITTED]


def phases_from_residues(records, vref):
    """Phases from the residue records of a conversion run: (conversion, phase, previous decision, decision,
    previous residue, error against 2 r - d Vref). The output starts from zero in phase 1, after the auto-zero,
    and from the previous residue in every other phase."""
    phases = []
    for record in records:
        conversion, number, _, decision, previous, error = record[:6]
        end = error + 2 * previous - decision * vref
        start = 0.0 if number == 1 else previous
        phases.append(Phase(conversion, number, decision, previous, start, end, 0.0, 0.0))
    return phases


def misfit(phases, values, aol, period):
    """Largest magnitude of the model's residue less the measured one, each phase with its array's terms."""
    if not phases:
        raise ParamError("no phases to compare")
    return max(abs(residue(phase, *terms(phase, values), values, aol, period) - phase.end) for phase in phases)


def dead_time(phases, period):
    """Half a period less the mean time from the start of a hold to the instant that its output is sampled."""
    return period / 2 - float(np.mean([phase.ends - phase.begins for phase in phases]))


# OTA settling

def settling(table, phases, smallest_step=0.02):
    """(tau, slew rate) of the closed loop from the output waveform of every hold phase.

    Each phase's error against a fitted final value is taken from the moment that it has fallen below 30% of its
    peak, which leaves out the switching kick and any slewing, and fitted with a single exponential; tau is the
    median over the phases whose step exceeds smallest_step. The slew rate is the fastest rate of change of the
    output from 5 ns into the hold, past the jump as the array's capacitors connect, over every phase, measured
    across 2 ns."""
    time = column(table, "time")
    out = column(table, "vout")
    taus, rates = [], []
    for phase in phases:
        if abs(phase.end - phase.start) < smallest_step:
            continue
        grid = np.arange(phase.begins, phase.ends, 0.25e-9)
        wave = np.interp(grid, time, out)
        error = np.abs(wave - phase.end)
        peak = int(np.argmax(error))
        later = np.nonzero(error[peak:] < 0.3 * error[peak])[0]
        if not len(later):
            continue
        first = peak + int(later[0])
        span = grid[first:] - grid[first]
        guess = max(span[-1] / 20, 1e-9)

        def shape(x, final, size, tau):
            return final - size * np.exp(-x / tau)

        try:
            (final, size, tau), _ = curve_fit(shape, span, wave[first:], p0=(phase.end, phase.end - wave[first], guess),
                                              bounds=([-np.inf, -np.inf, 1e-11], [np.inf, np.inf, span[-1]]),
                                              maxfev=2000)
        except (RuntimeError, ValueError):
            raise ParamError(f"no exponential fits the settling of phase {phase.number}")
        if not 0 < tau < span[-1]:
            raise ParamError(f"phase {phase.number} settles with a time constant outside its hold")
        taus.append(tau)
        slope = np.abs(np.diff(wave[20::8])) / 2e-9
        if len(slope):
            rates.append(float(slope.max()))
    if len(taus) < 4:
        raise ParamError("fewer than four phases with a step large enough to fit their settling")
    return float(np.median(taus)), max(rates)



# Gain, DAC and offset of each array

def fit_array(phases, array, values, aol, period):
    """({name: value}, largest misfit) of the terms of one array that bring the model's end-of-phase residues
    closest to the transistors', from the conversions after the first. Array A's hold of the input sample has a
    ratio and offset of its own (ratio_in, offset_in) and shares A's DAC."""
    chosen = [phase for phase in fitted(phases) if (phase.number % 2 == 1) == (array == "a")]
    later = [phase for phase in chosen if phase.number > 1]
    if len(later) < FEWEST_PHASES:
        raise ParamError(f"array {array}: only {len(later)} hold phases after the input hold")
    if len({phase.decision for phase in later}) < 3:
        raise ParamError(f"array {array}: the phases do not reach all three DAC levels")
    names = [f"ratio_{array}", f"dac_{array}", f"offset_{array}"]
    start = [2.0, 1.0, 0.0]
    if array == "a":
        inputs = [phase.sample for phase in chosen if phase.number == 1]
        if len(inputs) < FEWEST_INPUT_HOLDS or max(inputs) - min(inputs) < 0.3:
            raise ParamError(f"array a: {len(inputs)} input holds, fewer than {FEWEST_INPUT_HOLDS} or within 0.3 V")
        names += ["ratio_in", "offset_in"]
        start += [2.0, 0.0]

    def misfit(unknown):
        trial = dict(values, **dict(zip(names, unknown)))
        return [residue(phase, *terms(phase, trial), trial, aol, period) - phase.end for phase in chosen]

    result = least_squares(misfit, start, x_scale=[1e-3] * len(names))
    if not result.success:
        raise ParamError(f"array {array}: the fit did not converge")
    return dict(zip(names, map(float, result.x))), float(np.max(np.abs(result.fun)))


def terms(phase, values):
    """(ratio, dac, offset) of the array that holds the phase; phase 1 is A's hold of the input sample."""
    if phase.number == 1:
        return values["ratio_in"], values["dac_a"], values["offset_in"]
    array = "a" if phase.number % 2 else "b"
    return values[f"ratio_{array}"], values[f"dac_{array}"], values[f"offset_{array}"]
