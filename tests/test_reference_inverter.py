# Reference inverter tests

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "checks"))
from device_stress import CheckError  # noqa: E402
from reference_inverter import reference  # noqa: E402

SCRIPT = os.path.join(ROOT, "checks", "reference_inverter.py")

CELL = """* extracted cell
.subckt cell IN OUT CK vdd vss
X0 ckb CK vdd vdd sky130_fd_pr__pfet_01v8 ad=0.56 w=4
+ l=0.15
X1 ckb CK vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 bt ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 x ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 ckb ckb ckb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 OUT gn IN vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 CK ckb 2.5e-15
Cw1 ckb bt 1.5e-15
Cw2 vdd ckb 3e-15
Cw3 gn x 9e-15
.ends
"""


class ReferenceInverterTest(unittest.TestCase):

    def build(self, text=CELL):
        return reference(text, "cell", "CK", "ckb", "vdd", "vss")

    def test_devices_and_wiring_on_the_output(self):
        result, count, wiring = self.build()
        lines = result.splitlines()
        print(f"\n  {count} MOSFETs, {wiring * 1e15:.2f} fF", flush=True)
        self.assertEqual(count, 5)
        self.assertAlmostEqual(wiring, 7e-15)
        self.assertIn(".subckt reference a y vdd vss", lines)
        self.assertIn("X0 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.56 w=4 l=0.15", lines)
        self.assertIn("X1 y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15", lines)
        self.assertIn("X2 vss y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", lines)
        self.assertIn("X3 vdd y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15", lines)
        self.assertIn("X4 y y y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15", lines)
        self.assertIn("Cw0 y a 2.5e-15", lines)
        self.assertIn("Cw1 y vss 1.5e-15", lines)
        self.assertIn("Cw2 y vdd 3e-15", lines)
        self.assertFalse(any(line.startswith(("X5", "Cw3")) for line in lines))

    def test_an_inverter_without_its_pfet_fails(self):
        with self.assertRaisesRegex(CheckError, "no inverter"):
            self.build(CELL.replace("X0 ckb CK vdd vdd", "X0 ckb gn vdd vdd"))

    def test_a_garbled_capacitor_fails(self):
        with self.assertRaisesRegex(CheckError, "no value"):
            self.build(CELL.replace("Cw2 vdd ckb 3e-15", "Cw2 vdd ckb 3f"))

    def test_a_resistor_on_the_output_fails(self):
        with self.assertRaisesRegex(CheckError, "resistor"):
            self.build(CELL.replace(".ends", "Rw0 ckb ckb__1 10\n.ends"))

    def test_a_missing_subcircuit_fails(self):
        with self.assertRaisesRegex(CheckError, "no subcircuit"):
            reference(CELL, "other", "CK", "ckb", "vdd", "vss")

    def test_a_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory(prefix="reference_") as folder:
            result = subprocess.run([sys.executable, SCRIPT, "--netlist", os.path.join(folder, "missing"),
                                     "--subckt", "cell", "--input", "CK", "--output", "ckb",
                                     "--write", os.path.join(folder, "out.spice")],
                                    capture_output=True, text=True, timeout=60)
            print(f"\n  exit {result.returncode}: {result.stdout.strip()}", flush=True)
            self.assertEqual(result.returncode, 2)
            self.assertIn("ERROR", result.stdout)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.spice")))


if __name__ == "__main__":
    unittest.main(verbosity=2)
