#!/usr/bin/env python3
"""specring channel bench (a signoff command bench).

Runs, in $SIGNOFF_DIR, two plain ngspice decks built from the kit header and
cells that signoff supplies ($SIGNOFF_HEADER, $SIGNOFF_NETLIST):

1. benches/channel.sp: the whole channel, cal_fsm on transistors, a transient
   from power-down through calibration to a +10 % step on sector 0;
2. benches/channel_op.sp: an operating point of the analog core at the final
   trim code with every adaptive element conducting: the settled post-trim
   baseline (design review, second round, case 1).

Figures printed (name = number):
  peak_mv          vout peak in 2.0-2.9 ms over its mean in 1.9-2.0 ms
  cal_time_ms      en to the first time at which done = 1 and vout stays within
                   5 mV of the settled baseline until the stimulus (2.0 ms)
  i_active_ua      vdda + vddd + ibias current, mean over 1.6-2.0 ms (DONE)
  code, err, done  the trim code at 1.9 ms, err and done levels (0/1)
  baseline_post_mv vout - vref at 1.9-2.0 ms, after RELEASE
  settle_err_mv    |vout at done - the settled baseline|
  run_min          this run's wall time (both decks), minutes (R10)
A failed simulation or an unparsed figure exits non-zero: no figure is made up.
"""
import os
import re
import subprocess
import sys
import time

START = time.time()

ROOT = os.getcwd()
DIR = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
EN_T = 0.1e-3      # en rises (channel.sp)
STIM_T = 2.0e-3    # the step on sector 0 (channel.sp)
WINDOW_V = 5e-3    # the specification's 5 mV


def deck(name, body, params="", options=""):
    path = os.path.join(DIR, name)
    with open(path, "w") as f:
        f.write("* specring channel bench, assembled by benches/channel.py\n")
        f.write(".include %s\n.include %s\n" % (HEADER, NETLIST))
        # The stdcell FSM's edges stall gear ("timestep too small" at a clock
        # edge, on pd0, en_b or a code line, 0.17-0.63 ms): 1 fF from every
        # node to ground (cshunt, far below any node's own capacitance) takes
        # the nodes without capacitance out of the Newton trouble. reltol
        # stays at 1e-4: at 1e-3 the FSM's cycle counter raced in WAKE (rst_pr
        # fell after 8 cycles, not 16), a simulation artefact that 1e-4 and
        # the Icarus test do not show. abstol 1e-14 for the nA-level branches.
        # The transient adds itl1 and itl6 (Newton and source-stepping
        # iterations) at 1000: the whole channel's operating point failed at
        # slow_cold with the defaults (starting from zero supplies with uic
        # instead stopped at typ in the supply ramp); the core's operating
        # point deck fails with them at typ, so it keeps the defaults.
        f.write(".option reltol=1e-4 abstol=1e-14 cshunt=1e-15%s\n" % options)
        f.write(".include %s\n" % os.path.join(ROOT, "spice", "specring.sp"))
        f.write(open(os.path.join(ROOT, "benches", body)).read())
        f.write(params)
        # The row's background last, as signoff does for its parameters: the
        # body's own .param ibg (its default for hand runs) must not win.
        if os.environ.get("SIGNOFF_IBG"):
            f.write("\n.param ibg=%s\n" % os.environ["SIGNOFF_IBG"])
        f.write("\n.end\n")
    return path


def run(path, log):
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=DIR, stdout=f,
                           stderr=subprocess.STDOUT)
    text = open(log).read()
    if r.returncode != 0 or re.search(r"(?m)^\s*Error|doAnalyses|simulation\(s\) aborted|timestep too small", text):
        sys.exit("ngspice failed on %s: see %s" % (os.path.basename(path), log))
    return text


def raw(text, name, log):
    m = re.findall(r"(?m)^%s = (.+)$" % name, text)
    if not m:
        sys.exit("no %s in %s" % (name, log))
    vals = [float(v) for v in m[-1].split()]
    return vals if len(vals) > 1 else vals[0]


tran_log = os.path.join(DIR, "channel_tran.log")
t = run(deck("channel_tran.sp", "channel.sp", options=" itl1=1000 itl6=1000"), tran_log)
t_done = raw(t, "raw_t_done", tran_log)
done = raw(t, "raw_done", tran_log)
err = raw(t, "raw_err", tran_log)
bits = raw(t, "raw_bits", tran_log)
vbase = raw(t, "raw_vbase", tran_log)
vrefbase = raw(t, "raw_vrefbase", tran_log)
vpeak = raw(t, "raw_vpeak", tran_log)
ia, idd, ih = raw(t, "raw_currents", tran_log)

vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
lvl = [1 if b > vddd / 2 else 0 for b in bits]
code = sum(b << k for k, b in enumerate(lvl))

op_params = "\n.param " + " ".join("c%d=%d" % (k, b) for k, b in enumerate(lvl)) + "\n"
op_log = os.path.join(DIR, "channel_op.log")
vsettled = None
try:
    o = run(deck("channel_op.sp", "channel_op.sp", op_params), op_log)
    vsettled = raw(o, "raw_vsettled", op_log)
except SystemExit as e:
    # No settled baseline: cal_time_ms and settle_err_mv are left out, so
    # their rows get no value at this corner and fail; the transient's own
    # figures stand.
    print("note: no settled baseline: %s" % e)

# vout and done against time, from the transient's wrdata (time, value pairs).
rows = []
for line in open(os.path.join(DIR, "channel.dat")):
    f = line.split()
    if len(f) >= 4:
        try:
            rows.append((float(f[0]), float(f[1]), float(f[3])))
        except ValueError:
            sys.exit("unparsed line in channel.dat: %r" % line)
if not rows:
    sys.exit("channel.dat is empty")

# cal_time: first t after en with done = 1 and |vout - settled| <= 5 mV from
# then on until the stimulus. If it never holds, the figure is the time left
# before the stimulus plus one, so the row fails visibly.
cal_t = None
ok_since = None
for tt, vo, dn in rows:
    if tt >= STIM_T or vsettled is None:
        break
    good = dn > vddd / 2 and abs(vo - vsettled) <= WINDOW_V
    if good and ok_since is None:
        ok_since = tt
    elif not good:
        ok_since = None
cal_t = ok_since
vout_at_done = min(rows, key=lambda r: abs(r[0] - t_done))[1]

print("peak_mv = %.4g" % ((vpeak - vbase) * 1e3))
if vsettled is None:
    pass
elif cal_t is None:
    print("note: vout never settles within 5 mV of the settled baseline before the stimulus")
    print("cal_time_ms = %.4g" % ((STIM_T - EN_T) * 1e3 + 1.0))
else:
    print("cal_time_ms = %.4g" % ((cal_t - EN_T) * 1e3))
print("i_active_ua = %.4g" % (-(ia + idd + ih) * 1e6))
print("i_vdda_ua = %.4g" % (-ia * 1e6))
print("i_vddd_ua = %.4g" % (-idd * 1e6))
print("code = %d" % code)
print("err = %d" % (1 if err > vddd / 2 else 0))
print("done = %d" % (1 if done > vddd / 2 else 0))
print("t_done_ms = %.4g" % ((t_done - EN_T) * 1e3))
print("baseline_post_mv = %.4g" % ((vbase - vrefbase) * 1e3))
if vsettled is not None:
    print("settle_err_mv = %.4g" % (abs(vout_at_done - vsettled) * 1e3))
print("vout_base_v = %.4g" % vbase)
print("run_min = %.3g" % ((time.time() - START) / 60))
