"""Parameter extraction of scripts/model_params.py on waveforms and logs with known answers."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_params  # noqa: E402
from model_params import Phase  # noqa: E402

IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.params")
PERIOD = 500e-9


def ideal():
    return model_params.read_params(IDEAL)


# Parameter files

def test_ideal_file_reads():
    values, aol = ideal()
    assert values["vref"] == 0.6 and values["ratio_a"] == 2 and aol == [(0.0, 400.0)]


def test_written_file_reads_back(tmp_path):
    values, aol = ideal()
    values["tau"] = 1.25e-8
    path = str(tmp_path / "back.params")
    model_params.write_params(path, values, [(-0.6, 83.1), (0.0, 84.1), (0.6, 83.1)], "test")
    again, levels = model_params.read_params(path)
    assert again == values and levels == [(-0.6, 83.1), (0.0, 84.1), (0.6, 83.1)]


@pytest.mark.parametrize("change", ["drop", "garble", "unknown", "twice", "falling aol", "no aol", "negative tau"])
def test_bad_files_fail(tmp_path, change):
    with open(IDEAL) as handle:
        lines = handle.read().split("\n")
    if change == "drop":
        lines = [line for line in lines if not line.startswith("beta")]
    elif change == "garble":
        lines = [line.replace("2e-9", "2n") for line in lines]
    elif change == "unknown":
        lines.append("gain 3")
    elif change == "twice":
        lines.append("tau 1e-9")
    elif change == "falling aol":
        lines += ["aol -1 60"]
    elif change == "no aol":
        lines = [line for line in lines if not line.startswith("aol")]
    else:
        lines = [line.replace("tau 1e-12", "tau -1e-12") for line in lines]
    path = tmp_path / "bad.params"
    path.write_text("\n".join(lines))
    with pytest.raises(model_params.ParamError):
        model_params.read_params(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(model_params.ParamError):
        model_params.read_params(str(tmp_path / "none.params"))


# Residue equation

def test_finite_gain_divides_by_one_plus_one_over_loop_gain():
    values, _ = ideal()
    values["beta"] = 0.5
    level = model_params.held_residue(0.2, 0, 2.0, 1.0, 0.0, 0.0, values, [(0.0, 60.0)])
    assert level == pytest.approx(0.4 * 500 / 501, rel=1e-9)


def test_residue_terms_and_signs():
    values, _ = ideal()
    aol = [(0.0, 400.0)]
    assert model_params.held_residue(0.3, 1, 2.002, 1.0, 0.0, 0.0, values, aol) == pytest.approx(0.0006)
    assert model_params.held_residue(-0.3, -1, 2.0, 0.99, 1e-3, 0.0, values, aol) == pytest.approx(-0.006 + 1e-3)


def test_linear_settling_is_one_exponential():
    assert model_params.settled(0.0, 0.1, 50e-9, 1e9, 10e-9) == pytest.approx(0.1 * (1 - math.exp(-5)))


def test_large_step_slews_first():
    # 0.5 V with slew * tau = 0.1 V: 40 ns of slewing, then 60 ns of settling from 0.1 V away
    level = model_params.settled(0.0, -0.5, 100e-9, 1e7, 10e-9)
    assert level == pytest.approx(-0.5 + 0.1 * math.exp(-6))
    assert model_params.settled(0.0, -0.5, 20e-9, 1e7, 10e-9) == pytest.approx(-0.2)


def test_gain_levels_pair_up_and_sort():
    text = "level_1_v = 6e-01\naol_1_db = 83.1\nlevel_2_v = -6e-01\naol_2_db = 82.0\n"
    assert model_params.gain_levels(text) == [(-0.6, 82.0), (0.6, 83.1)]


@pytest.mark.parametrize("text", ["level_1_v = 0\n", "level_1_v = 0\naol_1_db = 80\nerror: no gain at level 2\n",
                                  "level_1_v = 0\naol_1_db = nan\n", ""])
def test_gain_levels_that_do_not_parse_fail(text):
    with pytest.raises(model_params.ParamError):
        model_params.gain_levels(text)


# Comparator trip points

def comparator_record(trip, upward=True, delay=1e-9):
    period, vdd = 20e-9, 1.8
    time = np.arange(0, 1.2e-6, 0.05e-9)
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    ramp = -0.05 + 0.1 * time / time[-1]
    decided = np.zeros_like(time)
    for edge in np.arange(0, time[-1], period):
        level = np.interp(edge, time, ramp)
        high = level > trip if upward else level < trip
        decided[time >= edge + delay] = vdd if high else 0.0
    return time, clock, ramp, decided, vdd


@pytest.mark.parametrize("trip", [0.0123, -0.0211])
def test_trip_point_of_a_rising_latch(trip):
    time, clock, ramp, latch, vdd = comparator_record(trip)
    level, delay = model_params.trip_point(time, clock, ramp, latch, vdd, 50e-9)
    step = 0.1 * 20e-9 / time[-1]
    assert abs(level - trip) <= step
    assert delay == pytest.approx(1e-9, abs=0.1e-9)


def test_latch_that_falls_along_the_ramp_fails():
    time, clock, ramp, latch, vdd = comparator_record(0.01, upward=False)
    with pytest.raises(model_params.ParamError):
        model_params.trip_point(time, clock, ramp, latch, vdd, 50e-9)


def test_latch_that_never_moves_fails():
    time, clock, ramp, latch, vdd = comparator_record(0.2)
    with pytest.raises(model_params.ParamError):
        model_params.trip_point(time, clock, ramp, latch, vdd, 50e-9)


# Settling and the array fit

def settling_record(tau, slew, steps, hold=237e-9):
    """An output that slews and settles as the model says, one hold of each step, with a 10 ns gap between holds."""
    time = np.arange(0, len(steps) * (hold + 10e-9), 0.1e-9)
    out = np.zeros_like(time)
    phases, level, begins = [], 0.0, 0.0
    for number, step in enumerate(steps, start=1):
        target = level + step
        inside = (time >= begins) & (time < begins + hold)
        out[inside] = [model_params.settled(level, target, moment - begins, slew, tau) for moment in time[inside]]
        end = model_params.settled(level, target, hold, slew, tau)
        out[(time >= begins + hold) & (time < begins + hold + 10e-9)] = end
        phases.append(Phase(0, number, 0, level, level, end, begins, begins + hold))
        level, begins = end, begins + hold + 10e-9
    return {"time": time, "vout": out}, phases


@pytest.mark.parametrize("tau", [8e-9, 20e-9])
def test_settling_finds_tau_and_slew(tau):
    table, phases = settling_record(tau, 20e6, [0.3, -0.6, 0.2, -0.1, 0.05, 0.5])
    found_tau, found_slew = model_params.settling(table, phases)
    assert found_tau == pytest.approx(tau, rel=0.03)
    # the fastest 2 ns secant from 5 ns on: the 0.6 V step slews at 20 V/us for 10 ns or more
    assert found_slew == pytest.approx(20e6, rel=0.05)


def test_settling_needs_four_steps():
    table, phases = settling_record(10e-9, 20e6, [0.3, -0.3, 0.001])
    with pytest.raises(model_params.ParamError):
        model_params.settling(table, phases)


def test_dead_time_is_what_the_hold_leaves_of_half_a_period():
    phases = [Phase(0, 1, 0, 0, 0, 0, 1e-6, 1e-6 + 237e-9), Phase(0, 2, 0, 0, 0, 0, 2e-6, 2e-6 + 239e-9)]
    assert model_params.dead_time(phases, PERIOD) == pytest.approx(12e-9)


def loop_values(**terms):
    values, _ = ideal()
    values.update(tau=14e-9, slew=27e6, dead_time=12.7e-9, beta=0.44)
    values.update(terms)
    return values


TERMS = dict(ratio_a=1.9978, dac_a=0.9979, offset_a=-7.5e-6, ratio_b=2.0026, dac_b=1.0001, offset_b=2.8e-5,
             ratio_in=2.0011, offset_in=-4.2e-4)


def synthetic_phases(values, aol, inputs=(0.2515, 0.496, -0.097, -0.392, 0.33)):
    """Conversions of the model's own residue equation, each phase with the terms of the array that holds it."""
    phases = []
    for conversion, level in enumerate(inputs):
        sample, start = level, 0.0
        for number in range(1, 10):
            decision = 1 if sample > 0.15 else (-1 if sample < -0.15 else 0)
            phase = Phase(conversion, number, decision, sample, start, 0.0, 0.0, 0.0)
            phase.end = model_params.residue(phase, *model_params.terms(phase, values), values, aol, PERIOD)
            phases.append(phase)
            sample = start = phase.end
    return phases


