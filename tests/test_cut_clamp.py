"""Clamp loop cut"""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import cut_clamp  # noqa: E402

NETLIST = """** sch_path: vicsa_sa.sch
.subckt vicsa_sa DL DLB VBP VCG SEN SAE CAL T4 T3 T2 T1 T0 OUT VDD VSS
*.PININFO DL:B DLB:B
XRG LVCG VCG VSS sky130_fd_pr__res_high_po_0p35 L=2.1 mult=1 m=1
XMCL XL LVCG CSL CSL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XMCR XR LVCG CSR CSR sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XMNL XL XL VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1.5 W=16 nf=1
.ends
"""


class CutTest(unittest.TestCase):
    def test_gate_moves_to_new_port(self):
        print("cut: clamp gate on GATE, its driver on DRIVE after the ports")
        text, driver = cut_clamp.cut(NETLIST)
        lines = text.splitlines()
        self.assertEqual(driver, "LVCG")
        self.assertIn(".subckt vicsa_sa_cut DL DLB VBP VCG SEN SAE CAL T4 T3 T2 T1 T0 OUT VDD VSS DRIVE GATE", lines)
        self.assertIn("vcut_drive DRIVE LVCG 0", lines)
        clamp = [line for line in lines if line.startswith("XMCL ")]
        self.assertEqual(clamp[0].split()[:5], ["XMCL", "XL", "GATE", "CSL", "CSL"])
        self.assertIn("sa=0 sb=0 sd=0 mult=1 m=1", clamp[0])

    def test_other_clamp_untouched(self):
        print("cut: XMCR keeps its gate")
        text, _ = cut_clamp.cut(NETLIST)
        other = [line for line in text.splitlines() if line.startswith("XMCR ")]
        self.assertEqual(other[0].split()[:5], ["XMCR", "XR", "LVCG", "CSR", "CSR"])

    def test_cross_coupled_gate_is_exposed(self):
        print("cut: a clamp gate on the other branch is exposed the same way")
        text, driver = cut_clamp.cut(NETLIST.replace("XMCL XL LVCG", "XMCL XL XR"))
        self.assertEqual(driver, "XR")
        self.assertTrue(text.splitlines()[1].endswith("VSS DRIVE GATE"))
        self.assertIn("vcut_drive DRIVE XR 0", text.splitlines())

    def test_missing_clamp_fails(self):
        print("cut: a netlist without XMCL fails")
        with self.assertRaises(cut_clamp.CutError):
            cut_clamp.cut(NETLIST.replace("XMCL", "XMCX"))

    def test_gate_on_port(self):
        print("cut: a clamp gate on a port gives the same two new ports")
        text, driver = cut_clamp.cut(NETLIST.replace("XMCL XL LVCG", "XMCL XL VCG"))
        self.assertEqual(driver, "VCG")
        self.assertTrue(text.splitlines()[1].endswith("OUT VDD VSS DRIVE GATE"))
        self.assertIn("vcut_drive DRIVE VCG 0", text.splitlines())

    def test_existing_gate_net_fails(self):
        print("cut: a cell that already has a net GATE fails")
        with self.assertRaises(cut_clamp.CutError):
            cut_clamp.cut(NETLIST.replace("XMCL XL LVCG", "XMCL XL GATE"))

    def test_missing_subckt_fails(self):
        print("cut: another cell fails")
        with self.assertRaises(cut_clamp.CutError):
            cut_clamp.cut(NETLIST.replace(".subckt vicsa_sa ", ".subckt vicsa_bias "))

    def test_missing_file_fails(self):
        print("cut: a missing source gives a non-zero exit")
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(
                [sys.executable, os.path.join(os.path.dirname(__file__), "..", "tools", "cut_clamp.py"),
                 os.path.join(folder, "none.spice"), os.path.join(folder, "out.spice")],
                capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.spice")))


if __name__ == "__main__":
    unittest.main()
