import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))

import fsm_spice  # noqa: E402

KIT = """* kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB
+ VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""


def netlist():
    return {
        "modules": {
            "top": {
                "ports": {
                    "clk": {"direction": "input", "bits": [2]},
                    "d": {"direction": "input", "bits": [3, 4]},
                    "q": {"direction": "output", "bits": [5]},
                },
                "cells": {
                    "$abc$2": {
                        "type": "sky130_fd_sc_hd__inv_1",
                        "port_directions": {"A": "input", "Y": "output"},
                        "connections": {"A": [4], "Y": [7]},
                    },
                    "$abc$1": {
                        "type": "sky130_fd_sc_hd__dfrtp_1",
                        "port_directions": {"CLK": "input", "D": "input",
                                            "RESET_B": "input", "Q": "output"},
                        "connections": {"CLK": [2], "D": [7], "RESET_B": ["1"], "Q": [5]},
                    },
                },
            }
        }
    }


class ReadKit(unittest.TestCase):
    def test_pins_in_spice_order(self):
        kit = fsm_spice.read_kit(KIT)
        self.assertEqual(kit["sky130_fd_sc_hd__inv_1"][0],
                         ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        self.assertEqual(kit["sky130_fd_sc_hd__dfrtp_1"][0][:3], ["CLK", "D", "RESET_B"])
        self.assertEqual(len(kit), 3)

    def test_missing_ends_fails(self):
        with self.assertRaises(fsm_spice.NetlistError):
            fsm_spice.read_kit(KIT.rsplit(".ends", 1)[0])


class ToSpice(unittest.TestCase):
    def setUp(self):
        self.kit = fsm_spice.read_kit(KIT)

    def lines(self, design):
        return fsm_spice.to_spice(design, self.kit, "top").splitlines()

    def test_header_numbers_vector_bits_upward(self):
        self.assertEqual(self.lines(netlist())[0], ".subckt top clk d0 d1 q rail vss")

    def test_pins_supplies_and_constants(self):
        lines = self.lines(netlist())
        self.assertEqual(lines[1], "x1 clk n7 rail vss vss rail rail q sky130_fd_sc_hd__dfrtp_1")
        self.assertEqual(lines[2], "x2 d1 vss vss rail rail n7 sky130_fd_sc_hd__inv_1")
        self.assertEqual(lines[3], ".ends")

    def test_used_cells_appended_once(self):
        text = "\n".join(self.lines(netlist()))
        self.assertEqual(text.count(".subckt sky130_fd_sc_hd__dfrtp_1 "), 1)
        self.assertEqual(text.count(".subckt sky130_fd_sc_hd__inv_1 "), 1)
        self.assertNotIn("nand2", text)

    def test_open_output_gets_its_own_net(self):
        design = netlist()
        del design["modules"]["top"]["cells"]["$abc$1"]["connections"]["Q"]
        self.assertIn("open1_q", self.lines(design)[1])

    def test_open_input_fails(self):
        design = netlist()
        del design["modules"]["top"]["cells"]["$abc$2"]["connections"]["A"]
        with self.assertRaises(fsm_spice.NetlistError):
            self.lines(design)

    def test_unknown_cell_fails(self):
        design = netlist()
        design["modules"]["top"]["cells"]["$abc$2"]["type"] = "sky130_fd_sc_hd__inv_9"
        with self.assertRaises(fsm_spice.NetlistError):
            self.lines(design)

    def test_undefined_bit_fails(self):
        design = netlist()
        design["modules"]["top"]["cells"]["$abc$2"]["connections"]["A"] = ["x"]
        with self.assertRaises(fsm_spice.NetlistError):
            self.lines(design)

    def test_missing_module_fails(self):
        with self.assertRaises(fsm_spice.NetlistError):
            fsm_spice.to_spice(netlist(), self.kit, "other")


class Main(unittest.TestCase):
    def test_garbled_json_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            kit = os.path.join(folder, "kit.spice")
            design = os.path.join(folder, "design.json")
            with open(kit, "w") as handle:
                handle.write(KIT)
            with open(design, "w") as handle:
                handle.write('{"modules": {"top": ')
            output = os.path.join(folder, "out.spice")
            self.assertEqual(fsm_spice.main([kit, output, "--json", design, "--top", "top"]), 1)
            self.assertFalse(os.path.exists(output))

    def test_missing_kit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "out.spice")
            self.assertEqual(fsm_spice.main([os.path.join(folder, "none"), output,
                                             "--cells", "sky130_fd_sc_hd__inv_1"]), 1)

    def test_cells_only(self):
        with tempfile.TemporaryDirectory() as folder:
            kit = os.path.join(folder, "kit.spice")
            with open(kit, "w") as handle:
                handle.write(KIT)
            output = os.path.join(folder, "out.spice")
            self.assertEqual(fsm_spice.main([kit, output, "--cells", "sky130_fd_sc_hd__nand2_1"]), 0)
            with open(output) as handle:
                text = handle.read()
            self.assertTrue(text.startswith(".subckt sky130_fd_sc_hd__nand2_1 A B"))
            self.assertNotIn("inv_1", text)


if __name__ == "__main__":
    unittest.main()