def test_fit_recovers_each_arrays_gain_dac_and_offset():
    aol = [(-0.6, 83.0), (0.0, 84.0), (0.6, 83.0)]
    phases = synthetic_phases(loop_values(**TERMS), aol)
    found_a, worst_a = model_params.fit_array(phases, "a", loop_values(), aol, PERIOD)
    found_b, worst_b = model_params.fit_array(phases, "b", loop_values(), aol, PERIOD)
    assert set(found_a) == {"ratio_a", "dac_a", "offset_a", "ratio_in", "offset_in"}
    assert set(found_b) == {"ratio_b", "dac_b", "offset_b"}
    for name, value in dict(found_a, **found_b).items():
        assert value == pytest.approx(TERMS[name], abs=2e-7), name
    assert max(worst_a, worst_b) < 1e-7


def test_input_hold_has_terms_of_its_own():
    values = loop_values(**TERMS)
    hold, later = Phase(0, 1, 1, 0.4, 0.0, 0.0, 0, 0), Phase(0, 3, 1, 0.4, 0.1, 0.0, 0, 0)
    assert model_params.terms(hold, values) == (2.0011, 0.9979, -4.2e-4)
    assert model_params.terms(later, values) == (1.9978, 0.9979, -7.5e-6)
    assert model_params.terms(Phase(0, 4, 1, 0.4, 0.1, 0.0, 0, 0), values) == (2.0026, 1.0001, 2.8e-5)


