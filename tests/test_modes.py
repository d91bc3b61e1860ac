import math

import numpy as np
import pytest

from benches import alternation, ct, gain_trip
from model import equations
from sikomp import measure


def test_hysteresis_width_known_answer():
    assert measure.hysteresis(5.3e-3, 0.1e-3) == pytest.approx(5.2e-3)


def test_hysteresis_with_swapped_thresholds_is_negative():
    assert measure.hysteresis(0.1e-3, 5.3e-3) == pytest.approx(-5.2e-3)
    assert measure.hysteresis(1e-3, 1e-3) == 0


@pytest.mark.parametrize("bad", [float("nan"), None, "5m"])
def test_hysteresis_garbled_fails(bad):
    with pytest.raises(ValueError):
        measure.hysteresis(bad, 0.0)


def test_farthest_keeps_the_sign_in_both_orders():
    assert measure.farthest([0.2, -0.7, 0.5]) == -0.7
    assert measure.farthest([0.5, -0.7, 0.2]) == -0.7
    assert measure.farthest([-0.2, 0.9]) == 0.9
    assert measure.farthest([0.9, -0.2]) == 0.9
    with pytest.raises(ValueError):
        measure.farthest([])
    with pytest.raises(ValueError):
        measure.farthest([0.1, float("nan")])


def test_crossings_count_a_clean_edge_and_a_runt():
    time = np.linspace(0, 10e-6, 1001)
    clean = np.where(time > 5e-6, 1.2, 0.0)
    assert measure.crossings(time, clean, 0.6, 1e-6, 9e-6) == 1
    runt = clean.copy()
    runt[(time > 5.2e-6) & (time < 5.3e-6)] = 0.0
    assert measure.crossings(time, runt, 0.6, 1e-6, 9e-6) == 3
    assert measure.crossings(time, clean, 0.6, 6e-6, 9e-6) == 0


def test_crossings_refuse_a_window_outside_the_run_or_a_garbled_wave():
    time = np.linspace(0, 1e-6, 11)
    wave = np.zeros(11)
    with pytest.raises(ValueError):
        measure.crossings(time, wave, 0.6, 0.5e-6, 2e-6)
    wave[3] = np.nan
    with pytest.raises(ValueError):
        measure.crossings(time, wave, 0.6, 0.0, 1e-6)
    with pytest.raises(ValueError):
        measure.crossings(time[::-1], np.zeros(11), 0.6, 0.0, 1e-6)


def test_farthest_count_in_both_orders():
    assert measure.farthest_count([1, 3, 1, 0]) == 3
    assert measure.farthest_count([0, 1, 3, 1]) == 3
    assert measure.farthest_count([1, 0, 1]) == 0
    assert measure.farthest_count([1, 1]) == 1
    with pytest.raises(ValueError):
        measure.farthest_count([])
    with pytest.raises(ValueError):
        measure.farthest_count([1, -1])


def test_changes_of_alternating_and_steady_decisions():
    assert alternation.changes([1, 0, 1, 0, 1, 0]) == 5
    assert alternation.changes([1, 1, 1, 1]) == 0
    assert alternation.changes([0, 1, 1, 1]) == 1
    with pytest.raises(ValueError):
        alternation.changes([1])


def test_nearest_codes_for_25_mv():
    # 1.25 mV a code, trip point at mid code +2 mV: +25 mV needs 18.4 codes below 32, -25 mV 21.6 above
    step = 1.25e-3
    low, mid, high = 2e-3 + 32 * step, 2e-3, 2e-3 - 31 * step
    assert gain_trip.nearest_codes(low, mid, high) == [14, 54]


def test_nearest_codes_refuse_a_dac_that_moves_the_wrong_way_or_too_little():
    with pytest.raises(ValueError):
        gain_trip.nearest_codes(-40e-3, 0.0, 40e-3)
    with pytest.raises(ValueError):
        gain_trip.nearest_codes(10e-3, 0.0, -10e-3)


def test_hysteresis_width_of_the_model():
    # 63 units of 0.25 uA in the bits and gm_in of 200 uS give 1.25 mV a step, so 4 units 5 mV
    p = equations.Parameters(offset_v=0.0, gm_in_s=200e-6,
                             bit_currents_a=tuple(0.25e-6 * 2 ** b for b in range(6)), half_current_a=0.125e-6)
    assert equations.hysteresis_width(p, 4) == pytest.approx(5e-3)
    assert equations.hysteresis_width(p, 16) == pytest.approx(20e-3)
    with pytest.raises(ValueError):
        equations.hysteresis_width(p, 3)
    with pytest.raises(ValueError):
        equations.hysteresis_width(p, 0)


def test_ct_inputs_lie_beyond_the_thresholds():
    plain = ct.inputs(0)
    wide = ct.inputs(2)
    assert plain[0] == pytest.approx(5e-3) and plain[1] == pytest.approx(-5e-3)
    assert wide[0] == pytest.approx(10.2e-3) and wide[1] == pytest.approx(-10.2e-3)
    assert all(math.copysign(1, a) == math.copysign(1, b) for a, b in zip(plain, wide))


def test_ct_schedule_holds_the_forced_input_through_the_calibration():
    points, holds, stop = ct.schedule(15e-3)
    assert points[0] == (0.0, 15e-3) and points[1][1] == 15e-3
    assert points[2][1] == pytest.approx(20e-3)
    assert len(holds) == len(ct.STEPS) and stop > holds[-1][1]
    assert all(end > start for start, end in holds)


def test_half_point_of_a_clean_step():
    from benches import ramp_residual
    inputs = [0.1 * k for k in range(10)]
    levels = [False] * 4 + [True] * 6
    assert ramp_residual.half_point(inputs, levels) == pytest.approx(0.35)
    assert ramp_residual.half_point(inputs, [False] * 7 + [True] * 3) == pytest.approx(0.65)


def test_half_point_refuses_a_ramp_that_never_crosses_or_runs_down():
    from benches import ramp_residual
    with pytest.raises(ValueError):
        ramp_residual.half_point([0.1, 0.2, 0.3], [True, True, True])
    with pytest.raises(ValueError):
        ramp_residual.half_point([0.3, 0.2, 0.1], [False, True, True])
    with pytest.raises(ValueError):
        ramp_residual.half_point([0.1, 0.2], [False])


def test_crossing_input_reads_the_ramp_at_each_crossing():
    from benches import hysteresis
    points = [(0.0, -3e-3), (1e-6, 0.0), (3e-6, 2e-3), (4e-6, -2e-3)]
    time = np.linspace(0, 4e-6, 4001)
    vin = np.interp(time, [p for p, _ in points], [v for _, v in points])
    # a loop with thresholds at +1 mV rising and -1 mV falling
    state, ct = False, []
    for v in vin:
        state = v > 1e-3 if not state else v > -1e-3
        ct.append(1.2 if state else 0.0)
    rise = hysteresis.crossing_input(time, ct, 0.6, points, rising=True)
    fall = hysteresis.crossing_input(time, ct, 0.6, points, rising=False, after_s=rise[1])
    assert rise[0] == pytest.approx(1e-3, abs=2e-5) and fall[0] == pytest.approx(-1e-3, abs=2e-5)
    assert hysteresis.crossing_input(time, np.zeros_like(time), 0.6, points, rising=True) is None
