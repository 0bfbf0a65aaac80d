import math
from pathlib import Path

import pytest

from flow.figures import FigureError, corner_slacks, figures, main, route_violations, worse

CASES = Path(__file__).parent / "cases"
ROUTE_LOG = CASES / "flow_route.txt"
ROUTE_JSON = CASES / "flow_route.json"
SLOW = CASES / "flow_slack_slow.txt"
FAST = CASES / "flow_slack_fast.txt"


def arguments(slow=SLOW, fast=FAST, log=ROUTE_LOG, metrics=ROUTE_JSON, seconds="96"):
    return ["--route-log", str(log), "--route-metrics", str(metrics), "--slow", str(slow),
            "--fast", str(fast), "--seconds", seconds]


def test_last_violation_count_is_taken():
    assert route_violations(ROUTE_LOG, ROUTE_JSON) == 3


def test_known_figures():
    result = figures(ROUTE_LOG, ROUTE_JSON, {"slow": SLOW, "fast": FAST}, 96)
    assert result == {
        "route_violations": 3,
        "setup_slack_ns": 3.566,
        "hold_slack_ns": 0.0847,
        "setup_slack_slow_ns": 3.566,
        "setup_slack_fast_ns": 5.2795,
        "hold_slack_slow_ns": 0.102,
        "hold_slack_fast_ns": 0.0847,
        "flow_minutes": 1.6,
    }


def test_worse_corner_in_other_order():
    slacks = {"slow": CASES / "flow_slack_slow_hold_worse.txt", "fast": CASES / "flow_slack_fast_setup_worse.txt"}
    result = figures(ROUTE_LOG, ROUTE_JSON, slacks, 96)
    assert result["setup_slack_ns"] == 2.5
    assert result["hold_slack_ns"] == -0.042


@pytest.mark.parametrize("first, second", [(0.0847, 0.102), (0.102, 0.0847), (-0.042, 0.231), (0.231, -0.042)])
def test_worse_is_the_lower_in_both_orders(first, second):
    assert worse(first, second) == min(first, second)
    assert worse(first, second) == worse(second, first)


def test_printed_lines(capsys):
    assert main(arguments()) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3",
        "setup_slack_ns = 3.5660",
        "hold_slack_ns = 0.0847",
        "setup_slack_slow_ns = 3.5660",
        "setup_slack_fast_ns = 5.2795",
        "hold_slack_slow_ns = 0.1020",
        "hold_slack_fast_ns = 0.0847",
        "flow_minutes = 1.60",
    ]


@pytest.mark.parametrize("log, metrics", [
    (CASES / "flow_missing.log", ROUTE_JSON),
    (ROUTE_LOG, CASES / "flow_missing.json"),
    (CASES / "flow_route_garbled.txt", ROUTE_JSON),
    (CASES / "flow_slack_slow.txt", ROUTE_JSON),
    (ROUTE_LOG, CASES / "flow_route_clean.json"),
    (ROUTE_LOG, CASES / "flow_route_no_count.json"),
    (ROUTE_LOG, ROUTE_LOG),
])
def test_bad_route_report_fails(log, metrics):
    with pytest.raises(FigureError):
        route_violations(log, metrics)


@pytest.mark.parametrize("name, corner", [
    ("flow_missing.log", "slow"),
    ("flow_slack_unit.txt", "slow"),
    ("flow_slack_nan.txt", "fast"),
    ("flow_slack_unconstrained.txt", "fast"),
    ("flow_slack_twice.txt", "slow"),
    ("flow_slack_no_hold.txt", "slow"),
    ("flow_slack_slow.txt", "fast"),
])
def test_bad_slack_report_fails(name, corner):
    with pytest.raises(FigureError):
        corner_slacks(CASES / name, corner)


@pytest.mark.parametrize("change", [
    {"slow": CASES / "flow_slack_nan.txt"},
    {"fast": CASES / "flow_slack_unit.txt"},
    {"fast": SLOW},
    {"log": CASES / "flow_route_garbled.txt"},
    {"metrics": CASES / "flow_missing.json"},
    {"seconds": "nan"},
    {"seconds": "0"},
])
def test_failure_prints_no_figure(change, capsys):
    assert main(arguments(**change)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "flow figures:" in captured.err


def test_minutes_are_not_seconds():
    result = figures(ROUTE_LOG, ROUTE_JSON, {"slow": SLOW, "fast": FAST}, 150)
    assert math.isclose(result["flow_minutes"], 2.5)
