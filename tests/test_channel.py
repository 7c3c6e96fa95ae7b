"""Tests of the channel bench's measurement code (benches/channel.py) on
waveforms with a known answer (design review R22)."""
import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import channel  # noqa: E402

VH = 0.6          # vddd / 2 at typ
VS = 0.700        # the settled baseline
DT = 1e-6


def waveform(t_done=1.35e-3, v0=0.760, tau=40e-6, t_end=2.1e-3, glitch=None, done_lvl=1.2):
    """vout settling exponentially from v0 to VS after t_done; done rises at
    t_done. glitch = (t, dv, width) adds a pulse."""
    rows = []
    n = int(round(t_end / DT))
    for k in range(n + 1):
        t = k * DT
        vo = v0 if t < t_done else VS + (v0 - VS) * math.exp(-(t - t_done) / tau)
        if glitch and glitch[0] <= t < glitch[0] + glitch[2]:
            vo += glitch[1]
        rows.append((t, vo, done_lvl if t >= t_done else 0.0))
    return rows


def expected(t_done=1.35e-3, v0=0.760, tau=40e-6, window=5e-3):
    return t_done + tau * math.log(abs(v0 - VS) / window)


class CalTime(unittest.TestCase):
    def test_known_settling(self):
        ct = channel.cal_time(waveform(), VS, VH)
        self.assertAlmostEqual(ct, expected(), delta=2 * DT)

    def test_window_factor_of_two_moves_it(self):
        a = channel.cal_time(waveform(), VS, VH, window=5e-3)
        b = channel.cal_time(waveform(), VS, VH, window=2.5e-3)
        self.assertAlmostEqual(b - a, 40e-6 * math.log(2), delta=2 * DT)

    def test_settling_from_below(self):
        ct = channel.cal_time(waveform(v0=0.640), VS, VH)
        self.assertAlmostEqual(ct, expected(v0=0.640), delta=2 * DT)

    def test_vout_settled_before_done_counts_from_done(self):
        rows = waveform(v0=VS + 1e-3)
        self.assertAlmostEqual(channel.cal_time(rows, VS, VH), 1.35e-3, delta=2 * DT)

    def test_done_low_never_counts(self):
        rows = waveform(done_lvl=0.0)
        self.assertIsNone(channel.cal_time(rows, VS, VH))

    def test_a_later_excursion_restarts_it(self):
        rows = waveform(glitch=(1.8e-3, 8e-3, 20e-6))
        self.assertAlmostEqual(channel.cal_time(rows, VS, VH), 1.82e-3, delta=2 * DT)

    def test_an_excursion_after_the_stimulus_is_ignored(self):
        rows = waveform(glitch=(2.05e-3, 8e-3, 20e-6))
        self.assertAlmostEqual(channel.cal_time(rows, VS, VH), expected(), delta=2 * DT)

    def test_never_settles(self):
        rows = waveform(tau=5e-3)
        self.assertIsNone(channel.cal_time(rows, VS, VH))


class Others(unittest.TestCase):
    def test_value_at_done(self):
        rows = waveform()
        self.assertAlmostEqual(channel.value_at(rows, 1.35e-3), VS + 0.060, delta=1e-4)
        self.assertAlmostEqual(channel.value_at(rows, 1.35e-3 + 40e-6), VS + 0.060 / math.e, delta=2e-4)

    def test_code_bit_order(self):
        self.assertEqual(channel.code_of([1.2, 0, 0, 0, 0, 0, 0, 0], VH), 1)
        self.assertEqual(channel.code_of([0, 0, 0, 0, 0, 0, 0, 1.2], VH), 128)
        self.assertEqual(channel.code_of([1.2, 1.2, 1.2, 0, 1.2, 0, 1.2, 0], VH), 87)

    def test_raw_parses_last_line(self):
        text = "raw_x = 1\nraw_x = 2 3\n"
        self.assertEqual(channel.raw(text, "raw_x", "log"), [2.0, 3.0])
        with self.assertRaises(SystemExit):
            channel.raw("nothing\n", "raw_x", "log")
        with self.assertRaises(SystemExit):
            channel.raw("raw_x = 1 two\n", "raw_x", "log")


