import math

import numpy as np
import pytest

from sikomp import recovery

STEP = 31e-9
EDGE = 50e-9
TAU = 2e-9


def approach(final, start, tau=TAU):
    time = np.linspace(0, 110e-9, 11001)
    after = np.clip(time - STEP, 0, None)
    return time, np.where(time < STEP, start, final - (final - start) * np.exp(-after / tau))


def test_settle_time_of_an_exponential():
    time, difference = approach(0.02, -0.3)
    expected = TAU * math.log(0.32 / (0.2 * 0.02))
    assert recovery.settle_time(time, difference, STEP, EDGE, 0.02) == pytest.approx(expected, abs=2e-11)


def test_settle_time_in_both_signs_and_scales_with_tau():
    time, difference = approach(-0.02, 0.3)
    expected = TAU * math.log(0.32 / (0.2 * 0.02))
    assert recovery.settle_time(time, difference, STEP, EDGE, -0.02) == pytest.approx(expected, abs=2e-11)
    time, slower = approach(0.02, -0.3, tau=2 * TAU)
    assert recovery.settle_time(time, slower, STEP, EDGE, 0.02) == pytest.approx(2 * expected, abs=4e-11)


def test_outside_the_band_at_the_edge_is_infinite():
    time, difference = approach(0.02, -0.3, tau=10e-9)
    assert math.isinf(recovery.settle_time(time, difference, STEP, EDGE, 0.02))


def test_a_kick_after_settling_counts():
    time, difference = approach(0.02, -0.3)
    kicked = difference + np.where((time > 40e-9) & (time < 41e-9), 0.01, 0.0)
    assert recovery.settle_time(time, kicked, STEP, EDGE, 0.02) == pytest.approx(41e-9 - STEP, abs=2e-11)


def test_error_before_the_edge():
    time, difference = approach(0.02, -0.3)
    expected = 0.32 * math.exp(-(EDGE - 3e-9 - STEP) / TAU) / 0.02
    assert recovery.error_before(time, difference, EDGE - 3e-9, 0.02) == pytest.approx(expected, rel=1e-3)


def test_peak_deviation_either_way():
    time = np.linspace(0, 100e-9, 1001)
    up = 0.3 + np.where((time > 40e-9) & (time < 60e-9), 0.002, 0.0)
    down = 0.3 - np.where((time > 40e-9) & (time < 60e-9), 0.004, 0.0)
    assert recovery.peak_deviation(time, up, STEP) == pytest.approx(0.002)
    assert recovery.peak_deviation(time, down, STEP) == pytest.approx(0.004)


@pytest.mark.parametrize("case", ["short", "zero_final", "unequal", "nan_final"])
def test_garbled_inputs_raise(case):
    time, difference = approach(0.02, -0.3)
    with pytest.raises(ValueError):
        if case == "short":
            recovery.settle_time(time[:3000], difference[:3000], STEP, EDGE, 0.02)
        elif case == "zero_final":
            recovery.settle_time(time, difference, STEP, EDGE, 0.0)
        elif case == "unequal":
            recovery.settle_time(time, difference[:-1], STEP, EDGE, 0.02)
        else:
            recovery.error_before(time, difference, EDGE, float("nan"))
