"""Tests of the flow script's report parsers and of its failures, without running the flow."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wake_seq_flow"
sys.path.insert(0, str(ROOT / "scripts"))

import wake_seq_flow as flow  # noqa: E402
from wake_seq_flow import FlowError  # noqa: E402


def case(name):
    return flow.read_report(CASES / name)


# Slack

def test_slack_setup_first():
    assert flow.parse_worst_slack(case("sta_setup_first.log")) == (8.8253, 0.6522)


def test_slack_hold_first():
    setup, hold = flow.parse_worst_slack(case("sta_hold_first.log"))
    assert (setup, hold) == (12.5, -0.031)
    assert min(setup, hold) == -0.031


@pytest.mark.parametrize("name", ["sta_no_hold.log", "sta_garbled.log",
                                  "sta_unconstrained.log", "sta_twice.log"])
def test_slack_refused(name):
    with pytest.raises(FlowError):
        flow.parse_worst_slack(case(name))


def test_missing_report():
    with pytest.raises(FlowError):
        flow.read_report(CASES / "absent.log")


# Violations

def test_route_counts_take_the_last():
    text = case("route.log")
    assert flow.parse_route_violations(text) == 1
    assert flow.parse_antenna_violations(text) == 2


@pytest.mark.parametrize("parse", [flow.parse_route_violations, flow.parse_antenna_violations])
@pytest.mark.parametrize("name", ["route_garbled.log", "route_no_counts.log"])
def test_route_counts_refused(parse, name):
    with pytest.raises(FlowError):
        parse(case(name))


def test_drc_count():
    assert flow.parse_drc_count(case("drc_count.rpt")) == 7
    with pytest.raises(FlowError):
        flow.parse_drc_count(case("drc_count_garbled.rpt"))
    with pytest.raises(FlowError):
        flow.parse_drc_count("")


def test_metrics():
    summary = flow.parse_metrics(case("metrics.json"))
    assert summary["core_area_um2"] == 867.082
    assert summary["cells"] == 44
    with pytest.raises(FlowError):
        flow.parse_metrics(case("metrics_no_area.json"))
    with pytest.raises(FlowError):
        flow.parse_metrics("{ not json")


# Failures of the whole script

def run_script(tmp_path, makefile):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(makefile)
    env = dict(os.environ, FLOW_HOME=str(flow_home))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "wake_seq_flow.py"), str(tmp_path / "run")],
                           capture_output=True, text=True, env=env, timeout=120)


def test_failed_flow_exits_nonzero(tmp_path):
    result = run_script(tmp_path, "finish:\n\tfalse\n")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_flow_without_results_exits_nonzero(tmp_path):
    result = run_script(tmp_path, "finish drc:\n\ttrue\n")
    assert result.returncode != 0
    assert "6_final.odb" in result.stderr
    assert " = " not in result.stdout
