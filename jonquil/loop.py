# ==============================================================================
# loop.py  modulator difference equations and the decimated code
# ==============================================================================
"""The loop's exact transfer, for the code that a set of capacitors must give.

Voltages are normalised to VDDA, so the sensor, Coff and Cref each move
VDDA/2 of charge and VDDA drops out of the code.
"""

from dataclasses import dataclass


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


def bitstream(caps: Capacitors, cycles: int) -> list[int]:
    """Bits y(1)..y(N) of a conversion that starts from reset.

    The quantizer is held at 0 through the reset window, so y(1) = 0.
    """
    half = 0.5
    x1 = 0.0
    x2 = 0.0
    bits = []

    for cycle in range(1, cycles + 1):
        bit = 0 if cycle == 1 else int(x2 > 0.0)
        y = 1.0 if bit else -1.0

        # first integrator: (VCM - OUT1P) / VDDA
        step1 = half * (caps.sensor - caps.offset - y * caps.reference) / caps.integrating1

        # second integrator: (OUT2P - OUT2N) / VDDA, fed by OUT1 sampled in p1
        step2 = (2.0 * caps.sampling2 * x1 - y * caps.feedback2) / caps.integrating2

        x1 += step1
        x2 += step2
        bits.append(bit)

    return bits


def decimate(bits: list[int]) -> int:
    """Second accumulator plus first, as the controller forms the code."""
    first = 0
    second = 0
    for bit in bits:
        first += bit
        second += first
    return second + first


def expected_code(caps: Capacitors, cycles: int) -> int:
    return decimate(bitstream(caps, cycles))


def full_scale(cycles: int) -> int:
    return cycles * (cycles + 3) // 2


def code_slope(caps: Capacitors, cycles: int, span: float = 2e-12) -> float:
    """Codes per farad of sensor, from the loop itself over +/- span."""
    low = Capacitors(**{**caps.__dict__, "sensor": caps.sensor - span})
    high = Capacitors(**{**caps.__dict__, "sensor": caps.sensor + span})
    return (expected_code(high, cycles) - expected_code(low, cycles)) / (2.0 * span)
