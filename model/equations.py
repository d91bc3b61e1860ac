"""The comparator's equations: trip point against trim code, the calibration search, decision errors.

The trim DAC steers unit currents between the preamp outputs, and the pair must supply the difference
to bring the outputs back to balance. So at code c and half state h the trip point is

    trip(c, h) = Vos - k (I(c, h) - I(reset, 1)) / gm_in,    I(c, h) = sum of c_b * I_b + h * I_half

where Vos is the comparator's trip point at the reset code with the half unit on, the state every
calibration ends in. At every trip point the outputs are balanced, so the loads' and the clamps'
conductances enter only through the preamp gain, which refers the latch's own offset to the input and
is about the same at every code: that part of Vos is the latch term, kept apart for the record.
k is the share of the DC weights that the clocked comparator sees, 0.95 to 0.97. The latch's kickback
pulls both outputs down at the edge, and each unit's node gives up its charge to the output its switch
selects, against the steered current (doc/notes/clocked-trim-weight.md).
A decision at input v reads high with probability Phi((v - trip) / sigma_n).
"""

from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

BITS = 6
RESET_CODE = 32
VOTES = 7


@dataclass(frozen=True)
class Parameters:
    offset_v: float                 # trip point at the reset code, half unit on
    gm_in_s: float                  # differential transconductance of the pair at balance
    bit_currents_a: tuple           # current each bit steers from outp to outn, bit 0 first
    half_current_a: float
    sigma_n_v: float = 0.0          # input-referred noise, estimate from .noise
    latch_term_v: float = 0.0       # the latch's offset through the gain, a part of offset_v
    gain: float = float("nan")      # preamp differential gain at balance
    clocked_share: float = 1.0      # k, the share of the DC weights seen at the clock edge

    def __post_init__(self):
        numbers = [self.offset_v, self.gm_in_s, self.half_current_a, self.sigma_n_v, self.clocked_share,
                   *self.bit_currents_a]
        if len(self.bit_currents_a) != BITS or not all(np.isfinite(numbers)):
            raise ValueError(f"parameters need {BITS} bit currents and finite values")
        if self.gm_in_s <= 0 or self.sigma_n_v < 0 or self.clocked_share <= 0:
            raise ValueError("gm_in and the clocked share must be positive and sigma_n not negative")


def steered_current(p, code, half):
    if not 0 <= int(code) < 2 ** BITS or half not in (0, 1):
        raise ValueError(f"no trim code {code} with half {half}")
    return sum(p.bit_currents_a[b] for b in range(BITS) if int(code) >> b & 1) + half * p.half_current_a


def dc_shift(p, code, half):
    """Trip point at a code less that at the reset code with the half unit on, by the DC weights."""
    return -(steered_current(p, code, half) - steered_current(p, RESET_CODE, 1)) / p.gm_in_s


def unit_current(p):
    """The mean unit current of the DAC, from the bits' currents (63 units in all)."""
    return sum(p.bit_currents_a) / (2 ** BITS - 1)


def hysteresis_width(p, units):
    """Width of the continuous mode's hysteresis with a group of `units` steered units enabled.

    A group sinks half its units from each output when off and all from one output when on, so the two
    thresholds lie units / 2 steps either side of the trip point. No latch kicks the outputs in the
    continuous mode, so the DC weights hold."""
    if units <= 0 or units % 2:
        raise ValueError(f"a hysteresis group has an even, positive number of units, not {units}")
    return units * unit_current(p) / p.gm_in_s


def trip_point(p, code, half):
    return p.offset_v + p.clocked_share * dc_shift(p, code, half)


def probability_high(p, v, code, half):
    """Chance that a decision at differential input v reads high."""
    margin = np.asarray(v, dtype=float) - trip_point(p, code, half)
    if p.sigma_n_v == 0:
        return np.where(margin > 0, 1.0, 0.0)
    return norm.cdf(margin / p.sigma_n_v)


def error_probability(v, residual_v, sigma_n_v):
    """Chance that a decision at input v (not zero) is wrong, for a part with the given residual."""
    v = np.asarray(v, dtype=float)
    if np.any(v == 0) or sigma_n_v <= 0:
        raise ValueError("a wrong decision needs a nonzero input and a positive sigma_n")
    return norm.cdf(-np.sign(v) * (v - residual_v) / sigma_n_v)


def search(p, rng=None, votes=VOTES, input_v=0.0):
    """The calibration logic's search with its inputs shorted (or held input_v apart): MSB first, each
    trial bit kept on a majority of low decisions, then the half unit switched on. With no rng the
    decisions are noise-free. Returns the final code and half state."""
    code, trial = RESET_CODE, RESET_CODE
    while trial:
        p_high = float(probability_high(p, input_v, code, 0))
        if rng is None:
            ones = votes if p_high > 0.5 else 0
        else:
            ones = int(rng.binomial(votes, p_high))
        if ones > votes // 2:
            code &= ~trial
        code |= trial >> 1
        trial >>= 1
    return code, 1


def residual(p, code=None, half=None, rng=None):
    """Trip point after calibration: at the given final code and half state, or where our own search ends."""
    if code is None:
        code, half = search(p, rng)
    return trip_point(p, code, half)
