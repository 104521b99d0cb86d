# ==============================================================================
# test_loop.py  difference equations and decimator
# ==============================================================================

import pytest

from jonquil.loop import Capacitors, bitstream, code_slope, decimate, expected_code, full_scale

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
