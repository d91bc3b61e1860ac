"""Continuous mode at a fixed trim code: the trip point, the hysteresis thresholds for HYST 1 to 3, the
OUT edges while a slow ramp crosses each threshold, the supply current with the clock stopped and the
input resting on the trip point, and the model's hysteresis width from DC block runs on the same netlist.

The thresholds come from slow transient ramps. A DC sweep cannot follow the loop across its fold: where
the branch it is on ends, the solver must find the other one from a point that no longer exists, and at
slow_cold on the extracted core that failed (doc/notes/hysteresis-bench.md). Each ramp starts below both
thresholds, moves quickly to RAMP_V under the model's estimate of the rising threshold, ramps through it
at 1 mV/us, moves quickly to RAMP_V above the falling one and ramps down through it."""

import sys

import numpy as np

from model import equations, fit
from sikomp import bench, measure

CODE = 32
# units steered by the enabled groups at HYST 1, 2 and 3 (groups of 4, 4 and 8)
GROUPS = {1: (0b001, 4), 2: (0b011, 8), 3: (0b111, 16)}
TRIP_SWEEP = "dc vvid -0.01 0.01 2e-5"
RAMP_V = 1.5e-3
SLOPE_V_PER_S = 1e-3 / 1e-6
MOVE_S = 0.2e-6
RAMP_S = 2 * RAMP_V / SLOPE_V_PER_S
RISING = (MOVE_S, MOVE_S + RAMP_S)
FALLING = (2 * MOVE_S + RAMP_S, 2 * MOVE_S + 2 * RAMP_S)
STOP_S = FALLING[1] + 0.1e-6


def schedule(up, down):
    """PWL points of the differential input for estimated thresholds up (rising) and down (falling)."""
    return [(0.0, down - 2 * RAMP_V), (RISING[0], up - RAMP_V), (RISING[1], up + RAMP_V),
            (FALLING[0], down + RAMP_V), (FALLING[1], down - RAMP_V), (STOP_S, down - RAMP_V)]


def crossing_input(time_s, wave, level, points, rising, after_s=0.0):
    """The differential input, from the PWL points, at the first crossing of level by a waveform after
    after_s (rising or falling), and the crossing's time; None where it does not cross."""
    time_s, wave = np.asarray(time_s, dtype=float), np.asarray(wave, dtype=float)
    sign = 1.0 if rising else -1.0
    above = sign * (wave - level) > 0
    index = np.nonzero(above[1:] & ~above[:-1] & (time_s[1:] > after_s))[0]
    if len(index) == 0:
        return None
    i = index[0]
    crossed = time_s[i] + (level - wave[i]) * (time_s[i + 1] - time_s[i]) / (wave[i + 1] - wave[i])
    return float(np.interp(crossed, [p for p, _ in points], [v for _, v in points])), float(crossed)


def static_run(setup):
    """DC block runs for the model, the trip point with the groups off, and the supply current there."""
    vdd = setup.vdd
    body = bench.fixture(bench.swept_inputs(), clock=False, trim_code=CODE, mode=1) + fit.TEST_SOURCE
    # the supply current is read in a transient from the SR latch's defined state, with the input held at
    # the trip point, where the CT amp's inverters conduct most; a DC solution may leave the SR latch
    # at its metastable point
    control = fit.dc_control(vdd).splitlines() + [
        "alter itest = 0", TRIP_SWEEP, f"meas dc trip when v(xdut.ct)={vdd / 2:.6g} rise=1", 'echo "trip_v = $&trip"',
        'set trip_centre = "$&trip"', "alter vvid dc = $trip_centre", "tran 0.1n 300n 0 1n",
        "meas tran ct_idd_avg avg i(vdd) from=200n to=300n", "let ct_idd = -ct_idd_avg * 1e6", 'echo "ct_idd_ua = $&ct_idd"']
    text = bench.deck(setup, "continuous mode: trip point and model weights", body + "\n".join([".control", *control, ".endc"]) + "\n")
    log = bench.run(setup, text, "static")
    values = bench.spice.values(log)
    missing = [name for name in ("trip_v", "ct_idd_ua") if name not in values]
    if missing:
        raise SystemExit(f"hysteresis: no {', '.join(missing)} printed")
    return values, fit.dc_weights(fit.dc_readings(log))


def ramp_run(setup, hyst, estimate):
    """The transient through one HYST setting's estimated thresholds, in its own session. Returns the file
    of ct and OUT."""
    vdd = setup.vdd
    groups, _ = GROUPS[hyst]
    inputs = ["Vcm cm 0 {vcm}", "Vvid vid 0 dc 0 pwl(0 0 1 0)", "Einp srcp cm vid 0 0.5", "Einn srcn cm vid 0 -0.5"]
    body = bench.fixture(inputs, clock=False, trim_code=CODE, mode=1, groups=groups)
    points = schedule(*estimate)
    lines = [".control", f"alter vvid dc = {points[0][1]:.6g}",
             f"alter @vvid[pwl] = [ {' '.join(f'{t:.6g} {v:.6g}' for t, v in points)} ]",
             f"tran 1n {STOP_S:.6g} 0 2n", f"wrdata ramp{hyst}.txt v(xdut.ct) v(out)", ".endc"]
    text = bench.deck(setup, f"continuous mode: slow ramps through the thresholds of HYST {hyst}", body + "\n".join(lines) + "\n")
    bench.run(setup, text, f"ramp{hyst}")
    return setup.folder / f"ramp{hyst}.txt"


