#!/usr/bin/env python3
# ==============================================================================
# conversion.py  whole-channel conversions of 5, 10 and 15 pF
# ==============================================================================

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jonquil.loop import Capacitors, code_slope, expected_code  # noqa: E402
from jonquil.measure import (MeasurementError, conversion_errors,  # noqa: E402
                             mismatch_header, offset_term, read_figures, three_sigma,
                             worst_error)
from jonquil.model import (Job, SENSOR_SETTINGS, build_model, codes_per_farad,  # noqa: E402
                           model_parameters, netlist_capacitors, offset_capacitance, run_records)
from jonquil.spice import block_deck, deck_body, folded_netlist, run_deck  # noqa: E402

CYCLES = 64
CENTRING_CODES = {5e-12: 16, 10e-12: 32, 15e-12: 48}
REFERENCE = 10e-12
OFFSET_SAMPLES = 30
WORKERS = 4
MODEL_BENCHES = {"charge": {}, "gains": {}, **SENSOR_SETTINGS}

def conversion_deck(template: str, header: Path, netlist: Path, sensor: float, code: int) -> str:
    body, count = re.subn(r"^\.param csensor=\S+ code=\S+", f".param csensor={sensor:.6e} code={code}",
                          template, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError("conversion deck has no csensor/code parameter line")
    return f"jonquil-touch conversion, {sensor * 1e12:.0f} pF\n.include {header}\n.include {netlist}\n{body}"


def offset_deck(template: str, header_text: str, netlist: Path, seed: int, folder: Path) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(mismatch_header(header_text, seed))
    return f"first OTA offset, sample {seed}\n.include {folder / 'header.spice'}\n.include {netlist}\n{template}"


def channel_capacitors(capacitors: dict[str, float], sensor: float, code: int) -> Capacitors:
    return Capacitors(sensor=sensor, offset=offset_capacitance(capacitors, code), reference=capacitors["cref"],
                      integrating1=capacitors["ci1"], sampling2=capacitors["cs2"], integrating2=capacitors["ci2"],
                      feedback2=capacitors["cfb2"])


def main() -> int:
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CAP"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist_text = netlist.read_text()

    # The conversion transients and the model's block benches run the
    # netlist with its fingers folded, as the model bench runs them; the
    # offset samples keep one instance a finger.
    folded, joined = folded_netlist(netlist, work)

    conversion_template = deck_body(root / "benches/conversion_run.sp", root)
    offset_template = deck_body(root / "benches/offset.sp", root)
    header_text = header.read_text()

    # three conversions side by side, the model's block benches and the offset
    # samples beside them
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for sensor, code in CENTRING_CODES.items():
            folder = work / f"conversion_{sensor * 1e12:.0f}pf"
            deck = conversion_deck(conversion_template, header, folded, sensor, code)
            jobs[("conversion", sensor)] = pool.submit(run_deck, folder, deck)
        for run, values in MODEL_BENCHES.items():
            bench = "charge_sensor" if run in SENSOR_SETTINGS else run
            jobs[("model", run)] = pool.submit(run_deck, work / run,
                                               block_deck(root, bench, header, folded, values))
        for seed in range(1, OFFSET_SAMPLES + 1):
            folder = work / f"offset_{seed:02d}"
            deck = offset_deck(offset_template, header_text, netlist, seed, folder)
            jobs[("offset", seed)] = pool.submit(run_deck, folder, deck)
        results = {key: job.result() for key, job in jobs.items()}
    logs = {key: result[0] for key, result in results.items()}
    cpu = {key: result[1] for key, result in results.items()}

    measured = {}
    vcm_errors = []
    for sensor in CENTRING_CODES:
        figures = read_figures(logs[("conversion", sensor)], ["code", "vcm_error_mv"])
        measured[sensor] = int(round(figures["code"]))
        vcm_errors.append(figures["vcm_error_mv"])

    offsets_mv = [read_figures(logs[("offset", seed)], ["vos_mv"])["vos_mv"]
                  for seed in range(1, OFFSET_SAMPLES + 1)]
    offset_3sigma = three_sigma(offsets_mv) * 1e-3

    capacitors = netlist_capacitors(netlist_text, corner)
    caps = {sensor: channel_capacitors(capacitors, sensor, code)
            for sensor, code in CENTRING_CODES.items()}
    expected = {sensor: expected_code(caps[sensor], CYCLES) for sensor in CENTRING_CODES}
    slope = code_slope(caps[REFERENCE], CYCLES)

    # noiseless model with this corner's block benches
    parameters = model_parameters(capacitors, logs[("model", "charge")], logs[("model", "gains")],
                                  [logs[("model", run)] for run in SENSOR_SETTINGS])
    program = build_model(work / "model", root)
    model_jobs = [Job(sensor, code, False) for sensor, code in CENTRING_CODES.items()]
    modelled = dict(zip(CENTRING_CODES, run_records(program, work / "model", parameters, model_jobs)))
    model_slope = codes_per_farad(CYCLES, parameters["cref"])
    gaps = {sensor: abs(modelled[sensor] - measured[sensor]) / model_slope for sensor in CENTRING_CODES}

    errors = conversion_errors(measured, expected, slope, REFERENCE)
    summed = {sensor: c.sensor + c.offset + c.reference for sensor, c in caps.items()}
    offset_errors = offset_term(offset_3sigma, summed, REFERENCE, vdd / 2.0)
    worst = worst_error(errors, offset_errors)

    print(f"transistors joined by folding: {joined}")
    print("sensor_pf  code  expected  model  error_ff  offset_term_ff  model_gap_ff")
    for sensor in CENTRING_CODES:
        error = errors.get(sensor, 0.0) * 1e15
        term = offset_errors.get(sensor, 0.0) * 1e15
        print(f"{sensor * 1e12:9.0f}  {measured[sensor]:4d}  {expected[sensor]:8d}  {modelled[sensor]:5d}"
              f"  {error:8.2f}  {term:14.2f}  {gaps[sensor] * 1e15:12.2f}")
    for sensor in CENTRING_CODES:
        print(f"code_{sensor * 1e12:.0f}pf = {measured[sensor]}")
    for sensor in CENTRING_CODES:
        print(f"cpu_minutes_{sensor * 1e12:.0f}pf = {cpu[('conversion', sensor)] / 60.0:.2f}")
    print(f"offset_3sigma_mv = {offset_3sigma * 1e3:.4f}")
    print(f"vcm_error_mv = {max(vcm_errors, key=abs):.4f}")
    print(f"error_ff = {worst * 1e15:.3f}")
    print(f"model_gap_ff = {max(gaps.values()) * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError, OSError) as error:
        print(f"conversion bench failed: {error}", file=sys.stderr)
        sys.exit(1)