def test_fit_with_too_few_phases_fails():
    aol = [(0.0, 80.0)]
    phases = synthetic_phases(loop_values(), aol)[:18]
    with pytest.raises(model_params.ParamError):
        model_params.fit_array(phases, "a", loop_values(), aol, PERIOD)


def test_fit_with_input_holds_close_together_fails():
    aol = [(0.0, 80.0)]
    phases = synthetic_phases(loop_values(), aol, (0.2515, 0.496, 0.33, 0.44))
    with pytest.raises(model_params.ParamError, match="input holds"):
        model_params.fit_array(phases, "a", loop_values(), aol, PERIOD)


def test_comparator_delay_is_the_slowest_whichever_comparator_it_is():
    names = ["a_hi", "a_lo", "b_hi", "b_lo", "b_zero"]
    for slow in ("a_lo", "b_zero"):
        table = {}
        for name in names:
            time, clock, ramp, latch, vdd = comparator_record(0.01, delay=2e-9 if name == slow else 1e-9)
            table.update({"time": time, f"ck_{name[0]}": clock, f"x_{name}": ramp, f"q_{name}": latch})
        found = model_params.trip_points(table, vdd, 50e-9)
        assert found["comparator_delay"] == pytest.approx(2e-9, abs=0.1e-9)
        assert all(abs(found[f"th_{name}"] - 0.01) < 2e-3 for name in names)



