#!/usr/bin/env python3
# ==============================================================================
# gain_inl.py  INL that ota1's finite gain costs, from the loop
# ==============================================================================
"""Usage: gain_inl.py GAIN_DB GAIN_LOW_DB GAIN_HIGH_DB [SWING_V VDDA_V]

The gains are those that integrator1_loop prints at VCM and with OUT1P at
VCM minus and plus the swing. The gain is taken as a parabola through them,
held at the swing's value beyond it, and the loop's difference equations
give the codes of 41 sensors over 5 to 15 pF at offset code 32, OSR 256.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jonquil.loop import Capacitors, expected_code  # noqa: E402

CYCLES = 256
POINTS = 41
OFFSET = 32 * 0.31e-12
BASE = Capacitors(sensor=10e-12, offset=OFFSET, reference=8.07e-12, integrating1=40e-12,
                  sampling2=1.25e-12, integrating2=2e-12, feedback2=0.5e-12)


def gain_curve(centre_db, low_db, high_db, swing, supply):
    def gain(level):
        volts = min(abs(level) * supply, swing) / swing
        edge_db = high_db if level < 0 else low_db
        return 10.0 ** ((centre_db + (edge_db - centre_db) * volts * volts) / 20.0)
    return gain


def end_point_inl(gain1):
    sensors = [5e-12 + 10e-12 * k / (POINTS - 1) for k in range(POINTS)]
    codes = [expected_code(Capacitors(**{**BASE.__dict__, "sensor": s}), CYCLES, gain1) for s in sensors]
    slope = (codes[-1] - codes[0]) / (sensors[-1] - sensors[0])
    return max(abs(code - codes[0] - slope * (s - sensors[0])) / slope for s, code in zip(sensors, codes))


def main(argv):
    if len(argv) not in (3, 5):
        print(__doc__, file=sys.stderr)
        return 2
    centre_db, low_db, high_db = (float(word) for word in argv[:3])
    swing, supply = (float(word) for word in argv[3:]) if len(argv) == 5 else (1.0, 3.3)
    print(f"ideal_inl_ff = {end_point_inl(None) * 1e15:.2f}")
    print(f"inl_ff = {end_point_inl(gain_curve(centre_db, low_db, high_db, swing, supply)) * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
