"""Stimulus and read-back for the whole-circuit runs: reset, calibration, then clocked decisions."""

import numpy as np

PERIOD_S = 20e-9
FIRST_EDGE_S = 10e-9
RESET_RELEASE_S = 25e-9
STIMULUS_EDGE = 65          # first edge after the longest allowed calibration (64 cycles)
INPUT_LAG_S = 1e-9          # inputs move this long after a rising edge
SAMPLE_LAG_S = 15e-9        # OUT is read this long after the edge that decided it


def edge(k):
    return FIRST_EDGE_S + k * PERIOD_S


def reset_source(vdd):
    release = RESET_RELEASE_S
    return f"Vrst rst_n 0 pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {vdd:.6g})"


def held_values(values):
    """PWL points holding each differential value for one cycle, from the stimulus edge on.

    Value j is decided at edge STIMULUS_EDGE + j + 1."""
    points = [(0.0, 0.0), (edge(STIMULUS_EDGE) + INPUT_LAG_S, 0.0)]
    for j, value in enumerate(values):
        start = edge(STIMULUS_EDGE + j) + INPUT_LAG_S
        points += [(start + 50e-12, value), (start + PERIOD_S, value)]
    return points


def stop_time(cycles_after_stimulus):
    return edge(STIMULUS_EDGE + cycles_after_stimulus) + SAMPLE_LAG_S + 1e-9


def sample(time_s, wave, at_s):
    """A waveform's value at given times, by linear interpolation; times outside it are an error."""
    time_s = np.asarray(time_s, dtype=float)
    at_s = np.atleast_1d(np.asarray(at_s, dtype=float))
    if len(time_s) < 2 or np.any(np.diff(time_s) < 0):
        raise ValueError("the time axis must be increasing")
    if at_s.min() < time_s[0] or at_s.max() > time_s[-1]:
        raise ValueError(f"sample times {at_s.min():.3g} to {at_s.max():.3g} s lie outside the run")
    return np.interp(at_s, time_s, wave)


def decisions(time_s, out, vdd, first_edge, count):
    """Logic levels of OUT after `count` rising edges from edge index first_edge on."""
    levels = sample(time_s, out, [edge(first_edge + k) + SAMPLE_LAG_S for k in range(count)])
    undecided = np.abs(levels - vdd / 2) < 0.3 * vdd
    if np.any(undecided):
        raise ValueError(f"OUT is between levels after {int(undecided.sum())} edges")
    return levels > vdd / 2


def rising_time(time_s, wave, threshold, after_s=0.0):
    """First time a waveform crosses threshold upwards after after_s, or None."""
    time_s = np.asarray(time_s, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave > threshold
    index = np.nonzero(above[1:] & ~above[:-1] & (time_s[1:] > after_s))[0]
    if len(index) == 0:
        return None
    i = index[0]
    return float(time_s[i] + (threshold - wave[i]) * (time_s[i + 1] - time_s[i]) / (wave[i + 1] - wave[i]))


def code(levels, vdd):
    """Trim code from the levels of trim5..trim0, most significant first."""
    bits = [bool(v > vdd / 2) for v in levels]
    if any(abs(v - vdd / 2) < 0.3 * vdd for v in levels):
        raise ValueError("a trim bit is between levels")
    return sum(1 << (len(bits) - 1 - i) for i, bit in enumerate(bits) if bit)


def correct(levels, values):
    """How many decisions read the sign of their input right (a high OUT means positive)."""
    levels, values = list(levels), list(values)
    if len(levels) != len(values) or not values:
        raise ValueError(f"{len(levels)} decisions for {len(values)} inputs")
    if any(v == 0 for v in values):
        raise ValueError("a zero input has no right answer")
    return sum(bool(level) == (value > 0) for level, value in zip(levels, values))


def calibrated(time_s, waves, vdd, read_s):
    """Time done rose after reset release, and the trim code and half state read at read_s."""
    done_s = rising_time(time_s, waves["done"], vdd / 2, RESET_RELEASE_S)
    if done_s is None:
        raise ValueError("done never rose after reset release")
    trim = code([sample(time_s, waves[f"trim{bit}"], read_s)[0] for bit in range(5, -1, -1)], vdd)
    half = int(sample(time_s, waves["half"], read_s)[0] > vdd / 2)
    return done_s, trim, half
