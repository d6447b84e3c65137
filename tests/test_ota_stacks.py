# ota_stacks study tests

import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "study"))
from ota_stacks import StudyError, figures, read_sizes, servo_drop, stack_drop  # noqa: E402

LEVELS = [-0.51, -0.5, -0.49, -0.01, 0, 0.01, 0.49, 0.5, 0.51]


def servo(low_gain, centre_gain, high_gain):
    """Outputs and inputs of a servo run whose pairs have the given gains."""
    gains = [low_gain, low_gain, 1000.0, centre_gain, centre_gain, 1000.0, high_gain, high_gain]
    inputs = [0.0]
    for k, gain in enumerate(gains):
        inputs.append(inputs[-1] + (LEVELS[k + 1] - LEVELS[k]) / gain)
    return LEVELS, LEVELS, inputs


class StackDropTest(unittest.TestCase):

    def test_flat_and_linear_sides_drop_nothing(self):
        self.assertAlmostEqual(stack_drop(20e6, 20e6, 20e6), 0.0)
        self.assertAlmostEqual(stack_drop(18e6, 20e6, 22e6), 0.0)

    def test_a_bowed_side_drops(self):
        self.assertAlmostEqual(stack_drop(19e6, 20e6, 17e6), 10.0)

    def test_a_resistance_that_is_not_positive_fails(self):
        for values in ((0.0, 1.0, 1.0), (1.0, -1.0, 1.0), (1.0, 1.0, -2.0)):
            with self.assertRaises(StudyError):
                stack_drop(*values)


class ServoDropTest(unittest.TestCase):

    def test_worse_edge_sets_the_drop_in_either_order(self):
        _, drop_low = servo_drop(*servo(900.0, 1000.0, 950.0))
        _, drop_high = servo_drop(*servo(950.0, 1000.0, 900.0))
        self.assertAlmostEqual(drop_low, 10.0, places=6)
        self.assertAlmostEqual(drop_high, 10.0, places=6)

    def test_least_gain_in_db(self):
        gain_min, _ = servo_drop(*servo(562.0, 1000.0, 600.0))
        self.assertAlmostEqual(gain_min, 54.995, places=2)

    def test_just_past_two_percent(self):
        _, drop = servo_drop(*servo(979.0, 1000.0, 990.0))
        self.assertGreater(drop, 2.0)
        _, drop = servo_drop(*servo(981.0, 1000.0, 990.0))
        self.assertLess(drop, 2.0)

    def test_missing_pair_or_flat_input_fails(self):
        levels, outputs, inputs = servo(900.0, 1000.0, 900.0)
        with self.assertRaisesRegex(StudyError, "no level pair"):
            servo_drop(levels[:-1], outputs[:-1], inputs[:-1])
        inputs = list(inputs)
        inputs[4] = inputs[3]
        with self.assertRaisesRegex(StudyError, "no input change"):
            servo_drop(levels, outputs, inputs)
        with self.assertRaisesRegex(StudyError, "equal lists"):
            servo_drop(levels, outputs[:-1], inputs)


class InputTest(unittest.TestCase):

    def test_figures_missing_or_garbled_fail(self):
        self.assertEqual(figures("tail = 0.52\n", ["tail"]), {"tail": 0.52})
        with self.assertRaisesRegex(StudyError, "printed no cmfb"):
            figures("tail = 0.52\n", ["tail", "cmfb"])
        with self.assertRaisesRegex(StudyError, "not a number"):
            figures("tail = 0.5x2\n", ["tail"])

    def test_sizing_missing_or_short_fails(self):
        with self.assertRaisesRegex(StudyError, "cannot read"):
            read_sizes("/nonexistent/sizing.tcl")
        with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as stream:
            stream.write("array set ota {wp 4.0}\narray set bias_branches {ntop 3}\n")
        try:
            with self.assertRaisesRegex(StudyError, "has no ota"):
                read_sizes(stream.name)
        finally:
            os.unlink(stream.name)

    def test_project_sizing_reads(self):
        sizes, copies = read_sizes(os.path.join(ROOT, "sizing", "integrator.tcl"))
        self.assertIn("lpc", sizes)
        self.assertIn("ntop", copies)


if __name__ == "__main__":
    unittest.main(verbosity=2)
