# A known three-pole loop for tests/test_loopgain.py: T(s) = 1000 /
# ((1 + s/p1)(1 + s/p2)(1 + s/p3)), p1 1 kHz, p2 1 MHz, p3 5 MHz.
cell = "threepole"
node = "out"
driver = ["g2"]
fixture = "tests/cases/loop_threepole_fixture.sp"
fmin = 1.0
fmax = 1e9
[mode.main]
params = {}