class Replay(unittest.TestCase):
    def test_levels_and_times(self):
        pwl = channel.replay_pwl([(1e-3, 1.03e-3, 1.2), (1.06e-3, 1.09e-3, 1e-6)], 1.2)
        pts = [float(x) for x in pwl[4:-1].split()]
        pairs = list(zip(pts[0::2], pts[1::2]))
        self.assertEqual(pairs[0], (0.0, 0.0))
        # the first decision (1) held from 1 us after clk_cmp rises to 1 us after it falls
        self.assertIn((1.00101e-3, 1.2), pairs)
        self.assertIn((1.031e-3, 1.2), pairs)
        self.assertIn((1.03101e-3, 0.0), pairs)
        # the second decision (0) stays 0
        self.assertTrue(all(v == 0.0 for t, v in pairs if t > 1.04e-3))

    def test_threshold_is_half_vddd(self):
        hi = channel.replay_pwl([(1e-3, 1.03e-3, 0.56)], 1.08)
        lo = channel.replay_pwl([(1e-3, 1.03e-3, 0.52)], 1.08)
        self.assertIn(" 1.08", hi)
        self.assertNotIn(" 1.08", lo)

    def test_out_of_order_fails(self):
        with self.assertRaises(SystemExit):
            channel.replay_pwl([(1.06e-3, 1.09e-3, 1.2), (1e-3, 1.03e-3, 1.2)], 1.2)


class Edits(unittest.TestCase):
    def test_fsm_replay_replaces_the_stuck_source_once(self):
        text = "* t\nvcmp cmp 0 0\nx1 a b\n"
        self.assertEqual(channel.fsm_replay(text, "vcmp cmp 0 pwl(0 0)"), "* t\nvcmp cmp 0 pwl(0 0)\nx1 a b\n")
        with self.assertRaises(SystemExit):
            channel.fsm_replay("* t\nx1 a b\n", "vcmp cmp 0 pwl(0 0)")
        with self.assertRaises(SystemExit):
            channel.fsm_replay(text + "vcmp cmp 0 0\n", "vcmp cmp 0 pwl(0 0)")


def wake_rows(t_fall=0.656e-3, final=0.7756, e0=-0.05, tau=60e-6, nk=2, vrst=1.2, dt=DT):
    """rst_pr high until t_fall then low; receptor k's vfb approaching
    final + k*1e-3 from e0 below it with time constant tau from 0.1 ms."""
    rows = []
    n = int(round(0.9e-3 / dt))
    for i in range(n + 1):
        t = i * dt
        rp = vrst if t < t_fall else 0.0
        e = e0 * math.exp(-max(t - 0.1e-3, 0) / tau)
        rows.append(tuple([t, rp] + [final + k * 1e-3 + e for k in range(nk)]))
    return rows


