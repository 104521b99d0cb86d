# ==============================================================================
# model.py  model parameters from block benches, model runs
# ==============================================================================
"""Parameters of the real-number modulator (model/modulator.sv) from the
logs of the block benches, and conversions of the model in Icarus."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jonquil.measure import MeasurementError, mim_between, read_figures, wiring_between

GAIN_FALL = 0.1

# code and bit of each cycle of benches/charge.sp
CHARGE_TABLE = {1: (0, 0), 2: (0, 1), 3: (0, 0), 4: (0, 1), 5: (15, 0), 6: (15, 0), 7: (0, 1), 8: (16, 0),
                9: (16, 0), 10: (0, 1), 11: (32, 0), 12: (32, 0), 13: (0, 0), 14: (0, 1), 15: (0, 0),
                16: (0, 0), 17: (0, 0), 18: (0, 1), 19: (15, 1), 20: (15, 1), 21: (15, 1)}
OFFSET_CYCLES = range(2, 16)
BASE_ZERO = (3, 15)
BASE_ONE = (4, 14)
BASE_PAIRS = (BASE_ZERO, BASE_ONE)
LONG, NORMAL = 2, 4
LOW_BITS, BIT4, BIT5 = 6, 9, 12

MODEL_SOURCES = ("rtl/controller.sv", "model/modulator.sv", "model/converter.sv", "model/records.sv")
RECORD = re.compile(r"^record (\d+) (\d+)$")


@dataclass(frozen=True)
class Job:
    sensor: float
    offset_code: int
    osr_256: bool


# ------------------------------------------------------------------ capacitors

def netlist_capacitors(netlist: str, corner: str) -> dict[str, float]:
    """The model's capacitors, drawn from the netlist at the corner's density.

    CI1 also takes the extracted wiring from SUM to OUT1P, and from SENSE to
    OUT1P, which joins SUM in every p2. Both are in the feedback path, so
    leaving them out scales every charge read from the charge bench by about
    0.5 % (failure 39).
    """
    values = {f"coff{bit}": mim_between(netlist, "dac_array", "TOP", f"BOT{bit}", corner) for bit in range(6)}
    values.update(
        cref=mim_between(netlist, "dac_array", "TOP", "BOTREF", corner),
        ci1=mim_between(netlist, "integrator1", "SUM", "OUT1P", corner)
        + wiring_between(netlist, "integrator1", "SUM", "OUT1P")
        + wiring_between(netlist, "integrator1", "SENSE", "OUT1P"),
        cs2=mim_between(netlist, "integrator2", "TOPP", "SBOTP", corner),
        ci2=mim_between(netlist, "integrator2", "SUMN", "OUT2P", corner),
        cfb2=mim_between(netlist, "integrator2", "TOPP", "FBOTP", corner),
        cwtop=wiring_between(netlist, "dac_array", "TOP", "VSS"),
    )
    if values["cwtop"] <= 0.0:
        raise MeasurementError("no wiring from the top plate of dac_array to VSS")
    return values


def offset_capacitance(capacitors: dict[str, float], code: int) -> float:
    return sum(capacitors[f"coff{bit}"] for bit in range(6) if code >> bit & 1)


def idle_capacitance(capacitors: dict[str, float], code: int) -> float:
    """The part of the top plate that joins SUM in p2 with its bottom held,
    the idle bits at VCM and the plate's wire at VSS."""
    return capacitors["cwtop"] + sum(capacitors[f"coff{bit}"] for bit in range(6) if not code >> bit & 1)


def plate_charge(capacitors: dict[str, float], code: int, bit: int, level: float, vcm: float,
                 vdda: float) -> float:
    """Charge that the top plate of dac_array gives SUM in one p2 with SUM at
    level, every top plate having sat at VCM in p1."""
    charge = -offset_capacitance(capacitors, code) * level - idle_capacitance(capacitors, code) * (level - vcm)
    return charge + (-capacitors["cref"] * level if bit else capacitors["cref"] * (vdda - level))


# ------------------------------------------------------------------ constant charges

