#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the supply, temperature and passive ranges."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/awasar.toml"

# bench, the block it stands for, and the figures shown
BENCHES = [
    ("bias", "bias", ["startup_ns", "iref_ua"]),
    ("latch", "comparator latch", ["latch_delay_ns", "latch_delay_stretch_ns", "trip_mv", "preamp_gain",
                                   "preamp_tau_ns", "wrong_decisions", "undefined_decisions", "done_not_reset"]),
    ("loop", "comparator trim loop", ["phase_margin_deg", "crossover_hz", "erramp_gain_db"]),
    ("trim", "comparator trim loop", ["residual_worst_mv", "forward_bias_v"]),
    ("switches", "cdac switches", ["sampling_tau_ns", "r_sample_ohm", "r_ref_ohm", "r_gnd_ohm"]),
    ("bitcells", "cdac bit cells and clkgen", ["code", "late_errors"]),
]

# name, corner, vdd, temp, passive libraries swapped in after signoff has written the deck
CROSSINGS = [
    ("ss 1.08 V 0 C", "ss_cold", 1.08, 0, None),
    ("ss 1.32 V 0 C", "ss_cold", 1.32, 0, None),
    ("ss 1.08 V 105 C", "ss_cold", 1.08, 105, None),
    ("ss 1.32 V 105 C", "ss_cold", 1.32, 105, None),
    ("ff 1.08 V 105 C", "ff_hot", 1.08, 105, None),
    ("ss 1.08 V 0 C, bcs passives", "ss_cold", 1.08, 0, ("wcs", "bcs")),
    ("ff 1.32 V 105 C, wcs passives", "ff_hot", 1.32, 105, ("bcs", "wcs")),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
PASSIVE_LIBS = ("cornerRES.lib", "cornerCAP.lib")


class CrossingError(Exception):
    pass


def figures_of(log):
    """Every 'name = number' line of an ngspice log, each name's values in order."""
    if not log.is_file():
        raise CrossingError(f"{log}: no log")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


def swap_passives(deck, old, new):
    """Point the resistor and capacitor libraries of a deck at the other corner."""
    lines = deck.read_text().splitlines()
    swapped = 0
    for index, line in enumerate(lines):
        if line.lower().startswith(".lib") and any(name in line for name in PASSIVE_LIBS):
            replaced = re.sub(rf"_{old}\b", f"_{new}", line)
            if replaced == line:
                raise CrossingError(f"{deck}: '{line}' has no {old} section")
            lines[index] = replaced
            swapped += 1
    if swapped != len(PASSIVE_LIBS):
        raise CrossingError(f"{deck}: {swapped} passive libraries found, not {len(PASSIVE_LIBS)}")
    deck.write_text("\n".join(lines) + "\n")


def run(bench, crossing, folder):
    name, corner, vdd, temp, passives = crossing
    out = folder / f"{bench}_{re.sub(r'[^a-z0-9]+', '_', name.lower()).strip('_')}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--out", str(out), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    points = sorted((out / "spec" / bench).glob("*/run.sp"))
    if len(points) != 1:
        raise CrossingError(f"{bench} at {name}: {len(points)} decks written, not one "
                            f"(signoff exit {result.returncode}: {result.stdout[-300:]} {result.stderr[-300:]})")
    deck = points[0]
    verdicts = [line.strip() for line in result.stdout.splitlines() if line.startswith("row ")]
    if passives:
        spiceinit = out / "spice" / ".spiceinit"
        shutil.copy(spiceinit, deck.parent / ".spiceinit")
        swap_passives(deck, *passives)
        rerun = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
        (deck.parent / "run.log").write_text(rerun.stdout + rerun.stderr)
        status = rerun.returncode
        verdicts = ["not judged: signoff ran the transistor corner's own passives"]
    else:
        status = result.returncode
    figures = figures_of(deck.parent / "run.log")
    failed = status != 0 or not figures
    return figures, failed, verdicts


def table(results):
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench, run once outside CI by `make crossings` (`tools/crossings.py`) on the",
        "schematic, with no mismatch. A crossing with swapped passives is the deck that `signoff sim` wrote",
        "for the transistor corner, rerun by ngspice with the resistor and capacitor libraries of the other",
        "corner, so signoff judged only the transistor corner and its rows are not given there. A",
        "crossing marked 'missed' is one where signoff reported a row missed or the run failed; with",
        "swapped passives only a failed run counts.",
        "",
        "| Bench | Block | Crossing | Result | Figures | signoff |",
        "|---|---|---|---|---|---|",
    ]
    for bench, block, name, figures, failed, verdicts, shown in results:
        values = ", ".join(f"{key} {' / '.join(f'{float(value):.4g}' for value in figures[key])}"
                           for key in shown if key in figures) or "no figure"
        judged = not any(verdict.startswith("not judged") for verdict in verdicts)
        result = "missed" if failed else "met" if judged else "ran"
        lines.append(f"| {bench} | {block} | {name} | {result} | {values} | {'; '.join(verdicts)} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--report", default="doc/crossings.md")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--workers", type=int, default=2, help="runs at once, one core each")
    options = parser.parse_args(argv[1:])
    folder = ROOT / options.out
    folder.mkdir(parents=True, exist_ok=True)

    def one(job):
        bench, block, shown, crossing = job
        try:
            figures, failed, verdicts = run(bench, crossing, folder)
        except CrossingError as error:
            figures, failed, verdicts = {}, True, [str(error)]
        print(f"{bench} at {crossing[0]}: {'missed' if failed else 'met'}", flush=True)
        return bench, block, crossing[0], figures, failed, verdicts, shown

    jobs = [(bench, block, shown, crossing) for bench, block, shown in BENCHES
            if not options.bench or bench in options.bench for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        results = list(pool.map(one, jobs))

    (ROOT / options.report).write_text(table(results))
    return 1 if any(result[4] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
