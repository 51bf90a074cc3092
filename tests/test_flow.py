import pytest

from dartherm import flow


def timing_report(path, setup, hold):
    path.write_text("\n".join([
        "Startpoint: dem_fix (input port clocked by clk)",
        "                                     0.295   slack (MET)",
        "",
        f"worst slack max {setup}",
        f"worst slack min {hold}",
        "",
    ]))
    return path


def test_worst_slack_over_both_orders_of_corners(tmp_path):
    slow = timing_report(tmp_path / "slow.log", "48.5674", "0.2945")
    fast = timing_report(tmp_path / "fast.log", "49.3880", "-0.0310")
    assert flow.corner_slacks([slow, fast]) == (48.5674, -0.031)
    assert flow.corner_slacks([fast, slow]) == (48.5674, -0.031)


def test_missing_report_fails(tmp_path):
    slow = timing_report(tmp_path / "slow.log", "48.5674", "0.2945")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks([slow, tmp_path / "fast.log"])
    with pytest.raises(flow.FlowError):
        flow.corner_slacks([])


@pytest.mark.parametrize("setup, hold", [("48.5674", "nan"), ("INF", "0.1"), ("48.5?", "0.1"), ("", "0.1")])
def test_garbled_report_fails(tmp_path, setup, hold):
    report = timing_report(tmp_path / "slow.log", setup, hold)
    with pytest.raises(flow.FlowError):
        flow.corner_slacks([report])


def test_report_without_slack_fails(tmp_path):
    report = tmp_path / "slow.log"
    report.write_text("Error: read_sdc failed\n")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks([report])
    doubled = timing_report(tmp_path / "fast.log", "1.0", "0.1")
    doubled.write_text(doubled.read_text() + "worst slack max 2.0\n")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks([doubled])


def test_route_violations_agree_with_log(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    log = tmp_path / "5_2_route.log"
    report.write_text("violation type: Short\n\tsrcs: net1 net2\n"
                      "violation type: Metal Spacing\n\tsrcs: net3 net4\n")
    log.write_text("[INFO DRT-0199]   Number of violations = 64.\n[INFO DRT-0199]   Number of violations = 2.\n")
    assert flow.route_violations(report, log) == 2
    report.write_text("")
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.route_violations(report, log) == 0


def test_route_report_missing_or_garbled_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)
    report.write_text("binary garbage\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)
    report.write_text("")
    log.write_text("[INFO DRT-0199]   Number of violations = 3.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)
