"""Continuous mode from reset: a continuous calibration with the logic in the loop, then, with the clock
stopped, a sequence of held large inputs and small steps of both signs, each read at the end of its
hold, and the delay of 10 mV after 100 mV of the other sign. The residual offset is the DC trip point of the continuous path
at the final code, on the same netlist and mismatch sample.

force_mv, where the row sets it, is a differential input held through the calibration, as a part with
that much offset of the other sign would see. Every input and the residual are taken against it.
hyst, where given (`make sim MODE=ct HYST=2`), enables the hysteresis after DONE, and every step then
lies that far beyond its threshold: the nominal half width is added to each input's size."""

import sys

import numpy as np

from sikomp import bench, measure, sequence

MV = 1e-3
HOLD_S = 150e-9
LONG_S = 400e-9
# (value in mV, hold)
STEPS = [(5, HOLD_S), (-5, HOLD_S), (20, HOLD_S), (-20, HOLD_S), (-100, LONG_S), (10, HOLD_S), (100, LONG_S),
         (-10, HOLD_S), (5, HOLD_S), (-5, HOLD_S), (50, HOLD_S), (-50, HOLD_S), (5, HOLD_S)]
# the steps whose delay is measured: 10 mV after 100 mV of the other sign
DELAY_STEPS = (5, 7)
RESIDUAL_SWEEP_V = 5e-3
RESIDUAL_STEP_V = 2e-5
WAVES = ["v(xdut.ct)", "v(group0)"]


# nominal half width of the hysteresis at HYST 0 to 3 (2, 4 and 8 steps of 1.3 mV)
HALF_WIDTH_MV = {0: 0.0, 1: 2.6, 2: 5.2, 3: 10.4}


def inputs(hyst=0):
    """The steps' differential inputs in V, each beyond the nominal threshold by its own size."""
    return [(value + (HALF_WIDTH_MV[hyst] if value > 0 else -HALF_WIDTH_MV[hyst])) * MV for value, _ in STEPS]


def schedule(force_v, hyst=0):
    """PWL points: the forced input through the calibration, then each step from the stimulus edge on.
    Returns the points, the (start, end) of each hold, and the stop time."""
    start = sequence.edge(sequence.STIMULUS_EDGE) + sequence.INPUT_LAG_S
    points, holds = [(0.0, force_v), (start, force_v)], []
    for value, (_, hold) in zip(inputs(hyst), STEPS):
        points += [(start + 50e-12, force_v + value), (start + hold, force_v + value)]
        holds.append((start, start + hold))
        start += hold
    return points, holds, start + 10e-9


def stopped_clock(vdd, last_edge):
    """A 50 MHz clock that stops low after edge last_edge, as a microcontroller may stop it once the
    continuous mode is calibrated. The decisions need no clock, and the run takes long steps without it."""
    points = [(0.0, 0.0)]
    for k in range(last_edge + 1):
        rise = sequence.edge(k)
        points += [(rise, 0.0), (rise + 50e-12, vdd), (rise + sequence.PERIOD_S / 2, vdd),
                   (rise + sequence.PERIOD_S / 2 + 50e-12, 0.0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"


def residual(setup, code, half, force_v):
    """The continuous path's DC trip point at a code, less the forced input, read on ct, which OUT follows
    (a DC solution may leave the SR latch metastable, and its level reaches the output select)."""
    body = bench.fixture(bench.swept_inputs(), clock=False, trim_code=code, half=half, mode=1)
    low, high = force_v - RESIDUAL_SWEEP_V, force_v + RESIDUAL_SWEEP_V
    control = [".control", f"dc vvid {low:.6g} {high:.6g} {RESIDUAL_STEP_V:g}",
               f"meas dc ct_trip when v(xdut.ct)={setup.vdd / 2:.6g} rise=1", 'echo "ct_trip_v = $&ct_trip"', ".endc"]
    log = bench.run(setup, bench.deck(setup, "continuous trip point at the calibrated code", body + "\n".join(control) + "\n"),
                    "residual")
    values = bench.spice.values(log)
    if "ct_trip_v" not in values:
        raise SystemExit(f"ct: no trip point within +-{RESIDUAL_SWEEP_V * 1e3:g} mV of the forced input")
    return values["ct_trip_v"] - force_v


def main():
    setup = bench.setup_from_environment()
    vdd = setup.vdd
    force_v = float(setup.params.get("force_mv", 0)) * MV
    hyst = int(setup.params.get("hyst", 0))
    if hyst not in HALF_WIDTH_MV:
        raise SystemExit(f"ct: no HYST {hyst}")
    points, holds, stop = schedule(force_v, hyst)
    _, waves = bench.whole_circuit(setup, "continuous calibration, then decisions", points, stop, "ct",
                                   max_step="1n", waves=WAVES,
                                   pins=bench.Pins(mode=1, hyst=hyst, clock=stopped_clock(vdd, sequence.STIMULUS_EDGE)))
    t = waves["time"]
    done_at, code, half = sequence.calibrated(t, waves, vdd, sequence.edge(sequence.STIMULUS_EDGE))
    print(f"trim_code = {code}")
    print(f"half_state = {half}")
    print(f"cycles = {measure.cycles(sequence.RESET_RELEASE_S, done_at, sequence.PERIOD_S)}")
    before_done = waves["time"] < done_at
    if waves["group0"][before_done].max() > vdd / 2 or (hyst == 0 and waves["group0"].max() > vdd / 2):
        raise SystemExit("ct: a hysteresis group was enabled during the search or with HYST at 0")

    values = inputs(hyst)
    levels = sequence.sample(t, waves["out"], [end - 1e-9 for _, end in holds])
    if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        raise SystemExit("ct: OUT is between levels at the end of a hold")
    correct = sequence.correct(levels > vdd / 2, values)
    print(f"decisions = {len(values)}")
    print(f"correct_pct = {100.0 * correct / len(values):.2f}")

    delays = []
    for index in DELAY_STEPS:
        start, end = holds[index]
        rising = values[index] > 0
        wave = waves["out"] if rising else vdd - waves["out"]
        crossed = sequence.rising_time(t, wave, vdd / 2, start)
        if crossed is None or crossed > end:
            raise SystemExit(f"ct: OUT did not follow {values[index] * 1e3:+g} mV within its hold")
        delays.append((crossed - start) * 1e9)
        print(f"delay_{'rise' if rising else 'fall'}_ns = {delays[-1]:.3f}")
    print(f"delay_ns = {measure.worst(delays):.3f}")

    print(f"residual_mv = {residual(setup, code, half, force_v) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
