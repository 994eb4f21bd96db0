import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

specification = importlib.util.spec_from_file_location("logic_to_spice", ROOT / "scripts/logic_to_spice.py")
logic_to_spice = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_to_spice)

INPUTS = ["CLK", "RST_N", "DONE", "RING_RST", "PH0", "PH3", "SIGN", "TEST_Q"] + [f"\\Q[{k}] " for k in range(6)]
OUTPUTS = [f"\\DOUT[{k}] " for k in range(10)]


def netlist(body):
    ports = ", ".join(INPUTS + OUTPUTS)
    declarations = "".join(f"  input {name};\n" for name in INPUTS) + "".join(f"  output {name};\n" for name in OUTPUTS)
    return f"module adc_logic({ports});\n{declarations}{body}endmodule\n"


def outputs_from_inverters():
    return "".join(f"  sg13g2_inv_1 _{k}_ (\n    .A(\\Q[{k % 6}] ),\n    .Y(\\DOUT[{k}] )\n  );\n" for k in range(10))


def convert(body):
    cells = logic_to_spice.kit_cells(KIT)
    ports, instances, find = logic_to_spice.parse(netlist(body))
    return logic_to_spice.write_spice(ports, instances, find, cells, "test")


def test_kit_pin_order_and_port_names():
    body = outputs_from_inverters() + (
        "  sg13g2_dfrbpq_1 _20_ (\n    .CLK(PH0),\n    .D(\\counter_a.stage_clock[1] ),\n"
        "    .Q(\\count_a[0] ),\n    .RESET_B(RST_N)\n  );\n"
        "  sg13g2_inv_1 _21_ (\n    .A(\\count_a[0] ),\n    .Y(\\counter_a.stage_clock[1] )\n  );\n"
    )
    lines = convert(body).splitlines()
    assert lines[1].split()[:4] == [".subckt", "adc_logic_gates", "VDD", "VSS"]
    assert "x3 DOUT3 Q3 VDD VSS sg13g2_inv_1" in lines
    assert "x20 n_count_a_0 PH0 n_counter_a_stage_clock_1 RST_N VDD VSS sg13g2_dfrbpq_1" in lines
    assert lines[-1] == ".ends"


def test_assign_joins_nets():
    body = outputs_from_inverters().replace(".Y(\\DOUT[9] )", ".Y(_30_)") + "  assign \\DOUT[9]  = _30_;\n"
    assert "x9 DOUT9 Q3 VDD VSS sg13g2_inv_1" in convert(body).splitlines()


def test_floating_input_fails():
    body = outputs_from_inverters() + "  sg13g2_nand2_1 _22_ (\n    .A(CLK),\n    .Y(_31_)\n  );\n"
    with pytest.raises(logic_to_spice.NetlistError):
        convert(body)


def test_unknown_cell_and_missing_port_fail():
    with pytest.raises(logic_to_spice.NetlistError):
        convert(outputs_from_inverters() + "  sg13g2_nokit_1 _23_ (\n    .A(CLK)\n  );\n")
    with pytest.raises(logic_to_spice.NetlistError):
        logic_to_spice.write_spice({"CLK"}, [], lambda net: net, {}, "test")
