# ==============================================================================
# test_model.py  model parameters and figures
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from jonquil.measure import MeasurementError
from jonquil.model import (CHARGE_TABLE, SAMPLE_HZ, SENSOR_SETTINGS, SENSOR_TABLE, charge_parameters, density_at,
                           held_levels, held_line, held_parameters, pin_parameters, pin_reading,
                           end_point_inl, fit_density, gain_parameters, idle_capacitance, interpolate,
                           noise_parameters, noise_sources, operating_offset, plate_charge, pooled_rms,
                           process_power, read_density, read_records, residual_slopes, rms, scaled_noise,
                           sensor_charges, swing)
from jonquil.spice import with_parameters

CAPACITORS = {**{f"coff{bit}": 0.31e-12 * 2 ** bit for bit in range(6)}, "cref": 8.0e-12, "ci1": 40.0e-12,
              "cwtop": 0.5e-12}
VDDA = 3.3
VCM = 1.65


def settle_cycle(charge_before, ideal_of, fixed, offset, gain):
    """SUM - VCM and the charge on CI1 after one p2, with SUM at VCM +
    offset - OUT1/A and every capacitor taking its charge at that level."""
    virtual = offset
    for _ in range(50):
        charge = charge_before + ideal_of(VCM + virtual) + fixed
        virtual = offset - (virtual - charge / CAPACITORS["ci1"]) / gain
    return virtual, charge


def charge_log(base_zero, base_one, bits, reset=0.0, long_extra=0.0, offset=-2e-4, level_slope=0.0, gain=1e9):
    """A charge.sp log whose cycles carry the given constant charges, plus
    level_slope times OUT1 at the start of each p2. SUM settles at VCM +
    offset - OUT1/gain, and the whole top plate takes its charge there."""
    lines = [f"vos1_v = {offset}", f"vdda_v = {VDDA}", f"vcm_v = {VCM}"]
    held = 0.0
    output = 0.0
    for cycle, (code, bit) in sorted(CHARGE_TABLE.items()):
        fixed = base_one if bit else base_zero
        fixed += sum(bits[b] for b in range(6) if code >> b & 1)
        if cycle == 1:
            fixed += reset
        if cycle == 2:
            fixed += long_extra
        fixed += level_slope * output
        virtual, held = settle_cycle(held, lambda level: plate_charge(CAPACITORS, code, bit, level, VCM, VDDA),
                                     fixed, offset + 1e-5 * cycle, gain)
        output = virtual - held / CAPACITORS["ci1"]
        lines += [f"across_{cycle} = {held / CAPACITORS['ci1']:.15e}", f"virtual_ground_{cycle} = {virtual:.15e}"]
    return "\n".join(lines) + "\n"


BITS = [1e-15, 2e-15, 4e-15, 8e-15, 30e-15, 70e-15]


def test_constant_charges_come_back():
    found = charge_parameters(charge_log(1e-13, 3e-13, BITS, reset=-5e-14), CAPACITORS)
    assert found["q_base_zero"] == pytest.approx(1e-13, abs=1e-18)
    assert found["q_base_one"] == pytest.approx(3e-13, abs=1e-18)
    assert found["q_bit5"] == pytest.approx(70e-15, abs=1e-18)
    assert found["q_bit4"] == pytest.approx(30e-15, abs=1e-18)
    assert found["q_reset"] == pytest.approx(-5e-14, abs=1e-18)
    assert found["vos_reset"] == pytest.approx(-2e-4)
    assert "vos1" not in found
    assert found["q_level"] == pytest.approx(0.0, abs=1e-21)
    assert found["settle1"] == pytest.approx(0.0, abs=1e-9)


def test_charge_that_follows_out1_comes_back_apart():
    found = charge_parameters(charge_log(1e-13, 3e-13, BITS, reset=-5e-14, level_slope=50e-15), CAPACITORS)
    assert found["q_level"] == pytest.approx(50e-15, rel=1e-6)
    assert found["q_base_zero"] == pytest.approx(1e-13, abs=1e-18)
    assert found["q_base_one"] == pytest.approx(3e-13, abs=1e-18)
    assert found["q_bit5"] == pytest.approx(70e-15, abs=1e-18)
    assert found["settle1"] == pytest.approx(0.0, abs=1e-9)