def converter_record(outputs, decisions, inputs, vdd=1.8):
    """Two conversions as the step run writes them: VALID pulses, phase edges, held outputs and the latches."""
    time = np.arange(0, 8.5e-6, 0.5e-9)
    names = ("vout", "valid", "p1", "p1e", "p2", "p2e", "a_hi", "a_lo", "b_hi", "b_lo", "vin")
    table = {name: np.zeros_like(time) for name in names}
    table["time"] = time
    half = PERIOD / 2
    for conversion, valid in enumerate((4.752e-6, 7.752e-6)):
        table["valid"][(time >= valid) & (time < valid + PERIOD)] = vdd
        end0 = valid - 5 * PERIOD
        table["vin"][time >= end0 - 1e-6] = inputs[conversion]
        for number in range(1, 10):
            begins, ends = end0 + (number - 1) * half + 14e-9, end0 + number * half + 1.8e-9
            which, array = ("1", "a") if number % 2 else ("2", "b")
            inside = (time >= begins) & (time < ends + 4e-9)
            table[f"p{which}"][inside] = vdd
            table[f"p{which}e"][(time >= begins) & (time < ends)] = vdd
            table["vout"][time >= begins] = outputs[conversion][number - 1]
            decision = decisions[conversion][number - 1]
            table[f"{array}_hi"][inside] = vdd if decision == 1 else 0.0
            table[f"{array}_lo"][inside] = vdd if decision >= 0 else 0.0
    return table


def test_hold_phases_read_samples_decisions_and_ends():
    outputs = [[0.1 * number for number in range(1, 10)], [-0.05 * number for number in range(1, 10)]]
    decisions = [[1, 0, -1, 1, 0, -1, 1, 0, -1], [-1, -1, 0, 0, 1, 1, 0, 0, 1]]
    table = converter_record(outputs, decisions, (0.4, -0.3))
    phases = model_params.hold_phases(table, PERIOD, 1.8)
    assert len(phases) == 18
    first, second = phases[0], phases[9]
    assert (first.sample, first.start, first.end, first.decision) == pytest.approx((0.4, 0.0, 0.1, 1))
    assert (second.sample, second.start, second.end, second.decision) == pytest.approx((-0.3, 0.0, -0.05, -1))
    assert (phases[4].sample, phases[4].start, phases[4].end) == pytest.approx((0.4, 0.4, 0.5))
    assert [phase.decision for phase in phases] == decisions[0] + decisions[1]
    assert model_params.dead_time(phases, PERIOD) == pytest.approx(12.2e-9, abs=0.6e-9)


def test_hold_phase_ends_are_read_before_the_early_edge_moves_the_output():
    outputs = [[0.1 * number for number in range(1, 10)], [-0.05 * number for number in range(1, 10)]]
    decisions = [[0] * 9, [0] * 9]
    table = converter_record(outputs, decisions, (0.4, -0.3))
    time = table["time"]
    # a kick of 50 mV that starts 0.5 ns before each early edge falls, as the other array's plates open
    falls = time[1:][(table["p1e"][:-1] > 0.9) & (table["p1e"][1:] < 0.9)]
    falls = np.concatenate([falls, time[1:][(table["p2e"][:-1] > 0.9) & (table["p2e"][1:] < 0.9)]])
    for fall in falls:
        table["vout"][(time >= fall - 0.5e-9) & (time < fall + 5e-9)] += 0.05
    phases = model_params.hold_phases(table, PERIOD, 1.8)
    assert [phase.end for phase in phases] == pytest.approx(outputs[0] + outputs[1])


def test_hold_phases_need_two_conversions():
    table = converter_record([[0.0] * 9] * 2, [[0] * 9] * 2, (0.0, 0.0))
    table["valid"][table["time"] > 6e-6] = 0.0
    with pytest.raises(model_params.ParamError):
        model_params.hold_phases(table, PERIOD, 1.8)


