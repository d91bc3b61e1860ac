"""Model parameters from block runs in the comparator's own deck, so that they see the netlist and the
mismatch sample of the transistor run they are compared with.

The runs hold the clock low, so the latch precharges and loads the preamp as it does before each edge.
A bench current source between the preamp outputs (Itest) stands for a steered current: the trip shift
it gives is 1 / gm_in, and the current that brings the outputs back to balance after a bit is switched,
with the input held at the preamp's own trip point, is that bit's current. The outputs sit at balance in
every reading, so the pair's and the clamps' nonlinearity stays out of them.
"""

import math
import re

from model.equations import BITS, RESET_CODE, Parameters, dc_shift
from sikomp import bench, noise, trip

TEST_SOURCE = "Itest xdut.outn xdut.outp dc 0\n"
NOISE_FILE = "model_noise.txt"

# test current for gm_in, about two units
GM_TEST_A = 0.5e-6
# preamp trip window, in 1 mV steps interpolated; the untrimmed offset stays within +-25 mV
PREAMP_WINDOW = "dc vvid -0.03 0.03 0.001"
# a unit is about 0.25 uA; each null sweep runs to 2.4 times its bit's nominal current
UNIT_A = 0.25e-6
NULL_POINTS = 24
# the latch term lies within a few millivolts of the preamp's trip point
OFFSET_WINDOW_V = 8e-3
OFFSET_STEPS = 9
# the clocked share of the DC weights comes from a second trip point 16 codes down, about 20 mV away,
# whose DC trip point may lie 25 mV further out on a part with the largest offset
SHARE_CODE = 16
SHARE_WINDOW = "dc vvid -0.06 0.06 0.001"


def _output_difference():
    return "let model_vout = v(xdut.outp) - v(xdut.outn)"


def _echo(name, unit, keep=None):
    lines = [f'echo "model_{name}_{unit} = $&model_{name}"']
    if keep:
        lines.append(f'set {keep} = "$&model_{name}"')
    return lines


def switched(bit):
    """Code and half state with one part switched from the reset state (bit 6 stands for the half unit),
    and the sign of the test current that nulls it."""
    if bit == BITS:
        return RESET_CODE, 1, -1
    if not 0 <= bit < BITS:
        raise ValueError(f"no bit {bit}")
    code = RESET_CODE ^ (1 << bit)
    return code, 0, (1 if code < RESET_CODE else -1)


def dc_control(vdd):
    """ngspice control lines for the DC block runs alone (gm_in and the bit currents), ending with the trim
    sources at the reset code. The deck needs bench.fixture(..., trim_code=...) and TEST_SOURCE."""
    lines = bench.code_alters(RESET_CODE, vdd, 0)

    # preamp trip and gm_in
    for name, current in (("trip_plus", GM_TEST_A / 2), ("trip_minus", -GM_TEST_A / 2), ("trip_preamp", 0.0)):
        lines += [f"alter itest = {current:.6g}", PREAMP_WINDOW, _output_difference(),
                  f"meas dc model_{name} when model_vout=0"]
        lines += _echo(name, "v", keep="model_centre" if name == "trip_preamp" else None)

    # output resistance at balance
    lines += ["alter vvid = $model_centre", f"dc itest {-GM_TEST_A / 2:.6g} {GM_TEST_A / 2:.6g} {GM_TEST_A:.6g}",
              _output_difference(), "let model_swing = model_vout[1] - model_vout[0]"]
    lines += _echo("swing", "v")

    # bit and half currents by null
    for bit in range(BITS + 1):
        code, half, sign = switched(bit)
        nominal = UNIT_A * (2 ** bit if bit < BITS else 0.5)
        end = sign * 2.4 * nominal
        step = abs(end) / NULL_POINTS
        low, high = sorted((0.0, end))
        lines += bench.code_alters(code, vdd, half)
        lines += [f"dc itest {low:.6g} {high:.6g} {step:.6g}", _output_difference(),
                  f"meas dc model_null_{bit} when model_vout=0"]
        lines += _echo(f"null_{bit}", "a")
    lines += bench.code_alters(RESET_CODE, vdd, 0)
    return "\n".join(lines) + "\n"


