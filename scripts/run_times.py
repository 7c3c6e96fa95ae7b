#!/usr/bin/env python3
"""Print each bench's run time from a signoff run's folder (design review R10).

    python3 scripts/run_times.py build/signoff/NAME/report.json [...]

Reads build/signoff/NAME/spec/BENCH/RUN/ as signoff left it: a run's wall time
is the time from its first written input (run.sp or header.spice) to the last
write of its log (run.log or command.log). Prints, per bench: runs, the longest
run and the total, in seconds and CPU-minutes (one ngspice thread a run), and
the total over all configurations given, and the plan's run-time budgets (no
run over 20 minutes, an mc sample within 2 CPU-minutes, all of CI within 180
CPU-minutes), each as met or over. A run folder with no input or no log, a
configuration with no spec folder, a missing or unreadable report, or no mc
runs at all is an error: a run time that can't be read is never a zero. An
over-budget figure is printed, not failed: it stands in signoff/pending.
Tested by tests/test_run_times.py.
"""
import json
import os
import sys

RUN_MAX_S = 20 * 60
MC_SAMPLE_MAX_S = 2 * 60
ALL_MAX_S = 180 * 60


def run_seconds(rdir):
    """Wall time of one run folder, or None if its input or log is missing."""
    start = [os.path.getmtime(os.path.join(rdir, f))
             for f in ("run.sp", "header.spice") if os.path.exists(os.path.join(rdir, f))]
    end = [os.path.getmtime(os.path.join(rdir, f))
           for f in ("run.log", "command.log") if os.path.exists(os.path.join(rdir, f))]
    if not start or not end:
        return None
    return max(end) - min(start)


def bench_times(spec):
    """[(bench, runs, longest_s, total_s)] and the run folders that could not
    be read, from one spec folder."""
    rows, bad = [], []
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        times = []
        for run in sorted(os.listdir(bdir)):
            rdir = os.path.join(bdir, run)
            if not os.path.isdir(rdir):
                continue
            s = run_seconds(rdir)
            if s is None:
                bad.append("%s/%s" % (bench, run))
            else:
                times.append(s)
        if times:
            rows.append((bench, len(times), max(times), sum(times)))
    return rows, bad


def budgets(rows):
    """The R10 lines, and whether an mc bench was found."""
    total = sum(r[3] for r in rows)
    longest = max((r[2] for r in rows), default=0.0)
    mc = [r[2] for r in rows if r[0] == "mc"]
    out = ["R10 budget: longest run %.1f min (at most 20): %s"
           % (longest / 60, "met" if longest <= RUN_MAX_S else "over")]
    if mc:
        out.append("R10 budget: longest mc sample %.2f CPU-min (at most 2): %s"
                   % (max(mc) / 60, "met" if max(mc) <= MC_SAMPLE_MAX_S else "over"))
    out.append("R10 budget: all benches %.1f CPU-min (at most 180): %s"
               % (total / 60, "met" if total <= ALL_MAX_S else "over"))
    return out, bool(mc)


def main(reports):
    bad = False
    rows = []
    for report in reports:
        spec = os.path.join(os.path.dirname(report), "spec")
        if not os.path.isdir(spec):
            print("run_times: no %s (did signoff run?)" % spec)
            bad = True
            continue
        r, unread = bench_times(spec)
        for u in unread:
            print("run_times: %s has no input or no log" % u)
        bad = bad or bool(unread)
        rows.extend(r)
        try:
            verdict = json.load(open(report)).get("verdict")
        except (OSError, ValueError):
            verdict = None
        if verdict is None:
            print("run_times: %s is missing or unreadable" % report)
            bad = True
    print("== run time of each bench (wall seconds; one ngspice thread a run) ==")
    print("%-16s %5s %10s %10s %10s" % ("bench", "runs", "longest_s", "total_s", "cpu_min"))
    for b, n, mx, s in rows:
        print("%-16s %5d %10.1f %10.1f %10.2f" % (b, n, mx, s, s / 60))
    total = sum(r[3] for r in rows)
    print("%-16s %5s %10s %10.1f %10.2f" % ("all", "", "", total, total / 60))
    lines, have_mc = budgets(rows)
    print("\n".join(lines))
    if not have_mc:
        print("run_times: no mc runs in these folders")
        bad = True
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["build/signoff/specring/report.json"]))
