import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import sequencer_bench  # noqa: E402

BENCH_FIGURES = ["conversions", "samples", "broken", "codes_checked", "failures"]
FINISH = "tests/rtl/sequencer_bench.sv:192: $finish called at 6802700000 (1ps)\n"


def bench_log(failures=0, extra=""):
    lines = [f"FAIL at {index}.0 ns: vin 0.1 gave code 600, expected 597" for index in range(failures)]
    figures = ["conversions = 20", "samples = 24", "broken = 3", "codes_checked = 21", f"failures = {failures}"]
    return "\n".join(lines + figures) + "\n" + extra + FINISH


def test_parse_reads_figures_and_failures():
    figures, failures = sequencer_bench.parse_log(bench_log(2), BENCH_FIGURES)
    assert figures == {"conversions": 20, "samples": 24, "broken": 3, "codes_checked": 21, "failures": 2}
    assert len(failures) == 2 and failures[0].startswith("FAIL at 0.0 ns")


@pytest.mark.parametrize("text, message", [
    (bench_log(0, "VCD warning: something\n"), "unparsed line"),
    (bench_log(0, "failures = 1.5\n"), "unparsed line"),
    (bench_log(0, "failures = 0\n"), "printed twice"),
    (bench_log(0, "mystery = 4\n"), "unexpected figure"),
    (bench_log(0).replace("codes_checked = 21\n", ""), "no codes_checked"),
    (bench_log(0).replace(FINISH, ""), "did not reach"),
    (bench_log(0) + "failures = 0\n", "after \\$finish"),
    (bench_log(2).replace("failures = 2", "failures = 1"), "2 FAIL lines"),
    ("", "did not reach"),
])
def test_parse_rejects_garbled_logs(text, message):
    with pytest.raises(sequencer_bench.BenchError, match=message):
        sequencer_bench.parse_log(text, BENCH_FIGURES)


def test_combine_adds_failures_and_takes_unknowns_from_reset():
    bench = {"failures": 3, "codes_checked": 2098}
    reset = {"failures": 5, "unknown_outputs": 7, "reads": 52}
    assert sequencer_bench.combine(bench, reset) == {"failures": 8, "unknown_outputs": 7, "codes_checked": 2098,
                                                     "reset_reads": 52}
    bench["failures"], reset["failures"] = 5, 3
    assert sequencer_bench.combine(bench, reset)["failures"] == 8


def copy_project(target):
    for folder in ["rtl", "model", "scripts", os.path.join("tests", "rtl"), os.path.join("tests", "faults")]:
        shutil.copytree(os.path.join(ROOT, folder), os.path.join(target, folder))
    os.makedirs(os.path.join(target, "tests", "cases"))
    shutil.copy(os.path.join(ROOT, sequencer_bench.PARAMS), os.path.join(target, sequencer_bench.PARAMS))


def run_copy(target):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "scripts/sequencer_bench.py"], cwd=target, capture_output=True,
                          text=True, env=environment)


def figures_of(stdout):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in stdout.splitlines()}


def test_clean_sequencer_passes(tmp_path):
    copy_project(tmp_path)
    result = run_copy(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0
    assert figures["codes_checked"] > 2048


def test_planted_fault_is_caught(tmp_path):
    copy_project(tmp_path)
    with open(tmp_path / "tests" / "faults" / "sequencer_minus_weight.patch") as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, stdin=patch, check=True)
    result = run_copy(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["failures"] > 100


def test_missing_or_broken_source_fails(tmp_path):
    copy_project(tmp_path)
    os.remove(tmp_path / sequencer_bench.PARAMS)
    result = run_copy(tmp_path)
    assert result.returncode != 0 and "missing" in result.stderr and result.stdout == ""

    shutil.copy(os.path.join(ROOT, sequencer_bench.PARAMS), tmp_path / sequencer_bench.PARAMS)
    with open(tmp_path / "rtl" / "sequencer.sv", "a") as source:
        source.write("module broken (\n")
    result = run_copy(tmp_path)
    assert result.returncode != 0 and "iverilog" in result.stderr and result.stdout == ""


def test_garbled_model_parameters_fail(tmp_path):
    copy_project(tmp_path)
    with open(tmp_path / sequencer_bench.PARAMS, "a") as params:
        params.write("tau\n")
    result = run_copy(tmp_path)
    assert result.returncode != 0 and "vvp" in result.stderr and result.stdout == ""
