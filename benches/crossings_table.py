#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py  crossing results as reStructuredText tables
# ==============================================================================
"""Reads the runs that `make crossings` leaves in build/crossings and prints
one table a bench: each figure at each corner, as the run's log printed it.
A run that printed no value shows 'no value'."""

import re
import sys
from pathlib import Path

FIGURES = {
    "integrator1_loop": ["phase_margin_deg", "cm_phase_margin_deg", "gain_db", "gain_low_db", "gain_high_db"],
    "integrator2_loop": ["phase_margin_deg", "cm_phase_margin_deg"],
    "integrator2_step": ["c1", "a2", "settling_pct"],
    "startup": ["settle_us"],
    "offset": ["vos_mv", "vos_reset_mv", "vos_hold_mv"],
    "quantizer": ["errors", "delay_ns", "bitlv_max_v"],
    "dac_charge": ["charge_pc"],
    "phase_generator": ["gap_ns", "p1_ns", "p2_ns"],
    "shield": ["difference_mv"],
    "settling": ["error_pct", "sum_min_v", "out1n_min_v", "out1p_min_v"],
}
# The settling bench also runs the 4 MHz stretch point, which its own
# findings row gives, so its table reads the 2 MHz row's runs alone.
RUNS = {"settling": "*_fsample_2000000.0"}
CORNERS = ["slow", "slow_hot", "fast_hot_low", "ss_bcs", "ff_wcs", "slow_high_supply"]
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def values(folder: Path, name: str, runs: str = "*") -> list[float]:
    found = []
    for log in sorted(folder.glob(f"spec/*/{runs}/run.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if match and match.group(1) == name:
                try:
                    found.append(float(match.group(2)))
                except ValueError:
                    pass
    return found


def cell(found: list[float], samples: bool) -> str:
    if not found:
        return "no value"
    if samples and len(found) > 2:
        mean = sum(found) / len(found)
        sigma = (sum((v - mean) ** 2 for v in found) / (len(found) - 1)) ** 0.5
        return f"{mean:.2f} +/- {3 * sigma:.2f} (3 sigma)"
    low, high = f"{min(found):.4g}", f"{max(found):.4g}"
    return low if low == high else f"{low} to {high}"


def main(root: Path) -> int:
    for bench, names in FIGURES.items():
        rows = []
        for corner in CORNERS:
            folder = root / f"{bench}@{corner}"
            if not folder.is_dir():
                continue
            runs = RUNS.get(bench, "*")
            rows.append([corner] + [cell(values(folder, name, runs), bench == "offset") for name in names])
        if not rows:
            continue
        print(f"Results of {bench} at each corner.\n")
        print(".. list-table::\n   :header-rows: 1\n")
        for row in [["Corner"] + names] + rows:
            print("   * - " + "\n     - ".join(row))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/crossings")))
