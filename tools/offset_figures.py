#!/usr/bin/env python3
"""Trip points of the comparator before and after the wake trim, from the table the offset deck writes."""

import os
import sys
from pathlib import Path

from ramp_figures import BenchError, column, crossings, read_table, value_at

# inputs closer than this to equal belong to the detect clocks, not to a search
EQUAL = 1e-6
# widest band of unresolved, chattering decisions around the trip point
CHATTER = 2e-3


def decisions(table, level):
    """(time, differential input, decision) at the end of every strobe."""
    time = column(table, "time")
    starts = crossings(time, column(table, "v(strobe)"), level, rising=True)
    ends = crossings(time, column(table, "v(strobe)"), level, rising=False)
    found = []
    for start in starts:
        end = next((when for when in ends if when > start), None)
        if end is None:
            continue
        differential = value_at(time, column(table, "v(inp_source)"), start) - value_at(time, column(table, "v(inn_source)"), start)
        found.append((start, differential, value_at(time, column(table, "v(comp)"), end) > level))
    return found


def trip_point(search):
    """The input at which the decisions of a rising search turn from 0 to 1, and the width of the band
    in which they still chatter because the latch left a decision unresolved."""
    if len(search) < 4:
        raise BenchError(f"a search of {len(search)} strobes is too short")
    inputs = [differential for _, differential, _ in search]
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise BenchError("the search input does not rise from strobe to strobe")
    ones = [differential for _, differential, decision in search if decision]
    zeros = [differential for _, differential, decision in search if not decision]
    if not ones or not zeros:
        raise BenchError(f"every decision of the search is {int(bool(ones))}: the trip point lies outside it")
    lowest_one, highest_zero = min(ones), max(zeros)
    band = max(highest_zero - lowest_one, 0.0)
    if band > CHATTER:
        raise BenchError(f"the decisions do not turn once from 0 to 1 along the rising search: they disagree over {band * 1e3:.3g} mV")
    return (lowest_one + highest_zero) / 2, band


def figures(table):
    time = column(table, "time")
    supply = column(table, "v(vdd)")[-1]
    level = supply / 2
    ready = crossings(time, column(table, "v(ready)"), level, rising=True)
    if not ready:
        raise BenchError("ready never rises")
    every = decisions(table, level)
    before = [entry for entry in every if entry[0] < ready[0] and abs(entry[1]) > EQUAL]
    after = [entry for entry in every if entry[0] > ready[0] and abs(entry[1]) > EQUAL]
    untrimmed, untrimmed_band = trip_point(before)
    trimmed, trimmed_band = trip_point(after)
    return {
        "untrimmed_mv": untrimmed * 1e3,
        "trimmed_mv": trimmed * 1e3,
        "untrimmed_band_mv": untrimmed_band * 1e3,
        "trimmed_band_mv": trimmed_band * 1e3,
        "pol": float(value_at(time, column(table, "v(pol)"), ready[0]) > level),
    }


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(read_table(folder / "offset.txt"))
    except BenchError as error:
        print(f"Error: offset figures: {error}")
        return 1
    for name in ("untrimmed_mv", "trimmed_mv", "untrimmed_band_mv", "trimmed_band_mv", "pol"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
