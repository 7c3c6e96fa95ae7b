#!/usr/bin/env python3
"""One device group at a time: which devices set the sector level's spread.

A signoff command bench (cell photoreceptor). For each group of the
photoreceptor's devices it writes a copy of the subckt in which every device
outside the group carries mm_ok=0 (its mismatch off), puts eight instances of
each copy in one deck, in reset at {ibg} on the bias emulation of the
photoreceptor bench (mismatch off there), powers them up in a 2 ms transient
and prints
the spread (sample sigma) of the eight levels vout for each group, and for
all devices together. Run with --samples 3 for three seeds (design review,
R14's run). Exits non-zero if ngspice fails or a level is missing.
"""
import math
import os
import re
import subprocess
import sys

from loopgain import joined_lines as joined

GROUPS = {
    "mfb": ["xmfb"],
    "ydrain": ["xmys", "xmpy"],
    "chain": ["xmp1", "xmpin", "xmnf", "xmn2", "xmpn"],
    "amp": ["xmpe", "xmpi", "xmpi2"],
    "load": ["xmbp", "xmbd", "xmnl1", "xmnl2", "xmnl3", "xmc"],
    "antileak": ["xman", "xmus", "xmnu", "xmpl", "xmnl4", "xmnl5", "xmnl6", "xmnl7"],
    "switch": ["xma", "xmsw"],
    "park": ["xmpk1", "xmpk2", "xmpk3", "xmpk4", "xmcl"],
}
N = 8


def subckt(lines, name):
    body, inside, head = [], False, None
    for line in lines:
        t = line.split()
        if t and t[0].lower() == ".subckt" and t[1].lower() == name:
            inside, head = True, t
            continue
        if inside and t and t[0].lower() == ".ends":
            return head, body
        if inside:
            body.append(line)
    sys.exit("pr_groups: no subckt %s in the netlist" % name)


def variant(head, body, keep, name):
    """The subckt renamed, mismatch off on every MOS device not in keep."""
    out = [" ".join([".subckt", name] + head[2:])]
    devices = set()
    for line in body:
        t = line.split()
        if t and re.match(r"(?i)^x", t[0]) and re.search(r"(?i)sg13_lv_[np]mos", line):
            devices.add(t[0].lower())
            if keep is not None and t[0].lower() not in keep:
                line = line + " mm_ok=0"
        out.append(line)
    out.append(".ends " + name)
    return out, devices


def main():
    rdir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    lines = joined(open(os.environ["SIGNOFF_NETLIST"]).read())
    head, body = subckt(lines, "photoreceptor")
    groups = dict(GROUPS)
    groups["all"] = None
    cells, inst, listed = [], [], set()
    for g, keep in groups.items():
        v, devices = variant(head, body, None if keep is None else set(keep), "pr_" + g)
        if keep is not None:
            missing = set(keep) - devices
            if missing:
                sys.exit("pr_groups: no device %s in photoreceptor" % ", ".join(sorted(missing)))
            listed |= set(keep)
        cells += v
        for k in range(N):
            inst.append("ipd_%s%d pd_%s%d 0 {ibg}" % (g, k, g, k))
            inst.append("cpd_%s%d pd_%s%d 0 0.5p" % (g, k, g, k))
            inst.append("x%s%d pd_%s%d vo_%s%d rst rst_b en en_b vbp vcas vdda 0 pr_%s" % (g, k, g, k, g, k, g))
    unlisted = devices - listed
    if unlisted:
        sys.exit("pr_groups: devices in no group: %s" % ", ".join(sorted(unlisted)))
    deck = os.path.join(rdir, "groups.sp")
    with open(deck, "w") as f:
        f.write("* photoreceptor levels with one device group's mismatch on (benches/pr_groups.py)\n")
        f.write(".include %s\n" % header)
        f.write("\n".join(cells) + "\n")
        f.write(".param ibg=%g\n" % float(os.environ.get("SIGNOFF_IBG", "1e-9")))
        f.write("""vdd vdda 0 {vdd}
vbias vbias 0 {vdd}
ven en 0 {vddd}
venb en_b 0 0
vrst rst 0 {vddd}
vrstb rst_b 0 0
xpu vbp vbp vbias vbias sg13_lv_pmos w=1u l=2u mm_ok=0
ibp vbp 0 10n
xct vcas vcas cx 0 sg13_lv_nmos w=1u l=2u mm_ok=0
xck1 cx vcas ck1 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck2 ck1 vcas ck2 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck3 ck2 vcas ck3 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck4 ck3 vcas ck4 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck5 ck4 vcas ck5 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck6 ck5 vcas ck6 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck7 ck6 vcas 0 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
icb vbias vcas 10n
""")
        f.write("\n".join(inst) + "\n")
        # levels from a power-up transient: an operating point can converge to
        # a state that breaks KCL (photoreceptor leak balance bench)
        f.write(".control\nsave all\ntran 10u 2m 0 10u uic\n")
        for g in groups:
            for k in range(N):
                f.write("meas tran l_%s%d find v(vo_%s%d) at=1.9m\n" % (g, k, g, k))
                f.write("echo @ %s %d $&l_%s%d\n" % (g, k, g, k))
        f.write(".endc\n.end\n")
    log = os.path.join(rdir, "groups.log")
    with open(log, "w") as lf:
        r = subprocess.run(["ngspice", "-b", deck], cwd=rdir, stdout=lf, stderr=subprocess.STDOUT)
    text = open(log).read()
    if r.returncode != 0 or re.search(r"(?mi)^\s*error|simulation\(s\) aborted|timestep too small", text):
        sys.exit("pr_groups: ngspice failed (see %s)" % log)
    levels = {g: {} for g in groups}
    for m in re.finditer(r"(?m)^@ (\w+) (\d+) ([-+0-9.eE]+)\s*$", text):
        levels[m.group(1)][int(m.group(2))] = float(m.group(3))
    for g in groups:
        v = [levels[g].get(k) for k in range(N)]
        if None in v:
            sys.exit("pr_groups: a level of group %s is missing (see %s)" % (g, log))
        mean = sum(v) / N
        sd = math.sqrt(sum((x - mean) ** 2 for x in v) / (N - 1))
        print("sigma_%s_mv = %.4g" % (g, 1e3 * sd))


if __name__ == "__main__":
    main()
