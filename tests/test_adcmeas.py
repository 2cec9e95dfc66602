import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import adcmeas  # noqa: E402

PERIOD = 500e-9
VDD = 1.8
VREF = 0.6
LSB = 2 * VREF / 1024


def decisions(vin, gain=2.0, hold_error=0.0):
    residue, out, levels = vin, [], []
    for phase in range(1, 10):
        d = 1 if residue > VREF / 4 else (-1 if residue < -VREF / 4 else 0)
        residue = gain * (1 + (hold_error if phase == 1 else 0)) * residue - d * VREF
        out.append(residue)
        levels.append(d)
    code = 511 + sum(d << (8 - k) for k, d in enumerate(levels)) + (1 if residue >= 0 else 0)
    return min(max(code, 0), 1023), levels, out


def waveform(inputs, codes=None, gain=2.0, start=1e-6, step=0.5e-9, hold_error=0.0, offsets=None):
    """An ideal record: conversion j starts (phase 10) at start + 6 j T; VALID and CODE follow 6.5 T later.

    hold_error is a relative gain error of phase 1 alone, which turns the estimate into (1 + hold_error) vin, and
    offsets[j] is added to the input that conversion j sees, so its estimate is vin + offsets[j]."""
    half = PERIOD / 2
    count = len(inputs)
    time = np.arange(0.0, start + (count + 1.5) * 6 * PERIOD, step)
    table = {name: np.zeros_like(time) for name in
             ["vin", "valid", "vout", "a_hi", "a_lo", "b_hi", "b_lo"] + [f"code{b}" for b in range(10)]}
    table["time"] = time
    for j, vin in enumerate(inputs):
        t10 = start + j * 6 * PERIOD
        seen = vin + (offsets[j] if offsets else 0.0)
        code, levels, residues = decisions(seen, gain, hold_error)
        if codes is not None:
            code = codes[j]
        table["vin"][(time >= t10 - 3 * PERIOD) & (time < t10 + 3 * PERIOD)] = vin
        valid = (time >= t10 + 6.5 * PERIOD) & (time < t10 + 7.5 * PERIOD)
        table["valid"][valid] = VDD
        hold = (time >= t10 + 6.5 * PERIOD) & (time < t10 + 12.5 * PERIOD)
        for b in range(10):
            table[f"code{b}"][hold] = VDD * ((code >> b) & 1)
        end0 = t10 + 3 * half
        for k in range(1, 10):
            phase = (time >= end0 + (k - 1) * half) & (time < end0 + k * half)
            table["vout"][phase] = residues[k - 1]
            array = "a" if k % 2 else "b"
            d = levels[k - 1]
            table[f"{array}_hi"][phase] = VDD * (d == 1)
            table[f"{array}_lo"][phase] = VDD * (d >= 0)
        # B's upper latch holds b from the end of phase 9 until the sequencer takes it
        final = (time >= end0 + 9 * half) & (time < end0 + 10 * half)
        table["b_hi"][final] = VDD * (residues[-1] >= 0)
    # the record before the first input holds the first input
    table["vin"][time < start - 3 * PERIOD] = inputs[0]
    return table


def test_ideal_code_centres():
    assert adcmeas.ideal_code(((1 + 0.5) / 512 - 1) * VREF) == 1
    assert adcmeas.ideal_code(0.0) == 512
    assert adcmeas.ideal_code(-1e-9) == 511
    assert adcmeas.ideal_code(0.7) == 1023
    assert adcmeas.ideal_code(-0.7) == 0


def test_conversions_read_every_code():
    inputs = [((c + 0.5) / 512 - 1) * VREF for c in (1, 300, 700, 1022)]
    results = adcmeas.conversions(waveform(inputs), PERIOD, VDD)
    assert [code for _, _, code in results] == [1, 300, 700, 1022]
    assert adcmeas.code_error(results, inputs) == 0


def test_code_error_picks_worst_in_either_order():
    inputs = [((c + 0.5) / 512 - 1) * VREF for c in (100, 600)]
    first = adcmeas.conversions(waveform(inputs, codes=[103, 601]), PERIOD, VDD)
    assert adcmeas.code_error(first, inputs) == 3
    second = adcmeas.conversions(waveform(inputs, codes=[101, 597]), PERIOD, VDD)
    assert adcmeas.code_error(second, inputs) == 3