def charge_parameters(text: str, capacitors: dict[str, float]) -> dict[str, float]:
    """Charges a cycle beyond the ideal capacitors, from benches/charge.sp.

    The charge on CI1 after each p2 is CI1 (V(SUM) - V(OUT1P)). What each
    cycle adds, less what the whole top plate gives at the measured SUM
    level, is the constant charge of that code and bit. The long p2 of cycle 2 against
    cycle 4 gives the share of the capacitor charge still missing at the end
    of a normal p2; the constant charges are stated without that share,
    because the model applies it again.
    """
    names = ["vos1_v", "vdda_v", "vcm_v"]
    names += [f"across_{k}" for k in CHARGE_TABLE] + [f"virtual_ground_{k}" for k in CHARGE_TABLE]
    figures = read_figures(text, names)
    vdda = figures["vdda_v"]
    ci1 = capacitors["ci1"]

    ideal = {}
    extra = {}
    before = {}
    held = 0.0
    output = 0.0
    for cycle, (code, bit) in sorted(CHARGE_TABLE.items()):
        level = figures["vcm_v"] + figures[f"virtual_ground_{cycle}"]
        charge = ci1 * figures[f"across_{cycle}"]
        ideal[cycle] = plate_charge(capacitors, code, bit, level, figures["vcm_v"], vdda)
        extra[cycle] = charge - held - ideal[cycle]
        before[cycle] = output
        held = charge
        output = figures[f"virtual_ground_{cycle}"] - figures[f"across_{cycle}"]

    # What the charge of each base pair still moves with OUT1 at the start
    # of p2, beyond the plate's own leak, is taken as a slope, and every
    # constant charge is stated at OUT1 = 0.
    for first, second in BASE_PAIRS:
        if abs(before[second] - before[first]) < 0.05:
            raise MeasurementError(f"cycles {first} and {second} start within 50 mV of each other")
    slope = 0.0
    for _ in range(2):
        settle = ((extra[LONG] - slope * before[LONG]) - (extra[NORMAL] - slope * before[NORMAL])) / ideal[NORMAL]
        fixed = {cycle: extra[cycle] + settle * ideal[cycle] for cycle in CHARGE_TABLE}
        slope = sum((fixed[second] - fixed[first]) / (before[second] - before[first])
                    for first, second in BASE_PAIRS) / len(BASE_PAIRS)
    if not 0.0 <= abs(settle) < 0.05:
        raise MeasurementError(f"settling share {settle:.4g} is outside 0 to 5 %")
    fixed = {cycle: fixed[cycle] - slope * before[cycle] for cycle in CHARGE_TABLE}

    base_zero = sum(fixed[c] for c in BASE_ZERO) / len(BASE_ZERO)
    base_one = sum(fixed[c] for c in BASE_ONE) / len(BASE_ONE)
    low = fixed[LOW_BITS] - base_zero
    low_capacitance = sum(capacitors[f"coff{bit}"] for bit in range(4))
    parameters = {f"q_bit{bit}": low * capacitors[f"coff{bit}"] / low_capacitance for bit in range(4)}
    parameters.update(
        q_bit4=fixed[BIT4] - base_zero,
        q_bit5=fixed[BIT5] - base_zero,
        q_base_zero=base_zero,
        q_base_one=base_one,
        q_reset=fixed[1] - base_zero,
        vos_reset=figures["vos1_v"],
        q_level=slope,
        settle1=settle,
        vdda=vdda,
    )
    return parameters


# which of the two codes, and the bit, of each cycle of
# benches/charge_sensor.sp, and the cycles read
SENSOR_TABLE = {1: (0, 0), 2: (0, 1), 3: (0, 0), 4: (0, 1), 5: (0, 1), 6: (0, 0), 7: (1, 1), 8: (1, 1),
                9: (1, 1), 10: (1, 1), 11: (1, 0), 12: (1, 1)}
SENSOR_READ = (3, 4, 5, 6, 8, 9, 10, 11, 12)

# benches/charge_sensor.sp as it stands, and again with a small sensor
SENSOR_SETTINGS = {
    "charge_sensor":     {},
    "charge_sensor_5pf": {"csensor": "5p", "first_code": "16", "second_code": "0"},
}
PIN_SPREAD = 2e-12          # F, least sensor step between the two pin readings


def pin_charge(parameters: dict[str, float], sensor: float, first: bool) -> float:
    if first:
        return parameters.get("q_pin_reset", 0.0) + parameters.get("q_pin_reset_slope", 0.0) * sensor
    return parameters.get("q_pin", 0.0) + parameters.get("q_pin_slope", 0.0) * sensor


