"""Calibration from reset with the logic in the loop, then the residual offset at the code it found,
and the model's residual at that code from parameters fitted on the same netlist and mismatch sample.

The residual is a trip search with the trim code and half unit held by sources on the same netlist,
so it sees the same mismatch sample as the calibration run. The model is evaluated at the transistors'
final code and half state, because two right searches can end one code apart.

force_mv, where a row sets it, is a differential input held through the calibration, as a part with that
much offset of the other sign would see, so that the search ends far from mid code. The residual is the
trip point less the forced input, and the model must predict the trip point from its bit weights."""

import sys

from model import equations, fit
from sikomp import bench, measure, sequence, trip

# seven halvings of +-2.5 mV leave 0.04 mV; a residual beyond the window reads as its end and fails
SEARCH_V = 2.5e-3
STEPS = 7


def main():
    setup = bench.setup_from_environment()
    vdd = setup.vdd
    force_v = float(setup.params.get("force_mv", 0)) * 1e-3
    done_at, code, half = bench.calibration_from_reset(setup, force_v)
    print(f"trim_code = {code}")
    print(f"half_state = {half}")
    print(f"cycles = {measure.cycles(sequence.RESET_RELEASE_S, done_at, sequence.PERIOD_S)}")

    # model parameters, then the residual, in one session on the calibration run's netlist and sample
    body = bench.fixture(bench.swept_inputs(), trim_code=code, half=half, first_edge_ns=trip.FIRST_EDGE_NS)
    body += fit.TEST_SOURCE
    control = fit.control(vdd) + "\n".join(bench.code_alters(code, vdd, half)) + "\n"
    control += trip.control(force_v - SEARCH_V, force_v + SEARCH_V, STEPS, vdd)
    log = bench.run(setup, bench.deck(setup, "model parameters and residual offset", body + f".control\n{control}.endc\n"),
                    "residual")
    trip_v, at_end = trip.parse(log)
    residual = trip_v - force_v
    if at_end:
        print(f"# the trip point lies at an end of the +-{SEARCH_V * 1e3:g} mV search, so the residual is at least that")
    print(f"residual_mv = {residual * 1e3:.4f}")

    parameters = fit.from_run(log, setup.folder)
    print("\n".join(fit.report(parameters)))
    own_code, own_half = equations.search(parameters, input_v=force_v)
    print(f"model_trim_code = {own_code}")
    print(f"model_residual_own_code_mv = {(equations.trip_point(parameters, own_code, own_half) - force_v) * 1e3:.4f}")
    model_trip = equations.trip_point(parameters, code, half)
    print(f"model_residual_mv = {(model_trip - force_v) * 1e3:.4f}")
    print(f"model_error_mv = {abs(model_trip - trip_v) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
