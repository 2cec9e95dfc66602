import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wake_sweep  # noqa: E402


def write_run(root, corner, delay, log):
    folder = root / "spec" / "wake" / f"{corner}_en_delay_{delay}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner[:2]}, 1.62 V, -40 C, res high, cap high\n.param en_delay={delay}\n.param en_delay=0\n"
                                   f".param en_delay={delay}\n")
    (folder / "post.log").write_text(log)


def test_collect_reads_each_run(tmp_path):
    write_run(tmp_path, "tt", "62.5n", "# t= 1 us\nrdy_us = 0.3643\nsync_wait_us = 0.3858\n"
              "wake_measured_us = 4.2512\nwake_us = 4.37\n")
    write_run(tmp_path, "ss_cold", "0n", "sync_wait_us = 0.0100\nwake_measured_us = 4.1300\nwake_us = 4.62\n")
    runs = wake_sweep.collect(str(tmp_path))
    assert set(runs) == {("tt", 62.5e-9), ("ss_cold", 0.0)}
    assert runs[("tt", 62.5e-9)]["sync_wait_us"] == pytest.approx(0.3858)
    assert runs[("ss_cold", 0.0)]["wake_us"] == pytest.approx(4.62)
    wake_sweep.check_runs(runs, ["tt"], [62.5e-9])


def test_missing_or_garbled_run_fails(tmp_path):
    write_run(tmp_path, "tt", "0n", "adcmeas: no column pre\n")
    with pytest.raises(wake_sweep.SweepError, match="tt at en_delay=0n"):
        wake_sweep.check_runs(wake_sweep.collect(str(tmp_path)), ["tt"], [0.0])
    with pytest.raises(wake_sweep.SweepError, match="ss_hot at en_delay=62.5n"):
        wake_sweep.check_runs(wake_sweep.collect(str(tmp_path)), ["ss_hot"], [62.5e-9])
    write_run(tmp_path, "ss_hot", "0n", "wake_us = 4.x\n")
    with pytest.raises(wake_sweep.SweepError, match="not a number"):
        wake_sweep.collect(str(tmp_path))
    (tmp_path / "spec" / "wake" / "ss_hot_en_delay_0n" / "post.log").unlink()
    with pytest.raises(wake_sweep.SweepError, match="no .*post.log"):
        wake_sweep.collect(str(tmp_path))


def test_fine_delays_straddle_the_step():
    # RDY waits 200 ns at zero delay, so EN 200 ns later puts RDY on the edge
    assert wake_sweep.fine_delays(200e-9) == pytest.approx([195e-9, 197.5e-9, 199e-9, 201e-9, 202.5e-9, 205e-9])
    # and the points wrap around the period
    assert wake_sweep.fine_delays(2e-9) == pytest.approx([1e-9, 3e-9, 4.5e-9, 7e-9, 497e-9, 499.5e-9])
    assert wake_sweep.fine_delays(200e-9, wake_sweep.PAST) == pytest.approx([207.5e-9, 210e-9, 215e-9, 220e-9])


def test_summary_takes_the_worst_in_either_order():
    for first, second in ((4.20, 4.61), (4.61, 4.20)):
        runs = {
            ("tt", 0.0): {"wake_measured_us": 4.25, "wake_us": 4.62},
            ("tt", 100e-9): {"wake_measured_us": first, "wake_us": 4.62},
            ("tt", 200e-9): {"wake_measured_us": second, "wake_us": 4.63},
        }
        result = wake_sweep.summary("tt", runs)
        assert result["worst"] == pytest.approx(4.61)
        assert result["worst_delay"] == pytest.approx(100e-9 if first > second else 200e-9)
        assert result["bench"] == pytest.approx(4.62)
        assert result["spread"] == pytest.approx(0.01)


def test_summary_needs_the_bench_run():
    with pytest.raises(wake_sweep.SweepError, match="zero delay"):
        wake_sweep.summary("tt", {("tt", 100e-9): {"wake_measured_us": 4.2, "wake_us": 4.6}})