def sensor_charges(text: str, parameters: dict[str, float]) -> list[dict[str, float]]:
    """Each cycle of benches/charge_sensor.sp against the model's own charge.

    The sensor's charge is Csense times its fall from the end of p1 to the
    end of p2, set beside Csense (VDDA - SUM). The residual is what reached
    CI1 beyond the model's charge for that cycle at the measured SUM level,
    with the constant charges of the bench without a sensor and, once
    fitted, the pin's charge.
    """
    names = ["vdda_v", "vcm_v", "csensor_f", "first_code", "second_code"]
    for kind in ("across", "virtual_ground", "sensor_charged", "sensor_dumped"):
        names += [f"{kind}_{k}" for k in SENSOR_TABLE]
    figures = read_figures(text, names)
    codes = []
    for name in ("first_code", "second_code"):
        code = figures[name]
        if code != int(code) or not 0 <= code < 64:
            raise MeasurementError(f"{name} = {code} is no offset code")
        codes.append(int(code))
    vdda = figures["vdda_v"]
    sensor = figures["csensor_f"]
    ci1 = parameters["ci1"]
    settle = parameters["settle1"]

    rows = []
    held = 0.0
    output = 0.0
    for cycle, (which, bit) in sorted(SENSOR_TABLE.items()):
        code = codes[which]
        level = figures["vcm_v"] + figures[f"virtual_ground_{cycle}"]
        charge = ci1 * figures[f"across_{cycle}"]
        ideal = sensor * (vdda - level) + plate_charge(parameters, code, bit, level, figures["vcm_v"], vdda)
        fixed = parameters["q_base_one"] if bit else parameters["q_base_zero"]
        fixed += sum(parameters[f"q_bit{b}"] for b in range(6) if code >> b & 1)
        fixed += parameters["q_level"] * output + (parameters["q_reset"] if cycle == 1 else 0.0)
        fixed += pin_charge(parameters, sensor, cycle == 1)
        rows.append({
            "cycle": cycle,
            "code": code,
            "bit": bit,
            "sensor_f": sensor,
            "sensor": sensor * (figures[f"sensor_charged_{cycle}"] - figures[f"sensor_dumped_{cycle}"]),
            "sensor_ideal": sensor * (vdda - level),
            "charged_short": sensor * (vdda - figures[f"sensor_charged_{cycle}"]),
            "residual": charge - held - (1.0 - settle) * ideal - fixed,
            "output": output,
        })
        held = charge
        output = figures[f"virtual_ground_{cycle}"] - figures[f"across_{cycle}"]
    return rows


PIN_TERMS = ("q_pin", "q_pin_slope", "q_pin_reset", "q_pin_reset_slope")


def pin_reading(text: str, parameters: dict[str, float]) -> tuple[float, float, float]:
    """Sensor, and the charge a cycle beyond the open pin of benches/charge.sp
    in the cycles read and in the first cycle after reset, from one log of
    benches/charge_sensor.sp. The first cycle takes its own reading, since
    the charge left by the previous p2 is missing there."""
    bare = {name: value for name, value in parameters.items() if name not in PIN_TERMS}
    rows = sensor_charges(text, bare)
    read = [row["residual"] for row in rows if row["cycle"] in SENSOR_READ]
    first = [row["residual"] for row in rows if row["cycle"] == 1]
    return rows[0]["sensor_f"], sum(read) / len(read), first[0]


def pin_parameters(texts: list[str], parameters: dict[str, float]) -> dict[str, float]:
    """The pin's charge a cycle as a line in the sensor, through the readings
    of two logs of benches/charge_sensor.sp with unequal sensors.

    At the fast corner it falls by about 0.6 fC per pF from 5 to 15 pF, while
    at typical it is flat within 0.2 fC. The line is carried on straight
    below 5 pF and above 15 pF, where no bench reads it.
    """
    if len(texts) != 2:
        raise MeasurementError(f"the pin's line takes two sensor logs, not {len(texts)}")
    (small, small_read, small_first), (large, large_read, large_first) = sorted(
        pin_reading(text, parameters) for text in texts)
    spread = large - small
    if spread < PIN_SPREAD:
        raise MeasurementError(f"the sensor logs differ by {spread * 1e12:.2f} pF, "
                               f"less than {PIN_SPREAD * 1e12:.0f} pF")
    slope = (large_read - small_read) / spread
    reset_slope = (large_first - small_first) / spread
    return {"q_pin": small_read - slope * small, "q_pin_slope": slope,
            "q_pin_reset": small_first - reset_slope * small, "q_pin_reset_slope": reset_slope}


def residual_slopes(rows: list[dict[str, float]], cycles: tuple[int, ...] = SENSOR_READ) -> dict[int, float]:
    """Slope of the sensor bench's residual against OUT1 at the start of p2,
    C/V, for each offset code of the cycles read."""
    slopes = {}
    for code in sorted({row["code"] for row in rows if row["cycle"] in cycles}):
        points = [(row["output"], row["residual"]) for row in rows if row["cycle"] in cycles and row["code"] == code]
        levels = [level for level, _ in points]
        if len(points) < 3 or max(levels) - min(levels) < 0.05:
            raise MeasurementError(f"code {code} has too few cycles or too little OUT1 span for a slope")
        slopes[code] = float(np.polyfit(levels, [residual for _, residual in points], 1)[0])
    return slopes


