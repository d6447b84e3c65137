# comparator bench tests

import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "comparator.sp")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.MULTILINE)

# A bias that only holds its pins, and an ideal comparator: the sign of
# the input difference less its offset is tracked while phi1 is high and
# copied to the held decision when it falls. The offset moves by shift_one
# or shift_zero after a decision of 1 or 0. The held decision reaches out
# through two delay lines, and
# out is their AND (rise after the longer, fall after the shorter) or their
# OR (the other way round). After each decision a current pulse moves inp
# by kick_up or kick_down, as the decision was up or down.
CELLS = """* ideal cells for the comparator bench tests
.subckt bias vdd vss vstart ntop ncas pcas pcmp1 pcmp2 ncmp1 ncmp2
R1 pcmp1 vss 1meg
R2 pcmp2 vss 1meg
.ends
.subckt comparator vdd vss inp inn phi1 ibn out
Btrack 0 track I = 1e-12 / 20e-12 * (v(phi1) > {vdd / 2} ? 1 : 0) * ((v(inp) - v(inn) > {offset} + (v(held) > 0.5 ? {shift_one} : {shift_zero}) ? 1 : 0) - v(track))
Ctrack track 0 1p
Bhold 0 held I = 1e-12 / 20e-12 * (v(phi1) > {vdd / 2} ? 0 : 1) * (v(track) - v(held))
Cheld held 0 1p
Bbuffer buffer 0 V = v(held)
Tfirst buffer 0 first 0 z0 = 50 td = {delay_one}
Rfirst first 0 50
Tsecond buffer 0 second 0 z0 = 50 td = {delay_two}
Rsecond second 0 50
Bout out 0 V = {vdd} * ({joint} ? (v(first) > 0.5 && v(second) > 0.5 ? 1 : 0) : (v(first) > 0.5 || v(second) > 0.5 ? 1 : 0))
Vwindow window 0 pulse(0 1 {146.25n + 0.5n} 0.1n 0.1n 1n 312.5n)
Bkick 0 inp I = 50f / 1.1n * v(window) * (v(held) > 0.5 ? {kick_up} : {kick_down})
.ends
"""


def run(offset, delay_one, delay_two, joint, kick_up, kick_down, shift_one=0, shift_zero=0):
    """Runs the deck on the ideal cells; returns the log and its figures."""
    folder = tempfile.mkdtemp(prefix="comparator_bench_")
    try:
        with open(DECK) as source:
            lines = source.read().splitlines()
        params = (f".param vdd = 1.8 offset = {offset} delay_one = {delay_one} delay_two = {delay_two}"
                  f" joint = {joint} kick_up = {kick_up} kick_down = {kick_down}"
                  f" shift_one = {shift_one} shift_zero = {shift_zero}")
        with open(os.path.join(folder, "run.sp"), "w") as deck:
            deck.write("\n".join([lines[0], params, CELLS] + lines[1:]) + "\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
        log = result.stdout + result.stderr
        return log, {name: float(value) for name, value in FIGURE.findall(log) if re.match(r"^[-+0-9.eE]+$", value)}
    finally:
        shutil.rmtree(folder)


class ComparatorBenchTest(unittest.TestCase):

    def check(self, offset, delay_one, delay_two, joint, kick_up, kick_down, delay, kick):
        log, figures = run(offset, delay_one, delay_two, joint, kick_up, kick_down)
        print(f"\n  offset {offset * 1e3:g} mV, delays {delay_one * 1e9:g} and {delay_two * 1e9:g} ns, "
              f"kicks {kick_up * 1e3:g} and {kick_down * 1e3:g} mV: {figures}", flush=True)
        self.assertNotIn("Error", log)
        self.assertAlmostEqual(figures["offset_mv"], offset * 1e3, delta=0.05)
        self.assertAlmostEqual(figures["delay_ns"], delay * 1e9, delta=0.1)
        self.assertAlmostEqual(figures["kickback_mv"], kick * 1e3, delta=0.1)

    def test_slower_rise_and_larger_kick_up(self):
        self.check(3.3e-3, 2e-9, 1e-9, 1, 4e-3, 1e-3, 2e-9, 4e-3)

    def test_slower_fall_and_larger_kick_down(self):
        self.check(-7.1e-3, 1e-9, 2.5e-9, 0, 1e-3, 3e-3, 2.5e-9, 3e-3)

    def test_an_offset_just_inside_the_search_is_found(self):
        log, figures = run(51.1e-3, 1e-9, 1e-9, 1, 0, 0)
        print(f"\n  offset 51.1 mV: {figures}", flush=True)
        self.assertNotIn("Error", log)
        self.assertAlmostEqual(figures["offset_mv"], 51.1, delta=0.05)

    def test_an_offset_just_past_the_search_fails(self):
        log, figures = run(51.2e-3, 1e-9, 1e-9, 1, 0, 0)
        print(f"\n  offset 51.2 mV: {figures}", flush=True)
        self.assertNotIn("offset_mv", figures)
        self.assertRegex(log, r"measure\s+beyond")

    def hysteresis(self, shift_one, shift_zero):
        log, figures = run(1.3e-3, 1e-9, 1e-9, 1, 0, 0, shift_one, shift_zero)
        print(f"\n  offset 1.3 mV, moved by {shift_one * 1e3:g} mV after a 1 and {shift_zero * 1e3:g} mV after a 0: {figures}",
              flush=True)
        return log, figures

    def test_a_lower_offset_after_a_one(self):
        log, figures = self.hysteresis(-0.6e-3, 0.4e-3)
        self.assertNotIn("Error", log)
        self.assertAlmostEqual(figures["hysteresis_mv"], -1.0, delta=0.05)

    def test_a_higher_offset_after_a_one(self):
        log, figures = self.hysteresis(0.7e-3, -0.2e-3)
        self.assertNotIn("Error", log)
        self.assertAlmostEqual(figures["hysteresis_mv"], 0.9, delta=0.05)

    def test_a_hysteresis_past_the_reach_fails(self):
        log, figures = self.hysteresis(-2.0e-3, 2.0e-3)
        self.assertNotIn("hysteresis_mv", figures)
        self.assertRegex(log, r"measure\s+unreached")

    def test_an_output_that_never_toggles_fails(self):
        log, figures = run(80e-3, 1e-9, 1e-9, 1, 0, 0)
        print(f"\n  output stuck low: {figures}", flush=True)
        self.assertNotIn("offset_mv", figures)
        self.assertNotIn("delay_ns", figures)
        self.assertRegex(log, r"measure\s+toggled")


if __name__ == "__main__":
    unittest.main()
