#!/usr/bin/env python3
"""specring channel bench (a signoff command bench).

Runs, in $SIGNOFF_DIR, three plain ngspice decks built from the kit header and
cells that signoff supplies ($SIGNOFF_HEADER, $SIGNOFF_NETLIST):

1. benches/channel.sp: the whole channel, cal_fsm on transistors, a transient
   from power-down through the wake-up and calibration to 1.42 ms, about 60 us
   after done, where cal_fsm's clock is gated and its outputs are static;
2. benches/channel_post.sp: the analog core from there to 2.9 ms, cal_fsm's
   outputs held at their final levels, the adaptive nodes (vrcp_k, vfb_k, vout,
   vfb2) starting from the first run's voltages (.ic), a +10 % step on sector 0
   at 2.0 ms. The split keeps 1.5 ms of clock edges, at which the stdcell
   netlist sets every time step, out of the run (design review R10). Checked
   once on the core at typ (a continuous 2 ms run against a hand-over at
   1.42 ms with these 18 nodes): vout agreed within 16 uV 0.18 ms after the
   hand-over and 5 uV at 2.0 ms;
3. benches/channel_op.sp: an operating point of the analog core at the final
   trim code with every adaptive element conducting: the settled post-trim
   baseline (design review, second round, case 1).

Figures printed (name = number):
  peak_mv          vout peak in 2.0-2.9 ms over its mean in 1.9-2.0 ms
  cal_time_ms      en to the first time at which done = 1 and vout stays within
                   5 mV of the settled baseline until the stimulus (2.0 ms);
                   left out, with a note, if that never holds (the row fails)
  i_active_ua      vdda and ibias current over 1.6-2.0 ms, and vddd current
                   over 1.38-1.42 ms (after done; cal_fsm is static from there)
  code, err, done  the trim code, err and done levels (0/1) at 1.415 ms
  baseline_post_mv vout - vref at 1.9-2.0 ms, after RELEASE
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

EN_T = 0.1e-3      # en rises (channel_circuit.sp)
T_HAND = 1.42e-3   # the hand-over from channel.sp to channel_post.sp
STIM_T = 2.0e-3    # the step on sector 0 (channel_post.sp, 0.58 ms there)
WINDOW_V = 5e-3    # the specification's 5 mV

# The FSM decks' solver settings, written into every deck:
# - The stdcell FSM's edges stall gear ("timestep too small" at a clock edge,
#   on pd0, en_b or a code line): 1 fF from every node to ground (cshunt, far
#   below any node's own capacitance) takes the nodes without capacitance out
#   of the Newton trouble.
# - reltol 1e-4: at 1e-3 the FSM's cycle counter raced in WAKE (rst_pr fell
#   after 8 cycles, not 16), a simulation artefact that 1e-4 and the Icarus
#   test do not show. abstol 1e-14 for the nA-level branches.
# - The transient adds itl1 and itl6 (Newton and source-stepping iterations)
#   at 1000: the whole channel's operating point failed at slow_cold with the
#   defaults; the core's operating point deck keeps the defaults.
OPTIONS = ".option reltol=1e-4 abstol=1e-14 cshunt=1e-15"


def deck(rdir, root, header, netlist, name, body, params="", options=""):
    """Write one deck into the run folder: header, cells, the top level, the
    body, then the row's parameters last (as signoff does), so that the
    body's own defaults for hand runs do not win."""
    path = os.path.join(rdir, name)
    with open(path, "w") as f:
        f.write("* specring channel bench, assembled by benches/channel.py\n")
        f.write(".include %s\n.include %s\n" % (header, netlist))
        f.write(OPTIONS + options + "\n")
        f.write(".include %s\n" % os.path.join(root, "spice", "specring.sp"))
        f.write(open(os.path.join(root, "benches", body)).read())
        f.write(params)
        for name in ("ibg", "tclk_edge"):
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