def operating_offset(text: str, gains: dict[str, float]) -> float:
    """ota1's offset in operation, from the p2 readings of benches/charge.sp.

    The model puts SUM at VCM + vos1 - OUT1/A(OUT1). Each reading after the
    reset cycle gives vos1 as SUM - VCM + OUT1/A with the gain curve of the
    gains bench, and the mean of them is taken. The offset read in reset is
    not used here, because the CMFB is held there, and neither are cycles 16
    to 21, which swing OUT1 to where the gain curve is steep.
    """
    cycles = list(OFFSET_CYCLES)
    figures = read_figures(text, [f"across_{k}" for k in cycles] + [f"virtual_ground_{k}" for k in cycles])
    curve = sorted((gains[f"gain1_level{k}"], gains[f"gain1_value{k}"]) for k in range(int(gains["gain1_count"])))
    offsets = []
    for cycle in cycles:
        virtual = figures[f"virtual_ground_{cycle}"]
        out1 = virtual - figures[f"across_{cycle}"]
        offsets.append(virtual + out1 / interpolate(curve, out1))
    return sum(offsets) / len(offsets)


HELD_SPAN = 0.6            # V of OUT1 the held readings must span, across VCM
HELD_STEP = 0.15           # V of step they must hold each way
HELD_SPREAD = 1e-3         # V, the least spread taken for the readings about the plane
HELD_SLOPE_SE = 5e-3       # largest standard error of either slope of the plane


def held_levels(text: str) -> tuple[list[float], list[float], list[float]]:
    """OUT1 at the end of each p2 of benches/charge.sp, its step from the p2
    before (from 0 after reset), and half of OUT1P - OUT1N at the end of the
    p1 that follows it."""
    cycles = sorted(CHARGE_TABLE)
    following = [cycle + 1 for cycle in cycles]
    names = [f"across_{k}" for k in cycles] + [f"virtual_ground_{k}" for k in cycles]
    names += [f"held_p_{k}" for k in following] + [f"held_n_{k}" for k in following]
    figures = read_figures(text, names)
    levels = [figures[f"virtual_ground_{k}"] - figures[f"across_{k}"] for k in cycles]
    steps = [level - before for level, before in zip(levels, [0.0, *levels[:-1]])]
    held = [(figures[f"held_p_{k}"] - figures[f"held_n_{k}"]) / 2.0 for k in following]
    return levels, steps, held


def held_parameters(text: str) -> dict[str, float]:
    """What CS2 takes from ota1, from the p1 readings of benches/charge.sp.

    CS2 samples OUT1P - OUT1N at the end of p1. There OUT1P has moved from
    its level at the end of the p2 before by the charge that the top-plate
    switches leave on SUM as they open, and ota1's output common mode moves
    with OUT1P, so half the difference is not OUT1P - VCM. It also still
    carries part of OUT1's step in that p2, a few mV at the 0.3 V steps of a
    conversion. A least-squares plane through the readings, over the
    +/- 0.9 V of OUT1 that the INL sweeps reach, gives the level that
    integrator2 takes,
    held = sample_offset + (1 + sample_gain) OUT1 + sample_step (OUT1 - OUT1 before).
    """
    levels, steps, held = held_levels(text)
    # The charge bench swings OUT1 to about +/- 0.9 V, and the model bench
    # prints the span. A channel with another Cref swings elsewhere, and the
    # fit over its own span must still give the model a figure to judge.
    if min(levels) >= 0.0 or max(levels) <= 0.0 or max(levels) - min(levels) < HELD_SPAN:
        raise MeasurementError(f"OUT1 does not span {HELD_SPAN} V across VCM over the held readings "
                               f"({min(levels):.3f} to {max(levels):.3f} V)")
    # Steps both ways, so that no single reading sets the step's slope. The
    # steps are Cref's charge over Ci1: 0.29 to 0.31 V at slow, and still
    # 0.19 V with a reference array of 16 units (the planted fault).
    if min(steps) > -HELD_STEP or max(steps) < HELD_STEP:
        raise MeasurementError(f"OUT1 does not step by +/- {HELD_STEP} V over the held readings")
    terms = np.column_stack([np.ones(len(levels)), levels, steps])
    found, _, rank, _ = np.linalg.lstsq(terms, np.array(held), rcond=None)
    if rank < 3:
        raise MeasurementError("the held readings do not set a plane in OUT1 and its step")
    # Both slopes must be set by the readings, whatever steps the bench
    # reached: their standard errors, with the readings' spread about the
    # plane taken as at least HELD_SPREAD, stay under HELD_SLOPE_SE. The
    # channel's fit at every corner has errors of 0.001 to 0.0015 on 2 to
    # 4 mV of spread.
    residual = np.array(held) - terms @ found
    spread = max(float(np.sqrt(residual @ residual / (len(held) - 3))), HELD_SPREAD)
    errors = spread * np.sqrt(np.diag(np.linalg.inv(terms.T @ terms)))
    if max(errors[1], errors[2]) > HELD_SLOPE_SE:
        raise MeasurementError(f"the held readings set the plane's slopes only to {max(errors[1:]):.4f}, "
                               f"above {HELD_SLOPE_SE}")
    offset, slope, step = (float(value) for value in found)
    return {"sample_gain": slope - 1.0, "sample_offset": offset, "sample_step": step}


