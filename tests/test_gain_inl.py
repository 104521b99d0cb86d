# ==============================================================================
# test_gain_inl.py  INL of a finite first-OTA gain
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "gain_inl.py"
spec = importlib.util.spec_from_file_location("gain_inl", SCRIPT)
gain_inl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gain_inl)


def test_gain_curve_passes_through_the_three_gains():
    gain = gain_inl.gain_curve(50.0, 44.0, 46.0, 1.0, 3.0)
    assert gain(0.0) == pytest.approx(10 ** 2.5)
    assert gain(1.0 / 3.0) == pytest.approx(10 ** 2.2)
    assert gain(-1.0 / 3.0) == pytest.approx(10 ** 2.3)
    assert gain(0.5) == pytest.approx(10 ** 2.2)


def test_lower_gain_costs_more_inl():
    high = gain_inl.end_point_inl(gain_inl.gain_curve(70.0, 70.0, 70.0, 1.0, 3.3))
    low = gain_inl.end_point_inl(gain_inl.gain_curve(40.0, 37.0, 37.0, 1.0, 3.3))
    assert gain_inl.end_point_inl(None) < 1.5e-15
    assert high < 2e-15
    assert low > 2 * high


def test_wrong_argument_count_fails(capsys):
    assert gain_inl.main(["51.0", "48.5"]) == 2
