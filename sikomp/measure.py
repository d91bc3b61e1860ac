"""Small measurements of our own on simulated numbers."""

import math

import numpy as np


def reach(trip_low_code, trip_mid_code, trip_high_code):
    """Trim reach, the smaller of its two directions, from the DC trip points at codes 0, mid and 63.

    A higher code adds a positive equivalent input, so the trip point falls as the code rises. A DAC
    that moves the wrong way gives a negative reach."""
    values = (trip_low_code, trip_mid_code, trip_high_code)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ValueError(f"trip points must be finite numbers: {values}")
    return min(trip_low_code - trip_mid_code, trip_mid_code - trip_high_code)


def cycles(request_s, done_s, period_s):
    """Whole clock cycles from a calibration request to done rising, counting a started cycle."""
    if not (math.isfinite(request_s) and math.isfinite(done_s)) or period_s <= 0:
        raise ValueError("request, done and period must be finite, and the period positive")
    if done_s <= request_s:
        raise ValueError(f"done at {done_s} s does not follow the request at {request_s} s")
    return math.ceil((done_s - request_s) / period_s - 1e-6)


def worst(values):
    """The largest of several delays: the one a row must hold."""
    numbers = [float(v) for v in values]
    if not numbers or not all(math.isfinite(v) and v > 0 for v in numbers):
        raise ValueError(f"delays must be positive finite numbers: {values}")
    return max(numbers)


def hysteresis(upper, lower):
    """Width of a hysteresis loop from the thresholds of a rising and a falling input.

    A loop whose rising threshold lies at or below its falling one gives a width of zero or less, which
    a row's lower bound then fails; it is a measurement, not a garbled input."""
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (upper, lower)):
        raise ValueError(f"thresholds must be finite numbers: {upper}, {lower}")
    return upper - lower


def farthest(values):
    """The value farthest from zero, with its sign: the one a row about zero must hold."""
    numbers = [float(v) for v in values]
    if not numbers or not all(math.isfinite(v) for v in numbers):
        raise ValueError(f"values must be finite numbers: {values}")
    return max(numbers, key=abs)


def crossings(time_s, wave, level, start_s, stop_s):
    """How many times a waveform crosses level between start_s and stop_s, either way."""
    time_s, wave = np.asarray(time_s, dtype=float), np.asarray(wave, dtype=float)
    if len(time_s) < 2 or len(time_s) != len(wave) or np.any(np.diff(time_s) < 0):
        raise ValueError("crossings need a waveform on an increasing time axis")
    if not np.all(np.isfinite(wave)):
        raise ValueError("the waveform holds a value that is no number")
    if start_s < time_s[0] or stop_s > time_s[-1] or not start_s < stop_s:
        raise ValueError(f"window {start_s:.3g} to {stop_s:.3g} s lies outside the run")
    inside = (time_s >= start_s) & (time_s <= stop_s)
    above = wave[inside] > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def farthest_count(counts, wanted=1):
    """The count farthest from the wanted one; the lower of two equally far."""
    numbers = [int(c) for c in counts]
    if not numbers or min(numbers) < 0:
        raise ValueError(f"counts must be whole numbers, not {counts}")
    return min(sorted(numbers), key=lambda c: -abs(c - wanted))
