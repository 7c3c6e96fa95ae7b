#!/usr/bin/env python3
"""specring channel bench (a signoff command bench).

Runs, in $SIGNOFF_DIR, three plain ngspice decks built from the kit header and
cells that signoff supplies ($SIGNOFF_HEADER, $SIGNOFF_NETLIST):

1. benches/channel.sp: the analog core on transistors with cal_fsm's RTL in
   Icarus (d_cosim, build/cal_fsm.vvp from make fsm-model), a transient from
   power-down through the wake-up and calibration to a step on sector 0 at
   2.0 ms (+10 %, or the row's step: at = {step = -0.1} for -10 %), to 2.9 ms;
2. the settled post-trim baseline (design review table, case 1 and R15):
   vout once the readout's adaptive element has carried vfb2's leakage, that
   is vfb2 at 1.9 ms plus the readout's settled V_off from its leak balance
   at this corner (benches/ro_vfb2.py; a plain operating point of the floating
   nodes lands on false solutions);
3. benches/channel_rst.sp: the operating point of the analog core active and
   in reset (en, rst_pr and rst_ro high, code 8'h80) at the background: the
   final vfb of each receptor, which it approaches through WAKE;
4. benches/fsm.sp: cal_fsm's stdcell netlist on transistors behind its clock
   input, its comparator input replaying the decisions of run 1: the trim code
   and timing it reaches on transistors, and its vddd current once done (at
   the 1 nA background only: the logic does not see the background).

Figures printed (name = number):
  peak_mv          vout peak in 2.0-2.9 ms over its mean in 1.9-2.0 ms
  cal_time_ms      en to the first time at which done = 1 and vout stays within
                   5 mV of the settled baseline until the stimulus (2.0 ms);
                   left out, with a note, if that never holds (the row fails)
  i_active_ua      vdda and ibias current over 1.6-2.0 ms (run 1) and the
                   stdcell netlist's vddd current once done (run 4); left out
                   if run 4 fails, as fsm_match is
  code, err, done  the trim code, err and done levels (0/1) at 1.9 ms
  fsm_match        1 if the stdcell netlist on transistors ends at the same code,
                   err and done as the RTL and raises done within 0.1 cycle of it
  baseline_post_mv vout - vref at 1.9-2.0 ms, after RELEASE
  vfb_fall<k>_v    receptor k's vfb at the rst_pr fall (run 1, interpolated)
  vfb_err<k>_mv    receptor k's vfb error at the rst_pr fall: its vfb there less
                   its final value in reset (run 3), as the photoreceptor deck's
                   vfb_err_mv (R4, R26; architecture, Wake-up sequence: within
                   0.1 mV at 1 nA); left out, with a note, if run 3 fails
  vfb_wake_err_mv  the vfb_err<k>_mv of the largest magnitude, with its sign
  vfb_wake_dv_mv   the change of a receptor's vfb over the last WAKE cycle (the
                   cycle before the fall) of the largest magnitude, with its sign:
                   a check from run 1 alone, with no operating point; not the
                   error itself (a slow approach leaves an error many times its
                   last change)
  settle_err_mv    |vout at done - the settled baseline|
  run_min          this run's wall time (all decks), minutes (R10)
A failed simulation or an unparsed figure exits non-zero: no figure is made up.
The measurement functions are tested by tests/test_channel.py.
"""
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ro_vfb2  # noqa: E402  the readout's leak balance, for the settled baseline

EN_T = 0.1e-3      # en rises (channel_circuit.sp, fsm.sp)
STIM_T = 2.0e-3    # the step on sector 0 (channel.sp)
CYCLE = 30.518e-6  # the host clock's period
# the adaptive nodes printed at 1.9 ms
STATE = ["xdut.vrcp%d" % k for k in range(8)] + ["xdut.xpr%d.vfb" % k for k in range(8)] + \
        ["vout", "xdut.xro.vfb2"]
WINDOW_V = 5e-3    # the specification's 5 mV

# Solver settings written into every deck: 1 fF from every node to ground
# (cshunt, far below any node's own capacitance) keeps nodes without
# capacitance out of Newton trouble at the logic's edges; reltol 1e-4 (at 1e-3
# the stdcell FSM's cycle counter raced in WAKE); abstol 1e-14 for the nA-level
# branches in the transients, 1e-17 in the operating point, whose floating
# feedback nodes balance femtoampere currents through picosiemens (1e-14 would
# leave millivolts of error on them). itl1 and itl6 at 1000: the whole
# channel's operating point failed at slow_cold with the defaults. KLU: the
# same figures as the default sparse solver on the mc and fsm decks, in 9 and
# 22 % less time.
OPTIONS = ".option klu reltol=1e-4 cshunt=1e-15"