def test_the_idle_plate_leak_is_no_level_charge():
    # A finite gain moves SUM with OUT1. The idle bits and the wire take that
    # leak on the whole plate, so nothing is left for q_level.
    found = charge_parameters(charge_log(1e-13, 3e-13, BITS, reset=-5e-14, gain=355.0), CAPACITORS)
    assert found["q_level"] == pytest.approx(0.0, abs=0.05e-15)
    assert found["q_base_zero"] == pytest.approx(1e-13, abs=0.05e-15)
    assert found["q_bit5"] == pytest.approx(70e-15, abs=0.05e-15)
    found = charge_parameters(charge_log(1e-13, 3e-13, BITS, reset=-5e-14, gain=355.0, level_slope=-20e-15),
                              CAPACITORS)
    assert found["q_level"] == pytest.approx(-20e-15, abs=0.05e-15)


def test_idle_plate_is_the_code_complement_and_the_wire():
    assert idle_capacitance(CAPACITORS, 0) == pytest.approx(63 * 0.31e-12 + 0.5e-12)
    assert idle_capacitance(CAPACITORS, 63) == pytest.approx(0.5e-12)
    assert idle_capacitance(CAPACITORS, 32) == pytest.approx(31 * 0.31e-12 + 0.5e-12)
    # SUM 10 mV above VCM at code 32 with Cref to VSS
    charge = plate_charge(CAPACITORS, 32, 1, VCM + 0.01, VCM, VDDA)
    assert charge == pytest.approx(-(32 * 0.31e-12 + 8e-12) * (VCM + 0.01) - (31 * 0.31e-12 + 0.5e-12) * 0.01)


def test_base_charges_follow_their_bit():
    found = charge_parameters(charge_log(3e-13, 1e-13, BITS), CAPACITORS)
    assert found["q_base_zero"] == pytest.approx(3e-13, abs=1e-18)
    assert found["q_base_one"] == pytest.approx(1e-13, abs=1e-18)


def test_low_bits_share_their_charge_by_weight():
    found = charge_parameters(charge_log(0.0, 0.0, BITS), CAPACITORS)
    low = sum(BITS[:4])
    assert found["q_bit3"] == pytest.approx(low * 8 / 15, abs=1e-18)
    assert found["q_bit0"] == pytest.approx(low / 15, abs=1e-18)


def test_longer_phase_gives_the_settling_share():
    # the long p2 takes 0.1 % more of Cref's charge than the normal one
    cref_charge = -CAPACITORS["cref"] * (VCM + 2e-4)
    found = charge_parameters(charge_log(0.0, 0.0, BITS, long_extra=1e-3 * cref_charge), CAPACITORS)
    assert found["settle1"] == pytest.approx(1e-3, rel=0.05)


def test_a_missing_cycle_fails():
    text = "\n".join(line for line in charge_log(0.0, 0.0, BITS).splitlines() if not line.startswith("across_7 "))
    with pytest.raises(MeasurementError):
        charge_parameters(text, CAPACITORS)


def operating_log(offset, gain_of):
    """p2 readings with SUM at VCM + offset - OUT1/A(OUT1), OUT1 stepping through +/- 0.4 V."""
    lines = ["vos1_v = -9e-4"]
    for cycle in CHARGE_TABLE:
        out1 = 0.4 * ((cycle % 5) - 2) / 2
        virtual = offset - out1 / gain_of(out1)
        lines += [f"across_{cycle} = {virtual - out1:.12e}", f"virtual_ground_{cycle} = {virtual:.12e}"]
    return "\n".join(lines) + "\n"


