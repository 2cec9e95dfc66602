import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run_flow as flow  # noqa: E402

CORNERS = ("setup_slack slow 2.0341\nhold_slack slow 0.7545\n"
           "setup_slack fast 4.0819\nhold_slack fast -0.2005\n")

DRC = """violation type: Short
    srcs: net12 net40
    bbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer met1
violation type: Metal Spacing
    srcs: net7
    bbox = ( 3.0, 8.1 ) - ( 3.1, 8.2 ) on Layer met2
"""

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           4.6187e-06 7.4422e-07 4.9654e-10 5.3634e-06  32.9%
Clock                2.3652e-06 1.3462e-06 9.7415e-11 3.7115e-06  22.8%
----------------------------------------------------------------
Total                9.5556e-06 6.7332e-06 1.1736e-09 1.6290e-05 100.0%
                          58.7%      41.3%       0.0%
"""


def test_corner_report_keeps_each_check_and_corner_apart():
    slacks = flow.parse_corner_report(CORNERS)
    assert slacks[("setup", "slow")] == pytest.approx(2.0341)
    assert slacks[("hold", "slow")] == pytest.approx(0.7545)
    assert slacks[("setup", "fast")] == pytest.approx(4.0819)
    assert slacks[("hold", "fast")] == pytest.approx(-0.2005)


def test_corner_report_missing_garbled_or_unconstrained_fails():
    with pytest.raises(flow.FlowError, match="no hold slack for the fast"):
        flow.parse_corner_report(CORNERS.replace("hold_slack fast -0.2005\n", ""))
    with pytest.raises(flow.FlowError, match="line 2 unreadable"):
        flow.parse_corner_report(CORNERS.replace("0.7545", "nan"))
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.parse_corner_report(CORNERS.replace("4.0819", "1000000000000000019884624838656.0000"))
    with pytest.raises(flow.FlowError, match="no setup slack"):
        flow.parse_corner_report("")


def test_violations_add_drc_and_antenna():
    metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 3}
    assert flow.count_violations(metrics, DRC) == 5
    clean = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    assert flow.count_violations(clean, "") == 0


def test_violations_missing_or_disagreeing_fail():
    with pytest.raises(flow.FlowError, match="lack a violation count"):
        flow.count_violations({"detailedroute__route__drc_errors": 0}, "")
    with pytest.raises(flow.FlowError, match="lists 2 violations, the route metrics 0"):
        flow.count_violations({"detailedroute__route__drc_errors": 0,
                               "detailedroute__antenna__violating__nets": 0}, DRC)
    with pytest.raises(flow.FlowError, match="negative"):
        flow.count_violations({"detailedroute__route__drc_errors": -1,
                               "detailedroute__antenna__violating__nets": 0}, "")


def test_area_reads_cells_and_die():
    metrics = {"finish__design__instance__area__stdcell": 2626.27, "finish__design__die__area": 7709.72}
    assert flow.read_area(metrics) == (pytest.approx(2626.27), pytest.approx(7709.72))
    with pytest.raises(flow.FlowError, match="lack an area"):
        flow.read_area({"finish__design__die__area": 7709.72})


def test_power_reads_the_total_column():
    assert flow.parse_power_report(POWER) == pytest.approx(1.6290e-05)
    with pytest.raises(flow.FlowError, match="no total line"):
        flow.parse_power_report(POWER.replace("Total  ", "Sum    "))
    with pytest.raises(flow.FlowError, match="no total line"):
        flow.parse_power_report("")


def test_annotation_count():
    assert flow.parse_annotation("vcd            36\nunannotated   661\n") == 36
    with pytest.raises(flow.FlowError, match="no vcd line"):
        flow.parse_annotation("unannotated   697\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_text(tmp_path / "6_corners.rpt")
    (tmp_path / "6_report.json").write_text("{\"finish__design")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.read_json(tmp_path / "6_report.json")