def deck(rdir, root, header, netlist, name, body, params="", options="", edit=None):
    """Write one deck into the run folder: header, cells, the top level, the
    body (with $ROOT made the project's path, and `edit` applied to its text),
    then the row's parameters last (as signoff does), so that the body's own
    defaults for hand runs do not win."""
    path = os.path.join(rdir, name)
    text = open(os.path.join(root, "benches", body)).read().replace("$ROOT", root)
    if not text.startswith("*"):
        text = "* " + text  # the body's own title line, below this deck's
    if edit:
        text = edit(text)
    with open(path, "w") as f:
        f.write("* specring channel bench, assembled by benches/channel.py\n")
        f.write(".include %s\n.include %s\n" % (header, netlist))
        f.write(OPTIONS + options + "\n")
        f.write(".include %s\n" % os.path.join(root, "spice", "specring.sp"))
        f.write(text)
        f.write(params)
        for name in ("ibg", "tclk_edge", "step"):
            if os.environ.get("SIGNOFF_" + name.upper()):
                f.write("\n.param %s=%s\n" % (name, os.environ["SIGNOFF_" + name.upper()]))
        f.write("\n.end\n")
    return path


def run(rdir, path, log):
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=rdir, stdout=f,
                           stderr=subprocess.STDOUT)
    text = open(log).read()
    if r.returncode != 0 or re.search(r"(?m)^\s*Error|doAnalyses|simulation\(s\) aborted|timestep too small", text):
        sys.exit("ngspice failed on %s: see %s" % (os.path.basename(path), log))
    return text


def raw(text, name, log):
    """The last 'name = v1 v2 ...' line of a log: one float or a list."""
    m = re.findall(r"(?m)^%s = (.+)$" % name, text)
    if not m:
        sys.exit("no %s in %s" % (name, log))
    try:
        vals = [float(v) for v in m[-1].split()]
    except ValueError:
        sys.exit("unparsed %s in %s: %r" % (name, log, m[-1]))
    return vals if len(vals) > 1 else vals[0]


def read_dat(path, nvec=3):
    """Rows of (t, v1, v2, ...) from an ngspice wrdata file of nvec vectors
    (each written as t, value). A missing, empty or garbled file exits
    non-zero."""
    rows = []
    for line in open(path):
        f = line.split()
        if not f:
            continue
        if len(f) != 2 * nvec:
            sys.exit("unparsed line in %s: %r" % (path, line))
        try:
            rows.append(tuple([float(f[0])] + [float(f[2 * k + 1]) for k in range(nvec)]))
        except ValueError:
            sys.exit("unparsed line in %s: %r" % (path, line))
    if not rows:
        sys.exit("%s is empty" % path)
    return rows


def cal_time(rows, vsettled, vhalf, t_stim=STIM_T, window=WINDOW_V):
    """The first time from which done = 1 and |vout - vsettled| <= window
    hold at every sample until t_stim; None if that never happens."""
    since = None
    for t, vo, dn, *_ in rows:
        if t >= t_stim:
            break
        good = dn > vhalf and abs(vo - vsettled) <= window
        if good and since is None:
            since = t
        elif not good:
            since = None
    return since


def value_at(rows, t):
    """vout at the sample nearest to t."""
    return min(rows, key=lambda r: abs(r[0] - t))[1]


def code_of(bits, vhalf):
    """The trim code from its bit levels, bit 0 first."""
    return sum((1 if b > vhalf else 0) << k for k, b in enumerate(bits))


def fall_time(rows, vhalf, after=EN_T):
    """The first time after `after` at which the first signal of rows (t, v,
    ...) falls through vhalf, linearly interpolated; None if it never does."""
    for a, b in zip(rows, rows[1:]):
        if b[0] > after and a[1] > vhalf >= b[1]:
            return a[0] + (a[1] - vhalf) / (a[1] - b[1]) * (b[0] - a[0])
    return None


def interp(rows, t, col):
    """Column col of rows (t, ...) linearly interpolated at t; a time outside
    the rows exits non-zero."""
    if not rows[0][0] <= t <= rows[-1][0]:
        sys.exit("interp: %g s outside %g-%g s" % (t, rows[0][0], rows[-1][0]))
    for a, b in zip(rows, rows[1:]):
        if a[0] <= t <= b[0]:
            if b[0] == a[0]:
                return b[col]
            return a[col] + (b[col] - a[col]) * (t - a[0]) / (b[0] - a[0])
    sys.exit("interp: times out of order near %g s" % t)


