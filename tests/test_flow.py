import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT))

from flow import run  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Routing violations

def test_report_counts_violations():
    assert run.report_violations(case("flow_route_drc_two.rpt")) == 2
    assert run.report_violations("") == 0


@pytest.mark.parametrize("name", ["flow_route_drc_garbled.rpt", "flow_route_drc_no_box.rpt"])
def test_garbled_report_fails(name):
    with pytest.raises(run.FlowError):
        run.report_violations(case(name))


def test_report_and_metrics_agree():
    metrics = {"detailedroute__route__drc_errors__iter:0": 66, "detailedroute__route__drc_errors": 2}
    assert run.violations(case("flow_route_drc_two.rpt"), metrics) == 2
    assert run.violations("", {"detailedroute__route__drc_errors": 0}) == 0


@pytest.mark.parametrize("text, metrics", [
    ("", {"detailedroute__route__drc_errors": 2}),
    (case("flow_route_drc_two.rpt"), {"detailedroute__route__drc_errors": 0}),
    ("", {"detailedroute__route__drc_errors__iter:3": 0}),
    ("", {"detailedroute__route__drc_errors": "0"}),
    ("", {"detailedroute__route__drc_errors": -1}),
])
def test_disagreeing_or_missing_count_fails(text, metrics):
    with pytest.raises(run.FlowError):
        run.violations(text, metrics)


# Slack

def test_setup_worse_than_hold():
    assert run.corner_figures("slow", case("flow_sta_setup_worse.log")) == {
        "setup_slow_ns": -0.25, "hold_slow_ns": 0.12, "slack_slow_ns": -0.25}


def test_hold_worse_than_setup():
    assert run.corner_figures("fast", case("flow_sta_hold_worse.log")) == {
        "setup_fast_ns": 1.5, "hold_fast_ns": -0.03, "slack_fast_ns": -0.03}


@pytest.mark.parametrize("name", ["flow_sta_missing_hold.log", "flow_sta_garbled.log", "flow_sta_warning.log",
                                  "flow_sta_unannotated.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(run.FlowError):
        run.corner_figures("slow", case(name))


def test_timing_log_without_annotation_fails():
    text = case("flow_sta_hold_worse.log").replace("Found 0 partially unannotated drivers.\n", "")
    with pytest.raises(run.FlowError):
        run.corner_figures("fast", text)
    with pytest.raises(run.FlowError):
        run.corner_figures("fast", "")


# Size

def test_size_from_final_metrics():
    metrics = {"finish__design__instance__area__stdcell": 2298.84, "finish__design__instance__count__stdcell": 130,
               "finish__design__instance__count__class:sequential_cell": 27,
               "finish__design__instance__count__class:fill_cell": 749}
    assert run.design_size(metrics) == {"area_um2": 2298.84, "cells": 130, "flops": 27}
    del metrics["finish__design__instance__count__class:sequential_cell"]
    with pytest.raises(run.FlowError):
        run.design_size(metrics)


# Script

def test_missing_flow_prints_no_figure(tmp_path):
    done = subprocess.run([sys.executable, "-m", "flow.run"], cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "none")))
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_failing_stage_prints_no_figure(tmp_path):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("synth:\n\t@echo stage failed\n\t@exit 2\n")
    done = subprocess.run([sys.executable, "-m", "flow.run"], cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), FLOW_HOME=str(flow_home)))
    assert done.returncode != 0
    assert "synth" in done.stderr
    assert " = " not in done.stdout
    assert "stage failed" in (tmp_path / "run/logs/synth.log").read_text()


# Constraints

def rtl_inputs(text):
    """Input ports of the RTL module, buses as name[*]."""
    inputs = []
    for bus, names in re.findall(r"input\s+logic\s*(\[[^\]]+\])?\s*([\w\s,]+?)(?=,\s*(?:input|output)|\))", text):
        inputs += [f"{name}[*]" if bus else name for name in re.findall(r"\w+", names)]
    return inputs


def test_rtl_inputs_known_answer():
    text = "module m (input logic a, b, input logic [1:0] c, output logic d);"
    assert rtl_inputs(text) == ["a", "b", "c[*]"]


def test_sdc_constrains_every_input():
    inputs = rtl_inputs((ROOT / "rtl/sikomp_cal.sv").read_text())
    assert {"clk", "rst_n", "cal", "dec", "mode", "en", "hyst[*]"} <= set(inputs)
    sdc = (ROOT / "flow/sikomp_cal.sdc").read_text()
    for name in inputs:
        assert re.search(rf"get_ports[^\]]*[{{ ]{re.escape(name)}[}} \]]", sdc), name
