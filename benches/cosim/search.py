#!/usr/bin/env python3
"""Trim search of the calibration logic in ngspice against a behavioural comparator."""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sikomp import spice  # noqa: E402

PERIOD_NS = 20.0
CLOCK_DELAY_NS = 10.0
RESET_RISE_NS = 45.0
CAL_RISE_NS = 1500.0
CAL_FALL_NS = 1600.0
OFFSET_STEP_NS = 1400.0
STOP_NS = 2900.0
OPTIONS = "method=gear reltol=1e-4"
MAX_STEP_NS = 1.0
COSIM = ROOT / "benches/cosim/sikomp_cal_logic.spice"
CELLS = ROOT / "build/rtl/sikomp_cal_cells.spice"


def trip_mv(offset_mv, step_mv, code, half):
    """Equivalent input of the comparator with shorted inputs, positive when dec reads 1."""
    return offset_mv + step_mv * (code - 31.5) + step_mv * (half - 0.5) / 2


def ideal_code(offset_mv, step_mv):
    """Code that a noise-free search ends on: the highest code still reading 0 with half at 0."""
    below = [code for code in range(64) if trip_mv(offset_mv, step_mv, code, 0) < 0]
    return max(below) if below else 0


def clock_edges(after_ns, until_ns):
    """Rising clock edges (mid-swing) strictly between two times."""
    first = math.ceil((after_ns - CLOCK_DELAY_NS) / PERIOD_NS)
    edges = []
    n = max(first, 0)
    while CLOCK_DELAY_NS + n * PERIOD_NS < until_ns:
        edge = CLOCK_DELAY_NS + n * PERIOD_NS
        if edge > after_ns:
            edges.append(edge)
        n += 1
    return edges


def logic_text(cells):
    if cells:
        if not CELLS.exists():
            raise FileNotFoundError(f"{CELLS} is missing (run rtl/synth_cells.py)")
        return CELLS.read_text()
    library = ROOT / "build/cosim/sikomp_cal_cosim.so"
    if not library.exists():
        raise FileNotFoundError(f"{library} is missing (build it with ngspice vlnggen)")
    return COSIM.read_text().replace("$ROOT/", f"{ROOT}/")