def test_missing_input_fails():
    inputs = [((c + 0.5) / 512 - 1) * VREF for c in (100, 600)]
    results = adcmeas.conversions(waveform(inputs[:1]), PERIOD, VDD)
    with pytest.raises(adcmeas.MeasureError, match="never converted"):
        adcmeas.code_error(results, inputs)


def test_no_valid_fails():
    table = waveform([0.1])
    table["valid"][:] = 0
    with pytest.raises(adcmeas.MeasureError, match="no conversion"):
        adcmeas.code_error(adcmeas.conversions(table, PERIOD, VDD), [0.1])


def test_wake_time_waits_for_last_bad_code():
    inputs = [0.1] * 4
    good = adcmeas.ideal_code(0.1)
    table = waveform(inputs, codes=[good + 5, good, good + 3, good + 1])
    results = adcmeas.conversions(table, PERIOD, VDD)
    # fourth conversion: starts at 1 us + 18 T, its CODE is registered 6.5 T later
    wake = adcmeas.wake_time(results, 0.5e-6, PERIOD)
    assert wake == pytest.approx(0.5e-6 + 3 * 6 * PERIOD + 6.5 * PERIOD, abs=10e-9)
    table = waveform(inputs, codes=[good, good, good, good + 3])
    with pytest.raises(adcmeas.MeasureError, match="last conversion"):
        adcmeas.wake_time(adcmeas.conversions(table, PERIOD, VDD), 0.5e-6, PERIOD)


def test_wake_ignores_conversions_before_enable():
    good = adcmeas.ideal_code(0.1)
    table = waveform([0.1] * 3, codes=[good + 9, good, good])
    results = adcmeas.conversions(table, PERIOD, VDD)
    late = 1e-6 + 6 * PERIOD
    assert adcmeas.wake_time(results, late, PERIOD) == pytest.approx(1e-6 + 6 * PERIOD + 6.5 * PERIOD - late, abs=10e-9)
    assert adcmeas.wake_time(results, 0.0, PERIOD) == pytest.approx(1e-6 + 6 * PERIOD + 6.5 * PERIOD, abs=10e-9)


def test_enable_edge_is_found():
    table = waveform([0.1])
    table["en"] = np.where(table["time"] > 0.3e-6, VDD, 0.0)
    assert adcmeas.enable_time(table, VDD) == pytest.approx(0.3e-6, abs=1e-9)
    table["en"][:] = 0
    with pytest.raises(adcmeas.MeasureError, match="never rises"):
        adcmeas.enable_time(table, VDD)


def test_residue_error_of_ideal_loop_is_zero():
    worst, fits = adcmeas.residue_errors(waveform([0.123, -0.41]), PERIOD, VDD)
    assert worst < 1e-9
    assert abs(fits["a"][1]) < 1e-9


def test_residue_gain_error_shows_with_its_sign():
    worst, fits = adcmeas.residue_errors(waveform([0.123, -0.41, 0.29, -0.07], gain=1.99), PERIOD, VDD)
    # a gain of 1.99 leaves -0.01 r of error, largest for the -0.41 V input: 0.0041 / 1.2
    assert worst == pytest.approx(0.01 * 0.41 / (2 * VREF), rel=0.01)
    assert fits["a"][1] == pytest.approx(-0.005, rel=0.02)
    assert fits["b"][1] == pytest.approx(-0.005, rel=0.02)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "conv.txt"
    path.write_text("time valid\n0 0\n1e-9 x\n")
    with pytest.raises(adcmeas.MeasureError, match="not a number"):
        adcmeas.read_table(str(path))
    path.write_text("time valid\n0 0 1\n")
    with pytest.raises(adcmeas.MeasureError, match="fields"):
        adcmeas.read_table(str(path))
    with pytest.raises(adcmeas.MeasureError, match="no data file"):
        adcmeas.read_table(str(tmp_path / "none.txt"))


def test_moving_input_fails():
    table = waveform([0.1, 0.2])
    table["vin"] += 1e-3 * np.sin(table["time"] * 2 * math.pi / 1e-6)
    with pytest.raises(adcmeas.MeasureError, match="moves"):
        adcmeas.conversions(table, PERIOD, VDD)


