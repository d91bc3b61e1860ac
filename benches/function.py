"""Whole comparator from reset: calibration with the logic in the loop, then a checked decision sequence."""

import sys

from sikomp import bench, measure, sequence

MV = 1e-3
PATTERN = [5, -5, 100, -100, -5, 5, -100, 100, 20, -20, 5, 5, -5, -5, 100, -5, -100, 5, 50, -50]
# a large input held for eight cycles starves one preamp output, and the next 5 mV must still be right
HELD = [-100] * 8 + [5] + [300] * 8 + [-5]
VALUES = [v * MV for v in PATTERN + [-v for v in PATTERN[::-1]] + HELD]


def main():
    setup = bench.setup_from_environment()
    points = sequence.held_values(VALUES)
    stop = sequence.stop_time(len(VALUES))
    figures, waves = bench.whole_circuit(setup, "calibration, then decisions", points, stop, "function",
                                         average_from_s=sequence.edge(sequence.STIMULUS_EDGE), max_step="500p",
                                         decision_step=50e-12)
    t, vdd = waves["time"], setup.vdd

    done_at, code, _ = sequence.calibrated(t, waves, vdd, sequence.edge(sequence.STIMULUS_EDGE))
    levels = sequence.decisions(t, waves["out"], vdd, sequence.STIMULUS_EDGE + 1, len(VALUES))
    correct = sequence.correct(levels, VALUES)

    print(f"trim_code = {code}")
    print(f"cycles = {measure.cycles(sequence.RESET_RELEASE_S, done_at, sequence.PERIOD_S)}")
    print(f"decisions = {len(VALUES)}")
    # the logic runs through d_cosim here and draws no current: benches/supply.py has it in transistors
    print(f"idd_analog_ua = {figures['idd_ua']:.3f}")
    print(f"correct_pct = {100.0 * correct / len(VALUES):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