def test_operating_offset_is_sum_less_the_leak():
    gains = {"gain1_count": 3, "gain1_level0": -1.0, "gain1_value0": 200.0, "gain1_level1": 0.0,
             "gain1_value1": 400.0, "gain1_level2": 1.0, "gain1_value2": 200.0}
    curve = [(-1.0, 200.0), (0.0, 400.0), (1.0, 200.0)]
    # the reset reading (-0.9 mV) and cycle 1 are not taken
    text = operating_log(1.5e-4, lambda level: interpolate(curve, level))
    assert operating_offset(text, gains) == pytest.approx(1.5e-4, abs=1e-9)
    # read with an infinite gain the leak would show as offset
    assert abs(operating_offset(operating_log(1.5e-4, lambda level: 50.0), gains) - 1.5e-4) > 1e-4
    # the wide cycles after 15 are left out
    wide = text.replace("virtual_ground_18 = ", "virtual_ground_18 = 9")
    assert operating_offset(wide, gains) == pytest.approx(1.5e-4, abs=1e-9)


def test_operating_offset_needs_every_reading():
    gains = {"gain1_count": 2, "gain1_level0": -1.0, "gain1_value0": 300.0, "gain1_level1": 1.0,
             "gain1_value1": 300.0}
    text = "\n".join(line for line in operating_log(0.0, lambda level: 300.0).splitlines()
                     if not line.startswith("virtual_ground_9 "))
    with pytest.raises(MeasurementError):
        operating_offset(text, gains)


def held_log(offset, gain, reach=0.9, bow=0.0, step=0.0):
    """p2 readings stepping OUT1 over +/- reach, and each next p1 holding
    half of OUT1P - OUT1N at offset + (1 + gain) OUT1 + step (OUT1 - OUT1
    before) + bow OUT1^2 with a common mode that follows OUT1P."""
    lines = []
    level = {}
    for cycle in CHARGE_TABLE:
        level[cycle] = reach * ((cycle % 5) - 2) / 2
        lines += [f"across_{cycle} = {0.001 - level[cycle]:.12e}", f"virtual_ground_{cycle} = 0.001"]
    for cycle in range(1, max(CHARGE_TABLE) + 2):
        before = level.get(cycle - 1, 0.0)
        held = offset + (1.0 + gain) * before + step * (before - level.get(cycle - 2, 0.0)) + bow * before * before
        common = 0.03 * before
        lines += [f"held_p_{cycle} = {common + held:.12e}", f"held_n_{cycle} = {common - held:.12e}"]
    return "\n".join(lines) + "\n"


def test_held_level_is_half_the_difference():
    found = held_parameters(held_log(-4.8e-3, 0.03))
    assert found["sample_offset"] == pytest.approx(-4.8e-3, abs=1e-9)
    assert found["sample_gain"] == pytest.approx(0.03, abs=1e-9)
    found = held_parameters(held_log(4.8e-3, -0.03))
    assert found["sample_offset"] == pytest.approx(4.8e-3, abs=1e-9)
    assert found["sample_gain"] == pytest.approx(-0.03, abs=1e-9)
    assert found["sample_step"] == pytest.approx(0.0, abs=1e-9)


def test_held_level_takes_part_of_the_last_step():
    for step, gain in ((0.009, 0.02), (-0.009, 0.04)):
        found = held_parameters(held_log(-4.8e-3, gain, step=step))
        assert found["sample_step"] == pytest.approx(step, abs=1e-9)
        assert found["sample_gain"] == pytest.approx(gain, abs=1e-9)
        assert found["sample_offset"] == pytest.approx(-4.8e-3, abs=1e-9)
        levels, steps, held = held_levels(held_log(-4.8e-3, gain, step=step))
        line = [held_line(found, level, change) for level, change in zip(levels, steps)]
        assert max(abs(a - b) for a, b in zip(held, line)) < 1e-9


def test_held_readings_run_to_the_last_cycle_after_the_table():
    levels, steps, held = held_levels(held_log(0.0, 0.0))
    assert len(levels) == len(CHARGE_TABLE)
    assert steps[0] == levels[0] and steps[1] == pytest.approx(levels[1] - levels[0])
    assert held[-1] == pytest.approx(levels[-1])
    text = "\n".join(line for line in held_log(0.0, 0.0).splitlines()
                     if not line.startswith(f"held_p_{max(CHARGE_TABLE) + 1} "))
    with pytest.raises(MeasurementError):
        held_levels(text)


