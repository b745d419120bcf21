import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "flow" / "run.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", RUNNER)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def run_script(*arguments, **settings):
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "FLOW_HOME")}
    environment.update(settings)
    return subprocess.run([sys.executable, str(RUNNER), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


# TIMING REPORT

def test_slack_is_the_worst_over_both_corners():
    assert flow.parse_slack(case("flow_timing.log")) == (14.9891, 0.1223)


def test_slack_setup_worst_at_fast_hold_worst_at_slow():
    assert flow.parse_slack(case("flow_timing_fast_setup.log")) == (14.8032, 0.0874)


@pytest.mark.parametrize("name", ["flow_timing_no_fast.log", "flow_timing_garbled.log",
                                  "flow_timing_no_path.log"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(case(name))


def test_empty_timing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack("")


# ROUTING LOG

def test_violations_are_the_last_count():
    assert flow.parse_violations(case("flow_route.log")) == 0
    assert flow.parse_violations(case("flow_route_left.log")) == 8


def test_violations_rising_at_the_end():
    assert flow.parse_violations(case("flow_route_rising.log")) == 5


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_garbled.log"])
def test_bad_routing_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_violations(case(name))


# SCRIPT FAILURES

def test_no_work_folder_fails():
    result = run_script(FLOW_HOME=str(CASES / "flow_home_silent"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_work_folder_in_the_source_tree_fails():
    result = run_script(str(ROOT / "flow" / "work"), FLOW_HOME=str(CASES / "flow_home_silent"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert not (ROOT / "flow" / "work").exists()


def test_missing_flow_fails(tmp_path):
    result = run_script(str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr


def test_failing_step_fails(tmp_path):
    result = run_script(SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(CASES / "flow_home_failing"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "GPL-0302" in (tmp_path / "flow.log").read_text()


def test_flow_without_reports_fails(tmp_path):
    result = run_script(str(tmp_path), FLOW_HOME=str(CASES / "flow_home_silent"))
    assert result.returncode != 0
    assert result.stdout == ""
