# fa_ab_array layout: eight fa_ota + antibump cells, common-centroid, from SG13_dev PCells.
#
# Run by `make layout` (klayout -zz -r layout/fa_ab_array.py, KLAYOUT_PATH at the kit's
# klayout folder). Writes build/layout/fa_ab_array.gds and doc/fa_ab_array.png.
#
# Floorplan (architecture, Revision 2, Drawn core). Cell k (sector k, A..H) is split in
# two halves: its follower (fa_ota k) and its antibump (antibump k). These are the only
# parts of a cell joined by port nets alone (vrcp_k, vavg, isum, the bias lines and the
# rails): a cut through either sub-circuit would run its inner nodes across the array,
# and the antibump's three-unit outer legs and 0.4 um middle fingers cannot be halved
# without changing their electrical size. The sixteen halves stand in two rows about a
# central channel: follower row A B C D E F G H on top, antibump row H G F E D C B A
# below, so that the row order read on is A..H H..A and each cell's two halves lie
# point-symmetric about the array centre (the gate centroid of a half is placed on the
# mirror image of its partner's through the centre). A linear gradient thus gives every
# cell the same mean shift, zero at the centre; its follower and its antibump move by
# equal and opposite amounts, which mainly scale their tail currents. Inside each half the
# input pair and the mirror pair are stacked on one x, the middle devices form a
# cross-quad, the outer units run ABBAAB (v1 and v2 centroids 2.2 um apart), and every
# half of a row is the same drawing, so any intra-cell offset from a gradient is the
# same for all eight cells. Dummy devices close both ends of both rows. The channel
# holds the spine (isum and vavg, at the centre line) and the eight vrcp tracks, each
# the full length of the array between two vss shields, so every sector's input sees
# the same wire load.
#
# Layers: Metal1 device strips and local links, Metal2 local and channel tracks (x),
# Metal3 risers and drops (y). All devices R0 (gates in y), taps drawn as strips.
import os
import sys
import pya


def fail(msg):
    # klayout -zz swallows SystemExit: say it and stop with a non-zero status
    sys.stderr.write('fa_ab_array.py: %s\n' % msg)
    sys.stderr.flush()
    os._exit(1)

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..'))
GDS = os.path.join(ROOT, 'build', 'layout', 'fa_ab_array.gds')
PNG = os.path.join(ROOT, 'doc', 'fa_ab_array.png')

LY = pya.Layout()
LY.dbu = 0.001
LY.technology_name = 'sg13g2'
TOP = LY.create_cell('fa_ab_array')

L_ACT = LY.layer(1, 0)
L_GP = LY.layer(5, 0)
L_CNT = LY.layer(6, 0)
L_M1 = LY.layer(8, 0)
L_M1P = LY.layer(8, 2)
L_V1 = LY.layer(19, 0)
L_M2 = LY.layer(10, 0)
L_M2P = LY.layer(10, 2)
L_V2 = LY.layer(29, 0)
L_M3 = LY.layer(30, 0)
L_PSD = LY.layer(14, 0)
L_NW = LY.layer(31, 0)


def q(v):
    """um to database units on the 5 nm grid."""
    return int(round(v * 200.0)) * 5


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(pya.Box(q(min(x0, x1)), q(min(y0, y1)),
                                      q(max(x0, x1)), q(max(y0, y1))))


def um(v):
    return '%gu' % v


# ---------------------------------------------------------------------------
# devices
PCELLS = {}


def pcell(kind, w, l, ng):
    key = (kind, w, l, ng)
    if key not in PCELLS:
        # one PCell variant at a time, parameters as strings
        c = LY.create_cell(kind, 'SG13_dev', {'w': um(w), 'l': um(l), 'ng': str(ng)})
        if c is None:
            fail('SG13_dev %s did not draw (KLAYOUT_PATH?)' % kind)
        PCELLS[key] = c
    return PCELLS[key]