def stitch(first, second, t_hand, done):
    """(t, vout, done) rows of the whole timeline: the calibration run's up to
    the hand-over, then the second run's (t, vout) shifted by it, with done at
    its level at the hand-over."""
    out = [(t, vo, dn) for t, vo, dn, *_ in first if t < t_hand]
    out += [(t + t_hand, vo, done) for t, vo in second]
    return out


def cal_time(rows, vsettled, vhalf, t_stim=STIM_T, window=WINDOW_V):
    """The first time from which done = 1 and |vout - vsettled| <= window
    hold at every sample until t_stim; None if that never happens."""
    since = None
    for t, vo, dn in rows:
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


def main():
    start = time.time()
    root = os.getcwd()
    rdir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vhalf = float(os.environ["SIGNOFF_VDDD"]) / 2

    tran_log = os.path.join(rdir, "channel_tran.log")
    t = run(rdir, deck(rdir, root, header, netlist, "channel_tran.sp", "channel.sp",
                       options=" itl1=1000 itl6=1000"), tran_log)
    t_done = raw(t, "raw_t_done", tran_log)
    done = raw(t, "raw_done", tran_log)
    err = raw(t, "raw_err", tran_log)
    idd = raw(t, "raw_ivddd", tran_log)
    code = code_of([raw(t, "raw_bit%d" % k, tran_log) for k in range(8)], vhalf)
    state = [("xdut.vrcp%d" % k, raw(t, "raw_vrcp%d" % k, tran_log)) for k in range(8)]
    state += [("xdut.xpr%d.vfb" % k, raw(t, "raw_vfb%d" % k, tran_log)) for k in range(8)]
    state += [("vout", raw(t, "raw_vout", tran_log)), ("xdut.xro.vfb2", raw(t, "raw_ro_vfb2", tran_log))]

    codes = "\n.param " + " ".join("c%d=%d" % (k, (code >> k) & 1) for k in range(8)) + "\n"
    ics = "\n".join(".ic v(%s)=%.9g" % nv for nv in state) + "\n"
    post_log = os.path.join(rdir, "channel_post.log")
    p = run(rdir, deck(rdir, root, header, netlist, "channel_post.sp", "channel_post.sp",
                       codes + ics), post_log)
    vbase = raw(p, "raw_vbase", post_log)
    vrefbase = raw(p, "raw_vrefbase", post_log)
    vpeak = raw(p, "raw_vpeak", post_log)
    ia = raw(p, "raw_ivdda", post_log)
    ih = raw(p, "raw_ibias", post_log)

    op_log = os.path.join(rdir, "channel_op.log")
    vsettled = None
    try:
        o = run(rdir, deck(rdir, root, header, netlist, "channel_op.sp", "channel_op.sp", codes), op_log)
        vsettled = raw(o, "raw_vsettled", op_log)
    except SystemExit as e:
        # No settled baseline: cal_time_ms and settle_err_mv are left out, so
        # their rows get no value at this corner and fail; the transients'
        # own figures stand.
        print("note: no settled baseline: %s" % e)

    first = read_dat(os.path.join(rdir, "channel.dat"), 3)
    rows = stitch(first, read_dat(os.path.join(rdir, "channel_post.dat"), 1), T_HAND, done)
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
    print("i_active_ua = %.4g" % (-(ia + idd + ih) * 1e6))
    print("i_vdda_ua = %.4g" % (-ia * 1e6))
    print("i_vddd_ua = %.4g" % (-idd * 1e6))
    print("code = %d" % code)
    print("err = %d" % (1 if err > vhalf else 0))
    print("done = %d" % (1 if done > vhalf else 0))
    print("t_done_ms = %.4g" % ((t_done - EN_T) * 1e3))
    print("baseline_post_mv = %.4g" % ((vbase - vrefbase) * 1e3))
    print("vout_base_v = %.4g" % vbase)
    print("run_min = %.3g" % ((time.time() - start) / 60))


if __name__ == "__main__":
    main()
