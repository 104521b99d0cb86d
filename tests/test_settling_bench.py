# ==============================================================================
# test_settling_bench.py  settling deck on an ideal stand-in channel
# ==============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from jonquil.measure import MeasurementError, read_figures

ROOT = Path(__file__).parent.parent
STAND_IN = Path(__file__).parent / "cases" / "settling_channel.spice"
FIGURES = ["error_pct", "out1p_min_v", "out1p_max_v", "out1n_min_v"]
PERIOD = 500e-9
STRETCH = 250e-9

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def run_deck(tmp_path: Path, tau: float, power: float, slowest: float = 20e-12,
             channel: str | None = None) -> str:
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells" / "channel.spice").write_text(channel or STAND_IN.read_text())
    for name in ["channel_bench.spice", "channel_pins.spice"]:
        shutil.copy(ROOT / "benches" / name, tmp_path / "benches" / name)
    header = (f"* stand-in run\n.param vdd=3.3 vddl=1.2 tau={tau} slowest={slowest} power={power} sampled=0.3\n"
              ".option reltol=1e-4\n")
    # the deck's first line is its title, which the header's takes over
    deck = (ROOT / "benches" / "settling.sp").read_text().split("\n", 1)[1]
    (tmp_path / "run.sp").write_text(header + deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    return result.stdout + result.stderr


def expected_error(tau: float) -> float:
    """Error of a single-pole step at the end of a p2 of half a period, against the same p2 held STRETCH longer."""
    short = 1 - math.exp(-0.5 * PERIOD / tau)
    long = 1 - math.exp(-(0.5 * PERIOD + STRETCH) / tau)
    return 100 * (long - short) / long


# ------------------------------------------------------------------ known answer

def test_error_of_a_single_pole_step(tmp_path):
    figures = read_figures(run_deck(tmp_path, tau=50e-9, power=1), FIGURES)
    assert figures["error_pct"] == pytest.approx(expected_error(50e-9), rel=0.05)
    assert figures["error_pct"] == pytest.approx(0.669, rel=0.05)


def test_swing_over_the_four_steps(tmp_path):
    # the stand-in integrator inverts, and three steps come before the first read
    figures = read_figures(run_deck(tmp_path, tau=50e-9, power=1), FIGURES)
    step = 0.3 * 1e-12 / 4e-12 * (1 - math.exp(-0.5 * PERIOD / 50e-9))
    assert figures["out1p_min_v"] == pytest.approx(-7 * step, rel=0.03)
    assert figures["out1p_max_v"] == pytest.approx(-3 * step, rel=0.03)
    assert figures["out1n_min_v"] == pytest.approx(3 * step, rel=0.03)


# ------------------------------------------------------------------ worst of three sensors

@pytest.mark.parametrize("power, slowest", [(1, 20e-12), (-1, 5e-12)],
                         ids=["row sensor slowest", "quarter sensor slowest"])
def test_worst_sensor_in_either_order(tmp_path, power, slowest):
    log = run_deck(tmp_path, tau=50e-9, power=power, slowest=slowest)
    assert read_figures(log, FIGURES)["error_pct"] == pytest.approx(expected_error(50e-9), rel=0.05)
    errors = {float(line.split()[2]): float(line.split()[-2]) for line in log.splitlines()
              if line.startswith("settling bench:") and ", error " in line}
    assert sorted(errors) == pytest.approx([5e-12, 10e-12, 20e-12])
    assert max(errors, key=errors.get) == pytest.approx(slowest)


# ------------------------------------------------------------------ slow steps and void runs

def test_a_step_far_from_settled_gives_its_error(tmp_path):
    # a time constant of 5 us leaves most of each step for the held p2
    figures = read_figures(run_deck(tmp_path, tau=5e-6, power=0), FIGURES)
    assert figures["error_pct"] == pytest.approx(expected_error(5e-6), rel=0.05)


def test_a_channel_without_out1p_gives_no_figure(tmp_path):
    garbled = STAND_IN.read_text().replace("OUT1P", "OUTP")
    log = run_deck(tmp_path, tau=50e-9, power=1, channel=garbled)
    assert "stopped short or lost OUT1P" in log
    with pytest.raises(MeasurementError):
        read_figures(log, ["error_pct"])
    with pytest.raises(MeasurementError):
        read_figures(log, ["out1p_max_v"])