def test_held_level_needs_the_inl_span_and_every_reading():
    with pytest.raises(MeasurementError):
        held_parameters(held_log(0.0, 0.0, reach=0.2))
    # OUT1 spans +/- 0.9 V with steps both ways, but held_n follows held_p, so
    # the readings scatter far from any plane and set no slope
    text = "\n".join(line if not line.startswith("held_n_") else
                     line.split(" = ")[0] + f" = {(-1) ** int(line.split('_')[2].split()[0]) * 0.5:.12e}"
                     for line in held_log(0.0, 0.0).splitlines())
    with pytest.raises(MeasurementError):
        held_parameters(text + "\n")
    text = "\n".join(line for line in held_log(0.0, 0.0).splitlines() if not line.startswith("held_n_4 "))
    with pytest.raises(MeasurementError):
        held_parameters(text)


def test_interpolation_is_held_at_the_ends():
    curve = [(-1.0, 100.0), (1.0, 300.0)]
    assert interpolate(curve, -2.0) == 100.0
    assert interpolate(curve, 0.0) == pytest.approx(200.0)
    assert interpolate(curve, 5.0) == 300.0


def gain_log(centre1, centre2, points=9):
    lines = [f"gain_points = {points}"]
    for k in range(points):
        level = -1.2 + 2.4 * k / (points - 1)
        lines += [f"gain1_level_{k} = {level}", f"gain1_value_{k} = {centre1 * (1.0 - 0.6 * level * level)}",
                  f"gain2_level_{k} = {2 * level}", f"gain2_value_{k} = {centre2 * (1.0 - 0.6 * level * level)}"]
    return "\n".join(lines) + "\n"


def test_swing_is_where_the_gain_falls_to_a_tenth():
    # 1 - 0.6 x^2 = 0.1 at x = 1.2247, beyond the last point, so the edge is the last level
    assert swing([(-1.2, 10.0), (0.0, 100.0), (1.2, 10.0)]) == (-1.2, 1.2)
    low, high = swing([(-1.0, 5.0), (-0.5, 50.0), (0.0, 100.0), (0.5, 80.0), (1.0, 20.0)])
    assert low == pytest.approx(-0.5 - 0.5 * 40.0 / 45.0)
    assert high == 1.0


def test_gain_curve_and_second_gain():
    found = gain_parameters(gain_log(300.0, 2500.0))
    assert found["gain2"] == pytest.approx(2500.0)
    assert found["gain1_count"] == 9
    assert found["gain1_value4"] == pytest.approx(300.0)
    assert found["gain1_level0"] < found["gain1_level8"]


def test_a_negative_gain_fails():
    with pytest.raises(MeasurementError):
        gain_parameters(gain_log(-300.0, 2500.0))


def test_end_point_inl_of_a_bowed_line():
    sensors = [5e-12, 7.5e-12, 10e-12, 12.5e-12, 15e-12]
    codes = [1000, 1260, 1510, 1750, 2000]
    # slope 100 codes per pF; the middle point sits 10 codes, 0.1 pF, above the line
    assert end_point_inl(sensors, codes) == pytest.approx(0.1e-12)
    assert end_point_inl(sensors, [1000, 1250, 1490, 1750, 2000]) == pytest.approx(0.1e-12)


def test_codes_falling_with_the_sensor_fail():
    with pytest.raises(MeasurementError):
        end_point_inl([5e-12, 10e-12, 15e-12], [2000, 1500, 1000])


def test_records_in_order_and_garbled():
    assert read_records("record 1 20\nrecord 0 10\nrecords = 2\n", 2) == [10, 20]
    with pytest.raises(MeasurementError):
        read_records("record 0 10\nrecord 0 11\n", 1)
    with pytest.raises(MeasurementError):
        read_records("record 0 10\n", 2)


