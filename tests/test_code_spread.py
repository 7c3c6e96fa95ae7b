"""Tests of the flicker trim bench's spread (benches/code_spread.py) on logs
with a known answer; a missing or garbled input must fail."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import code_spread  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "code_spread.py")
NOISE = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 812\n"


def sine(p):
    try:
        return "%.6e" % math.sin(math.radians(float(p)))
    except ValueError:
        return "0"


def log(pairs, extra="", sines=None):
    """A run's log: each phase's code and the flicker's sine at its release
    (sin(phase) unless sines gives one)."""
    sines = sines or {}
    return NOISE + "".join("code_ph%s = %s\n%sflicker_sin_ph%s = %s\n" % (p, c, NOISE, p, sines.get(p, sine(p)))
                           for p, c in pairs) + extra


def run(text=None, env_dir=None):
    """The script as signoff runs it: its figures and exit status."""
    with tempfile.TemporaryDirectory() as d:
        if text is not None:
            with open(os.path.join(d, "run.log"), "w") as f:
                f.write(text)
        env = dict(os.environ, SIGNOFF_DIR=env_dir or d)
        r = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
        return r.returncode, r.stdout


class Spread(unittest.TestCase):
    def test_known_spread(self):
        c = code_spread.codes(log([(0, 125), (90, 127), (180, 124), (270, 126)]))
        self.assertEqual(code_spread.spread(c), (3, 124, 127))

    def test_equal_codes_give_zero(self):
        c = code_spread.codes(log([(0, 128), (90, 128), (180, 128), (270, 128)]))
        self.assertEqual(code_spread.spread(c)[0], 0)

    def test_eight_phases_and_float_format(self):
        pairs = [(45 * k, "1.250000e+02") for k in range(8)]
        pairs[3] = (135, "1.230000e+02")
        c = code_spread.codes(log(pairs))
        self.assertEqual(code_spread.spread(c), (2, 123, 125))

    def test_script_prints_the_figures(self):
        rc, out = run(log([(0, 125), (90, 127), (180, 124), (270, 126)]))
        self.assertEqual(rc, 0)
        self.assertIn("code_spread_lsb = 3\n", out)
        self.assertIn("code_min = 124\n", out)
        self.assertIn("code_max = 127\n", out)

    def test_largest_gap(self):
        self.assertEqual(code_spread.largest_gap([0, 90, 180, 270]), 90)
        self.assertEqual(code_spread.largest_gap([10, 20, 300]), 280)


class BadInput(unittest.TestCase):
    def test_missing_log_fails(self):
        rc, out = run(None)
        self.assertNotEqual(rc, 0)
        self.assertNotIn("code_spread_lsb", out)

    def test_no_codes_fails(self):
        rc, out = run(NOISE)
        self.assertNotEqual(rc, 0)
        self.assertNotIn("code_spread_lsb", out)

    def test_missing_phase_fails(self):
        # three phases leave a 180 degree gap
        rc, out = run(log([(0, 125), (90, 127), (180, 124)]))
        self.assertNotEqual(rc, 0)
        self.assertNotIn("code_spread_lsb", out)

    def test_two_phases_fail(self):
        with self.assertRaises(SystemExit):
            code_spread.spread(code_spread.codes(log([(90, 125), (270, 125)])))

    def test_garbled_code_fails(self):
        for bad in ("nan", "12x", "", "125.5", "256", "-1"):
            with self.subTest(bad=bad):
                rc, out = run(log([(0, 125), (90, bad), (180, 124), (270, 126)]))
                self.assertNotEqual(rc, 0)
                self.assertNotIn("code_spread_lsb", out)

    def test_garbled_phase_fails(self):
        with self.assertRaises(SystemExit):
            code_spread.codes(log([(0, 125), ("9o", 127), (180, 124), (270, 126)]))

    def test_phase_that_did_not_take_fails(self):
        # every release at the same phase: the sines do not follow the phases
        rc, out = run(log([(0, 125), (90, 127), (180, 124), (270, 126)], sines={90: "0.0"}))
        self.assertNotEqual(rc, 0)
        self.assertNotIn("code_spread_lsb", out)

    def test_missing_sine_fails(self):
        text = log([(0, 125), (90, 127), (180, 124), (270, 126)]).replace("flicker_sin_ph180", "x")
        rc, out = run(text)
        self.assertNotEqual(rc, 0)
        self.assertNotIn("code_spread_lsb", out)

    def test_garbled_sine_fails(self):
        rc, out = run(log([(0, 125), (90, 127), (180, 124), (270, 126)], sines={270: "-l.0"}))
        self.assertNotEqual(rc, 0)
        self.assertNotIn("code_spread_lsb", out)

    def test_repeated_phase_fails(self):
        with self.assertRaises(SystemExit):
            code_spread.codes(log([(0, 125), (90, 127), (180, 124), (270, 126), (360, 125)]))


if __name__ == "__main__":
    unittest.main()
