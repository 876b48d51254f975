# Run: $PYTHON_EXE layout/control.py   (or klayout -zz -r layout/control.py); writes build/layout/control_latches.gds
# Only the two lower input-latch rows are placed so far (doc/layout.md, Control).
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

# Rows: substrate tie and VSS rail at the bottom, NMOS bottom-aligned above it,
# a channel of Metal1 tracks for the gate pads, PMOS top-aligned under the well
# tie and VDD rail. Contact columns are 0.57 um apart, which keeps every gate
# 0.14 um from the contacts beside it whatever the device widths.
PITCH = 0.57
N_BOTTOM = 0.63
TRACK_PITCH = 0.5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("control_latches")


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


def m1_bar(x1, x2, y):
    reach = max(VIA_REACH, 0.18 - abs(x2 - x1) / 2)
    box(METAL1, min(x1, x2) - reach, y - 0.13, max(x1, x2) + reach, y + 0.13)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))


class Row:
    """Ties, rails, wells and implants of one row from x1 to x2 with its bottom at y."""

    def __init__(self, y, x1, x2, n_max=0.6, p_max=1.2, track_count=6):
        self.y, self.x1, self.x2 = y, x1, x2
        self.n_max, self.p_max = n_max, p_max
        first = y + N_BOTTOM + n_max + 0.4
        self.tracks = [first + TRACK_PITCH * k for k in range(track_count)]
        self.p_bottom = self.tracks[-1] + 0.22
        self.p_top = self.p_bottom + p_max
        self.vss = y + 0.15
        self.vdd = self.p_top + 0.48
        self.top = self.vdd + 0.15 + 0.24
        for y_tie in (self.vss, self.vdd):
            box(ACTIV, x1, y_tie - 0.15, x2, y_tie + 0.15)
            box(METAL1, x1, y_tie - 0.15, x2, y_tie + 0.15)
            x = x1 + 0.25
            while x < x2 - 0.2:
                contact(x, y_tie)
                x += 0.5
        box(PSD, x1 - 0.03, y - 0.03, x2 + 0.03, y + 0.33)
        box(PSD, x1, self.p_bottom - 0.3, x2, self.p_top + 0.3)
        box(NWELL, x1 - 0.24, self.p_bottom - 0.31, x2 + 0.24, self.top)

    def n_y(self, height):
        return self.y + N_BOTTOM, self.y + N_BOTTOM + height

    def p_y(self, height):
        return self.p_top - height, self.p_top


def column(row, side, x, height):
    """A contact column of height um on the NMOS or PMOS side; returns its contacts' heights."""
    height = max(height, 0.3)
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


# input latch (ctl_latch), drawn once and placed for every input
# NMOS  Q | m | VSS | Q | QB | GN | m | G  | dn | D | VSS
# PMOS  Q | m | VDD | Q | QB | G  | m | WLR CLK | dn | D | VDD
LATCH_COLUMNS = [0.0, 0.57, 1.14, 1.71, 2.60, 3.17]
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


