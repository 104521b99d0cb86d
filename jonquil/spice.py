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

TOO_SMALL = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")

KIT_MOS = re.compile(r"^(X\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(sg13_(?:hv|lv)_[np]mos)((?:\s+\w+=\S+)+)\s*$",
                     re.IGNORECASE)


def spiceinit(folder: Path) -> None:
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def fold_fingers(netlist: str) -> tuple[str, int]:
    """Join the kit transistors of each subcircuit that share their four nets and
    every parameter into one instance with m equal to their count.

    Magic's netlist holds each drawn finger as a device of its own. At the
    nominal corner the kit's MOS passes m to the PSP model's multiplier, so k
    equal devices on the same nets and one with m=k give the same currents and
    charges, for a third of the evaluations in the drawn core. Devices that
    differ in any parameter (a finger at the end of a row with its own junction
    area, say) stay apart. Mismatch samples must not be folded, because the
    kit draws its spread once for each instance (doc/failures.rst, failure 34).
    """
    lines = netlist.splitlines()
    out = []
    groups: dict[tuple, int] = {}
    joined = 0
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt") or line.lower().startswith(".ends"):
            groups = {}
        match = KIT_MOS.match(line)
        continued = index + 1 < len(lines) and lines[index + 1].startswith("+")
        if not match or continued or re.search(r"\bm\s*=", match.group(4), re.IGNORECASE):
            out.append(line)
            continue
        nets = tuple(match.group(2).split())
        parameters = tuple(sorted(match.group(4).split()))
        key = (nets, match.group(3).lower(), parameters)
        if key in groups:
            out[groups[key]][1] += 1
            joined += 1
            continue
        groups[key] = len(out)
        out.append([line, 1])
    text = "\n".join(item if isinstance(item, str) else (item[0] if item[1] == 1 else f"{item[0]} m={item[1]}")
                     for item in out)
    return text + "\n", joined


def folded_netlist(netlist: Path, folder: Path) -> tuple[Path, int]:
    """Write the netlist with its fingers folded into folder; give back its path
    and the number of transistors joined."""
    text, joined = fold_fingers(netlist.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "netlist_folded.spice"
    path.write_text(text)
    return path, joined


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
    """Run one deck; give back its log and CPU seconds. A stop, an error or a
    non-zero exit fails the bench."""
    text, status, seconds = run_ngspice(folder, deck)
    if status != 0 or not ngspice_ran(text):
        raise MeasurementError(f"ngspice failed in {folder} (exit code {status})")
    return text, seconds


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
