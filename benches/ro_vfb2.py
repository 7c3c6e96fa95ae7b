#!/usr/bin/env python3
"""Readout vfb2 budget (design review R15): the settled offset V_off = vout - vfb2
and the adaptation time constant tau_adapt, from operating points in normal mode.

vfb2 floats on C_fb2 and C_in2, so its settled level is where the net leakage of
the devices on it is carried by the adaptive element and the open reset switch:
V_off = -I_leak/g, tau_adapt = C_fb2/g (architecture, Revision 2). A plain .op of
the floating node is not usable at the fA level: each cap_cmim carries a 55 mOhm
series resistor, whose 18 S against a node balanced to fA leaves a few fA of
rounding. So this bench copies the readout subckt from $SIGNOFF_NETLIST, puts a
0 V ammeter in series with every device terminal on vfb2 (the capacitors stay on
the node) and holds vfb2 at vout + dv with a voltage-controlled source: at dv = 0
the ammeters give each device's leakage, at dv = +-20 mV the conductance g. C_fb2
is measured by an .ac on a copy of the C_fb2 instance at the same corner.
The fixture is the readout on the real bias block, in normal mode, with its input
at I_T (1.5 x a tail stack's current, as in the readout_loop bench).

Prints voff_mv, tau_ms, ileak_fa, g_ps, cfb2_ff and the leakage of each device
(leak_<instance>_fa, positive into vfb2). Exits non-zero if a run fails.
"""
import os
import re
import subprocess
import sys

from loopgain import joined_lines as joined

NODE = "vfb2"


def probe_copy(lines):
    """The readout subckt with an ammeter on each non-capacitor terminal on vfb2,
    and the C_fb2 instance's parameters (the cap between vfb2 and vout)."""
    out, inside, names, cfb = [], False, [], None
    for line in lines:
        t = line.split()
        if t and t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == "readout":
            inside = True
            out.append(line)
            out.append("efx %s_f vss vout vss 1" % NODE)
            out.append("vdvx %s_f %s dc {-dvx}" % (NODE, NODE))
            continue
        if inside and t and t[0].lower() == ".ends":
            inside = False
        if inside and t and t[0][0].lower() == "x" and NODE in [x.lower() for x in t]:
            last = max(i for i, x in enumerate(t) if "=" not in x)
            model = t[last].lower()
            if model.startswith("cap_cmim"):
                if sorted(x.lower() for x in t[1:3]) == sorted([NODE, "vout"]):
                    cfb = " ".join(x for x in t[last:] if "=" in x)
                out.append(line)
                continue
            nm = t[0]
            for i in range(1, last):
                if t[i].lower() == NODE:
                    t[i] = "%s_%s" % (NODE, nm)
            out.append(" ".join(t))
            out.append("vam_%s %s %s_%s 0" % (nm, NODE, NODE, nm))
            names.append(nm)
            continue
        out.append(line)
    if not names or cfb is None:
        sys.exit("ro_vfb2: no readout subckt with devices and C_fb2 on %s" % NODE)
    return out, names, cfb


FIXTURE = """
.param ibg=1n
vdd vdda 0 {vdd}
vhost vhost 0 {vdd}
iib vhost ibias dc 20n
ven en 0 {vddd}
vrstb rst_b 0 {vdd}
xb ibias en en_b vbn_fa vbn_ab vcasn vbp_pr vbn_dac vbp_dac vdda 0 bias
vmeas im 0 0.5
xic1 im vcasn ic1 0 sg13_lv_nmos w=1u l=2u
xic2 ic1 vbn_ab 0 0 sg13_lv_nmos w=1u l=2u
fin iro 0 vmeas -1.5
cload vout 0 1p
xdut iro vout vref rst_b en_b vcasn vbn_ab vdda 0 readout
* C_fb2 alone, for its value at this corner
vac ca 0 dc 0 ac 1
xcm ca 0 cap_cmim %s
"""


