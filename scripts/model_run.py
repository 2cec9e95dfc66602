#!/usr/bin/env python3
"""Block runs on the extracted core, the real-number model's parameters from them, and the model's ramp, the 16
fast DC inputs on the transistors against the model, and a coherent sine."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adcmeas  # noqa: E402
import linearity  # noqa: E402
import model_params  # noqa: E402
import stimulus  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = {"fast": 500e-9, "slow": 4e-6}
STEP_INPUTS = "tests/cases/model_step_inputs.csv"
DC_INPUTS = "tests/cases/dc_inputs.csv"
IDEAL_PARAMS = "tests/cases/model_ideal.params"
POINTS_PER_CODE = 16

# simulations run side by side in one command; signoff counts a command bench as one core, so one by default
JOBS = int(os.environ.get("MODEL_RUN_JOBS", "1"))

# blocks that signoff hands over in $SIGNOFF_NETLIST, so a deck's own copies are left out
CELLS = ["core", "ota", "cap_array", "comparator", "thresholds", "bias", "clock_phases"]

# lines of an ngspice log that make its results worthless
SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"interrupted due to error|Timestep too small|no such command|is not a valid .* line|"
                         r"^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                         r"^Too (few|many) parameters for subcircuit", re.M)


class RunError(Exception):
    pass


# Decks

def deck_lines(path, changes=None):
    """The deck with $ROOT filled in and the project's own includes read in, less those of the listed cells.
    changes maps a piece of the deck's own text to what stands in its place; each must occur exactly once."""
    with open(path) as handle:
        text = handle.read()
    for old, new in (changes or {}).items():
        if text.count(old) != 1:
            raise RunError(f"{path}: '{old}' occurs {text.count(old)} times, not once")
        text = text.replace(old, new)
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", ROOT, text)
    lines = []
    for line in text.split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and match[1].startswith(ROOT + os.sep):
            name = os.path.relpath(match[1], ROOT)
            if name in [f"circuits/{cell}.sp" for cell in CELLS]:
                continue
            if not os.path.isfile(match[1]):
                raise RunError(f"{path} includes {name}, which is missing")
            lines += [one for one in deck_lines(match[1]) if one.strip().lower() != ".end"]
        else:
            lines.append(line)
    return lines


def write_deck(source, folder, name, header, netlist, changes=None):
    lines = deck_lines(os.path.join(ROOT, source), changes)
    text = [lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    return path


def simulate(deck, folder):
    """Run one deck in batch mode; any error line or a non-zero exit fails. Returns (log text, CPU seconds)."""
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log, errors="replace") as handle:
        text = handle.read()
    errors = [match.group(0).strip() for match in SPICE_ERROR.finditer(text)]
    if process.returncode != 0 or errors:
        raise RunError(f"{os.path.basename(deck)}: {errors[0] if errors else f'exit code {process.returncode}'}; "
                       f"see {log}")
    return text, usage.ru_utime + usage.ru_stime


