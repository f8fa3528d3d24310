from pathlib import Path

import pytest

from waimea import flow
from waimea.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"
SLOW = CASES / "flow_slack_slow.rpt"
FAST = CASES / "flow_slack_fast.rpt"
LOGS = CASES / "flow_logs"
TIMES = [CASES / "flow_slack_slow.time", CASES / "flow_slack_fast.time"]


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


# CPU OF EACH STAGE
def copied_logs(tmp_path):
    folder = tmp_path / "logs"
    folder.mkdir()
    for path in LOGS.glob("*.log"):
        (folder / path.name).write_text(path.read_text())
    return folder


def test_stage_cpu_known_answer():
    cpu = flow.stage_cpu(LOGS, TIMES)
    assert cpu["synth"] == pytest.approx(0.52 + 64.66 + 1.21)
    assert cpu["global_route"] == pytest.approx(122.84)
    assert cpu["detailed_route"] == pytest.approx(1296.06)
    assert cpu["density_fill"] == pytest.approx(0.82)
    assert cpu["gds"] == pytest.approx(4.70)
    assert cpu["final_report"] == pytest.approx(31.33)
    assert cpu["slack"] == pytest.approx(10.23 + 8.02)
    assert list(cpu) == [name for name, _ in flow.STAGES] + ["slack"]


def test_garbled_stage_cpu_fails(tmp_path):
    folder = copied_logs(tmp_path)
    edited(folder, LOGS / "4_1_cts.log", "user 38.94", "user 38,94")
    with pytest.raises(FlowError, match="not a number"):
        flow.stage_cpu(folder, TIMES)


def test_log_without_time_line_fails(tmp_path):
    folder = copied_logs(tmp_path)
    (folder / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="0 CPU time lines"):
        flow.stage_cpu(folder, TIMES)


def test_missing_stage_log_fails(tmp_path):
    folder = copied_logs(tmp_path)
    (folder / "6_1_merge.log").unlink()
    with pytest.raises(FlowError, match="no log of gds"):
        flow.stage_cpu(folder, TIMES)


def test_log_of_no_stage_fails(tmp_path):
    folder = copied_logs(tmp_path)
    (folder / "7_extra.log").write_text((LOGS / "6_report.log").read_text())
    with pytest.raises(FlowError, match="belongs to no stage"):
        flow.stage_cpu(folder, TIMES)


def test_missing_slack_time_fails(tmp_path):
    with pytest.raises(FlowError, match="was not written"):
        flow.stage_cpu(LOGS, [TIMES[0], tmp_path / "slack_fast.time"])
    with pytest.raises(FlowError, match="no slack run"):
        flow.stage_cpu(LOGS, [])


def test_empty_log_folder_fails(tmp_path):
    with pytest.raises(FlowError, match="no stage log"):
        flow.stage_cpu(tmp_path, TIMES)


# BENCH
def test_failed_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\nexit 3\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setattr(flow, "WORK", tmp_path)
    monkeypatch.setattr(flow, "LOG_DIR", tmp_path / "logs")
    monkeypatch.setattr(flow, "ROUTE_LOG", tmp_path / "5_2_route.log")
    assert flow.main() == 1
    printed = capsys.readouterr().out
    assert "setup_slack_ns" not in printed and "route_violations" not in printed
