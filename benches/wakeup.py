"""Power-down and wake-up in the clocked mode, with the logic in the loop.

EN falls with IREF, as a microcontroller powers the comparator down, and both come back after
OFF_CYCLES. With abandon = 0 the comparator is powered down after DONE: DONE must rise again
WAKE_CYCLES after EN with the kept code, and 5 mV must be decided right from the first edge after it.
With abandon = 1 it is powered down in mid-search: the search restarts after the wake-up count on a
settled bias, and the residual offset at its final code must be as small as after a plain calibration."""

import sys

from benches import calibration
from sikomp import bench, measure, sequence, trip

WAKE_CYCLES = 128
OFF_CYCLES = 50
# EN and IREF move this long after an edge
PIN_LAG_S = 5e-9
KEPT_OFF_EDGE = 64
ABANDON_OFF_EDGE = 20
DECISIONS = [5, -5, 5, 5, -5, -5, 5, -5]
MV = 1e-3


def pins(vdd, off_edge):
    off = sequence.edge(off_edge) + PIN_LAG_S
    on = sequence.edge(off_edge + OFF_CYCLES) + PIN_LAG_S
    en = f"pwl(0 {vdd:g} {off:.6g} {vdd:g} {off + 50e-12:.6g} 0 {on:.6g} 0 {on + 50e-12:.6g} {vdd:g})"
    iref = f"pwl(0 5u {off:.6g} 5u {off + 10e-9:.6g} 0 {on:.6g} 0 {on + 10e-9:.6g} 5u)"
    return bench.Pins(en=en, iref=iref), on


def kept(setup):
    vdd = setup.vdd
    pin_sources, on_s = pins(vdd, KEPT_OFF_EDGE)
    wake_edge = KEPT_OFF_EDGE + OFF_CYCLES + WAKE_CYCLES
    start = sequence.edge(wake_edge) + sequence.INPUT_LAG_S
    points = [(0.0, 0.0), (start, 0.0)]
    for j, value in enumerate(DECISIONS):
        points += [(start + j * sequence.PERIOD_S + 50e-12, value * MV), (start + (j + 1) * sequence.PERIOD_S, value * MV)]
    stop = sequence.edge(wake_edge + len(DECISIONS)) + sequence.SAMPLE_LAG_S + 1e-9
    edges = set(range(0, KEPT_OFF_EDGE)) | set(range(wake_edge - 2, wake_edge + len(DECISIONS) + 1))
    _, waves = bench.whole_circuit(setup, "power-down after DONE, then wake-up", points, stop, "wakeup",
                                   max_step="500p", decision_step=50e-12, decision_edges=edges, pins=pin_sources)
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
    first = wake_edge + 1
    if done_s > sequence.edge(first):
        raise SystemExit(f"wakeup: DONE rose after the first judged decision, at {done_s * 1e9:.1f} ns")
    levels = sequence.decisions(t, waves["out"], vdd, first, len(DECISIONS))
    values = [value * MV for value in DECISIONS]
    print(f"correct_pct = {100.0 * sequence.correct(levels, values) / len(values):.2f}")


def abandoned(setup):
    vdd = setup.vdd
    pin_sources, on_s = pins(vdd, ABANDON_OFF_EDGE)
    restart = ABANDON_OFF_EDGE + OFF_CYCLES + WAKE_CYCLES
    stop = sequence.edge(restart + 64)
    edges = set(range(0, ABANDON_OFF_EDGE + 2)) | set(range(restart - 2, restart + 66))
    _, waves = bench.whole_circuit(setup, "power-down in mid-search, then wake-up", [(0.0, 0.0)], stop, "wakeup",
                                   max_step="500p", decision_step=50e-12, decision_edges=edges, pins=pin_sources,
                                   until_done=True)
    t = waves["time"]
    done_s, code, half = sequence.calibrated(t, waves, vdd, t[-1] - 1e-9)
    if done_s < on_s:
        raise SystemExit("wakeup: DONE rose before the power-down ended")
    print(f"trim_code = {code}")
    print(f"half_state = {half}")
    print(f"done_cycles = {measure.cycles(on_s, done_s, sequence.PERIOD_S)}")
    body = bench.fixture(bench.swept_inputs(), trim_code=code, half=half, first_edge_ns=trip.FIRST_EDGE_NS)
    control = trip.control(-calibration.SEARCH_V, calibration.SEARCH_V, calibration.STEPS, vdd)
    log = bench.run(setup, bench.deck(setup, "residual offset after the wake-up", body + f".control\n{control}.endc\n"),
                    "residual")
    residual, at_end = trip.parse(log)
    if at_end:
        print(f"# the trip point lies at an end of the +-{calibration.SEARCH_V * 1e3:g} mV search")
    print(f"residual_mv = {residual * 1e3:.4f}")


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
