"""Tests of benches/loopgain.py on a loop with a known answer (tests/cases/loop_threepole.*)."""
import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loopgain  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "loop_threepole")


def run_tool(loopfile, netlist=CASE + ".sp"):
    d = tempfile.mkdtemp()
    header = os.path.join(d, "header.sp")
    open(header, "w").close()
    env = dict(os.environ, SIGNOFF_DIR=d, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loopgain.py"), loopfile],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            figs[k] = float(v)
    return r.returncode, figs, r.stdout + r.stderr


def loop_variant(**changes):
    """A copy of the case's loop file with some keys replaced."""
    text = open(CASE + ".toml").read()
    for k, v in changes.items():
        lines = [l for l in text.splitlines() if not l.startswith(k + " =")]
        lines.insert(0, "%s = %s" % (k, v))
        text = "\n".join(lines) + "\n"
    f = tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False)
    f.write(text)
    f.close()
    return f.name


def analytic(a0=1000.0, poles=(1e3, 1e6, 5e6)):
    def t(f):
        v = a0
        for p in poles:
            v /= 1 + 1j * f / p
        return v
    fs = [10 ** (k / 2000) for k in range(0, 18001)]
    tf = [(f, t(f)) for f in fs]
    return loopgain.margins(tf)


class KnownLoop(unittest.TestCase):
    def test_ideal_driver(self):
        rc, f, log = run_tool(CASE + ".toml")
        self.assertEqual(rc, 0, log)
        pm, gm, fu, t0, bound = analytic()
        self.assertAlmostEqual(f["main_pm_deg"], pm, delta=0.3)
        self.assertAlmostEqual(f["main_gm_db"], gm, delta=0.2)
        self.assertAlmostEqual(f["main_fu_hz"] / fu, 1.0, delta=0.01)
        self.assertAlmostEqual(f["main_t0_db"], 60.0, delta=0.1)
        self.assertFalse(bound)

    def test_loaded_driver_same_loop(self):
        # the break moved so that the driving side carries r2 and c2: Tian's T
        # is the same loop gain
        rc, f, log = run_tool(loop_variant(driver='["g2", "r2", "c2"]'))
        self.assertEqual(rc, 0, log)
        pm, gm, fu, _, _ = analytic()
        self.assertAlmostEqual(f["main_pm_deg"], pm, delta=0.3)
        self.assertAlmostEqual(f["main_gm_db"], gm, delta=0.2)

    def test_factor_of_two_is_seen(self):
        pm1, gm1, fu1, _, _ = analytic(1000.0)
        pm2, gm2, fu2, _, _ = analytic(2000.0)
        self.assertGreater(pm1 - pm2, 5.0)
        self.assertAlmostEqual(gm1 - gm2, 20 * math.log10(2), delta=0.3)

    def test_missing_driver_fails(self):
        rc, f, log = run_tool(loop_variant(driver='["g9"]'))
        self.assertNotEqual(rc, 0)
        self.assertNotIn("main_pm_deg", f)

    def test_missing_cell_fails(self):
        rc, f, log = run_tool(loop_variant(cell='"nocell"'))
        self.assertNotEqual(rc, 0)

    def test_garbled_data_fails(self):
        d = tempfile.mkdtemp()
        p = os.path.join(d, "x.dat")
        open(p, "w").write(" 1.0 2.0 3.0\n")
        with self.assertRaises(SystemExit):
            loopgain.read_wrdata(p, 3)
        open(p, "w").write("")
        with self.assertRaises(SystemExit):
            loopgain.read_wrdata(p, 3)

    def test_no_unity_crossing_fails(self):
        tf = [(10.0 ** k, 0.5 + 0j) for k in range(5)]
        with self.assertRaises(SystemExit):
            loopgain.margins(tf)

    def test_single_pole_margin(self):
        tf = [(10 ** (k / 100), 100 / (1 + 1j * 10 ** (k / 100))) for k in range(0, 600)]
        pm, gm, fu, t0, bound = loopgain.margins(tf)
        self.assertAlmostEqual(pm, 90.6, delta=0.3)
        self.assertTrue(bound)
        self.assertAlmostEqual(fu, 99.99, delta=0.5)


if __name__ == "__main__":
    unittest.main()
