#!/usr/bin/env python3
# ==============================================================================
# logic.py  controller logic and reset benches in Icarus
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jonquil.loop import Capacitors, expected_code  # noqa: E402
from jonquil.measure import MeasurementError, read_figures  # noqa: E402

OFFSET_UNIT = 0.3125e-12
SOURCES = ("rtl/controller.sv", "model/modulator.sv", "model/converter.sv")
TIMEOUT = 60

# ------------------------------------------------------------------ conversions
# name, sensor (F), offset code, cycles; every "known" line is a known answer
CONVERSIONS = (
    ("known",       10.0e-12, 32, 256),
    ("known",       10.0e-12, 32,  64),
    ("known",        7.3e-12, 20,  64),
    ("known",        1.0e-12,  0, 256),
    ("known",        2.2e-12,  5,  64),
    ("known",        4.1e-12, 11, 256),
    ("known",       12.6e-12, 38,  64),
    ("known",       15.4e-12, 47, 256),
    ("known",       18.9e-12, 61,  64),
    ("known",       19.5e-12, 63, 256),
    ("back_first",   6.1e-12, 18, 256),
    ("back_second", 13.7e-12, 42,  64),
    ("held_1",       8.8e-12, 27,  64),
    ("held_2",      16.2e-12, 50, 256),
    ("held_3",       3.3e-12,  9,  64),
    ("busy",        11.2e-12, 35,  64),
    ("osr_64",       3.4e-12,  9,  64),
    ("osr_256",     16.6e-12, 52, 256),
    ("osr_back",     9.1e-12, 30,  64),
    ("offset_run",  14.3e-12, 44, 256),
    ("offset_next",  5.6e-12, 17,  64),
    ("reset_run",   17.1e-12, 53, 256),
    ("reset_after", 12.1e-12, 37,  64),
    ("over",        20.0e-12,  0,  64),
    ("over_after",  10.0e-12, 32,  64),
    ("timing_64",    7.3e-12, 20,  64),
    ("timing_256",  10.0e-12, 32, 256),
)

CASES = ("known_answer", "back_to_back", "held_start", "start_while_busy", "osr_change",
         "offset_change", "async_reset", "over_range", "timing")

CASE = re.compile(r"^case\s+(\w+)\s+(pass|FAIL)\s+errors=(\d+)((?:\s+\w+=\S+)*)\s*$")


def ideal(sensor: float, offset_code: int) -> Capacitors:
    return Capacitors(sensor=sensor, offset=offset_code * OFFSET_UNIT, reference=8e-12, integrating1=40e-12,
                      sampling2=1.25e-12, integrating2=2e-12, feedback2=0.5e-12)


def entry_lines() -> str:
    """The conversion list for the bench, each with the loop's code.

    The code is taken from the sensor as written, so the bench and the loop
    see the same double.
    """
    lines = []
    for name, sensor, offset_code, cycles in CONVERSIONS:
        written = f"{sensor:.6e}"
        expected = expected_code(ideal(float(written), offset_code), cycles)
        lines.append(f"{name} {written} {offset_code} {cycles} {expected}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ logs

def read_count(text: str, name: str) -> int:
    """One 'name = N' line with N a whole number of at least zero."""
    value = read_figures(text, [name])[name]
    if value < 0 or value != int(value):
        raise MeasurementError(f"{name}: {value} is not a count")
    return int(value)


def read_cases(text: str, names: tuple) -> dict[str, bool]:
    """Pass or fail of every case; each must appear once, and nothing else may
    begin with 'case'."""
    found: dict[str, bool] = {}
    for line in text.splitlines():
        if not line.startswith("case"):
            continue
        match = CASE.match(line)
        if not match:
            raise MeasurementError(f"cannot read case line '{line}'")
        name, verdict, errors = match.group(1), match.group(2), int(match.group(3))
        if name not in names:
            raise MeasurementError(f"unknown case {name}")
        if name in found:
            raise MeasurementError(f"case {name} printed twice")
        if (verdict == "pass") != (errors == 0):
            raise MeasurementError(f"case {name}: {verdict} with {errors} errors")
        found[name] = verdict == "pass"

    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no result for {', '.join(missing)}")
    return found


def logic_failures(text: str) -> int:
    cases = read_cases(text, CASES)
    failures = read_count(text, "failures")
    failed = sum(1 for passed in cases.values() if not passed)
    if failures != failed:
        raise MeasurementError(f"failures = {failures}, but {failed} cases failed")
    return failures


# ------------------------------------------------------------------ runs

def run(command: list, folder: Path, log: str) -> str:
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{command[0]} ran past {TIMEOUT} s ({log})") from error
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} failed with exit code {result.returncode}, see {folder / log}")
    return result.stdout


def simulate(root: Path, work: Path, top: str, plusargs: list) -> str:
    sources = [str(root / path) for path in SOURCES] + [str(root / "benches" / f"{top}.sv")]
    warnings = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", f"{top}.vvp"] + sources,
                   work, f"{top}_compile.log")
    for line in warnings.splitlines():
        print(f"note: {line}", file=sys.stderr)
    return run(["vvp", "-n", f"{top}.vvp"] + plusargs, work, f"{top}.log")


def shown(text: str) -> list:
    return [line for line in text.splitlines() if line.startswith(("case", "  "))]


def main() -> int:
    root = Path(__file__).resolve().parent.parent
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build/logic")
    work.mkdir(parents=True, exist_ok=True)
    (work / "entries.txt").write_text(entry_lines())

    # each bench gives its figure or its error, and both are tried
    problems = []
    try:
        text = simulate(root, work, "logic_tb", [f"+entries={work / 'entries.txt'}"])
        failures = logic_failures(text)
        print("\n".join(shown(text)))
        print(f"failures = {failures}")
    except (MeasurementError, OSError) as error:
        problems.append(f"logic_tb: {error}")

    try:
        text = simulate(root, work, "reset_tb", [])
        unknown = read_count(text, "unknown_outputs")
        print("\n".join(shown(text)))
        print(f"unknown_outputs = {unknown}")
    except (MeasurementError, OSError) as error:
        problems.append(f"reset_tb: {error}")

    for problem in problems:
        print(f"logic bench failed: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
