import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError, parse_slacks, parse_violations  # noqa: E402


def test_slacks_of_each_corner():
    text = (CASES / "flow_timing.log").read_text()
    assert parse_slacks(text, "slow") == {"setup": 9.6178, "hold": 0.5676}
    assert parse_slacks(text, "fast") == {"setup": -1.25, "hold": 0.1947}


def test_corner_order_does_not_matter():
    lines = (CASES / "flow_timing.log").read_text().splitlines()
    reversed_text = "\n".join(reversed(lines))
    assert parse_slacks(reversed_text, "fast") == {"setup": -1.25, "hold": 0.1947}


def test_missing_hold_fails():
    text = (CASES / "flow_timing.log").read_text().replace("timing fast hold_slack_ns 0.1947\n", "")
    with pytest.raises(FlowError, match="no hold slack"):
        parse_slacks(text, "fast")


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        parse_slacks((CASES / "flow_timing.log").read_text(), "typical")


def test_unconstrained_fails():
    with pytest.raises(FlowError, match="no constrained setup"):
        parse_slacks((CASES / "flow_timing_unconstrained.log").read_text(), "slow")


def test_garbled_slack_fails():
    text = "timing slow setup_slack_ns 9.6.1\ntiming slow hold_slack_ns 0.5\n"
    with pytest.raises(FlowError, match="not a number"):
        parse_slacks(text, "slow")


def test_repeated_slack_fails():
    text = (CASES / "flow_timing.log").read_text() + "timing slow hold_slack_ns 0.9\n"
    with pytest.raises(FlowError, match="twice"):
        parse_slacks(text, "slow")


def test_last_violation_count():
    assert parse_violations((CASES / "flow_route.log").read_text()) == 3


def test_missing_violation_count_fails():
    with pytest.raises(FlowError):
        parse_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_unrouted_nets_fail():
    text = (CASES / "flow_route.log").read_text() + "[ERROR] Design has unrouted nets.\n"
    with pytest.raises(FlowError, match="unrouted"):
        parse_violations(text)


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        run_flow.routing(tmp_path)