def control(vdd, max_step="100p"):
    """ngspice control lines for the block runs, ending with the trim sources at the reset code and the
    half unit on.

    The deck needs bench.fixture(bench.swept_inputs(), trim_code=..., first_edge_ns=trip.FIRST_EDGE_NS)
    and TEST_SOURCE."""
    lines = dc_control(vdd).splitlines()

    # noise at the preamp's trip point, latch precharged
    lines += ["ac lin 1 1k 1k", "let model_gain_1k = mag(v(xdut.outp) - v(xdut.outn))"]
    lines += _echo("gain_1k", "x")
    lines += ["noise v(xdut.outp, xdut.outn) vvid dec 20 1k 10g", "setplot previous",
              f"wrdata {NOISE_FILE} onoise_spectrum"]

    # comparator trip at the reset code with the half unit on
    lines += bench.code_alters(RESET_CODE, vdd, 1)
    lines += trip.control(-OFFSET_WINDOW_V, OFFSET_WINDOW_V, OFFSET_STEPS, vdd, prefix="model_offset",
                          max_step=max_step, centre="model_centre").splitlines()

    # and at the share code, about its own DC trip point
    lines += bench.code_alters(SHARE_CODE, vdd, 1)
    lines += [SHARE_WINDOW, _output_difference(), "meas dc model_share_dc when model_vout=0"]
    lines += _echo("share_dc", "v", keep="model_share_centre")
    lines += trip.control(-OFFSET_WINDOW_V, OFFSET_WINDOW_V, OFFSET_STEPS, vdd, prefix="model_share",
                          max_step=max_step, centre="model_share_centre").splitlines()
    return "\n".join(lines) + "\n"


_VALUE = re.compile(r"^model_(\w+?)_(v|a|x) = (\S+)\s*$", re.M)


DC_WANTED = ["trip_plus", "trip_minus", "trip_preamp", "swing"] + [f"null_{b}" for b in range(BITS + 1)]


def dc_readings(log, wanted=DC_WANTED):
    """The block runs' printed values by name, each printed exactly once and a number."""
    found = {}
    for name, _, text in _VALUE.findall(log):
        if name in found:
            raise ValueError(f"model_{name} printed twice")
        found[name] = float(text)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"block runs printed no {', '.join(missing)}")
    return found


def readings(log):
    """The block runs' values, with the clocked trip points at the reset code and the share code."""
    found = dc_readings(log, DC_WANTED + ["gain_1k", "share_dc"])
    offset, at_end = trip.parse(log, prefix="model_offset")
    if at_end:
        raise ValueError("the trip point at the reset code lies at an end of its window")
    found["offset"] = offset
    share, at_end = trip.parse(log, prefix="model_share")
    if at_end:
        raise ValueError(f"the trip point at code {SHARE_CODE} lies at an end of its window")
    found["share"] = share
    return found


def dc_weights(values):
    """gm_in and the bit and half currents from the DC block runs, as Parameters with no offset."""
    shift = values["trip_plus"] - values["trip_minus"]
    if not shift < 0:
        raise ValueError(f"a test current steered like a higher code must lower the trip point, not move it {shift:+.3g} V")
    currents = []
    for bit in range(BITS + 1):
        _, _, sign = switched(bit)
        # switching a part on from the reset state is nulled by a negative current, switching bit 5 off by a positive one
        currents.append(-values[f"null_{bit}"] if sign < 0 else values[f"null_{bit}"])
    if min(currents) <= 0:
        raise ValueError(f"a bit steers no current or the wrong way: {currents}")
    return Parameters(offset_v=0.0, gm_in_s=GM_TEST_A / -shift, bit_currents_a=tuple(currents[:BITS]),
                      half_current_a=currents[BITS])


def parameters(values, frequency_hz, density):
    """Parameters from the readings and the output noise spectrum."""
    weights = dc_weights(values)
    gm_in, half = weights.gm_in_s, weights.half_current_a
    gain = gm_in * values["swing"] / GM_TEST_A
    sigma_n = noise.input_referred(frequency_hz, density, values["gain_1k"])
    share = (values["share"] - values["offset"]) / dc_shift(weights, SHARE_CODE, 1)
    if not 0 < share < 2:
        raise ValueError(f"the trip point moved {share:.3g} times the DC weights from code {RESET_CODE} to {SHARE_CODE}")
    return Parameters(offset_v=values["offset"], gm_in_s=gm_in, bit_currents_a=weights.bit_currents_a,
                      half_current_a=half, sigma_n_v=sigma_n,
                      latch_term_v=values["offset"] - (values["trip_preamp"] - half / gm_in), gain=gain,
                      clocked_share=share)


def from_run(log, folder):
    frequency, density = noise.read_spectrum(folder / NOISE_FILE)
    return parameters(readings(log), frequency, density)


def report(p):
    """Lines for a bench log, one figure each."""
    lines = [f"model_offset_mv = {p.offset_v * 1e3:.4f}",
             f"model_latch_term_mv = {p.latch_term_v * 1e3:.4f}",
             f"model_gm_in_us = {p.gm_in_s * 1e6:.3f}",
             f"model_gain_db = {20 * math.log10(p.gain):.3f}",
             f"model_sigma_n_uv = {p.sigma_n_v * 1e6:.2f}",
             f"model_clocked_share = {p.clocked_share:.4f}",
             f"model_half_na = {p.half_current_a * 1e9:.2f}"]
    lines += [f"model_bit{b}_na = {p.bit_currents_a[b] * 1e9:.2f}" for b in range(BITS)]
    return lines
