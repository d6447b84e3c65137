# estimator_trips post script tests

import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from estimator_trips import TripError, figures, main, parse  # noqa: E402

VDD = 1.8


def search_lines(search, target, point, halvings=6, window=0.1):
    """Trial lines of a bisection whose comparator trips at point."""
    lines = []
    low, high = target - window, target + window
    for _ in range(halvings):
        total = (low + high) / 2
        y = total / 2
        above = total > point
        if target > 0:
            over, under = (VDD if above else 0.0), 0.0
        else:
            over, under = 0.0, (0.0 if above else VDD)
        lines.append(f"trial {search} {target} {total:.9f} {y:.9f} {total - y:.9f} {over} {under} {VDD}")
        if above:
            high = total
        else:
            low = total
    return lines


def run(over_points, under_points):
    lines = []
    for k, point in enumerate(over_points):
        lines += search_lines(k, 0.5, point)
    for k, point in enumerate(under_points):
        lines += search_lines(len(over_points) + k, -0.5, point)
    return figures(parse(lines))[0]


class WorstTest(unittest.TestCase):

    def test_worse_threshold_sets_the_figure_in_either_order(self):
        over_worse = run([0.530, 0.505], [-0.510, -0.502])
        under_worse = run([0.510, 0.502], [-0.530, -0.505])
        self.assertAlmostEqual(over_worse["threshold_error_mv"], 30.0, delta=2.0)
        self.assertAlmostEqual(under_worse["threshold_error_mv"], 30.0, delta=2.0)
        self.assertAlmostEqual(over_worse["over_error_mv"], 30.0, delta=2.0)
        self.assertAlmostEqual(under_worse["under_error_mv"], -30.0, delta=2.0)

    def test_worse_split_sets_the_threshold_in_either_order(self):
        first = run([0.470, 0.510], [-0.5, -0.5])
        second = run([0.510, 0.470], [-0.5, -0.5])
        self.assertAlmostEqual(first["over_error_mv"], -30.0, delta=2.0)
        self.assertAlmostEqual(second["over_error_mv"], -30.0, delta=2.0)

    def test_under_threshold_trips_below(self):
        values = run([0.5], [-0.520])
        self.assertAlmostEqual(values["under_error_mv"], -20.0, delta=2.0)


class RefusalTest(unittest.TestCase):

    def test_missing_file_fails(self):
        saved = sys.argv
        try:
            with tempfile.TemporaryDirectory() as folder:
                sys.argv = ["estimator_trips.py", folder]
                self.assertEqual(main(), 1)
        finally:
            sys.argv = saved

    def test_garbled_line_fails(self):
        lines = search_lines(0, 0.5, 0.5) + search_lines(1, -0.5, -0.5)
        for bad in ("trial 0 0.5 0.5 0.25", "trial 0 0.5 0.5 0.25 0.25 x 0 1.8", "tral 0 0.5 0.5 0.25 0.25 0 0 1.8",
                    "trial 0 0.5 0.5 0.25 0.25 nan 0 1.8"):
            with self.assertRaises(TripError):
                parse(lines + [bad])

    def test_empty_input_fails(self):
        with self.assertRaisesRegex(TripError, "no trials"):
            parse([])

    def test_sum_that_is_not_y_plus_x_fails(self):
        with self.assertRaisesRegex(TripError, "is not the sum"):
            parse(["trial 0 0.5 0.5 0.25 0.3 0 0 1.8"])

    def test_level_just_inside_the_undecided_band_fails(self):
        parse([f"trial 0 0.5 0.5 0.25 0.25 {0.2 * VDD - 0.001} 0 {VDD}"])
        with self.assertRaisesRegex(TripError, "no logic level"):
            parse([f"trial 0 0.5 0.5 0.25 0.25 {0.2 * VDD + 0.001} 0 {VDD}"])
        with self.assertRaisesRegex(TripError, "no logic level"):
            parse([f"trial 0 0.5 0.5 0.25 0.25 {VDD} {0.8 * VDD - 0.001} {VDD}"])

    def test_trip_outside_the_window_fails(self):
        lines = search_lines(0, 0.5, 0.65) + search_lines(1, -0.5, -0.5)
        with self.assertRaisesRegex(TripError, "outside the window"):
            figures(parse(lines))

    def test_bracket_just_past_the_resolution_fails(self):
        under = search_lines(1, -0.5, -0.5)
        for width, passes in ((0.00399, True), (0.00401, False)):
            lines = [
                f"trial 0 0.5 0.5 0.25 0.25 0 0 {VDD}",
                f"trial 0 0.5 {0.5 + width} 0.25 {0.25 + width} {VDD} 0 {VDD}",
            ] + under
            if passes:
                figures(parse(lines))
            else:
                with self.assertRaisesRegex(TripError, "wider than"):
                    figures(parse(lines))

    def test_decisions_that_are_not_monotonic_fail(self):
        lines = [
            f"trial 0 0.5 0.50 0.25 0.25 {VDD} 0 {VDD}",
            f"trial 0 0.5 0.52 0.26 0.26 0 0 {VDD}",
        ] + search_lines(1, -0.5, -0.5)
        with self.assertRaisesRegex(TripError, "not monotonic"):
            figures(parse(lines))

    def test_missing_threshold_fails(self):
        with self.assertRaisesRegex(TripError, "no search of the under threshold"):
            figures(parse(search_lines(0, 0.5, 0.5)))


if __name__ == "__main__":
    unittest.main()
