import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

BENCH_END = ("cycles_reset = 57\ncycles_clocked = 57\ncycles_continuous = 57\nwake_edges = 128\nrestart_edges = 182\n"
             "checks = 3296\nfailures = 0\n")
RESET_END = "samples = 6\nwrong_results = 0\nunknown_outputs = 0\n"


def test_bench_passes(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=900)
    assert done.returncode == 0, done.stderr
    assert "failures = 0" in done.stdout.splitlines()
    assert "unknown_outputs = 0" in done.stdout.splitlines()


def test_figures_add_both_benches():
    found = logic.figures(BENCH_END.replace("failures = 0", "failures = 3"),
                          RESET_END.replace("wrong_results = 0", "wrong_results = 2").replace(
                              "unknown_outputs = 0", "unknown_outputs = 5"))
    assert found == {"failures": 5, "unknown_outputs": 5, "cycles_clocked": 57, "cycles_continuous": 57,
                     "wake_edges": 128, "restart_edges": 182}


def test_cycle_figures_keep_their_names():
    found = logic.figures(BENCH_END.replace("cycles_continuous = 57", "cycles_continuous = 61"), RESET_END)
    assert (found["cycles_clocked"], found["cycles_continuous"]) == (57, 61)


@pytest.mark.parametrize("bench_text, reset_text", [
    (BENCH_END, "samples = 6\nwrong_results = 0\n"),
    ("cycles_reset = 57\nfailures = \n", RESET_END),
    (BENCH_END.replace("cycles_continuous = 57\n", ""), RESET_END),
    (BENCH_END.replace("wake_edges = 128", "wake_edges = -1"), RESET_END),
    (BENCH_END, RESET_END.replace("unknown_outputs = 0", "unknown_outputs = x")),
    ("", ""),
])
def test_missing_figure_fails(bench_text, reset_text):
    with pytest.raises(logic.LogicError):
        logic.figures(bench_text, reset_text)


def test_missing_tool_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path)), timeout=60)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


sys.path.insert(0, str(ROOT / "benches/cosim"))
import search  # noqa: E402


def test_ideal_code_known_answers():
    assert search.ideal_code(-10.3, 1.2) == 40
    assert search.ideal_code(17.9, 1.2) == 16
    assert search.ideal_code(-10.3, 2.4) == 36
    assert search.ideal_code(-60.0, 1.2) == 63
    assert search.ideal_code(60.0, 1.2) == 0


def test_trip_sign_and_half():
    assert search.trip_mv(0.0, 1.2, 40, 0) > 0
    assert search.trip_mv(0.0, 1.2, 20, 0) < 0
    assert abs(search.trip_mv(-10.3, 1.2, 40, 1) - 0.2) < 1e-9
    assert abs(search.trip_mv(0.0, 1.2, 31, 1) - search.trip_mv(0.0, 1.2, 31, 0) - 0.6) < 1e-9


def test_clock_edges_counts_between_times():
    assert search.clock_edges(45.0, 1170.1) == [50.0 + 20.0 * n for n in range(57)]
    assert search.clock_edges(1500.0, 1550.1) == [1510.0, 1530.0, 1550.0]
    assert search.clock_edges(1550.1, 1500.0) == []


@pytest.mark.parametrize("mode, groups", [([], 0), (["--continuous"], 7)])
def test_cosim_search(tmp_path, mode, groups):
    done = subprocess.run([sys.executable, str(ROOT / "benches/cosim/search.py")] + mode, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert "code_reset = 40" in lines and "code_cal = 16" in lines and "failures = 0" in lines
    assert "groups_searching = 0" in lines and f"groups_done = {groups}" in lines


# Planted faults of the logic

@pytest.mark.parametrize("name", ["cal_vote_threshold.patch", "cal_groups_before_done.patch"])
def test_fault_applies_to_a_copy(tmp_path, name):
    fault = ROOT / "tests/faults" / name
    assert fault.read_text().startswith("Deliberate test bug")
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/sikomp_cal.sv", tmp_path / "rtl")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(fault)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr


# Port order of the two ngspice views of the logic

sys.path.insert(0, str(ROOT / "rtl"))
import synth_cells  # noqa: E402


def subckt_ports(text):
    """Ports of the first .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(r"^\.subckt\s+\S+\s+(.*)$", joined, re.M)
    if not found:
        raise ValueError("no .subckt line")
    return found.group(1).split()


def test_cosim_and_cells_share_ports():
    cosim = subckt_ports((ROOT / "benches/cosim/sikomp_cal_logic.spice").read_text())
    assert cosim == synth_cells.PORTS
    assert cosim[:10] == ["vdd", "vss", "clk", "rst_n", "cal", "dec", "mode", "en", "hyst1", "hyst0"]
    assert cosim[-3:] == ["group2", "group1", "group0"]


def test_subckt_ports_join_continuations():
    assert subckt_ports("* x\n.subckt a p q\n+ r s\nr1 p q 1\n.ends\n") == ["p", "q", "r", "s"]
    with pytest.raises(ValueError):
        subckt_ports("* no subcircuit\n")