def deck(first_mv, second_mv, step_mv, cells, corner, continuous=False, options=OPTIONS, max_step_ns=MAX_STEP_NS):
    name = "sikomp_cal_cells" if cells else "sikomp_cal_logic"
    mode = f"{corner.vdd:g}" if continuous else "0"
    header = spice.header(corner) if cells else f".param vdd={corner.vdd:g}\n"
    vdd = corner.vdd
    bits = " + ".join(f"{2 ** k}*v(trim{k})" for k in range(6))
    ns = 1e-9
    return f"""* Calibration logic against a behavioural comparator
{header}
{logic_text(cells)}
vdd vdd 0 {{vdd}}

* clock, reset and request through 1 kohm
vclk clk_src 0 pulse(0 {{vdd}} {(CLOCK_DELAY_NS - 0.025) * ns:g} 50p 50p {(PERIOD_NS / 2 - 0.05) * ns:g} {PERIOD_NS * ns:g})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {(RESET_RISE_NS - 0.025) * ns:g} 0 {(RESET_RISE_NS + 0.025) * ns:g} {{vdd}})
rrst rst_src rst_n 1k
vcal cal_src 0 pwl(0 0 {(CAL_RISE_NS - 0.025) * ns:g} 0 {(CAL_RISE_NS + 0.025) * ns:g} {{vdd}} {(CAL_FALL_NS - 0.025) * ns:g} {{vdd}} {(CAL_FALL_NS + 0.025) * ns:g} 0)
rcal cal_src cal 1k

* static pins: MODE, EN high, HYST 3
vmode mode_src 0 {mode}
rmode mode_src mode 1k
ven en_src 0 {{vdd}}
ren en_src en 1k
vhyst1 hyst1_src 0 {{vdd}}
rhyst1 hyst1_src hyst1 1k
vhyst0 hyst0_src 0 {{vdd}}
rhyst0 hyst0_src hyst0 1k

* comparator stand-in: offset steps between the two searches
voffset offset 0 pwl(0 {first_mv * 1e-3:g} {OFFSET_STEP_NS * ns:g} {first_mv * 1e-3:g} {(OFFSET_STEP_NS + 1) * ns:g} {second_mv * 1e-3:g})
bcode code 0 v = ({bits}) / {vdd:g}
btrip trip 0 v = v(offset) + {step_mv * 1e-3:g} * (v(code) - 31.5) + {step_mv * 1e-3:g} * (v(half) / {vdd:g} - 0.5) / 2
bgroups groups 0 v = (4*v(group2) + 2*v(group1) + v(group0)) / {vdd:g}
bdec dec_src 0 v = {vdd:g} / 2 * (1 + tanh(v(trip) / 100u))
rdec dec_src dec 1k
cdec dec 0 1p

x1 vdd 0 clk rst_n cal dec mode en hyst1 hyst0 trim5 trim4 trim3 trim2 trim1 trim0 half done group2 group1 group0
+ {name}
ctrim5 trim5 0 5f
ctrim4 trim4 0 5f
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f
chalf half 0 5f
cdone done 0 5f
cgroup2 group2 0 5f
cgroup1 group1 0 5f
cgroup0 group0 0 5f

.option {options}
.control
set num_threads=1
save v(done) v(code) v(half) v(cal) v(rst_n) v(groups) vdd#branch
tran 100p {STOP_NS * ns:g} 0 {max_step_ns * ns:g}
meas tran t_done_first when v(done)={vdd / 2:g} rise=1
meas tran t_done_fall when v(done)={vdd / 2:g} fall=1
meas tran t_done_second when v(done)={vdd / 2:g} rise=2
meas tran code_first find v(code) at={(CAL_RISE_NS - 10) * ns:g}
meas tran half_first find v(half) at={(CAL_RISE_NS - 10) * ns:g}
meas tran code_second find v(code) at={(STOP_NS - 10) * ns:g}
meas tran half_second find v(half) at={(STOP_NS - 10) * ns:g}
meas tran groups_searching find v(groups) at={(CAL_RISE_NS + 600) * ns:g}
meas tran groups_second find v(groups) at={(STOP_NS - 10) * ns:g}
meas tran idd_avg avg vdd#branch from={(CAL_RISE_NS) * ns:g} to={(CAL_RISE_NS + 1200) * ns:g}
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", action="store_true", help="use the transistor netlist of the sg13g2 cells")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--first-mv", type=float, default=-10.3)
    parser.add_argument("--second-mv", type=float, default=17.9)
    parser.add_argument("--step-mv", type=float, default=1.2)
    parser.add_argument("--continuous", action="store_true", help="search in continuous mode (MODE high)")
    args = parser.parse_args(argv)

    corner = spice.corner(args.corner)
    folder = (Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/run/logic")) / ("cells" if args.cells else "cosim")
              / ("continuous" if args.continuous else "clocked"))
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(deck(args.first_mv, args.second_mv, args.step_mv, args.cells, corner, args.continuous), folder,
                    "search")
    found = spice.values(log)
    missing = [key for key in ("t_done_first", "t_done_fall", "t_done_second", "code_first", "code_second",
                               "half_first", "half_second", "groups_searching", "groups_second") if key not in found]
    if missing:
        print(f"missing figures: {' '.join(missing)}", file=sys.stderr)
        return 1

    expected = (ideal_code(args.first_mv, args.step_mv), ideal_code(args.second_mv, args.step_mv))
    codes = (round(found["code_first"]), round(found["code_second"]))
    halves = (found["half_first"] / corner.vdd, found["half_second"] / corner.vdd)
    cycles = (len(clock_edges(RESET_RISE_NS, found["t_done_first"] * 1e9)),
              len(clock_edges(CAL_RISE_NS, found["t_done_second"] * 1e9)))
    fall_edges = len(clock_edges(CAL_RISE_NS, found["t_done_fall"] * 1e9))

    failures = 0
    for label, code, want, half, count in zip(("reset", "cal"), codes, expected, halves, cycles):
        good = code == want and half > 0.9 and count <= 64
        failures += not good
        print(f"code_{label} = {code}")
        print(f"expected_code_{label} = {want}")
        print(f"cycles_{label} = {count}")
    failures += fall_edges > 3
    print(f"done_fall_edges = {fall_edges}")

    # HYST is 3, so every group is on after DONE in continuous mode and none while searching
    groups = (round(found["groups_searching"]), round(found["groups_second"]))
    failures += groups != (0, 7 if args.continuous else 0)
    print(f"groups_searching = {groups[0]}")
    print(f"groups_done = {groups[1]}")
    supply = re.search(r"^idd_avg\s*=\s*([-+0-9.eE]+)", log, re.M)
    if args.cells and supply:
        print(f"idd_ua = {-float(supply.group(1)) * 1e6:.2f}")
    print(f"spice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.1f}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
