# ==============================================================================
# measure.py  figures from simulator logs and the conversion error
# ==============================================================================

import math
import re
import statistics

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18
CMIM_DENSITY = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

MISMATCH_SECTIONS = re.compile(
    r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$",
    re.IGNORECASE | re.MULTILINE,
)


class MeasurementError(RuntimeError):
    """A log or netlist that cannot give the figure asked for."""


# ------------------------------------------------------------------ logs

def read_figures(text: str, names: list[str]) -> dict[str, float]:
    """Take 'name = number' lines; every name asked for must appear once."""
    found: dict[str, list[str]] = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))

    figures = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise MeasurementError(f"{name}: expected one value in the log, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError as error:
            raise MeasurementError(f"{name}: '{values[0]}' is not a number") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{name}: {value} is not finite")
        figures[name] = value
    return figures


# ------------------------------------------------------------------ statistics

def three_sigma(samples: list[float]) -> float:
    if len(samples) < 2:
        raise MeasurementError("three sigma needs at least two samples")
    return 3.0 * statistics.stdev(samples)


# ------------------------------------------------------------------ conversion error

def conversion_errors(measured: dict[float, int], expected: dict[float, int],
                      slope_codes_per_farad: float, reference: float) -> dict[float, float]:
    """Error at each sensor value after a one-point offset removal, in farads.

    The offset is taken at the reference sensor value, so the error there is
    zero by construction and only the other points are returned.
    """
    if reference not in measured or reference not in expected:
        raise MeasurementError("the offset-removal point has no code")
    if slope_codes_per_farad <= 0.0:
        raise MeasurementError("code slope must be positive")
    if set(measured) != set(expected):
        raise MeasurementError("measured and expected codes cover different sensors")

    errors = {}
    for sensor in sorted(measured):
        if sensor == reference:
            continue
        delta = (measured[sensor] - measured[reference]) - (expected[sensor] - expected[reference])
        errors[sensor] = delta / slope_codes_per_farad
    return errors


def offset_term(offset_volts: float, summed_capacitance: dict[float, float],
                reference: float, half_supply: float) -> dict[float, float]:
    """Sensor-equivalent error of a virtual-ground offset after the removal.

    A virtual ground off by d moves d * (Cs + Coff + Cref) of charge a cycle,
    so after the removal at the reference point the error is
    d * (C(point) - C(reference)) / (VDDA / 2), Cref cancelling.
    """
    base = summed_capacitance[reference]
    return {sensor: abs(offset_volts) * abs(total - base) / half_supply
            for sensor, total in summed_capacitance.items() if sensor != reference}


def worst_error(errors: dict[float, float], offset_errors: dict[float, float]) -> float:
    """Largest |error| plus the offset term at the same point, in farads."""
    if set(errors) != set(offset_errors) or not errors:
        raise MeasurementError("error and offset terms cover different points")
    return max(abs(errors[sensor]) + offset_errors[sensor] for sensor in errors)


# ------------------------------------------------------------------ capacitors in a netlist

def subckt_body(netlist: str, name: str) -> list[str]:
    """Lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist)
    lines = joined.splitlines()
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            body = []
            continue
        if body is not None:
            if head == ".ends":
                return body
            body.append(line.split(";")[0])
    raise MeasurementError(f"subcircuit {name} not found")


def cmim_capacitance(width_um: float, length_um: float, corner: str) -> float:
    if corner not in CMIM_DENSITY:
        raise MeasurementError(f"unknown capacitor corner '{corner}'")
    area = CMIM_AREA_F_PER_UM2 * CMIM_DENSITY[corner] * width_um * length_um
    return area + CMIM_EDGE_F_PER_UM * 2.0 * (width_um + length_um)


def _microns(text: str) -> float:
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not match:
        raise MeasurementError(f"cannot read the size '{text}'")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def mim_between(netlist: str, subckt: str, node_a: str, node_b: str, corner: str) -> float:
    """Total cap_cmim capacitance between two nets of one subcircuit, in farads."""
    total = 0.0
    count = 0
    for line in subckt_body(netlist, subckt):
        words = line.split()
        if len(words) < 4 or words[3] != "cap_cmim":
            continue
        if {words[1], words[2]} != {node_a, node_b}:
            continue
        sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        total += cmim_capacitance(_microns(sizes["w"]), _microns(sizes["l"]), corner)
        count += 1
    if count == 0:
        raise MeasurementError(f"no cap_cmim between {node_a} and {node_b} in {subckt}")
    return total


def wiring_between(netlist: str, subckt: str, node_a: str, node_b: str) -> float:
    """Plain capacitors between two nets of one subcircuit (extracted wiring), in farads."""
    total = 0.0
    for line in subckt_body(netlist, subckt):
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C") or {words[1], words[2]} != {node_a, node_b}:
            continue
        total += _farads(words[3])
    return total


def _farads(text: str) -> float:
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnu]?)", text.strip().lower())
    if not match:
        raise MeasurementError(f"cannot read the capacitance '{text}'")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match.group(2)]
    return float(match.group(1)) * scale


# ------------------------------------------------------------------ mismatch header

def mismatch_header(header: str, seed: int) -> str:
    """The corner header with mismatch model sections and a fixed seed."""
    text, count = MISMATCH_SECTIONS.subn(lambda m: f"{m.group(1)}{m.group(2)}_mismatch", header)
    if count == 0:
        raise MeasurementError("header has no MOS, RES, CAP or HBT section")
    text, seeds = re.subn(r"^\.option\s+seed=\S+", f".option seed={seed}", text, flags=re.MULTILINE)
    if seeds == 0:
        text += f"\n.option seed={seed}\n"
    return text
