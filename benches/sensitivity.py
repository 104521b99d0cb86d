#!/usr/bin/env python3
# ==============================================================================
# sensitivity.py  conversion code against OTA offset and supply
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jonquil.measure import MeasurementError, read_figures  # noqa: E402
from jonquil.model import codes_per_farad, idle_capacitance, netlist_capacitors, offset_capacitance  # noqa: E402

BENCH       = "conversion_10pf"
CORNER      = "typical"
CYCLES      = 64
SENSOR      = 10e-12
OFFSET_CODE = 32
OTA_OFFSET  = 2e-3
SUPPLY_STEP = 10e-3
PATCHES     = Path(__file__).resolve().parent / "sensitivity"


@dataclass(frozen=True)
class Run:
    name: str
    patch: str | None
    vdd: float | None


RUNS = (
    Run("reference",     None,                 None),
    Run("ota1_offset",   "ota1_offset.patch",  None),
    Run("vdda_vcm_held", "vcm_held.patch",     3.31),
    Run("vdda_vcm_half", None,                 3.31),
)


# ------------------------------------------------------------------ project copies

def patched_copy(root: Path, destination: Path, patch: Path) -> Path:
    """The project with one patch applied, beside the built controller and
    layout that signoff expects under build/."""
    if destination.exists():
        shutil.rmtree(destination)
    shutil.copytree(root, destination, symlinks=True,
                    ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    for built in ("build/rtl", "build/gds"):
        shutil.copytree(root / built, destination / built)
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(destination), "-i", str(patch)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"{patch.name} does not apply: {result.stdout}{result.stderr}")
    return destination


# ------------------------------------------------------------------ runs

