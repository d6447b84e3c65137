# Device stress check tests

import os
import struct
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "device_stress.py")

NETLIST = """* two devices of a switch
.subckt dut a b sup vss
{first}
{second}
Cw0 a vss 1e-15
.ends
"""
NFET = "X0 n1 g1 a vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1\n+ w=1 l=0.15"
PFET = "X1 b g2 sup sup sky130_fd_pr__pfet_01v8 w=2 l=0.15"
DECK = "* bench\nX1 in out vdd 0 dut\n.end\n"
NODES = ["in", "out", "vdd", "x1.n1", "x1.g1", "x1.g2"]


def write_raw(path, rows, binary=False, names=NODES):
    """rows: list of {node: value} at successive times."""
    header = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names) + 1}", f"No. Points: {len(rows)}", "Variables:",
        "\t0\ttime\ttime",
    ] + [f"\t{i + 1}\tv({name})\tvoltage" for i, name in enumerate(names)]
    with open(path, "wb") as stream:
        if binary:
            stream.write(("\n".join(header) + "\nBinary:\n").encode())
            for t, row in enumerate(rows):
                stream.write(struct.pack(f"<{len(names) + 1}d", t * 1e-9, *[row.get(n, 0.0) for n in names]))
        else:
            stream.write(("\n".join(header) + "\nValues:\n").encode())
            for t, row in enumerate(rows):
                values = [f"{t * 1e-9:.9e}"] + [f"{row.get(n, 0.0):.6f}" for n in names]
                stream.write((f" {t}\t" + "\n\t".join(values) + "\n").encode())


class StressCase(unittest.TestCase):

    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory(prefix="device_stress_")
        self.folder = self.temporary.name

    def tearDown(self):
        self.temporary.cleanup()

    def files(self, rows, first=NFET, second=PFET, binary=False, names=NODES):
        netlist = os.path.join(self.folder, "cells.spice")
        deck = os.path.join(self.folder, "run.sp")
        raw = os.path.join(self.folder, "stress.raw")
        with open(netlist, "w") as stream:
            stream.write(NETLIST.format(first=first, second=second))
        with open(deck, "w") as stream:
            stream.write(DECK)
        write_raw(raw, rows, binary, names)
        return netlist, deck, raw

    def run_check(self, netlist, deck, raw, *extra):
        result = subprocess.run([sys.executable, CHECK, "--netlist", netlist, "--deck", deck,
                                 "--raw", raw, *extra], capture_output=True, text=True, timeout=60)
        print(f"\n  exit {result.returncode}: {result.stdout.strip().splitlines()[-1:]}", flush=True)
        return result

    # The nfet's gate-source and gate-drain voltages peak at g1 - in, and the
    # pfet sits at vdd
    def rows(self, peak):
        return [{"in": 0.3, "out": 1.98, "vdd": 1.98, "x1.n1": 0.3, "x1.g1": 1.0, "x1.g2": 1.98},
                {"in": 0.3, "out": 1.98, "vdd": 1.98, "x1.n1": 0.3, "x1.g1": 0.3 + peak, "x1.g2": 1.98},
                {"in": 0.3, "out": 1.98, "vdd": 1.98, "x1.n1": 0.3, "x1.g1": 0.5, "x1.g2": 1.98}]