def test_rms_of_two_levels():
    assert rms([1.0, 3.0, 1.0, 3.0]) == pytest.approx(1.1547, rel=1e-4)
    with pytest.raises(MeasurementError):
        rms([1.0])


def test_pooled_rms_takes_each_group_about_its_own_mean():
    assert pooled_rms([[1.0, 3.0, 1.0, 3.0], [10.0, 12.0, 10.0, 12.0]]) == pytest.approx(1.1547, rel=1e-4)
    with pytest.raises(MeasurementError):
        pooled_rms([[1.0, 3.0], [2.0]])


def density_log(density, points=61, plate=True, reset=None):
    """An integrator1_noise.sp log with the density at SUM in p2 given as a
    function of frequency, and the reset copy's if reset is given."""
    lines = ["noise_p1_c = 4e-16", "noise_p2_c = 8e-16", "noise_reset_v = 3e-5", f"noise_points = {points}"]
    if plate:
        lines.append("noise_p1_plate_c = 5e-16")
    for k in range(points):
        frequency = 10.0 ** (6.0 * k / (points - 1))
        lines += [f"noise_frequency_{k} = {frequency:.6e}", f"noise_density_{k} = {density(frequency):.6e}"]
    if reset:
        lines.append(f"reset_points = {points}")
        for k in range(points):
            frequency = 10.0 ** (6.0 * k / (points - 1))
            lines += [f"reset_frequency_{k} = {frequency:.6e}", f"reset_density_{k} = {reset(frequency):.6e}"]
    return "\n".join(lines) + "\n"


def flicker_and_white(frequency):
    return math.sqrt(1e-12 / frequency + 1e-16)


def test_sampled_charge_is_the_whole_plate():
    found = noise_parameters(density_log(flicker_and_white))
    assert found["noise_p1"] == 5e-16
    assert found["noise_p2"] == 8e-16
    assert found["noise_reset"] == 3e-5
    with pytest.raises(MeasurementError):
        noise_parameters(density_log(flicker_and_white, plate=False))
    with pytest.raises(MeasurementError):
        noise_parameters(density_log(flicker_and_white).replace("noise_reset_v = 3e-5", ""))


def test_model_density_is_the_p2_copy_and_reset_is_apart():
    log = density_log(lambda frequency: 2e-8, reset=lambda frequency: 5e-8)
    assert density_at(*read_density(log), 1e3) == pytest.approx(2e-8, rel=1e-5)
    assert density_at(*read_density(log, "reset"), 1e3) == pytest.approx(5e-8, rel=1e-5)
    # the fit takes the p2 table, 20 nV/sqrt(Hz) up to 1 MHz is 20 uV a cycle
    found = noise_parameters(log)
    variance = found["noise_white"] ** 2 + sum(
        found[f"noise_drive{k}"] ** 2 / (1.0 - found[f"noise_pole{k}"] ** 2) for k in range(int(found["noise_colours"])))
    assert math.sqrt(variance) == pytest.approx(2e-5, rel=0.03)
    with pytest.raises(MeasurementError):
        read_density(log.replace("reset_density_12 = ", "reset_density_12 = -"), "reset")
    with pytest.raises(MeasurementError):
        read_density(density_log(flicker_and_white), "reset")


def test_density_between_points_is_straight_in_log():
    frequencies = [100.0, 1e4]
    densities = [1e-7, 1e-8]
    assert density_at(frequencies, densities, 1e3) == pytest.approx(10 ** -7.5)
    assert density_at(frequencies, densities, 100.0) == pytest.approx(1e-7)
    with pytest.raises(MeasurementError):
        density_at(frequencies, densities, 2e4)


