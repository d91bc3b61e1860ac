"""Calibration from reset with the logic in the loop, then the residual offset from a slow ramp each way."""

import sys

from sikomp import bench, measure, sequence

RAMP_V = 3e-3
RAMP_CYCLES = 120


def main():
    setup = bench.setup_from_environment()
    points = sequence.ramps(RAMP_V, RAMP_CYCLES)
    stop = sequence.stop_time(2 * RAMP_CYCLES)
    _, waves = bench.whole_circuit(setup, "calibration and residual offset", points, stop, "calibration",
                                  max_step="20p")
    t, vdd = waves["time"], setup.vdd

    done_at = sequence.rising_time(t, waves["done"], vdd / 2, sequence.RESET_RELEASE_S)
    if done_at is None:
        raise SystemExit("calibration: done never rose")
    cycles = measure.cycles(sequence.RESET_RELEASE_S, done_at, sequence.PERIOD_S)
    final = [sequence.sample(t, waves[f"trim{bit}"], sequence.edge(sequence.STIMULUS_EDGE))[0] for bit in range(5, -1, -1)]
    half = sequence.sample(t, waves["half"], sequence.edge(sequence.STIMULUS_EDGE))[0] > vdd / 2

    levels = sequence.decisions(t, waves["out"], vdd, sequence.STIMULUS_EDGE + 1, 2 * RAMP_CYCLES)
    up, down = sequence.ramp_trip(levels, RAMP_V, RAMP_CYCLES)
    print(f"trim_code = {sequence.code(final, vdd)}")
    print(f"half_state = {int(half)}")
    print(f"cycles = {cycles}")
    if up is None or down is None:
        print(f"# the decisions did not flip inside +-{RAMP_V * 1e3:g} mV, so the residual is at least that")
        print(f"residual_mv = {RAMP_V * 1e3:.4f}")
        return 0
    print(f"hysteresis_mv = {(up - down) * 1e3:.4f}")
    print(f"residual_mv = {(up + down) / 2 * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
