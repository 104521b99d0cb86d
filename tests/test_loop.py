# ==============================================================================
# test_loop.py  difference equations and decimator
# ==============================================================================

import pytest

from jonquil.loop import (Capacitors, _finite_gain_step, bitstream, code_slope, decimate, expected_code,
                          full_scale, input_from_code)

NOMINAL = Capacitors(sensor=10e-12, offset=10e-12, reference=8e-12, integrating1=40e-12,
                     sampling2=1.25e-12, integrating2=2e-12, feedback2=0.5e-12)


def with_sensor(sensor):
    return Capacitors(**{**NOMINAL.__dict__, "sensor": sensor})


def test_decimator_weights_each_bit_by_n_minus_k_plus_2():
    assert decimate([1, 0, 1]) == 4 + 2
    assert decimate([0, 0, 1]) == 2
    assert decimate([1, 0, 0]) == 4


def test_full_scale_fits_sixteen_bits():
    assert full_scale(64) == 2144
    assert full_scale(256) == 33152
    assert decimate([1] * 256) == 33152


def test_first_bit_is_zero():
    assert bitstream(with_sensor(20e-12), 64)[0] == 0


def test_balanced_input_gives_mid_scale():
    assert expected_code(NOMINAL, 64) == 64 * 67 // 4


def test_code_rises_with_the_sensor():
    codes = [expected_code(with_sensor(c), 64) for c in (5e-12, 10e-12, 15e-12)]
    assert codes[0] < codes[1] < codes[2]


def test_slope_is_a_quarter_of_n_times_n_minus_one_per_reference():
    slope = code_slope(NOMINAL, 64)
    assert slope == pytest.approx(64 * 63 / 4 / 8e-12, rel=0.03)


def test_full_reference_swing_reaches_near_the_ends():
    assert expected_code(with_sensor(10e-12 + 7.5e-12), 64) > 0.9 * full_scale(64)
    assert expected_code(with_sensor(10e-12 - 7.5e-12), 64) < 0.1 * full_scale(64)


def test_transfer_gives_the_input_back_at_both_oversampling_ratios():
    assert input_from_code(64 * 67 // 4, 64) == 0.0
    assert input_from_code(2144, 64) == pytest.approx(4288 / 4032)
    assert input_from_code(0, 256) == pytest.approx(-259 / 255)
    for cycles in (64, 256):
        for sensor in (6e-12, 13e-12):
            code = expected_code(with_sensor(sensor), cycles)
            step = 4.0 / (cycles * (cycles - 1))
            assert input_from_code(code, cycles) == pytest.approx((sensor - 10e-12) / 8e-12, abs=2 * step)


def test_slope_of_the_code_is_n_minus_one_over_n_plus_three_of_full_scale():
    low = expected_code(with_sensor(10e-12 - 4e-12), 64)
    high = expected_code(with_sensor(10e-12 + 4e-12), 64)
    per_unit_input = (high - low) / (8e-12 / 8e-12)
    assert per_unit_input / (full_scale(64) / 2) == pytest.approx(63 / 67, rel=0.01)


def test_finite_gain_step_leaks_by_the_summing_node_error():
    across, output = _finite_gain_step(NOMINAL, 0.0, 0.1, lambda level: 99.0)
    assert across == pytest.approx(0.1 / (1.0 + 28e-12 / (40e-12 * 100.0)))
    assert output == pytest.approx(across * 0.99)


def test_very_high_gain_matches_the_ideal_loop():
    for sensor in (5e-12, 15e-12):
        caps = with_sensor(sensor)
        assert bitstream(caps, 64, lambda level: 1e12) == bitstream(caps, 64)


def test_low_gain_moves_the_code_towards_mid_scale():
    caps = with_sensor(15e-12)
    ideal = expected_code(caps, 256)
    leaky = expected_code(caps, 256, lambda level: 30.0)
    assert 256 * 259 // 4 < leaky < ideal
