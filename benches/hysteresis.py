"""Continuous mode at a fixed trim code: the trip point, the hysteresis thresholds for HYST 1 to 3 by DC
sweeps up and down, the supply current with the clock stopped and the input resting on the trip point,
and the model's hysteresis width from DC block runs on the same netlist."""

import sys

from model import equations, fit
from sikomp import bench, measure

CODE = 32
# units steered by the enabled groups at HYST 1, 2 and 3 (groups of 4, 4 and 8)
GROUPS = {1: (0b001, 4), 2: (0b011, 8), 3: (0b111, 16)}
# Widths reach 26 mV at the largest step, and the trip point at the reset code lies within a few mV.
# A DC sweep starts from the solution of the point before, so an upward and a downward sweep follow the
# two branches of the loop. The thresholds are read on ct, the CT amp's output, which OUT follows in the
# continuous mode: a DC solution may leave the SR latch at its metastable point, and that level reaches
# the output select's gates.
RANGE_V = 0.03
STEP_V = 1e-4


def sweeps(vdd, groups, name):
    level = vdd / 2
    lines = [f"alter vgroup{bit} = {((groups >> bit) & 1) * vdd:g}" for bit in (2, 1, 0)]
    lines += [f"dc vvid {-RANGE_V:g} {RANGE_V:g} {STEP_V:g}",
              f"meas dc {name}_up when v(xdut.ct)={level:.6g} rise=1",
              f'echo "{name}_up_v = $&{name}_up"']
    if groups == 0:
        # The supply current is read in a transient from the SR latch's defined state, with the input held
        # at the trip point, where the CT amp's inverters conduct most. A DC solution may leave the SR
        # latch at its metastable point.
        lines += [f'set trip_centre = "$&{name}_up"', "alter vvid dc = $trip_centre", "tran 0.1n 300n 0 1n",
                  "meas tran ct_idd_avg avg i(vdd) from=200n to=300n", "let ct_idd = -ct_idd_avg * 1e6",
                  'echo "ct_idd_ua = $&ct_idd"']
    lines += [f"dc vvid {RANGE_V:g} {-RANGE_V:g} {-STEP_V:g}",
              f"meas dc {name}_down when v(xdut.ct)={level:.6g} fall=1",
              f'echo "{name}_down_v = $&{name}_down"']
    return lines


def main():
    setup = bench.setup_from_environment()
    vdd = setup.vdd
    body = bench.fixture(bench.swept_inputs(), clock=False, trim_code=CODE, mode=1) + fit.TEST_SOURCE
    control = fit.dc_control(vdd).splitlines() + ["alter itest = 0"]
    control += sweeps(vdd, 0, "trip")
    for hyst, (groups, _) in GROUPS.items():
        control += sweeps(vdd, groups, f"hyst{hyst}")
    text = bench.deck(setup, "continuous mode: trip point and hysteresis", body + "\n".join([".control", *control, ".endc"]) + "\n")
    log = bench.run(setup, text, "hysteresis")
    values = bench.spice.values(log)

    names = ["trip_up_v", "trip_down_v", "ct_idd_ua"] + [f"hyst{h}_{d}_v" for h in GROUPS for d in ("up", "down")]
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit(f"hysteresis: no {', '.join(missing)} printed (a threshold outside +-{RANGE_V * 1e3:g} mV?)")
    trip = values["trip_up_v"]
    print(f"trip_mv = {trip * 1e3:.4f}")
    print(f"trip_loop_mv = {(values['trip_up_v'] - values['trip_down_v']) * 1e3:.4f}")
    print(f"ct_idd_ua = {values['ct_idd_ua']:.3f}")

    weights = fit.dc_weights(fit.dc_readings(log))
    print(f"unit_step_mv = {equations.unit_current(weights) / weights.gm_in_s * 1e3:.4f}")
    centres, errors = [], []
    for hyst, (_, units) in GROUPS.items():
        upper, lower = values[f"hyst{hyst}_up_v"], values[f"hyst{hyst}_down_v"]
        width = measure.hysteresis(upper, lower)
        centre = (upper + lower) / 2 - trip
        model = equations.hysteresis_width(weights, units)
        centres.append(centre)
        # a loop that closed has no width to compare the model with, and its row fails on the width
        if width > 0:
            errors.append(abs(model - width) / width * 100)
        print(f"width_h{hyst}_mv = {width * 1e3:.4f}")
        print(f"centre_h{hyst}_mv = {centre * 1e3:.4f}")
        print(f"model_width_h{hyst}_mv = {model * 1e3:.4f}")
    print(f"centre_mv = {measure.farthest(centres) * 1e3:.4f}")
    if len(errors) == len(GROUPS):
        print(f"model_width_error_pct = {max(errors):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