def write_inputs(path, levels):
    lines = ["* differential input steps, midway between two sampling instants"]
    lines += stimulus.source_lines("in", levels, stimulus.FIRST_SAMPLE["fast"] + 3 * PERIOD["fast"],
                                   6 * PERIOD["fast"])[1:]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def conversion_decks(folder, header, netlist, levels, parts=2):
    """conv_fast's deck cut into runs of a few inputs each, so that no one run is long. The inputs keep their
    timing within each run, and each run starts from power-up as conv_fast does."""
    size = -(-len(levels) // parts)
    decks = []
    for part in range(parts):
        chunk = levels[part * size:(part + 1) * size]
        if not chunk:
            continue
        number = part + 1
        write_inputs(os.path.join(folder, f"vin_fast_{number}.inc"), chunk)
        changes = {"$ROOT/build/benches/vin_fast.inc": f"vin_fast_{number}.inc",
                   "2.75u + 16 * 3u": f"2.75u + {len(chunk)} * 3u",
                   "rise=16": f"rise={len(chunk)}",
                   "wrdata conv.txt": f"wrdata conv_{number}.txt"}
        decks.append((f"conv_{number}.txt",
                      write_deck("benches/conv_fast.sp", folder, f"conv_fast_{number}", header, netlist, changes)))
    return decks


# Block runs and parameters

def block_runs(folder, header, netlist, pool):
    decks = {name: write_deck(f"benches/model_{name}.sp", folder, f"model_{name}", header, netlist)
             for name in ("gain", "comparators", "step")}
    write_inputs(os.path.join(folder, "vin_step.inc"), adcmeas.read_levels(os.path.join(ROOT, STEP_INPUTS)))
    return {name: pool.submit(simulate, deck, folder) for name, deck in decks.items()}


def extract(folder, runs, vdd, vref, corner):
    period = PERIOD["fast"]
    gain_text, _ = runs["gain"].result()
    aol = model_params.gain_levels(gain_text)
    runs["comparators"].result()
    trips = model_params.trip_points(adcmeas.read_table(os.path.join(folder, "comparators.txt")), vdd)
    runs["step"].result()
    table = adcmeas.read_table(os.path.join(folder, "step.txt"))
    phases = model_params.fitted(model_params.hold_phases(table, period, vdd))

    values = {"vref": vref, "memory": 0.0, "beta": model_params.BETA}
    values["dead_time"] = model_params.dead_time(phases, period)
    values["tau"], values["slew"] = model_params.settling(table, phases)
    values.update(trips)
    misfit = 0.0
    for array in ("a", "b"):
        found, worst = model_params.fit_array(phases, array, values, aol, period)
        values.update(found)
        misfit = max(misfit, worst)
    path = os.path.join(folder, "model.params")
    model_params.write_params(path, values, aol, f"block runs on the extracted core at {corner}, 333 kS/s")
    unlike = sum(decision_from(phase.sample, phase.number, values) != phase.decision for phase in phases)

    print(f"# parameters in {path}")
    for level, db in aol:
        print(f"# aol {level:+.3f} V {db:.2f} dB")
    print(f"tau_ns = {values['tau'] * 1e9:.3f}")
    print(f"slew_v_per_us = {values['slew'] * 1e-6:.2f}")
    print(f"dead_time_ns = {values['dead_time'] * 1e9:.3f}")
    for array in ("a", "b"):
        print(f"ratio_{array}_err_pct = {(values[f'ratio_{array}'] / 2 - 1) * 100:.4f}")
        print(f"dac_{array}_err_pct = {(values[f'dac_{array}'] - 1) * 100:.4f}")
        print(f"offset_{array}_mv = {values[f'offset_{array}'] * 1e3:.4f}")
    print(f"ratio_in_err_pct = {(values['ratio_in'] / 2 - 1) * 100:.4f}")
    print(f"offset_in_mv = {values['offset_in'] * 1e3:.4f}")
    for name in ("th_a_hi", "th_a_lo", "th_b_hi", "th_b_lo", "th_b_zero"):
        print(f"{name}_mv = {values[name] * 1e3:.2f}")
    print(f"comparator_delay_ns = {values['comparator_delay'] * 1e9:.3f}")
    print(f"fit_misfit_mv = {misfit * 1e3:.4f}")
    # decisions of the transistor run that the comparator bench's trip points would have made otherwise
    print(f"decisions_unlike_trips = {unlike}")
    return path


def decision_from(sample, number, values):
    upper, lower = (values["th_a_hi"], values["th_a_lo"]) if number % 2 else (values["th_b_hi"], values["th_b_lo"])
    return 1 if sample > upper else (0 if sample > lower else -1)


# The model

def run_model(folder, params, levels, speed, name):
    """(codes, input estimates in volts) of the model with the sequencer, one conversion for each input level."""
    inputs = os.path.join(folder, f"{name}_inputs.txt")
    codes = os.path.join(folder, f"{name}_codes.txt")
    with open(inputs, "w") as handle:
        handle.write("\n".join(f"{level:.9f}" for level in levels) + "\n")
    if os.path.exists(codes):
        os.remove(codes)
    binary = os.path.join(folder, f"{name}.vvp")
    sources = [os.path.join(ROOT, path) for path in ("rtl/sequencer.sv", "model/cyclic_adc_model.sv",
                                                     "model/model_bench.sv")]
    overrides = [f'-Pmodel_bench.PARAMS="{params}"', f'-Pmodel_bench.INPUTS="{inputs}"',
                 f'-Pmodel_bench.CODES="{codes}"', f"-Pmodel_bench.PERIOD={PERIOD[speed] * 1e9:.1f}"]
    for command in (["iverilog", "-g2012", "-s", "model_bench", "-o", binary, *overrides, *sources],
                    ["vvp", "-n", binary]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
            raise RunError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return read_model_output(codes, len(levels))


def read_model_output(path, count):
    """(codes, estimates) from the model bench's lines of 'code estimate_v'; anything else fails."""
    if not os.path.isfile(path):
        raise RunError(f"no model output {path}")
    codes, estimates = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 2:
                raise RunError(f"{path}:{number}: not 'code estimate_v'")
            try:
                codes.append(int(fields[0]))
                estimates.append(float(fields[1]))
            except ValueError:
                raise RunError(f"{path}:{number}: not 'code estimate_v'")
            if not np.isfinite(estimates[-1]):
                raise RunError(f"{path}:{number}: the estimate is not a number")
    if len(codes) != count:
        raise RunError(f"{path}: {len(codes)} codes for {count} inputs")
    return codes, estimates


def ramp(folder, params, vref, speed):
    levels = linearity.ramp_inputs(vref, POINTS_PER_CODE)
    codes, _ = run_model(folder, params, levels, speed, f"ramp_{speed}")
    inl, dnl = linearity.inl_dnl(linearity.transitions(levels, codes))
    path = os.path.join(folder, f"linearity_{speed}.csv")
    with open(path, "w") as handle:
        handle.write("code,inl_lsb,dnl_lsb\n")
        for code in range(1, len(inl) + 1):
            handle.write(f"{code},{inl[code - 1]:.5f},{dnl[code - 1] if code <= len(dnl) else float('nan'):.5f}\n")
    print(f"# INL against the line through the first and last transitions, {POINTS_PER_CODE} inputs a code; "
          f"curves in {path}")
    return abs(linearity.worst(inl)), abs(linearity.worst(dnl))


# Commands

def environment_values():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError):
        raise RunError("SIGNOFF_DIR, _HEADER, _NETLIST, _VDD, _VREFP, _VREFN and _CORNER must be set")
    return folder, header, netlist, vdd, vref, corner


def command_ramp():
    folder, header, netlist, vdd, vref, corner = environment_values()
    started = time.time()
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        runs = block_runs(folder, header, netlist, pool)
        params = extract(folder, runs, vdd, vref, corner)
    report_cpu(runs, started)
    inl, dnl = ramp(folder, params, vref, "fast")
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")


def command_conv():
    """The 16 fast inputs once on the transistors, the block runs, and the model with its fitted and its ideal
    parameters on the same inputs."""
    folder, header, netlist, vdd, vref, corner = environment_values()
    period = PERIOD["fast"]
    lsb = 2 * vref / 1024
    started = time.time()
    cases = adcmeas.read_levels(os.path.join(ROOT, DC_INPUTS), "fast")
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        decks = conversion_decks(folder, header, netlist, cases)
        conversions = {f"conversion {number}": pool.submit(simulate, deck, folder)
                       for number, (_, deck) in enumerate(decks, 1)}
        runs = block_runs(folder, header, netlist, pool)
        params = extract(folder, runs, vdd, vref, corner)
        model_codes, model_estimates = run_model(folder, params, cases, "fast", "conv")
        _, ideal_estimates = run_model(folder, os.path.join(ROOT, IDEAL_PARAMS), cases, "fast", "conv_ideal")
        for conversion in conversions.values():
            conversion.result()
    runs.update(conversions)
    report_cpu(runs, started)

    records, residues = [], []
    for data, _ in decks:
        table = adcmeas.read_table(os.path.join(folder, data))
        records += adcmeas.transfer_estimates(table, period, vdd, vref)
        residues += adcmeas.residue_phases(table, period, vdd, vref)
    code_error = adcmeas.code_error([(record.sample, record.vin, record.code) for record in records], cases, vref)
    transfer_error = adcmeas.transfer_error(records, cases, vref)
    transistor = per_input(records, cases)
    transistor_codes = [record.code for record in transistor]
    transistor_estimates = [record.estimate for record in transistor]
    values, aol = model_params.read_params(params)
    misfit = model_params.misfit(model_params.phases_from_residues(residues, vref), values, aol, period)

    print("# input, codes (transistors, model, ideal), estimates (transistors, model) and their errors in LSB")
    for level, first, second, one, other in zip(cases, transistor_codes, model_codes, transistor_estimates,
                                                model_estimates):
        print(f"# vin={level:+.6f} V transistor={first:4d} model={second:4d} ideal={adcmeas.ideal_code(level, vref):4d}"
              f" estimate transistor={one:+.6f} V ({(one - level) / lsb:+.3f}) model={other:+.6f} V "
              f"({(other - level) / lsb:+.3f})")
    print("# transistor codes " + " ".join(map(str, transistor_codes)))
    print("# model codes " + " ".join(map(str, model_codes)))
    print("# transistor estimates (V) " + " ".join(f"{value:+.6f}" for value in transistor_estimates))
    print("# model estimates (V) " + " ".join(f"{value:+.6f}" for value in model_estimates))
    print(f"code_err_lsb = {code_error}")
    print(f"transfer_err_lsb = {transfer_error:.4f}")
    print(f"code_diff_lsb = {code_difference(transistor_codes, model_codes)}")
    print(f"fine_diff_lsb = {fine_difference(transistor_estimates, model_estimates, lsb):.4f}")
    print(f"ideal_fine_diff_lsb = {fine_difference(transistor_estimates, ideal_estimates, lsb):.4f}")
    # residues of every phase of the 16 conversions, which the fit did not see
    print(f"misfit_mv = {misfit * 1e3:.4f}")


def per_input(records, cases):
    """The first conversion of each input, in the order of the input list; every input must be converted."""
    found = {}
    for record in records:
        matched = [index for index, vin in enumerate(cases) if abs(vin - record.vin) < 1e-5]
        if not matched:
            raise RunError(f"converted input {record.vin:.6f} V is not in the input list")
        found.setdefault(matched[0], record)
    missing = [cases[index] for index in range(len(cases)) if index not in found]
    if missing:
        raise RunError(f"inputs never converted on transistors: {missing}")
    return [found[index] for index in range(len(cases))]


def fine_difference(first, second, lsb):
    """Largest magnitude of the difference between two lists of input estimates of the same inputs, in LSB."""
    if len(first) != len(second) or not first:
        raise RunError("the estimate lists differ in length or are empty")
    differences = np.abs(np.asarray(first, dtype=float) - np.asarray(second, dtype=float))
    if not np.all(np.isfinite(differences)):
        raise RunError("an estimate is not a number")
    return float(differences.max()) / lsb


def code_difference(first, second):
    """Largest absolute difference between two code lists of the same inputs."""
    if len(first) != len(second) or not first:
        raise RunError("the code lists differ in length or are empty")
    return max(abs(one - other) for one, other in zip(first, second))


def report_cpu(runs, started):
    for name, run in runs.items():
        print(f"# {name}: {run.result()[1]:.1f} s of CPU")
    print(f"# wall time of the simulations {time.time() - started:.0f} s")


def command_sine(params, noise_lsb, powers, vref, seed):
    """Coherent sine at both speeds with seeded input-referred noise; SNDR, ENOB and the figure of merit."""
    folder = os.path.dirname(os.path.abspath(params))
    count, cycles = 4096, 127
    lsb = 2 * vref / 1024
    print(f"# estimate from the model ({params}) with {noise_lsb} LSB rms of input noise from the .noise bench, "
          f"{count} samples, {cycles} cycles, -0.1 dBFS")
    print(f"# supply power {powers['fast']} uW at 333 kS/s and {powers['slow']} uW at 41.7 kS/s; the slow speed uses "
          "the same parameters, since its bias and its phases scale together")
    for speed in ("fast", "slow"):
        generator = np.random.default_rng(seed)
        levels = linearity.sine_inputs(vref, 10 ** (-0.1 / 20), cycles, count)
        levels = levels + generator.normal(0.0, noise_lsb * lsb, count)
        codes, _ = run_model(folder, os.path.abspath(params), levels, speed, f"sine_{speed}")
        sndr = linearity.sndr_db(codes, cycles)
        bits = linearity.enob(sndr)
        rate = 1 / (6 * PERIOD[speed])
        merit = powers[speed] * 1e-6 / (2 ** bits * rate)
        print(f"sndr_{speed}_db = {sndr:.2f}")
        print(f"enob_{speed}_bits = {bits:.3f}")
        print(f"fom_{speed}_fj = {merit * 1e15:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["ramp", "conv", "sine"])
    parser.add_argument("--params", help="parameter file of a model run (sine)")
    parser.add_argument("--noise-lsb", type=float, default=0.18, help="input-referred noise, LSB rms (sine)")
    # power bench figures of the CI run of commit fbd6882
    parser.add_argument("--power-fast-uw", type=float, default=275.8)
    parser.add_argument("--power-slow-uw", type=float, default=44.2)
    parser.add_argument("--vref", type=float, default=0.6)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        if args.mode == "ramp":
            command_ramp()
        elif args.mode == "conv":
            command_conv()
        else:
            if not args.params or not os.path.isfile(args.params):
                raise RunError(f"no parameter file {args.params}")
            model_params.read_params(args.params)
            command_sine(args.params, args.noise_lsb, {"fast": args.power_fast_uw, "slow": args.power_slow_uw},
                         args.vref, args.seed)
    except (RunError, model_params.ParamError, linearity.LinearityError, adcmeas.MeasureError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