class Dev(object):
    """One PCell at (x, y) = lower left of its Activ; strips and gates in cell units."""

    def __init__(self, cell, kind, w, l, x, y, ng=1):
        self.cell, self.w, self.l, self.ng, self.x, self.y = cell, w, l, ng, x, y
        pc = pcell(kind, w, l, ng)
        cell.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(q(x), q(y))))
        # contact columns at 0.15 + i*(l + 0.38); col 0 source, then drain, source ...
        self.cols = [x + 0.15 + i * (l + 0.38) for i in range(ng + 1)]
        self.gates = [(x + 0.34 + i * (l + 0.38), x + 0.34 + i * (l + 0.38) + l)
                      for i in range(ng)]
        self.top = y + w / ng            # finger width: the PCell splits w over ng
        self.right = x + 0.68 + ng * l + (ng - 1) * 0.38
        m1 = pya.Region(pc.begin_shapes_rec(L_M1))
        xs = sorted((b.bbox().left + b.bbox().right) / 2000.0 + x for b in m1.each_merged())
        for a, b in zip(xs, self.cols):
            if abs(a - b) > 0.002:
                fail('PCell %s %s/%s x%d strips at %s, not %s' % (kind, w, l, ng, xs, self.cols))

    def gate_pad(self, side, cx=None, bar=False):
        """Poly pad, contact and Metal1 pad on one side of the gate(s); returns (cx, cy)."""
        c = self.cell
        g0, g1 = self.gates[0][0], self.gates[-1][1]
        if cx is None:
            mid = self.gates[len(self.gates) // 2]
            cx = (mid[0] + mid[1]) / 2.0
        if side == 'b':
            ya, yb, cy = self.y - 0.38, self.y - 0.10, self.y - 0.23
        else:
            ya, yb, cy = self.top + 0.10, self.top + 0.38, self.top + 0.23
        if bar:
            box(c, L_GP, g0, ya, g1, yb)
        box(c, L_GP, cx - 0.15, ya, cx + 0.15, yb)
        box(c, L_CNT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        box(c, L_M1, cx - 0.15, cy - 0.16, cx + 0.15, cy + 0.16)
        return cx, cy


def via1(cell, x, y):
    box(cell, L_V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, L_M1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(cell, L_M2, x - 0.145, y - 0.10, x + 0.145, y + 0.10)


def via2(cell, x, y):
    box(cell, L_V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, L_M2, x - 0.145, y - 0.10, x + 0.145, y + 0.10)
    box(cell, L_M3, x - 0.10, y - 0.145, x + 0.10, y + 0.145)


def m1v(cell, x, y0, y1):
    box(cell, L_M1, x - 0.08, y0, x + 0.08, y1)


def m1h(cell, y, x0, x1):
    box(cell, L_M1, x0, y - 0.08, x1, y + 0.08)


def m2h(cell, y, x0, x1):
    box(cell, L_M2, x0 - 0.10, y - 0.10, x1 + 0.10, y + 0.10)


def m2v(cell, x, y0, y1):
    box(cell, L_M2, x - 0.10, y0 - 0.10, x + 0.10, y1 + 0.10)


def m3v(cell, x, y0, y1):
    box(cell, L_M3, x - 0.10, min(y0, y1) - 0.10, x + 0.10, max(y0, y1) + 0.10)


def strip_to(cell, x, y_strip, y_track):
    """Metal1 from a contact strip end to a Metal2 track, with the via."""
    m1v(cell, x, min(y_strip, y_track), max(y_strip, y_track))
    via1(cell, x, y_track)


def ptap(cell, x0, x1, y):
    """Substrate tie strip (vss): Activ 0.5 um high under pSD, contacts, Metal1."""
    box(cell, L_ACT, x0, y, x1, y + 0.5)
    box(cell, L_PSD, x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.6)
    n = int((x1 - x0 - 0.3) / 0.5)
    xs = x0 + (x1 - x0 - (n - 1) * 0.5) / 2.0
    for i in range(n):
        box(cell, L_CNT, xs + i * 0.5 - 0.08, y + 0.17, xs + i * 0.5 + 0.08, y + 0.33)
    box(cell, L_M1, x0, y + 0.07, x1, y + 0.43)


def ntap(cell, x0, x1, y):
    """Well tie strip (vdda): Activ 0.5 um high, contacts, Metal1 (inside NWell)."""
    box(cell, L_ACT, x0, y, x1, y + 0.5)
    n = int((x1 - x0 - 0.3) / 0.5)
    xs = x0 + (x1 - x0 - (n - 1) * 0.5) / 2.0
    for i in range(n):
        box(cell, L_CNT, xs + i * 0.5 - 0.08, y + 0.17, xs + i * 0.5 + 0.08, y + 0.33)
    box(cell, L_M1, x0, y + 0.07, x1, y + 0.43)


P = 43.0          # pitch of the halves (the follower's width)

# ---------------------------------------------------------------------------
# follower half (fa_ota k): pins leave at its bottom edge (the channel side)
FA_PINS = {'vbn': 2.54, 'vin': 14.0, 'vavg': 40.0}   # Metal3 drop x


def draw_fa(c):
    ptap(c, 0.0, P, 0.0)                                  # vss rail
    ntap(c, 0.3, 37.0, 14.4)                              # vdda rail in the well
    box(c, L_M1, 0.0, 14.47, P, 14.83)                    # rail on to the next half
    box(c, L_NW, 0.0, 7.6, 37.4, 15.3)
    box(c, L_PSD, 0.82, 8.3, 37.16, 13.9)                 # one pSD over the four pFETs
    m5 = Dev(c, 'nmos', 1.0, 2.0, 1.2, 1.4)              # tail
    m1 = Dev(c, 'nmos', 0.75, 36.0, 0.5, 3.6)            # + input, lower
    m2 = Dev(c, 'nmos', 0.75, 36.0, 0.5, 6.0)            # - input, lower
    m1c = Dev(c, 'nmos', 8.0, 1.0, 38.0, 3.6)            # + input, upper
    m2c = Dev(c, 'nmos', 8.0, 1.0, 40.3, 3.6)            # - input, upper
    m4 = Dev(c, 'pmos', 1.25, 15.0, 1.0, 8.6)            # mirror output, lower
    m3 = Dev(c, 'pmos', 1.25, 15.0, 1.0, 11.2)           # mirror diode, lower
    m3c = Dev(c, 'pmos', 5.0, 1.0, 33.0, 8.6)            # mirror diode, upper
    m4c = Dev(c, 'pmos', 5.0, 1.0, 35.3, 8.6)            # mirror output, upper
    # vss: tail source to the rail
    m1v(c, m5.cols[0], 0.3, m5.y)
    # vbn: tail gate, down to the channel
    gx, gy = m5.gate_pad('b')
    via1(c, gx, gy)
    m2v(c, gx, 0.40, gy)
    via2(c, gx, 0.45)
    m3v(c, FA_PINS['vbn'], -0.5, 0.45)
    # tail: both input sources and the tail drain
    m1v(c, m1.cols[0], 2.62, m2.top)
    m1h(c, 2.70, m1.cols[0] - 0.08, m5.cols[1] + 0.08)
    m1v(c, m5.cols[1], m5.top, 2.78)
    # vin: xm1 and xm1c gates on one Metal2 track
    p1 = m1.gate_pad('b', cx=10.0)
    p1c = m1c.gate_pad('b')
    via1(c, p1[0], p1[1])
    via1(c, p1c[0], p1c[1])
    m2h(c, p1[1], p1[0], p1c[0])
    via2(c, FA_PINS['vin'], p1[1])
    m3v(c, FA_PINS['vin'], -0.5, p1[1])
    # x1: xm1 drain to xm1c source
    box(c, L_M1, m1.cols[1] - 0.08, m1.y, m1c.cols[0] + 0.08, m1.y + 0.30)
    # x2: xm2 drain to xm2c source, over xm1c
    via1(c, m2.cols[1], m2.y + 0.375)
    via1(c, m2c.cols[0], m2.y + 0.375)
    m2h(c, m2.y + 0.375, m2.cols[1], m2c.cols[0])
    # vavg: xm2 gate, xm2c gate and drain, xm4c drain
    p2 = m2.gate_pad('b', cx=36.14)
    p2c = m2c.gate_pad('b')
    box(c, L_M1, p2c[0] - 0.15, p2c[1] - 0.16, m2c.cols[1] + 0.08, p2c[1] + 0.16)
    m1v(c, m2c.cols[1], p2c[1], m2c.y)
    via1(c, p2[0], p2[1])
    via1(c, m2c.cols[1], p2[1])
    m2h(c, p2[1], p2[0], m2c.cols[1])
    via1(c, m4c.cols[1], 9.4)
    m2v(c, p2[0], p2[1], 9.4)
    m2h(c, 9.4, p2[0], m4c.cols[1])
    via2(c, FA_PINS['vavg'], p2[1])
    m3v(c, FA_PINS['vavg'], -0.5, p2[1])
    # vdda: mirror sources to the well tie
    m1v(c, m4.cols[0], m4.y, 14.6)
    # x3: xm3 drain to xm3c source
    box(c, L_M1, m3.cols[1] - 0.08, 11.5, m3c.cols[0] + 0.08, 11.8)
    # x4: xm4 drain to xm4c source, over xm3c
    via1(c, m4.cols[1], 9.2)
    via1(c, m4c.cols[0], 9.2)
    m2h(c, 9.2, m4.cols[1], m4c.cols[0])
    # nd: mirror gates, xm3c drain, xm1c drain
    g4 = m4.gate_pad('t', cx=8.0)
    g3 = m3.gate_pad('t', cx=8.0)
    g3c = m3c.gate_pad('t')
    g4c = m4c.gate_pad('t')
    for g in (g4, g3, g3c, g4c):
        via1(c, g[0], g[1])
    m2v(c, 8.0, g4[1], 13.85)
    m2h(c, 13.85, 8.0, m1c.cols[1])
    m2v(c, g3c[0], g3c[1], 13.85)
    m2v(c, g4c[0], g4c[1], 13.85)
    via1(c, m3c.cols[1], 13.3)
    m2v(c, m3c.cols[1], 13.3, 13.85)
    via1(c, m1c.cols[1], 11.3)
    m2v(c, m1c.cols[1], 11.3, 13.85)


# ---------------------------------------------------------------------------
# antibump half (antibump k): pins leave at its top edge (the channel side)
AB_TOP = 11.0
AB_PINS = {'vbn': 0.6, 'vcas': 1.54, 'v1': 12.42, 'vmid': 20.5, 'v2': 28.86,
           'isum': 40.0}   # Metal3 riser x


def draw_ab(c):
    ptap(c, 0.0, P, 0.0)                                  # vss rail
    m5 = Dev(c, 'nmos', 1.0, 2.0, 0.2, 1.2)              # tail sink
    m6 = Dev(c, 'nmos', 1.0, 2.0, 0.2, 3.0)              # tail cascode
    # outer units, ABBAAB (A = v1, B = v2); chains top (isum) .. bottom (tail)
    u = [Dev(c, 'nmos', 0.5, 5.0, 3.7 + s * 6.68, 3.0) for s in range(6)]
    # v1: top slot 4, middle slot 3, bottom slot 0; v2: top 5, middle 2, bottom 1
    # middle leg, cross-quad: row 1 bottoms (xm3a v1 | xm3b v2), row 2 tops (xm4a v2 | xm4b v1)
    m3a = Dev(c, 'nmos', 1.2, 5.0, 3.7, 6.2, ng=3)
    m3b = Dev(c, 'nmos', 1.2, 5.0, 21.14, 6.2, ng=3)
    m4a = Dev(c, 'nmos', 1.2, 5.0, 3.7, 8.6, ng=3)
    m4b = Dev(c, 'nmos', 1.2, 5.0, 21.14, 8.6, ng=3)
    # vss: sink source to the rail
    m1v(c, m5.cols[0], 0.3, m5.y)
    # vbn: sink gate
    g5 = m5.gate_pad('b')
    via1(c, g5[0], g5[1])
    m2h(c, g5[1], AB_PINS['vbn'], g5[0])
    via2(c, AB_PINS['vbn'], g5[1])
    m3v(c, AB_PINS['vbn'], g5[1], AB_TOP + 0.5)
    # ncs: sink drain to cascode source
    m1v(c, m5.cols[1], m5.top, 2.61)
    m1h(c, 2.53, m6.cols[0] - 0.08, m5.cols[1] + 0.08)
    m1v(c, m6.cols[0], 2.45, m6.y)
    # vcas: cascode gate
    g6 = m6.gate_pad('t')
    via1(c, g6[0], g6[1])
    box(c, L_M2, g6[0] - 0.15, g6[1] - 0.13, g6[0] + 0.15, 4.65)
    via2(c, AB_PINS['vcas'], 4.5)
    m3v(c, AB_PINS['vcas'], 4.5, AB_TOP + 0.5)
    # outer gates: v1 track at 2.0, v2 track at 1.4
    gx = {}
    for s, y in ((0, 2.0), (3, 2.0), (4, 2.0), (1, 1.4), (2, 1.4), (5, 1.4)):
        gx[s], gy = u[s].gate_pad('b')
        m1v(c, gx[s], y, gy)
        via1(c, gx[s], y)
    m2h(c, 2.0, gx[0], gx[4])
    m2h(c, 1.4, gx[1], gx[5])
    # series links between adjacent units (n1a: slot 3 drain - slot 4 source,
    # n2b: slot 1 drain - slot 2 source)
    box(c, L_M1, u[3].cols[1] - 0.08, u[3].top, u[4].cols[0] + 0.08, u[3].top + 0.30)
    box(c, L_M1, u[1].cols[1] - 0.08, u[1].top, u[2].cols[0] + 0.08, u[1].top + 0.30)
    T1, T2, T3, T4 = 4.3, 4.9, 5.5, 7.6
    # n1b (slot 0 drain - slot 3 source) and isum (slot 4 and 5 drains) on T1
    for x in (u[0].cols[1], u[3].cols[0], u[4].cols[1], u[5].cols[1]):
        strip_to(c, x, u[0].top, T1)
    m2h(c, T1, u[0].cols[1], u[3].cols[0])
    m2h(c, T1, u[4].cols[1], u[5].cols[1])
    # n2a (slot 2 drain - slot 5 source) on T2
    for x in (u[2].cols[1], u[5].cols[0]):
        strip_to(c, x, u[0].top, T2)
    m2h(c, T2, u[2].cols[1], u[5].cols[0])
    # tail on T3: cascode drain, outer bottoms (slots 0 and 1), middle bottoms' sources
    for x in (m6.cols[1], u[0].cols[0], u[1].cols[0]):
        strip_to(c, x, u[0].top if x != m6.cols[1] else m6.top, T3)
    for m in (m3a, m3b):
        for x in (m.cols[0], m.cols[2]):
            strip_to(c, x, m.y, T3)
    m2h(c, T3, m6.cols[1], m3b.cols[2])
    # nma, nmb on T4: bottom drains up, top sources down
    for lo, hi in ((m3a, m4a), (m3b, m4b)):
        for x in (lo.cols[1], lo.cols[3]):
            strip_to(c, x, lo.top, T4)
        for x in (hi.cols[0], hi.cols[2]):
            strip_to(c, x, hi.y, T4)
        m2h(c, T4, hi.cols[0], lo.cols[3])
    # vmid (vdda): top drains to a track at 10.5
    for m in (m4a, m4b):
        for x in (m.cols[1], m.cols[3]):
            strip_to(c, x, m.top, 10.5)
    m2h(c, 10.5, m4a.cols[1], m4b.cols[3])
    via2(c, AB_PINS['vmid'], 10.5)
    m3v(c, AB_PINS['vmid'], 10.5, AB_TOP + 0.5)
    # middle gates: poly bars, bottoms below row 1, tops above row 2
    ga = m3a.gate_pad('b', bar=True)                       # v1
    gb = m3b.gate_pad('b', bar=True)                       # v2
    ha = m4a.gate_pad('t', bar=True)                       # v2
    hb = m4b.gate_pad('t', bar=True)                       # v1
    for g in (ga, gb, hb):
        via1(c, g[0], g[1])
    # v1 riser: outer v1 track, xm3a, xm4b
    m2h(c, ga[1], ga[0], AB_PINS['v1'])
    via2(c, AB_PINS['v1'], ga[1])
    m2h(c, hb[1], AB_PINS['v1'], hb[0])
    via2(c, AB_PINS['v1'], hb[1])
    via2(c, AB_PINS['v1'], 2.0)
    m3v(c, AB_PINS['v1'], 2.0, AB_TOP + 0.5)
    # v2 riser: outer v2 track, xm3b, xm4a (its pad raised to 9.9)
    m2h(c, gb[1], AB_PINS['v2'], gb[0])
    via2(c, AB_PINS['v2'], gb[1])
    m1v(c, ha[0], ha[1], 9.9)
    via1(c, ha[0], 9.9)
    m2h(c, 9.9, ha[0], AB_PINS['v2'])
    via2(c, AB_PINS['v2'], 9.9)
    via2(c, AB_PINS['v2'], 1.4)
    m3v(c, AB_PINS['v2'], 1.4, AB_TOP + 0.5)
    # isum riser
    via2(c, AB_PINS['isum'], T1)
    m3v(c, AB_PINS['isum'], T1, AB_TOP + 0.5)


# ---------------------------------------------------------------------------
# dummies: devices of each row's widths at both ends, every terminal on its rail
def dummy(c, kind, w, l, x, y, rail_y):
    d = Dev(c, kind, w, l, x, y)
    if kind == 'nmos':
        gx, gy = d.gate_pad('b')
        box(c, L_M1, d.cols[0] - 0.08, gy - 0.16, d.cols[1] + 0.08, gy + 0.16)
        m1v(c, d.cols[1], gy, d.y)
        m1v(c, d.cols[0], rail_y, d.y)
    else:
        gx, gy = d.gate_pad('t')
        box(c, L_M1, d.cols[0] - 0.08, gy - 0.16, d.cols[1] + 0.08, gy + 0.16)
        m1v(c, d.cols[1], d.top, gy)
        m1v(c, d.cols[0], d.top, rail_y)


DW = 4.2          # width of a dummy column


def draw_fa_dummy(c, side):
    x0, x1 = (-DW, 0.0) if side == 'l' else (P, P + DW)
    ptap(c, x0, x1, 0.0)
    box(c, L_M1, x0, 14.47, x1 + (0.3 if side == 'l' else 0.0), 14.83)
    if side == 'l':
        box(c, L_NW, x0, 7.6, 0.0, 15.3)
        ntap(c, x0 + 0.3, 0.3, 14.4)
        for w, y in ((1.0, 1.4), (0.75, 3.6), (0.75, 6.0)):
            dummy(c, 'nmos', w, 2.0, -3.4, y, 0.3)
        for y in (8.6, 11.2):
            dummy(c, 'pmos', 1.25, 2.0, -3.4, y, 14.6)
    else:
        dummy(c, 'nmos', 8.0, 1.0, P + 0.8, 3.6, 0.3)


def draw_ab_dummy(c, side):
    x0, x1 = (-DW, 0.0) if side == 'l' else (P, P + DW)
    ptap(c, x0, x1, 0.0)
    if side == 'l':
        rows = ((1.0, 1.2), (1.0, 3.0), (0.4, 6.2), (0.4, 8.6))
        xd = -3.4
    else:
        rows = ((1.0, 1.2), (0.5, 3.0), (0.4, 6.2), (0.4, 8.6))
        xd = P + 0.6
    for w, y in rows:
        dummy(c, 'nmos', w, 2.0, xd, y, 0.3)


# ---------------------------------------------------------------------------
def gate_centroid(cell):
    """Gate-area centroid (x, y, area) of a cell's devices: GatPoly over Activ."""
    gates = (pya.Region(cell.begin_shapes_rec(L_GP)) &
             pya.Region(cell.begin_shapes_rec(L_ACT)))
    a = sx = sy = 0.0
    for p in gates.each():
        b = p.bbox()
        ar = p.area() * 1e-6
        a += ar
        sx += ar * (b.left + b.right) / 2000.0
        sy += ar * (b.bottom + b.top) / 2000.0
    if a <= 0:
        fail('no gates in %s' % cell.name)
    return sx / a, sy / a, a


fa_cells, ab_cells = [], []
for k in range(8):
    c = LY.create_cell('half_fa_%d' % k)
    draw_fa(c)
    fa_cells.append(c)
    c = LY.create_cell('half_ab_%d' % k)
    draw_ab(c)
    ab_cells.append(c)
xcf, ycf, _ = gate_centroid(fa_cells[0])
xca, yca, _ = gate_centroid(ab_cells[0])

# channel tracks (Metal2, y from the centre), bottom to top. Every vrcp track runs the
# full length between two vss shields, so all eight inputs see the same wire load and
# none couples to another; the spine (isum, vavg) at the centre, a free slot between.
S = 'shield'
TRACKS = ['vbn_ab', 'vcas', 'vdda', S, 'vrcp7', S, 'vrcp6', S, 'vrcp5', S, 'vrcp4', S,
          'isum', None, 'vavg', S, 'vrcp3', S, 'vrcp2', S, 'vrcp1', S, 'vrcp0', S, 'vbn_fa']
TP = 1.0
TYS = [(n, (i - (len(TRACKS) - 1) / 2.0) * TP) for i, n in enumerate(TRACKS) if n]
TY = dict((n, y) for n, y in TYS if n != S)
SHIELDS = [y for n, y in TYS if n == S]
y_hi, y_lo = max(y for n, y in TYS), min(y for n, y in TYS)
# the two rows' centroids stand at +yc and -yc: the channel fits between their edges
yc = max(ycf + 0.6 + y_hi + 0.6, AB_TOP + 0.6 - yca - y_lo + 0.6)
yc = round(yc + 0.005, 2)
Y_FA = yc - ycf                     # origin of the follower row
Y_AB = -yc - yca                    # origin of the antibump row


def xk(k):
    """Centroid x of cell k's follower half; its antibump half sits at -xk(k)."""
    return (k - 3.5) * P


PLACE = {}                          # name -> (origin x, origin y)
for k in range(8):
    PLACE['half_fa_%d' % k] = (xk(k) - xcf, Y_FA)
    PLACE['half_ab_%d' % k] = (-xk(k) - xca, Y_AB)

for k in range(8):
    for cell in (fa_cells[k], ab_cells[k]):
        ox, oy = PLACE[cell.name]
        TOP.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(q(ox), q(oy))))

# dummy columns at both ends of both rows
fa_x = sorted(PLACE['half_fa_%d' % k][0] for k in range(8))
ab_x = sorted(PLACE['half_ab_%d' % k][0] for k in range(8))
for name, draw, side, ox, oy in (('dummy_fa_l', draw_fa_dummy, 'l', fa_x[0], Y_FA),
                                 ('dummy_fa_r', draw_fa_dummy, 'r', fa_x[-1], Y_FA),
                                 ('dummy_ab_l', draw_ab_dummy, 'l', ab_x[0], Y_AB),
                                 ('dummy_ab_r', draw_ab_dummy, 'r', ab_x[-1], Y_AB)):
    c = LY.create_cell(name)
    draw(c, side)
    TOP.insert(pya.CellInstArray(c.cell_index(), pya.Trans(q(ox), q(oy))))

X0 = min(fa_x[0], ab_x[0]) - DW - 2.0        # array ends, with room for the rail straps
X1 = max(fa_x[-1], ab_x[-1]) + P + DW + 2.0

# rails on to the straps: vss (Metal1 tie strips) on both rows, vdda on the follower row
for oy in (Y_FA, Y_AB):
    xs = fa_x if oy == Y_FA else ab_x
    ptap(TOP, X0, xs[0] - DW, oy)
    ptap(TOP, xs[-1] + P + DW, X1, oy)
box(TOP, L_M1, X0, Y_FA + 14.47, fa_x[0] - DW, Y_FA + 14.83)
box(TOP, L_M1, fa_x[-1] + P + DW, Y_FA + 14.47, X1, Y_FA + 14.83)

# channel tracks the full length of the array; the spine ends at its last drops
SPINE = ('vavg', 'isum')
for n, y in TY.items():
    if n not in SPINE:
        m2h(TOP, y, X0 + 0.3, X1 - 0.3)
for y in SHIELDS:
    m2h(TOP, y, X0 + 0.3, X1 - 0.3)

# drops and risers (Metal3) from the halves to their tracks
DROPS = []                          # (x, y_from, y_to) for the collision check
SPAN = {}
for k in range(8):
    ox, oy = PLACE['half_fa_%d' % k]
    for pin, track in (('vbn', 'vbn_fa'), ('vin', 'vrcp%d' % k), ('vavg', 'vavg')):
        x = ox + FA_PINS[pin]
        m3v(TOP, x, oy - 0.5, TY[track])
        via2(TOP, x, TY[track])
        DROPS.append((x, TY[track], oy - 0.5))
    ox, oy = PLACE['half_ab_%d' % k]
    for pin, track in (('vbn', 'vbn_ab'), ('vcas', 'vcas'), ('v1', 'vrcp%d' % k),
                       ('vmid', 'vdda'), ('v2', 'vavg'), ('isum', 'isum')):
        x = ox + AB_PINS[pin]
        m3v(TOP, x, oy + AB_TOP + 0.5, TY[track])
        via2(TOP, x, TY[track])
        DROPS.append((x, oy + AB_TOP + 0.5, TY[track]))
for n in SPINE:
    xs = [d[0] for d in DROPS if TY[n] in (d[1], d[2])]
    SPAN[n] = (min(xs) - 0.2, max(xs) + 0.2)
    m2h(TOP, TY[n], SPAN[n][0], SPAN[n][1])
for i, a in enumerate(DROPS):
    for b in DROPS[i + 1:]:
        if abs(a[0] - b[0]) < 0.2 + 0.21 + 0.01:
            lo_a, hi_a = min(a[1], a[2]) - 0.145, max(a[1], a[2]) + 0.145
            lo_b, hi_b = min(b[1], b[2]) - 0.145, max(b[1], b[2]) + 0.145
            if lo_a < hi_b + 0.21 and lo_b < hi_a + 0.21:
                fail('Metal3 drops collide at x = %.2f and %.2f' % (a[0], b[0]))


# rail straps at both ends: vss joins the two rows' tie strips, vdda the well tie to
# its channel track
def rail_via(x, y):
    via1(TOP, x - 0.45, y)
    m2h(TOP, y, x - 0.45, x)
    via2(TOP, x, y)


for xs in (X0 + 0.8, X1 - 0.8):
    ya, yb = Y_AB + 0.25, Y_FA + 0.25
    rail_via(xs, ya)
    rail_via(xs, yb)
    m3v(TOP, xs, ya, yb)
    for y in SHIELDS:
        via2(TOP, xs, y)
for xs in (X0 + 1.7, X1 - 1.7):
    yt = Y_FA + 14.65
    via1(TOP, xs - 0.45, yt)
    m2h(TOP, yt, xs - 0.45, xs)
    via2(TOP, xs, yt)
    m3v(TOP, xs, TY['vdda'], yt)
    via2(TOP, xs, TY['vdda'])

# port labels on metal in the top cell
PORTS = ['vrcp%d' % k for k in range(8)] + ['vavg', 'isum', 'vbn_fa', 'vbn_ab', 'vcas',
                                           'vdda']
for n in PORTS:
    x, y = (SPAN[n][0] + 0.3 if n in SPAN else X0 + 2.5), TY[n]
    box(TOP, L_M2P, x - 0.3, y - 0.1, x + 0.3, y + 0.1)
    TOP.shapes(L_M2P).insert(pya.Text(n, pya.Trans(q(x), q(y))))
x, y = X0 + 2.5, Y_FA + 0.25
box(TOP, L_M1P, x - 0.3, y - 0.15, x + 0.3, y + 0.15)
TOP.shapes(L_M1P).insert(pya.Text('vss', pya.Trans(q(x), q(y))))

# ---------------------------------------------------------------------------
os.makedirs(os.path.dirname(GDS), exist_ok=True)
LY.write(GDS)
bb = TOP.dbbox()
print('fa_ab_array: %.2f x %.2f um, %.0f um2 (%s)' % (bb.width(), bb.height(),
                                                      bb.width() * bb.height(), GDS))
print('centroids (local): follower %.3f %.3f, antibump %.3f %.3f; rows at +-%.2f um'
      % (xcf, ycf, xca, yca, yc))

# picture of the layout for the datasheet
if os.environ.get('FA_AB_NO_PNG') != '1':
    view = pya.LayoutView()
    view.load_layout(GDS, 'sg13g2')
    lyp = os.path.join(os.environ.get('KLAYOUT_PATH', ''), 'tech', 'sg13g2.lyp')
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 1600, 260)
    print('picture: %s' % PNG)
