#!/usr/bin/env python3
"""Calibration logic through the stock ORFS flow on sg13g2, with routing violations and slack per corner."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "sikomp_cal.sdc"
SLACK_SCRIPT = FLOW / "slack.tcl"
DESIGN = "sikomp_cal"
PLATFORM = "ihp-sg13g2"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2

# The whole flow takes about 90 s on two cores, so these only catch a hang.
STAGE_TIMEOUT_S = 600
STA_TIMEOUT_S = 300

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
BBOX = re.compile(rf"bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+$")


class FlowError(RuntimeError):
    pass


# Routing violations

def report_violations(text):
    """Violations in the detailed router's 5_route_drc.rpt; an empty report has none."""
    violations = 0
    boxes = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            violations += 1
        elif line.startswith("bbox ="):
            if not BBOX.match(line):
                raise FlowError(f"unparsed line in the routing report: {line!r}")
            boxes += 1
        elif not line.startswith(("srcs:", "comment:")):
            raise FlowError(f"unparsed line in the routing report: {line!r}")
    if boxes != violations:
        raise FlowError(f"routing report lists {violations} violations with {boxes} boxes")
    return violations


def metric_violations(metrics):
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"detailedroute__route__drc_errors is {value!r} in the route metrics")
    return value


def violations(report_text, metrics):
    from_report = report_violations(report_text)
    from_metrics = metric_violations(metrics)
    if from_report != from_metrics:
        raise FlowError(f"routing report counts {from_report} violations, route metrics {from_metrics}")
    return from_report


# Slack

def worst_slacks(text):
    """Setup and hold worst slack of one OpenSTA session, in ns."""
    for line in text.splitlines():
        if line.startswith(("Warning", "Error")):
            raise FlowError(f"OpenSTA: {line}")
    found = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} ({NUMBER})\s*$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line with a number, found {len(values)}")
        found[kind] = float(values[0])
    return found["max"], found["min"]


def check_annotation(text):
    """Every driver is annotated from the SPEF, except output pins that have no net at all."""
    unannotated = re.search(r"^Found (\d+) unannotated drivers\.\s*$", text, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.\s*$", text, re.M)
    if not unannotated or not partial:
        raise FlowError("no parasitic annotation report in the OpenSTA log")
    if int(partial.group(1)) != 0:
        raise FlowError(f"{partial.group(1)} drivers are partially annotated from the SPEF")
    start = unannotated.end()
    listed = re.findall(r"^ (\S+)\s*$", text[start:partial.start()], re.M)
    if len(listed) != int(unannotated.group(1)):
        raise FlowError(f"{unannotated.group(1)} unannotated drivers reported, {len(listed)} listed")
    unconnected = set(re.findall(r"^unconnected (\S+)\s*$", text, re.M))
    wired = [pin for pin in listed if pin not in unconnected]
    if wired:
        raise FlowError(f"drivers without parasitics: {' '.join(wired)}")


def corner_figures(corner, text):
    check_annotation(text)
    setup, hold = worst_slacks(text)
    return {f"setup_{corner}_ns": setup, f"hold_{corner}_ns": hold, f"slack_{corner}_ns": min(setup, hold)}


# Size

def design_size(metrics):
    keys = {
        "area_um2": "finish__design__instance__area__stdcell",
        "cells": "finish__design__instance__count__stdcell",
        "flops": "finish__design__instance__count__class:sequential_cell",
    }
    size = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise FlowError(f"{key} is {value!r} in the final metrics")
        size[name] = value
    return size


# Tools

def run(command, log, timeout_s, env=None):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=timeout_s, env=env)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{' '.join(command[:2])} timed out after {timeout_s} s (see {log})")
    if done.returncode != 0:
        raise FlowError(f"{' '.join(command)} exited with {done.returncode} (see {log})")
    return Path(log).read_text(errors="replace")


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")


def flow(flow_home, work, logs):
    # Variables given to a make above us (make check CORNER=slow) would reach ORFS through MAKEFLAGS.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    times = {}
    for stage in STAGES:
        start = time.monotonic()
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
             stage], logs / f"{stage}.log", STAGE_TIMEOUT_S, env)
        times[stage] = time.monotonic() - start
    return times


def slack(corner, flow_home, results, logs):
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    liberty = flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    for path in (netlist, spef, liberty):
        if not path.exists():
            raise FlowError(f"missing {path}")
    env = dict(os.environ, FLOW_LIBERTY=str(liberty), FLOW_NETLIST=str(netlist), FLOW_SPEF=str(spef),
               FLOW_SDC=str(SDC))
    return run(["sta", "-no_init", "-no_splash", "-exit", str(SLACK_SCRIPT)], logs / f"sta_{corner}.log",
               STA_TIMEOUT_S, env)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work = folder / "orfs"
    logs = folder / "logs"
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not (Path(flow_home) / "Makefile").exists():
            raise FlowError(f"FLOW_HOME is {flow_home!r}, not an ORFS flow folder")
        flow_home = Path(flow_home)
        for tool in ("make", "sta"):
            if shutil.which(tool) is None:
                raise FlowError(f"missing tool {tool}")
        if work.exists():
            shutil.rmtree(work)
        logs.mkdir(parents=True, exist_ok=True)

        times = flow(flow_home, work, logs)
        base = f"{PLATFORM}/{DESIGN}/base"
        results = work / "results" / base
        found = {"violations": violations(read_text(work / "reports" / base / "5_route_drc.rpt"),
                                          read_json(work / "logs" / base / "5_2_route.json"))}
        for corner in LIBERTY:
            found.update(corner_figures(corner, slack(corner, flow_home, results, logs)))
        found.update(design_size(read_json(work / "logs" / base / "6_report.json")))
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    for stage, seconds in times.items():
        print(f"# {stage} took {seconds:.0f} s")
    print("# Both corners use the nominal parasitics of 6_final.spef, because the platform has one RC model.")
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
