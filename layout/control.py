# Run: $PYTHON_EXE layout/control.py   (or klayout -zz -r layout/control.py); writes build/layout/control.gds
import os

try:
    import klayout.db as db
except ImportError:
    import pya as db

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABELS = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# rules used below (um)
CONT_HALF, CONT_PITCH = 0.08, 0.34
VIA_HALF = 0.095
VIA_REACH = VIA_HALF + 0.05
POLY_ENDCAP = 0.18
STACK_GAP = 0.19

# Rows: substrate tie and VSS rail at the bottom, NMOS bottom-aligned above it,
# a channel of six Metal1 tracks for the gate pads, PMOS top-aligned under the
# well tie and VDD rail. Contact columns are 0.57 um apart, which keeps every
# gate 0.14 um from the contacts beside it whatever the device widths.
PITCH = 0.57
N_BOTTOM, N_MAX = 0.63, 0.6
P_TOP, P_MAX = 5.55, 1.2
TRACKS = [1.63 + 0.5 * k for k in range(6)]
ROW_HEIGHT = 6.42

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("control")


def nm(value):
    return round(value * 1000)


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def contact(x, y):
    box(CONT, x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF)


def via(layer, x, y):
    box(layer, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)


def m2(x, y1, y2):
    """Vertical Metal2 over vias at y1 and y2, at least its minimum area."""
    low, high = min(y1, y2) - VIA_REACH, max(y1, y2) + VIA_REACH
    short = max(0.0, 0.72 - (high - low)) / 2
    box(METAL2, x - 0.1, low - short, x + 0.1, high + short)


def m3(x1, x2, y, width=0.2):
    """Horizontal Metal3 between vias at x1 and x2."""
    low, high = min(x1, x2) - VIA_REACH, max(x1, x2) + VIA_REACH
    short = max(0.0, 0.72 - (high - low)) / 2
    box(METAL3, low - short, y - width / 2, high + short, y + width / 2)


def m1_bar(x1, x2, y):
    box(METAL1, min(x1, x2) - VIA_REACH, y - 0.13, max(x1, x2) + VIA_REACH, y + 0.13)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))


class Row:
    """Ties, rails, wells and implants of one row from x1 to x2 with its bottom at y."""

    def __init__(self, y, x1, x2):
        self.y, self.x1, self.x2 = y, x1, x2
        self.vss = y + 0.15
        self.vdd = y + 6.03
        self.tracks = [y + t for t in TRACKS]
        for y_tie in (self.vss, self.vdd):
            box(ACTIV, x1, y_tie - 0.15, x2, y_tie + 0.15)
            box(METAL1, x1, y_tie - 0.15, x2, y_tie + 0.15)
            x = x1 + 0.25
            while x < x2 - 0.2:
                contact(x, y_tie)
                x += 0.5
        box(PSD, x1 - 0.03, y - 0.03, x2 + 0.03, y + 0.33)
        box(PSD, x1, y + P_TOP - P_MAX - 0.3, x2, y + P_TOP + 0.3)
        box(NWELL, x1 - 0.24, y + P_TOP - P_MAX - 0.31, x2 + 0.24, y + ROW_HEIGHT)

    def n_y(self, height):
        return self.y + N_BOTTOM, self.y + N_BOTTOM + height

    def p_y(self, height):
        return self.y + P_TOP - height, self.y + P_TOP