def test_memory_figures_split_by_previous_decision():
    # 0.5953 V gives d = +1 in phases 1 to 7 and 0 in phase 8; a 1 mV step is added after the first d = 0
    table = waveform([0.5953, 0.1494])
    records = adcmeas.residue_phases(table, PERIOD, VDD)
    assert [record[3] for record in records[:9]] == [1, 1, 1, 1, 1, 1, 1, 0, 0]
    assert [record[2] for record in records[:9]] == [0, 1, 1, 1, 1, 1, 1, 1, 0]
    after_dac, after_zero = adcmeas.memory_errors(records)
    assert after_dac < 1e-9 and after_zero < 1e-9

    time = table["time"]
    end0 = 1e-6 + 3 * PERIOD / 2
    phase8 = (time >= end0 + 7 * PERIOD / 2) & (time < end0 + 8 * PERIOD / 2)
    phase9 = (time >= end0 + 8 * PERIOD / 2) & (time < end0 + 9 * PERIOD / 2)

    # 1 mV more in phase 8, which follows d = +1; phase 9 then misses twice that
    table["vout"][phase8] += 1e-3
    after_dac, after_zero = adcmeas.memory_errors(adcmeas.residue_phases(table, PERIOD, VDD))
    assert after_dac == pytest.approx(1e-3 / (2 * VREF), rel=1e-3)
    assert after_zero == pytest.approx(2e-3 / (2 * VREF), rel=1e-3)

    # 0.5 mV less in phase 9 alone, which follows d = 0
    table["vout"][phase8] -= 1e-3
    table["vout"][phase9] -= 0.5e-3
    after_dac, after_zero = adcmeas.memory_errors(adcmeas.residue_phases(table, PERIOD, VDD))
    assert after_dac < 1e-9
    assert after_zero == pytest.approx(0.5e-3 / (2 * VREF), rel=1e-3)


def test_memory_figures_need_both_kinds():
    records = [(0, 2, 1, 1, 0.5, 1e-4), (0, 3, -1, 1, 0.4, 2e-4)]
    with pytest.raises(adcmeas.MeasureError, match="both kinds"):
        adcmeas.memory_errors(records)


def broken_record():
    # conversions of 0.1 V start every 6 T from 1 us; EN falls 1.6 us after the third sample (phase 7) for 2 us
    table = waveform([0.1, 0.1, 0.1, -0.2, -0.2, -0.2], start=1e-6)
    time = table["time"]
    sample = 1e-6 + 2 * 6 * PERIOD + 3 * PERIOD / 2
    fall, rise = sample + 1.6e-6, sample + 3.6e-6
    table["en"] = np.where((time < fall) | (time > rise), VDD, 0.0)
    # nothing converts while EN is low, and the sequencer restarts 2 T after EN rises
    table["valid"][(time > fall) & (time < rise + 8 * PERIOD)] = 0.0
    return table, fall, rise


def test_enable_break_finds_phase_and_first_code():
    table, fall, rise = broken_record()
    phase, broken, error = adcmeas.enable_break(table, PERIOD, VDD)
    assert phase == 7
    assert broken == 0
    assert error == 0


def test_enable_break_counts_a_valid_from_the_broken_conversion():
    table, fall, rise = broken_record()
    table["valid"][(table["time"] > fall + 1e-6) & (table["time"] < fall + 1e-6 + PERIOD)] = VDD
    assert adcmeas.enable_break(table, PERIOD, VDD)[1] == 1
    table, fall, rise = broken_record()
    # a VALID just after EN rises belongs to a conversion sampled before it
    table["valid"][(table["time"] > rise + PERIOD) & (table["time"] < rise + 2 * PERIOD)] = VDD
    table["vin"][:] = np.where(table["time"] < rise + 3 * PERIOD, table["vin"], -0.2)
    phase, broken, error = adcmeas.enable_break(table, PERIOD, VDD)
    assert broken == 1


def test_enable_break_needs_both_edges():
    table, fall, rise = broken_record()
    table["en"][:] = VDD
    with pytest.raises(adcmeas.MeasureError, match="never falls"):
        adcmeas.enable_break(table, PERIOD, VDD)
    table["en"] = np.where(table["time"] < fall, VDD, 0.0)
    with pytest.raises(adcmeas.MeasureError, match="rise again"):
        adcmeas.enable_break(table, PERIOD, VDD)
