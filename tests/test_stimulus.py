import csv
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import stimulus  # noqa: E402


def test_levels_hold_between_changes():
    points = stimulus.pwl_points([0.1, -0.2, 0.3], 3.75e-6, 3e-6)
    assert points[0] == (0.0, 0.1)
    assert points[1] == (3.75e-6, 0.1)
    assert points[2] == (3.75e-6 + stimulus.EDGE, -0.2)
    assert points[3] == (6.75e-6, -0.2)
    assert points[4] == (6.75e-6 + stimulus.EDGE, 0.3)


def test_sources_are_differential_about_vcm():
    lines = stimulus.source_lines("in", [0.25, -0.5], 1e-6, 3e-6)
    positive = next(line for line in lines if line.startswith("vinp "))
    negative = next(line for line in lines if line.startswith("vinn "))
    assert "{vcm+0.125000000}" in positive and "{vcm-0.250000000}" in positive
    assert "{vcm-0.125000000}" in negative and "{vcm+0.250000000}" in negative


def test_each_dc_input_follows_one_far_from_it():
    path = os.path.join(os.path.dirname(__file__), "cases", "dc_inputs.csv")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    for speed, count in (("fast", 16), ("slow", 8)):
        mine = [row for row in rows if row["speed"] == speed]
        assert len(mine) == count
        for row in mine:
            # every input lies within a tenth of an LSB of its code's centre
            centre = ((int(row["code"]) + 0.5) / 512 - 1) * 0.6
            assert abs(float(row["vin_v"]) - centre) < 0.1 * 1.2 / 1024
        levels = [float(row["vin_v"]) for row in mine]
        assert min(abs(second - first) for first, second in zip(levels, levels[1:])) > 0.25
