import numpy as np
import pytest

from model import equations, fit, population
from sikomp import spice

UNIT_A = 0.25e-6
GM_S = 200e-6
STEP_V = UNIT_A / GM_S


def part(offset_v, gm_s=GM_S, sigma_n_v=0.0):
    return equations.Parameters(offset_v=offset_v, gm_in_s=gm_s,
                                bit_currents_a=tuple(UNIT_A * 2 ** b for b in range(6)),
                                half_current_a=UNIT_A / 2, sigma_n_v=sigma_n_v)


def test_trip_point_falls_one_step_per_code():
    # the offset is the trip point at the reset code with the half unit on
    p = part(2e-3)
    assert equations.trip_point(p, 32, 1) == pytest.approx(2e-3)
    assert equations.trip_point(p, 32, 0) == pytest.approx(2e-3 + 0.5 * STEP_V)
    assert equations.trip_point(p, 33, 1) == pytest.approx(2e-3 - STEP_V)
    assert equations.trip_point(p, 0, 0) == pytest.approx(2e-3 + 32.5 * STEP_V)
    assert equations.trip_point(p, 63, 1) == pytest.approx(2e-3 - 31 * STEP_V)


def test_bit_currents_count_by_bit_not_in_order():
    uneven = equations.Parameters(offset_v=0.0, gm_in_s=GM_S, bit_currents_a=(1e-7, 0, 0, 0, 0, 2e-6),
                                  half_current_a=0.0)
    assert equations.trip_point(uneven, 33, 0) == pytest.approx(-1e-7 / GM_S)
    assert equations.trip_point(uneven, 1, 0) == pytest.approx((2e-6 - 1e-7) / GM_S)


def test_search_rounds_to_the_nearest_half_step():
    # trip points at half state 0 fall through zero between codes 35 and 36, so the truncating search
    # keeps 35, and the half unit leaves 0.4 steps
    p = part(3.4 * STEP_V)
    assert equations.search(p) == (35, 1)
    assert equations.residual(p) == pytest.approx(0.4 * STEP_V)
    assert equations.search(part(-3.4 * STEP_V)) == (29, 1)
    assert equations.residual(part(-3.4 * STEP_V)) == pytest.approx(-0.4 * STEP_V)


def test_search_stays_inside_the_codes_at_the_ends():
    assert equations.search(part(100 * STEP_V)) == (63, 1)
    assert equations.search(part(-100 * STEP_V)) == (0, 1)


def test_model_at_the_transistors_code_ignores_a_code_boundary():
    # offset 0.02 mV below a code boundary and gm_in 1% high: the model's own search ends a code away,
    # but at the transistors' final code it agrees within 0.05 mV
    truth = part(2.5 * STEP_V - 0.02e-3)
    model = part(2.5 * STEP_V - 0.02e-3, gm_s=GM_S * 1.01)
    code, half = equations.search(truth)
    assert equations.search(model) != (code, half)
    assert abs(equations.residual(model) - equations.residual(truth)) > 0.9 * STEP_V
    assert abs(equations.residual(model, code, half) - equations.residual(truth)) < 0.05e-3


def test_error_probability_known_answers():
    assert equations.error_probability(1e-3, 0.0, 1e-3) == pytest.approx(0.158655, rel=1e-4)
    # a positive residual hurts a positive input and helps a negative one
    assert equations.error_probability(1e-3, 0.5e-3, 1e-3) == pytest.approx(0.308538, rel=1e-4)
    assert equations.error_probability(-1e-3, 0.5e-3, 1e-3) == pytest.approx(0.066807, rel=1e-4)
    with pytest.raises(ValueError):
        equations.error_probability(0.0, 0.0, 1e-3)


def test_noisy_search_is_repeatable_and_sometimes_wrong_near_a_boundary():
    p = part(2.5 * STEP_V - 0.02e-3, sigma_n_v=0.2e-3)
    first = [equations.search(p, np.random.default_rng(7)) for _ in range(1)]
    assert first == [equations.search(p, np.random.default_rng(7))]
    codes = {equations.search(p, np.random.default_rng(seed))[0] for seed in range(40)}
    assert codes == {34, 35}


