"""Centroid of each drawn fa_ab_array cell and the threshold offset a linear gradient gives it."""
# Reads build/layout/fa_ab_array.gds (make layout). Cell k is drawn as two halves,
# half_fa_k (its follower) and half_ab_k (its antibump), each placed once in the top
# cell. A half's centroid is the area-weighted centre of its gates (GatPoly over Activ,
# read from the device shapes); the cell's centroid is the mean of its two halves'; the
# array centre is the mean of all sixteen. Printed: the span between a cell's halves,
# its distance d_k from that centre, and its offset G * d_k, the threshold shift of
# cell k against the array's centre under a linear gradient G taken along d_k (the
# worst direction for that cell).
#
# G = 1 mV/mm (1 uV/um) of threshold voltage: an assumed figure, not the kit's (its
# mismatch cards have no position term, design review R27); every printed offset is
# linear in it. The gate area of the sixteen halves must equal that of the netlist that
# signoff simulates ($SIGNOFF_NETLIST, shorted dummies left out) within 0.5 %, so the
# GDS read is the circuit simulated. Exits non-zero, printing no figure, on a missing or
# unreadable GDS or netlist, a missing half, a half placed other than once, a half with
# no gates, or a gate area that differs.
import math
import os
import sys

GDS = os.path.join('build', 'layout', 'fa_ab_array.gds')
TOP = 'fa_ab_array'
G_UV_PER_UM = 1.0
GATE, ACTIV = (5, 0), (1, 0)


def fail(msg):
    sys.stderr.write('centroid: %s\n' % msg)
    sys.exit(1)


try:
    import klayout.db as db
except ImportError as e:
    fail('no klayout module (%s)' % e)

if not os.path.isfile(GDS):
    fail('%s is missing (make layout)' % GDS)
ly = db.Layout()
try:
    ly.read(GDS)
except Exception as e:                      # noqa: BLE001 - any reader error fails
    fail('%s is unreadable: %s' % (GDS, e))
top = ly.cell(TOP)
if top is None:
    fail('%s has no cell %s' % (GDS, TOP))
li_g = ly.find_layer(*GATE)
li_a = ly.find_layer(*ACTIV)
if li_g is None or li_a is None:
    fail('%s has no GatPoly or Activ layer' % GDS)


def half_centroid(name):
    """Gate-area centroid of the one instance of cell `name` in the top cell (um)."""
    cell = ly.cell(name)
    if cell is None:
        fail('no cell %s in %s' % (name, GDS))
    insts = [i for i in top.each_inst() if i.cell_index == cell.cell_index()]
    if len(insts) != 1 or insts[0].is_regular_array():
        fail('%s is placed %d times in %s, not once' % (name, len(insts), TOP))
    gates = (db.Region(cell.begin_shapes_rec(li_g)) &
             db.Region(cell.begin_shapes_rec(li_a)))
    gates.transform(insts[0].cplx_trans)
    area = sx = sy = 0.0
    for poly in gates.each():
        a = poly.area()
        c = poly.bbox().center()
        area += a
        sx += a * c.x
        sy += a * c.y
    if area <= 0:
        fail('%s has no gates' % name)
    return sx / area * ly.dbu, sy / area * ly.dbu, area * ly.dbu ** 2


SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6}


def value(text):
    t = text.lower()
    for suf in ('meg', 'f', 'p', 'n', 'u', 'm', 'k'):
        if t.endswith(suf):
            return float(t[:-len(suf)]) * SCALE[suf]
    return float(t)


def netlist_gate_area(path, name='fa_ab_array'):
    """Sum of W*L (um2) over the MOS devices of subckt `name`, hierarchy expanded."""
    raw = []

    def read(p, depth=0):
        try:
            text = open(p).read().splitlines()
        except OSError as e:
            fail('netlist %s is unreadable: %s' % (p, e))
        for ln in text:
            t = ln.split()
            if t and t[0].lower() == '.include' and depth < 5:
                inc = t[1].strip('"\'')
                read(inc if os.path.isabs(inc) else os.path.join(os.path.dirname(p), inc),
                     depth + 1)
            else:
                raw.append(ln)

    read(path)
    lines = []
    for ln in raw:
        if ln.startswith('+') and lines:
            lines[-1] += ' ' + ln[1:]
        else:
            lines.append(ln)
    subckts, cur = {}, None
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith('*'):
            continue
        key = t[0].lower()
        if key == '.subckt':
            cur = t[1].lower()
            subckts[cur] = []
        elif key == '.ends':
            cur = None
        elif cur is not None and key[0] in 'xm':
            subckts[cur].append(t)

    def area(sub, depth=0):
        if sub not in subckts or depth > 10:
            fail('netlist %s has no subckt %s' % (path, sub))
        total = 0.0
        for t in subckts[sub]:
            pars = dict(p.lower().split('=', 1) for p in t[1:] if '=' in p)
            words = [w.lower() for w in t[1:] if '=' not in w]
            mult = value(pars.get('m', '1'))
            model = words[-1]
            if model in ('sg13_lv_nmos', 'sg13_lv_pmos'):
                if len(set(words[:3])) == 1:
                    continue                  # a shorted dummy
                total += mult * value(pars['w']) * value(pars['l']) * 1e12
            elif model in subckts:
                total += mult * area(model, depth + 1)
        return total

    return area(name)


cells, spans, drawn = [], [], 0.0
for k in range(8):
    fx, fy, fa = half_centroid('half_fa_%d' % k)
    ax, ay, aa = half_centroid('half_ab_%d' % k)
    drawn += fa + aa
    cells.append(((fx + ax) / 2.0, (fy + ay) / 2.0))
    spans.append(math.hypot(fx - ax, fy - ay))
net = os.environ.get('SIGNOFF_NETLIST')
if net:
    simulated = netlist_gate_area(net)
    if abs(drawn - simulated) > 0.005 * simulated:
        fail('gate area %.2f um2 in the GDS against %.2f um2 in %s' % (drawn, simulated, net))
else:
    sys.stderr.write('centroid: SIGNOFF_NETLIST unset (a run by hand): gate area not compared\n')
    simulated = None
x0 = sum(c[0] for c in cells) / len(cells)
y0 = sum(c[1] for c in cells) / len(cells)

worst_d = 0.0
for k, (cx, cy) in enumerate(cells):
    d = math.hypot(cx - x0, cy - y0)
    worst_d = max(worst_d, d)
    print('cell%d_span_um = %.3f' % (k, spans[k]))
    print('cell%d_dist_um = %.6f' % (k, d))
    print('cell%d_offset_uv = %.6f' % (k, G_UV_PER_UM * d))
print('gate_area_um2 = %.2f' % drawn)
if simulated is not None:
    print('netlist_gate_area_um2 = %.2f' % simulated)
print('worst_dist_um = %.6f' % worst_d)
print('worst_offset_uv = %.6f' % (G_UV_PER_UM * worst_d))
