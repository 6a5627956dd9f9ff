import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import verilog_to_spice  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                   "libs.ref", "sky130_fd_sc_hd")
CELLS = os.path.join(KIT, "spice", "sky130_fd_sc_hd.spice")
LIBERTY = os.path.join(KIT, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")

# pins deliberately listed in another order than the kit's subcircuits
NETLIST = """
module pair(clk, pd, data, out);
  input clk;
  wire clk;
  input pd;
  wire pd;
  input [1:0] data;
  wire [1:0] data;
  output [1:0] out;
  wire [1:0] out;
  wire \\gate.x ;
  sky130_fd_sc_hd__and2b_1 \\gate.cell  (
    .X(\\gate.x ),
    .B(clk),
    .A_N(pd)
  );
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .Q(out[1]),
    .RESET_B(data[0]),
    .D(1'b1),
    .CLK(\\gate.x )
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .Y(out[0]),
    .B(data[1]),
    .A(out[1])
  );
endmodule
"""


class ConvertTest(unittest.TestCase):
    def convert(self, text, expected_ports=None):
        with tempfile.NamedTemporaryFile("w", suffix=".v", delete=False) as handle:
            handle.write(text)
        try:
            return verilog_to_spice.convert(handle.name, CELLS, LIBERTY, "pair", expected_ports)
        finally:
            os.unlink(handle.name)

    def test_known_netlist(self):
        lines = self.convert(NETLIST).splitlines()
        self.assertEqual(lines[0], ".subckt pair vdd vss clk pd data1 data0 out1 out0")
        self.assertIn("xgate_cell pd clk vss vss vdd vdd gate_x sky130_fd_sc_hd__and2b_1", lines)
        self.assertIn("x_1_ gate_x vdd data0 vss vss vdd vdd out1 sky130_fd_sc_hd__dfrtp_1", lines)
        self.assertIn("x_2_ out1 data1 vss vss vdd vdd out0 sky130_fd_sc_hd__nand2_1", lines)
        self.assertEqual(lines[-1], ".ends")

    def test_port_order_checked(self):
        ports = "vdd vss clk pd data0 data1 out1 out0".split()
        with self.assertRaisesRegex(verilog_to_spice.NetlistError, "port 5: data1 against data0"):
            self.convert(NETLIST, ports)
        with self.assertRaisesRegex(verilog_to_spice.NetlistError, "port 9: nothing against range_error"):
            self.convert(NETLIST, ports[:4] + ["data1", "data0", "out1", "out0", "range_error"])

    def test_open_input_fails(self):
        with self.assertRaises(verilog_to_spice.NetlistError):
            self.convert(NETLIST.replace("    .B(data[1]),\n", ""))

    def test_undriven_output_fails(self):
        with self.assertRaises(verilog_to_spice.NetlistError):
            self.convert(NETLIST.replace(".Y(out[0])", ".Y(spare)"))

    def test_unknown_cell_fails(self):
        with self.assertRaises(verilog_to_spice.NetlistError):
            self.convert(NETLIST.replace("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand9_1"))

    def test_truncated_netlist_fails(self):
        with self.assertRaises(verilog_to_spice.NetlistError):
            self.convert(NETLIST[: len(NETLIST) // 2])

    def test_assign_fails(self):
        with self.assertRaises(verilog_to_spice.NetlistError):
            self.convert(NETLIST.replace("endmodule", "  assign out[0] = out[1];\nendmodule"))


def instance_nodes(path, instance):
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == instance:
            return words[1:-1]
    raise AssertionError(f"no instance {instance} in {path}")


class MacroPorts(unittest.TestCase):
    cosim = os.path.join(ROOT, "spice", "becat_ctrl_cosim.spice")
    macro = os.path.join(ROOT, "spice", "becat.spice")

    def test_range_error_after_code0(self):
        ports = verilog_to_spice.subckt_ports(self.cosim, "becat_ctrl")
        self.assertEqual(ports[ports.index("code0") + 1], "range_error")
        self.assertEqual(verilog_to_spice.subckt_ports(self.macro, "becat")[-2:], ["code0", "range_error"])

    def test_macro_wires_ctrl_by_position(self):
        ports = verilog_to_spice.subckt_ports(self.cosim, "becat_ctrl")
        nodes = instance_nodes(self.macro, "xctrl")
        self.assertEqual(len(nodes), len(ports))
        for name in ("vdd", "vss", "clk", "pd", "recal", "setting4", "setting0", "ready", "code0", "range_error",
                     "decision", "compare"):
            self.assertEqual(nodes[ports.index(name)], name)

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(verilog_to_spice.NetlistError):
            verilog_to_spice.subckt_ports(self.cosim, "nocell")


if __name__ == "__main__":
    unittest.main()
