import argparse
import sys

from .figures import FigureError, figures
from .parameters import ParameterError, read_parameters

NAMES = ("sndr_db", "enob", "sfdr_db", "dnl_worst_lsb", "dnl_worst_code", "inl_worst_lsb", "inl_worst_code")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="SNDR, ENOB, SFDR, DNL and INL of the awasar model")
    parser.add_argument("parameters", help="JSON parameter file of one corner")
    parser.add_argument("--seed", type=int, default=1, help="seed of the capacitor draws and the noise")
    parser.add_argument("--ideal-capacitors", action="store_true", help="no cmim mismatch")
    parser.add_argument("--no-sampling-noise", action="store_true", help="no kT/C noise")
    arguments = parser.parse_args(argv)
    try:
        parameters = read_parameters(arguments.parameters)
        found = figures(parameters, arguments.seed, not arguments.ideal_capacitors, not arguments.no_sampling_noise)
    except (ParameterError, FigureError) as error:
        print(f"Error: model: {error}")
        return 1
    print(f"model at corner {parameters.corner}, seed {arguments.seed}")
    for name in NAMES:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
