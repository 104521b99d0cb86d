#!/usr/bin/env python3
# ==============================================================================
# conversion.py  whole-channel conversions of 5, 10 and 15 pF
# ==============================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jonquil.loop import Capacitors, code_slope, expected_code  # noqa: E402
from jonquil.measure import (MeasurementError, conversion_errors, mim_between,  # noqa: E402
                             mismatch_header, offset_term, read_figures, three_sigma,
                             worst_error)

CYCLES = 64
CENTRING_CODES = {5e-12: 16, 10e-12: 32, 15e-12: 48}
REFERENCE = 10e-12
OFFSET_SAMPLES = 30
WORKERS = 3

CONTROLLER_LINK = "controller.vvp"

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

TRAPEZOIDAL = ".option klu method=trap"
GEAR = ".option klu method=gear"
TOO_SMALL = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


def spiceinit(folder: Path) -> None:
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_body(path: Path, root: Path) -> str:
    """A bench deck without its title line and with project paths made absolute."""
    lines = path.read_text().splitlines()[1:]
    text = "\n".join(lines) + "\n"
    # ngspice folds model parameters to lower case, so the controller's
    # absolute path is reached through a link of a lower-case name in each
    # run folder instead
    text = text.replace("$ROOT/build/rtl/controller.vvp", CONTROLLER_LINK)
    if "$ROOT" in text:
        raise MeasurementError(f"{path.name} names $ROOT other than for the controller")
    return re.sub(r"^\.include\s+((?:cells|benches)/\S+)", lambda m: f".include {root / m.group(1)}", text,
                  flags=re.MULTILINE)


def ngspice_ran(text: str) -> bool:
    return not re.search(r"^\s*Error\b", text, re.MULTILINE | re.IGNORECASE) and not TOO_SMALL.search(text)


def run_ngspice(folder: Path, deck: str) -> tuple:
    """Run one deck in its own folder; give back its log, exit code and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    link = folder / CONTROLLER_LINK
    if not link.is_symlink():
        link.symlink_to(Path.cwd() / "build/rtl/controller.vvp")
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return (folder / "run.log").read_text(), process.returncode, usage.ru_utime + usage.ru_stime


def run_deck(folder: Path, deck: str) -> tuple:
    """Run one deck; give back its log, CPU seconds and notes. A deck with the
    trapezoidal rule that stops with a time step too small (doc/failures.rst,
    failure 37) is run once more in folder/retry with Gear, the method of every
    other channel deck. Any other failure, or a second stop, fails the bench."""
    notes = []
    text, status, seconds = run_ngspice(folder, deck)
    stop = TOO_SMALL.search(text)
    if stop and deck.count(TRAPEZOIDAL) == 1:
        notes.append(f"{folder.name}: time step too small at {float(stop.group(1)) * 1e6:.3f} us "
                     f"with the trapezoidal rule, run again with Gear in {folder.name}/retry")
        folder = folder / "retry"
        text, status, more = run_ngspice(folder, deck.replace(TRAPEZOIDAL, GEAR))
        seconds += more
    if status != 0 or not ngspice_ran(text):
        raise MeasurementError(f"ngspice failed in {folder} (exit code {status})")
    return text, seconds, notes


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


def channel_capacitors(netlist_text: str, corner: str, sensor: float, code: int) -> Capacitors:
    offset = sum(mim_between(netlist_text, "dac_array", "TOP", f"BOT{bit}", corner)
                 for bit in range(6) if code >> bit & 1)
    return Capacitors(
        sensor=sensor,
        offset=offset,
        reference=mim_between(netlist_text, "dac_array", "TOP", "BOTREF", corner),
        integrating1=mim_between(netlist_text, "integrator1", "SUM", "OUT1P", corner),
        sampling2=mim_between(netlist_text, "integrator2", "TOPP", "SBOTP", corner),
        integrating2=mim_between(netlist_text, "integrator2", "SUMN", "OUT2P", corner),
        feedback2=mim_between(netlist_text, "integrator2", "TOPP", "FBOTP", corner),
    )


def main() -> int:
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CAP"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist_text = netlist.read_text()

    conversion_template = deck_body(root / "benches/conversion_run.sp", root)
    offset_template = deck_body(root / "benches/offset.sp", root)
    header_text = header.read_text()

    # three conversions side by side, then the offset samples
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for sensor, code in CENTRING_CODES.items():
            folder = work / f"conversion_{sensor * 1e12:.0f}pf"
            deck = conversion_deck(conversion_template, header, netlist, sensor, code)
            jobs[("conversion", sensor)] = pool.submit(run_deck, folder, deck)
        for seed in range(1, OFFSET_SAMPLES + 1):
            folder = work / f"offset_{seed:02d}"
            deck = offset_deck(offset_template, header_text, netlist, seed, folder)
            jobs[("offset", seed)] = pool.submit(run_deck, folder, deck)
        results = {key: job.result() for key, job in jobs.items()}
    logs = {key: result[0] for key, result in results.items()}
    cpu = {key: result[1] for key, result in results.items()}
    notes = [note for result in results.values() for note in result[2]]

    measured = {}
    vcm_errors = []
    for sensor in CENTRING_CODES:
        figures = read_figures(logs[("conversion", sensor)], ["code", "vcm_error_mv"])
        measured[sensor] = int(round(figures["code"]))
        vcm_errors.append(figures["vcm_error_mv"])

    offsets_mv = [read_figures(logs[("offset", seed)], ["vos_mv"])["vos_mv"]
                  for seed in range(1, OFFSET_SAMPLES + 1)]
    offset_3sigma = three_sigma(offsets_mv) * 1e-3

    caps = {sensor: channel_capacitors(netlist_text, corner, sensor, code)
            for sensor, code in CENTRING_CODES.items()}
    expected = {sensor: expected_code(caps[sensor], CYCLES) for sensor in CENTRING_CODES}
    slope = code_slope(caps[REFERENCE], CYCLES)

    errors = conversion_errors(measured, expected, slope, REFERENCE)
    summed = {sensor: c.sensor + c.offset + c.reference for sensor, c in caps.items()}
    offset_errors = offset_term(offset_3sigma, summed, REFERENCE, vdd / 2.0)
    worst = worst_error(errors, offset_errors)

    for note in notes:
        print(f"note: {note}")
    print(f"transients run again: {len(notes)} of {len(CENTRING_CODES)}")
    print("sensor_pf  code  expected  error_ff  offset_term_ff")
    for sensor in CENTRING_CODES:
        error = errors.get(sensor, 0.0) * 1e15
        term = offset_errors.get(sensor, 0.0) * 1e15
        print(f"{sensor * 1e12:9.0f}  {measured[sensor]:4d}  {expected[sensor]:8d}  {error:8.2f}  {term:14.2f}")
    for sensor in CENTRING_CODES:
        print(f"code_{sensor * 1e12:.0f}pf = {measured[sensor]}")
    for sensor in CENTRING_CODES:
        print(f"cpu_minutes_{sensor * 1e12:.0f}pf = {cpu[('conversion', sensor)] / 60.0:.2f}")
    print(f"offset_3sigma_mv = {offset_3sigma * 1e3:.4f}")
    print(f"vcm_error_mv = {max(vcm_errors, key=abs):.4f}")
    print(f"error_ff = {worst * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError, OSError) as error:
        print(f"conversion bench failed: {error}", file=sys.stderr)
        sys.exit(1)
