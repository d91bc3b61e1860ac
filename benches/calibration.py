"""Calibration from reset with the logic in the loop, then the residual offset at the code it found.

The residual is a trip search with the trim code and half unit held by sources on the same netlist,
so it sees the same mismatch sample as the calibration run."""

import sys

from sikomp import bench, measure, sequence, trip

# seven halvings of +-2.5 mV leave 0.04 mV; a residual beyond the window reads as its end and fails
SEARCH_V = 2.5e-3
STEPS = 7
# the first edge after the longest allowed search (64 cycles from reset release)
CALIBRATION_EDGES = 65


def main():
    setup = bench.setup_from_environment()
    stop = sequence.edge(CALIBRATION_EDGES)
    _, waves = bench.whole_circuit(setup, "calibration from reset", [(0.0, 0.0)], stop, "calibration",
                                   max_step="200p", decision_step=50e-12)
    t, vdd = waves["time"], setup.vdd
    done_at, code, half = sequence.calibrated(t, waves, vdd, stop - 1e-9)
    print(f"trim_code = {code}")
    print(f"half_state = {half}")
    print(f"cycles = {measure.cycles(sequence.RESET_RELEASE_S, done_at, sequence.PERIOD_S)}")

    body = bench.fixture(bench.swept_inputs(), trim_code=code, half=half, first_edge_ns=trip.FIRST_EDGE_NS)
    body += ".control\n" + trip.control(-SEARCH_V, SEARCH_V, STEPS, vdd, max_step="20p") + ".endc\n"
    residual, at_end = trip.parse(bench.run(setup, bench.deck(setup, "residual offset", body), "residual"))
    if at_end:
        print(f"# the trip point lies at an end of the +-{SEARCH_V * 1e3:g} mV search, so the residual is at least that")
    print(f"residual_mv = {residual * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
