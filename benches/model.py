#!/usr/bin/env python3
# ==============================================================================
# model.py  block benches, then noise and INL of the model
# ==============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jonquil.measure import MeasurementError  # noqa: E402
from jonquil.model import (Job, build_model, charge_parameters, codes_per_farad, end_point_inl,  # noqa: E402
                           gain_parameters, netlist_capacitors, noise_figure, noise_fit, noise_parameters,
                           operating_offset, plusargs, run_records)
from jonquil.spice import block_deck, run_deck  # noqa: E402

CYCLES = 256
BASELINE = 10e-12
BASELINE_CODE = 32
SPAN = 5e-12
INL_POINTS = 41
NOISE_SENSORS = 8
NOISE_CONVERSIONS = 25
NOISE_SEED = 7
BLOCK_BENCHES = ("charge", "gains", "integrator1_noise")
WORKERS = 3


def main() -> int:
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CAP"]

    # block benches side by side
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {bench: pool.submit(run_deck, work / bench, block_deck(root, bench, header, netlist))
                for bench in BLOCK_BENCHES}
        logs = {bench: job.result()[0] for bench, job in jobs.items()}

    capacitors = netlist_capacitors(netlist.read_text(), corner)
    parameters = dict(capacitors)
    parameters.update(charge_parameters(logs["charge"], capacitors))
    gains = gain_parameters(logs["gains"])
    parameters.update(gains)
    parameters["vos1"] = operating_offset(logs["charge"], gains)
    noise = noise_parameters(logs["integrator1_noise"])
    fit = noise_fit(logs["integrator1_noise"])

    program = build_model(work / "model", root)
    (work / "model" / "parameters.txt").write_text("".join(f"{line}\n" for line in plusargs(parameters)))
    (work / "model" / "noise_parameters.txt").write_text("".join(f"{line}\n" for line in plusargs(noise)))
    slope = codes_per_farad(CYCLES, capacitors["cref"])

    # INL, noiseless
    sensors = [BASELINE - SPAN + 2.0 * SPAN * k / (INL_POINTS - 1) for k in range(INL_POINTS)]
    inl_jobs = [Job(sensor, BASELINE_CODE, True) for sensor in sensors]
    inl_codes = run_records(program, work / "model", parameters, inl_jobs, name="inl")
    inl = end_point_inl(sensors, inl_codes)

    # noise, seeded
    spread = noise_figure(program, work / "model", parameters, noise, BASELINE, BASELINE_CODE, NOISE_SEED,
                          sensors=NOISE_SENSORS, conversions=NOISE_CONVERSIONS)

    print("parameter  value")
    for name in sorted(parameters):
        if not name.startswith("gain1_"):
            print(f"  {name:12s} {parameters[name]: .6e}")
    for name in sorted(noise):
        print(f"  {name:12s} {noise[name]: .6e}")
    print("sensor_pf  code")
    for sensor, code in zip(sensors, inl_codes):
        print(f"  {sensor * 1e12:7.3f}  {code}")
    print("noise_corner_hz  rms_uv")
    for corner, variance in zip(fit.corners, fit.variances):
        print(f"  {corner:14.4g}  {variance ** 0.5 * 1e6:8.4f}")
    print(f"  {'white':>14s}  {fit.white ** 0.5 * 1e6:8.4f}")
    print(f"noise_fit_error = {fit.error:.4f}")
    print(f"noise_colour_uv = {(sum(fit.variances) + fit.white) ** 0.5 * 1e6:.4f}")
    print(f"noise codes: {spread.low} to {spread.high}")
    print(f"noise_code_span = {spread.high - spread.low}")
    print(f"noise_quantization_ff = {spread.quantization * 1e15:.4f}")
    print(f"code_step_ff = {1e15 / slope:.4f}")
    print(f"offset_q_base_zero_ff = {parameters['q_base_zero'] / (parameters['vdda'] / 2.0) * 1e15:.2f}")
    print(f"vos_reset_mv = {parameters['vos_reset'] * 1e3:.4f}")
    print(f"vos1_mv = {parameters['vos1'] * 1e3:.4f}")
    print(f"swing1_low_v = {parameters['swing1_low']:.4f}")
    print(f"swing1_high_v = {parameters['swing1_high']:.4f}")
    print(f"noise_ff = {spread.noise * 1e15:.4f}")
    print(f"inl_ff = {inl * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
