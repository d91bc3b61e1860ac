import math
import re

import numpy as np
import pytest

from sikomp import noise, spice

K_BOLTZMANN = 1.380649e-23


def test_single_pole_density_integrates_to_kt_over_c():
    resistance, capacitance, temp = 10e3, 1e-12, 300.15
    pole = 1 / (2 * math.pi * resistance * capacitance)
    f = np.logspace(3, 11, 161)
    density = np.sqrt(4 * K_BOLTZMANN * temp * resistance / (1 + (f / pole) ** 2))
    expected = math.sqrt(K_BOLTZMANN * temp / capacitance)
    assert noise.rms(f, density) == pytest.approx(expected, rel=0.01)
    assert noise.input_referred(f, density, 2.0) == pytest.approx(expected / 2, rel=0.01)


def test_garbled_spectra_fail():
    with pytest.raises(ValueError):
        noise.rms([1e3], [1e-9])
    with pytest.raises(ValueError):
        noise.rms([1e4, 1e3], [1e-9, 1e-9])
    with pytest.raises(ValueError):
        noise.rms([1e3, 1e4], [1e-9, float("nan")])
    with pytest.raises(ValueError):
        noise.input_referred([1e3, 1e4], [1e-9, 1e-9], 0.0)


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(OSError):
        noise.read_spectrum(tmp_path / "absent.txt")
    (tmp_path / "short.txt").write_text("1e3 1e-9\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(tmp_path / "short.txt")


def run_rc(tmp_path, fmax):
    deck = (spice.ROOT / "tests/cases/noise_rc.spice").read_text().replace("FMAX", fmax)
    folder = tmp_path / fmax
    log = spice.run(deck, folder, "rc")
    gain = float(re.search(r"^gain_1k = (\S+)", log, re.M).group(1))
    return folder, gain


def test_ngspice_rc_stage_gives_kt_over_c_and_inoise_would_not(tmp_path):
    folder, gain = run_rc(tmp_path, "10g")
    f, density = noise.read_spectrum(folder / "output_noise.txt")
    expected = math.sqrt(K_BOLTZMANN * 300.15 / 1e-12)
    measured = noise.input_referred(f, density, gain)
    assert measured == pytest.approx(expected, rel=0.03)
    # integrating the input-referred density instead grows with the upper limit
    f_in, density_in = noise.read_spectrum(folder / "input_noise.txt")
    assert noise.rms(f_in, density_in) > 3 * expected


def test_upper_limit_of_10_or_100_ghz_agrees(tmp_path):
    results = []
    for fmax in ("10g", "100g"):
        folder, gain = run_rc(tmp_path, fmax)
        results.append(noise.input_referred(*noise.read_spectrum(folder / "output_noise.txt"), gain))
    assert results[0] == pytest.approx(results[1], rel=0.03)
