"""Writes the datasheet's PNG plots in doc/ from the folders of one signoff run; the PNGs are generated, not drawn by hand."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.converter import Converter  # noqa: E402
from model.figures import CYCLES, linearity, ramp_codes, sine_codes  # noqa: E402
from model.parameters import read_parameters  # noqa: E402
from tools.ramp_figures import read_table  # noqa: E402

DOC = Path("doc")
SIZE = (6.4, 3.6)


class PlotError(Exception):
    pass


def only(paths, what):
    paths = sorted(paths)
    if not paths:
        raise PlotError(f"no {what} found")
    return paths[0]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=90)
    plt.close(figure)
    print(f"wrote {DOC / name}")


# Model

def model_plots(folder, corner):
    parameters = read_parameters(only(Path(folder).glob(f"**/{corner}/**/parameters.json"), f"parameters.json of {corner}")
                                 if not (Path(folder) / corner / "parameters.json").is_file()
                                 else Path(folder) / corner / "parameters.json")
    converter = Converter(parameters, seed=1)
    codes = sine_codes(converter)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:] *= 2
    decibels = 10 * np.log10(np.maximum(power / power[CYCLES], 1e-30))
    rate = parameters.fclk_hz / 10
    frequency = np.arange(len(power)) * rate / len(codes) / 1e6

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], decibels[1:], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-120, 5)
    axes.set_title(f"Model spectrum, full-scale sine at {frequency[CYCLES]:.2f} MHz, {parameters.corner}, 4096 codes")
    axes.grid(alpha=0.3)
    save(figure, "model_spectrum.png")

    found = linearity(ramp_codes(Converter(parameters, seed=1)))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    codes_axis = np.arange(1, 255)
    upper.plot(codes_axis, found["dnl"], linewidth=0.7)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Model DNL and end-point INL, {parameters.corner}, 64 codes a step")
    lower.plot(codes_axis, found["inl"], linewidth=0.7)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(figure, "model_linearity.png")


# Wake

def wake_plots(folder):
    table = read_table(only(Path(folder).glob("**/ramp.txt"), f"ramp.txt under {folder}"))
    time = np.array(table["time"]) * 1e6
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in (("v(pd)", "pd"), ("v(wellp)", "wellp"), ("v(welln)", "welln"), ("v(ready)", "ready")):
        axes.plot(time, table[name], label=label, linewidth=0.9)
    axes.set_xlim(0, 1.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("volts")
    axes.set_title("Wake in the ramp deck: release, bias, detect, trim, hold, ready")
    axes.legend(loc="center right")
    axes.grid(alpha=0.3)
    save(figure, "wake.png")

    release = time[np.argmax(np.array(table["v(pd)"]) < np.array(table["v(vdd)"]) / 2)]
    figure, axes = plt.subplots(figsize=SIZE)
    for name in ("v(wellp)", "v(welln)"):
        axes.plot(time - release, table[name], label=name[2:-1], linewidth=0.9)
    axes.set_xlim(0.2, 1.4)
    window = (time - release > 0.2) & (time - release < 1.4)
    low = min(np.array(table[name])[window].min() for name in ("v(wellp)", "v(welln)"))
    axes.set_ylim(low - 0.02, max(table["v(vdd)"]) + 0.01)
    axes.set_xlabel("time after pd falls (us)")
    axes.set_ylabel("well (V)")
    axes.set_title("Trim transient of both n-wells, from the end of detect to the hold")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, "trim_transient.png")


# Offset

def offset_plot(folder, corner):
    trimmed, untrimmed = [], []
    for log in sorted(Path(folder).glob(f"**/{corner}*/**/*.log")):
        text = log.read_text(errors="replace")
        for name, values in (("trimmed_mv", trimmed), ("untrimmed_mv", untrimmed)):
            found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
            if found:
                values.append(float(found[-1]))
    if len(trimmed) < 2:
        raise PlotError(f"fewer than two offset samples at {corner} under {folder}")
    figure, axes = plt.subplots(figsize=SIZE)
    bins = np.linspace(-15, 15, 31)
    axes.hist(untrimmed, bins=bins, alpha=0.5, label=f"before trim, sigma {np.std(untrimmed, ddof=1):.2f} mV")
    axes.hist(trimmed, bins=bins, alpha=0.8, label=f"after trim, sigma {np.std(trimmed, ddof=1):.2f} mV")
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Comparator offset, {len(trimmed)} mismatch samples at {corner}, extracted core")
    axes.legend()
    save(figure, "offset_histogram.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default="build/signoff/awasar/spec/model", help="folder of the model bench's runs")
    parser.add_argument("--ramp", default="build/signoff/awasar/spec/ramp/tt", help="folder of one ramp run")
    parser.add_argument("--offset", default="build/signoff/awasar/spec/offset", help="folder of the offset bench's runs")
    parser.add_argument("--corner", default="ss_cold", help="corner of the model's plots")
    arguments = parser.parse_args(argv)
    try:
        model_plots(arguments.model, arguments.corner)
        wake_plots(arguments.ramp)
        offset_plot(arguments.offset, "tt")
    except (PlotError, OSError) as error:
        print(f"Error: plots: {error}")
        return 1
    core = subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "layout/comparator_png.py"])
    return core.returncode


if __name__ == "__main__":
    sys.exit(main())
