# ota_pair layout: the OTA's PMOS input pair, common-centroid, on the kit's PCells with klayout.db.
# Usage: $PYTHON_EXE layout/ota_pair.py [out.gds] [--png out.png]   (default build/layout/ota_pair.gds)
import os
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)
from output import write_cell  # noqa: E402

# layers (GDS layer, datatype) of SG13G2
ACTIV, GATPOLY, CONT, NWELL, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
M1, VIA1, M2, VIA2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

# Two rows, each one pmosHV PCell of 62 fingers in one diffusion: a dummy finger at each end and
# 30 two-finger units (S g D g S) between, 15 of side A and 15 of B, so a side has 60 fingers of
# 10u, w = 600u. A common centroid needs an even number of units a side: 15 units of the
# schematic's 20u fingers can't have one, 30 of 10u can.
L, FW, PITCH = 0.5, 10.0, 0.88  # gate length, finger width; the PCell's finger pitch at l = 0.5u
UNITS = 30                      # two-finger units a row
NG = 2 * UNITS + 2              # fingers a row, with the two dummies
W = 0.3 + PITCH * NG            # active width of a row
# units of the upper row, left to right; the lower row is the upper turned by 180 degrees about
# the array's centre (BA ABBA ... ABBA), so A and B share one centroid in x and in y
ROW = ("ABBA" * 8)[:UNITS]
C = 4.6                         # active-to-active space between the rows: the gates' channel
VIA = 0.19                      # Via1 and Via2 are 0.19 square


def diff_x(i):
    """Centre of diffusion i (0..NG) of a row."""
    return 0.15 + PITCH * i


def gate_x(j):
    """Poly of finger j (1..NG) of a row."""
    return 0.34 + PITCH * (j - 1), 0.84 + PITCH * (j - 1)


# Metal2 bars over a row, in the row's frame (active 0..FW, channel below y = 0): the drain bar
# near the channel is da's in the upper row and db's in the lower, so both drains see one wiring
BAR = {"near": (0.6, 2.6), "s": (4.0, 6.0), "far": (7.4, 9.4)}
# the channel's Metal2 gate bars, in the upper row's frame (the lower row's frame is y -> -C - y)
GBAR = {"A": (-1.9, -0.9), "B": (-3.7, -2.7)}
# Metal3 straps joining the rows' drain bars, left of the array and mirrored on the right: da is
# inner on the left and outer on the right, db the other way round; s runs over the tap ring
STRAP_IN, STRAP_OUT, RING = (-1.8, -1.0), (-3.2, -2.4), (-5.0, -4.2)
RING_TOP = FW + 2.0             # outer edge of the ring's upper side (mirrored below)


def lower(y):
    """The lower row's frame to the top cell's y."""
    return -C - y


class Drawer:
    """Shapes in the top cell, through a transformation (a row's frame)."""

    def __init__(self, layout, cell, trans=db.DTrans()):
        self.layout, self.cell, self.trans = layout, cell, trans

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(self.trans * db.DBox(x1, y1, x2, y2))

    def vias(self, layer, x, y):
        """Two cuts, one above the other, 0.23 apart (V1.b, V2.b: 0.22)."""
        for dy in (-0.21, 0.21):
            self.box(layer, x - VIA / 2, y + dy - VIA / 2, x + VIA / 2, y + dy + VIA / 2)

    def cont(self, x, y):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, self.trans * db.DTrans(x, y)))


def row_of_cuts(a, b, pitch=0.4):
    """Contact centres from a to b at a pitch of 0.4, centred, on the 5 nm grid."""
    n = int((b - a) / pitch + 1e-9) + 1
    start = (a + b) / 2 - (n - 1) * pitch / 2
    return [round((start + k * pitch) / 0.005) * 0.005 for k in range(n)]


def mid(span):
    return (span[0] + span[1]) / 2


