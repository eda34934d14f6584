"""Parameters of one corner, read from the JSON file that the model bench writes."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

BITS = 8


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    corner: str
    temp_c: float
    vref_v: float
    vcm_v: float
    fclk_hz: float
    track_s: float
    unit_cap_f: float
    unit_area_um2: float
    units_p: tuple
    units_n: tuple
    dummy_units_p: int
    dummy_units_n: int
    top_parasitic_f: float
    source_ohm: float
    gate_vin_v: tuple
    gate_ohm: tuple
    settling_residual: tuple
    offset_v: float
    noise_v_rms: float


KEYS = list(Parameters.__dataclass_fields__)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def number(source, key, value, low=None, above=None):
    if not is_number(value):
        raise ParameterError(f"{source}: {key} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{source}: {key} is not finite ({value})")
    if low is not None and value < low:
        raise ParameterError(f"{source}: {key} must not be below {low} ({value})")
    if above is not None and value <= above:
        raise ParameterError(f"{source}: {key} must be above {above} ({value})")
    return float(value)


def count(source, key, value):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ParameterError(f"{source}: {key} must be a whole count of units, not {value!r}")
    if value < 0:
        raise ParameterError(f"{source}: {key} must not be negative ({value})")
    return value


def listed(source, key, value, length=None):
    if not isinstance(value, list):
        raise ParameterError(f"{source}: {key} must be a list, not {value!r}")
    if length is not None and len(value) != length:
        raise ParameterError(f"{source}: {key} holds {len(value)} values, not {length}")
    return value


def check(table, source="parameters"):
    """Parameters from a decoded JSON object, or ParameterError naming the first fault."""
    if not isinstance(table, dict):
        raise ParameterError(f"{source}: the top level must be an object")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise ParameterError(f"{source}: missing key {', '.join(missing)}")
    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise ParameterError(f"{source}: unknown key {', '.join(unknown)}")
    if not isinstance(table["corner"], str):
        raise ParameterError(f"{source}: corner must be a name, not {table['corner']!r}")

    units_p = tuple(count(source, f"units_p[{bit}]", value) for bit, value in enumerate(listed(source, "units_p", table["units_p"], BITS)))
    units_n = tuple(count(source, f"units_n[{bit}]", value) for bit, value in enumerate(listed(source, "units_n", table["units_n"], BITS)))

    # gate table
    gate_vin = listed(source, "gate_vin_v", table["gate_vin_v"])
    gate_ohm = listed(source, "gate_ohm", table["gate_ohm"])
    if len(gate_vin) != len(gate_ohm):
        raise ParameterError(f"{source}: gate_vin_v holds {len(gate_vin)} values and gate_ohm {len(gate_ohm)}")
    if not gate_vin:
        raise ParameterError(f"{source}: the gate table is empty")
    gate_vin = tuple(number(source, f"gate_vin_v[{index}]", value) for index, value in enumerate(gate_vin))
    gate_ohm = tuple(number(source, f"gate_ohm[{index}]", value, low=0) for index, value in enumerate(gate_ohm))
    if any(later <= earlier for earlier, later in zip(gate_vin, gate_vin[1:])):
        raise ParameterError(f"{source}: gate_vin_v does not rise")

    # A negative residual is an overshoot, which a ringing DAC can leave.
    residual = table["settling_residual"]
    if is_number(residual):
        residual = [residual] * BITS
    residual = listed(source, "settling_residual", residual, BITS)
    residual = tuple(number(source, f"settling_residual[{trial}]", value, low=-1) for trial, value in enumerate(residual))
    if any(value > 1 for value in residual):
        raise ParameterError(f"{source}: settling_residual is a fraction of the last step and must not exceed 1")

    parameters = Parameters(
        corner=table["corner"],
        temp_c=number(source, "temp_c", table["temp_c"], above=-273.15),
        vref_v=number(source, "vref_v", table["vref_v"], above=0),
        vcm_v=number(source, "vcm_v", table["vcm_v"]),
        fclk_hz=number(source, "fclk_hz", table["fclk_hz"], above=0),
        track_s=number(source, "track_s", table["track_s"], above=0),
        unit_cap_f=number(source, "unit_cap_f", table["unit_cap_f"], above=0),
        unit_area_um2=number(source, "unit_area_um2", table["unit_area_um2"], above=0),
        units_p=units_p,
        units_n=units_n,
        dummy_units_p=count(source, "dummy_units_p", table["dummy_units_p"]),
        dummy_units_n=count(source, "dummy_units_n", table["dummy_units_n"]),
        top_parasitic_f=number(source, "top_parasitic_f", table["top_parasitic_f"], low=0),
        source_ohm=number(source, "source_ohm", table["source_ohm"], low=0),
        gate_vin_v=gate_vin,
        gate_ohm=gate_ohm,
        settling_residual=residual,
        offset_v=number(source, "offset_v", table["offset_v"]),
        noise_v_rms=number(source, "noise_v_rms", table["noise_v_rms"], low=0),
    )
    for side, units, dummy in (("P", units_p, parameters.dummy_units_p), ("N", units_n, parameters.dummy_units_n)):
        if sum(units) + dummy == 0:
            raise ParameterError(f"{source}: the {side} array has no units")
    return parameters


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return check(table, str(path))


def ideal_parameters(**changes):
    """Binary arrays of 7.9 fF units with no parasitic, gate resistance, settling error, offset or noise."""
    table = {
        "corner": "ideal",
        "temp_c": 27.0,
        "vref_v": 0.6,
        "vcm_v": 0.3,
        "fclk_hz": 2.5e8,
        "track_s": 6e-9,
        "unit_cap_f": 7.9e-15,
        "unit_area_um2": 5.0176,
        "units_p": [2**bit for bit in range(BITS)],
        "units_n": [2**bit for bit in range(BITS)],
        "dummy_units_p": 1,
        "dummy_units_n": 1,
        "top_parasitic_f": 0.0,
        "source_ohm": 100.0,
        "gate_vin_v": [0.0, 0.6],
        "gate_ohm": [0.0, 0.0],
        "settling_residual": 0.0,
        "offset_v": 0.0,
        "noise_v_rms": 0.0,
    }
    table.update(changes)
    return check(table, "ideal parameters")