def wake_vfb(rows, t_fall, finals=None, cycle=CYCLE):
    """Each receptor's vfb at the rst_pr fall from rows (t, rst_pr, vfb0, ...):
    [(vfb at t_fall, its error against finals[k] or None, its change over the
    cycle before t_fall)]."""
    nk = len(rows[0]) - 2
    if finals is not None and len(finals) != nk:
        sys.exit("wake_vfb: %d final values for %d receptors" % (len(finals), nk))
    out = []
    for k in range(nk):
        v = interp(rows, t_fall, k + 2)
        dv = v - interp(rows, t_fall - cycle, k + 2)
        out.append((v, None if finals is None else v - finals[k], dv))
    return out


def largest(values):
    """The value of the largest magnitude, with its sign."""
    return max(values, key=abs)


def replay_pwl(decisions, vddd):
    """A PWL for the stdcell FSM's cmp input: each evaluation cycle's decision
    (rise, fall, level) held from 1 us after clk_cmp rises to 1 us after it
    falls, 0 elsewhere; decisions in time order."""
    pts = [(0.0, 0.0)]
    for tr, tf, lvl in decisions:
        v = vddd if lvl > vddd / 2 else 0.0
        pts += [(tr + 1e-6, 0.0), (tr + 1.01e-6, v), (tf + 1e-6, v), (tf + 1.01e-6, 0.0)]
    for a, b in zip(pts, pts[1:]):
        if b[0] <= a[0]:
            sys.exit("replay_pwl: evaluation cycles out of order at %g s" % b[0])
    return "pwl(" + " ".join("%.9g %.6g" % p for p in pts) + ")"


