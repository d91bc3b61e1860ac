"""Clocked decisions just above the trip point, with the clock running: they must not alternate.

The trip point at the reset code comes from a bisection that starts each decision with the SR latch
low. The input is then held OFFSETS_V above it, each for CYCLES edges, and every decision is read. A
latch whose trip point moves with the decision it holds gives 1, 0, 1, 0 there."""

import sys

import numpy as np

from sikomp import bench, sequence, trip

CODE = 32
SEARCH_V = 4e-3
STEPS = 10
OFFSETS_V = (0.05e-3, 0.15e-3)
CYCLES = 8
# the input moves 1 ns after an edge, so the next edge decides it
FIRST_EDGE = 1


def changes(levels):
    """How many times a run of decisions changes from one to the next."""
    levels = [bool(level) for level in levels]
    if len(levels) < 2:
        raise ValueError("changes need at least two decisions")
    return sum(a != b for a, b in zip(levels, levels[1:]))


def main():
    setup = bench.setup_from_environment()
    vdd = setup.vdd
    body = bench.fixture(bench.swept_inputs(), trim_code=CODE, first_edge_ns=trip.FIRST_EDGE_NS)
    control = trip.control(-SEARCH_V, SEARCH_V, STEPS, vdd)
    log = bench.run(setup, bench.deck(setup, "trip point at the reset code", body + f".control\n{control}.endc\n"), "trip")
    trip_v, at_end = trip.parse(log)
    if at_end:
        raise SystemExit(f"alternation: the trip point lies at an end of the +-{SEARCH_V * 1e3:g} mV search")
    print(f"trip_mv = {trip_v * 1e3:.4f}")

    points, start = [(0.0, trip_v + OFFSETS_V[0])], sequence.edge(FIRST_EDGE - 1) + sequence.INPUT_LAG_S
    for offset in OFFSETS_V:
        points += [(start + 50e-12, trip_v + offset), (start + CYCLES * sequence.PERIOD_S, trip_v + offset)]
        start += CYCLES * sequence.PERIOD_S
    stop = sequence.edge(FIRST_EDGE + len(OFFSETS_V) * CYCLES) + sequence.SAMPLE_LAG_S
    body = bench.fixture(bench.pwl_inputs(points, setup.vcm), trim_code=CODE)
    body += bench.decision_steps(stop, 50e-12)
    control = [".control", "save v(out)", f"tran 0.1n {stop:.6g} 0 500p", "linearize v(out)", "wrdata decisions.txt v(out)",
               ".endc"]
    bench.run(setup, bench.deck(setup, "decisions just above the trip point", body + "\n".join(control) + "\n"), "decisions")
    data = np.loadtxt(setup.folder / "decisions.txt", ndmin=2)
    if data.shape[1] != 2:
        raise SystemExit(f"alternation: decisions.txt has {data.shape[1]} columns, expected 2")
    worst = 0
    for index, offset in enumerate(OFFSETS_V):
        levels = sequence.decisions(data[:, 0], data[:, 1], vdd, FIRST_EDGE + index * CYCLES, CYCLES)
        count = changes(levels)
        worst = max(worst, count)
        print(f"# decisions {offset * 1e6:.0f} uV above the trip point: {''.join('1' if level else '0' for level in levels)}")
        print(f"changes_{offset * 1e6:.0f}uv = {count}")
    print(f"changes = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
