#!/usr/bin/env python3
"""The trim code's spread over flicker release phases (design review R7).

    python3 benches/code_spread.py [LOG]

signoff runs this after each run of benches/flicker_trim.sp (the bench's post
script); LOG defaults to that run's log, $SIGNOFF_DIR/run.log. The deck prints
for each release phase N (degrees of the flicker's sine at the rst_pr fall)
"code_ph<N> = <code>" and "flicker_sin_ph<N> = <s>", the flicker's sine at the
release read from the photodiode source. Printed (name = number):
  code_spread_lsb  the largest code less the smallest, in LSB (one code step)
  code_min, code_max
The phases must cover the flicker's period with no gap over 90 degrees (at
least four, as the review's case asks), each printed once, each code an
integer from 0 to 255, each with its sine within 0.02 of sin(N) (the phase
took). A missing log, a missing or repeated phase, a phase gap over 90
degrees, a garbled code or a sine that does not match exits non-zero: no
figure is made up.
Tested by tests/test_code_spread.py.
"""
import math
import os
import re
import sys

MAX_GAP_DEG = 90.0
SIN_TOL = 0.02
LINE = re.compile(r"(?m)^code_ph(\S*) = (.*)$")
SINE = re.compile(r"(?m)^flicker_sin_ph(\S*) = (.*)$")


def codes(text):
    """{phase in degrees: code} from a run's log; exits on a garbled line or
    a repeated phase."""
    out = {}
    for ph, val in LINE.findall(text):
        try:
            deg = float(ph)
            v = float(val.strip())
        except ValueError:
            sys.exit("code_spread: unparsed line 'code_ph%s = %s'" % (ph, val))
        if v != v or abs(v - round(v)) > 1e-9 or not 0 <= round(v) <= 255:
            sys.exit("code_spread: code_ph%s = %s is not a code from 0 to 255" % (ph, val))
        key = deg % 360.0
        if key in out:
            sys.exit("code_spread: phase %s printed twice" % ph)
        out[key] = int(round(v))
    return out


def check_phases(by_phase, text, tol=SIN_TOL):
    """Exits unless every phase's printed sine is sin(phase) within tol."""
    sines = {}
    for ph, val in SINE.findall(text):
        try:
            sines[float(ph) % 360.0] = float(val.strip())
        except ValueError:
            sys.exit("code_spread: unparsed line 'flicker_sin_ph%s = %s'" % (ph, val))
    for ph in by_phase:
        if ph not in sines:
            sys.exit("code_spread: no flicker_sin for phase %g" % ph)
        want = math.sin(math.radians(ph))
        if not abs(sines[ph] - want) <= tol:
            sys.exit("code_spread: the flicker's sine at the release of phase %g is %s, not %.3f"
                     % (ph, sines[ph], want))


def largest_gap(phases):
    """The largest step between neighbouring phases around the circle, degrees."""
    p = sorted(phases)
    return max((b - a) for a, b in zip(p, p[1:] + [p[0] + 360.0]))


def spread(by_phase, max_gap=MAX_GAP_DEG):
    """(spread, smallest, largest code); exits unless the phases cover the
    period with no gap over max_gap degrees."""
    if len(by_phase) < 2:
        sys.exit("code_spread: %d release phase(s) in the log, at least 4 needed" % len(by_phase))
    gap = largest_gap(by_phase.keys())
    if gap > max_gap + 1e-9:
        sys.exit("code_spread: the phases %s leave a gap of %g degrees (at most %g)"
                 % (sorted(by_phase), gap, max_gap))
    lo, hi = min(by_phase.values()), max(by_phase.values())
    return hi - lo, lo, hi


def main(argv):
    if len(argv) > 1:
        log = argv[1]
    else:
        if not os.environ.get("SIGNOFF_DIR"):
            sys.exit("code_spread: no log given and no SIGNOFF_DIR")
        log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    if not os.path.exists(log):
        sys.exit("code_spread: no %s" % log)
    with open(log) as f:
        text = f.read()
    by_phase = codes(text)
    check_phases(by_phase, text)
    s, lo, hi = spread(by_phase)
    print("code_min = %d" % lo)
    print("code_max = %d" % hi)
    print("code_spread_lsb = %d" % s)


if __name__ == "__main__":
    main(sys.argv)
