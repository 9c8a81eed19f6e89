import pytest

from thinstep import flow


def section(corner, delay, *rows):
    lines = [f"corner {corner} {delay}", "Group                                    Slack",
             "----------------------------------------------"]
    lines += [f"{group:<40}{slack:>7.4f}" for group, slack in rows]
    return "\n".join(lines) + "\n\n"


def report(slow_setup, slow_hold, fast_setup, fast_hold):
    return (section("slow", "max", ("clk", slow_setup)) + section("slow", "min", ("clk", slow_hold))
            + section("fast", "max", ("clk", fast_setup)) + section("fast", "min", ("clk", fast_hold)))


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 28 violations.
[INFO DRT-0199]   Number of violations = 31.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""


# SLACK
def test_known_slack():
    assert flow.worst_slack(report(7.3949, 0.3875, 8.2386, 0.1347)) == (7.3949, 0.1347)


def test_worst_corner_in_both_orders():
    assert flow.worst_slack(report(2.5, 0.6, 4.0, 0.3)) == (2.5, 0.3)
    assert flow.worst_slack(report(4.0, 0.3, 2.5, 0.6)) == (2.5, 0.3)


def test_worst_group_in_both_orders():
    text = section("slow", "max", ("clk", 3.0), ("asynchronous", 1.5)) + section("slow", "min", ("clk", 0.2))
    text += section("fast", "max", ("asynchronous", 1.5), ("clk", 3.0)) + section("fast", "min", ("clk", 0.4))
    assert flow.worst_slack(text) == (1.5, 0.2)


def test_negative_slack_kept():
    assert flow.worst_slack(report(-0.4321, 0.2, 1.0, -0.0625)) == (-0.4321, -0.0625)


def test_missing_corner_fails():
    text = section("slow", "max", ("clk", 7.0)) + section("slow", "min", ("clk", 0.3))
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slack(text)


def test_missing_check_fails():
    text = report(7.0, 0.3, 8.0, 0.1).replace("corner fast min", "corner typ min")
    with pytest.raises(flow.FlowError, match="hold slack for the fast"):
        flow.worst_slack(text)


def test_corner_without_paths_fails():
    text = report(7.0, 0.3, 8.0, 0.1) + "corner slow max\nNo paths found.\n"
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text)
    empty = section("slow", "max") + section("slow", "min", ("clk", 0.3)) + section("fast", "max", ("clk", 8.0))
    with pytest.raises(flow.FlowError, match="setup slack for the slow"):
        flow.worst_slack(empty + section("fast", "min", ("clk", 0.1)))


def test_garbled_report_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.worst_slack(report(7.0, 0.3, 8.0, 0.1).replace("7.0000", "7,0000"))
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.worst_slack("clk 7.0000\n" + report(7.0, 0.3, 8.0, 0.1))
    with pytest.raises(flow.FlowError):
        flow.worst_slack("")


# ROUTING
def test_last_violation_count():
    assert flow.route_violations(ROUTE_LOG) == 3
    assert flow.route_violations(ROUTE_LOG.replace("= 3.", "= 0.")) == 0


def test_missing_violation_count_fails():
    with pytest.raises(flow.FlowError, match="violations"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG.replace("= 31.", "= many.").replace("= 3.", "= few."))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "6_corner_slack.rpt")
