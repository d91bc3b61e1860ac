"""Continuous mode with hysteresis: a slow ramp through each threshold must give exactly one OUT edge.

The thresholds come from DC sweeps up and down. Each transient then starts below both thresholds,
moves quickly to RAMP_V under the rising threshold, ramps through it at 1 mV/us, moves quickly to
RAMP_V above the falling threshold and ramps down through it. The charge that the group switches move
when ct flips pushes the outputs back the wrong way for a moment, and without the dummies that gave a
runt at a slow crossing."""

import sys

import numpy as np

from sikomp import bench, measure

CODE = 32
GROUPS = {1: 0b001, 2: 0b011, 3: 0b111}
RANGE_V = 0.03
STEP_V = 1e-4
RAMP_V = 1.5e-3
SLOPE_V_PER_S = 1e-3 / 1e-6
MOVE_S = 0.2e-6
RAMP_S = 2 * RAMP_V / SLOPE_V_PER_S
# times of the two slow ramps
RISING = (MOVE_S, MOVE_S + RAMP_S)
FALLING = (2 * MOVE_S + RAMP_S, 2 * MOVE_S + 2 * RAMP_S)
STOP_S = FALLING[1] + 0.1e-6


def schedule(up, down):
    """PWL points of the differential input for thresholds up (rising) and down (falling)."""
    return [(0.0, down - 2 * RAMP_V), (RISING[0], up - RAMP_V), (RISING[1], up + RAMP_V),
            (FALLING[0], down + RAMP_V), (FALLING[1], down - RAMP_V), (STOP_S, down - RAMP_V)]


def control(vdd, hyst, groups):
    level = vdd / 2
    up, down = f"up{hyst}", f"down{hyst}"
    lines = [f"alter vgroup{bit} = {((groups >> bit) & 1) * vdd:g}" for bit in (2, 1, 0)]
    # meas results live in their sweep's plot, so they are kept as strings for the next plot
    lines += [f"dc vvid {-RANGE_V:g} {RANGE_V:g} {STEP_V:g}", f"meas dc {up} when v(xdut.ct)={level:.6g} rise=1",
              f'echo "threshold_up{hyst}_v = $&{up}"', f'set {up} = "$&{up}"',
              f"dc vvid {RANGE_V:g} {-RANGE_V:g} {-STEP_V:g}", f"meas dc {down} when v(xdut.ct)={level:.6g} fall=1",
              f'echo "threshold_down{hyst}_v = $&{down}"', f'set {down} = "$&{down}"']
    points = []
    for time_s, (name, offset) in zip([t for t, _ in schedule(0, 0)],
                                       [(down, -2 * RAMP_V), (up, -RAMP_V), (up, RAMP_V), (down, RAMP_V),
                                        (down, -RAMP_V), (down, -RAMP_V)]):
        lines.append(f"let point = ${name} + ({offset:.6g})")
        lines.append(f'set point{len(points)} = "$&point"')
        points.append(f"{time_s:.6g} $point{len(points)}")
    lines += [f"alter vvid dc = $point0", f"alter @vvid[pwl] = [ {' '.join(points)} ]",
              f"tran 1n {STOP_S:.6g} 0 2n", f"wrdata ramp{hyst}.txt v(out)", "destroy all"]
    return lines


def main():
    setup = bench.setup_from_environment()
    vdd = setup.vdd
    inputs = ["Vcm cm 0 {vcm}", "Vvid vid 0 dc 0 pwl(0 0 1 0)", "Einp srcp cm vid 0 0.5", "Einn srcn cm vid 0 -0.5"]
    body = bench.fixture(inputs, clock=False, trim_code=CODE, mode=1)
    lines = [".control"]
    for hyst, groups in GROUPS.items():
        lines += control(vdd, hyst, groups)
    lines.append(".endc")
    text = bench.deck(setup, "continuous mode: one OUT edge for each slow threshold crossing", body + "\n".join(lines) + "\n")
    log = bench.run(setup, text, "single_edge")
    values = bench.spice.values(log)
    counts = []
    for hyst in GROUPS:
        if f"threshold_up{hyst}_v" not in values or f"threshold_down{hyst}_v" not in values:
            raise SystemExit(f"single_edge: no thresholds printed for HYST {hyst}")
        data = np.loadtxt(setup.folder / f"ramp{hyst}.txt", ndmin=2)
        if data.shape[1] != 2:
            raise SystemExit(f"single_edge: ramp{hyst}.txt has {data.shape[1]} columns, expected 2")
        for label, window in (("rising", RISING), ("falling", FALLING)):
            count = measure.crossings(data[:, 0], data[:, 1], vdd / 2, *window)
            counts.append(count)
            print(f"edges_h{hyst}_{label} = {count}")
    print(f"edges = {measure.farthest_count(counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
