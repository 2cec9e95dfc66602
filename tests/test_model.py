"""The real-number model with the sequencer in Icarus, against the residue equation."""

import os
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import adcmeas  # noqa: E402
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
    codes, estimates = model_run.run_model(str(tmp_path), IDEAL, centres(), "fast", "centres")
    assert codes == list(range(1024))
    assert estimates == pytest.approx(centres(), abs=1e-9)


def test_slow_speed_ideal(tmp_path):
    levels = centres()[::37]
    assert model_run.run_model(str(tmp_path), IDEAL, levels, "slow", "slow")[0] == list(range(1024))[::37]


@pytest.mark.parametrize("gain", [0.006, -0.006])
def test_gain_error_gives_the_inl_of_the_residue_equation(tmp_path, gain):
    params = variant(tmp_path, "gain", ratio_a=2 * (1 + gain), ratio_b=2 * (1 + gain), ratio_in=2 * (1 + gain))
    levels = linearity.ramp_inputs(VREF, 8)
    codes, _ = model_run.run_model(str(tmp_path), params, levels, "fast", "ramp")
    inl = linearity.worst(linearity.inl_dnl(linearity.transitions(levels, codes))[0])
    expected = linearity.worst(linearity.inl_dnl(linearity.transitions(
        levels, [reference_code(level, gain) for level in levels]))[0])
    assert abs(expected) > 1.5
    assert inl == pytest.approx(expected, abs=0.15)


def test_dac_error_moves_the_codes_next_to_the_thresholds(tmp_path):
    # A DAC 1% short puts the first-stage residue 3 mV high for every input above +Vref/4, 2.6 LSB at the input.
    params = variant(tmp_path, "dac", dac_a=0.99, dac_b=0.99)
    levels = [0.2, 0.4]
    codes, _ = model_run.run_model(str(tmp_path), params, levels, "fast", "dac")
    ideal = [int(np.floor(512 * (level / VREF + 1))) for level in levels]
    assert all(code > expected for code, expected in zip(codes, ideal))


@pytest.mark.parametrize("shift", [0.12, -0.12])
def test_comparator_offsets_within_a_quarter_of_vref_leave_the_codes(tmp_path, shift):
    params = variant(tmp_path, "inside", th_a_hi=0.15 + shift, th_a_lo=-0.15 + shift, th_b_hi=0.15 - shift,
                     th_b_lo=-0.15 - shift)
    assert model_run.run_model(str(tmp_path), params, centres(), "fast", "inside")[0] == list(range(1024))


@pytest.mark.parametrize("shift", [0.2, -0.2])
def test_comparator_offsets_beyond_a_quarter_of_vref_break_the_codes(tmp_path, shift):
    params = variant(tmp_path, "beyond", th_a_hi=0.15 + shift, th_a_lo=-0.15 + shift, th_b_hi=0.15 + shift,
                     th_b_lo=-0.15 + shift)
    codes, _ = model_run.run_model(str(tmp_path), params, centres(), "fast", "beyond")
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


# Input estimates

def fast_inputs():
    return adcmeas.read_levels(os.path.join(ROOT, "tests", "cases", "dc_inputs.csv"), "fast")


def reference_estimate(level, dac_a, vref=VREF):
    """The loop of the residue equation with array A's DAC at dac_a, decoded from its decisions and r9."""
    residue, estimate = level, 0.0
    for stage in range(1, 10):
        decision = 1 if residue > vref / 4 else (-1 if residue < -vref / 4 else 0)
        dac = dac_a if stage % 2 else 1.0
        residue = 2 * residue - dac * decision * vref
        estimate += decision * vref / 2 ** stage
    return estimate + residue / 512