def test_noise_sources_take_each_term_once():
    noise = {"noise_p1": 1e-16, "noise_p2": 2e-16, "noise_white": 3e-6, "noise_reset": 4e-6, "noise_colours": 2.0,
             "noise_pole0": math.exp(-2.0 * math.pi * 100.0 / SAMPLE_HZ), "noise_drive0": 5e-7,
             "noise_pole1": math.exp(-2.0 * math.pi * 1e5 / SAMPLE_HZ), "noise_drive1": 6e-7}
    parts = noise_sources(noise)
    assert parts["ktc"] == {"noise_p1": 1e-16}
    assert parts["p2"] == {"noise_p2": 2e-16}
    # 100 Hz is below the 7.8 kHz conversion rate, 100 kHz above
    assert parts["ota_low"]["noise_colours"] == 1.0
    assert parts["ota_low"]["noise_drive0"] == 5e-7
    assert parts["ota_low"]["noise_reset"] == 4e-6
    assert parts["ota_white"]["noise_colours"] == 1.0
    assert parts["ota_white"]["noise_drive0"] == 6e-7
    assert parts["ota_white"]["noise_white"] == 3e-6
    # the other order of the processes
    swapped = dict(noise, noise_pole0=noise["noise_pole1"], noise_drive0=6e-7,
                   noise_pole1=noise["noise_pole0"], noise_drive1=5e-7)
    assert noise_sources(swapped) == parts
    with pytest.raises(KeyError):
        noise_sources({key: value for key, value in noise.items() if key != "noise_drive1"})


def test_density_fit_follows_flicker_and_white():
    log = density_log(flicker_and_white)
    fit = fit_density(*read_density(log))
    assert fit.error < 0.05
    # between the points the fit was given
    frequencies = np.logspace(0.05, 5.95, 37)
    power = sum(variance * process_power(corner, frequencies) for corner, variance in zip(fit.corners, fit.variances))
    power = power + fit.white * 2.0 / SAMPLE_HZ
    assert np.abs(power / (1e-12 / frequencies + 1e-16) - 1.0).max() < 0.05


def test_white_density_gives_its_band_once():
    # 10 nV/sqrt(Hz) up to half the 2 MHz sample rate is 10 uV rms a cycle
    found = noise_parameters(density_log(lambda frequency: 1e-8))
    variance = found["noise_white"] ** 2
    for k in range(int(found["noise_colours"])):
        pole = found[f"noise_pole{k}"]
        assert 0.0 <= pole < 1.0
        variance += found[f"noise_drive{k}"] ** 2 / (1.0 - pole * pole)
    assert math.sqrt(variance) == pytest.approx(1e-5, rel=0.03)


def test_a_garbled_or_missing_density_line_fails():
    log = density_log(flicker_and_white)
    garbled = log.replace("noise_density_7 = ", "noise_density_7 = x")
    missing = "\n".join(line for line in log.splitlines() if not line.startswith("noise_frequency_30 "))
    silent = "\n".join(line for line in log.splitlines() if not line.startswith("noise_points "))
    for text in (garbled, missing, silent):
        with pytest.raises(MeasurementError):
            noise_parameters(text)


SENSOR_PARAMETERS = {**CAPACITORS, "settle1": 0.0, "q_base_zero": 1e-13, "q_base_one": 3e-13, "q_reset": -5e-14,
                     "q_level": 0.0, **{f"q_bit{bit}": BITS[bit] for bit in range(6)}}


def sensor_log(slopes, sensor=15e-12, offset=-2e-4, gain=355.0, pin=0.0, pin_reset=0.0, codes=(48, 32)):
    """A charge_sensor.sp log in which each code's cycles carry a charge of
    its slope times OUT1 at the start of p2 beyond the model's, and pin (or
    pin_reset in the first cycle)."""
    lines = [f"vdda_v = {VDDA}", f"vcm_v = {VCM}", f"csensor_f = {sensor}", f"first_code = {codes[0]}",
             f"second_code = {codes[1]}"]
    held = 0.0
    output = 0.0
    for cycle, (which, bit) in sorted(SENSOR_TABLE.items()):
        code = codes[which]
        fixed = SENSOR_PARAMETERS["q_base_one"] if bit else SENSOR_PARAMETERS["q_base_zero"]
        fixed += sum(BITS[b] for b in range(6) if code >> b & 1) + slopes[code] * output
        fixed += SENSOR_PARAMETERS["q_reset"] + pin_reset if cycle == 1 else pin

        def ideal_of(level):
            return sensor * (VDDA - level) + plate_charge(CAPACITORS, code, bit, level, VCM, VDDA)

        virtual, held = settle_cycle(held, ideal_of, fixed, offset, gain)
        output = virtual - held / CAPACITORS["ci1"]
        lines += [f"across_{cycle} = {held / CAPACITORS['ci1']:.15e}", f"virtual_ground_{cycle} = {virtual:.15e}",
                  f"sensor_charged_{cycle} = {VDDA}", f"sensor_dumped_{cycle} = {VCM + virtual:.15e}"]
    return "\n".join(lines) + "\n"


