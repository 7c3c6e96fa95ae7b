#!/usr/bin/env python3
"""Loop gain by Tian's double injection (a signoff command bench).

    python3 benches/loopgain.py LOOPFILE

LOOPFILE (TOML) names one feedback loop:
  cell     the subckt whose node is broken
  source   "netlist" ($SIGNOFF_NETLIST, the default) or a project file holding
           the subckt (its .include lines are inlined); the fixture then
           instantiates whatever that file defines
  node     the node broken inside the subckt
  driver   instance terminals that form the driving side of the break:
           "xm1" (every terminal of xm1 on the node) or "xm1:d" (d, g, s or b
           of a four-terminal device; or a 1-based position); "*:d" and "*:s"
           take that terminal of every device on the node
  flatten  true: inline the cell's instances of subckts defined in the same
           netlist first, so that a schematic and a flat extracted netlist of
           the cell break alike
  fixture  a deck body (sources, bias, one or more instances), reading .params
  instance the instance of the cell whose probe is read (default xdut; a
           nested one as xdut.xfa0); every instance of the cell carries a
           probe, all driven alike, so identical instances in parallel give
           the loop gain of their common mode
  outside  the node's name in the deck, where it is a port of a nested
           instance (default: found from the fixture's instance line)
  fmin, fmax, points   the .ac sweep (default 1e-3, 1e9, 20 a decade)
  [mode.NAME] params = {...}   one operating point a mode; the figures are
           NAME_pm_deg, NAME_gm_db, NAME_fu_hz and NAME_t0_db

The probe is bench-only: a copy of the one subckt, written into this run's
folder, gets a 0 V source from the driving side (node__lg) to the node and a
current source into the driving side. Two .ac runs at the mode's operating
point: voltage injection gives T_v = -v(drv)/v(node); current injection gives
T_i = i_drv/i_node (the shares of the injected current); then T = (T_v*T_i - 1)/(T_v + T_i + 2) (Tian, Kundert et
al., "Striving for small-signal stability", IEEE Circuits and Devices, 2001).
Phase margin is 180 deg plus the phase of T at its last unity crossing (phase
unwrapped from the bottom of the sweep); gain margin is -|T| in dB where the
phase next reaches -180 deg. If it never does within the sweep, the printed
gain margin is the bound -|T(fmax)| dB and a note says so. A failed run, a
loop that never crosses unity, or an unparsed line exits non-zero.
"""
import cmath
import math
import os
import re
import subprocess
import sys
import tomllib

TERMINALS = {"d": 1, "g": 2, "s": 3, "b": 4}


def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def inline_includes(path):
    base = os.path.dirname(path)
    out = []
    for line in joined_lines(open(path).read()):
        m = re.match(r"(?i)^\s*\.include\s+\"?([^\"\s]+)\"?", line)
        if m:
            inc = m.group(1)
            inc = inc if os.path.isabs(inc) else os.path.join(base, inc)
            out.extend(inline_includes(inc))
        else:
            out.append(line)
    return out


