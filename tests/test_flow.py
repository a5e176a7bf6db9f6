# ==============================================================================
# test_flow.py           flow report and slack parsing
# ==============================================================================
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))

from run import (DRV_KEYS, ROUTE_KEYS, SIZE_KEYS, FlowError, parse_slack,  # noqa: E402
                 read_metrics, violation_figures, worst_slack)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def slack_case(name):
    with open(case(name)) as stream:
        return parse_slack(stream.read())


# ------------------------------------------------------------------------------
# Metrics
# ------------------------------------------------------------------------------

def test_size_figures():
    size = read_metrics(case("flow_6_report.json"), SIZE_KEYS)
    assert size["core_area_um2"] == pytest.approx(28660.3)
    assert size["die_area_um2"] == pytest.approx(45173.3)
    assert size["design_area_um2"] == pytest.approx(14061.6)
    assert size["instance_count"] == 791
    assert size["sequential_count"] == 136
    assert size["flow_hold_slack_ns"] == pytest.approx(0.0569523)


def test_violations_sum_every_part():
    route = read_metrics(case("flow_5_2_route.json"), ROUTE_KEYS)
    drv = read_metrics(case("flow_6_report.json"), DRV_KEYS)
    figures = violation_figures(route, drv)
    assert figures["route_drc_errors"] == 3
    assert figures["antenna_nets"] == 1
    assert figures["antenna_pins"] == 4
    assert figures["max_slew_violations"] == 2
    assert figures["max_cap_violations"] == 0
    assert figures["max_fanout_violations"] == 1
    assert figures["violations"] == 11


def test_garbled_report_fails():
    with pytest.raises(FlowError, match="not JSON"):
        read_metrics(case("flow_6_report_garbled.json"), SIZE_KEYS)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        read_metrics(tmp_path / "6_report.json", SIZE_KEYS)


def test_missing_key_fails(tmp_path):
    data = json.load(open(case("flow_5_2_route.json")))
    del data["detailedroute__antenna__violating__pins"]
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FlowError, match="violating__pins"):
        read_metrics(path, ROUTE_KEYS)


def test_text_value_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({key: "N/A" for key in ROUTE_KEYS.values()}))
    with pytest.raises(FlowError, match="not a number"):
        read_metrics(path, ROUTE_KEYS)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slow_corner_worse():
    slack = slack_case("flow_slack_slow_worse.txt")
    assert slack[("slow", "setup")] == pytest.approx(-0.125)
    assert slack[("fast", "hold")] == pytest.approx(0.060)
    assert worst_slack(slack, "setup") == pytest.approx(-0.125)
    assert worst_slack(slack, "hold") == pytest.approx(0.015)


def test_fast_corner_worse():
    slack = slack_case("flow_slack_fast_worse.txt")
    assert slack[("slow", "setup")] == pytest.approx(2.5)
    assert worst_slack(slack, "setup") == pytest.approx(-0.125)
    assert worst_slack(slack, "hold") == pytest.approx(0.015)


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError, match="no path timed"):
        slack_case("flow_slack_unconstrained.txt")


def test_missing_corner_fails():
    with open(case("flow_slack_fast_worse.txt")) as stream:
        text = "".join(line for line in stream if not line.startswith("slack fast hold"))
    with pytest.raises(FlowError, match="no hold slack for corner fast"):
        parse_slack(text)


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        parse_slack("slack slow setup 2.5.1\nslack slow hold 0.06\n")
