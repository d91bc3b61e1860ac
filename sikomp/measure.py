"""Small measurements of our own on simulated numbers."""

import math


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
