import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "clock_tree"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


clock_tree = load("clock_tree", ROOT / "flow" / "clock_tree.py")
cells_to_spice = load("cells_to_spice", ROOT / "scripts" / "cells_to_spice.py")


def rows():
    instances = clock_tree.parse_netlist((CASES / "routed.v").read_text())
    caps = clock_tree.parse_spef_caps((CASES / "routed.spef").read_text())
    return clock_tree.clock_trees(instances, caps)


def test_tree_known_answer():
    found = {row[0]: row for row in rows()}
    assert found["clk"][1:4] == ("-", "-", 0)
    assert found["clk.0"][1:4] == ("clk", "sg13g2_buf_8", 2)
    assert found["core_clk.0"][1:4] == ("core_clk", "sg13g2_buf_8", 2)
    assert found["core_clk.0.0"][2:4] == ("sg13g2_inv_1", 0)


def test_wire_in_femtofarads():
    found = {row[0]: row for row in rows()}
    assert found["clk"][4] == pytest.approx(2.0)
    assert found["clk.0"][4] == pytest.approx(10.5)
    assert found["core_clk.0"][4] == pytest.approx(12.3)


def test_spef_without_unit_fails():
    text = (CASES / "routed.spef").read_text().replace("*C_UNIT 1 PF\n", "")
    with pytest.raises(ValueError):
        clock_tree.parse_spef_caps(text)


def test_netlist_without_cells_fails():
    with pytest.raises(ValueError):
        clock_tree.parse_netlist("module fs_sar (clk);\n input clk;\nendmodule\n")


def write_table(folder, lines):
    table = folder / "clock_tree.txt"
    table.write_text("# node parent cell sinks wire_ff\n" + "\n".join(lines) + "\n")
    return table


def convert(folder, table):
    output = folder / "fs_sar_cells.spice"
    cells_to_spice.main(str(CASES / "design.json"), str(CASES / "kit.spice"), "fs_sar", str(output), str(table))
    return output.read_text().splitlines()


def test_sinks_dealt_out_in_order(tmp_path):
    table = write_table(tmp_path, ["core_clk - - 0 4.00", "core_clk.0 core_clk sg13g2_buf_8 1 12.30",
                                   "core_clk.1 core_clk sg13g2_buf_8 1 5.00"])
    lines = convert(tmp_path, table)
    flops = [line.split() for line in lines if line.endswith("sg13g2_dfrbpq_1")]
    assert [flop[2] for flop in flops] == ["clk", "cts_core_clk_0", "cts_core_clk_1"]
    assert "xcts1 cts_core_clk_0 core_clk VDD VSS sg13g2_buf_8" in lines
    assert "ccts0 core_clk VSS 4.00f" in lines
    assert "ccts2 cts_core_clk_0 VSS 12.30f" in lines


def test_last_buffer_takes_the_rest(tmp_path):
    table = write_table(tmp_path, ["core_clk - - 0 0", "core_clk.0 core_clk sg13g2_buf_8 1 0"])
    flops = [line.split() for line in convert(tmp_path, table) if line.endswith("sg13g2_dfrbpq_1")]
    assert [flop[2] for flop in flops] == ["clk", "cts_core_clk_0", "cts_core_clk_0"]


def test_unknown_clock_net_fails(tmp_path):
    with pytest.raises(SystemExit):
        convert(tmp_path, write_table(tmp_path, ["nowhere_clk - - 0 1.0"]))


def test_garbled_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        convert(tmp_path, write_table(tmp_path, ["core_clk - - 0"]))


def test_escaped_buffer_name_is_a_buffer():
    netlist = """module fs_sar (clk);
 sg13g2_lgcp_1 \\root_gate.gate  (.GATE(enable), .CLK(clk), .GCLK(\\core_gate.clk ));
 sg13g2_buf_4 \\clkbuf_0_core_gate.clk  (.X(\\clknet_0_core_gate.clk ), .A(\\core_gate.clk ));
 sg13g2_dfrbpq_1 flop_a (.D(d), .Q(q), .CLK(\\clknet_0_core_gate.clk ));
 sg13g2_dfrbpq_1 flop_b (.D(d), .Q(r), .CLK(\\clknet_0_core_gate.clk ));
endmodule
"""
    found = {row[0]: row for row in clock_tree.clock_trees(clock_tree.parse_netlist(netlist), {})}
    assert found["core_gate.clk"][2:4] == ("-", 0)
    assert found["core_gate.clk.0"][1:4] == ("core_gate.clk", "sg13g2_buf_4", 2)