class WakeVfb(unittest.TestCase):
    def test_fall_time_interpolates(self):
        rows = [(0.0, 1.2), (1e-3, 1.2), (1.1e-3, 0.0), (2e-3, 0.0)]
        self.assertAlmostEqual(channel.fall_time(rows, 0.6), 1.05e-3, delta=1e-12)
        # a fall before en does not count
        rows = [(0.0, 1.2), (0.05e-3, 0.0), (0.08e-3, 1.2), (1e-3, 1.2), (1.1e-3, 0.0)]
        self.assertAlmostEqual(channel.fall_time(rows, 0.6), 1.05e-3, delta=1e-12)

    def test_no_fall(self):
        self.assertIsNone(channel.fall_time([(0.0, 1.2), (1e-3, 1.2)], 0.6))
        self.assertIsNone(channel.fall_time([(0.0, 0.0), (1e-3, 0.0)], 0.6))

    def test_interp(self):
        rows = [(0.0, 1.0), (1.0, 3.0), (2.0, 2.0)]
        self.assertAlmostEqual(channel.interp(rows, 0.25, 1), 1.5)
        self.assertAlmostEqual(channel.interp(rows, 1.5, 1), 2.5)
        with self.assertRaises(SystemExit):
            channel.interp(rows, 2.5, 1)
        with self.assertRaises(SystemExit):
            channel.interp(rows, -0.1, 1)

    def test_known_error_at_the_fall(self):
        tf = 0.656e-3
        rows = wake_rows(t_fall=tf)
        t_fall = channel.fall_time(rows, VH)
        self.assertAlmostEqual(t_fall, tf, delta=DT)
        wv = channel.wake_vfb(rows, t_fall, [0.7756, 0.7766])
        e = -0.05 * math.exp(-(t_fall - 0.1e-3) / 60e-6)
        de = e * (1 - math.exp(channel.CYCLE / 60e-6))
        for k, (v, err, dv) in enumerate(wv):
            self.assertAlmostEqual(v, 0.7756 + k * 1e-3 + e, delta=1e-9)
            self.assertAlmostEqual(err, e, delta=1e-9)
            self.assertAlmostEqual(dv, de, delta=1e-9)
        # an error of 0.1 mV against a final value 0.1 mV off
        wv = channel.wake_vfb(rows, t_fall, [0.7756 + 1e-4, 0.7766])
        self.assertAlmostEqual(wv[0][1], e - 1e-4, delta=1e-9)

    def test_no_finals(self):
        rows = wake_rows()
        wv = channel.wake_vfb(rows, channel.fall_time(rows, VH))
        self.assertIsNone(wv[0][1])

    def test_wrong_number_of_finals_fails(self):
        rows = wake_rows()
        with self.assertRaises(SystemExit):
            channel.wake_vfb(rows, channel.fall_time(rows, VH), [0.7756])

    def test_fall_too_early_for_a_cycle_before_fails(self):
        rows = wake_rows(t_fall=0.11e-3)
        with self.assertRaises(SystemExit):
            channel.wake_vfb([r for r in rows if r[0] >= 0.1e-3], 0.11e-3, [0.7756, 0.7766])

    def test_largest_keeps_the_sign(self):
        self.assertEqual(channel.largest([1e-5, -3e-5, 2e-5]), -3e-5)
        self.assertEqual(channel.largest([1e-5, 3e-5, -2e-5]), 3e-5)

    def test_read_dat_of_nine_vectors(self):
        line = " ".join("%g %g" % (1e-6, v) for v in [1.2] + [0.77] * 8) + "\n"
        f = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        f.write(line)
        f.close()
        self.assertEqual(channel.read_dat(f.name, 9), [tuple([1e-6, 1.2] + [0.77] * 8)])
        with self.assertRaises(SystemExit):
            channel.read_dat(f.name, 3)


class ReadDat(unittest.TestCase):
    def write(self, text):
        f = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        f.write(text)
        f.close()
        return f.name

    def test_good(self):
        p = self.write(" 0.0 0.7 0.0 0.0 0.0 0.69\n 1e-6 0.71 1e-6 1.2 1e-6 0.69\n")
        self.assertEqual(channel.read_dat(p), [(0.0, 0.7, 0.0, 0.69), (1e-6, 0.71, 1.2, 0.69)])
        p = self.write(" 0.0 0.7\n 1e-6 0.71\n")
        self.assertEqual(channel.read_dat(p, 1), [(0.0, 0.7), (1e-6, 0.71)])
        with self.assertRaises(SystemExit):
            channel.read_dat(p, 3)

    def test_garbled_line_fails(self):
        with self.assertRaises(SystemExit):
            channel.read_dat(self.write(" 0.0 0.7 0.0 0.0 0.0 0.69\n 1e-6 0.71 1e-6\n"))
        with self.assertRaises(SystemExit):
            channel.read_dat(self.write(" 0.0 0.7 0.0 nan? 0.0 0.69\n"))

    def test_empty_fails(self):
        with self.assertRaises(SystemExit):
            channel.read_dat(self.write(""))

    def test_missing_fails(self):
        with self.assertRaises(OSError):
            channel.read_dat("/nonexistent/channel.dat")


if __name__ == "__main__":
    unittest.main()