def held_line(parameters: dict[str, float], level: float, step: float) -> float:
    return parameters["sample_offset"] + (1.0 + parameters["sample_gain"]) * level + parameters["sample_step"] * step


def model_parameters(capacitors: dict[str, float], charge_text: str, gains_text: str,
                     sensor_texts: list[str]) -> dict[str, float]:
    """Every noiseless term of the model at one corner, from the netlist's
    capacitors and the logs of benches/charge.sp, benches/gains.sp and the
    two runs of benches/charge_sensor.sp. The model bench and the conversion
    bench both take their parameters here."""
    parameters = dict(capacitors)
    parameters.update(charge_parameters(charge_text, capacitors))
    gains = gain_parameters(gains_text)
    parameters.update(gains)
    parameters["vos1"] = operating_offset(charge_text, gains)
    parameters.update(held_parameters(charge_text))
    parameters.update(pin_parameters(sensor_texts, parameters))
    return parameters


def interpolate(curve: list[tuple[float, float]], level: float) -> float:
    """Piecewise linear through the points, held at the ends, as the model does."""
    if level <= curve[0][0]:
        return curve[0][1]
    for (low, low_value), (high, high_value) in zip(curve, curve[1:]):
        if level <= high:
            return low_value + (high_value - low_value) * (level - low) / (high - low)
    return curve[-1][1]


# ------------------------------------------------------------------ gain and swing

def _curve(figures: dict[str, float], stage: int, points: int) -> list[tuple[float, float]]:
    curve = sorted((figures[f"gain{stage}_level_{k}"], figures[f"gain{stage}_value_{k}"]) for k in range(points))
    if any(value <= 0.0 for _, value in curve):
        raise MeasurementError(f"ota{stage} gain is not positive at every level")
    return curve


def swing(curve: list[tuple[float, float]]) -> tuple[float, float]:
    """Output levels where the gain has fallen to GAIN_FALL of its value at
    the centre, interpolated; the outermost level measured if it never does."""
    centre = min(curve, key=lambda point: abs(point[0]))
    floor = GAIN_FALL * centre[1]
    edges = []
    for side in (-1.0, 1.0):
        side_points = sorted((p for p in curve if p[0] * side >= 0.0), key=lambda p: abs(p[0]))
        edge = side_points[-1][0]
        for inner, outer in zip(side_points, side_points[1:]):
            if outer[1] < floor <= inner[1]:
                edge = inner[0] + (outer[0] - inner[0]) * (inner[1] - floor) / (inner[1] - outer[1])
                break
        edges.append(edge)
    if not edges[0] < centre[0] < edges[1]:
        raise MeasurementError("the gain curve does not span its centre")
    return edges[0], edges[1]


def gain_parameters(text: str) -> dict[str, float]:
    points = int(read_figures(text, ["gain_points"])["gain_points"])
    if points < 5:
        raise MeasurementError(f"only {points} gain points")
    names = [f"gain{stage}_{kind}_{k}" for stage in (1, 2) for kind in ("level", "value") for k in range(points)]
    figures = read_figures(text, names)
    first = _curve(figures, 1, points)
    second = _curve(figures, 2, points)

    low1, high1 = swing(first)
    low2, high2 = swing(second)
    parameters = {"gain1_count": float(points), "swing1_low": low1, "swing1_high": high1,
                  "swing2": min(-low2, high2),
                  "gain2": min(second, key=lambda point: abs(point[0]))[1]}
    for k, (level, value) in enumerate(first):
        parameters[f"gain1_level{k}"] = level
        parameters[f"gain1_value{k}"] = value
    return parameters


