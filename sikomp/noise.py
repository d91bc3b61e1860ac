"""Input-referred noise of a clocked stage, estimated from .noise: output noise over the low-frequency gain.

ngspice has no periodic noise analysis, so this is an estimate. We integrate the output density, not
inoise_total: the input-referred density is flat above the output pole and its integral grows with
the upper frequency limit."""

import numpy as np


def rms(frequency_hz, density_v_per_rthz):
    """RMS of a noise density given on increasing, log-spaced frequencies, by trapezoids in ln f."""
    f = np.asarray(frequency_hz, dtype=float)
    s = np.asarray(density_v_per_rthz, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise ValueError("frequency and density must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and increasing, densities finite")
    power = s ** 2 * f
    return float(np.sqrt(np.trapezoid(power, np.log(f))))


def input_referred(frequency_hz, output_density, gain):
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"gain must be a positive number, not {gain}")
    return rms(frequency_hz, output_density) / gain


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 2:
        raise ValueError(f"{path}: no spectrum in it")
    return data[:, 0], data[:, 1]
