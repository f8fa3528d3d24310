from pathlib import Path

import pytest

from waimea import flow
from waimea.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"
SLOW = CASES / "flow_slack_slow.rpt"
FAST = CASES / "flow_slack_fast.rpt"


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# DETAILED ROUTING
def test_last_violation_count_is_taken():
    assert flow.read_violations(CASES / "flow_route.txt") == 3


def test_clean_route_reads_zero(tmp_path):
    path = edited(tmp_path, CASES / "flow_route.txt", "Number of violations = 3.", "Number of violations = 0.")
    assert flow.read_violations(path) == 0


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="complete"):
        flow.read_violations(CASES / "flow_route_unfinished.txt")


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(FlowError, match="was not written"):
        flow.read_violations(tmp_path / "5_2_route.log")


def test_garbled_violation_count_fails(tmp_path):
    path = edited(tmp_path, CASES / "flow_route.txt", "Number of violations = 3.", "Number of violations = many.")
    with pytest.raises(FlowError, match="not a number"):
        flow.read_violations(path)


def test_log_without_count_fails(tmp_path):
    path = tmp_path / "5_2_route.log"
    path.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="no violation count"):
        flow.read_violations(path)


# SLACK
def test_corner_report_known_answer():
    assert flow.read_slack(SLOW, "slow") == (0.8123, 0.3312)
    assert flow.read_slack(FAST, "fast") == (7.9051, 0.1047)


def test_worst_over_corners_in_either_order():
    # Setup is worst at the slow corner and hold at the fast one.
    assert flow.worst_slack({"slow": SLOW, "fast": FAST}) == (0.8123, 0.1047)
    assert flow.worst_slack({"fast": FAST, "slow": SLOW}) == (0.8123, 0.1047)


def test_worst_follows_the_other_corner(tmp_path):
    slow = edited(tmp_path, SLOW, "worst slack min 0.3312", "worst slack min -0.0421")
    fast = edited(tmp_path, FAST, "worst slack max 7.9051", "worst slack max 0.5002")
    assert flow.worst_slack({"slow": slow, "fast": fast}) == (0.5002, -0.0421)
    assert flow.worst_slack({"fast": fast, "slow": slow}) == (0.5002, -0.0421)


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(FlowError, match="was not written"):
        flow.worst_slack({"slow": SLOW, "fast": tmp_path / "slack_fast.rpt"})


def test_unconstrained_report_fails():
    with pytest.raises(FlowError, match="not a finite number"):
        flow.read_slack(CASES / "flow_slack_unconstrained.rpt", "slow")


def test_report_without_hold_fails(tmp_path):
    path = edited(tmp_path, FAST, "worst slack min 0.1047\n", "")
    with pytest.raises(FlowError, match="no worst min slack"):
        flow.read_slack(path, "fast")


def test_report_of_the_wrong_corner_fails():
    with pytest.raises(FlowError, match="fast corner alone"):
        flow.worst_slack({"slow": SLOW, "fast": SLOW})


def test_no_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        flow.worst_slack({})


# BENCH
def test_failed_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\nexit 3\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setattr(flow, "WORK", tmp_path)
    monkeypatch.setattr(flow, "ROUTE_LOG", tmp_path / "5_2_route.log")
    assert flow.main() == 1
    printed = capsys.readouterr().out
    assert "setup_slack_ns" not in printed and "route_violations" not in printed
