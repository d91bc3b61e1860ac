#!/usr/bin/env python3
"""Logic bench of the calibration search: the Verilator bench and the Icarus reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/sikomp_cal.sv"
BENCH = ROOT / "tb/sikomp_cal_tb.sv"
RESET_TEST = ROOT / "tb/sikomp_cal_reset_tb.sv"
TOOLS = ("verilator", "iverilog", "vvp")

# Both simulations finish in well under a second, so these only catch a hang.
BUILD_TIMEOUT_S = 600
RUN_TIMEOUT_S = 120


class LogicError(RuntimeError):
    pass


def figure(text, name):
    """The last 'name = integer' line of a log, or LogicError when there is none."""
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if not found:
        raise LogicError(f"no '{name} = N' line in the output")
    return int(found[-1])


def figures(bench_text, reset_text):
    return {
        "failures": figure(bench_text, "failures") + figure(reset_text, "wrong_results"),
        "unknown_outputs": figure(reset_text, "unknown_outputs"),
        "cycles_clocked": figure(bench_text, "cycles_clocked"),
        "cycles_continuous": figure(bench_text, "cycles_continuous"),
        "wake_edges": figure(bench_text, "wake_edges"),
        "restart_edges": figure(bench_text, "restart_edges"),
    }


def run(command, log, cwd, timeout_s):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise LogicError(f"{command[0]} timed out after {timeout_s} s (see {log})")
    if done.returncode != 0:
        raise LogicError(f"{' '.join(map(str, command[:2]))} exited with {done.returncode} (see {log})")
    return Path(log).read_text(errors="replace")


def bench(folder):
    build = folder / "verilator"
    if build.exists():
        shutil.rmtree(build)
    run(["verilator", "--lint-only", "-Wall", "--top-module", "sikomp_cal", str(RTL)], folder / "verilator_lint.log",
        folder, BUILD_TIMEOUT_S)
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--top-module", "sikomp_cal_tb",
         "-Mdir", str(build), str(BENCH), str(RTL)], folder / "verilator_build.log", folder, BUILD_TIMEOUT_S)
    return run([str(build / "Vsikomp_cal_tb")], folder / "verilator_run.log", folder, RUN_TIMEOUT_S)


def reset_test(folder):
    image = folder / "sikomp_cal_reset.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image), str(RESET_TEST), str(RTL)], folder / "icarus_build.log",
        folder, BUILD_TIMEOUT_S)
    return run(["vvp", "-n", str(image)], folder / "icarus_run.log", folder, RUN_TIMEOUT_S)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/run/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise LogicError(f"missing tools: {' '.join(missing)}")
        for source in (RTL, BENCH, RESET_TEST):
            if not source.exists():
                raise LogicError(f"missing source {source}")
        found = figures(bench(folder), reset_test(folder))
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
