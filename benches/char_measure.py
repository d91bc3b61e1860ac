"""Measurements for the characterisation runs: crossings, settling, input capacitance."""

import math

import numpy as np


def _axis(time_s, *waves):
    time_s = np.asarray(time_s, dtype=float)
    arrays = [np.asarray(wave, dtype=float) for wave in waves]
    if time_s.ndim != 1 or len(time_s) < 2 or any(a.shape != time_s.shape for a in arrays):
        raise ValueError("time and waves must be equal 1-D arrays of two points or more")
    if np.any(np.diff(time_s) < 0) or not np.all(np.isfinite(time_s)):
        raise ValueError("the time axis must be finite and increasing")
    if any(not np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("a wave holds a value that is not finite")
    return (time_s, *arrays)


def crossing(time_s, wave, level, rising=True, after_s=None):
    """Time of the first crossing of level in the given direction after after_s, by linear interpolation.

    Raises if the wave never crosses there, so a missing edge can never read as a delay."""
    time_s, wave = _axis(time_s, wave)
    start = time_s[0] if after_s is None else after_s
    above = wave > level
    turns = (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1])
    index = np.nonzero(turns & (time_s[1:] > start))[0]
    if len(index) == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:.4g} s")
    i = index[0]
    return float(time_s[i] + (level - wave[i]) * (time_s[i + 1] - time_s[i]) / (wave[i + 1] - wave[i]))


def decision_delay(time_s, clock, out, level, after_s, rising_out=True):
    """From the clock's first rising crossing of level after after_s to OUT's crossing the same way
    (rising_out) or the other way, after that clock edge."""
    edge = crossing(time_s, clock, level, True, after_s)
    return crossing(time_s, out, level, rising_out, edge) - edge


def settling_time(time_s, wave, from_s, band=0.01, final=None):
    """Time after from_s at which a wave last left the band of +-band times its final value.

    The final value is the wave's last point unless given. Zero if it never leaves the band."""
    time_s, wave = _axis(time_s, wave)
    if not time_s[0] <= from_s < time_s[-1]:
        raise ValueError(f"{from_s:.4g} s lies outside the run")
    final = float(wave[-1]) if final is None else float(final)
    if not math.isfinite(final) or final == 0 or band <= 0:
        raise ValueError(f"a final value of {final} with a band of {band} has no settling time")
    outside = (np.abs(wave - final) > band * abs(final)) & (time_s >= from_s)
    if outside[-1]:
        raise ValueError("the wave is outside its band at the end of the run")
    if not np.any(outside):
        return 0.0
    i = np.nonzero(outside)[0][-1]
    # interpolate the band edge between the last point outside and the next one
    edge = final + math.copysign(band * abs(final), wave[i] - final)
    t = time_s[i] + (edge - wave[i]) * (time_s[i + 1] - time_s[i]) / (wave[i + 1] - wave[i])
    return float(t - from_s)


def drift(time_s, wave, from_s):
    """Largest change of a wave after from_s, relative to its last value: a check that it has settled."""
    time_s, wave = _axis(time_s, wave)
    if not time_s[0] <= from_s < time_s[-1] or wave[-1] == 0:
        raise ValueError("no drift to take")
    tail = wave[time_s >= from_s]
    return float((tail.max() - tail.min()) / abs(wave[-1]))


def capacitance_ac(frequency_hz, current_re, current_im, voltage_re, voltage_im):
    """Capacitance seen at a pin from an AC run: the source current into the pin over the pin voltage.

    ngspice gives a source's current flowing into its positive terminal, so the current into the pin
    is its negative."""
    frequency_hz, current_re, current_im, voltage_re, voltage_im = _axis(
        frequency_hz, current_re, current_im, voltage_re, voltage_im)
    if np.any(frequency_hz <= 0):
        raise ValueError("frequencies must be positive")
    voltage = voltage_re + 1j * voltage_im
    if np.any(np.abs(voltage) == 0):
        raise ValueError("the pin voltage is zero at some frequency")
    admittance = -(current_re + 1j * current_im) / voltage
    return admittance.imag / (2 * math.pi * frequency_hz)


def capacitance_tone(time_s, source_current, pin_voltage, frequency_hz, start_s, periods):
    """Capacitance seen at a pin in a transient, from the component of the current and the pin voltage
    at one tone over a whole number of its periods. The source current has ngspice's sign (into the
    source), as in capacitance_ac. A clock whose harmonics fall on no odd multiple of the tone, with
    decisions that never change, adds nothing at the tone."""
    time_s, source_current, pin_voltage = _axis(time_s, source_current, pin_voltage)
    if frequency_hz <= 0 or periods < 1 or int(periods) != periods:
        raise ValueError("a tone needs a positive frequency and a whole number of periods")
    stop_s = start_s + periods / frequency_hz
    if start_s < time_s[0] or stop_s > time_s[-1] * (1 + 1e-9):
        raise ValueError(f"{periods} periods from {start_s:.4g} s do not fit in the run")
    # integrate on the run's own points, which resolve the clock's kicks
    inside = (time_s > start_s) & (time_s < stop_s)
    grid = np.concatenate([[start_s], time_s[inside], [stop_s]])
    current = np.interp(grid, time_s, source_current)
    voltage = np.interp(grid, time_s, pin_voltage)
    phasor = np.exp(-2j * math.pi * frequency_hz * grid)
    current_tone = np.trapezoid(-current * phasor, grid)
    voltage_tone = np.trapezoid(voltage * phasor, grid)
    if 2 * abs(voltage_tone) / (stop_s - start_s) < 1e-6:
        raise ValueError("the pin voltage holds no tone of a microvolt or more")
    return float((current_tone / voltage_tone).imag / (2 * math.pi * frequency_hz))


def largest_passing(counts, total):
    """The largest source resistance up to which every value tried gave all decisions right, and None
    if even the smallest failed. counts maps resistance in ohm to correct decisions."""
    if not counts or total < 1:
        raise ValueError("no runs to judge")
    best = None
    for resistance in sorted(counts):
        right = counts[resistance]
        if not 0 <= right <= total or int(right) != right:
            raise ValueError(f"{right} correct of {total} at {resistance} ohm")
        if right < total:
            break
        best = resistance
    return best