# ------------------------------------------------------------------ noise

SAMPLE_HZ = 2e6
NOISE_CYCLES = 256
CORNERS_PER_DECADE = 2
FIT_ERROR = 0.2             # worst share of the power the density fit may miss
DENSITY_POINTS = 11


@dataclass(frozen=True)
class DensityFit:
    corners: list[float]    # Hz, one first-order process each
    variances: list[float]  # V^2, each process at rest
    white: float            # V^2 a cycle
    error: float            # worst share of the power missed at a point


def read_density(text: str, table: str = "noise") -> tuple[list[float], list[float]]:
    """Frequencies and noise densities (V/sqrt(Hz)) at SUM from the bench,
    the p2 copy's table (noise) or the reset copy's (reset)."""
    count = read_figures(text, [f"{table}_points"])[f"{table}_points"]
    if count != int(count) or count < DENSITY_POINTS:
        raise MeasurementError(f"{table}_points = {count} is not a count of at least {DENSITY_POINTS}")
    names = [f"{table}_{kind}_{k}" for kind in ("frequency", "density") for k in range(int(count))]
    figures = read_figures(text, names)
    frequencies = [figures[f"{table}_frequency_{k}"] for k in range(int(count))]
    densities = [figures[f"{table}_density_{k}"] for k in range(int(count))]
    if min(frequencies) <= 0.0 or min(densities) <= 0.0:
        raise MeasurementError("a noise frequency or density is not positive")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise MeasurementError("noise frequencies do not rise")
    if frequencies[-1] > SAMPLE_HZ / 2.0 * (1.0 + 1e-9):
        raise MeasurementError(f"the density runs past half the sample rate ({frequencies[-1]:.4g} Hz)")
    return frequencies, densities


def density_at(frequencies: list[float], densities: list[float], frequency: float) -> float:
    """Density at one frequency inside the table, straight in log-log."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasurementError(f"{frequency:.4g} Hz is outside the density table")
    return float(np.exp(np.interp(math.log(frequency), np.log(frequencies), np.log(densities))))


def process_power(corner: float, frequencies: np.ndarray) -> np.ndarray:
    """One-sided density of a unit-variance first-order process updated at
    SAMPLE_HZ, x(k) = a x(k-1) + sqrt(1 - a^2) g(k)."""
    pole = math.exp(-2.0 * math.pi * corner / SAMPLE_HZ)
    angle = 2.0 * math.pi * frequencies / SAMPLE_HZ
    return 2.0 / SAMPLE_HZ * (1.0 - pole * pole) / (1.0 - 2.0 * pole * np.cos(angle) + pole * pole)


def non_negative_least_squares(matrix: np.ndarray, target: np.ndarray) -> np.ndarray:
    """Lawson and Hanson's active-set method."""
    columns = matrix.shape[1]
    solution = np.zeros(columns)
    passive = np.zeros(columns, dtype=bool)
    tolerance = 1e-12 * np.abs(matrix).sum(axis=0).max() * max(matrix.shape)

    for _ in range(3 * columns):
        gradient = matrix.T @ (target - matrix @ solution)
        if passive.all() or gradient[~passive].max() <= tolerance:
            break
        passive[np.argmax(np.where(passive, -np.inf, gradient))] = True

        while True:
            trial = np.zeros(columns)
            trial[passive] = np.linalg.lstsq(matrix[:, passive], target, rcond=None)[0]
            if trial[passive].min() > 0.0:
                solution = trial
                break
            falling = passive & (trial <= 0.0)
            step = np.min(solution[falling] / (solution[falling] - trial[falling]))
            solution = solution + step * (trial - solution)
            passive &= solution > tolerance
            solution[~passive] = 0.0
            if not passive.any():
                break
    return solution


