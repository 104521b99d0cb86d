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
from jonquil.model import (Job, NOISE_SOURCES, build_model, codes_per_farad, density_at,  # noqa: E402
                           end_point_inl, held_levels, held_line, model_parameters, netlist_capacitors,
                           noise_figure, noise_fit, noise_parameters, noise_sources, offset_capacitance, plusargs,
                           read_density, residual_slopes, run_records, scaled_noise, sensor_charges, SENSOR_READ,
                           SENSOR_SETTINGS)
from jonquil.spice import block_deck, folded_netlist, run_deck  # noqa: E402

CYCLES = 256
BASELINE = 10e-12
BASELINE_CODE = 32
INL_BASELINES = {5e-12: 16, 10e-12: 32, 15e-12: 48}
DENSITY_HZ = (1e3, 1e4, 1e5)
SOURCE_SCALE = 64.0
SPAN = 5e-12
INL_POINTS = 41
NOISE_SENSORS = 8
NOISE_CONVERSIONS = 25
NOISE_SEED = 7
BLOCK_BENCHES = {"charge": {}, **SENSOR_SETTINGS, "gains": {}, "integrator1_noise": {}}
WORKERS = 3


def main() -> int:
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CAP"]

    # block benches side by side, on the netlist with its fingers folded:
    # with no mismatch drawn, k equal fingers and one device with m=k carry
    # the same currents, charges and noise
    folded, _ = folded_netlist(netlist, work)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {run: pool.submit(run_deck, work / run,
                                 block_deck(root, "charge_sensor" if run in SENSOR_SETTINGS else run, header,
                                            folded, values))
                for run, values in BLOCK_BENCHES.items()}
        results = {run: job.result() for run, job in jobs.items()}
    logs = {run: result[0] for run, result in results.items()}

    capacitors = netlist_capacitors(netlist.read_text(), corner)
    parameters = model_parameters(capacitors, logs["charge"], logs["gains"], [logs[run] for run in SENSOR_SETTINGS])
    sensor_rows = {run: sensor_charges(logs[run], parameters) for run in SENSOR_SETTINGS}
    noise = noise_parameters(logs["integrator1_noise"])
    fit = noise_fit(logs["integrator1_noise"])
    densities = {table: read_density(logs["integrator1_noise"], table) for table in ("noise", "reset")}

    program = build_model(work / "model", root)
    (work / "model" / "parameters.txt").write_text("".join(f"{line}\n" for line in plusargs(parameters)))
    (work / "model" / "noise_parameters.txt").write_text("".join(f"{line}\n" for line in plusargs(noise)))
    slope = codes_per_farad(CYCLES, capacitors["cref"])

    # INL, noiseless, about each baseline
    # The row centres each baseline with the code whose offset capacitance at
    # this corner is nearest, as a baseline conversion would choose it. The
    # nominal code of the conversion bench is swept as well and printed apart,
    # because at the fast corner it leaves 15 pF 1.5 pF off centre and the
    # sweep then runs to 0.9 of full scale.
    inl = {}
    inl_nominal = {}
    inl_sweeps = {}
    for baseline, nominal in INL_BASELINES.items():
        centring = min(range(64), key=lambda code: abs(offset_capacitance(capacitors, code) - baseline))
        sensors = [baseline - SPAN + 2.0 * SPAN * k / (INL_POINTS - 1) for k in range(INL_POINTS)]
        for code, found in ((centring, inl), (nominal, inl_nominal)):
            name = f"inl_{baseline * 1e12:.0f}pf" + ("" if found is inl else "_nominal")
            codes = run_records(program, work / "model", parameters,
                                [Job(sensor, code, True) for sensor in sensors], name=name)
            found[baseline] = (code, end_point_inl(sensors, codes))
            if found is inl:
                inl_sweeps[baseline] = (sensors, codes)

    # noiseless codes at OSR 64, as the conversion bench runs them
    short_codes = dict(zip(INL_BASELINES, run_records(
        program, work / "model", parameters, [Job(sensor, code, False) for sensor, code in INL_BASELINES.items()],
        name="osr64")))

    # noise, seeded, then each source alone with the same seed
    spread = noise_figure(program, work / "model", parameters, noise, BASELINE, BASELINE_CODE, NOISE_SEED,
                          sensors=NOISE_SENSORS, conversions=NOISE_CONVERSIONS)
    # Each source alone sits below the code step, where the pooled spread of
    # whole codes overstates it, so it is run SOURCE_SCALE times larger and
    # its figure divided back. All sources together are run the same way.
    parts = {}
    for source, terms in {**noise_sources(noise), "together": noise}.items():
        figure = noise_figure(program, work / "model" / source, parameters, scaled_noise(terms, SOURCE_SCALE),
                              BASELINE, BASELINE_CODE, NOISE_SEED, sensors=NOISE_SENSORS,
                              conversions=NOISE_CONVERSIONS)
        parts[source] = figure.noise / SOURCE_SCALE

    print("parameter  value")
    for name in sorted(parameters):
        if not name.startswith("gain1_"):
            print(f"  {name:12s} {parameters[name]: .6e}")
    for name in sorted(noise):
        print(f"  {name:12s} {noise[name]: .6e}")
    for run, rows in sensor_rows.items():
        read = [row for row in rows if row["cycle"] in SENSOR_READ]
        tag = f"{rows[0]['sensor_f'] * 1e12:.0f}pf"
        print(f"{run}: {tag}, codes {rows[0]['code']} and {rows[-1]['code']}")
        print("  cycle  code  bit  out1_v  sensor_fc  cs_vdda_less_sum_fc  residual_fc")
        for row in rows:
            print(f"  {row['cycle']:5d}  {row['code']:4d}  {row['bit']:3d}  {row['output']:+.3f}"
                  f"  {row['sensor'] * 1e15:9.1f}  {row['sensor_ideal'] * 1e15:19.1f}  {row['residual'] * 1e15:11.2f}")
        print(f"sensor_charge_error_{tag}_fc = "
              f"{max((abs(row['sensor'] - row['sensor_ideal']) for row in read)) * 1e15:.3f}")
        print(f"sensor_residual_{tag}_fc = {sum(row['residual'] for row in read) / len(read) * 1e15:.3f}")
        for code, value in residual_slopes(rows).items():
            print(f"sensor_residual_slope_{tag}_code{code}_fc_per_v = {value * 1e15:.2f}")
    print(f"q_pin_fc = {parameters['q_pin'] * 1e15:.3f}")
    print(f"q_pin_slope_fc_per_pf = {parameters['q_pin_slope'] * 1e3:.4f}")
    print(f"q_pin_reset_fc = {parameters['q_pin_reset'] * 1e15:.3f}")
    print(f"q_pin_reset_slope_fc_per_pf = {parameters['q_pin_reset_slope'] * 1e3:.4f}")
    for run, result in results.items():
        print(f"cpu_minutes_{run} = {result[1] / 60.0:.2f}")
    print("sensor_pf  " + "  ".join(f"code_{baseline * 1e12:.0f}pf" for baseline in INL_BASELINES))
    for k in range(INL_POINTS):
        print("  ".join(f"  {inl_sweeps[baseline][0][k] * 1e12:7.3f}  {inl_sweeps[baseline][1][k]:9d}"
                        for baseline in INL_BASELINES))
    print("noise_corner_hz  rms_uv")
    for corner, variance in zip(fit.corners, fit.variances):
        print(f"  {corner:14.4g}  {variance ** 0.5 * 1e6:8.4f}")
    print(f"  {'white':>14s}  {fit.white ** 0.5 * 1e6:8.4f}")
    print(f"noise_fit_error = {fit.error:.4f}")
    for frequency in DENSITY_HZ:
        for table, copy in (("noise", "p2"), ("reset", "reset")):
            value = density_at(*densities[table], frequency)
            print(f"density_{copy}_{frequency / 1e3:.0f}khz_nv = {value * 1e9:.2f}")
    print(f"noise_colour_uv = {(sum(fit.variances) + fit.white) ** 0.5 * 1e6:.4f}")
    print(f"noise codes: {spread.low} to {spread.high}")
    print(f"noise_code_span = {spread.high - spread.low}")
    print(f"noise_quantization_ff = {spread.quantization * 1e15:.4f}")
    print(f"code_step_ff = {1e15 / slope:.4f}")
    print(f"offset_q_base_zero_ff = {parameters['q_base_zero'] / (parameters['vdda'] / 2.0) * 1e15:.2f}")
    print(f"vos_reset_mv = {parameters['vos_reset'] * 1e3:.4f}")
    print(f"vos1_mv = {parameters['vos1'] * 1e3:.4f}")
    print(f"q_level_fc_per_v = {parameters['q_level'] * 1e15:.2f}")
    print(f"cwtop_pf = {parameters['cwtop'] * 1e12:.4f}")
    print(f"sample_gain = {parameters['sample_gain']:.5f}")
    print(f"sample_offset_mv = {parameters['sample_offset'] * 1e3:.4f}")
    print(f"sample_step = {parameters['sample_step']:.5f}")
    levels, steps, held = held_levels(logs["charge"])
    line = [held_line(parameters, level, step) for level, step in zip(levels, steps)]
    print(f"sample_out1_low_v = {min(levels):.4f}")
    print(f"sample_out1_high_v = {max(levels):.4f}")
    print(f"sample_fit_error_mv = {max(abs(a - b) for a, b in zip(held, line)) * 1e3:.4f}")
    print(f"swing1_low_v = {parameters['swing1_low']:.4f}")
    print(f"swing1_high_v = {parameters['swing1_high']:.4f}")
    print(f"noise_ff = {spread.noise * 1e15:.4f}")
    for source in NOISE_SOURCES:
        print(f"noise_{source}_ff = {parts[source] * 1e15:.4f}")
    print(f"noise_sources_rss_ff = {sum(parts[source] ** 2 for source in NOISE_SOURCES) ** 0.5 * 1e15:.4f}")
    print(f"noise_sources_together_ff = {parts['together'] * 1e15:.4f}")
    for baseline, code in INL_BASELINES.items():
        print(f"osr64_code_{baseline * 1e12:.0f}pf = {short_codes[baseline]}")
    for baseline in INL_BASELINES:
        tag = f"{baseline * 1e12:.0f}pf"
        print(f"inl_code_{tag} = {inl[baseline][0]}")
        print(f"inl_{tag}_ff = {inl[baseline][1] * 1e15:.3f}")
        print(f"inl_nominal_code_{tag} = {inl_nominal[baseline][0]}")
        print(f"inl_nominal_{tag}_ff = {inl_nominal[baseline][1] * 1e15:.3f}")
    print(f"inl_ff = {max(value for _, value in inl.values()) * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
