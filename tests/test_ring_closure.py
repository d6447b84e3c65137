# Ring closure check tests

import os
import random
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "ring_closure.py")
GENERATOR = os.path.join(ROOT, "tests", "cases", "ring_cases.py")


class RingClosureTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.temporary = tempfile.TemporaryDirectory(prefix="ring_cases_")
        cls.folder = cls.temporary.name
        print(f"\ngenerating ring cases in {cls.folder}", flush=True)
        subprocess.run([sys.executable, GENERATOR, cls.folder], check=True,
                       capture_output=True, timeout=120)

    @classmethod
    def tearDownClass(cls):
        cls.temporary.cleanup()

    def path(self, name):
        return os.path.join(self.folder, name + ".gds")

    def run_check(self, *arguments):
        result = subprocess.run([sys.executable, CHECK, *arguments],
                                capture_output=True, text=True, timeout=120)
        last = result.stdout.strip().splitlines()[-1:] or ["(no output)"]
        print(f"\n  exit {result.returncode}: {last[0]}", flush=True)
        return result

    def assert_passes(self, result, counts):
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn(f": {counts}, PASS", result.stdout)
        self.assertNotIn("FAIL", result.stdout)

    def assert_fails(self, result, *messages):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("FAIL", result.stdout)
        self.assertNotIn("PASS", result.stdout)
        for message in messages:
            self.assertIn(message, result.stdout)

    # Passing layouts
    def test_closed_ring_passes(self):
        self.assert_passes(self.run_check(self.path("closed")),
                           "1 gate, 1 enclosed, 1 ring")

    def test_pfet_in_ntap_ring_passes(self):
        self.assert_passes(self.run_check(self.path("pfet_in_ntap")),
                           "1 gate, 1 enclosed, 1 ring")

    def test_gate_in_subcell_passes(self):
        self.assert_passes(self.run_check(self.path("hierarchy")),
                           "1 gate, 1 enclosed, 1 ring")

    # Open or missing rings
    def test_one_grid_gap_fails(self):
        self.assert_fails(self.run_check(self.path("gap")),
                          "nfet gate at (0.500, 0.210) um",
                          "p-tap ring with a gap")

    def test_corner_touch_fails(self):
        self.assert_fails(self.run_check(self.path("corner")),
                          "nfet gate at (0.500, 0.210) um",
                          "p-tap ring with a gap")

    def test_no_ring_fails(self):
        self.assert_fails(self.run_check(self.path("no_ring")),
                          "nfet gate at (0.500, 0.210) um")

    def test_ntap_ring_around_nfet_fails(self):
        self.assert_fails(self.run_check(self.path("nfet_in_ntap")),
                          "nfet gate at (0.500, 0.210) um")

    def test_ptap_ring_around_pfet_fails(self):
        self.assert_fails(self.run_check(self.path("pfet_in_ptap")),
                          "pfet gate at (0.500, 0.210) um")

    def test_one_of_two_gates_enclosed_fails(self):
        for name in ("enclosed_first", "enclosed_second"):
            with self.subTest(name):
                result = self.run_check(self.path(name))
                self.assert_fails(result, "2 gates, 1 enclosed",
                                  "nfet gate at (3.500, 0.210) um")
                self.assertNotIn("(0.500, 0.210)", result.stdout)

    def test_one_failing_file_fails_the_run(self):
        result = self.run_check(self.path("closed"), self.path("gap"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("closed: 1 gate, 1 enclosed, 1 ring, PASS", result.stdout)

    # Gate count
    def test_no_gates_fails_by_default(self):
        self.assert_fails(self.run_check(self.path("ring_only")), "0 gates")

    def test_no_gates_fails_with_min_gates_1(self):
        self.assert_fails(self.run_check("--min-gates", "1", self.path("ring_only")),
                          "0 gates")

    def test_no_gates_passes_with_min_gates_0(self):
        self.assert_passes(self.run_check("--min-gates", "0", self.path("ring_only")),
                           "0 gates, 0 enclosed, 1 ring")

    def test_fewer_gates_than_min_gates_fails(self):
        self.assert_fails(self.run_check("--min-gates", "2", self.path("closed")),
                          "1 gate found, --min-gates is 2")

    # Bad input
    def test_missing_file_fails(self):
        self.assert_fails(self.run_check(self.path("missing")), "no such file")

    def test_random_bytes_fail(self):
        path = os.path.join(self.folder, "random.gds")
        with open(path, "wb") as stream:
            stream.write(random.Random(130).randbytes(4096))
        self.assert_fails(self.run_check(path), "cannot read layout")

    def test_truncated_gds_fails(self):
        with open(self.path("closed"), "rb") as stream:
            data = stream.read()

        # Cut in the middle, and drop only the final ENDLIB record
        for length in (len(data) // 2, len(data) - 4):
            with self.subTest(length=length):
                path = os.path.join(self.folder, f"truncated_{length}.gds")
                with open(path, "wb") as stream:
                    stream.write(data[:length])
                self.assert_fails(self.run_check(path), "cannot read layout")

    def test_empty_file_fails(self):
        path = os.path.join(self.folder, "empty.gds")
        open(path, "wb").close()
        self.assert_fails(self.run_check(path), "cannot read layout")

    def test_two_top_cells_fail(self):
        self.assert_fails(self.run_check(self.path("two_tops")), "2 top cells")


class SampleCellTest(unittest.TestCase):

    # Hand count: mos_n4 is drawn with four fingers, each gate inside its one p-tap ring
    def test_mos_n4_hand_count(self):
        path = os.path.join(ROOT, "build", "gds", "mos_n4.gds")
        print(f"\n  ring closure on {path}, hand count 4 gates", flush=True)
        self.assertTrue(os.path.isfile(path), f"{path} is not built; run make layouts")
        result = subprocess.run([sys.executable, CHECK, path],
                                capture_output=True, text=True, timeout=120)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("mos_n4: 4 gates, 4 enclosed, 1 ring, PASS", result.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
