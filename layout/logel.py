# logel layout: the log feedback element (MN, MP, Cf, FP and the well stack, replica MRa/MRb) on the kit's PCells.
# Usage: $PYTHON_EXE layout/logel.py [out.gds] [--png out.png]   (default build/layout/logel.gds)
import os
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)
from output import write_cell  # noqa: E402

# layers (GDS layer, datatype) of SG13G2
ACTIV, GATPOLY, PSD, CONT, NWELL, NBULAY, TGO = (1, 0), (5, 0), (14, 0), (6, 0), (31, 0), (32, 0), (44, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA = {(M1, M2): (19, 0), (M2, M3): (29, 0), (M3, M4): (49, 0), (M4, M5): (66, 0), (M5, TM1): (125, 0)}
STACK = [M1, M2, M3, M4, M5, TM1]
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

# Floorplan (um; x = 0 at MP's active, y = 0 at the bottom of the MP row's active):
#   top row     FP and DA (16u/10u) over MP, in MP's n-well (wellp), its n-tap strip between them;
#               DB in an n-well of its own (pipc); MQ, MS (NMOS) in the substrate, p-tap on vss
#   middle row  MRa | MP | MRb: the replica halves in n-wells of their own on pip over nBuLay,
#               one each side of MP, so that the replica and MP share one centroid in x
#   bottom row  the isolated p-well (MN, its p-tap on bodyn, n-well ring on vdd) | Cf
# pip: each row's gates by a poly bar with a Metal1 line along it, the drains (MP, MN) joined
# to it on Metal1 below their active; so pip stays on Metal1 and short Metal2 links, beside the
# rows and never over an xp or supply wire. xp: Metal2 bars over the sources, Metal3 straps;
# bodyn: Metal2 over the replicas, Metal3 round the cell and along the top to DB and MS; q (FP's
# drain to MQ) on Metal2 across the top row.
PL = 0.38                          # the PCell's finger pitch less l (diffusion 0.3 + 2 x 0.04)
MP_NG, MP_FW = 72, 9.72            # MP: 700u in 72 fingers
MN_NG, MN_FW = 22, 210.0 / 22      # MN: 210u in 22 fingers
F_W = 16.0                         # FP, DA, DB: 16u/10u
MR_NG = 15                         # each replica half: 15 fingers of MP's kind
MR_FW = 9.96                       # 2.5 % wider than MP's: 2 x 15 of them net out every junction on pip
WELL_GAP = 2.0                     # n-wells of different nets (NW.b1 1.8; nBuLay inset 0.4 gives NBL.d 2.2)
TAP_W = 0.6                        # width of a tap's active
TAP_IN = 0.8                       # tap or ring active to a device's active (NW.d1, NW.f1: 0.62)
WELL_ENC = 0.7                     # n-well over its tie's N+ (NW.e1 0.62 in thick oxide)
NBL_IN = 0.4                       # nBuLay inside its n-well's outer edge (as the kit's isolbox)


def pitch(l):
    return l + PL


def active_w(ng, l):
    return 0.3 + pitch(l) * ng


class Drawer:
    """Shapes in the top cell, through a transformation (a device's frame)."""

    def __init__(self, layout, cell, trans=db.DTrans()):
        self.layout, self.cell, self.trans = layout, cell, trans

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(self.trans * db.DBox(x1, y1, x2, y2))

    def cuts(self, layer, x1, y1, x2, y2, size, space, enc):
        """An array of square cuts inside the box, at least enc from its edges, on the 5 nm grid."""
        for x in fit(x1 + enc + size / 2, x2 - enc - size / 2, size + space):
            for y in fit(y1 + enc + size / 2, y2 - enc - size / 2, size + space):
                self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cont(self, x1, y1, x2, y2):
        self.cuts(CONT, x1, y1, x2, y2, 0.16, 0.24, 0.07)

    def stack(self, lo, hi, x1, y1, x2, y2):
        """Metal from lo to hi over one box, with every via between (0.29 apart: arrays, V*.b1)."""
        i, j = STACK.index(lo), STACK.index(hi)
        for k in range(i, j + 1):
            self.box(STACK[k], x1, y1, x2, y2)
        for k in range(i, j):
            if STACK[k + 1] == TM1:
                self.cuts(VIA[(M5, TM1)], x1, y1, x2, y2, 0.42, 0.42, 0.42)
            else:
                self.cuts(VIA[(STACK[k], STACK[k + 1])], x1, y1, x2, y2, 0.19, 0.29, 0.06)

    def tap(self, x1, y1, x2, y2, p=False):
        """A tap's active, contacts and Metal1 (p: with pSD, a p-well tie)."""
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(M1, x1, y1, x2, y2)
        self.cont(x1, y1, x2, y2)
        if p:
            self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)

    def ring(self, x1, y1, x2, y2, w, p=False):
        """A tap ring, outer edge on the box."""
        for b in ((x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1 + w, x1 + w, y2 - w), (x2 - w, y1 + w, x2, y2 - w)):
            self.tap(*b, p=p)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, self.trans * db.DTrans(x, y)))