def release_record(ready, enable=1.0e-6, stop=4e-6, glitch=None):
    """CLK rising at 250 ns + k T, EN and RDY stepping high, PRE falling half a period after the edge that took RDY."""
    time = np.arange(0.0, stop, 0.5e-9)
    clock_high = ((time - PERIOD / 2) % PERIOD) < PERIOD / 2
    taken = PERIOD / 2 + math.ceil((ready - PERIOD / 2) / PERIOD) * PERIOD
    rdy = time >= ready
    if glitch is not None:
        rdy |= (time >= glitch[0]) & (time < glitch[1])
    return {
        "time": time,
        "clk": VDD * clock_high,
        "en": VDD * (time >= enable),
        "rdy": VDD * rdy,
        "pre": VDD * (time < taken + PERIOD / 2),
    }


def test_release_alignment_finds_the_edge_that_took_rdy():
    ready, taken, step = adcmeas.release_alignment(release_record(1.3e-6), 1.0e-6, PERIOD, VDD)
    assert step == pytest.approx(0.5e-9, abs=1e-12)
    assert ready == pytest.approx(1.3e-6, abs=1e-9)
    assert taken == pytest.approx(1.75e-6, abs=1e-9)
    ready, taken, _ = adcmeas.release_alignment(release_record(1.74e-6), 1.0e-6, PERIOD, VDD)
    assert taken - ready == pytest.approx(10e-9, abs=1e-9)


def test_release_alignment_takes_the_last_rdy_edge():
    table = release_record(1.3e-6, glitch=(1.1e-6, 1.15e-6))
    ready, _, _ = adcmeas.release_alignment(table, 1.0e-6, PERIOD, VDD)
    assert ready == pytest.approx(1.3e-6, abs=1e-9)
    table = release_record(1.3e-6, glitch=(1.4e-6, 1.45e-6))
    table["rdy"][(table["time"] >= 1.3e-6) & (table["time"] < 1.4e-6)] = 0.0
    ready, _, _ = adcmeas.release_alignment(table, 1.0e-6, PERIOD, VDD)
    assert ready == pytest.approx(1.4e-6, abs=1e-9)


def test_release_alignment_times_rdy_as_the_bridge_sees_it():
    # RDY crosses VDD/2 at 1.3 us on a ramp, but the first timepoint above it is 4 ns later
    table = release_record(1.30e-6)
    table["rdy"] = np.clip((table["time"] - 1.29e-6) / 20e-9, 0.0, 1.0) * VDD
    keep = (table["time"] < 1.298e-6) | (table["time"] > 1.3035e-6)
    table = {name: values[keep] for name, values in table.items()}
    ready, taken, step = adcmeas.release_alignment(table, 1.0e-6, PERIOD, VDD)
    assert ready == pytest.approx(1.304e-6, abs=0.1e-9)
    assert taken - ready == pytest.approx(446e-9, abs=0.1e-9)
    assert step == pytest.approx(6.5e-9, abs=0.1e-9)


def test_worst_phase_adds_the_wait_that_was_spared():
    # RDY 450 ns before the edge spares 50 ns; 10 ns before it spares 490 ns
    assert adcmeas.worst_phase_wake(4.0e-6, 1.3e-6, 1.75e-6, PERIOD) == pytest.approx(4.05e-6, abs=1e-12)
    assert adcmeas.worst_phase_wake(4.0e-6, 1.74e-6, 1.75e-6, PERIOD) == pytest.approx(4.49e-6, abs=1e-12)
    # a wait of a whole period adds nothing, and the step that carried RDY over is added
    assert adcmeas.worst_phase_wake(4.0e-6, 1.25e-6, 1.75e-6, PERIOD) == pytest.approx(4.0e-6, abs=1e-12)
    assert adcmeas.worst_phase_wake(4.0e-6, 1.3e-6, 1.75e-6, PERIOD, 10e-9) == pytest.approx(4.06e-6, abs=1e-12)


def test_release_alignment_fails_without_its_events():
    table = release_record(1.3e-6)
    table["pre"][:] = VDD
    with pytest.raises(adcmeas.MeasureError, match="PRE never falls"):
        adcmeas.release_alignment(table, 1.0e-6, PERIOD, VDD)
    table = release_record(1.3e-6)
    table["rdy"][:] = 0.0
    with pytest.raises(adcmeas.MeasureError, match="RDY does not rise"):
        adcmeas.release_alignment(table, 1.0e-6, PERIOD, VDD)
    table = release_record(1.3e-6)
    table["pre"] = VDD * (table["time"] < 3.0e-6)
    with pytest.raises(adcmeas.MeasureError, match="more than a clock period"):
        adcmeas.release_alignment(table, 1.0e-6, PERIOD, VDD)
    table = release_record(1.3e-6)
    del table["clk"]
    with pytest.raises(adcmeas.MeasureError, match="no column clk"):
        adcmeas.release_alignment(table, 1.0e-6, PERIOD, VDD)


