import json
from pathlib import Path

import pytest

from flow.run import FlowError, figures, route_violations, worst_slacks

FIXTURES = Path(__file__).resolve().parents[1] / "fixtures" / "flow"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# Routing metrics

def test_route_metrics_from_the_flow():
    assert route_violations(FIXTURES / "5_2_route.json") == 0


def test_antenna_nets_add_to_routing_violations(tmp_path):
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2,
               "detailedroute__antenna__violating__pins": 7}
    assert route_violations(write(tmp_path, "route.json", json.dumps(metrics))) == 5


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(FlowError):
        route_violations(tmp_path / "5_2_route.json")


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 0",
    "{\"detailedroute__route__drc_errors\": 0}",
    "{\"detailedroute__antenna__violating__nets\": 0}",
    "{\"detailedroute__route__drc_errors\": \"0\", \"detailedroute__antenna__violating__nets\": 0}",
    "{\"detailedroute__route__drc_errors\": -1, \"detailedroute__antenna__violating__nets\": 0}",
    "{\"detailedroute__route__drc_errors\": 0.0, \"detailedroute__antenna__violating__nets\": 0}",
    "{\"detailedroute__route__drc_errors\": false, \"detailedroute__antenna__violating__nets\": 0}",
    "[0, 0]",
])
def test_garbled_route_metrics_fail(tmp_path, text):
    with pytest.raises(FlowError):
        route_violations(write(tmp_path, "route.json", text))


# Worst slacks

def test_slacks_from_the_flow():
    assert worst_slacks(FIXTURES / "timing_slow.log") == {"setup": 0.0, "hold": 0.247}


def test_setup_is_max_and_hold_is_min(tmp_path):
    report = write(tmp_path, "timing.log", "worst slack min -0.0500\nworst slack max 1.2500\n")
    assert worst_slacks(report) == {"setup": 1.25, "hold": -0.05}


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        worst_slacks(tmp_path / "timing_slow.log")


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 0.1000\n",
    "worst slack min 0.1000\n",
    "worst slack max INF\nworst slack min 0.1000\n",
    "worst slack max 1e+30\nworst slack min 0.1000\n",
    "worst slack max nan\nworst slack min 0.1000\n",
    "worst slack max 0.1.0\nworst slack min 0.1000\n",
    "worst slack max 0.1000\nworst slack max 0.2000\nworst slack min 0.1000\n",
    "Error: timing.tcl, 9 STA-0357\n",
])
def test_garbled_timing_report_fails(tmp_path, text):
    with pytest.raises(FlowError):
        worst_slacks(write(tmp_path, "timing.log", text))


# Figures

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_either_order(order):
    corners = {"slow": {"setup": -0.3, "hold": 0.4}, "fast": {"setup": 0.2, "hold": -0.1}}
    found = figures(2, {name: corners[name] for name in order})
    assert found == {"violations": 2, "setup_slack_ns": -0.3, "hold_slack_ns": -0.1}


def test_no_corner_fails():
    with pytest.raises(FlowError):
        figures(0, {})
