"""Readings of the OpenROAD flow's route report and of OpenSTA's slacks."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_route_violations_after_the_last_iteration():
    assert flow.route_violations(CASES / "flow_route.json") == 3


def test_route_report_without_the_count_fails():
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations(CASES / "flow_route_no_count.json")


def test_route_report_missing_or_garbled_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "5_2_route.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(flow.FlowError):
        flow.route_violations(garbled)
    text = tmp_path / "text.json"
    text.write_text('{"detailedroute__route__drc_errors": "0"}')
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_slacks_of_one_corner():
    slacks = flow.worst_slacks((CASES / "flow_slack_slow.txt").read_text())
    assert slacks == {"setup": pytest.approx(18.5282), "hold": pytest.approx(0.3789)}


def test_negative_slack_keeps_its_sign():
    slacks = flow.worst_slacks("worst slack max -0.2500\nworst slack min -1.5e-2\n")
    assert slacks == {"setup": pytest.approx(-0.25), "hold": pytest.approx(-0.015)}


@pytest.mark.parametrize("text", ["", "worst slack max 18.5\n", "worst slack min 0.3\n",
                                  "worst slack max 18.5\nworst slack min\n",
                                  "worst slack max 18.5\nworst slack max 17.0\nworst slack min 0.1\n",
                                  "Warning: There are 3 unconstrained endpoints.\n"
                                  "worst slack max 18.5\nworst slack min 0.3\n"])
def test_missing_garbled_or_warned_slacks_fail(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_worst_over_corners_in_both_orders():
    slow = {"setup": 1.0, "hold": 0.4}
    fast = {"setup": 3.0, "hold": 0.1}
    assert flow.worst_over_corners({"slow": slow, "fast": fast}) == (1.0, 0.1)
    assert flow.worst_over_corners({"fast": fast, "slow": slow}) == (1.0, 0.1)
    assert flow.worst_over_corners({"slow": fast, "fast": slow}) == (1.0, 0.1)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({})