def pin_log(sensor, pin, pin_reset, codes):
    """A sensor log whose pin charge is the line pin = (at 0 pF, per F) at this sensor."""
    return sensor_log({code: 0.0 for code in codes}, sensor=sensor, pin=pin[0] + pin[1] * sensor,
                      pin_reset=pin_reset[0] + pin_reset[1] * sensor, codes=codes)


def test_residual_slope_comes_back_at_each_code():
    for slopes in ({48: 10e-15, 32: -30e-15}, {48: -30e-15, 32: 10e-15}):
        rows = sensor_charges(sensor_log(slopes), SENSOR_PARAMETERS)
        found = residual_slopes(rows)
        assert sorted(found) == [32, 48]
        for code in (32, 48):
            assert found[code] == pytest.approx(slopes[code], abs=0.05e-15)


def test_residual_slope_is_zero_with_the_whole_plate_modelled():
    found = residual_slopes(sensor_charges(sensor_log({48: 0.0, 32: 0.0}), SENSOR_PARAMETERS))
    assert max(abs(value) for value in found.values()) < 0.05e-15


def test_residual_slope_needs_cycles_and_span():
    rows = [{"cycle": cycle, "code": 32, "residual": 0.0, "output": 0.3} for cycle in (8, 9, 10)]
    with pytest.raises(MeasurementError):
        residual_slopes(rows)
    with pytest.raises(MeasurementError):
        sensor_charges(sensor_log({48: 0.0, 32: 0.0}).replace("sensor_dumped_5 = ", "sensor_dumped_5 = v"),
                       SENSOR_PARAMETERS)


def test_scaled_noise_keeps_the_poles():
    terms = {"noise_p1": 1e-16, "noise_colours": 1.0, "noise_pole0": 0.9, "noise_drive0": 2e-7}
    scaled = scaled_noise(terms, 8.0)
    assert scaled == {"noise_p1": 8e-16, "noise_colours": 1.0, "noise_pole0": 0.9, "noise_drive0": 1.6e-6}
    with pytest.raises(MeasurementError):
        scaled_noise(terms, 0.0)


def test_pin_charge_comes_back_apart_from_the_first_cycle():
    for pin, first in ((16e-15, 8e-15), (-10e-15, 2e-15)):
        sensor, found, found_first = pin_reading(sensor_log({48: 0.0, 32: 0.0}, pin=pin, pin_reset=first),
                                                 SENSOR_PARAMETERS)
        assert sensor == 15e-12
        assert found == pytest.approx(pin, abs=0.05e-15)
        assert found_first == pytest.approx(first, abs=0.05e-15)


def test_pin_charge_is_read_without_a_fitted_one():
    fitted = {"q_pin": 40e-15, "q_pin_slope": -1e-3, "q_pin_reset": 40e-15, "q_pin_reset_slope": 1e-3}
    _, found, _ = pin_reading(sensor_log({48: 0.0, 32: 0.0}, pin=12e-15), {**SENSOR_PARAMETERS, **fitted})
    assert found == pytest.approx(12e-15, abs=0.05e-15)