def test_short_dac_moves_the_estimate_beyond_a_tenth_of_an_lsb(tmp_path):
    levels = fast_inputs()
    params = variant(tmp_path, "short", dac_a=0.995)
    _, short = model_run.run_model(str(tmp_path), params, levels, "fast", "short")
    _, ideal = model_run.run_model(str(tmp_path), IDEAL, levels, "fast", "ideal")
    assert short == pytest.approx([reference_estimate(level, 0.995) for level in levels], abs=1e-8)
    # +0.5% of Vref for each of d1, d3 ... d9, weighted 1/2, 1/8 ... 1/512; all +1 at +0.598 V
    expected = max(abs(reference_estimate(level, 0.995) - level) for level in levels) / LSB
    assert expected == pytest.approx(0.005 * VREF * sum(2.0 ** -stage for stage in (1, 3, 5, 7, 9)) / LSB)
    assert model_run.fine_difference(ideal, short, LSB) == pytest.approx(expected, abs=1e-4)
    assert model_run.fine_difference(ideal, short, LSB) > 0.1


@pytest.mark.parametrize("offset", [4e-4, -2e-4])
def test_input_hold_offset_moves_only_the_first_residue(tmp_path, offset):
    # the first residue carries the offset, so every estimate moves by half of it
    levels = fast_inputs()
    params = variant(tmp_path, "hold", offset_in=offset, offset_a=0.01)
    _, ideal = model_run.run_model(str(tmp_path), variant(tmp_path, "later", offset_a=0.01), levels, "fast", "later")
    _, moved = model_run.run_model(str(tmp_path), params, levels, "fast", "hold")
    assert np.array(moved) - np.array(ideal) == pytest.approx([offset / 2] * len(levels), abs=1e-9)


def test_same_parameters_give_no_fine_difference(tmp_path):
    levels = fast_inputs()
    _, first = model_run.run_model(str(tmp_path), variant(tmp_path, "copy"), levels, "fast", "copy")
    _, second = model_run.run_model(str(tmp_path), IDEAL, levels, "fast", "ideal")
    assert model_run.fine_difference(first, second, LSB) == 0.0


@pytest.mark.parametrize("swap", [False, True])
def test_fine_difference_takes_the_largest_magnitude(swap):
    first = [0.1, 0.2, 0.3]
    second = [0.1 + 0.2 * LSB, 0.2 - 0.3 * LSB, 0.3 + 0.1 * LSB]
    if swap:
        first, second = second, first
    assert model_run.fine_difference(first, second, LSB) == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [([0.1], [0.1, 0.2]), ([], []), ([0.1], [float("nan")])])
def test_estimate_lists_that_do_not_pair_up_fail(first, second):
    with pytest.raises(model_run.RunError):
        model_run.fine_difference(first, second, LSB)


def test_model_output_reads_codes_and_estimates(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1022 5.975e-01\n1 -5.98e-01\n")
    assert model_run.read_model_output(str(path), 2) == ([1022, 1], [0.5975, -0.598])


@pytest.mark.parametrize("text", ["1022\n1 -0.598\n", "1022 0.5975\n1 -0.59x\n", "1022 0.5975\n1 nan\n",
                                  "1022 0.5975 1\n1 -0.598\n", "1022 0.5975\n"])
def test_model_output_without_an_estimate_or_garbled_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(model_run.RunError):
        model_run.read_model_output(str(path), 2)


def conversion(vin, estimate):
    return SimpleNamespace(vin=vin, estimate=estimate)


def test_per_input_takes_the_first_conversion_of_each_input_in_list_order():
    records = [conversion(0.3, 0.3001), conversion(-0.3, -0.3002), conversion(0.3, 0.3005)]
    found = model_run.per_input(records, [-0.3, 0.3])
    assert [one.estimate for one in found] == [-0.3002, 0.3001]


@pytest.mark.parametrize("cases", [[-0.3, 0.3, 0.1], [-0.3]])
def test_per_input_with_an_input_missing_or_unlisted_fails(cases):
    records = [conversion(0.3, 0.3001), conversion(-0.3, -0.3002)]
    with pytest.raises(model_run.RunError):
        model_run.per_input(records, cases)