def subckts(lines):
    """{name: (ports, body lines)} of the subckts in lines."""
    out, cur = {}, None
    for line in lines:
        t = line.split()
        if t and t[0].lower() == ".subckt":
            cur = t[1].lower()
            out[cur] = ([x for x in t[2:] if "=" not in x], [])
        elif t and t[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            out[cur][1].append(line)
    return out


def flatten(lines, cell):
    """lines with subckt `cell` flattened: every instance of a subckt that the
    same lines define is inlined, its inner nodes and devices prefixed by the
    instance's name (xa_n), so that every device of the cell stands in it."""
    defs = subckts(lines)

    def expand(body, prefix, nodemap):
        out = []
        for line in body:
            t = line.split()
            if not t or t[0].startswith("*"):
                continue
            last = max(i for i, x in enumerate(t) if "=" not in x)
            name, nodes, model = t[0], t[1:last], t[last].lower()
            mapped = [nodemap.get(n, prefix + n if prefix else n) for n in nodes]
            if name.lower().startswith("x") and model in defs:
                ports, sub = defs[model]
                if len(ports) != len(mapped):
                    sys.exit("loopgain: %s has %d nodes, %s %d ports" % (name, len(mapped), model, len(ports)))
                inner = prefix + name + "_"
                out.extend(expand(sub, inner, dict(zip(ports, mapped))))
            else:
                out.append(" ".join([prefix + name] + mapped + t[last:]))
        return out

    if cell.lower() not in defs:
        sys.exit("loopgain: no subckt %s" % cell)
    ports, body = defs[cell.lower()]
    flat = expand(body, "", {p: p for p in ports})
    out, inside = [], False
    for line in lines:
        t = line.split()
        if t and t[0].lower() == ".subckt" and t[1].lower() == cell.lower():
            inside = True
            out.append(line)
            out.extend(flat)
            continue
        if inside and t and t[0].lower() == ".ends":
            inside = False
        if not inside:
            out.append(line)
    return out


def split_node(lines, cell, node, driver):
    """Return lines with subckt `cell` rewritten: the driver terminals on
    `node` moved to node__lg, and the probe added. Fails if the subckt, a
    driver instance or its terminal on the node is missing."""
    want, wild = {}, []
    for d in driver:
        name, _, term = d.partition(":")
        if name == "*":
            wild.append(TERMINALS.get(term) or int(term))
        else:
            want[name.lower()] = term
    out, inside, found, seen = [], False, False, set()
    for line in lines:
        t = line.split()
        if t and t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == cell.lower():
            inside = found = True
            out.append(line)
            out.append("vlgp %s__lg %s dc 0 ac {lg_v}" % (node, node))
            out.append("ilgp 0 %s__lg dc 0 ac {lg_i}" % node)
            continue
        if inside and t and t[0].lower() == ".ends":
            inside = False
        if inside and t and wild and t[0][:1].lower() in "xm":
            last = max(i for i, x in enumerate(t) if "=" not in x)
            hit = False
            for pos in wild:
                if pos < last and t[pos].lower() == node.lower():
                    t[pos] = node + "__lg"
                    hit = True
            if hit:
                seen.add("*")
                line = " ".join(t)
        if inside and t and t[0].lower() in want:
            term = want[t[0].lower()]
            # nodes run up to the last token without '=' (the model or subckt name)
            last = max(i for i, x in enumerate(t) if "=" not in x)
            nodes = list(range(1, last))
            if term:
                pos = TERMINALS.get(term, None) or int(term)
                nodes = [pos] if pos < last else []
            moved = False
            for i in nodes:
                if t[i].lower() == node.lower():
                    t[i] = node + "__lg"
                    moved = True
            if not moved:
                sys.exit("loopgain: %s has no terminal %s on %s" % (t[0], term or "", node))
            seen.add(t[0].lower())
            line = " ".join(t)
        out.append(line)
    if not found:
        sys.exit("loopgain: no subckt %s" % cell)
    missing = set(want) - seen
    if wild and "*" not in seen:
        missing.add("any device with a %s terminal on %s" % (" or ".join(str(w) for w in wild), node))
    if missing:
        sys.exit("loopgain: no instance %s in %s" % (", ".join(sorted(missing)), cell))
    return out


def read_wrdata(path, ncols):
    """Rows of (f, complex, complex, ...) from an ngspice wrdata file of
    complex vectors (each vector: f, re, im)."""
    rows = []
    for line in open(path):
        f = line.split()
        if not f:
            continue
        if len(f) != 3 * ncols:
            sys.exit("loopgain: unparsed line in %s: %r" % (path, line))
        v = [float(x) for x in f]
        rows.append((v[0],) + tuple(complex(v[3 * k + 1], v[3 * k + 2]) for k in range(ncols)))
    if not rows:
        sys.exit("loopgain: %s is empty" % path)
    return rows


def loop_gain(vrun, irun):
    """T(f) from the voltage-injection rows (f, v_drv, v_node, i_probe) and
    the current-injection rows (same columns)."""
    out = []
    for (f, vd, vn, _), (f2, _, _, ip) in zip(vrun, irun):
        if abs(f - f2) > 1e-6 * f:
            sys.exit("loopgain: the two sweeps differ at %g Hz" % f)
        # written in yv = 1/T_v and yi = 1/T_i, so that an ideal driver
        # (T_v or T_i infinite) needs no division by zero
        yv = -vn / vd
        # i_probe flows from node__lg into node: the load side's share of the
        # injected unit current; the driving side takes 1 - i_probe
        yi = ip / (1 - ip)
        out.append((f, (1 - yv * yi) / (yv + yi + 2 * yv * yi)))
    return out


def margins(tf):
    """(pm_deg, gm_db, fu_hz, t0_db, gm_is_bound) from [(f, T)], f rising."""
    ph = [math.degrees(cmath.phase(t)) for _, t in tf]
    # unwrap from the bottom of the sweep, the first point taken in (-180, 180]
    un = [ph[0]]
    for p in ph[1:]:
        d = p - un[-1]
        d -= 360 * round(d / 360)
        un.append(un[-1] + d)
    mag = [20 * math.log10(abs(t)) for _, t in tf]
    fs = [f for f, _ in tf]
    cross = [i for i in range(1, len(mag)) if mag[i - 1] >= 0 > mag[i]]
    if not cross:
        sys.exit("loopgain: |T| never falls through 0 dB within the sweep")
    i = cross[-1]
    a = mag[i - 1] / (mag[i - 1] - mag[i])
    lf = math.log10(fs[i - 1]) + a * (math.log10(fs[i]) - math.log10(fs[i - 1]))
    pu = un[i - 1] + a * (un[i] - un[i - 1])
    pm = 180 + pu
    gm, bound = None, False
    for k in range(i, len(un)):
        if k > 0 and (un[k - 1] + 180) * (un[k] + 180) <= 0 and un[k - 1] != un[k]:
            b = (un[k - 1] + 180) / (un[k - 1] - un[k])
            gm = -(mag[k - 1] + b * (mag[k] - mag[k - 1]))
            break
    if gm is None:
        gm, bound = -mag[-1], True
    return pm, gm, 10 ** lf, mag[0], bound


def main():
    loop = tomllib.load(open(sys.argv[1], "rb"))
    rdir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    node, cell = loop["node"], loop["cell"]
    src = loop.get("source", "netlist")
    if src == "netlist":
        lines = joined_lines(open(os.environ["SIGNOFF_NETLIST"]).read())
    else:
        lines = inline_includes(src)
    if loop.get("flatten"):
        lines = flatten(lines, cell)
    cells = split_node(lines, cell, node, loop["driver"])
    fixture = open(loop["fixture"]).read()
    fmin, fmax = loop.get("fmin", 1e-3), loop.get("fmax", 1e9)
    pts = loop.get("points", 20)
    probe = loop.get("instance", "xdut")
    drv = "%s.%s__lg" % (probe, node)
    nod = "%s.%s" % (probe, node)
    if "outside" in loop:
        # a port of a nested instance: the deck names the node itself
        nod = loop["outside"]
    ports = next(l.split()[2:] for l in cells
                 if l.split()[:2] and l.split()[0].lower() == ".subckt" and l.split()[1].lower() == cell.lower())
    ports = [p for p in ports if "=" not in p]
    if "outside" not in loop and node.lower() in [p.lower() for p in ports]:
        # a port: the node is named from outside, by the fixture's instance
        inst = [l.split() for l in joined_lines(fixture) if l.split()[:1] and l.split()[0].lower() == probe.lower()]
        if len(inst) != 1:
            sys.exit("loopgain: the fixture has no single instance %s" % probe)
        nod = inst[0][1 + [p.lower() for p in ports].index(node.lower())]
    cur = "i(v.%s.vlgp)" % probe
    for mode, spec in loop["mode"].items():
        params = "".join(".param %s=%s\n" % kv for kv in spec.get("params", {}).items())
        runs = {}
        for kind, (lv, li) in (("v", (1, 0)), ("i", (0, 1))):
            deck = os.path.join(rdir, "loop_%s_%s.sp" % (mode, kind))
            dat = os.path.join(rdir, "loop_%s_%s.dat" % (mode, kind))
            with open(deck, "w") as f:
                f.write("* loop gain of %s at %s, %s injection (benches/loopgain.py)\n" % (cell, node, kind))
                f.write(".include %s\n" % header)
                f.write("\n".join(cells) + "\n")
                f.write(fixture + "\n")
                f.write(params)
                f.write(".param lg_v=%d lg_i=%d\n" % (lv, li))
                f.write(".control\nop\nac dec %d %g %g\n" % (pts, fmin, fmax))
                f.write("wrdata %s v(%s) v(%s) %s\n.endc\n.end\n" % (dat, drv, nod, cur))
            log = deck[:-3] + ".log"
            with open(log, "w") as lf:
                r = subprocess.run(["ngspice", "-b", deck], cwd=rdir, stdout=lf, stderr=subprocess.STDOUT)
            text = open(log).read()
            if r.returncode != 0 or re.search(r"(?mi)^\s*error|simulation\(s\) aborted|singular matrix", text):
                sys.exit("loopgain: ngspice failed on %s (see %s)" % (deck, log))
            runs[kind] = read_wrdata(dat, 3)
        pm, gm, fu, t0, bound = margins(loop_gain(runs["v"], runs["i"]))
        if bound:
            print("note: %s: the phase of T does not reach -180 deg below %g Hz; %s_gm_db is the bound -|T(fmax)|" % (mode, fmax, mode))
        print("%s_pm_deg = %.4g" % (mode, pm))
        print("%s_gm_db = %.4g" % (mode, gm))
        print("%s_fu_hz = %.4g" % (mode, fu))
        print("%s_t0_db = %.4g" % (mode, t0))


if __name__ == "__main__":
    main()
