"""Tests of the flow script's figures."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow_run)


def case(name):
    return (CASES / name).read_text()


# Routing DRC

def test_clean_route_counts_zero():
    assert flow_run.parse_violations(case("flow_route_clean.txt"), case("flow_route_clean_drc.rpt")) == 0


def test_early_route_counts_six():
    assert flow_run.parse_violations(case("flow_route_early.txt"), case("flow_route_early_drc.rpt")) == 6


def test_last_pass_counts():
    # The clean log has six after the first pass and none at the end.
    log = case("flow_route_clean.txt")
    assert "Number of violations = 6." in log
    assert flow_run.parse_violations(log, "") == 0


def test_log_and_report_disagree():
    with pytest.raises(flow_run.FlowError, match="lists 6"):
        flow_run.parse_violations(case("flow_route_clean.txt"), case("flow_route_early_drc.rpt"))


def test_route_log_without_count():
    log = "\n".join(line for line in case("flow_route_clean.txt").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow_run.FlowError, match="no violation count"):
        flow_run.parse_violations(log, "")


def test_garbled_count():
    log = case("flow_route_clean.txt").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_violations(log, "")


def test_missing_report(tmp_path):
    with pytest.raises(flow_run.FlowError, match="missing"):
        flow_run.read(tmp_path / "5_route_drc.rpt")


# Slack

def test_slow_corner_slacks():
    assert flow_run.parse_slacks(case("flow_sta_slow.txt"), "slow") == (0.3908, 0.4219)


def test_negative_slacks():
    assert flow_run.parse_slacks(case("flow_sta_tight_slow.txt"), "slow") == (-0.2092, -0.1781)
    assert flow_run.parse_slacks(case("flow_sta_tight_fast.txt"), "fast") == (0.0884, -0.4239)


def test_worse_corner_for_each_check():
    slacks = {corner: flow_run.parse_slacks(case(f"flow_sta_{corner}.txt"), corner) for corner in ("slow", "fast")}
    assert flow_run.worst(slacks) == ((0.3908, "slow"), (0.1761, "fast"))
    tight = {corner: flow_run.parse_slacks(case(f"flow_sta_tight_{corner}.txt"), corner) for corner in ("slow", "fast")}
    assert flow_run.worst(tight) == ((-0.2092, "slow"), (-0.4239, "fast"))


def test_wrong_corner_is_not_read():
    with pytest.raises(flow_run.FlowError, match="no slack summary"):
        flow_run.parse_slacks(case("flow_sta_slow.txt"), "fast")


def test_missing_summary():
    with pytest.raises(flow_run.FlowError, match="no slack summary"):
        flow_run.parse_slacks(case("flow_sta_missing.txt"), "slow")


def test_garbled_slack():
    with pytest.raises(flow_run.FlowError, match="unreadable"):
        flow_run.parse_slacks(case("flow_sta_garbled.txt"), "slow")


def test_unconstrained_slack():
    with pytest.raises(flow_run.FlowError, match="no constrained path"):
        flow_run.parse_slacks(case("flow_sta_unconstrained.txt"), "slow")


# Script

def test_no_flow_home(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setattr("sys.argv", ["run.py", "--out", str(tmp_path / "flow")])
    assert flow_run.main() == 1
    captured = capsys.readouterr()
    assert "FLOW_HOME" in captured.err
    assert "violations =" not in captured.out