def simulate(root: Path, folder: Path, vdd: float | None) -> tuple[int, float]:
    """One signoff sim of the bench; give back its exit code and CPU seconds.

    The CPU time is read from wait4 on signoff itself, which holds every
    ngspice that it waited for.
    """
    if folder.exists():
        shutil.rmtree(folder)
    command = ["signoff", "sim", "signoff/channel.toml", BENCH, "--corner", CORNER, "--out", str(folder)]
    if vdd is not None:
        command += ["--at", f"vdd={vdd}"]
    with open(folder.with_suffix(".log"), "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        process = subprocess.Popen(command, cwd=root, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_folder(folder: Path) -> Path:
    found = sorted(folder.glob(f"spec/{BENCH}/*/run.log"))
    if len(found) != 1:
        raise MeasurementError(f"{folder}: expected one run of {BENCH}, found {len(found)}")
    return found[0].parent


def deck_parameter(deck: str, name: str) -> float:
    """The last value that a .param line gives the name, as ngspice takes it."""
    values = re.findall(rf"^\.param\s+{re.escape(name)}=(\S+)\s*$", deck, flags=re.MULTILINE | re.IGNORECASE)
    if not values:
        raise MeasurementError(f"the deck sets no {name}")
    try:
        return float(values[-1])
    except ValueError as error:
        raise MeasurementError(f"{name}: '{values[-1]}' is not a number") from error


def capacitor_corner(deck: str) -> str:
    match = re.search(r"cornerCAP\.lib\s+cap_(\w+)", deck)
    if not match:
        raise MeasurementError("the deck loads no cap_cmim corner")
    return match.group(1)


def read_code(run: Path) -> int:
    log = run / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{run}: no run.log")
    code = read_figures(log.read_text(errors="replace"), ["code"])["code"]
    if code <= 0 or code != int(code):
        raise MeasurementError(f"{run}: code {code} is not a conversion result")
    return int(code)


# ------------------------------------------------------------------ expected moves

def offset_move(offset: float, sensor: float, offset_cap: float, idle: float, reference: float,
                vdda: float) -> float:
    """Sensor-equivalent move of a virtual ground offset above VCM, in farads.

    Every plate that meets SUM in p2 after sitting at VCM in p1 loses offset
    times its capacitance a cycle, the idle offset bits and the top-plate wire
    included. The sensor moves VDDA/2 a farad.
    """
    return -offset * (sensor + offset_cap + idle + reference) / (vdda / 2.0)


def supply_move(step: float, sensor: float, offset_cap: float, reference: float, vdda: float,
                vcm_follows: bool) -> float:
    """Sensor-equivalent move of a supply step, in farads.

    With VCM held, the sensor and the reference's VDDA half gain step of
    charge while the offset charge stays, and the code is read against the
    reference's full scale at the new VDDA. With VCM at VDDA/2 every charge
    scales with VDDA and nothing moves.
    """
    if vcm_follows:
        return 0.0
    return step * (sensor + offset_cap + reference) / (vdda + step)


# ------------------------------------------------------------------ report

def report(results: dict[str, dict], capacitors: dict[str, float], vdda: float) -> list[str]:
    slope = codes_per_farad(CYCLES, capacitors["cref"])
    offset_cap = offset_capacitance(capacitors, OFFSET_CODE)
    idle = idle_capacitance(capacitors, OFFSET_CODE)
    expected = {
        "ota1_offset":   offset_move(OTA_OFFSET, SENSOR, offset_cap, idle, capacitors["cref"], vdda),
        "vdda_vcm_held": supply_move(SUPPLY_STEP, SENSOR, offset_cap, capacitors["cref"], vdda, False),
        "vdda_vcm_half": supply_move(SUPPLY_STEP, SENSOR, offset_cap, capacitors["cref"], vdda, True),
    }
    base = results["reference"]["code"]

    lines = [f"cref_pf = {capacitors['cref'] * 1e12:.4f}",
             f"codes_per_ff = {slope * 1e-15:.5f}",
             "run            code  move_codes   move_ff  expected_ff  expected_codes  cpu_minutes  folder"]
    for name, result in results.items():
        move = result["code"] - base
        wanted = expected.get(name, 0.0)
        lines.append(f"{name:13s}  {result['code']:4d}  {move:10d}  {move / slope * 1e15:8.1f}"
                     f"  {wanted * 1e15:11.1f}  {wanted * slope:14.2f}  {result['cpu'] / 60.0:11.1f}"
                     f"  {result['folder']}")
    for name in expected:
        move = results[name]["code"] - base
        lines.append(f"move_codes_{name} = {move}")
        lines.append(f"move_ff_{name} = {move / slope * 1e15:.2f}")
        lines.append(f"expected_ff_{name} = {expected[name] * 1e15:.2f}")
    return lines


def main() -> int:
    root = Path.cwd()
    out = (root / (sys.argv[1] if len(sys.argv) > 1 else "build/sensitivity")).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # one project copy a patched run
    roots = {run.name: patched_copy(root, out / "trees" / run.name, PATCHES / run.patch) if run.patch else root
             for run in RUNS}

    # four transients side by side
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        jobs = {run.name: pool.submit(simulate, roots[run.name], out / run.name, run.vdd) for run in RUNS}
        finished = {name: job.result() for name, job in jobs.items()}

    results = {}
    failed = []
    for run in RUNS:
        status, cpu = finished[run.name]
        print(f"cpu_minutes_{run.name} = {cpu / 60.0:.2f}")
        if status != 0:
            failed.append(f"{run.name} (exit code {status}, see {out / run.name}.log)")
            continue
        folder = run_folder(out / run.name)
        results[run.name] = {"code": read_code(folder), "cpu": cpu, "folder": folder.relative_to(root)}
    if failed:
        raise MeasurementError("runs failed: " + ", ".join(failed))

    deck = (root / results["reference"]["folder"] / "run.sp").read_text()
    netlist = (root / results["reference"]["folder"] / "cells.spice").read_text()
    vdda = deck_parameter(deck, "vdd")
    for name in ("vdda_vcm_held", "vdda_vcm_half"):
        raised = deck_parameter((root / results[name]["folder"] / "run.sp").read_text(), "vdd")
        if abs(raised - vdda - SUPPLY_STEP) > 1e-9:
            raise MeasurementError(f"{name} ran at {raised} V, not {SUPPLY_STEP} V above {vdda} V")

    capacitors = netlist_capacitors(netlist, capacitor_corner(deck))
    print("\n".join(report(results, capacitors, vdda)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, OSError) as error:
        print(f"sensitivity runs failed: {error}", file=sys.stderr)
        sys.exit(1)
