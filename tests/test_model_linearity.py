"""INL, DNL and SNDR of scripts/linearity.py on converters with known transitions."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import linearity  # noqa: E402

VREF = 0.6
LSB = 2 * VREF / 1024


def quantise(levels, transitions):
    """Codes of a converter whose code c begins at transitions[c - 1]."""
    return np.searchsorted(np.asarray(transitions), levels, side="right")


def ideal_transitions():
    return -VREF + LSB * np.arange(1, 1024)


def measure(transitions, points=8):
    levels = linearity.ramp_inputs(VREF, points)
    return linearity.inl_dnl(linearity.transitions(levels, quantise(levels, transitions)))


def test_ideal_converter_has_no_inl_or_dnl():
    inl, dnl = measure(ideal_transitions())
    assert len(inl) == 1023 and len(dnl) == 1022
    assert np.max(np.abs(inl)) < 0.07
    assert np.max(np.abs(dnl)) < 0.13


def test_transition_levels_are_found_to_within_a_step():
    levels = linearity.ramp_inputs(VREF, 8)
    found = linearity.transitions(levels, quantise(levels, ideal_transitions()))
    assert np.max(np.abs(found - ideal_transitions())) <= LSB / 16 + 1e-12


def test_wide_code_gives_positive_dnl_at_that_code():
    transitions = ideal_transitions()
    transitions[500:] += LSB / 2
    inl, dnl = measure(transitions)
    assert linearity.worst(dnl) == pytest.approx(0.5, abs=0.07)
    assert int(np.argmax(dnl)) + 1 == 500


def test_narrow_code_gives_negative_dnl():
    transitions = ideal_transitions()
    transitions[300:] -= 0.75 * LSB
    inl, dnl = measure(transitions)
    assert linearity.worst(dnl) == pytest.approx(-0.75, abs=0.07)


def test_bow_gives_inl_of_its_height_and_sign():
    codes = np.arange(1, 1024)
    for height in (2.0, -2.0):
        transitions = ideal_transitions() + height * LSB * np.sin(np.pi * codes / 1024)
        inl, _ = measure(transitions)
        assert linearity.worst(inl) == pytest.approx(height, abs=0.1)
        assert abs(int(np.argmax(np.abs(inl))) + 1 - 512) < 120


def test_inl_is_taken_from_the_end_point_line():
    # a pure gain and offset error leaves no INL
    transitions = 0.002 + 1.002 * ideal_transitions()
    inl, dnl = measure(transitions)
    assert np.max(np.abs(inl)) < 0.14


@pytest.mark.parametrize("values", [[0.5, -0.7, 0.1], [-0.7, 0.5, 0.1], [0.1, 0.5, -0.7]])
def test_worst_keeps_the_largest_magnitude_with_its_sign(values):
    assert linearity.worst(values) == -0.7


def test_worst_of_nothing_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.worst([])
    with pytest.raises(linearity.LinearityError):
        linearity.worst([0.1, float("nan")])


def test_garbled_ramps_fail():
    levels = linearity.ramp_inputs(VREF, 8)
    codes = quantise(levels, ideal_transitions())
    with pytest.raises(linearity.LinearityError):
        linearity.transitions(levels[:-1], codes)
    with pytest.raises(linearity.LinearityError):
        linearity.transitions(levels[::-1], codes)
    with pytest.raises(linearity.LinearityError):
        linearity.transitions(levels, np.where(codes == 7, 1024, codes))
    with pytest.raises(linearity.LinearityError):
        linearity.transitions(levels[: len(levels) // 2], codes[: len(levels) // 2])


def test_sndr_of_a_tone_and_a_spur_forty_db_down():
    count, cycles = 4096, 127
    phase = 2 * np.pi * np.arange(count) / count
    record = 500 * np.sin(cycles * phase) + 5 * np.sin(3 * cycles * phase)
    assert linearity.sndr_db(record, cycles) == pytest.approx(40.0, abs=0.01)


def test_sndr_of_an_ideal_ten_bit_quantiser():
    count, cycles = 4096, 127
    levels = linearity.sine_inputs(VREF, 10 ** (-0.1 / 20), cycles, count)
    codes = np.floor(512 * (levels / VREF + 1))
    sndr = linearity.sndr_db(codes, cycles)
    assert sndr == pytest.approx(61.96 - 0.1, abs=0.6)
    assert linearity.enob(sndr) == pytest.approx(10.0, abs=0.1)


def test_sine_that_is_not_coherent_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.sine_inputs(VREF, 0.9, 128, 4096)


def test_sine_record_too_short_or_tone_above_nyquist_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.sndr_db(np.zeros(8), 1)
    with pytest.raises(linearity.LinearityError):
        linearity.sndr_db(np.sin(np.arange(64)), 40)
