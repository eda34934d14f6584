"""Block simulations that give the model its parameters at one corner.

Each deck in model/decks (and the trim deck, cut to one case) runs in ngspice on the netlist that
signoff hands the bench, in the bench's own folder. Nothing is cached: every bench runs them again.
"""

import json
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
BOLTZMANN = 1.380649e-23

VREF = 0.6
VCM = 0.3
FCLK = 250e6
SOURCE_OHM = 100.0

# input of the settle deck, x = 255.75
SETTLE_DIFFERENTIAL = 255.75 * 1.2 / 256 - 0.6

# tracking lasts 1.5 clocks
TRACK_CLOCKS = 1.5


class BlockError(Exception):
    pass


# Netlist

def subcircuit(netlist, name):
    """Lines of one .subckt of a netlist, continuations joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    inside, body = False, []
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return body
        elif inside:
            body.append(line)
    raise BlockError(f"the netlist has no subcircuit {name}")


def parameter(words, name):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == name:
            return value
    raise BlockError(f"no {name}= in: {' '.join(words)}")


def microns(value):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", value.strip().lower())
    if not match:
        raise BlockError(f"cannot read the length {value!r}")
    number = float(match.group(1))
    return number if match.group(2) else number * 1e6


def array_units(netlist):
    """Units a bit (LSB first), dummy units and the unit's width and length, from cdac_array.

    The dummy is one unit. Every other instance counts as many units as its area holds, and its
    perimeter must be that of the same number of units, or its capacitance is not theirs.
    """
    header = None
    for line in netlist.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "cdac_array"]:
            header = words[2:]
    if header is None:
        raise BlockError("the netlist has no subcircuit cdac_array")
    bottoms = [f"bottom{bit}" for bit in range(8)] + ["bottom_dummy"]
    if any(name not in header for name in bottoms):
        raise BlockError("cdac_array lacks a bottom-plate port")
    instances = []
    for line in subcircuit(netlist, "cdac_array"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if "cap_cmim" not in (word.lower() for word in words):
            raise BlockError(f"cdac_array holds something other than a cap_cmim: {line}")
        plates = [word.lower() for word in words[1:3]]
        bottom = next((plate for plate in plates if plate in bottoms), None)
        if bottom is None or "top" not in plates:
            raise BlockError(f"a capacitor of cdac_array joins no top and bottom plate: {line}")
        instances.append((bottom, parameter(words, "w"), parameter(words, "l"), line))
    dummies = [instance for instance in instances if instance[0] == "bottom_dummy"]
    if len(dummies) != 1:
        raise BlockError(f"cdac_array has {len(dummies)} dummy units, not one")
    _, width, length, _ = dummies[0]
    unit_area = microns(width) * microns(length)
    unit_perimeter = microns(width) + microns(length)
    counts = {name: 0 for name in bottoms}
    for bottom, w, l, line in instances:
        units = microns(w) * microns(l) / unit_area
        if abs(units - round(units)) > 1e-3 or round(units) < 1:
            raise BlockError(f"cdac_array: {line} holds {units:.4g} units")
        perimeter_units = (microns(w) + microns(l)) / unit_perimeter
        if abs(perimeter_units - units) > 1e-3 * units:
            raise BlockError(f"cdac_array: {line} has the perimeter of {perimeter_units:.4g} units and the area of {units:.4g}")
        counts[bottom] += round(units)
    return [counts[f"bottom{bit}"] for bit in range(8)], counts["bottom_dummy"], width, length


def gate_weights(netlist):
    """Weight k of every sampling gate of one side: the P gate of each bit pair and the P dummy."""
    weights = []
    for line in subcircuit(netlist, "cdac"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        models = [word.lower() for word in words]
        if "cdac_plate_pair" in models or (words[0].lower() == "xsample_pd" and "cdac_sample_gate" in models):
            weights.append(parameter(words, "k"))
    if len(weights) != 9:
        raise BlockError(f"found {len(weights)} sampling gates of the P side in cdac, not 9")
    return weights


def adc_subcircuit():
    """The adc level, which signoff does not list, without the includes of its cells."""
    text = (ROOT / "cells" / "adc.sp").read_text()
    match = re.search(r"^\.subckt adc\b.*?^\.ends adc\b[^\n]*", text, re.S | re.M)
    if not match:
        raise BlockError("cells/adc.sp has no subcircuit adc")
    return match.group(0) + "\n"


# Running decks

def environment():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BlockError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BlockError(f"{path}: no such file")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BlockError("SIGNOFF_TEMP is missing or not a number") from None
    return folder, Path(header), Path(netlist), temp


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    printed = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error", printed, re.M):
        raise BlockError(f"{deck}: ngspice failed, see {log}")
    return printed


def printed_value(printed, name, source):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", printed, re.M)
    if not found:
        raise BlockError(f"{source}: {name} was not printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise BlockError(f"{source}: {name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{source}: {name} is not finite")
    return value


def fill(template, **values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BlockError(f"{template}: {', '.join(sorted(set(left)))} not filled")
    return text


def read_table(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BlockError(f"{path}: fewer than two rows")
    names = lines[0]
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError:
        raise BlockError(f"{path}: a value is not a number") from None
    if any(len(row) != len(names) for row in rows):
        raise BlockError(f"{path}: rows of unequal length")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


# Measurements

def settled_exponential(first, second, third):
    """Final value of a first-order settling seen at three equally spaced instants (Aitken), or
    None when the points do not move one way, as when the plate has settled into the solver's
    scatter."""
    if (second - first) * (third - second) <= 0:
        return None
    return (first * third - second * second) / (first + third - 2 * second)


def settling_residual(start, first, second, third, settle_time, preamp_tau):
    """Fraction of a step left at the strobe: the DAC's from the extrapolation (bounded by the
    points' scatter where they fit no exponential), plus the preamplifier's exp(-t/tau) over the
    same time, since the preamplifier follows the top plates."""
    if settle_time <= 0 or preamp_tau <= 0:
        raise BlockError("the settling time and the preamplifier's time constant must be positive")
    final = settled_exponential(first, second, third)
    step = (third if final is None else final) - start
    if abs(step) < 1e-3:
        raise BlockError(f"the DAC step is only {step:.3g} V, too small to read a residual from")
    if final is None:
        left = max(abs(third - second), abs(second - first))
    else:
        left = abs(third - final)
    return left / abs(step) + math.exp(-settle_time / preamp_tau)


def top_parasitic_capacitance(start, settled, side):
    """Capacitance on each top plate besides the array, from the MSB trial of x = 255.75.

    With 128 of the 256 units switched, the settled step of topn - topp is the sampled difference
    times C/(C + C_top), whatever the reference, so the attenuation gives C_top."""
    step = settled - start
    if step <= 0:
        raise BlockError(f"the MSB trial moved topn - topp by {step:.3g} V, not up")
    ratio = SETTLE_DIFFERENTIAL / step
    if ratio < 1:
        raise BlockError(f"the MSB trial's step of {step:.4g} V exceeds the input of {SETTLE_DIFFERENTIAL:.4g} V")
    return side * (ratio - 1)


def trim_deck(netlist):
    """The trim deck cut to its first case (no injected offset, pol high).

    An extracted comparator is flat, with x1/n named x1_n, so its inner probes are renamed to match."""
    text = (ROOT / "benches" / "trim.sp").read_text()
    flat = not any(line.lower().startswith("xpre ") for line in subcircuit(netlist, "comparator"))
    if flat:
        text = re.sub(r"\bxdut\.(\w+)\.(\w+)", r"xdut.\1_\2", text)
    cuts = (
        (r"^set offsets = \(.*\)$", "set offsets = ( 0 )"),
        (r"^set pols = \(.*\)$", "set pols = ( 1 )"),
        (r"^while n <= [0-9]+$", "while n <= 1"),
    )
    for pattern, replacement in cuts:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise BlockError(f"benches/trim.sp: no single line matches {pattern}")
    return text


def extract():
    """Every parameter of the model at the corner that signoff has set up, from simulations."""
    folder, header, netlist_path, temp = environment()
    netlist = netlist_path.read_text()
    kelvin = temp + 273.15
    units, dummy, width, length = array_units(netlist)
    weights = gate_weights(netlist)

    # capacitors and sampling gates
    gates = "\n".join(
        f"Xgate{index} plate vin high low well 0 cdac_sample_gate k={weight}" for index, weight in enumerate(weights)
    )
    printed = run_deck(folder, "dac", fill("dac.sp", HEADER=header, NETLIST=netlist_path, UNIT_W=width, UNIT_L=length,
                                           GATES=gates).replace("print gate_ohm", "set wr_singlescale\nset wr_vecnames\nwrdata gates.txt gate_ohm"))
    unit_cap = printed_value(printed, "unit_cap_f", "dac deck")
    if unit_cap <= 0:
        raise BlockError(f"dac deck: the unit capacitor came out at {unit_cap:.3g} F")
    table = read_table(folder / "gates.txt")
    if set(table) != {"v-sweep", "gate_ohm"}:
        raise BlockError(f"{folder / 'gates.txt'}: columns {sorted(table)}")
    if min(table["gate_ohm"]) <= 0:
        raise BlockError("dac deck: a sampling-gate resistance is not positive")

    # noise, preamplifier and rhigh
    printed = run_deck(folder, "noise", fill("noise.sp", HEADER=header, NETLIST=netlist_path, KELVIN=f"{kelvin:.2f}"))
    noise = printed_value(printed, "noise_v_rms", "noise deck")
    preamp_tau = printed_value(printed, "preamp_tau_s", "noise deck")
    rhigh_ratio = printed_value(printed, "rhigh_noise_ratio", "noise deck")
    if not 0.8 < rhigh_ratio < 1.25:
        raise BlockError(f"noise deck: rhigh gives {rhigh_ratio:.3g} of its 4kTR noise, so .noise misses it")

    # settling at the strobe
    (folder / "adc.sp").write_text(adc_subcircuit())
    printed = run_deck(folder, "settle", fill("settle.sp", HEADER=header, NETLIST=netlist_path, ADC="adc.sp"))
    points = [printed_value(printed, name, "settle deck") for name in ("top_start", "top_a", "top_b", "top_c")]
    settle_time = printed_value(printed, "settle_time_s", "settle deck")
    residual = settling_residual(*points, settle_time, preamp_tau)
    side = (sum(units) + dummy) * unit_cap
    settled = settled_exponential(*points[1:])
    top_parasitic = top_parasitic_capacitance(points[0], points[3] if settled is None else settled, side)

    # residual offset after a wake trim
    title, _, body = trim_deck(netlist).partition("\n")
    printed = run_deck(folder, "trim", f"{title}\n.include {header}\n.include {netlist_path}\n{body}")
    offset = -printed_value(printed, "residual_mv", "trim deck") / 1000

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "temp_c": temp,
        "vref_v": VREF,
        "vcm_v": VCM,
        "fclk_hz": FCLK,
        "track_s": TRACK_CLOCKS / FCLK,
        "unit_cap_f": unit_cap,
        "unit_area_um2": microns(width) * microns(length),
        "units_p": units,
        "units_n": units,
        "dummy_units_p": dummy,
        "dummy_units_n": dummy,
        "top_parasitic_f": top_parasitic,
        "source_ohm": SOURCE_OHM,
        "gate_vin_v": table["v-sweep"],
        "gate_ohm": table["gate_ohm"],
        "settling_residual": residual,
        "offset_v": offset,
        "noise_v_rms": noise,
    }
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    extras = {"rhigh_noise_ratio": rhigh_ratio, "preamp_tau_ns": preamp_tau * 1e9, "settle_time_ns": settle_time * 1e9}
    return folder, parameters, extras
