# Flow bench: report reading and failures

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flow  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts" / "flow.py"


def read(name):
    return (CASES / name).read_text()


# Timing logs

def test_known_timing_log():
    assert flow.parse_worst_slack(read("flow_sta_known.log")) == (74.2, 13.6)


@pytest.mark.parametrize("name", ["flow_sta_garbled.log", "flow_sta_untimed.log", "flow_sta_no_hold.log",
                                  "flow_sta_twice.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slack(read(name))


def test_empty_timing_log_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slack("")


# Worst corner

def test_worst_takes_the_lower_slack_in_both_orders():
    assert flow.worst({"slow": -12.5, "fast": 40.0}) == ("slow", -12.5)
    assert flow.worst({"fast": 40.0, "slow": -12.5}) == ("slow", -12.5)
    assert flow.worst({"slow": 88.0, "fast": 7.0}) == ("fast", 7.0)
    assert flow.worst({"fast": 7.0, "slow": 88.0}) == ("fast", 7.0)


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


# Router metrics

def test_route_metrics():
    assert flow.parse_route_violations(json.loads(read("flow_route_clean.json"))) == 0
    assert flow.parse_route_violations(json.loads(read("flow_route_violations.json"))) == 7


@pytest.mark.parametrize("name", ["flow_route_garbled.json", "flow_route_missing.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(json.loads(read(name)))


def test_route_wirelength():
    assert flow.parse_wirelength(json.loads(read("flow_route_clean.json"))) == 25112


@pytest.mark.parametrize("value", [None, "ERR", 0, -5, True, float("nan")])
def test_bad_route_wirelength_fails(value):
    metrics = {"detailedroute__route__drc_errors": 0}
    if value is not None:
        metrics["detailedroute__route__wirelength"] = value
    with pytest.raises(flow.FlowError):
        flow.parse_wirelength(metrics)


# Threads

def test_only_the_route_stage_takes_threads():
    assert flow.stage_settings("route", 4) == ["NUM_CORES=4"]
    assert flow.stage_settings("route", 1) == ["NUM_CORES=1"]
    for stage in ("synth", "floorplan", "place", "cts", "finish"):
        assert flow.stage_settings(stage, 4) == []


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_metrics(tmp_path / "5_2_route.json")


# Power report

def test_known_power_report():
    power = flow.parse_power(read("flow_power_known.rpt"), ["slow", "fast"])
    assert power["slow"] == pytest.approx(4.40e-4)
    assert power["fast"] == pytest.approx(6.59e-4)


def test_garbled_power_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_power(read("flow_power_garbled.rpt"), ["slow", "fast"])


def test_power_report_without_a_corner_fails():
    slow_only = read("flow_power_known.rpt").split("Corner: fast")[0]
    with pytest.raises(flow.FlowError):
        flow.parse_power(slow_only, ["slow", "fast"])


# Final log

def test_known_final_log():
    text = read("flow_final_known.log")
    assert flow.parse_area(text) == (668.0, 43.0)
    counts = flow.parse_cell_count(text)
    assert counts["Total"] == 13983
    assert counts["Sequential cell"] == 537
    assert flow.logic_cells(counts) == 13983 - 8033 - 363


def test_garbled_final_log_fails():
    text = read("flow_final_garbled.log")
    with pytest.raises(flow.FlowError):
        flow.parse_area(text)
    with pytest.raises(flow.FlowError):
        flow.parse_cell_count(text)


# Whole script without its tools

def run_script(tmp_path, environment):
    return subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "run")], capture_output=True,
                          text=True, env=environment, timeout=120)


def test_script_without_flow_home_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = run_script(tmp_path, environment)
    assert done.returncode != 0
    assert "FLOW_HOME is not set" in done.stdout
    assert "setup_slack_ns" not in done.stdout


def test_script_without_tools_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    done = run_script(tmp_path, environment)
    assert done.returncode != 0
    assert "is not installed" in done.stdout
    assert "route_violations" not in done.stdout


def test_script_with_a_flow_home_without_the_platform_fails(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path))
    done = run_script(tmp_path, environment)
    assert done.returncode != 0
    assert "asap7" in done.stdout


def fake_flow_home(tmp_path, makefile):
    home = tmp_path / "orfs"
    (home / "platforms" / "asap7").mkdir(parents=True)
    (home / "platforms" / "asap7" / "config.mk").write_text("")
    (home / "Makefile").write_text(makefile)
    return home


def test_failed_flow_stage_fails(tmp_path):
    home = fake_flow_home(tmp_path, "synth:\n\t@echo synthesis broke\n\t@exit 2\n")
    done = run_script(tmp_path, dict(os.environ, FLOW_HOME=str(home)))
    assert done.returncode != 0
    assert "synth stage failed" in done.stdout
    assert "setup_slack_ns" not in done.stdout


def test_route_stage_alone_gets_the_threads(tmp_path):
    record = tmp_path / "threads.txt"
    stages = " ".join(flow.STAGES)
    home = fake_flow_home(tmp_path, f"{stages}:\n\t@echo $@ $(NUM_CORES) >> {record}\n")
    environment = {key: value for key, value in os.environ.items() if key != "NUM_CORES"}
    done = run_script(tmp_path, dict(environment, FLOW_HOME=str(home)))
    assert done.returncode != 0
    assert "5_2_route.json" in done.stdout
    lines = record.read_text().split("\n")
    assert lines[:-1] == ["synth", "floorplan", "place", "cts", "route 4", "finish"]