@pytest.mark.parametrize("bits, gm", [((1e-7,) * 5, GM_S), ((1e-7,) * 6, -GM_S), ((float("nan"),) * 6, GM_S)])
def test_bad_parameters_are_refused(bits, gm):
    with pytest.raises(ValueError):
        equations.Parameters(offset_v=0.0, gm_in_s=gm, bit_currents_a=bits, half_current_a=0.0)


def readings():
    # code 16 steers 4 uA less than code 32, 20 mV of DC weight, of which 19.2 mV reach the decision
    values = {"trip_plus": -1e-3 - 1.25e-3, "trip_minus": -1e-3 + 1.25e-3, "trip_preamp": -1e-3,
              "swing": 10e-3, "gain_1k": 4.0, "offset": -1.5e-3, "null_5": 8e-6, "null_6": -0.125e-6,
              "share_dc": 19e-3, "share": -1.5e-3 + 19.2e-3}
    values.update({f"null_{b}": -UNIT_A * 2 ** b for b in range(5)})
    return values


def spectrum():
    frequency = np.geomspace(1e3, 1e10, 141)
    # 1 uV/rtHz flat to 10 MHz: sqrt(1e-12 * 1e7) = 3.16 mV at the output, 0.79 mV at the input
    density = 1e-6 / np.sqrt(1 + (frequency / 1e7) ** 2)
    return frequency, density


def test_fit_known_parameters():
    p = fit.parameters(readings(), *spectrum())
    assert p.gm_in_s == pytest.approx(200e-6)
    assert p.bit_currents_a == pytest.approx(tuple(UNIT_A * 2 ** b for b in range(6)))
    assert p.half_current_a == pytest.approx(0.125e-6)
    assert p.offset_v == pytest.approx(-1.5e-3)
    # the offset less the preamp's trip point with the half unit on, 0.625 mV below its trip at half off
    assert p.latch_term_v == pytest.approx(0.125e-3)
    assert p.gain == pytest.approx(200e-6 * 10e-3 / 0.5e-6)
    assert p.sigma_n_v == pytest.approx(np.sqrt(np.pi / 2 * 1e-12 * 1e7) / 4, rel=0.05)
    assert p.clocked_share == pytest.approx(0.96)
    assert equations.trip_point(p, 16, 1) == pytest.approx(17.7e-3)
    assert equations.trip_point(p, 48, 1) == pytest.approx(-1.5e-3 - 0.96 * 20e-3)


def test_fit_refuses_swapped_test_current_or_bit_sign():
    swapped = readings()
    swapped["trip_plus"], swapped["trip_minus"] = swapped["trip_minus"], swapped["trip_plus"]
    with pytest.raises(ValueError):
        fit.parameters(swapped, *spectrum())
    wrong_way = readings()
    wrong_way["null_3"] = -wrong_way["null_3"]
    with pytest.raises(ValueError):
        fit.parameters(wrong_way, *spectrum())
    # the trip point at code 16 below the offset instead of above it
    share_swapped = readings()
    share_swapped["share"] = -1.5e-3 - 19.2e-3
    with pytest.raises(ValueError):
        fit.parameters(share_swapped, *spectrum())


def test_clocked_share_scales_every_step_from_the_reset_state():
    full, compressed = part(1e-3), equations.Parameters(**{**part(1e-3).__dict__, "clocked_share": 0.5})
    for code, half in ((30, 1), (33, 0), (0, 0), (63, 1)):
        step = equations.trip_point(full, code, half) - 1e-3
        assert equations.trip_point(compressed, code, half) - 1e-3 == pytest.approx(0.5 * step)
    assert equations.trip_point(compressed, 32, 1) == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        equations.Parameters(**{**part(1e-3).__dict__, "clocked_share": 0.0})


def block_run_log():
    return (spice.ROOT / "tests/cases/model_block_runs.log").read_text()


def test_readings_from_a_log():
    values = fit.readings(block_run_log())
    assert values["trip_preamp"] == pytest.approx(-0.969202e-3)
    assert values["null_5"] == pytest.approx(8.53366e-6)
    assert values["offset"] == pytest.approx(-2.60983e-3, abs=0.001e-3)
    assert values["share_dc"] == pytest.approx(19.6738e-3)
    assert values["share"] == pytest.approx(17.5644e-3, abs=0.001e-3)


