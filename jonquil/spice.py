# ==============================================================================
# spice.py  ngspice runs of the command benches
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

from jonquil.measure import MeasurementError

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
    """Run one deck in its own folder; give back its log, exit code and CPU seconds.

    ngspice writes its notes to stderr unbuffered and its figures to stdout
    buffered, so one file for both can split a figure's line. The two go to
    their own files and the log is stdout followed by stderr.
    """
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    link = folder / CONTROLLER_LINK
    if not link.is_symlink():
        link.symlink_to(Path.cwd() / "build/rtl/controller.vvp")
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=errors, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "run.log").read_text() + "\n" + (folder / "run.err").read_text()
    return text, process.returncode, usage.ru_utime + usage.ru_stime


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


def with_parameters(body: str, values: dict[str, str]) -> str:
    """The deck with each named parameter of its .param lines set anew. A name
    that no .param line holds once fails."""
    for name, value in values.items():
        pattern = rf"^(\.param\b.*?\s){re.escape(name)}=\S+"
        body, count = re.subn(pattern, lambda m: f"{m.group(1)}{name}={value}", body, flags=re.MULTILINE)
        if count != 1:
            raise MeasurementError(f"the deck has {count} .param lines holding {name}")
    return body


def block_deck(root: Path, bench: str, header: Path, netlist: Path, values: dict[str, str] | None = None) -> str:
    """A block bench of benches/ behind the corner's header and netlist, with
    any of its parameters set anew."""
    body = with_parameters(deck_body(root / f"benches/{bench}.sp", root), values or {})
    return f"{bench}\n.include {header}\n.include {netlist}\n{body}"
