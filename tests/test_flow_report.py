import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

# as OpenSTA prints them, with a path report after
REPORT = """[INFO ORD-0030] Using 1 thread(s).
worst slack max 4.5724
worst slack min -0.0312
Startpoint: rst_n (input port clocked by clk)
"""

METRICS = {
    "detailedroute__route__drc_errors__iter:0": 223,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna__violating__nets": 2,
}


def test_slack_known_answer():
    assert run_flow.parse_worst_slack(REPORT, "max") == pytest.approx(4.5724)


def test_negative_hold_slack_keeps_its_sign():
    assert run_flow.parse_worst_slack(REPORT, "min") == pytest.approx(-0.0312)


def test_missing_slack_fails():
    with pytest.raises(ValueError):
        run_flow.parse_worst_slack("worst slack max 4.5724\n", "min")


def test_garbled_slack_fails():
    with pytest.raises(ValueError):
        run_flow.parse_worst_slack("worst slack max INF\n", "max")


def test_repeated_slack_fails():
    with pytest.raises(ValueError):
        run_flow.parse_worst_slack(REPORT + REPORT, "max")


def test_worst_corner_either_order():
    assert run_flow.worst({"slow": 0.25, "fast": -0.5}) == -0.5
    assert run_flow.worst({"slow": -0.5, "fast": 0.25}) == -0.5


def test_no_corner_fails():
    with pytest.raises(ValueError):
        run_flow.worst({})


def test_route_violations_add_drc_and_antenna():
    assert run_flow.parse_route_violations(METRICS) == 5


def test_route_violations_ignore_earlier_iterations():
    clean = dict(METRICS, **{"detailedroute__route__drc_errors": 0,
                             "detailedroute__antenna__violating__nets": 0})
    assert run_flow.parse_route_violations(clean) == 0


def test_route_metrics_without_drc_count_fail():
    with pytest.raises(ValueError):
        run_flow.parse_route_violations({"detailedroute__antenna__violating__nets": 0})


def test_garbled_route_count_fails():
    with pytest.raises(ValueError):
        run_flow.parse_route_violations(dict(METRICS, **{"detailedroute__route__drc_errors": "N/A"}))
