import math

import numpy as np
import pytest

from benches import char_measure, char_runs
from sikomp import bench, spice

CASES = spice.ROOT / "tests/cases"


def edges(clock_at, out_at, out_rises=True, stop=20e-9):
    time = np.linspace(0, stop, 20001)
    clock = np.clip((time - clock_at) / 50e-12 + 0.5, 0, 1) * 1.2
    out = np.clip((time - out_at) / 100e-12 + 0.5, 0, 1) * 1.2
    return time, clock, out if out_rises else 1.2 - out


def test_crossing_either_way():
    time = np.linspace(0, 10e-9, 101)
    ramp = 0.12e9 * time
    assert char_measure.crossing(time, ramp, 0.6) == pytest.approx(5e-9)
    assert char_measure.crossing(time, 1.2 - ramp, 0.3, rising=False) == pytest.approx(7.5e-9)
    with pytest.raises(ValueError):
        char_measure.crossing(time, ramp, 0.6, rising=False)
    with pytest.raises(ValueError):
        char_measure.crossing(time, ramp, 0.6, after_s=6e-9)


def test_decision_delay_and_its_direction():
    time, clock, out = edges(10e-9, 10.7e-9)
    assert char_measure.decision_delay(time, clock, out, 0.6, 5e-9) == pytest.approx(0.7e-9, abs=2e-12)
    time, clock, out = edges(10e-9, 11.4e-9, out_rises=False)
    assert char_measure.decision_delay(time, clock, out, 0.6, 5e-9, rising_out=False) == pytest.approx(1.4e-9, abs=2e-12)
    with pytest.raises(ValueError):
        char_measure.decision_delay(time, clock, out, 0.6, 5e-9, rising_out=True)


def test_decision_delay_counts_from_the_edge_after_the_start():
    time, clock, out = edges(10e-9, 10.7e-9)
    with pytest.raises(ValueError):
        char_measure.decision_delay(time, clock, out, 0.6, 12e-9)


def approach(final, start, tau, ramp_end=1e-6, stop=10e-6):
    time = np.linspace(0, stop, 100001)
    wave = final - (final - start) * np.exp(-np.clip(time - ramp_end, 0, None) / tau)
    return time, wave


@pytest.mark.parametrize("start", [0.0, 0.6])
def test_settling_from_either_side_and_scaling_with_tau(start):
    tau = 0.3e-6
    expected = tau * math.log(abs(start - 0.3) / (0.01 * 0.3))
    time, wave = approach(0.3, start, tau)
    assert char_measure.settling_time(time, wave, 1e-6) == pytest.approx(expected, rel=1e-3)
    time, wave = approach(0.3, start, 2 * tau)
    assert char_measure.settling_time(time, wave, 1e-6) == pytest.approx(2 * expected, rel=1e-3)
    assert char_measure.settling_time(time, wave, 1e-6, band=0.001) > 2 * expected


def test_settling_refuses_a_wave_still_moving():
    time, wave = approach(0.3, 0.0, 3e-6)
    with pytest.raises(ValueError):
        char_measure.settling_time(time, wave, 1e-6, final=0.3)
    assert char_measure.drift(time, wave, 8e-6) > 1e-3
    time, wave = approach(0.3, 0.0, 0.1e-6)
    assert char_measure.drift(time, wave, 8e-6) < 1e-6


def test_capacitance_from_ac_currents():
    frequency = np.logspace(6, 9, 31)
    omega = 2 * math.pi * frequency
    voltage = 0.99 + 0.01j * np.ones_like(frequency)
    into_pin = (1e-6 + 1j * omega * 150e-15) * voltage
    source = -into_pin
    farads = char_measure.capacitance_ac(frequency, source.real, source.imag, voltage.real, voltage.imag)
    assert farads == pytest.approx(np.full_like(frequency, 150e-15), rel=1e-9)
    flipped = char_measure.capacitance_ac(frequency, into_pin.real, into_pin.imag, voltage.real, voltage.imag)
    assert flipped == pytest.approx(np.full_like(frequency, -150e-15), rel=1e-9)