def write_record(table, path):
    names = ["time"] + [name for name in table if name != "time"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")
    return str(path)


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if not line.startswith("#"))


@pytest.fixture
def supplies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREFP", "1.2")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.6")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def wake_record(offsets):
    table = waveform([0.1] * 3, start=1.25e-6, offsets=offsets)
    record = release_record(0.6037e-6, enable=0.3e-6, stop=table["time"][-1] + 1e-9)
    for name in ("clk", "en", "rdy", "pre"):
        table[name] = np.interp(table["time"], record["time"], record[name])
    return table


def test_wake_mode_prints_the_worst_phase(tmp_path, supplies, capsys):
    # the first conversion sees 4 LSB more than its input
    path = write_record(wake_record([4 * LSB, 0, 0]), tmp_path / "conv.txt")
    assert adcmeas.main(["wake", "--data", path]) == 0
    printed = figures(capsys.readouterr().out)
    assert float(printed["first_transfer_err_lsb"]) == pytest.approx(4.0, abs=1e-3)
    # second conversion: phase 10 at 1.25 us + 6 T, CODE 6.5 T later; RDY, first seen at 0.604 us, waits 146 ns
    # for the 0.75 us edge, and 7.554 us is rounded up
    measured = 1.25e-6 + 6 * PERIOD + 6.5 * PERIOD - 0.3e-6
    assert float(printed["wake_measured_us"]) == pytest.approx(measured * 1e6, abs=1e-4)
    assert float(printed["sync_wait_us"]) == pytest.approx(0.146, abs=1e-4)
    assert printed["wake_us"] == "7.56"


# centres of codes 864, 200, 530, 90 and 973, whose decisions take +1, 0 and -1 in several phases
SPREAD = [0.4130859, -0.3650391, 0.0216797, -0.4939453, 0.5408203]


def test_transfer_estimate_of_ideal_loop_is_the_input():
    records = adcmeas.transfer_estimates(waveform(SPREAD), PERIOD, VDD)
    assert [record.vin for record in records] == pytest.approx(SPREAD, abs=1e-9)
    assert [record.estimate for record in records] == pytest.approx(SPREAD, abs=1e-9)
    assert [record.code for record in records] == [adcmeas.ideal_code(vin) for vin in SPREAD]
    assert adcmeas.transfer_error(records, SPREAD) < 1e-6


def test_transfer_estimate_carries_a_hold_gain_error():
    # a phase-1 gain of 2 (1 + 0.001) makes the estimate 1.001 vin: +0.3525 LSB at +0.4131 V, +0.4615 LSB at
    # +0.5408 V, each less than half an LSB, so the codes stay
    records = adcmeas.transfer_estimates(waveform(SPREAD, hold_error=1e-3), PERIOD, VDD)
    assert [record.estimate for record in records] == pytest.approx([1.001 * vin for vin in SPREAD], abs=1e-9)
    first = records[0]
    assert first.decisions == (1, 1, 0, -1, 0, 0, 0, 0, 1)
    assert first.code == 864
    assert (first.estimate - first.vin) / LSB == pytest.approx(0.3525, abs=1e-4)
    assert adcmeas.transfer_error(records, SPREAD) == pytest.approx(0.4615, abs=1e-4)


def test_transfer_estimate_carries_an_offset():
    offsets = [0.3 * LSB, -0.7 * LSB, 0.1 * LSB, 0.45 * LSB, -0.2 * LSB]
    records = adcmeas.transfer_estimates(waveform(SPREAD, offsets=offsets), PERIOD, VDD)
    errors = [(record.estimate - record.vin) / LSB for record in records]
    assert errors == pytest.approx([0.3, -0.7, 0.1, 0.45, -0.2], abs=1e-6)
    assert records[1].r9 == pytest.approx(512 * (SPREAD[1] - 0.7 * LSB) - VREF * 512 * sum(
        d / 2 ** k for k, d in enumerate(records[1].decisions, start=1)), abs=1e-9)