def test_latches_that_contradict_each_other_fail():
    table = converter_record([[0.0] * 9] * 2, [[0] * 9] * 2, (0.0, 0.0))
    table["a_hi"][:] = 1.8
    table["a_lo"][:] = 0.0
    with pytest.raises(model_params.ParamError):
        model_params.hold_phases(table, PERIOD, 1.8)


def test_fit_leaves_out_the_first_conversion():
    aol = [(0.0, 84.0)]
    phases = synthetic_phases(loop_values(**TERMS), aol)
    for phase in phases:
        if phase.conversion == 0:
            phase.end += 0.01
    found, _ = model_params.fit_array(phases, "a", loop_values(), aol, PERIOD)
    assert found["ratio_a"] == pytest.approx(1.9978, abs=2e-7)
    assert found["offset_in"] == pytest.approx(-4.2e-4, abs=2e-7)


# Misfit on residues that the fit did not see

@pytest.mark.parametrize("errors", [(0.4e-3, -0.9e-3), (-0.9e-3, 0.4e-3)])
def test_misfit_is_the_largest_magnitude_either_way(errors):
    values = loop_values(**TERMS)
    aol = [(0.0, 84.0)]
    phases = synthetic_phases(values, aol)
    phases[9].end += errors[0]
    phases[12].end += errors[1]
    assert model_params.misfit(phases, values, aol, PERIOD) == pytest.approx(0.9e-3, abs=1e-9)


def test_misfit_of_no_phases_fails():
    values, aol = ideal()
    with pytest.raises(model_params.ParamError):
        model_params.misfit([], values, aol, PERIOD)


def test_phases_from_residue_records():
    # (conversion, phase, previous decision, decision, previous residue, error, residue, sample time)
    records = [(0, 1, 0, 1, 0.4, 1e-3, 0.201, 1e-6), (0, 2, 1, -1, 0.201, -2e-3, 0.9999, 1e-6)]
    first, second = model_params.phases_from_residues(records, 0.6)
    assert (first.number, first.decision, first.sample, first.start, first.end) == pytest.approx(
        (1, 1, 0.4, 0.0, 0.201))
    assert (second.number, second.decision, second.sample, second.start, second.end) == pytest.approx(
        (2, -1, 0.201, 0.201, 2 * 0.201 + 0.6 - 2e-3))


# Inputs of the step run

def decision_sets(level, margin, vref=0.6):
    """Levels that each array decides in one conversion of the ideal loop, for every way that the decisions
    within margin of a threshold (+/-Vref/4, and B's upper comparator as low as 117 mV) can fall."""
    outcomes = set()

    def walk(residue, stage, seen_a, seen_b):
        if stage == 10:
            outcomes.add((seen_a, seen_b))
            return
        upper = [vref / 4] + ([0.117] if stage % 2 == 0 else [])
        choices = {1 if residue > vref / 4 else (-1 if residue < -vref / 4 else 0)}
        if any(abs(residue - threshold) < margin for threshold in upper):
            choices |= {0, 1}
        if abs(residue + vref / 4) < margin:
            choices |= {0, -1}
        for decision in choices:
            seen = (seen_a | {decision}, seen_b) if stage % 2 else (seen_a, seen_b | {decision})
            walk(2 * residue - decision * vref, stage + 1, *seen)

    walk(level, 1, frozenset(), frozenset())
    return outcomes


def test_each_fitted_step_conversion_reaches_every_level_in_both_arrays():
    with open(os.path.join(ROOT, "tests", "cases", "model_step_inputs.csv")) as handle:
        levels = [float(line) for line in handle.read().split()[1:]]
    assert len(levels) == 4
    for level in levels[model_params.FIRST_FITTED:]:
        for seen_a, seen_b in decision_sets(level, 0.025):
            assert seen_a == {-1, 0, 1} and seen_b == {-1, 0, 1}, level
    # a level next to a threshold loses a DAC level when its decision falls the other way
    assert any(seen_b != {-1, 0, 1} for _, seen_b in decision_sets(0.5297, 0.03))
