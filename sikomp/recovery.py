"""Overdrive recovery of the preamp output difference, from one transient of the recovery deck."""

import math

import numpy as np


def settle_time(time_s, difference, step_s, decide_s, final, band=0.2):
    """Time from the input step until the output difference last entered, before the deciding edge,
    the band of +-band times |final| around final. Infinite if it is outside the band at the edge."""
    time_s = np.asarray(time_s, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time_s.ndim != 1 or time_s.shape != difference.shape or len(time_s) < 2 or np.any(np.diff(time_s) < 0):
        raise ValueError("time and difference must be equal 1-D arrays on an increasing time axis")
    if not (time_s[0] <= step_s < decide_s <= time_s[-1]):
        raise ValueError(f"the run from {time_s[0]:.3g} to {time_s[-1]:.3g} s does not hold the step and the edge")
    if not math.isfinite(final) or final == 0:
        raise ValueError(f"a final difference of {final} has no band")
    window = (time_s > step_s) & (time_s <= decide_s)
    outside = window & (np.abs(difference - final) > band * abs(final))
    at_edge = np.interp(decide_s, time_s, difference)
    if abs(at_edge - final) > band * abs(final):
        return math.inf
    if not np.any(outside):
        return 0.0
    return float(time_s[np.nonzero(outside)[0][-1]] - step_s)


def peak_deviation(time_s, wave, from_s):
    """Largest excursion of a wave after from_s from its value at from_s."""
    time_s = np.asarray(time_s, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not (time_s[0] <= from_s < time_s[-1]):
        raise ValueError(f"{from_s:.3g} s lies outside the run")
    start = np.interp(from_s, time_s, wave)
    return float(np.max(np.abs(wave[time_s >= from_s] - start)))


def error_before(time_s, difference, at_s, final):
    """Relative error of the output difference at at_s against its final value."""
    if not math.isfinite(final) or final == 0:
        raise ValueError(f"a final difference of {final} has no relative error")
    time_s = np.asarray(time_s, dtype=float)
    if not (time_s[0] <= at_s <= time_s[-1]):
        raise ValueError(f"{at_s:.3g} s lies outside the run")
    return float(abs(np.interp(at_s, time_s, difference) - final) / abs(final))