class Cell:
    """A logic gate in the row template, described column by column.

    columns gives the (NMOS net, PMOS net) at each contact column, None where
    that side has no diffusion; gates gives, between consecutive columns,
    (NMOS signal, NMOS width, PMOS signal, PMOS width). tracks lists the nets
    that need a channel track, bottom to top: every input, the output and any
    inner node with more than one column. A column reaches its track on
    Metal2, a gate with a pad on the track, and the track joins them in Metal1.
    A signal's NMOS track must lie below its PMOS neighbour's at the same x.
    """

    def __init__(self, row, x0, columns, gates, tracks):
        self.row, self.x0 = row, x0
        self.xs = [x0 + PITCH * i for i in range(len(columns))]
        self.track = {net: row.tracks[i] for i, net in enumerate(tracks)}
        members = {net: [] for net in tracks}
        stubs = []

        # diffusion and contacts
        for side, index in (("n", 0), ("p", 2)):
            for i, (x, nets) in enumerate(zip(self.xs, columns)):
                net = nets[index // 2]
                if net is None:
                    continue
                widths = [gates[j][index + 1] for j in (i - 1, i) if 0 <= j < len(gates) and gates[j][index]]
                contacts = column(row, side, x, max(widths))
                if net in ("VSS", "VDD"):
                    to_rail(row, side, x, contacts)
                elif net in members:
                    y_contact = contacts[-1] if side == "n" else contacts[0]
                    stubs.append((x, y_contact, self.track[net]))
                    members[net].append(x)
            for i, g in enumerate(gates):
                if g[index]:
                    channel(row, side, self.xs[i], self.xs[i + 1], g[index + 1])

        # gates, through the channel where both sides share a signal
        for i, (n_signal, n_width, p_signal, p_width) in enumerate(gates):
            x = self.xs[i] + PITCH / 2
            if n_signal and n_signal == p_signal:
                through_gate(row, x, n_width, p_width)
                pads = [n_signal]
            else:
                pads = []
                if n_signal:
                    gate(row, "n", x, n_width, 0.13, self.track[n_signal] + 0.15)
                    pads.append(n_signal)
                if p_signal:
                    gate(row, "p", x, p_width, 0.13, self.track[p_signal] - 0.15)
                    pads.append(p_signal)
            for signal in pads:
                pad(x, self.track[signal])
                members[signal].append(x)

        self.members = members
        for x, y_contact, y_track in stubs:
            via(VIA1, x, y_contact)
            box(METAL1, x - 0.13, y_contact - VIA_REACH, x + 0.13, y_contact + VIA_REACH)
            via(VIA1, x, y_track)
            m2(x, y_contact, y_track)
        for net, xs in members.items():
            if xs:
                m1_bar(min(xs), max(xs), self.track[net])


# logic gates as (columns, gates, tracks) for Cell; widths are per finger
def inverter_cell(n_width, p_width, n_fingers=1, p_fingers=None):
    p_fingers = p_fingers or n_fingers
    count = max(n_fingers, p_fingers)
    columns = []
    for i in range(count + 1):
        has_n = i - 1 < n_fingers
        has_p = i - 1 < p_fingers
        columns.append((("Y" if i % 2 else "VSS") if has_n else None, ("Y" if i % 2 else "VDD") if has_p else None))
    gates = [("A" if j < n_fingers else None, n_width, "A" if j < p_fingers else None, p_width) for j in range(count)]
    return columns, gates, ["A", "Y"]


def nand2_cell(n_width, p_width):
    columns = [("Y", "VDD"), ("x", "Y"), ("VSS", "VDD")]
    gates = [("A", n_width, "A", p_width), ("B", n_width, "B", p_width)]
    return columns, gates, ["A", "B", "Y"]


def nor2_cell(n_width, p_width):
    """Each device in two fingers: NMOS VSS A Y B VSS B Y A VSS, PMOS VDD A n1 B Y B n1 A VDD."""
    columns = [("VSS", "VDD"), ("Y", "n1"), ("VSS", "Y"), ("Y", "n1"), ("VSS", "VDD")]
    gates = [(s, n_width, s, p_width) for s in "ABBA"]
    return columns, gates, ["A", "B", "Y", "n1"]


def nand3_cell(n_width, p_width):
    """Each device in two fingers: NMOS Y A n1 B n2 C VSS C n2 B n1 A Y, PMOS VDD A Y B VDD C Y C VDD B Y A VDD."""
    columns = [("Y", "VDD"), ("n1", "Y"), ("n2", "VDD"), ("VSS", "Y"), ("n2", "VDD"), ("n1", "Y"), ("Y", "VDD")]
    gates = [(s, n_width, s, p_width) for s in "ABCCBA"]
    return columns, gates, ["A", "B", "C", "n1", "n2", "Y"]


def aoi22_cell(n1_width, n2_width, p_width, branch_fingers=1):
    """NMOS VSS B1 n1 A1 Y A2 n2 B2 VSS (B2 n2 A2 Y A2 n2 B2 VSS ...), PMOS p1 B1 VDD A1 p1 A2 Y B2 p1."""
    columns = [("VSS", "p1"), ("n1", "VDD"), ("Y", "p1"), ("n2", "Y"), ("VSS", "p1")]
    gates = [("B1", n1_width, "B1", p_width), ("A1", n1_width, "A1", p_width),
             ("A2", n2_width, "A2", p_width), ("B2", n2_width, "B2", p_width)]
    for k in range(1, branch_fingers):
        order = ["B2", "A2"] if k % 2 else ["A2", "B2"]
        nets = ["n2", "Y"] if k % 2 else ["n2", "VSS"]
        for signal, net in zip(order, nets):
            gates.append((signal, n2_width, None, p_width))
            columns.append((net, None))
    tracks = ["B1", "A1", "A2", "B2", "Y", "p1"]
    if branch_fingers > 1:
        tracks = ["B1", "A1", "A2", "B2", "n2", "Y", "p1"]
    return columns, gates, tracks


def oai21_cell(a1_width, a2_width, b_width, p_a_width, p_b_width):
    """NMOS VSS B n1 A2 Y A1 n1 B VSS B n1 A1 Y A1 n1, PMOS VDD B Y A2 p1 A1 VDD over its first three gates."""
    columns = [("VSS", "VDD"), ("n1", "Y"), ("Y", "p1"), ("n1", "VDD"), ("VSS", None), ("n1", None), ("Y", None), ("n1", None)]
    gates = [("B", b_width, "B", p_b_width), ("A2", a2_width, "A2", p_a_width), ("A1", a1_width, "A1", p_a_width),
             ("B", b_width, None, 0), ("B", b_width, None, 0), ("A1", a1_width, None, 0), ("A1", a1_width, None, 0)]
    return columns, gates, ["A1", "A2", "B", "n1", "Y"]


# Input latches, two rows at the lower edge from x -21.75 (under the chain)
# to -0.86. Column k starts at BAND_X + 3.77 k, so the lower row's D and the
# next column's Q keep the pins' 0.6 um pitch.
BAND_X, BAND_PITCH = -19.6, 3.77
BAND_X1, BAND_X2 = -21.75, -0.86
ROW_STEP = 6.66
PIN_HALF, PIN_TOP = 0.18, 0.42
LOWER_LATCHES = ["D0", "D1", "D2", "D3", "D4"]
UPPER_LATCHES = ["D5", "D6", "D7", "WE", "TM"]
UPPER_OUTPUTS = {"D5": ("WD5", None), "D6": ("WD6", None), "D7": ("WD7", None), "WE": ("write", "read"), "TM": ("TML", None)}
# T1 to T4 of both rows are joined on Metal2 at one latch's free slot each
JUMPERS = {0: 1, 1: 2, 2: 3}
X_CLK = -20.2
X_VSS_SPINE, X_VDD_SPINE = -0.35, -0.8

# right edge, at the column slice's Metal3 heights
RIGHT_RAILS = [("VSS", 0.255), ("VDD", 5.165), ("VSS", 5.945), ("VDD", 14.585), ("VSS", 15.365),
               ("VDD", 39.995), ("VSS", 40.775), ("VDD", 55.635)]


def pin(name, x):
    """A Metal2 pin on the lower edge."""
    box(METAL2, x - PIN_HALF, 0, x + PIN_HALF, PIN_TOP)
    label(METAL2, name, x, 0.1)


def band():
    # the substrate tie's implant keeps its 0.03 um enclosure inside the lower edge
    lower = Row(0.03, BAND_X1, BAND_X2)
    upper = Row(0.03 + ROW_STEP, BAND_X1, BAND_X2)
    x_end = BAND_X + BAND_PITCH * 4 + LATCH_COLUMNS[-1] + 0.3
    for row in (lower, upper):
        for y in row.tracks[:4]:
            box(METAL1, BAND_X1 + 0.1, y - 0.13, x_end, y + 0.13)

    # lower row: D and Q straight down to their pins
    for k, name in enumerate(LOWER_LATCHES):
        x0 = BAND_X + BAND_PITCH * k
        x_d, x_q, _ = latch(lower, x0)
        m2(x_d, 0.21, lower.tracks[4])
        box(METAL2, x_q - 0.1, 0, x_q + 0.1, 1.0)
        pin(name, x_d)
        pin("WD" + name[1:], x_q)

    # upper row: D along Metal2 to x0 + 1.8 and down on Metal3; a data latch's
    # Q down on Metal3 from its own column and across to x0 + 0.6 at the edge
    y_jog = upper.y + 0.3
    for k, name in enumerate(UPPER_LATCHES):
        x0 = BAND_X + BAND_PITCH * k
        x_d, x_q, x_qb = latch(upper, x0)
        m2(x_d, y_jog, upper.tracks[4])
        box(METAL2, x0 + 1.8 - VIA_REACH, y_jog - 0.1, x_d + 0.1, y_jog + 0.1)
        via(VIA2, x0 + 1.8, y_jog)
        box(METAL3, x0 + 1.8 - 0.1, 0.21 - VIA_REACH, x0 + 1.8 + 0.1, y_jog + VIA_REACH)
        via(VIA2, x0 + 1.8, 0.21)
        pin(name, x0 + 1.8)
        q_net, qb_net = UPPER_OUTPUTS[name]
        if q_net.startswith("WD"):
            box(METAL2, x_q - 0.1, y_jog - VIA_REACH, x_q + 0.1, upper.y + 1.0)
            via(VIA2, x_q, y_jog)
            box(METAL3, x_q - 0.1, 0.11, x_q + 0.1, y_jog + VIA_REACH)
            box(METAL3, x_q - 0.1, 0.11, x0 + 0.6 + VIA_REACH, 0.31)
            via(VIA2, x0 + 0.6, 0.21)
            pin(q_net, x0 + 0.6)
        else:
            for net, x in ((q_net, x_q), (qb_net, x_qb)):
                if net:
                    box(METAL2, x - 0.1, upper.y + 4.6, x + 0.1, upper.top)
                    label(METAL2, net, x, upper.top - 0.1)

    # CLK up the left margin onto both rows' T4; GN, G and WLR joined between rows
    box(METAL2, X_CLK - PIN_HALF, 0, X_CLK + PIN_HALF, PIN_TOP)
    box(METAL2, X_CLK - 0.1, 0, X_CLK + 0.1, upper.top)
    label(METAL2, "CLK", X_CLK, 0.1)
    for row in (lower, upper):
        via(VIA1, X_CLK, row.tracks[3])
    for k, track in JUMPERS.items():
        x = BAND_X + BAND_PITCH * (k + 1) + 0.57
        via(VIA1, x, lower.tracks[track - 1])
        via(VIA1, x, upper.tracks[track - 1])
        m2(x, lower.tracks[track - 1], upper.tracks[track - 1])

    # supplies: a Metal2 spine for each near the right edge, under the
    # right-edge Metal3 rails, with every row's rail run out to it
    for row in (lower, upper):
        box(METAL1, BAND_X2, row.vss - 0.15, X_VSS_SPINE + VIA_REACH, row.vss + 0.15)
        box(METAL1, BAND_X2, row.vdd - 0.15, X_VDD_SPINE + VIA_REACH, row.vdd + 0.15)
        via(VIA1, X_VSS_SPINE, row.vss)
        via(VIA1, X_VDD_SPINE, row.vdd)
    for x in (X_VSS_SPINE, X_VDD_SPINE):
        box(METAL2, x - 0.1, 0.0, x + 0.1, upper.top)
    for name, y in RIGHT_RAILS:
        if y < upper.top:
            x = X_VSS_SPINE if name == "VSS" else X_VDD_SPINE
            box(METAL3, x - VIA_REACH, y - 0.2, 0.0, y + 0.2)
            via(VIA2, x, y)
            label(METAL3, name, -0.1, y)
    return lower, upper


lower, upper = band()
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/control_latches.gds")
bounds = top.dbbox()
print(f"control_latches x {bounds.left:.3f} .. {bounds.right:.3f} um, y {bounds.bottom:.3f} .. {bounds.top:.3f} um")
