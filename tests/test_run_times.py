"""Tests of scripts/run_times.py on run folders with known times (design review R22)."""
import io
import json
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import run_times  # noqa: E402


def make_run(spec, bench, run, seconds, kind="deck", log=True):
    d = os.path.join(spec, bench, run)
    os.makedirs(d)
    inp = os.path.join(d, "run.sp" if kind == "deck" else "header.spice")
    open(inp, "w").close()
    os.utime(inp, (1000.0, 1000.0))
    if log:
        out = os.path.join(d, "run.log" if kind == "deck" else "command.log")
        open(out, "w").close()
        os.utime(out, (1000.0 + seconds, 1000.0 + seconds))


def make_config(runs, verdict="SIGNOFF OPEN"):
    top = tempfile.mkdtemp()
    spec = os.path.join(top, "spec")
    os.makedirs(spec)
    for r in runs:
        make_run(spec, *r)
    report = os.path.join(top, "report.json")
    if verdict is not None:
        json.dump({"verdict": verdict}, open(report, "w"))
    return report


def run_main(reports):
    buf = io.StringIO()
    with redirect_stdout(buf):
        rc = run_times.main(reports)
    return rc, buf.getvalue()


class RunTimes(unittest.TestCase):
    def test_known_times_either_order(self):
        for order in ((30.0, 90.0), (90.0, 30.0)):
            rep = make_config([("mc", "typ_sample_1", order[0]), ("mc", "typ_sample_2", order[1]),
                               ("channel", "typ", 600.0, "command")])
            rows, bad = run_times.bench_times(os.path.join(os.path.dirname(rep), "spec"))
            self.assertEqual(bad, [])
            d = {r[0]: r for r in rows}
            self.assertEqual(d["mc"][1], 2)
            self.assertAlmostEqual(d["mc"][2], 90.0)
            self.assertAlmostEqual(d["mc"][3], 120.0)
            self.assertAlmostEqual(d["channel"][2], 600.0)

    def test_budgets_both_ways(self):
        lines, mc = run_times.budgets([("mc", 2, 150.0, 200.0), ("channel", 1, 1300.0, 1300.0)])
        self.assertTrue(mc)
        self.assertIn("over", lines[0])      # 21.7 min > 20
        self.assertIn("over", lines[1])      # 2.5 CPU-min > 2
        self.assertIn("met", lines[2])       # 25 CPU-min
        lines, _ = run_times.budgets([("mc", 2, 110.0, 200.0), ("channel", 1, 1100.0, 1100.0)])
        self.assertIn("met", lines[0])
        self.assertIn("met", lines[1])
        lines, _ = run_times.budgets([("mc", 100, 100.0, 11000.0)])
        self.assertIn("over", lines[-1])     # 183 CPU-min > 180

    def test_two_configurations_add_up(self):
        a = make_config([("mc", "s1", 60.0)])
        b = make_config([("array", "typ", 30.0)])
        rc, out = run_main([a, b])
        self.assertEqual(rc, 0, out)
        self.assertIn("all", out)
        self.assertIn("90.0", out)

    def test_missing_log_fails(self):
        rep = make_config([("mc", "s1", 60.0), ("mc", "s2", 60.0, "deck", False)])
        rc, out = run_main([rep])
        self.assertEqual(rc, 1)
        self.assertIn("no input or no log", out)

    def test_missing_report_fails(self):
        rep = make_config([("mc", "s1", 60.0)], verdict=None)
        rc, out = run_main([rep])
        self.assertEqual(rc, 1)

    def test_garbled_report_fails(self):
        rep = make_config([("mc", "s1", 60.0)])
        open(rep, "w").write("{not json")
        rc, out = run_main([rep])
        self.assertEqual(rc, 1)

    def test_missing_spec_folder_fails(self):
        rc, out = run_main([os.path.join(tempfile.mkdtemp(), "report.json")])
        self.assertEqual(rc, 1)

    def test_no_mc_fails(self):
        rc, out = run_main([make_config([("channel", "typ", 60.0, "command")])])
        self.assertEqual(rc, 1)


if __name__ == "__main__":
    unittest.main()
