"""The real-number model with the sequencer in Icarus, against the residue equation."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import linearity  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402

IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.params")
VREF = 0.6
LSB = 2 * VREF / 1024



def variant(folder, name, **changes):
    values, aol = model_params.read_params(IDEAL)
    values.update(changes)
    path = str(folder / f"{name}.params")
    model_params.write_params(path, values, aol, name)
    return path


def centres():
    return [(code + 0.5) * LSB - VREF for code in range(1024)]


def reference_code(level, gain, vref=VREF):
    """The residue equation with interstage gain 2 (1 + gain), ideal DAC and thresholds, decoded as if exact."""
    residue, code = level, 511
    for stage in range(9):
        decision = 1 if residue > vref / 4 else (-1 if residue < -vref / 4 else 0)
        code += decision * 2 ** (8 - stage)
        residue = 2 * (1 + gain) * residue - decision * vref
    return min(max(code + (1 if residue >= 0 else 0), 0), 1023)


def test_ideal_parameters_give_every_code_at_its_centre(tmp_path):
    codes = model_run.run_model(str(tmp_path), IDEAL, centres(), "fast", "centres")
    assert codes == list(range(1024))


def test_slow_speed_ideal(tmp_path):
    levels = centres()[::37]
    assert model_run.run_model(str(tmp_path), IDEAL, levels, "slow", "slow") == list(range(1024))[::37]


@pytest.mark.parametrize("gain", [0.006, -0.006])
def test_gain_error_gives_the_inl_of_the_residue_equation(tmp_path, gain):
    params = variant(tmp_path, "gain", ratio_a=2 * (1 + gain), ratio_b=2 * (1 + gain))
    levels = linearity.ramp_inputs(VREF, 8)
    codes = model_run.run_model(str(tmp_path), params, levels, "fast", "ramp")
    inl = linearity.worst(linearity.inl_dnl(linearity.transitions(levels, codes))[0])
    expected = linearity.worst(linearity.inl_dnl(linearity.transitions(
        levels, [reference_code(level, gain) for level in levels]))[0])
    assert abs(expected) > 1.5
    assert inl == pytest.approx(expected, abs=0.15)


def test_dac_error_moves_the_codes_next_to_the_thresholds(tmp_path):
    # A DAC 1% short puts the first-stage residue 3 mV high for every input above +Vref/4, 2.6 LSB at the input.
    params = variant(tmp_path, "dac", dac_a=0.99, dac_b=0.99)
    levels = [0.2, 0.4]
    codes = model_run.run_model(str(tmp_path), params, levels, "fast", "dac")
    ideal = [int(np.floor(512 * (level / VREF + 1))) for level in levels]
    assert all(code > expected for code, expected in zip(codes, ideal))


@pytest.mark.parametrize("shift", [0.12, -0.12])
def test_comparator_offsets_within_a_quarter_of_vref_leave_the_codes(tmp_path, shift):
    params = variant(tmp_path, "inside", th_a_hi=0.15 + shift, th_a_lo=-0.15 + shift, th_b_hi=0.15 - shift,
                     th_b_lo=-0.15 - shift)
    assert model_run.run_model(str(tmp_path), params, centres(), "fast", "inside") == list(range(1024))


@pytest.mark.parametrize("shift", [0.2, -0.2])
def test_comparator_offsets_beyond_a_quarter_of_vref_break_the_codes(tmp_path, shift):
    params = variant(tmp_path, "beyond", th_a_hi=0.15 + shift, th_a_lo=-0.15 + shift, th_b_hi=0.15 + shift,
                     th_b_lo=-0.15 + shift)
    codes = model_run.run_model(str(tmp_path), params, centres(), "fast", "beyond")
    wrong = sum(code != index for index, code in enumerate(codes))
    assert wrong > 50


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model_run.RunError):
        model_run.run_model(str(tmp_path), str(tmp_path / "none.params"), [0.0], "fast", "missing")


@pytest.mark.parametrize("line", ["tau fast", "tau", "aol 0", "colour 3", "ratio_a 2"])
def test_garbled_parameter_file_fails(tmp_path, line):
    with open(IDEAL) as handle:
        text = handle.read()
    if line.startswith("tau"):
        text = text.replace("tau 1e-12", line)
    elif line.startswith("aol"):
        text = text.replace("aol 0 400", line)
    else:
        text += line + "\n"
    path = tmp_path / "garbled.params"
    path.write_text(text)
    with pytest.raises(model_run.RunError):
        model_run.run_model(str(tmp_path), str(path), [0.0], "fast", "garbled")


def test_parameter_left_out_fails(tmp_path):
    with open(IDEAL) as handle:
        text = "".join(line for line in handle if not line.startswith("slew "))
    path = tmp_path / "short.params"
    path.write_text(text)
    with pytest.raises(model_run.RunError):
        model_run.run_model(str(tmp_path), str(path), [0.0], "fast", "short")


@pytest.mark.parametrize("first, second", [([5, 9, 12], [5, 11, 12]), ([5, 11, 12], [5, 9, 12]), ([7], [4])])
def test_code_difference_is_the_largest_either_way(first, second):
    assert model_run.code_difference(first, second) == max(abs(a - b) for a, b in zip(first, second))
    assert model_run.code_difference(first, second) in (2, 3)


def test_code_lists_of_unequal_length_fail():
    with pytest.raises(model_run.RunError):
        model_run.code_difference([1, 2], [1])


def test_conversion_decks_split_the_inputs_and_keep_their_timing(tmp_path):
    levels = [0.001 * number for number in range(16)]
    decks = model_run.conversion_decks(str(tmp_path), "header.spice", "netlist.spice", levels)
    assert [data for data, _ in decks] == ["conv_1.txt", "conv_2.txt"]
    for number, (data, deck) in enumerate(decks, 1):
        text = open(deck).read()
        assert "let stop = 2.75u + 8 * 3u" in text and "rise=8" in text and f"wrdata {data}" in text
        assert f".include vin_fast_{number}.inc" in text and "vin_fast.inc" not in text
        source = open(tmp_path / f"vin_fast_{number}.inc").read()
        # the first input of each run is held from time zero, and the next one follows 6 periods later
        first, second = levels[8 * (number - 1)], levels[8 * (number - 1) + 1]
        assert f"0 {{vcm{first / 2:+.9f}}}" in source
        assert f"3.25e-06 {{vcm{first / 2:+.9f}}} 3.27e-06 {{vcm{second / 2:+.9f}}}" in source


def test_a_deck_change_that_is_not_found_fails(tmp_path):
    with pytest.raises(model_run.RunError, match="not once"):
        model_run.write_deck("benches/conv_fast.sp", str(tmp_path), "conv", "h", "n", {"rise=99": "rise=1"})
