#!/usr/bin/env python3
"""INL and DNL of a converter from a stepped ramp, and SNDR from a coherent sine."""

import math

import numpy as np

BITS = 10


class LinearityError(Exception):
    pass


def ramp_inputs(full_scale, points_per_code, beyond=100, bits=BITS):
    """A stepped ramp, points_per_code inputs to an ideal LSB, from beyond LSB below -full_scale to as far above
    +full_scale, so that a gain error cannot push the end transitions out of it."""
    step = 2 * full_scale / (1 << bits) / points_per_code
    count = points_per_code * ((1 << bits) + 2 * beyond)
    return -full_scale - beyond * points_per_code * step + (np.arange(count) + 0.5) * step


def transitions(inputs, codes, bits=BITS):
    """Input level of every code transition T(c), c = 1 .. 2^bits - 1, from a stepped ramp.

    T(c) is placed halfway between the last input below and the first input at or above it, as if the codes were
    sorted, so a non-monotonic stretch moves the transition by the number of inputs below c. Every transition must lie
    inside the ramp."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or inputs.shape != codes.shape or len(inputs) < 2:
        raise LinearityError("inputs and codes must be two lists of the same length")
    steps = np.diff(inputs)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * abs(steps.mean()):
        raise LinearityError("the inputs are not an evenly rising ramp")
    if np.any(codes < 0) or np.any(codes >= 1 << bits) or np.any(codes != np.round(codes)):
        raise LinearityError(f"a code is not an integer in 0 .. {(1 << bits) - 1}")
    step = steps.mean()
    levels = np.arange(1, 1 << bits)
    below = np.array([np.count_nonzero(codes < level) for level in levels])
    if below[0] == 0 or below[-1] == len(codes):
        raise LinearityError("the ramp does not reach the first or the last transition")
    return inputs[0] + (below - 0.5) * step


def inl_dnl(levels):
    """INL (c = 1 .. 2^bits - 1) and DNL (c = 1 .. 2^bits - 2) in LSB, against the line through the end transitions.

    The end-point line removes offset and gain error, so INL is zero at the first and the last transition."""
    levels = np.asarray(levels, dtype=float)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not lsb > 0:
        raise LinearityError("the last transition does not lie above the first")
    line = levels[0] + lsb * np.arange(len(levels))
    inl = (levels - line) / lsb
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise LinearityError("no finite values")
    return float(values[np.argmax(np.abs(values))])


def sine_inputs(full_scale, amplitude, cycles, count):
    """A coherent sine: cycles and count share no factor, so every sample falls on a new phase."""
    if math.gcd(cycles, count) != 1:
        raise LinearityError(f"{cycles} cycles in {count} samples is not coherent")
    return amplitude * full_scale * np.sin(2 * np.pi * cycles * np.arange(count) / count)


def sndr_db(codes, cycles, bits=BITS):
    """Signal to noise and distortion of a coherent record, from the FFT bin of the fundamental against every other
    bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 16:
        raise LinearityError("a sine record needs at least 16 codes")
    if not 0 < cycles < len(codes) / 2:
        raise LinearityError("the fundamental is not below the Nyquist bin")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise LinearityError("no signal or no noise in the record")
    return 10 * math.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02