def draw_row(d, near, gbar):
    """One row in its own frame: Metal2 bars, widened Metal1 on every diffusion with its vias,
    the units' gate bars and stubs, the dummies tied to s. near: the side ('A' or 'B') whose
    drains go to the near bar; gbar: the channel's gate bars of A and B in this frame."""
    drain_bar = {near: "near", ("B" if near == "A" else "A"): "far"}
    for span in BAR.values():
        d.box(M2, RING[0], span[0], W - RING[0], span[1])
    for i in range(NG + 1):
        x = diff_x(i)
        d.box(M1, x - 0.15, 0, x + 0.15, FW)  # the PCell's 0.16 strip, widened to hold Via1
        if i % 2 == 1 or i in (0, NG):        # sources, and the dummies' outer diffusions
            d.vias(VIA1, x, mid(BAR["s"]))
        else:                                 # the drain of unit i/2
            d.vias(VIA1, x, mid(BAR[drain_bar[ROW[i // 2 - 1]]]))
    # each unit: a poly bar across both fingers, a contact 0.3 left of the drain, Metal1 down
    # to its side's gate bar (the lower row's contact lands 0.3 right: the stubs never meet)
    for k, side in enumerate(ROW, start=1):
        d.box(GATPOLY, gate_x(2 * k)[0], -0.70, gate_x(2 * k + 1)[1], -0.10)
        xc = diff_x(2 * k) - 0.3
        d.cont(xc, -0.44)
        d.box(M1, xc - 0.15, gbar[side][0], xc + 0.15, -0.31)
        d.vias(VIA1, xc, mid(gbar[side]))
    # dummies: poly down to a contact, Metal1 across to the outer diffusion's strip, extended
    for j, i_out in ((1, 0), (NG, NG)):
        g1, g2 = gate_x(j)
        xg, xo = (g1 + g2) / 2, diff_x(i_out)
        d.box(GATPOLY, g1, -0.70, g2, -0.10)
        d.cont(xg, -0.44)
        d.box(M1, min(xo, xg) - 0.15, -0.57, max(xo, xg) + 0.15, -0.31)
        d.box(M1, xo - 0.15, -0.57, xo + 0.15, 0)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("ota_pair")
    pmos = layout.create_cell("pmosHV", "SG13_dev", {"w": f"{NG * FW:g}u", "l": f"{L:g}u", "ng": str(NG)})
    act = pmos.dbbox_per_layer(layout.layer(*ACTIV))
    assert abs(act.width() - W) < 1e-6 and abs(act.height() - FW) < 1e-6, f"PCell geometry moved: {act}"

    up, down = db.DTrans(), db.DTrans(db.DTrans.R180, db.DVector(W, -C))
    for t in (up, down):
        top.insert(db.DCellInstArray(pmos.cell_index(), t))
    draw_row(Drawer(layout, top, up), "A", GBAR)
    draw_row(Drawer(layout, top, down), "B", {k: (lower(hi), lower(lo)) for k, (lo, hi) in GBAR.items()})

    d = Drawer(layout, top)
    for side, span in GBAR.items():
        d.box(M2, STRAP_OUT[0], span[0], W - STRAP_OUT[0], span[1])
        d.label(M2, "g" + side.lower(), STRAP_OUT[0] + 0.3, mid(span))

    # Metal3 drain straps, each with Via2 onto its net's bar in both rows
    y_top, y_bot = BAR["far"][1], lower(BAR["far"][1])
    right = lambda span: (W - span[1], W - span[0])  # noqa: E731
    for net, spans, bar_up, bar_down in (("da", (STRAP_IN, right(STRAP_OUT)), "near", "far"),
                                         ("db", (STRAP_OUT, right(STRAP_IN)), "far", "near")):
        for span in spans:
            d.box(M3, span[0], y_bot, span[1], y_top)
            d.vias(VIA2, mid(span), mid(BAR[bar_up]))
            d.vias(VIA2, mid(span), lower(mid(BAR[bar_down])))
        d.label(M3, net, mid(spans[0]), mid((y_bot, y_top)))

    # the n-tap ring (Activ, contacts, Metal1); the s straps (Metal3) over its left and right
    # sides, with Via1 from the ring and Via2 to the strap on each row's source bar
    x1, x2, y1, y2 = RING[0], W - RING[0], lower(RING_TOP), RING_TOP
    t = RING[1] - RING[0]
    for b in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)):
        d.box(ACTIV, *b)
        d.box(M1, *b)
    for x in row_of_cuts(x1 + t / 2, x2 - t / 2):             # upper and lower sides, corners included
        d.cont(x, y1 + t / 2)
        d.cont(x, y2 - t / 2)
    for y in row_of_cuts(y1 + t / 2 + 0.4, y2 - t / 2 - 0.4):  # left and right sides between them
        d.cont(x1 + t / 2, y)
        d.cont(x2 - t / 2, y)
    for xs in ((x1, x1 + t), (x2 - t, x2)):
        d.box(M3, xs[0], y_bot, xs[1], y_top)
        for y in (mid(BAR["s"]), lower(mid(BAR["s"]))):
            d.vias(VIA1, mid(xs) - 0.2, y)
            d.vias(VIA2, mid(xs) + 0.2, y)
    d.label(M3, "s", x1 + t / 2, mid((y_bot, y_top)))
    # one n-well and one thick-oxide region over it all (NW.e1: 0.62 around a tie in thick oxide)
    d.box(NWELL, x1 - 1.0, y1 - 1.0, x2 + 1.0, y2 + 1.0)
    d.box(TGO, x1 - 1.0, y1 - 1.0, x2 + 1.0, y2 + 1.0)
    return layout, top


if __name__ == "__main__":
    write_cell(*build(), "ota_pair")