def test_pin_line_through_two_sensors_in_either_order():
    # fast corner: 17.05 fC at 5 pF and 10.64 fC at 15 pF, a fall of 0.641 fC/pF
    line = (20.255e-15, -0.641e-3)
    first = (10.0e-15, 0.3e-3)
    small = pin_log(5e-12, line, first, (16, 0))
    large = pin_log(15e-12, line, first, (48, 32))
    for texts in ((small, large), (large, small)):
        found = pin_parameters(list(texts), SENSOR_PARAMETERS)
        assert found["q_pin"] == pytest.approx(line[0], abs=0.05e-15)
        assert found["q_pin_slope"] == pytest.approx(line[1], abs=0.01e-3)
        assert found["q_pin_reset"] == pytest.approx(first[0], abs=0.05e-15)
        assert found["q_pin_reset_slope"] == pytest.approx(first[1], abs=0.01e-3)
        for text in texts:
            rows = sensor_charges(text, {**SENSOR_PARAMETERS, **found})
            assert max(abs(row["residual"]) for row in rows) < 0.05e-15
    rising = pin_parameters([pin_log(5e-12, (2e-15, 0.5e-3), first, (16, 0)),
                             pin_log(15e-12, (2e-15, 0.5e-3), first, (48, 32))], SENSOR_PARAMETERS)
    assert rising["q_pin_slope"] == pytest.approx(0.5e-3, abs=0.01e-3)


def test_pin_line_reads_the_codes_from_the_log():
    text = pin_log(5e-12, (20e-15, -0.6e-3), (0.0, 0.0), (16, 0))
    rows = sensor_charges(text, SENSOR_PARAMETERS)
    assert [row["code"] for row in rows] == [16] * 6 + [0] * 6
    with pytest.raises(MeasurementError):
        sensor_charges(text.replace("second_code = 0", "second_code = 64"), SENSOR_PARAMETERS)
    with pytest.raises(MeasurementError):
        sensor_charges(text.replace("first_code = 16", "first_code = 16.5"), SENSOR_PARAMETERS)


def test_pin_line_needs_two_unequal_whole_logs():
    small = pin_log(5e-12, (20e-15, -0.6e-3), (0.0, 0.0), (16, 0))
    large = pin_log(15e-12, (20e-15, -0.6e-3), (0.0, 0.0), (48, 32))
    with pytest.raises(MeasurementError):
        pin_parameters([large], SENSOR_PARAMETERS)
    with pytest.raises(MeasurementError):
        pin_parameters([large, large], SENSOR_PARAMETERS)
    with pytest.raises(MeasurementError):
        pin_parameters([small, large.replace("csensor_f = ", "csensor_f = x")], SENSOR_PARAMETERS)
    with pytest.raises(MeasurementError):
        pin_parameters([small, large.replace("first_code = 48\n", "")], SENSOR_PARAMETERS)
    truncated = "\n".join(line for line in small.splitlines() if not line.startswith("across_7 "))
    with pytest.raises(MeasurementError):
        pin_parameters([truncated, large], SENSOR_PARAMETERS)


def test_held_level_needs_steps_both_ways():
    lines = []
    cycles = sorted(CHARGE_TABLE)
    level = {cycle: -0.9 + 1.85 * k / (len(cycles) - 1) for k, cycle in enumerate(cycles)}
    for cycle in cycles:
        lines += [f"across_{cycle} = {-level[cycle]:.12e}", f"virtual_ground_{cycle} = 0.0"]
    for cycle in range(1, max(cycles) + 2):
        held = level.get(cycle - 1, 0.0)
        lines += [f"held_p_{cycle} = {held:.12e}", f"held_n_{cycle} = {-held:.12e}"]
    with pytest.raises(MeasurementError):
        held_parameters("\n".join(lines) + "\n")


def test_sensor_settings_reach_the_deck_once():
    body = (Path(__file__).resolve().parent.parent / "benches/charge_sensor.sp").read_text()
    small = with_parameters(body, SENSOR_SETTINGS["charge_sensor_5pf"])
    lines = [line for line in small.splitlines() if line.startswith(".param")]
    assert lines == [".param csensor=5p first_code=16 second_code=0"]
    assert with_parameters(body, SENSOR_SETTINGS["charge_sensor"]) == body
    with pytest.raises(MeasurementError):
        with_parameters(body, {"code": "16"})
    with pytest.raises(MeasurementError):
        with_parameters(body + ".param csensor=1p\n", {"csensor": "5p"})
