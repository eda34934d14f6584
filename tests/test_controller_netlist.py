import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import gates_to_spice  # noqa: E402

PINS = {
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
}

PORT_LIST = ", ".join(gates_to_spice.PORTS[2:])


def netlist(body):
    return f"module sar_ctrl({PORT_LIST});\n{body}\nendmodule\n"


def wire_every_port():
    # One inverter per port so that the port check is satisfied.
    lines = []
    for index, port in enumerate(gates_to_spice.PORTS[2:]):
        name = port
        for bus in ("bits", "data", "ptr"):
            if port.startswith(bus) and port[len(bus):].isdigit():
                name = f"\\{bus}[{port[len(bus):]}] "
        lines.append(f"  sg13g2_inv_1 _{index}_ (\n    .A(_x{index}_),\n    .Y({name})\n  );")
    return "\n".join(lines)


def test_pins_follow_kit_order():
    body = "  sg13g2_dfrbpq_1 _900_ (\n    .RESET_B(_5_),\n    .D(comp),\n    .CLK(clk),\n    .Q(\\data[3] )\n  );\n"
    lines = gates_to_spice.convert(netlist(body + wire_every_port()), PINS)
    flop = [line for line in lines if line.startswith("x900 ")]
    assert flop == ["x900 data3 clk comp n_5 vdd vss sg13g2_dfrbpq_1"]


def test_bus_bits_keep_their_index():
    lines = gates_to_spice.convert(netlist(wire_every_port()), PINS)
    assert any(line.split()[1] == "bits7" for line in lines)
    assert not any(line.split()[1] == "bits70" for line in lines)


def test_unknown_cell_fails():
    body = "  sg13g2_nokit_1 _1_ (\n    .A(clk),\n    .Y(valid)\n  );\n"
    with pytest.raises(SystemExit):
        gates_to_spice.convert(netlist(body + wire_every_port()), PINS)


def test_missing_port_fails():
    body = "  sg13g2_inv_1 _1_ (\n    .A(clk),\n    .Y(valid)\n  );\n"
    with pytest.raises(SystemExit):
        gates_to_spice.convert(netlist(body), PINS)


def test_garbled_netlist_fails():
    with pytest.raises(SystemExit):
        gates_to_spice.convert("module sar_ctrl(clk); garbage endmodule", PINS)
