# ==============================================================================
# loop.py  modulator difference equations and the decimated code
# ==============================================================================
"""The loop's exact transfer, for the code that a set of capacitors must give.

Voltages are normalised to VDDA, so the sensor, Coff and Cref each move
VDDA/2 of charge and VDDA drops out of the code.
"""

from dataclasses import dataclass
from typing import Callable, Optional

# open-loop gain of the first OTA (V/V) against its output level (fraction of VDDA)
Gain = Callable[[float], float]


@dataclass(frozen=True)
class Capacitors:
    """Capacitor values of one channel, in farads."""

    sensor: float
    offset: float
    reference: float
    integrating1: float
    sampling2: float
    integrating2: float
    feedback2: float


def bitstream(caps: Capacitors, cycles: int, gain1: Optional[Gain] = None) -> list[int]:
    """Bits y(1)..y(N) of a conversion that starts from reset.

    The quantizer is held at 0 through the reset window, so y(1) = 0.
    With a finite first-OTA gain A, SUM settles at VCM + v/(A + 1), where v
    is the voltage across CI1, so every capacitor that meets SUM in p2 takes
    (Cs + Coff + Cref) v/(A + 1) back from CI1: a leak that grows with the
    sensor and, through A, with the output level.
    """
    half = 0.5
    x1 = 0.0
    x2 = 0.0
    held = 0.0
    bits = []

    for cycle in range(1, cycles + 1):
        bit = 0 if cycle == 1 else int(x2 > 0.0)
        y = 1.0 if bit else -1.0

        # first integrator: (VCM - OUT1P) / VDDA
        step1 = half * (caps.sensor - caps.offset - y * caps.reference) / caps.integrating1

        # second integrator: (OUT2P - OUT2N) / VDDA, fed by OUT1 sampled in p1
        step2 = (2.0 * caps.sampling2 * x1 - y * caps.feedback2) / caps.integrating2

        x2 += step2
        if gain1 is None:
            x1 += step1
        else:
            held, x1 = _finite_gain_step(caps, held, step1, gain1)
        bits.append(bit)

    return bits


def _finite_gain_step(caps: Capacitors, held: float, step: float, gain1: Gain) -> tuple[float, float]:
    """Voltage across CI1 and the output after one p2, both over VDDA."""
    summed = caps.sensor + caps.offset + caps.reference
    across = held + step
    for _ in range(30):
        gain = gain1(across)
        across = (held + step) / (1.0 + summed / (caps.integrating1 * (gain + 1.0)))
    return across, across * gain / (gain + 1.0)


def decimate(bits: list[int]) -> int:
    """Second accumulator plus first, as the controller forms the code."""
    first = 0
    second = 0
    for bit in bits:
        first += bit
        second += first
    return second + first


def expected_code(caps: Capacitors, cycles: int, gain1: Optional[Gain] = None) -> int:
    return decimate(bitstream(caps, cycles, gain1))


def input_from_code(code: int, cycles: int) -> float:
    """D = (Cs - Coff) / Cref from a code: D = (4 CODE - N(N+3)) / (N(N-1))."""
    return (4.0 * code - cycles * (cycles + 3)) / (cycles * (cycles - 1))


def full_scale(cycles: int) -> int:
    return cycles * (cycles + 3) // 2


def code_slope(caps: Capacitors, cycles: int, span: float = 2e-12) -> float:
    """Codes per farad of sensor, from the loop itself over +/- span."""
    low = Capacitors(**{**caps.__dict__, "sensor": caps.sensor - span})
    high = Capacitors(**{**caps.__dict__, "sensor": caps.sensor + span})
    return (expected_code(high, cycles) - expected_code(low, cycles)) / (2.0 * span)