def main():
    start = time.time()
    root = os.getcwd()
    rdir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vddd = float(os.environ["SIGNOFF_VDDD"])
    vhalf = vddd / 2
    if not os.path.exists(os.path.join(root, "build", "cal_fsm.vvp")):
        sys.exit("no build/cal_fsm.vvp: run make fsm-model")

    tran_log = os.path.join(rdir, "channel_tran.log")
    t = run(rdir, deck(rdir, root, header, netlist, "channel_tran.sp", "channel.sp",
                       options=" abstol=1e-14 itl1=1000 itl6=1000"), tran_log)
    t_done = raw(t, "raw_t_done", tran_log)
    done = raw(t, "raw_done", tran_log)
    err = raw(t, "raw_err", tran_log)
    code = code_of([raw(t, "raw_bit%d" % k, tran_log) for k in range(8)], vhalf)
    decisions = [raw(t, "raw_cmp%d" % k, tran_log) for k in range(1, 9)]
    vbase = raw(t, "raw_vbase", tran_log)
    vrefbase = raw(t, "raw_vrefbase", tran_log)
    vpeak = raw(t, "raw_vpeak", tran_log)
    ia, ih = raw(t, "raw_currents", tran_log)
    state = [(n, raw(t, "raw_%s" % n.replace(".", "_"), tran_log)) for n in STATE]

    # The settled baseline: the loop holds vfb2 at its DC level (set by the
    # readout's input current and its amplifier's balance point), so once the
    # adaptive element has carried vfb2's leakage vout = vfb2 + V_off, with
    # V_off from the readout's own leak balance (benches/ro_vfb2.py) at this
    # corner. The receptors' offsets move the eight nominal sectors alike,
    # which the antibumps reject.
    vsettled = None
    try:
        voff = ro_vfb2.measure(rdir, header, open(netlist).read())["voff"]
        vsettled = dict(state)["xdut.xro.vfb2"] + voff
        print("voff_ro_mv = %.4g" % (voff * 1e3))
    except SystemExit as e:
        # No settled baseline: cal_time_ms and settle_err_mv are left out, so
        # their rows get no value at this corner and fail; the transient's
        # own figures stand.
        print("note: no settled baseline: %s" % e)

    # vfb at the rst_pr fall against its final value in reset (R4, R26)
    vfb_rows = read_dat(os.path.join(rdir, "channel_vfb.dat"), 9)
    t_fall = fall_time(vfb_rows, vhalf)
    finals = None
    if t_fall is None:
        print("note: rst_pr never falls: the vfb figures at its fall are left out")
    else:
        rst_log = os.path.join(rdir, "channel_rst.log")
        try:
            r = run(rdir, deck(rdir, root, header, netlist, "channel_rst.sp", "channel_rst.sp",
                               options=" abstol=1e-14 itl1=1000 itl6=1000"), rst_log)
            finals = [raw(r, "raw_vfb_final%d" % k, rst_log) for k in range(8)]
        except SystemExit as e:
            # No final values: the vfb errors are left out, so their row fails
            # here; vfb at the fall and its last-cycle change stand.
            print("note: no operating point in reset: %s" % e)

    fsm_log = os.path.join(rdir, "fsm.log")
    cmp_src = "vcmp cmp 0 " + replay_pwl(decisions, vddd)
    fsm = None
    ibg = float(os.environ.get("SIGNOFF_IBG", "1e-9"))
    if abs(ibg - 1e-9) > 1e-12:
        # The replay shows that the stdcell netlist reaches the RTL's code and
        # timing on transistors, and gives the vddd current of the active-
        # current row (1 nA); the logic does not see the background, so the
        # runs at other backgrounds leave it out (run time, design review R10).
        print("note: no stdcell FSM run at %g A (it runs at the 1 nA background)" % ibg)
        cmp_src = None
    try:
        if cmp_src is None:
            raise SystemExit("skipped at this background")
        f = run(rdir, deck(rdir, root, header, netlist, "fsm.sp", "fsm.sp", options=" abstol=1e-14",
                           edit=lambda x: fsm_replay(x, cmp_src)), fsm_log)
        fsm = (int(round(raw(f, "code", fsm_log))), int(round(raw(f, "err", fsm_log))),
               int(round(raw(f, "done", fsm_log))), raw(f, "cycles_done", fsm_log),
               -raw(f, "i_vddd_done_na", fsm_log) * 1e-9)
    except SystemExit as e:
        # No stdcell run: fsm_match and i_active_ua (which needs its vddd
        # current) are left out, so their rows fail here; the rest stands.
        if cmp_src is not None:
            print("note: no stdcell FSM run: %s" % e)

    rows = read_dat(os.path.join(rdir, "channel.dat"), 3)
    print("peak_mv = %.4g" % ((vpeak - vbase) * 1e3))
    if vsettled is not None:
        ct = cal_time(rows, vsettled, vhalf)
        if ct is None:
            print("note: vout never stays within 5 mV of the settled baseline before the "
                  "stimulus at %.1f ms: cal_time_ms is left out" % (STIM_T * 1e3))
        else:
            print("cal_time_ms = %.4g" % ((ct - EN_T) * 1e3))
        print("settle_err_mv = %.4g" % (abs(value_at(rows, t_done) - vsettled) * 1e3))
        print("vout_settled_v = %.4g" % vsettled)
    if fsm is not None:
        print("i_active_ua = %.4g" % (-(ia + fsm[4] + ih) * 1e6))
        print("i_vddd_ua = %.4g" % (-fsm[4] * 1e6))
    print("i_vdda_ua = %.4g" % (-ia * 1e6))
    print("code = %d" % code)
    print("err = %d" % (1 if err > vhalf else 0))
    print("done = %d" % (1 if done > vhalf else 0))
    print("t_done_ms = %.4g" % ((t_done - EN_T) * 1e3))
    if fsm is not None:
        rtl_cycles = (t_done - EN_T) / CYCLE
        match = (fsm[0] == code and fsm[1] == (1 if err > vhalf else 0)
                 and fsm[2] == (1 if done > vhalf else 0) and abs(fsm[3] - rtl_cycles) <= 0.1)
        print("fsm_code = %d" % fsm[0])
        print("fsm_cycles_done = %.4g" % fsm[3])
        print("fsm_match = %d" % (1 if match else 0))
    print("baseline_post_mv = %.4g" % ((vbase - vrefbase) * 1e3))
    if t_fall is not None:
        wv = wake_vfb(vfb_rows, t_fall, finals)
        print("t_rst_pr_ms = %.5g" % ((t_fall - EN_T) * 1e3))
        for k, (v, e, dv) in enumerate(wv):
            print("vfb_fall%d_v = %.6f" % (k, v))
            if e is not None:
                print("vfb_err%d_mv = %.4g" % (k, e * 1e3))
        if finals is not None:
            print("vfb_wake_err_mv = %.4g" % (largest([e for v, e, dv in wv]) * 1e3))
        print("vfb_wake_dv_mv = %.4g" % (largest([dv for v, e, dv in wv]) * 1e3))
    print("vout_base_v = %.4g" % vbase)
    print("run_min = %.3g" % ((time.time() - start) / 60))


def fsm_replay(text, cmp_src):
    """benches/fsm.sp with its stuck comparator replaced by the replay."""
    if text.count("\nvcmp cmp 0 0\n") != 1:
        sys.exit("fsm.sp: no single 'vcmp cmp 0 0' line to replace")
    return text.replace("\nvcmp cmp 0 0\n", "\n" + cmp_src + "\n")


if __name__ == "__main__":
    main()