def fit_density(frequencies: list[float], densities: list[float]) -> DensityFit:
    """First-order processes with fixed corners, two a decade over the band,
    and a white part. The squares summed are those of the share of the power
    missed at each point, which for small misses is close to a fit in log."""
    frequency = np.asarray(frequencies, dtype=float)
    power = np.asarray(densities, dtype=float) ** 2
    low = math.floor(math.log10(frequency[0]) * CORNERS_PER_DECADE)
    high = math.ceil(math.log10(frequency[-1]) * CORNERS_PER_DECADE)
    corners = [10.0 ** (k / CORNERS_PER_DECADE) for k in range(low, high + 1)]

    shapes = np.column_stack([process_power(corner, frequency) for corner in corners]
                             + [np.full_like(frequency, 2.0 / SAMPLE_HZ)])
    relative = shapes / power[:, None]
    scale = np.linalg.norm(relative, axis=0)
    weights = non_negative_least_squares(relative / scale, np.ones_like(frequency)) / scale
    error = float(np.abs(relative @ weights - 1.0).max())
    return DensityFit(corners=corners, variances=[float(w) for w in weights[:-1]], white=float(weights[-1]),
                      error=error)


def noise_fit(text: str) -> DensityFit:
    fit = fit_density(*read_density(text))
    if fit.error > FIT_ERROR:
        raise MeasurementError(f"the density fit misses {fit.error:.1%} of the power at a point")
    return fit


def noise_parameters(text: str) -> dict[str, float]:
    """Noise per cycle from benches/integrator1_noise.sp.

    The sampled charge is that of the whole top plate beside the sensor's.
    One VCM switch pair serves every DAC capacitor, so its noise reaches all
    of them at once, which a sum of squares over the capacitors would take
    as independent. ota1's noise up to half the sample rate is a sum of
    first-order processes fitted to the density at SUM in p2, with the CMFB
    acting. Above that it stays in the white p2 charge, so no band is
    counted twice. The reset copy's noise up to 1 MHz sets only the level
    held just after reset.
    """
    figures = read_figures(text, ["noise_p1_plate_c", "noise_p2_c", "noise_reset_v"])
    if min(figures.values()) <= 0.0:
        raise MeasurementError("a noise figure is not positive")
    fit = noise_fit(text)
    parameters = {"noise_p1": figures["noise_p1_plate_c"], "noise_p2": figures["noise_p2_c"],
                  "noise_white": math.sqrt(fit.white), "noise_reset": figures["noise_reset_v"]}
    processes = [(corner, variance) for corner, variance in zip(fit.corners, fit.variances) if variance > 0.0]
    parameters["noise_colours"] = float(len(processes))
    for k, (corner, variance) in enumerate(processes):
        pole = math.exp(-2.0 * math.pi * corner / SAMPLE_HZ)
        parameters[f"noise_pole{k}"] = pole
        parameters[f"noise_drive{k}"] = math.sqrt(variance * (1.0 - pole * pole))
    return parameters


CONVERSION_HZ = SAMPLE_HZ / NOISE_CYCLES
NOISE_SOURCES = ("ktc", "p2", "ota_white", "ota_low")


def noise_sources(noise: dict[str, float]) -> dict[str, dict[str, float]]:
    """The model's noise terms, one set for each source alone.

    ktc is the charge sampled in p1 on the sensor and the whole plate, p2
    the charge on CI1 above 1 MHz in p2. ota1's noise up to 1 MHz is split
    at the conversion rate of OSR 256: the white part and the processes with
    a corner at or above it are white a cycle (ota_white), the slower
    processes and the level held after reset are ota_low.
    """
    colours = int(noise.get("noise_colours", 0.0))
    processes = [(noise[f"noise_pole{k}"], noise[f"noise_drive{k}"]) for k in range(colours)]
    white_a_cycle = [-math.log(pole) * SAMPLE_HZ / (2.0 * math.pi) >= CONVERSION_HZ for pole, _ in processes]
    fast = [process for process, white in zip(processes, white_a_cycle) if white]
    slow = [process for process, white in zip(processes, white_a_cycle) if not white]

    def with_processes(chosen: list[tuple[float, float]], others: dict[str, float]) -> dict[str, float]:
        terms = dict(others, noise_colours=float(len(chosen)))
        for k, (pole, drive) in enumerate(chosen):
            terms[f"noise_pole{k}"] = pole
            terms[f"noise_drive{k}"] = drive
        return terms

    return {
        "ktc": {"noise_p1": noise["noise_p1"]},
        "p2": {"noise_p2": noise["noise_p2"]},
        "ota_white": with_processes(fast, {"noise_white": noise["noise_white"]}),
        "ota_low": with_processes(slow, {"noise_reset": noise["noise_reset"]}),
    }


def scaled_noise(terms: dict[str, float], factor: float) -> dict[str, float]:
    """The same noise terms with every amplitude times factor, poles kept."""
    if factor <= 0.0:
        raise MeasurementError(f"noise scale {factor} is not positive")
    return {name: value if name == "noise_colours" or name.startswith("noise_pole") else value * factor
            for name, value in terms.items()}


