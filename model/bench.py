"""Model bench: parameters from block simulations at the corner, then the model's figures."""

import sys

from .blocks import BlockError, extract
from .figures import FigureError, figures
from .parameters import ParameterError, check


def main():
    try:
        folder, table, extras = extract()
        found = figures(check(table, str(folder / "parameters.json")))
    except (BlockError, ParameterError, FigureError) as error:
        print(f"Error: model bench: {error}")
        return 1
    print("comparator noise is an estimate from .noise: the comparator is clocked and ngspice has no periodic noise analysis")
    print(f"noise_mv_rms = {table['noise_v_rms'] * 1e3:.4g}")
    print(f"offset_mv = {table['offset_v'] * 1e3:.4g}")
    print(f"settling_residual = {table['settling_residual']:.4g}")
    print(f"unit_cap_ff = {table['unit_cap_f'] * 1e15:.4g}")
    print(f"top_parasitic_ff = {table['top_parasitic_f'] * 1e15:.4g}")
    print(f"gate_ohm_max = {max(table['gate_ohm']):.4g}")
    for name, value in extras.items():
        print(f"{name} = {value:.4g}")
    for name in ("sndr_db", "enob", "sfdr_db", "dnl_worst_lsb", "inl_worst_lsb"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
