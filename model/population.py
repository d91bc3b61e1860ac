"""A population of model parts drawn from the parameters fitted on a few mismatch samples, and its figures.

Offset, gm_in and the unit current are drawn on their own from normal distributions with the mean and
spread seen over the fitted samples, and each bit adds the mismatch of its units. With a handful of
samples a spread is itself uncertain by about 1 / sqrt(2 (n - 1)), so the tails of the residual
distribution are an estimate.
"""

import numpy as np

from model import equations

FIELDS = ("offset_v", "gm_in_s", "sigma_n_v", "clocked_share")
# units in the steered groups: 63 whole units and the half unit
UNITS = 2 ** equations.BITS - 0.5


def unit_current(p):
    return (sum(p.bit_currents_a) + p.half_current_a) / UNITS


def spread(samples):
    """Mean and standard deviation of each parameter over fitted samples.

    The DAC is described as a unit current common to every bit and a relative mismatch of one unit,
    which a group of n units shows divided by sqrt(n)."""
    if len(samples) < 2:
        raise ValueError("a spread needs two fitted samples or more")
    table = {name: np.array([getattr(p, name) for p in samples]) for name in FIELDS}
    table["unit_a"] = np.array([unit_current(p) for p in samples])
    moments = {name: (values.mean(), values.std(ddof=1)) for name, values in table.items()}
    deviations = [(current / (unit_current(p) * 2 ** bit) - 1) ** 2 * 2 ** bit
                  for p in samples for bit, current in enumerate(p.bit_currents_a)]
    moments["unit_mismatch"] = (0.0, float(np.sqrt(np.mean(deviations))))
    return moments


def draw(moments, count, rng):
    """count model parts with parameters drawn from the moments."""
    def normal(name, size=None):
        mean, sigma = moments[name]
        return rng.normal(mean, sigma, size=(count,) if size is None else (count, size))

    offsets, gms, units = normal("offset_v"), normal("gm_in_s"), normal("unit_a")
    weights = np.array([2.0 ** b for b in range(equations.BITS)] + [0.5])
    mismatch = moments["unit_mismatch"][1] / np.sqrt(weights) * rng.standard_normal((count, len(weights)))
    currents = units[:, None] * weights * (1 + mismatch)
    sigma_n, share = moments["sigma_n_v"][0], moments["clocked_share"][0]
    return [equations.Parameters(offset_v=offsets[k], gm_in_s=gms[k], bit_currents_a=tuple(currents[k, :-1]),
                                 half_current_a=currents[k, -1], sigma_n_v=sigma_n, clocked_share=share)
            for k in range(count)]


def calibrate(parts, rng):
    """Residual of each part after its own noisy search."""
    return np.array([equations.residual(p, rng=rng) for p in parts])


def error_rate(residuals, sigma_n_v, overdrives_v):
    """Chance of a wrong decision at each positive overdrive, averaged over the parts, and the worse of
    the two input signs at each."""
    residuals = np.asarray(residuals, dtype=float)[:, None]
    overdrives = np.asarray(overdrives_v, dtype=float)[None, :]
    if np.any(overdrives <= 0):
        raise ValueError("overdrives must be positive")
    positive = equations.error_probability(overdrives, residuals, sigma_n_v).mean(axis=0)
    negative = equations.error_probability(-overdrives, residuals, sigma_n_v).mean(axis=0)
    return np.maximum(positive, negative)