def test_transfer_estimate_fails_on_a_code_the_latches_do_not_give():
    table = waveform(SPREAD)
    time = table["time"]
    # B's upper latch cleared where it holds b of the first conversion
    table["b_hi"][(time >= 1e-6 + 6 * PERIOD) & (time < 1e-6 + 6.5 * PERIOD)] = 0.0
    with pytest.raises(adcmeas.MeasureError, match="latches give"):
        adcmeas.transfer_estimates(table, PERIOD, VDD)

    # every latch half a period late, as a read one phase early would see them
    table = waveform(SPREAD)
    shift = int(round(PERIOD / 2 / (time[1] - time[0])))
    for name in ("a_hi", "a_lo", "b_hi", "b_lo"):
        table[name] = np.concatenate([np.zeros(shift), table[name][:-shift]])
    with pytest.raises(adcmeas.MeasureError, match="latches give"):
        adcmeas.transfer_estimates(table, PERIOD, VDD)


@pytest.mark.parametrize("name", ["vout", "a_hi", "a_lo", "b_hi", "b_lo"])
def test_transfer_estimate_needs_every_column(name):
    table = waveform(SPREAD[:2])
    del table[name]
    with pytest.raises(adcmeas.MeasureError, match=f"no column {name}"):
        adcmeas.transfer_estimates(table, PERIOD, VDD)


def transfer_records(errors, levels=(0.1, -0.2)):
    return [adcmeas.Transfer(1e-6 * index, vin, adcmeas.ideal_code(vin), vin + error * LSB, (0,) * 9, 0.0, 0)
            for index, (vin, error) in enumerate(zip(levels, errors))]


def test_transfer_error_picks_the_largest_magnitude_in_either_order():
    assert adcmeas.transfer_error(transfer_records([0.3, -0.5]), [0.1, -0.2]) == pytest.approx(0.5)
    assert adcmeas.transfer_error(transfer_records([-0.5, 0.3]), [0.1, -0.2]) == pytest.approx(0.5)
    assert adcmeas.transfer_error(transfer_records([0.5, -0.3]), [0.1, -0.2]) == pytest.approx(0.5)
    assert adcmeas.transfer_error(transfer_records([-0.3, 0.5]), [0.1, -0.2]) == pytest.approx(0.5)


def test_transfer_error_leaves_out_inputs_beyond_full_scale():
    records = transfer_records([3.0, -0.4], levels=(0.62, -0.2))
    assert adcmeas.transfer_error(records, [0.62, -0.2]) == pytest.approx(0.4)
    with pytest.raises(adcmeas.MeasureError, match="within full scale"):
        adcmeas.transfer_error(records[:1], [0.62])


def test_transfer_error_needs_every_input_of_the_list():
    with pytest.raises(adcmeas.MeasureError, match="never converted"):
        adcmeas.transfer_error(transfer_records([0.1]), [0.1, -0.2])
    with pytest.raises(adcmeas.MeasureError, match="not in the input list"):
        adcmeas.transfer_error(transfer_records([0.1, 0.1]), [0.1])
    with pytest.raises(adcmeas.MeasureError, match="no conversion"):
        adcmeas.transfer_error([], [0.1])


def test_conv_mode_prints_the_transfer_error(tmp_path, supplies, capsys):
    cases = tmp_path / "cases.csv"
    cases.write_text("speed,code,vin_v\n" + "".join(f"fast,0,{vin}\n" for vin in SPREAD))
    path = write_record(waveform(SPREAD, hold_error=1e-3), tmp_path / "conv.txt")
    assert adcmeas.main(["conv", "--data", path, "--cases", str(cases)]) == 0
    output = capsys.readouterr().out
    printed = figures(output)
    assert printed["code_err_lsb"] == "0"
    assert len(printed["transfer_err_lsb"].split(".")[1]) == 3
    assert float(printed["transfer_err_lsb"]) == pytest.approx(0.4615, abs=1e-3)
    log = [line for line in output.splitlines() if line.startswith("#")]
    assert len(log) == len(SPREAD)
    assert "code= 864" in log[0] and "ideal= 864" in log[0] and "estimate=+0.413499 V" in log[0]
    assert float(log[0].split("transfer=")[1].split()[0]) == pytest.approx(0.3525, abs=1e-3)