def column(row, side, x, height):
    """A contact column of height um on the NMOS or PMOS side; returns its contacts' heights."""
    low, high = row.n_y(height) if side == "n" else row.p_y(height)
    box(ACTIV, x - 0.15, low, x + 0.15, high)
    count = max(1, int((height - 0.14 + 0.18 + 1e-6) // CONT_PITCH))
    centre = (low + high) / 2
    ys = [centre + (i - (count - 1) / 2) * CONT_PITCH for i in range(count)]
    for y in ys:
        contact(x, y)
    reach = 0.18 if count == 1 else 0.13
    box(METAL1, x - 0.13, ys[0] - reach, x + 0.13, ys[-1] + reach)
    return ys


def channel(row, side, x1, x2, width):
    """Diffusion under the gates between two contact columns (or a column and a series gate)."""
    low, high = row.n_y(width) if side == "n" else row.p_y(width)
    box(ACTIV, x1, low, x2, high)


def gate(row, side, x, width, length, y_to):
    """Gate poly from its end cap beyond the diffusion into the channel, to y_to."""
    if side == "n":
        low = row.n_y(width)[0] - POLY_ENDCAP
        box(GATPOLY, x - length / 2, low, x + length / 2, y_to)
    else:
        high = row.p_y(width)[1] + POLY_ENDCAP
        box(GATPOLY, x - length / 2, y_to, x + length / 2, high)


def through_gate(row, x, n_width, p_width, length=0.13):
    """One gate poly across the NMOS, the channel and the PMOS."""
    low = row.n_y(n_width)[0] - POLY_ENDCAP
    high = row.p_y(p_width)[1] + POLY_ENDCAP
    box(GATPOLY, x - length / 2, low, x + length / 2, high)


def pad(x, y, x_poly=None):
    """Contacted poly pad on a channel track; x_poly is the gate it hangs from when offset."""
    box(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if x_poly is not None:
        box(GATPOLY, min(x, x_poly) - 0.065, y - 0.15, max(x, x_poly) + 0.065, y + 0.15)
    contact(x, y)
    box(METAL1, x - 0.18, y - 0.13, x + 0.18, y + 0.13)


def to_rail(row, side, x, ys):
    """A supply column's Metal1 down to VSS or up to VDD."""
    if side == "n":
        box(METAL1, x - 0.13, row.vss, x + 0.13, ys[-1] + 0.13)
    else:
        box(METAL1, x - 0.13, ys[0] - 0.13, x + 0.13, row.vdd)


def link(x, y_low, y_high):
    """Metal2 between the NMOS and PMOS contacts of one node, over Via1 at both ends."""
    via(VIA1, x, y_low)
    via(VIA1, x, y_high)
    box(METAL1, x - 0.13, y_low - VIA_REACH, x + 0.13, y_low + VIA_REACH)
    box(METAL1, x - 0.13, y_high - VIA_REACH, x + 0.13, y_high + VIA_REACH)
    m2(x, y_low, y_high)


# input latch (ctl_latch), drawn once and placed fifteen times
# NMOS  Q | m | VSS | Q | QB | GN | m | G  | dn | D | VSS
# PMOS  Q | m | VDD | Q | QB | G  | m | WLR CLK | dn | D | VDD
LATCH_COLUMNS = [0.0, 0.57, 1.14, 1.71, 2.60, 3.17]
LATCH_WIDTH = 3.68
LATCH_D = 3.17
LATCH_FREE = (0.57, 2.155)
LATCH_N = {"I": 0.3, "T": 0.3, "Q": 0.6, "B": 0.6, "H": 0.15}
LATCH_P = {"I": 0.6, "T": 0.6, "Q": 1.2, "B": 1.2, "H": 0.15}


def latch(row, x0):
    """One input latch with column 0 at x0; returns the x of its D, Q and QB lines."""
    c0, c1, c2, c3, c4, c5 = [x0 + x for x in LATCH_COLUMNS]
    t_gn, t_g, t_wlr, t_clk, t_m, t_q = row.tracks
    n, p = LATCH_N, LATCH_P

    # diffusion and contacts
    n_heights = [n["Q"], n["Q"], n["B"], n["T"], n["T"], n["I"]]
    p_heights = [p["Q"], p["Q"], p["B"], p["T"], p["T"], p["I"]]
    n_contacts = [column(row, "n", x, h) for x, h in zip((c0, c1, c2, c3, c4, c5), n_heights)]
    p_contacts = [column(row, "p", x, h) for x, h in zip((c0, c1, c2, c3, c4, c5), p_heights)]
    for x1, x2, key in ((c0, c1, "Q"), (c1, c2, "B"), (c2, c3, "H"), (c3, c4, "T"), (c4, c5, "I")):
        channel(row, "n", x1, x2, n[key])
        channel(row, "p", x1, x2, p[key])

    # gates: m, Q and D cross the channel; GN, G and the switch gates end on their tracks
    x_m, x_q, x_h, x_wlr, x_clk, x_d = c0 + 0.285, c1 + 0.285, c2 + 0.285, c3 + 0.285, c4 - 0.285, c4 + 0.285
    through_gate(row, x_m, n["Q"], p["Q"])
    through_gate(row, x_q, n["B"], p["B"])
    through_gate(row, x_d, n["I"], p["I"])
    gate(row, "n", x_h, n["H"], 0.13, t_gn + 0.15)
    gate(row, "n", x_wlr, n["T"], 0.13, t_g + 0.15)
    gate(row, "p", x_h, p["H"], 0.13, t_g - 0.15)
    gate(row, "p", x_wlr, p["T"], 0.13, t_wlr - 0.15)
    gate(row, "p", x_clk, p["T"], 0.13, t_clk - 0.15)
    # CLK's pad sits 0.085 um right of its gate, clear of WLR's poly, which passes it
    for x, y, x_poly in ((x_m, t_m, None), (x_q, t_q, None), (x_d, t_m, None), (x_h, t_gn, None), (x_wlr, t_g, None),
                         (x_h, t_g, None), (x_wlr, t_wlr, None), (x_clk + 0.085, t_clk, x_clk)):
        pad(x, y, x_poly)

    # supplies, and each node's NMOS and PMOS contacts on Metal2
    for index in (1, 5):
        to_rail(row, "n", (c0, c1, c2, c3, c4, c5)[index], n_contacts[index])
        to_rail(row, "p", (c0, c1, c2, c3, c4, c5)[index], p_contacts[index])
    for index, x in ((0, c0), (2, c2), (3, c3), (4, c4)):
        link(x, n_contacts[index][-1], p_contacts[index][0])

    # m and Q from their gate pads to their nodes, D from its pad to its line
    m1_bar(x_m, c3, t_m)
    via(VIA1, c3, t_m)
    m1_bar(x_q, c0, t_q)
    via(VIA1, c0, t_q)
    m1_bar(x_d, c5, t_m)
    via(VIA1, c5, t_m)
    return c5, c0, c2
