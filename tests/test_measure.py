import math

import numpy as np
import pytest

from sikomp import measure, sequence


def test_reach_is_the_smaller_direction_in_both_orders():
    assert measure.reach(0.040, 0.0, -0.030) == pytest.approx(0.030)
    assert measure.reach(0.030, 0.0, -0.040) == pytest.approx(0.030)


def test_reach_of_a_dac_that_moves_the_wrong_way_is_negative():
    assert measure.reach(-0.035, 0.0, 0.035) < 0


def test_reach_refuses_missing_values():
    with pytest.raises(ValueError):
        measure.reach(0.04, float("nan"), -0.04)
    with pytest.raises(ValueError):
        measure.reach(0.04, None, -0.04)


def test_cycles_counts_whole_and_started_cycles():
    assert measure.cycles(25e-9, 25e-9 + 57 * 20e-9, 20e-9) == 57
    assert measure.cycles(25e-9, 25e-9 + 57.3 * 20e-9, 20e-9) == 58
    with pytest.raises(ValueError):
        measure.cycles(1e-6, 0.5e-6, 20e-9)


def test_worst_delay_in_both_orders():
    assert measure.worst([0.8, 1.9]) == 1.9
    assert measure.worst([1.9, 0.8]) == 1.9
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, -0.5])


def test_rising_time_interpolates_and_ignores_falls():
    t = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    wave = np.array([1, 0, 0, 1, 1, 0], dtype=float)
    assert sequence.rising_time(t, wave, 0.5) == pytest.approx(2.5)
    assert sequence.rising_time(t, wave, 0.5, after_s=3) is None


def test_code_reads_msb_first():
    vdd = 1.2
    assert sequence.code([vdd, 0, 0, 0, 0, 0], vdd) == 32
    assert sequence.code([0, 0, 0, 0, 0, vdd], vdd) == 1
    with pytest.raises(ValueError):
        sequence.code([0.6, 0, 0, 0, 0, 0], vdd)


def test_decisions_refuse_an_output_between_levels():
    t = np.linspace(0, 200e-9, 2001)
    with pytest.raises(ValueError):
        sequence.decisions(t, np.full_like(t, 0.6), 1.2, 0, 3)
    assert list(sequence.decisions(t, np.full_like(t, 1.2), 1.2, 0, 3)) == [True] * 3
    with pytest.raises(ValueError):
        sequence.decisions(t, np.full_like(t, 1.2), 1.2, 100, 3)


def test_correct_counts_signs():
    assert sequence.correct([True, False, True], [5e-3, -5e-3, -5e-3]) == 2
    with pytest.raises(ValueError):
        sequence.correct([True], [5e-3, 1e-3])
    with pytest.raises(ValueError):
        sequence.correct([True], [0.0])


def test_held_values_hold_each_value_for_one_cycle():
    points = sequence.held_values([1e-3, -2e-3])
    times = [t for t, _ in points]
    assert times == sorted(times)
    decided_first = sequence.edge(sequence.STIMULUS_EDGE + 1)
    assert np.interp(decided_first, times, [v for _, v in points]) == pytest.approx(1e-3)
    assert np.interp(decided_first + sequence.PERIOD_S, times, [v for _, v in points]) == pytest.approx(-2e-3)


def test_calibrated_reads_done_code_and_half():
    vdd = 1.2
    t = np.linspace(0, 2e-6, 2001)
    done = np.where(t > 1.2e-6, vdd, 0.0)
    waves = {"done": done, "half": done}
    for bit in range(6):
        waves[f"trim{bit}"] = np.full_like(t, vdd if bit in (0, 4) else 0.0)
    done_s, code, half = sequence.calibrated(t, waves, vdd, 1.5e-6)
    assert done_s == pytest.approx(1.2e-6, abs=2e-9)
    assert (code, half) == (17, 1)
    with pytest.raises(ValueError):
        sequence.calibrated(t, dict(waves, done=np.zeros_like(t)), vdd, 1.5e-6)
