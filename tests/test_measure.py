# ==============================================================================
# test_measure.py  log reading, error arithmetic, netlist capacitors
# ==============================================================================

from pathlib import Path

import pytest

from jonquil.measure import (MeasurementError, cmim_capacitance, conversion_errors,
                             mim_between, mismatch_header, offset_term, read_figures,
                             three_sigma, worst_error)

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------ logs

def test_reads_named_figures():
    log = "Circuit: x\ncode = 1080\n vos_mv = -1.25e+00 \nother = 3\n"
    assert read_figures(log, ["code", "vos_mv"]) == {"code": 1080.0, "vos_mv": -1.25}


def test_missing_figure_fails():
    with pytest.raises(MeasurementError):
        read_figures("code = 1080\n", ["code", "vcm_error_mv"])


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError):
        read_figures("code = 10x80\n", ["code"])


def test_repeated_figure_fails():
    with pytest.raises(MeasurementError):
        read_figures("code = 1\ncode = 2\n", ["code"])


def test_empty_log_fails():
    with pytest.raises(MeasurementError):
        read_figures("", ["code"])


def test_nan_figure_fails():
    with pytest.raises(MeasurementError):
        read_figures("code = nan\n", ["code"])


# ------------------------------------------------------------------ statistics

def test_three_sigma_known_answer():
    assert three_sigma([1.0, 2.0, 3.0]) == pytest.approx(3.0)


def test_three_sigma_needs_samples():
    with pytest.raises(MeasurementError):
        three_sigma([1.0])


# ------------------------------------------------------------------ conversion error

SLOPE = 0.125e15  # codes per farad, 8 fF a code


def test_error_after_offset_removal():
    measured = {5e-12: 470, 10e-12: 1080, 15e-12: 1700}
    expected = {5e-12: 455, 10e-12: 1070, 15e-12: 1690}
    errors = conversion_errors(measured, expected, SLOPE, 10e-12)
    assert errors[5e-12] == pytest.approx(5 * 8e-15)
    assert errors[15e-12] == pytest.approx(0.0)
    assert 10e-12 not in errors


def test_error_sign_follows_the_measured_code():
    expected = {5e-12: 455, 10e-12: 1070}
    low = conversion_errors({5e-12: 450, 10e-12: 1070}, expected, SLOPE, 10e-12)
    high = conversion_errors({5e-12: 460, 10e-12: 1070}, expected, SLOPE, 10e-12)
    assert low[5e-12] == pytest.approx(-40e-15)
    assert high[5e-12] == pytest.approx(40e-15)


def test_error_scales_with_the_slope():
    measured = {5e-12: 460, 10e-12: 1070}
    expected = {5e-12: 455, 10e-12: 1070}
    single = conversion_errors(measured, expected, SLOPE, 10e-12)[5e-12]
    double = conversion_errors(measured, expected, 2 * SLOPE, 10e-12)[5e-12]
    assert single == pytest.approx(2 * double)


def test_error_needs_the_reference_point():
    with pytest.raises(MeasurementError):
        conversion_errors({5e-12: 1}, {5e-12: 1}, SLOPE, 10e-12)


def test_error_refuses_a_negative_slope():
    with pytest.raises(MeasurementError):
        conversion_errors({5e-12: 1, 10e-12: 2}, {5e-12: 1, 10e-12: 2}, -SLOPE, 10e-12)


def test_offset_term_known_answer():
    summed = {5e-12: 18e-12, 10e-12: 28e-12, 15e-12: 38e-12}
    terms = offset_term(1e-3, summed, 10e-12, 1.5)
    assert terms[5e-12] == pytest.approx(6.667e-15, rel=1e-3)
    assert terms[15e-12] == pytest.approx(6.667e-15, rel=1e-3)


def test_offset_term_ignores_the_offset_sign():
    summed = {5e-12: 18e-12, 10e-12: 28e-12}
    assert offset_term(-2e-3, summed, 10e-12, 1.65) == offset_term(2e-3, summed, 10e-12, 1.65)


@pytest.mark.parametrize("order", [(5e-12, 15e-12), (15e-12, 5e-12)])
def test_worst_error_takes_the_largest_in_either_order(order):
    errors = {order[0]: -30e-15, order[1]: 10e-15}
    offsets = {order[0]: 5e-15, order[1]: 5e-15}
    assert worst_error(errors, offsets) == pytest.approx(35e-15)


def test_worst_error_adds_the_offset_at_the_same_point():
    errors = {5e-12: 20e-15, 15e-12: 18e-15}
    offsets = {5e-12: 1e-15, 15e-12: 6e-15}
    assert worst_error(errors, offsets) == pytest.approx(24e-15)


# ------------------------------------------------------------------ capacitors

NETLIST = (CASES / "dac_units.spice").read_text()


def test_cmim_known_answer():
    assert cmim_capacitance(14.33, 14.33, "typ") == pytest.approx(310.3e-15, rel=1e-3)
    assert cmim_capacitance(10.0, 10.0, "wcs") == pytest.approx(165e-15 + 1.6e-15)


def test_cmim_refuses_an_unknown_corner():
    with pytest.raises(MeasurementError):
        cmim_capacitance(10.0, 10.0, "nokit")


def test_mim_between_sums_the_units():
    assert mim_between(NETLIST, "dac_array", "TOP", "BOT1", "typ") == pytest.approx(620.6e-15, rel=1e-3)
    assert mim_between(NETLIST, "dac_array", "BOT0", "TOP", "typ") == pytest.approx(310.3e-15, rel=1e-3)


def test_mim_between_fails_without_capacitors():
    with pytest.raises(MeasurementError):
        mim_between(NETLIST, "dac_array", "TOP", "BOT5", "typ")
    with pytest.raises(MeasurementError):
        mim_between(NETLIST, "integrator1", "SUM", "OUT1P", "typ")


# ------------------------------------------------------------------ mismatch header

HEADER = (CASES / "corner_header.spice").read_text()


def test_mismatch_header_swaps_sections_and_seed():
    text = mismatch_header(HEADER, 17)
    assert "cornerMOShv.lib mos_tt_mismatch" in text
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text
    assert "cornerCAP.lib cap_wcs_mismatch" in text
    assert "cornerHBT.lib hbt_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=17 reltol=1e-4" in text


def test_mismatch_header_needs_model_sections():
    with pytest.raises(MeasurementError):
        mismatch_header("* empty\n.temp 27\n", 1)
