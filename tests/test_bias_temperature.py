# bias_temperature bench tests

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from bias_temperature import BenchError, corrected, deck, figures  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "bias_temperature.py")
NETLIST = """* extracted bias
.subckt bias vdd vss vstart ntop ncas pcas pcmp1 pcmp2 ncmp1 ncmp2
X1 a rs vss sky130_fd_pr__res_xhigh_po_0p35 l=8
X2 a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8
X3 b b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=2
X4 c d vss SKY130_FD_PR__RES_XHIGH_PO_5P73 l=3
.ends
"""


class BiasTemperatureTest(unittest.TestCase):

    def test_every_resistor_is_replaced(self):
        text, count = corrected(NETLIST)
        print(f"\n  {count} replaced", flush=True)
        self.assertEqual(count, 3)
        self.assertNotIn("res_xhigh_po", text.lower())
        self.assertIn("X1 a rs vss xhigh_po_tc_0p35 l=8", text)
        self.assertIn("X4 c d vss xhigh_po_tc_5p73 l=3", text)
        self.assertIn("sky130_fd_pr__nfet_01v8", text)

    def test_a_netlist_without_the_resistor_fails(self):
        with self.assertRaisesRegex(BenchError, "no res_xhigh_po"):
            corrected(NETLIST.replace("res_xhigh_po", "res_high_po").replace("RES_XHIGH_PO", "RES_HIGH_PO"))

    def test_the_deck_takes_the_copy_and_the_project_path(self):
        text = deck("/header.spice", ROOT)
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("*"))
        self.assertEqual(lines[1], ".include /header.spice")
        self.assertIn(".include cells.spice", lines)
        self.assertIn(f".include {os.path.join(ROOT, 'benches', 'xhigh_po_tc.spice')}", lines)
        self.assertIn(f".include {os.path.join(ROOT, 'build', 'netlist', 'bias_branches.spice')}", lines)
        self.assertNotIn("$ROOT", text)

    def test_figures_are_read_and_garbled_ones_fail(self):
        self.assertEqual(figures("note\nref_ua = 0.48\ngm_r = 1.01\n"), ["ref_ua = 0.48", "gm_r = 1.01"])
        with self.assertRaisesRegex(BenchError, "not a number"):
            figures("ref_ua = 0.4x8\n")
        with self.assertRaisesRegex(BenchError, "no figure"):
            figures("Error: something\n")

    def test_missing_inputs_fail(self):
        with tempfile.TemporaryDirectory(prefix="bias_temperature_") as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=os.path.join(folder, "h.spice"),
                               SIGNOFF_NETLIST=os.path.join(folder, "missing.spice"))
            result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment,
                                    capture_output=True, text=True, timeout=60)
            print(f"\n  exit {result.returncode}: {result.stdout.strip()}", flush=True)
            self.assertEqual(result.returncode, 1)
            self.assertIn("cannot read the netlist", result.stdout)
            del environment["SIGNOFF_NETLIST"]
            result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment,
                                    capture_output=True, text=True, timeout=60)
            self.assertEqual(result.returncode, 2)
            self.assertIn("SIGNOFF_NETLIST is not set", result.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
