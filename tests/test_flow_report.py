import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "flow"))

import flow_report

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def slack_text(slow_setup="0.8763", fast_setup="1.7892", slow_hold="0.1474", fast_hold="0.0471"):
    return "\n".join([
        "check_setup begin", "check_setup end",
        f"corner slow setup {slow_setup}", f"corner slow hold {slow_hold}",
        f"corner fast setup {fast_setup}", f"corner fast hold {fast_hold}",
        "max slew violations 0", "max capacitance violations 0", "antenna violations 0", ""])


def test_routing_count_is_the_last_one_printed():
    assert flow_report.route_violations("Number of violations = 12.\nNumber of violations = 0.\n") == 0
    with pytest.raises(flow_report.FlowError):
        flow_report.route_violations("no count here\n")


def test_slack_is_the_worst_corner_in_either_order():
    assert flow_report.slacks(slack_text("0.5", "0.9"), "setup") == 0.5
    assert flow_report.slacks(slack_text("0.9", "0.5"), "setup") == 0.5
    assert flow_report.slacks(slack_text(slow_hold="-0.02"), "hold") == -0.02


def test_a_missing_or_garbled_slack_fails():
    with pytest.raises(flow_report.FlowError):
        flow_report.slacks(slack_text(slow_setup="INF?"), "setup")
    with pytest.raises(flow_report.FlowError):
        flow_report.slacks(slack_text().replace("corner fast hold 0.0471\n", ""), "hold")


def test_violations_add_up_every_kind():
    text = slack_text().replace("antenna violations 0", "antenna violations 2")
    text = text.replace("check_setup end", "Warning: There is 1 unconstrained endpoint.\ncheck_setup end")
    counts, setup, hold = flow_report.figures("Number of violations = 3.\n", text, '{"finish__timing__drv__max_fanout": 1}')
    assert counts == {"routing": 3, "max fanout": 1, "max slew": 0, "max capacitance": 0, "antenna": 2, "check_setup": 1}
    assert (setup, hold) == (0.8763, 0.0471)


def test_missing_metrics_fail():
    with pytest.raises(flow_report.FlowError):
        flow_report.fanout_violations("{}")
    with pytest.raises(flow_report.FlowError):
        flow_report.fanout_violations("not json")
