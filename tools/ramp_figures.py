#!/usr/bin/env python3
"""Code error, wake time, active power and the first code after the wake, from the ramp deck's table."""

import math
import os
import sys
from pathlib import Path

LSB = 1.2 / 256
FULL_SCALE = 0.6
# the first code after the wake, then the 16-step ramp
CODES = 17
# inputs closer than this are the same point
SAME_X = 1e-3
CLOCKS = 10
# vbp's settled value is read this many clocks before ready, before the hold starts
SETTLED_CLOCKS = 3


class BenchError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two rows")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise BenchError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: a value is not a number") from None
        if not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get("time")
    if time is None or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: time is missing or does not rise")
    return columns


def column(table, name):
    if name not in table:
        raise BenchError(f"the table has no column {name}")
    return table[name]


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise BenchError(f"{when:.4g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if time[middle] <= when else (low, middle)
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def ideal_error(code, x):
    return code - min(max(x - 0.5, 0.0), 255.0)


def figures(table, codes_expected=CODES):
    time = column(table, "time")
    supply = column(table, "v(vdd)")[-1]
    if supply <= 0:
        raise BenchError("the supply column is not positive")
    level = supply / 2

    # wake
    releases = crossings(time, column(table, "v(pd)"), level, rising=False)
    valid = column(table, "v(valid)")
    loads = crossings(time, valid, level, rising=True)
    if not releases:
        raise BenchError("pd never falls")
    loads = [when for when in loads if when > releases[0]]
    if len(loads) < codes_expected:
        raise BenchError(f"{len(loads)} valid codes after release, not {codes_expected}")
    ends = crossings(time, valid, level, rising=False)
    samples = crossings(time, column(table, "v(sample)"), level, rising=False)
    ready = crossings(time, column(table, "v(ready)"), level, rising=True)
    if not ready:
        raise BenchError("ready never rises")

    # codes, each paired with its own sampling edge
    results = []
    edges = []
    for load in loads[:codes_expected]:
        end = next((when for when in ends if when > load), None)
        edge = max((when for when in samples if when < load), default=None)
        if end is None or edge is None:
            raise BenchError(f"the code at {load:.4g} s has no sampling edge or no end")
        middle = (load + end) / 2
        code = sum(1 << bit for bit in range(8) if value_at(time, column(table, f"v(data{bit})"), middle) > level)
        differential = value_at(time, column(table, "v(vinp_source)"), edge) - value_at(time, column(table, "v(vinn_source)"), edge)
        x = (differential + FULL_SCALE) / LSB
        results.append((x, code, ideal_error(code, x)))
        edges.append(edge)

    # active power over whole conversions
    start, stop = loads[0], loads[codes_expected - 1]
    if stop <= start:
        raise BenchError("fewer than two conversions to average power over")
    power = 0.0
    for source, node in (("vdd", "v(vdd)"), ("vref", "v(vref_source)"), ("vcm", "v(vcm_source)")):
        charge = column(table, f"charge_{source}")
        delivered = -(value_at(time, charge, stop) - value_at(time, charge, start))
        volts = value_at(time, column(table, node), (start + stop) / 2)
        power += volts * delivered / (stop - start)
    if power <= 0:
        raise BenchError(f"active power came out at {power:.3g} W: check the sign of the supply charges")

    wells = {name: value_at(time, column(table, f"v({name})"), ready[0]) for name in ("wellp", "welln")}

    # first code after the wake against the later conversion of the same input
    first_x, first_code, _ = results[0]
    repeats = [index for index in range(1, len(results)) if abs(results[index][0] - first_x) < SAME_X]
    if not repeats:
        raise BenchError(f"no later conversion repeats the first input x = {first_x:.3f}")
    repeat = repeats[0]

    # vbp at the first strobe after ready, against its value in the last trim clock before the hold
    clock = (loads[1] - loads[0]) / CLOCKS
    strobes = crossings(time, column(table, "v(xadc.strobe)"), level, rising=True)
    vbp = column(table, "v(xadc.vbp)")
    first_strobe = next((when for when in strobes if when > ready[0]), None)
    if first_strobe is None:
        raise BenchError("no strobe after ready")
    if first_strobe > edges[1]:
        raise BenchError("the first strobe after ready falls after the second conversion's sampling edge")
    settled = value_at(time, vbp, ready[0] - SETTLED_CLOCKS * clock)
    vbp_shift = value_at(time, vbp, first_strobe) - settled

    # the same just before the first sampling edge, ahead of the first code's own kicks on vbp
    vbp_before_edge = value_at(time, vbp, edges[0] - clock / 4) - settled

    return {
        "results": results,
        "error_lsb": max(abs(error) for _, _, error in results),
        "wake_us": (loads[0] - releases[0]) * 1e6,
        "power_mw": power * 1e3,
        "wellp_v": wells["wellp"],
        "welln_v": wells["welln"],
        "first_code_change": first_code - results[repeat][1],
        "vbp_first_strobe_mv": vbp_shift * 1e3,
        "vbp_first_edge_mv": vbp_before_edge * 1e3,
        "first_strobe_ns": (first_strobe - ready[0]) * 1e9,
    }


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(read_table(folder / "ramp.txt"))
    except BenchError as error:
        print(f"Error: ramp figures: {error}")
        return 1
    for index, (x, code, error) in enumerate(found["results"]):
        print(f"conversion {index:2d}: x {x:8.3f}  code {code:3d}  error {error:+.3f} LSB")
    for name in ("error_lsb", "wake_us", "power_mw", "wellp_v", "welln_v", "first_code_change",
                 "vbp_first_strobe_mv", "vbp_first_edge_mv", "first_strobe_ns"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