class DeviceStressTest(StressCase):

    def test_just_past_the_limit_fails(self):
        result = self.run_check(*self.files(self.rows(1.981)), "--limit", "1.98")
        self.assertEqual(result.returncode, 1)
        self.assertIn("max_device_v = 1.981", result.stdout)
        self.assertIn("Vgs", result.stdout)

    def test_just_below_the_limit_passes(self):
        result = self.run_check(*self.files(self.rows(1.979)), "--limit", "1.98")
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("max_device_v = 1.979", result.stdout)

    def test_worst_device_in_both_orders(self):
        # The pfet's drain-source voltage, vdd - out, is the larger one
        rows = [{"in": 0.3, "out": -0.1, "vdd": 1.98, "x1.n1": 0.3, "x1.g1": 1.5, "x1.g2": 1.9}]
        for first, second in ((NFET, PFET), (PFET.replace("X1", "X0"), NFET.replace("X0", "X1"))):
            with self.subTest(first=first.split()[0]):
                result = self.run_check(*self.files(rows, first, second))
                self.assertEqual(result.returncode, 0, result.stdout)
                self.assertIn("max_device_v = 2.08", result.stdout)
                self.assertIn("Vds", result.stdout)

    def test_binary_raw_reads_the_same(self):
        result = self.run_check(*self.files(self.rows(1.75), binary=True))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("max_device_v = 1.75", result.stdout)

    def test_missing_files_fail(self):
        netlist, deck, raw = self.files(self.rows(1.0))
        for index, name in enumerate(("netlist", "deck", "raw")):
            with self.subTest(name):
                paths = [netlist, deck, raw]
                paths[index] = os.path.join(self.folder, "missing")
                result = self.run_check(*paths)
                self.assertEqual(result.returncode, 2)
                self.assertIn("ERROR", result.stdout)

    def test_garbled_raw_fails(self):
        netlist, deck, raw = self.files(self.rows(1.0))
        with open(raw, "rb") as stream:
            good = stream.read()
        for name, data in (("random", os.urandom(2000)), ("truncated", good[:len(good) - 30]),
                           ("not a number", good.replace(b"0.300000", b"0.3x0000", 1))):
            with self.subTest(name):
                with open(raw, "wb") as stream:
                    stream.write(data)
                result = self.run_check(netlist, deck, raw)
                self.assertEqual(result.returncode, 2)
                self.assertIn("ERROR", result.stdout)

    def test_missing_node_fails(self):
        names = [n for n in NODES if n != "x1.g1"]
        result = self.run_check(*self.files(self.rows(1.0), names=names))
        self.assertEqual(result.returncode, 2)
        self.assertIn("no waveform of node x1.g1", result.stdout)

    def test_no_mosfet_fails(self):
        result = self.run_check(*self.files(self.rows(1.0), first="R0 a b 1k", second="C0 a b 1f"))
        self.assertEqual(result.returncode, 2)
        self.assertIn("holds no MOSFET", result.stdout)



# A reference inverter beside the device under test: its two devices peak
# at y - vss and vdd - y, set by the node ref.y of each row
REFERENCE = """* reference
.subckt inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends
"""
REFERENCE_DECK = "* bench\nX1 in out vdd 0 dut\nX2 in ref vdd 0 inv\n.end\n"


class ReferenceTest(StressCase):

    def files(self, rows, **extra):
        netlist, deck, raw = super().files(rows, names=NODES + ["ref"])
        reference = os.path.join(self.folder, "reference.spice")
        with open(reference, "w") as stream:
            stream.write(REFERENCE)
        with open(deck, "w") as stream:
            stream.write(REFERENCE_DECK)
        return netlist, reference, deck, raw

    def run_reference(self, netlist, reference, deck, raw, *extra):
        return self.run_check(netlist, deck, raw, "--netlist", reference, "--reference", "X2", *extra)

    # The device under test peaks at peak on the nfet's Vgs; the reference's
    # node ref sits at high, so its nfet reaches high and its pfet 1.98 - low
    def reference_rows(self, peak, high, low=0.0):
        rows = self.rows(peak)
        rows[0]["ref"] = high
        rows[1]["ref"] = 1.0
        rows[2]["ref"] = low
        return rows

    def test_excess_just_past_the_limit_fails(self):
        result = self.run_reference(*self.files(self.reference_rows(1.992, 1.991)), "--excess-limit", "0")
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("FAIL, excess", result.stdout)
        self.assertIn("reference_v = 1.991", result.stdout)
        self.assertIn("max_excess_v = 0.001", result.stdout)

    def test_excess_just_below_the_limit_passes(self):
        result = self.run_reference(*self.files(self.reference_rows(1.990, 1.991)), "--excess-limit", "0")
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("max_excess_v = -0.001", result.stdout)

    def test_reference_takes_its_larger_device_in_both_orders(self):
        # nfet high against pfet 1.98 - low, each the larger once
        for high, low, expected in ((1.95, 0.1, "1.95"), (1.7, -0.02, "2")):
            with self.subTest(high=high, low=low):
                result = self.run_reference(*self.files(self.reference_rows(1.5, high, low)))
                self.assertEqual(result.returncode, 0, result.stdout)
                self.assertIn(f"reference_v = {expected}", result.stdout)

    def test_peak_and_excess_fail_apart(self):
        result = self.run_reference(*self.files(self.reference_rows(1.985, 1.99)), "--limit", "1.98", "--excess-limit", "0")
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("FAIL, peak", result.stdout)
        self.assertNotIn("FAIL, excess", result.stdout)

    def test_missing_reference_fails(self):
        netlist, reference, deck, raw = self.files(self.reference_rows(1.5, 1.9))
        result = self.run_check(netlist, deck, raw, "--reference", "X2")
        self.assertEqual(result.returncode, 2)
        self.assertIn("no subcircuit inv", result.stdout)

    def test_excess_limit_needs_a_reference(self):
        netlist, reference, deck, raw = self.files(self.reference_rows(1.5, 1.9))
        result = self.run_check(netlist, deck, raw, "--excess-limit", "0")
        self.assertEqual(result.returncode, 2)


if __name__ == "__main__":
    unittest.main(verbosity=2)
