"""Agreement bench: the ramp deck on the transistors and the model on the same 16 inputs."""

import sys

from tools.ramp_figures import LSB, FULL_SCALE, BenchError, figures, read_table

from .blocks import ROOT, BlockError, adc_subcircuit, environment, extract, run_deck
from .figures import FigureError, convert_dc
from .parameters import ParameterError, check


def ramp_deck(header, netlist):
    """benches/ramp.sp on the corner's netlist, with the controller's library found from the project."""
    text = (ROOT / "benches" / "ramp.sp").read_text()
    lines = text.splitlines()
    includes = [line for line in lines if line.lower().startswith(".include")]
    if includes != [".include ../cells/adc.sp", ".include controller.inc"]:
        raise BlockError(f"benches/ramp.sp includes {includes}, not the adc and the controller")
    controller = (ROOT / "benches" / "controller.inc").read_text()
    if "$ROOT" not in controller:
        raise BlockError("benches/controller.inc does not name its library under $ROOT")
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", adc_subcircuit(),
                      controller.replace("$ROOT", str(ROOT))] + body) + "\n"


def main():
    try:
        folder, table, _ = extract()
        parameters = check(table, str(folder / "parameters.json"))
        _, header, netlist, _ = environment()
        run_deck(folder, "ramp", ramp_deck(header, netlist))
        found = figures(read_table(folder / "ramp.txt"))
        inputs = [x for x, _, _ in found["results"]]
        transistors = [code for _, code, _ in found["results"]]
        model = convert_dc(parameters, [x * LSB - FULL_SCALE for x in inputs], mismatch=False)
    except (BlockError, BenchError, ParameterError, FigureError) as error:
        print(f"Error: agreement bench: {error}")
        return 1
    for x, code, modelled in zip(inputs, transistors, model):
        print(f"x {x:8.3f}  transistors {code:3d}  model {modelled:3d}")
    print(f"code_diff_lsb = {max(abs(a - b) for a, b in zip(transistors, model))}")
    print(f"ramp_error_lsb = {found['error_lsb']:.6g}")
    print(f"first_code_change = {found['first_code_change']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
