#!/usr/bin/env python3
# ==============================================================================
# plots.py  datasheet curves from the model and settling benches
# ==============================================================================
"""Runs the model bench at typical and the settling bench at the slow corner
through signoff sim, then draws the datasheet's curves from their run
folders into doc/. Usage: plots.py [BUILD_FOLDER]."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jonquil.measure import MeasurementError  # noqa: E402
from jonquil.model import Job, build_model, codes_per_farad, read_records, run_records  # noqa: E402

CONFIG = "signoff/channel.toml"
TRANSFER_CODE = 32
WIDTH, HEIGHT, DPI = 5.0, 3.2, 110


def simulate(bench: str, corner: str, folder: Path) -> Path:
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)],
                            capture_output=True, text=True)
    run = folder / "spec" / bench / corner
    if result.returncode != 0 or not (folder / "spec" / bench).is_dir():
        raise MeasurementError(f"signoff sim {bench} at {corner} failed: {result.stdout}{result.stderr}")
    return run


def read_parameters(path: Path) -> dict[str, float]:
    parameters = {}
    for line in path.read_text().splitlines():
        name, value = line.lstrip("+").split("=", 1)
        parameters[name] = float(value)
    return parameters


def figure():
    return plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)


def save(fig, name: str) -> None:
    fig.tight_layout()
    fig.savefig(Path("doc") / name)
    plt.close(fig)


# ------------------------------------------------------------------ model curves

def model_curves(build: Path) -> None:
    run = simulate("model", "typical", build / "model")
    folder = run / "model"
    parameters = read_parameters(folder / "parameters.txt")
    program = build_model(build / "transfer", Path.cwd())

    # code against the sensor at both ratios
    sensors = [0.25e-12 * k for k in range(81)]
    fig, axes = figure()
    for osr_256, cycles, style in ((False, 64, "o-"), (True, 256, "s-")):
        codes = run_records(program, build / "transfer", parameters,
                            [Job(sensor, TRANSFER_CODE, osr_256) for sensor in sensors], name=f"osr{cycles}")
        full = cycles * (cycles + 3) / 2
        axes.plot([s * 1e12 for s in sensors], [code / full for code in codes], style, markersize=2,
                  label=f"OSR {cycles}")
    axes.set_xlabel("sensor (pF), offset code 32")
    axes.set_ylabel("CODE / (N(N+3)/2)")
    axes.set_title("Transfer, model at typical")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(fig, "transfer.png")

    # INL over +/- 5 pF at OSR 256 about each baseline
    fig, axes = figure()
    for baseline in (5, 10, 15):
        name = f"inl_{baseline}pf"
        listing = [line.split() for line in (folder / f"{name}.txt").read_text().splitlines()]
        code = int(listing[0][1])
        inl_sensors = [float(words[0]) for words in listing]
        inl_codes = read_records((folder / f"{name}.log").read_text(), len(inl_sensors))
        slope = (inl_codes[-1] - inl_codes[0]) / (inl_sensors[-1] - inl_sensors[0])
        deviation = [(value - inl_codes[0] - slope * (s - inl_sensors[0])) / slope * 1e15
                     for s, value in zip(inl_sensors, inl_codes)]
        axes.plot([s * 1e12 for s in inl_sensors], deviation, "o-", markersize=2, label=f"code {code}")
    axes.axhline(10.0, color="red", linewidth=0.8)
    axes.axhline(-10.0, color="red", linewidth=0.8)
    axes.set_xlabel("sensor (pF), OSR 256")
    axes.set_ylabel("deviation from end-point line (fF)")
    axes.set_title("INL, model at typical")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(fig, "inl.png")

    # noise histogram of the seeded conversions
    noise_count = len((folder / "noise.txt").read_text().splitlines())
    noise_codes = read_records((folder / "noise.log").read_text(), noise_count)
    step = 1e15 / codes_per_farad(256, parameters["cref"])
    middle = sorted(noise_codes)[len(noise_codes) // 2]
    offsets = [(code - middle) * step for code in noise_codes]
    fig, axes = figure()
    low, high = min(noise_codes) - middle, max(noise_codes) - middle
    edges = [(k - 0.5) * step for k in range(low - 1, high + 3)]
    axes.hist(offsets, bins=edges, edgecolor="black")
    axes.set_xlabel("code about its median (fF), 10 pF, OSR 256")
    axes.set_ylabel(f"conversions of {len(noise_codes)}")
    axes.set_title("Noise, model at typical, .noise estimate")
    save(fig, "noise_histogram.png")


# ------------------------------------------------------------------ settling

def settling_curve(build: Path) -> None:
    simulate("settling", "slow", build / "settling")
    # the settling row's own case; the bench also runs the 4 MHz stretch case
    run = build / "settling" / "spec" / "settling" / "slow_csensor_2e-11_fsample_2000000.0"
    rows = [line.split() for line in (run / "settling_waveform.txt").read_text().splitlines() if line.strip()]
    if not rows:
        raise MeasurementError("the settling run wrote no waveform")
    time = [float(row[0]) * 1e6 for row in rows]
    out1p = [float(row[1]) - float(row[5]) for row in rows]
    summing = [(float(row[3]) - float(row[5])) * 1e3 for row in rows]
    fig, axes = figure()
    axes.plot(time, out1p, label="OUT1P - VCM (V)")
    axes.set_xlabel("time (us), 20 pF, code 63, 2 MHz")
    axes.set_ylabel("V")
    axes.set_xlim(1.4, time[-1])
    twin = axes.twinx()
    twin.plot(time, summing, color="tab:orange", linewidth=0.8, label="SUM - VCM (mV)")
    twin.set_ylabel("mV")
    twin.set_ylim(-200, 200)
    axes.set_title("Settling at slow, extracted core, measured p2 held 250 ns", fontsize=9)
    fig.legend(loc="lower right", fontsize=7)
    save(fig, "settling_slow.png")


def main(argv: list[str]) -> int:
    build = Path(argv[0] if argv else "build/plots")
    build.mkdir(parents=True, exist_ok=True)
    model_curves(build)
    settling_curve(build)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasurementError, OSError, ValueError, IndexError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