def test_corner_tolerance():
    assert adcmeas.corner_tolerance("tt") == 1
    assert adcmeas.corner_tolerance("ss_cold") == 2
    assert adcmeas.corner_tolerance("ff_cold") == 2
    with pytest.raises(adcmeas.MeasureError, match="SIGNOFF_CORNER"):
        adcmeas.corner_tolerance(None)
    with pytest.raises(adcmeas.MeasureError, match="SIGNOFF_CORNER"):
        adcmeas.corner_tolerance("")


def test_wake_mode_counts_codes_within_the_corner_limit(tmp_path, supplies, monkeypatch, capsys):
    # 0.1 V lies 0.33 LSB above a transition, so 2 LSB more input gives a code 2 too high
    path = write_record(wake_record([2 * LSB, 0, 0]), tmp_path / "conv.txt")
    first_code = 1.25e-6 + 6.5 * PERIOD - 0.3e-6
    second_code = first_code + 6 * PERIOD

    assert adcmeas.main(["wake", "--data", path]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["code_tolerance_lsb"] == "1"
    assert float(printed["wake_measured_us"]) == pytest.approx(second_code * 1e6, abs=1e-4)
    assert float(printed["first_transfer_err_lsb"]) == pytest.approx(2.0, abs=1e-3)

    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert adcmeas.main(["wake", "--data", path]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["code_tolerance_lsb"] == "2"
    assert float(printed["wake_measured_us"]) == pytest.approx(first_code * 1e6, abs=1e-4)

    monkeypatch.delenv("SIGNOFF_CORNER")
    assert adcmeas.main(["wake", "--data", path]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_break_mode_prints_the_first_transfer_error(tmp_path, supplies, capsys):
    table, fall, rise = broken_record()
    path = write_record(table, tmp_path / "conv.txt")
    assert adcmeas.main(["break", "--data", path]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["en_fall_phase"] == "7"
    assert float(printed["first_transfer_err_lsb"]) == pytest.approx(0.0, abs=1e-3)


def test_residue_mode_needs_every_input_of_its_list(tmp_path, supplies, capsys):
    inputs = [0.5953, -0.5953, 0.1494, -0.1494]
    path = write_record(waveform(inputs), tmp_path / "conv.txt")
    cases = tmp_path / "residue.csv"
    cases.write_text("vin_v\n" + "".join(f"{vin}\n" for vin in inputs))
    assert adcmeas.main(["residue", "--data", path, "--cases", str(cases)]) == 0
    assert float(figures(capsys.readouterr().out)["err_pct"]) < 1e-6

    # the record lacks the last conversion of the list
    path = write_record(waveform(inputs[:3]), tmp_path / "short.txt")
    assert adcmeas.main(["residue", "--data", path, "--cases", str(cases)]) == 1
    assert "3 conversions in the record for 4 inputs" in capsys.readouterr().err

    # the same inputs in another order
    path = write_record(waveform([inputs[1], inputs[0]] + inputs[2:]), tmp_path / "swapped.txt")
    assert adcmeas.main(["residue", "--data", path, "--cases", str(cases)]) == 1
    assert "conversion 1 has input -0.595300 V" in capsys.readouterr().err

    cases.write_text("level\n0.5953\n")
    assert adcmeas.main(["residue", "--data", path, "--cases", str(cases)]) == 1
    assert "vin_v" in capsys.readouterr().err


def test_input_list_reads_its_order_and_one_speed(tmp_path):
    path = tmp_path / "inputs.csv"
    path.write_text("speed,code,vin_v\nfast,1,-0.5\nslow,2,0.25\nfast,3,0.125\n")
    assert adcmeas.read_levels(str(path)) == [-0.5, 0.25, 0.125]
    assert adcmeas.read_levels(str(path), "fast") == [-0.5, 0.125]
    assert adcmeas.read_levels(str(path), "slow") == [0.25]
    with pytest.raises(adcmeas.MeasureError, match="no inputs"):
        adcmeas.read_levels(str(path), "medium")
    path.write_text("speed,code,vin_v\nfast,1,minus half\n")
    with pytest.raises(adcmeas.MeasureError, match="vin_v"):
        adcmeas.read_levels(str(path))
    with pytest.raises(adcmeas.MeasureError, match="no input list"):
        adcmeas.read_levels(str(tmp_path / "absent.csv"))
