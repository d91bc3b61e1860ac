"""Power-down and wake-up in the continuous mode, with the logic in the loop.

EN falls with IREF, as a microcontroller powers the comparator down, and both come back after
OFF_CYCLES. With abandon = 0 the comparator is powered down after DONE: DONE must rise again
WAKE_CYCLES after EN with the kept code, and 5 mV of either sign must be decided right from then on.
With abandon = 1 it is powered down in mid-search: the search restarts after the wake-up count on a
settled bias, and the residual offset at its final code must be as small as after a plain calibration.
The bias and the logic's count are the same in both modes. The continuous mode is taken because its
latch clock rests, so the 128-cycle wait costs a fraction of a clocked one."""

import sys

import numpy as np

from benches import ct
from sikomp import bench, measure, sequence

WAKE_CYCLES = 128
OFF_CYCLES = 20
# EN and IREF move this long after an edge
PIN_LAG_S = 5e-9
KEPT_OFF_EDGE = 64
ABANDON_OFF_EDGE = 20
DECISIONS = [5, -5, 5, 5, -5, -5]
HOLD_S = 200e-9
MV = 1e-3


def pins(vdd, off_edge):
    off = sequence.edge(off_edge) + PIN_LAG_S
    on = sequence.edge(off_edge + OFF_CYCLES) + PIN_LAG_S
    en = f"pwl(0 {vdd:g} {off:.6g} {vdd:g} {off + 50e-12:.6g} 0 {on:.6g} 0 {on + 50e-12:.6g} {vdd:g})"
    iref = f"pwl(0 5u {off:.6g} 5u {off + 10e-9:.6g} 0 {on:.6g} 0 {on + 10e-9:.6g} 5u)"
    return bench.Pins(mode=1, en=en, iref=iref), on


def kept(setup):
    vdd = setup.vdd
    pin_sources, on_s = pins(vdd, KEPT_OFF_EDGE)
    # the logic raises DONE on the 128th edge after EN, and the first input is applied right after it
    start = sequence.edge(KEPT_OFF_EDGE + OFF_CYCLES + WAKE_CYCLES) + sequence.INPUT_LAG_S
    points, holds = [(0.0, 0.0), (start, 0.0)], []
    for j, value in enumerate(DECISIONS):
        begin = start + j * HOLD_S
        points += [(begin + 50e-12, value * MV), (begin + HOLD_S, value * MV)]
        holds.append((begin, begin + HOLD_S))
    stop = holds[-1][1] + 5e-9
    _, waves = bench.whole_circuit(setup, "power-down after DONE, then wake-up", points, stop, "wakeup",
                                   max_step="1n", pins=pin_sources)
    t = waves["time"]
    first_done = sequence.rising_time(t, waves["done"], vdd / 2, sequence.RESET_RELEASE_S)
    if first_done is None or first_done > on_s:
        raise SystemExit("wakeup: DONE did not rise before the power-down")
    code_before = sequence.calibrated(t, waves, vdd, on_s - 1e-9)[1:]
    done_s = sequence.rising_time(t, waves["done"], vdd / 2, on_s)
    if done_s is None:
        raise SystemExit("wakeup: DONE did not rise again after EN")
    code_after = sequence.calibrated(t, waves, vdd, t[-1] - 1e-9)[1:]
    print(f"trim_code = {code_after[0]}")
    print(f"code_kept = {int(code_before == code_after)}")
    print(f"done_cycles = {measure.cycles(on_s, done_s, sequence.PERIOD_S)}")
    if done_s > start:
        raise SystemExit(f"wakeup: DONE rose after the first input was applied, at {done_s * 1e9:.1f} ns")
    levels = sequence.sample(t, waves["out"], [end - 1e-9 for _, end in holds])
    if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        raise SystemExit("wakeup: OUT is between levels at the end of a hold")
    values = [value * MV for value in DECISIONS]
    print(f"correct_pct = {100.0 * sequence.correct(levels > vdd / 2, values) / len(values):.2f}")


def abandoned(setup):
    vdd = setup.vdd
    pin_sources, on_s = pins(vdd, ABANDON_OFF_EDGE)
    stop = sequence.edge(ABANDON_OFF_EDGE + OFF_CYCLES + WAKE_CYCLES + 64)
    _, waves = bench.whole_circuit(setup, "power-down in mid-search, then wake-up", [(0.0, 0.0)], stop, "wakeup",
                                   max_step="1n", pins=pin_sources, until_done=True)
    t = waves["time"]
    done_s, code, half = sequence.calibrated(t, waves, vdd, t[-1] - 1e-9)
    if done_s < on_s:
        raise SystemExit("wakeup: DONE rose before the power-down ended")
    print(f"trim_code = {code}")
    print(f"half_state = {half}")
    print(f"done_cycles = {measure.cycles(on_s, done_s, sequence.PERIOD_S)}")
    print(f"residual_mv = {ct.residual(setup, code, half, 0.0) * 1e3:.4f}")


def main():
    setup = bench.setup_from_environment()
    case = setup.params.get("abandon")
    try:
        case = float(case)
    except (TypeError, ValueError):
        raise SystemExit(f"wakeup: abandon must be 0 or 1, not {case!r}")
    if case not in (0, 1):
        raise SystemExit(f"wakeup: abandon must be 0 or 1, not {case!r}")
    (abandoned if case == 1 else kept)(setup)
    return 0


if __name__ == "__main__":
    sys.exit(main())
