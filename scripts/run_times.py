#!/usr/bin/env python3
"""Print each bench's run time from a signoff run's folder (design review R10).

Reads build/signoff/NAME/spec/BENCH/RUN/ as signoff left it: a run's wall time
is the time from its first written input (run.sp or header.spice) to the last
write of its log (run.log or command.log). Prints, per bench: runs, the longest
run and the total, in seconds and CPU-minutes (one ngspice thread a run), and
the total over all benches, and the plan's run-time budgets (design review
R10: no run over 20 minutes, an mc sample within 2 CPU-minutes, all of CI
within 180 CPU-minutes), each as met or over. A bench folder with a run whose
log is missing is an error: a run time that can't be read is never a zero.
An over-budget figure is printed, not failed: it stands in signoff/pending.
"""
import json
import os
import sys

report = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/specring/report.json"
spec = os.path.join(os.path.dirname(report), "spec")
if not os.path.isdir(spec):
    sys.exit("run_times: no %s (did signoff run?)" % spec)

bad = False
total = 0.0
rows = []
for bench in sorted(os.listdir(spec)):
    bdir = os.path.join(spec, bench)
    if not os.path.isdir(bdir):
        continue
    times = []
    for run in sorted(os.listdir(bdir)):
        rdir = os.path.join(bdir, run)
        if not os.path.isdir(rdir):
            continue
        start = [os.path.getmtime(os.path.join(rdir, f))
                 for f in ("run.sp", "header.spice") if os.path.exists(os.path.join(rdir, f))]
        end = [os.path.getmtime(os.path.join(rdir, f))
               for f in ("run.log", "command.log") if os.path.exists(os.path.join(rdir, f))]
        if not start or not end:
            print("run_times: %s/%s has no input or no log" % (bench, run))
            bad = True
            continue
        times.append(max(end) - min(start))
    if times:
        total += sum(times)
        rows.append((bench, len(times), max(times), sum(times)))

print("== run time of each bench (wall seconds; one ngspice thread a run) ==")
print("%-16s %5s %10s %10s %10s" % ("bench", "runs", "longest_s", "total_s", "cpu_min"))
for b, n, mx, s in rows:
    print("%-16s %5d %10.1f %10.1f %10.2f" % (b, n, mx, s, s / 60))
print("%-16s %5s %10s %10.1f %10.2f" % ("all", "", "", total, total / 60))
longest = max((r[2] for r in rows), default=0.0)
mc = [r for r in rows if r[0] == "mc"]
mc_sample = mc[0][2] if mc else None
print("R10 budget: longest run %.1f min (at most 20): %s"
      % (longest / 60, "met" if longest <= 1200 else "over"))
if mc_sample is None:
    print("R10 budget: no mc runs in this folder")
    bad = True
else:
    print("R10 budget: longest mc sample %.2f CPU-min (at most 2): %s"
          % (mc_sample / 60, "met" if mc_sample <= 120 else "over"))
print("R10 budget: all benches %.1f CPU-min (at most 180): %s"
      % (total / 60, "met" if total <= 10800 else "over"))
try:
    verdict = json.load(open(report)).get("verdict")
except (OSError, ValueError):
    verdict = None
if verdict is None:
    print("run_times: %s is missing or unreadable" % report)
    bad = True
sys.exit(1 if bad else 0)