def measure(rdir, header, netlist_text):
    """The readout's vfb2 budget from three operating points in rdir: a dict of
    voff (settled vout - vfb2, V), g (S), ileak (A, into vfb2), cfb2 (F) and
    leaks ({device: A}). Exits non-zero if a run fails."""
    lines = joined(netlist_text)
    cells, names, cfb = probe_copy(lines)
    res = {}
    for tag, dv in (("0", 0.0), ("p", 0.02), ("m", -0.02)):
        deck = os.path.join(rdir, "vfb2_%s.sp" % tag)
        dat = os.path.join(rdir, "vfb2_%s.dat" % tag)
        with open(deck, "w") as f:
            f.write("* readout vfb2 leakage probe, dv = %g V (benches/ro_vfb2.py)\n" % dv)
            f.write(".include %s\n" % header)
            f.write("\n".join(cells) + "\n")
            f.write(FIXTURE % cfb)
            f.write(".param dvx=%g\n" % dv)
            f.write(".control\nop\n")
            f.write("print %s > %s\n" % (" ".join("i(v.xdut.vam_%s)" % n for n in names), dat))
            f.write("print v(vout) v(xdut.%s) > %s.v\n" % (NODE, dat))
            if tag == "0":
                f.write("ac lin 1 1k 1k\nlet cfb2_ff = 1e15*abs(i(vac))/(2*3.14159265*1e3)\n")
                f.write("print cfb2_ff > %s.c\n" % dat)
            f.write(".endc\n.end\n")
        log = deck[:-3] + ".log"
        with open(log, "w") as lf:
            r = subprocess.run(["ngspice", "-b", deck], cwd=rdir, stdout=lf, stderr=subprocess.STDOUT)
        text = open(log).read()
        if r.returncode != 0 or re.search(r"(?mi)^\s*error|simulation\(s\) aborted|singular matrix", text):
            sys.exit("ro_vfb2: ngspice failed on %s (see %s)" % (deck, log))
        vals = {}
        for m in re.finditer(r"i\(v\.xdut\.vam_(\S+)\)\s*=\s*(\S+)", open(dat).read()):
            # the ammeter's current flows from vfb2 into the device: into vfb2 is minus it
            vals[m.group(1)] = -float(m.group(2))
        if set(vals) != set(n.lower() for n in names) and set(vals) != set(names):
            sys.exit("ro_vfb2: unparsed currents in %s" % dat)
        res[tag] = vals
        if tag == "0":
            m = re.search(r"cfb2_ff\s*=\s*(\S+)", open(dat + ".c").read())
            if not m:
                sys.exit("ro_vfb2: no C_fb2 in %s.c" % dat)
            cfb2 = float(m.group(1)) * 1e-15
    ileak = sum(res["0"].values())
    # vfb2 = vout + dv; current into vfb2 falls as vfb2 rises: g = -dI/dv
    g = -(sum(res["p"].values()) - sum(res["m"].values())) / 0.04
    if g <= 0:
        sys.exit("ro_vfb2: conductance on vfb2 is not positive (%g S)" % g)
    # settled: g*(vout - vfb2) + I_leak = 0, so vout - vfb2 = -I_leak/g
    return {"voff": -ileak / g, "g": g, "ileak": ileak, "cfb2": cfb2, "leaks": res["0"]}


def main():
    m = measure(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                open(os.environ["SIGNOFF_NETLIST"]).read())
    print("ileak_fa = %.4g" % (m["ileak"] * 1e15))
    print("g_ps = %.4g" % (m["g"] * 1e12))
    print("cfb2_ff = %.4g" % (m["cfb2"] * 1e15))
    print("voff_mv = %.4g" % (m["voff"] * 1e3))
    print("tau_ms = %.4g" % (m["cfb2"] / m["g"] * 1e3))
    for n, v in sorted(m["leaks"].items()):
        print("leak_%s_fa = %.4g" % (n, v * 1e15))


if __name__ == "__main__":
    main()