def fit(a, b, step):
    """Centres from a to b at step, centred in the span, on the 5 nm grid."""
    n = max(int((b - a) / step + 1e-9) + 1, 1)
    start = (a + b) / 2 - (n - 1) * step / 2
    return [round((start + k * step) / 0.005) * 0.005 for k in range(n)]


def mos_row(layout, top, pcell, trans, ng, l, fw, line, bar, bar_y):
    """One PCell in its own frame (active 0..W x 0..fw): the gates joined by a poly bar below the
    active with contacts and a Metal1 line (the gate net), Metal1 widened on every diffusion;
    diffusions in `line` run down to the gate line, those in `bar` get Via1 to a Metal2 bar at
    bar_y (a span in the frame). Returns the frame's Drawer."""
    top.insert(db.DCellInstArray(pcell.cell_index(), trans))
    d = Drawer(layout, top, trans)
    w, p = active_w(ng, l), pitch(l)
    d.box(GATPOLY, 0.34, -0.70, 0.34 + p * (ng - 1) + l, -0.10)
    d.box(M1, 0.0, -0.59, w, -0.29)
    for j in range(ng):
        g1 = 0.34 + p * j
        d.cont(g1, -0.59, g1 + l, -0.29)
    for i in range(ng + 1):
        x = 0.15 + p * i
        d.box(M1, x - 0.15, -0.59 if i in line else 0.0, x + 0.15, fw)
        if i in bar:
            d.cuts(VIA[(M1, M2)], x - 0.15, bar_y[0], x + 0.15, bar_y[1], 0.19, 0.22, 0.055)
    if bar:
        d.box(M2, 0.0, bar_y[0], w, bar_y[1])
    return d


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("logel")
    d = Drawer(layout, top)

    def pcell(name, **p):
        return layout.create_cell(name, "SG13_dev", {k: (v if isinstance(v, str) else f"{v:g}u") for k, v in p.items()})

    L = 0.5
    mp = pcell("pmosHV", w=MP_NG * MP_FW, l=L, ng=str(MP_NG))
    mr = pcell("pmosHV", w=MR_NG * MR_FW, l=L, ng=str(MR_NG))
    mn = pcell("nmosHV", w=210.0, l=L, ng=str(MN_NG))
    fp = pcell("pmosHV", w=F_W, l=10.0, ng="1")
    mq = pcell("nmosHV", w=5.0, l=10.0, ng="1")
    cf = pcell("cmim", w=25.77, l=25.77)
    for c, w, h in ((mp, active_w(MP_NG, L), MP_FW), (mr, active_w(MR_NG, L), MR_FW), (mn, active_w(MN_NG, L), MN_FW),
                    (fp, active_w(1, 10.0), F_W), (mq, active_w(1, 10.0), 5.0)):
        act = c.dbbox_per_layer(layout.layer(*ACTIV))
        assert abs(act.width() - w) < 1e-6 and abs(act.height() - h) < 0.006, f"PCell geometry moved: {act}"

    # ---- middle row: MP, drains (odd diffusions) on the pip line, sources on the xp bar
    W_MP = active_w(MP_NG, L)
    XBAR = (3.5, 6.5)
    mos_row(layout, top, mp, db.DTrans(), MP_NG, L, MP_FW, range(1, MP_NG, 2), range(0, MP_NG + 1, 2), XBAR)
    d.label(M2, "xp", W_MP / 2, sum(XBAR) / 2)
    d.label(M1, "pip", W_MP / 2, -0.44)

    # ---- the replica halves: every diffusion on a bodyn bar, gates on the pip line, each in an
    # n-well on pip (N+ ring, on the pip line's Metal1) over nBuLay
    W_MR = active_w(MR_NG, L)
    well_r = -WELL_GAP - 1.0                                   # MRa's well, right edge (MP's well: -1.0)
    ring_out = (WELL_ENC, WELL_ENC + TAP_W)                    # ring's outer and inner edge from the well's
    xa = well_r - ring_out[1] - TAP_IN - W_MR                  # MRa's active, left edge
    xb = W_MP - xa - W_MR                                      # MRb's, mirrored about MP's centre
    rep_wells = []
    for x0, side in ((xa, -1), (xb, 1)):
        r = mos_row(layout, top, mr, db.DTrans(x0, 0), MR_NG, L, MR_FW, (), range(MR_NG + 1), XBAR)
        r1 = (-TAP_IN - TAP_W, -1.2 - TAP_W, W_MR + TAP_IN + TAP_W, MR_FW + TAP_IN + TAP_W)
        r.ring(*r1, TAP_W)
        r.box(M1, r1[0], r1[1], r1[2], -0.29)                  # the ring's lower side to the pip line
        well = (r1[0] - WELL_ENC, r1[1] - WELL_ENC, r1[2] + WELL_ENC, r1[3] + WELL_ENC)
        r.box(NWELL, *well)
        r.box(NBULAY, well[0] + NBL_IN, well[1] + NBL_IN, well[2] - NBL_IN, well[3] - NBL_IN)
        rep_wells.append((x0 + well[0] + NBL_IN, well[1] + NBL_IN, x0 + well[2] - NBL_IN, well[3] - NBL_IN))
        # bodyn bar out over the ring's outer side, to a Metal3 strap
        xs = x0 - 2.6 if side < 0 else x0 + W_MR + 1.6
        d.box(M2, min(xs, x0), XBAR[0], max(xs + 1.0, x0 + W_MR), XBAR[1])
        d.stack(M2, M3, xs, XBAR[0], xs + 1.0, XBAR[1])
        if side < 0:
            d.label(M2, "bodyn", xs + 0.5, sum(XBAR) / 2)
    # the pip line across the gaps between the wells
    d.box(M1, xa + W_MR, -0.59, xb, -0.29)

    # ---- MP's n-well (wellp): an n-tap strip over MP, FP above it (mirrored: its gate line on top)
    tap_y = MP_FW + 1.0
    d.tap(0.0, tap_y, W_MP, tap_y + TAP_W)
    d.label(M1, "wellp", W_MP / 2, tap_y + TAP_W / 2)
    fp_y = tap_y + TAP_W + 1.3                                 # FP's active, bottom
    fp_top = fp_y + F_W
    W_F = active_w(1, 10.0)
    mos_row(layout, top, fp, db.DTrans(db.DTrans.M0, db.DVector(0.0, fp_top)), 1, 10.0, F_W, (), (), XBAR)
    d.box(M1, 0.0, tap_y, 0.3, fp_y)                           # source (left) to the wellp strip
    # DA beside FP in MP's well: source to the wellp strip, drain to its gate line (pipc)
    x_da = W_F + 2.0
    mos_row(layout, top, fp, db.DTrans(db.DTrans.M0, db.DVector(x_da, fp_top)), 1, 10.0, F_W, (1,), (), XBAR)
    d.box(M1, x_da, tap_y, x_da + 0.3, fp_y)
    well_top = tap_y + TAP_W + WELL_ENC                        # MP's well: full width up to here,
    d.box(NWELL, -1.0, -1.5, W_MP + 1.0, well_top)             # and over FP and DA above
    d.box(NWELL, -1.0, well_top, x_da + W_F + 1.0, fp_top + 1.5)
    # DB in its own n-well on pipc, right of MP's upper well and above its lower part: n-tap
    # column (pipc) on its left; source (left) on pipc, drain to its gate line (bodyn)
    dbw = (x_da + W_F + 1.0 + WELL_GAP, well_top + WELL_GAP)   # DB's well, lower left corner
    x_tb = dbw[0] + WELL_ENC
    x_db = x_tb + TAP_W + TAP_IN
    db_y = dbw[1] + 1.1
    db_top = db_y + F_W
    mos_row(layout, top, fp, db.DTrans(db.DTrans.M0, db.DVector(x_db, db_top)), 1, 10.0, F_W, (1,), (), XBAR)
    d.tap(x_tb, db_y, x_tb + TAP_W, db_top)
    d.box(NWELL, dbw[0], dbw[1], x_db + W_F + 1.0, db_top + 1.5)
    d.box(M1, x_da, fp_top + 0.29, x_db + 0.3, fp_top + 0.59)  # pipc: DA's gate line to DB's source
    # MQ2, MQ, MS2, MS (NMOS, 5u/10u; MQ on MQ2, MS on MS2) right of DB's well, gate lines on top
    # (q), p-tap strip below (vss); each pair's middle node (q2, s2) on Metal1 between them
    W_Q = active_w(1, 10.0)
    xq = [x_db + W_F + 1.0 + 1.5 + k * (W_Q + 2.0) for k in range(4)]   # MQ2, MQ, MS2, MS
    mq_top = db_y + 5.0
    for k, x in enumerate(xq):
        mos_row(layout, top, mq, db.DTrans(db.DTrans.M0, db.DVector(x, mq_top)), 1, 10.0, 5.0,
                (1,) if k == 1 else (), (), XBAR)
    d.box(M1, xq[0] + W_Q, mq_top + 0.29, xq[3], mq_top + 0.59)   # the gate lines joined (q)
    for k in (0, 2):                                              # q2, s2
        d.box(M1, xq[k] + W_Q - 0.3, db_y + 0.5, xq[k + 1] + 0.3, db_y + 0.8)
    st = (db_y - 0.8 - TAP_W, db_y - 0.8)                      # the p-tap strip (vss)
    d.tap(xq[0], st[0], xq[3] + W_Q, st[1], p=True)
    for k in (0, 2):                                              # MQ2's, MS2's sources to it
        d.box(M1, xq[k], st[1], xq[k] + 0.3, db_y)
    d.label(M1, "vss", xq[3] + W_Q / 2, sum(st) / 2)
    x_mq, x_ms = xq[1], xq[3]
    # q: FP's drain (right) to MQ's drain on Metal2, below DB's and MQ's gate lines
    qy = (db_y + 1.0, db_y + 1.4)
    d.box(M2, W_F - 0.3, qy[0], x_mq + W_Q, qy[1])
    for x in (W_F - 0.3, x_mq + W_Q - 0.3):
        d.cuts(VIA[(M1, M2)], x, qy[0], x + 0.3, qy[1], 0.19, 0.22, 0.055)
    # pip to FP's gate: Metal2 up the gap left of MP's well, across to FP's gate line
    px = (-2.5, -1.5)
    d.stack(M1, M2, px[0], -0.59, px[1], -0.29)
    d.box(M2, px[0], -0.59, px[1], fp_top + 0.59)
    d.box(M2, px[0], fp_top + 0.29, W_F, fp_top + 0.59)
    d.cuts(VIA[(M1, M2)], 0.0, fp_top + 0.29, W_F, fp_top + 0.59, 0.19, 0.29, 0.055)

    # ---- bottom row: the isolated p-well, MN mirrored (gate line on top), p-tap on bodyn
    iso_top = -5.2                                             # the ring's outer edge (NBL.c 3.2 to the replica's nBuLay)
    ring_w = WELL_ENC * 2 + TAP_W                              # its n-well ring, 1.9 wide, N+ tap in the middle
    iso_left = rep_wells[0][0] - NBL_IN                        # aligned with MRa's well
    y_top = iso_top - ring_w - 0.8 - 0.7                       # MN's active, top
    x_mn = iso_left + ring_w + TAP_IN
    W_MN = active_w(MN_NG, L)
    NBAR = (3.27, 6.27)                                        # MN's xp bar (in its mirrored frame)
    mos_row(layout, top, mn, db.DTrans(db.DTrans.M0, db.DVector(x_mn, y_top)), MN_NG, L, MN_FW,
            range(1, MN_NG, 2), range(0, MN_NG + 1, 2), NBAR)
    x_pt = x_mn + W_MN + 0.9                                   # p-tap column right of MN
    y_bot = y_top - MN_FW                                      # MN's active, bottom
    d.tap(x_pt, y_bot - 0.9, x_pt + TAP_W, y_top - 0.3, p=True)   # column, on the strip below
    d.tap(x_mn, y_bot - 0.9 - TAP_W, x_pt + TAP_W, y_bot - 0.9, p=True)
    iso = (iso_left, y_bot - 0.9 - TAP_W - TAP_IN - ring_w, x_pt + TAP_W + TAP_IN + ring_w, iso_top)
    d.ring(iso[0] + WELL_ENC, iso[1] + WELL_ENC, iso[2] - WELL_ENC, iso[3] - WELL_ENC, TAP_W)
    for b in ((iso[0], iso[1], iso[2], iso[1] + ring_w), (iso[0], iso[3] - ring_w, iso[2], iso[3]),
              (iso[0], iso[1], iso[0] + ring_w, iso[3]), (iso[2] - ring_w, iso[1], iso[2], iso[3])):
        d.box(NWELL, *b)
    d.box(NBULAY, iso[0] + NBL_IN, iso[1] + NBL_IN, iso[2] - NBL_IN, iso[3] - NBL_IN)
    d.label(M1, "vdd", iso[2] - WELL_ENC - TAP_W / 2, (iso[1] + iso[3]) / 2)
    # pip: Metal2 links from MP's gate line down to MN's, over the ring
    for x in fit(x_mn + 1.0, px[0] - 1.5, 6.0):
        d.stack(M1, M2, x - 0.5, -0.59, x + 0.5, -0.29)
        d.stack(M1, M2, x - 0.5, y_top + 0.29, x + 0.5, y_top + 0.59)
        d.box(M2, x - 0.5, y_top + 0.29, x + 0.5, -0.29)
    # xp: MN's bar out to the right of the ring, a Metal3 strap up to MP's bar
    nbar = (y_top - NBAR[1], y_top - NBAR[0])
    xs = iso[2] + 0.5
    d.box(M2, x_mn, nbar[0], xs + 1.0, nbar[1])
    d.stack(M2, M3, xs, nbar[0], xs + 1.0, nbar[1])
    d.stack(M2, M3, xs, XBAR[0], xs + 1.0, XBAR[1])
    d.box(M3, xs, nbar[0], xs + 1.0, XBAR[1])

    # ---- Cf: Metal5 bottom plate on xp, TopMetal1 top plate on pip, both led out at its top edge
    cx, cy = xs + 3.0, iso_top + 0.2 - 26.37                   # the plate's top edge 0.2 above the iso well's
    top.insert(db.DCellInstArray(cf.cell_index(), db.DTrans(cx, cy)))
    pt = (cx + 2.0, cx + 5.0)                                  # pip: TopMetal1 tongue to a Metal5 island
    d.box(TM1, pt[0], cy + 25.0, pt[1], -1.6)
    d.stack(M2, TM1, pt[0], -3.8, pt[1], -1.6)
    d.box(M2, pt[0], -3.8, pt[1], -0.29)
    d.cuts(VIA[(M1, M2)], pt[0], -0.59, pt[1], -0.29, 0.19, 0.29, 0.055)
    xt = (cx + 20.0, cx + 23.0)                                # xp: the bottom plate's tongue
    d.box(M5, xt[0], cy + 26.0, xt[1], -1.6)
    d.stack(M3, M5, xt[0], -3.8, xt[1], -1.6)
    d.box(M3, xt[0], -3.8, xt[1], XBAR[1])
    d.stack(M2, M3, xt[0], XBAR[0], xt[1], XBAR[1])

    # ---- bodyn: the replicas' Metal3 straps down and along the cell's bottom, the p-tap joined
    x_l, x_r = xa - 2.6, xb + W_MR + 1.6
    y_b = min(cy - 0.6, iso[1]) - 2.0
    d.box(M3, x_l, y_b, x_l + 1.0, XBAR[1])
    d.box(M3, x_r, y_b, x_r + 1.0, XBAR[1])
    d.box(M3, x_l, y_b, x_r + 1.0, y_b + 1.0)
    py = (y_bot - 0.9 - TAP_W, y_bot - 0.9)
    d.stack(M1, M2, x_mn, py[0], x_mn + 1.0, py[1])
    d.box(M2, x_l, py[0], x_mn + 1.0, py[1])
    d.stack(M2, M3, x_l, py[0], x_l + 1.0, py[1])
    # ... and from the right strap up and along the top to DB's gate line and MS's drain
    by = (db_top + 0.29, db_top + 0.59)
    d.box(M3, x_r, XBAR[1], x_r + 1.0, by[1])
    d.box(M3, x_db, by[0], max(x_r + 1.0, x_ms + W_Q), by[1])
    d.stack(M1, M3, x_db, by[0], x_db + 1.0, by[1])
    sd = (x_ms + W_Q - 1.0, db_y + 2.0, x_ms + W_Q, db_y + 2.3)   # a pad on MS's drain (right)
    d.box(M1, *sd)
    d.stack(M1, M3, *sd)
    d.box(M3, sd[0], sd[1], sd[2], by[1])

    # one thick-oxide region over every transistor and tap
    bb = top.dbbox()
    d.box(TGO, bb.left - 1.0, iso[1] - 1.0, bb.right + 1.0, bb.top + 1.0)
    return layout, top, rep_wells


if __name__ == "__main__":
    layout, top, wells = build()
    write_cell(layout, top, "logel")
    for name, (x1, y1, x2, y2) in zip(("MRa", "MRb"), wells):
        print(f"replica well {name}: nBuLay {x2 - x1:.2f} x {y2 - y1:.2f} um")