@dataclass(frozen=True)
class NoiseFigure:
    noise: float            # F rms, pooled about each sensor's own mean
    quantization: float     # F rms of the noiseless codes about the ideal line
    low: int
    high: int


def noise_figure(program: Path, folder: Path, parameters: dict[str, float], noise: dict[str, float],
                 baseline: float, offset_code: int, seed: int, sensors: int = 8,
                 conversions: int = 25) -> NoiseFigure:
    """Noise at OSR 256 from sensors spread over one code around the baseline.

    The spread of codes at one sensor depends on where that sensor falls
    within its code, so the variance of each sensor about its own mean is
    pooled over sensors an equal fraction of a code apart. The noiseless
    codes of the same sensors give the quantization part.
    """
    if sensors < 2 or conversions < 2:
        raise MeasurementError("the noise figure needs two sensors and two conversions each")
    slope = codes_per_farad(NOISE_CYCLES, parameters["cref"])
    values = [baseline + (k - (sensors - 1) / 2.0) / (sensors * slope) for k in range(sensors)]

    quiet = run_records(program, folder, parameters, [Job(value, offset_code, True) for value in values],
                        name="noise_quiet")
    jobs = [Job(value, offset_code, True) for _ in range(conversions) for value in values]
    codes = run_records(program, folder, {**parameters, **noise}, jobs, seed=seed, name="noise")

    pooled = pooled_rms([[float(code) for code in codes[k::sensors]] for k in range(sensors)])

    residues = [code - slope * value for code, value in zip(quiet, values)]
    centre = sum(residues) / len(residues)
    quantization = math.sqrt(sum((residue - centre) ** 2 for residue in residues) / len(residues))
    return NoiseFigure(noise=pooled / slope, quantization=quantization / slope,
                       low=min(codes), high=max(codes))


# ------------------------------------------------------------------ model runs

def plusargs(parameters: dict[str, float]) -> list[str]:
    return [f"+{name}={value:.12e}" for name, value in sorted(parameters.items())]


def build_model(folder: Path, root: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "records.vvp"
    sources = [str(root / source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise MeasurementError(f"iverilog failed on the model: {result.stderr.strip()}")
    return program


def run_records(program: Path, folder: Path, parameters: dict[str, float], jobs: list[Job],
                seed: int = 1, name: str = "records") -> list[int]:
    """Codes of the model and controller for each job, in order."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / f"{name}.txt"
    listing.write_text("".join(f"{job.sensor:.9e} {job.offset_code} {int(job.osr_256)}\n" for job in jobs))
    arguments = ["vvp", "-n", str(program.resolve()), f"+list={listing}", f"+seed={seed}", *plusargs(parameters)]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"the model failed in {folder} (exit code {result.returncode})")
    return read_records(result.stdout, len(jobs))


def read_records(text: str, count: int) -> list[int]:
    codes = {}
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if match:
            index = int(match.group(1))
            if index in codes:
                raise MeasurementError(f"record {index} appears twice")
            codes[index] = int(match.group(2))
    if sorted(codes) != list(range(count)):
        raise MeasurementError(f"expected {count} records, found {len(codes)}")
    return [codes[index] for index in range(count)]


# ------------------------------------------------------------------ figures

def codes_per_farad(cycles: int, reference: float) -> float:
    """Slope of D = (4 CODE - N(N+3)) / (N(N-1)) with D = (Cs - Coff) / Cref."""
    return cycles * (cycles - 1) / (4.0 * reference)


def end_point_inl(sensors: list[float], codes: list[int]) -> float:
    """Largest distance from the line through the end points, in farads."""
    if len(sensors) != len(codes) or len(sensors) < 3:
        raise MeasurementError("INL needs at least three points")
    slope = (codes[-1] - codes[0]) / (sensors[-1] - sensors[0])
    if slope <= 0.0:
        raise MeasurementError("codes do not rise with the sensor")
    return max(abs(code - codes[0] - slope * (sensor - sensors[0])) / slope
               for sensor, code in zip(sensors, codes))


def rms(values: list[float]) -> float:
    if len(values) < 2:
        raise MeasurementError("rms needs at least two values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def pooled_rms(groups: list[list[float]]) -> float:
    """Spread of every group about its own mean, pooled over the groups."""
    if not groups or any(len(group) < 2 for group in groups):
        raise MeasurementError("pooling needs groups of at least two values")
    squares = sum(sum((value - sum(group) / len(group)) ** 2 for value in group) for group in groups)
    return math.sqrt(squares / sum(len(group) - 1 for group in groups))