@pytest.mark.parametrize("change", ["drop", "twice", "garble", "offset_at_end", "share_at_end", "no_share_dc"])
def test_readings_refuse_a_broken_log(change):
    log = block_run_log()
    if change == "drop":
        log = log.replace("model_null_3_a", "model_nul_3_a")
    elif change == "twice":
        log += "model_null_3_a = 2.1e-06\n"
    elif change == "garble":
        log = log.replace("model_swing_v = ", "model_swing_v = x")
    elif change == "offset_at_end":
        log = log.replace("model_offset_v = -0.00260983", "model_offset_v = -0.00895")
    elif change == "share_at_end":
        log = log.replace("model_share_v = 0.0175644", "model_share_v = 0.02766")
    else:
        log = log.replace("model_share_dc_v", "model_share_centre_v")
    with pytest.raises(ValueError):
        fit.readings(log)


def test_switched_parts_and_null_signs():
    assert fit.switched(5) == (0, 0, 1)
    assert fit.switched(0) == (33, 0, -1)
    assert fit.switched(6) == (32, 1, -1)
    with pytest.raises(ValueError):
        fit.switched(7)


def test_population_spread_and_error_rate():
    samples = [part(1e-3), part(3e-3)]
    moments = population.spread(samples)
    assert moments["offset_v"][0] == pytest.approx(2e-3)
    assert moments["offset_v"][1] == pytest.approx(np.sqrt(2) * 1e-3)
    assert moments["unit_a"] == pytest.approx((UNIT_A, 0.0))
    assert moments["unit_mismatch"][1] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        population.spread(samples[:1])
    # residuals of +0.5 and -0.5 mV: both signs see one part at 0.5 mV and one at 1.5 mV of margin
    rates = population.error_rate([0.5e-3, -0.5e-3], 1e-3, [1e-3])
    assert rates[0] == pytest.approx((0.308538 + 0.066807) / 2, rel=1e-4)
    # one part's residual of +0.5 mV: a positive input is the worse sign, in either order of parts
    assert population.error_rate([0.5e-3], 1e-3, [1e-3])[0] == pytest.approx(0.308538, rel=1e-4)
    assert population.error_rate([-0.5e-3], 1e-3, [1e-3])[0] == pytest.approx(0.308538, rel=1e-4)


def test_unit_mismatch_is_referred_to_one_unit():
    # the MSB 1% high in one sample and 1% low in the other: 32 units show 1% as sqrt(32) % for one unit
    bits = [UNIT_A * 2 ** b for b in range(6)]
    high = equations.Parameters(0.0, GM_S, tuple(bits[:5] + [bits[5] * 1.01]), UNIT_A / 2)
    low = equations.Parameters(0.0, GM_S, tuple(bits[:5] + [bits[5] * 0.99]), UNIT_A / 2)
    moments = population.spread([high, low])
    # the unit current moves with the MSB, so each bit's deviation is taken against it
    unit_high = (sum(high.bit_currents_a) + UNIT_A / 2) / 63.5
    expected = []
    for p, unit in ((high, unit_high), (low, (sum(low.bit_currents_a) + UNIT_A / 2) / 63.5)):
        expected += [(c / (unit * 2 ** b) - 1) ** 2 * 2 ** b for b, c in enumerate(p.bit_currents_a)]
    assert moments["unit_mismatch"][1] == pytest.approx(np.sqrt(np.mean(expected)))
    assert 0.015 < moments["unit_mismatch"][1] < 0.018
    sigma = moments["unit_mismatch"][1]
    parts = population.draw(moments, 4000, np.random.default_rng(1))
    bits = np.array([p.bit_currents_a for p in parts])
    assert np.std(bits[:, 0] / (bits[:, 5] / 32)) == pytest.approx(sigma * np.sqrt(1 + 1 / 32), rel=0.1)
    assert np.std(bits[:, 0] / (bits[:, 1] / 2)) == pytest.approx(sigma * np.sqrt(1 + 1 / 2), rel=0.1)