def test_capacitance_from_ac_refuses_garbled_input():
    frequency = np.array([1e6, 1e7])
    with pytest.raises(ValueError):
        char_measure.capacitance_ac(frequency, [0, 0], [0, 0], [0, 0], [0, 0])
    with pytest.raises(ValueError):
        char_measure.capacitance_ac(frequency, [0, np.nan], [0, 0], [1, 1], [0, 0])
    with pytest.raises(ValueError):
        char_measure.capacitance_ac(frequency, [0], [0, 0], [1, 1], [0, 0])


def tone_run(farads, kick_a=2e-6):
    tone = 12.5e6
    time = np.linspace(0, 800e-9, 160001)
    voltage = 0.26 + 0.005 * np.sin(2 * math.pi * tone * time)
    into_pin = farads * 0.005 * 2 * math.pi * tone * np.cos(2 * math.pi * tone * time) + 20e-9
    # a charge kick at every 50 MHz clock edge, the same each cycle
    phase = np.mod(time - 10e-9, 20e-9)
    into_pin += kick_a * ((phase < 100e-12).astype(float) - ((phase >= 10e-9) & (phase < 10.1e-9)))
    return time, -into_pin, voltage, tone


def test_capacitance_of_a_tone_ignores_the_clock():
    time, source, voltage, tone = tone_run(160e-15)
    assert char_measure.capacitance_tone(time, source, voltage, tone, 160e-9, 8) == pytest.approx(160e-15, rel=2e-3)
    time, source, voltage, tone = tone_run(80e-15)
    assert char_measure.capacitance_tone(time, source, voltage, tone, 160e-9, 8) == pytest.approx(80e-15, rel=4e-3)


def test_capacitance_of_a_tone_refuses_a_short_run():
    time, source, voltage, tone = tone_run(160e-15)
    with pytest.raises(ValueError):
        char_measure.capacitance_tone(time, source, voltage, tone, 160e-9, 9)
    with pytest.raises(ValueError):
        char_measure.capacitance_tone(time, source, voltage, tone, 160e-9, 2.5)
    with pytest.raises(ValueError):
        char_measure.capacitance_tone(time, source, np.full_like(time, 0.26), tone, 160e-9, 8)


def test_largest_passing_source_in_any_order():
    assert char_measure.largest_passing({1e3: 58, 2e3: 58, 5e3: 57, 10e3: 58}, 58) == 2e3
    assert char_measure.largest_passing({10e3: 58, 5e3: 57, 2e3: 58, 1e3: 58}, 58) == 2e3
    assert char_measure.largest_passing({10e3: 58, 1e3: 58}, 58) == 10e3
    assert char_measure.largest_passing({1e3: 50, 2e3: 58}, 58) is None


def test_largest_passing_refuses_garbled_counts():
    with pytest.raises(ValueError):
        char_measure.largest_passing({}, 58)
    with pytest.raises(ValueError):
        char_measure.largest_passing({1e3: 59}, 58)
    with pytest.raises(ValueError):
        char_measure.largest_passing({1e3: 57.5}, 58)


def test_wrdata_columns_are_checked():
    time, (clock, out) = char_runs.waves(CASES / "char_wrdata_two.txt", 2)
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(clock) == [0, 0.6, 1.2] and list(out) == [1.2, 1.2, 0]
    with pytest.raises(RuntimeError):
        char_runs.waves(CASES / "char_wrdata_garbled.txt", 2)
    with pytest.raises(OSError):
        char_runs.waves(CASES / "char_wrdata_missing.txt", 2)


def test_source_fixture_sets_both_resistors(tmp_path):
    path = char_runs.source_fixture(10e3, tmp_path)
    lines = path.read_text().splitlines()
    assert "Rinp inp srcp 10000" in lines and "Rinn inn srcn 10000" in lines
    assert not any(line.startswith(("Rinp", "Rinn")) and line.endswith(" 1k") for line in lines)


def test_source_fixture_refuses_a_fixture_without_its_resistors(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "FIXTURE", CASES / "char_fixture_no_source.spice")
    with pytest.raises(RuntimeError):
        char_runs.source_fixture(10e3, tmp_path)