def loop_check(setup):
    """HYST 1's thresholds by DC sweeps up and down, or None where a sweep cannot follow the loop.

    A loop with the right sign folds, and a DC sweep may fail there. A feedback of the wrong sign has no
    fold, so the sweeps pass and give a width of zero or less; the ramps would then only simulate ct
    oscillating, slowly enough to stop the simulator."""
    vdd = setup.vdd
    groups, _ = GROUPS[1]
    body = bench.fixture(bench.swept_inputs(), clock=False, trim_code=CODE, mode=1, groups=groups)
    control = [".control", "dc vvid -0.03 0.03 1e-4", f"meas dc up when v(xdut.ct)={vdd / 2:.6g} rise=1",
               'echo "up_v = $&up"', "dc vvid 0.03 -0.03 -1e-4", f"meas dc down when v(xdut.ct)={vdd / 2:.6g} fall=1",
               'echo "down_v = $&down"', ".endc"]
    try:
        log = bench.run(setup, bench.deck(setup, "continuous mode: HYST 1 by DC sweeps", body + "\n".join(control) + "\n"),
                        "loop_check")
    except bench.spice.SpiceError:
        return None
    values = bench.spice.values(log)
    if "up_v" not in values or "down_v" not in values:
        return None
    return values["up_v"], values["down_v"]


def main():
    setup = bench.setup_from_environment()
    vdd = setup.vdd
    values, weights = static_run(setup)
    trip = values["trip_v"]
    print(f"trip_mv = {trip * 1e3:.4f}")
    print(f"ct_idd_ua = {values['ct_idd_ua']:.3f}")
    print(f"unit_step_mv = {equations.unit_current(weights) / weights.gm_in_s * 1e3:.4f}")

    check = loop_check(setup)
    if check is not None and measure.hysteresis(*check) <= 0:
        print(f"width_h1_mv = {measure.hysteresis(*check) * 1e3:.4f}")
        print("# HYST 1 has no hysteresis loop in DC sweeps, so no ramp was run")
        return 0

    models = {hyst: equations.hysteresis_width(weights, units) for hyst, (_, units) in GROUPS.items()}
    estimates = {hyst: (trip + width / 2, trip - width / 2) for hyst, width in models.items()}

    centres, errors, counts = [], [], []
    for hyst in GROUPS:
        path = ramp_run(setup, hyst, estimates[hyst])
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 4:
            raise SystemExit(f"hysteresis: {path.name} has {data.shape[1]} columns, expected 4")
        time_s, ct, out = data[:, 0], data[:, 1], data[:, 3]
        points = schedule(*estimates[hyst])
        # A threshold outside its slow ramp is still found in a quick move, less exactly, and a loop that
        # closed gives a width near zero, which the rows fail.
        rise = crossing_input(time_s, ct, vdd / 2, points, rising=True)
        fall = rise and crossing_input(time_s, ct, vdd / 2, points, rising=False, after_s=rise[1])
        upper, lower = (rise[0], fall[0]) if rise and fall else (None, None)
        for label, window in (("rising", RISING), ("falling", FALLING)):
            count = measure.crossings(time_s, out, vdd / 2, *window)
            counts.append(count)
            print(f"edges_h{hyst}_{label} = {count}")
        width = None if upper is None or lower is None else measure.hysteresis(upper, lower)
        if width is None or width <= 0:
            # A feedback of the wrong sign closes the loop, and ct then oscillates through every ramp, more
            # slowly to simulate the more units a group steers. The stronger settings are not run.
            if width is not None:
                print(f"width_h{hyst}_mv = {width * 1e3:.4f}")
            print(f"# HYST {hyst} gave no hysteresis loop, so the stronger settings were not run")
            break
        centre = (upper + lower) / 2 - trip
        centres.append(centre)
        if width > 0:
            errors.append(abs(models[hyst] - width) / width * 100)
        print(f"width_h{hyst}_mv = {width * 1e3:.4f}")
        print(f"centre_h{hyst}_mv = {centre * 1e3:.4f}")
        print(f"model_width_h{hyst}_mv = {models[hyst] * 1e3:.4f}")
    print(f"edges = {measure.farthest_count(counts)}")
    if len(centres) == len(GROUPS):
        print(f"centre_mv = {measure.farthest(centres) * 1e3:.4f}")
    if len(errors) == len(GROUPS):
        print(f"model_width_error_pct = {max(errors):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
