# Run: $PYTHON_EXE layout/control.py   (or klayout -zz -r layout/control.py); writes build/layout/control.gds
import math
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
top = layout.create_cell("control")


def nm(value):
    return round(value * 1000)


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def contact(x, y):
    box(CONT, x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF)


cuts = {}


def via(layer, x, y):
    """A via cut, once: a second cut within 0.25 um on the same layer joins the first."""
    for other_x, other_y in cuts.setdefault(layer, []):
        if abs(other_x - x) < 0.25 and abs(other_y - y) < 0.25:
            return
    cuts[layer].append((x, y))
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

    reach = 1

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

    def __init__(self, row, x0, columns, gates, tracks, names=None):
        self.row, self.x0 = row, x0
        self.xs = [x0 + PITCH * i for i in range(len(columns))]
        self.track = {net: row.tracks[i] for i, net in enumerate(tracks) if net}
        self.names = names or {}
        members = {net: [] for net in tracks if net}
        self.free = [x for x, nets in zip(self.xs, columns) if all(net is None or net not in members for net in nets)]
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
        self.stubs = {}
        for x, y_contact, y_track in stubs:
            self.stubs.setdefault(next(net for net, y in self.track.items() if abs(y - y_track) < 1e-6), []).append(x)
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


def nand3_cell(n_width, p_width, groups=1):
    """Each device in two fingers a group: NMOS Y A n1 B n2 C VSS C n2 B n1 A Y, PMOS VDD A Y B VDD C Y C VDD B Y A VDD."""
    group = [("n1", "Y"), ("n2", "VDD"), ("VSS", "Y"), ("n2", "VDD"), ("n1", "Y"), ("Y", "VDD")]
    columns = [("Y", "VDD")] + group * groups
    gates = [(s, n_width, s, p_width) for s in "ABCCBA" * groups]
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


def oai21_wide_cell(n_width, a2_width, p_a_width, p_b_width):
    """A1 and B in four fingers each: NMOS n1 A1 Y A1 n1 B VSS B n1 A1 Y A1 n1 B VSS B n1 A2 Y, PMOS VDD A1 p1 A2 Y B VDD."""
    columns = [("n1", "VDD"), ("Y", "p1"), ("n1", "Y"), ("VSS", "VDD"), ("n1", None), ("Y", None), ("n1", None),
               ("VSS", None), ("n1", None), ("Y", None)]
    gates = [("A1", n_width, "A1", p_a_width), ("A1", n_width, "A2", p_a_width), ("B", n_width, "B", p_b_width),
             ("B", n_width, None, 0), ("A1", n_width, None, 0), ("A1", n_width, None, 0), ("B", n_width, None, 0),
             ("B", n_width, None, 0), ("A2", a2_width, None, 0)]
    return columns, gates, ["A1", "A2", "B", "n1", "Y"]


def pair_cell(n_width, p_width):
    """Two inverters on one input sharing their supply column: Y1 A VSS A Y2."""
    columns = [("Y1", "Y1"), ("VSS", "VDD"), ("Y2", "Y2")]
    gates = [("A", n_width, "A", p_width), ("A", n_width, "A", p_width)]
    return columns, gates, ["A", "Y1", "Y2"]


# Routing: Metal2 runs horizontally between rows and Metal3 vertically, except
# for the lanes in the right region, where Metal2 runs down and Metal3 carries
# the right-edge lines. Every routed shape is kept with its net and checked for
# spacing against the others before the file is written.
SPACE = 0.21
routed = []
problems = []


def keep(layer, x1, y1, x2, y2, net):
    shape = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    for other_layer, other, other_net in routed:
        if other_layer != layer or other_net == net:
            continue
        if (shape[0] < other[2] + SPACE and other[0] < shape[2] + SPACE
                and shape[1] < other[3] + SPACE and other[1] < shape[3] + SPACE):
            problems.append(f"{net} against {other_net} on {layer} near ({shape[0]:.2f}, {shape[1]:.2f})")
    routed.append((layer, shape, net))
    box(layer, *shape)


def grid(value):
    return math.ceil(round(value / 0.005, 6)) * 0.005


def wire(layer, x1, y1, x2, y2, net):
    """A 0.2 um wire between two via centres, ends covered, at least the minimum area."""
    if abs(x1 - x2) < 1e-6:
        low, high = min(y1, y2) - VIA_REACH, max(y1, y2) + VIA_REACH
        short = grid(max(0.0, 0.72 - (high - low)) / 2)
        keep(layer, x1 - 0.1, low - short, x1 + 0.1, high + short, net)
    else:
        low, high = min(x1, x2) - VIA_REACH, max(x1, x2) + VIA_REACH
        short = grid(max(0.0, 0.72 - (high - low)) / 2)
        keep(layer, low - short, y1 - 0.1, high + short, y1 + 0.1, net)


def via1(x, y, net):
    via(VIA1, x, y)
    box(METAL1, x - 0.13, y - VIA_REACH, x + 0.13, y + VIA_REACH)
    wire(METAL2, x, y, x, y, net)


def register_cells():
    """Metal2 and Metal3 already drawn by cells, the band and the latches, as fixed shapes."""
    for layer in (METAL2, METAL3):
        region = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
        for polygon in region.each():
            for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
                b = piece.bbox()
                routed.append((layer, (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000), "fixed"))


class Placed(Cell):
    """A gate whose nets carry macro names, with taps onto its tracks."""

    def __init__(self, row, x0, spec, names, order=None):
        columns, gates, tracks = spec
        super().__init__(row, x0, columns, gates, order or tracks, names)
        self.local = {global_name: local for local, global_name in names.items()}

    def y(self, net):
        return self.track[self.local[net]]

    def tap(self, net, x):
        """Via1 on the net's track at x (a free column or the gap beside the cell)."""
        local = self.local[net]
        y = self.track[local]
        xs = self.members[local] + [x]
        m1_bar(min(xs), max(xs), y)
        via1(x, y, net)
        return x, y


def span(spec):
    return PITCH * (len(spec[0]) - 1)


def free_columns(spec, x0):
    columns, _, tracks = spec
    return [x0 + PITCH * i for i, nets in enumerate(columns) if all(n is None or n not in tracks for n in nets)]


def place(row, cursor, specs, keepouts=()):
    """Cells left to right from cursor; every keep-out x stays 0.41 um from Metal2 columns."""
    placed = []
    reach_before = 0
    for item in specs:
        spec, names, order = item[:3]
        reach = item[3] if len(item) > 3 else row.reach
        x0 = cursor + PITCH * max(0, reach + reach_before - 1) if placed else cursor
        while True:
            columns = [x0 + PITCH * i for i in range(len(spec[0]))]
            free = free_columns(spec, x0)
            busy = [x for x in columns if all(abs(x - f) > 1e-6 for f in free)]
            if all(min([abs(k - x) for x in busy] + [9]) >= 0.41 and not (columns[0] - 0.3 < k < columns[-1] + 0.3
                   and min([abs(k - f) for f in free] + [9]) > 1e-3) for k in keepouts):
                break
            x0 = round(x0 + 0.01, 3)
        placed.append(Placed(row, x0, spec, names, order))
        placed[-1].reach = max(reach, 1)
        reach_before = reach
        cursor = x0 + span(spec) + 2 * PITCH
    return placed, cursor


def clear(layer, x1, y1, x2, y2, net):
    for other_layer, other, other_net in routed:
        if (other_layer == layer and other_net != net and min(x1, x2) < other[2] + SPACE and other[0] < max(x1, x2) + SPACE
                and min(y1, y2) < other[3] + SPACE and other[1] < max(y1, y2) + SPACE):
            return False
    return True


def vertical_clear(x, y1, y2, net, layer=METAL3):
    low, high = min(y1, y2) - VIA_REACH, max(y1, y2) + VIA_REACH
    short = max(0.0, 0.72 - (high - low)) / 2
    return clear(layer, x - 0.1, low - short, x + 0.1, high + short, net)


def horizontal_clear(y, x1, x2, net, layer=METAL2):
    low, high = min(x1, x2) - VIA_REACH, max(x1, x2) + VIA_REACH
    short = max(0.0, 0.72 - (high - low)) / 2
    return clear(layer, low - short, y - 0.1, high + short, y + 0.1, net)


CHAIN_X1, CHAIN_X2, CHAIN_Y1 = -22.0, -16.0, 28.9


def under_chain(y, x1, x2):
    """True where a trunk would come within spacing of the SAE chain's box."""
    return (y + 0.1 + SPACE > CHAIN_Y1 and x2 + VIA_REACH > CHAIN_X1 - SPACE
            and x1 - VIA_REACH < CHAIN_X2 + SPACE)


def candidates(cell):
    reach = [PITCH * k for k in range(1, cell.reach + 1)]
    return list(cell.free) + [cell.xs[0] - d for d in reach] + [cell.xs[-1] + d for d in reach]


# TAP and TAPW take the rightmost clear column of each gate, because they
# arrive from the right and their trunks then end sooner
FROM_RIGHT = {"TAP", "TAPW"}


def choose_tap(cell, net, y_to):
    """A free column of the cell whose Metal2 pad and Metal3 drop to y_to are clear."""
    y = cell.y(net)
    y_via = getattr(cell.row, "riser", y)
    if y_via == y:
        for x in cell.stubs.get(cell.local[net], []):
            if vertical_clear(x, y, y_to, net):
                return x
    order = sorted(candidates(cell), reverse=True) if net in FROM_RIGHT else candidates(cell)
    for x in order:
        if vertical_clear(x, y, y_via, net, METAL2) and vertical_clear(x, y_via, y_to, net):
            return x
    return None


def draw_tap(cell, net, x, y_to):
    """Via1 and Via2 on the track, or a Metal2 riser first where Metal3 lines cross the row."""
    y = cell.y(net)
    y_via = getattr(cell.row, "riser", y)
    if all(abs(x - stub) > 1e-6 for stub in cell.stubs.get(cell.local[net], [])):
        cell.tap(net, x)
    if y_via != y:
        wire(METAL2, x, y, x, y_via, net)
    via(VIA2, x, y_via)
    wire(METAL3, x, y_via, x, y_to, net)


def route(net, terminals, y_trunk):
    """Join the terminals on the track at y_trunk, or report the drop or trunk that is not clear.

    A terminal is a placed cell (tapped at a free column) or an (x, y) point
    that already has Metal3 (or gets a Metal3 drop from Metal2 through Via2).
    """
    plan = []
    for terminal in terminals:
        if isinstance(terminal, tuple):
            x, y = terminal
            plan.append((None, x, y) if vertical_clear(x, y, y_trunk, net) else None)
        else:
            x = choose_tap(terminal, net, y_trunk)
            plan.append((terminal, x, None) if x is not None else None)
    if None in plan:
        problems.append(f"{net} on {y_trunk}: terminal {plan.index(None)} is blocked")
        return
    xs = [x for _, x, _ in plan]
    if under_chain(y_trunk, min(xs), max(xs)) or not horizontal_clear(y_trunk, min(xs), max(xs), net):
        problems.append(f"{net} on {y_trunk}: trunk {min(xs):.2f}..{max(xs):.2f} is blocked")
        return
    landed = []
    for cell, x, y in plan:
        if cell is None:
            via(VIA2, x, y)
            wire(METAL3, x, y, x, y_trunk, net)
        else:
            draw_tap(cell, net, x, y_trunk)
        if all(abs(x - other) >= 0.2 + SPACE for other in landed):
            via(VIA2, x, y_trunk)
            landed.append(x)
    wire(METAL2, min(xs), y_trunk, max(xs), y_trunk, net)

    # Two drops closer than the Metal3 space are filled across and share one
    # Via2, because a notch or a via pair there would break the space rules.
    xs = sorted(xs)
    for x1, x2 in zip(xs, xs[1:]):
        if x2 - x1 < 0.2 + SPACE:
            box(METAL3, x1 - 0.1, y_trunk - VIA_REACH, x2 + 0.1, y_trunk + VIA_REACH)


def pin(name, x):
    """A Metal2 pin on the lower edge."""
    box(METAL2, x - PIN_HALF, 0, x + PIN_HALF, PIN_TOP)
    label(METAL2, name, x, 0.1)


# data, write-enable and test-mode latches: two rows at the lower edge from
# x -21.75 to -0.86. Column k starts at BAND_X + 3.77 k, so the lower row's D
# and the next column's Q keep the pins' 0.6 um pitch.
BAND_X, BAND_PITCH = -19.6, 3.77
BAND_X1, BAND_X2 = -21.75, -0.86
ROW_STEP = 6.66
PIN_HALF, PIN_TOP = 0.18, 0.42
LOWER_LATCHES = ["D0", "D1", "D2", "D3", "D4"]
UPPER_LATCHES = ["TM", "WE", "D5", "D6", "D7"]
UPPER_OUTPUTS = {"D5": ("WD5", None), "D6": ("WD6", None), "D7": ("WD7", None), "WE": ("write", "read"), "TM": ("TML", None)}
X_CLK = -20.2
X_VSS_SPINE, X_VDD_SPINE = -0.35, -0.8

# one Metal2 line from each band track up to the same track of the address
# row, at a free column of the band's latches
BAND_DROPS = {"GN": (-15.26, 0), "G": (-19.03, 1), "wlrd": (-11.49, 2)}

# right edge, at the column slice's Metal3 heights
RIGHT_RAILS = [("VSS", 0.255), ("VDD", 5.165), ("VSS", 5.945), ("VDD", 14.585), ("VSS", 15.365)]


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
    outputs = {}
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
            outputs[q_net] = x_q
            if qb_net:
                outputs[qb_net] = x_qb

    # CLK up the left margin onto both rows' fourth track
    box(METAL2, X_CLK - PIN_HALF, 0, X_CLK + PIN_HALF, PIN_TOP)
    label(METAL2, "CLK", X_CLK, 0.1)
    for row in (lower, upper):
        via(VIA1, X_CLK, row.tracks[3])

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
        x = X_VSS_SPINE if name == "VSS" else X_VDD_SPINE
        box(METAL3, x - VIA_REACH, y - 0.2, 0.0, y + 0.2)
        via(VIA2, x, y)
        label(METAL3, name, -0.1, y)
    return lower, upper, outputs


lower, upper, band_outputs = band()

# rows above the band: the address latches and the latch gate under the
# chain, the timing gates above them, and the right-edge drivers beside the chain
KILL_X = -34.97
address_row = Row(13.35, -39.76, -0.86)
address_row.reach = 0
timing_row = Row(21.3, -39.76, -6.9)
kill_row = Row(28.8, -39.76, -22.45, n_max=2.0, p_max=1.5, track_count=7)
saen_row = Row(29.0, -14.6, -6.9, n_max=1.5, p_max=1.2, track_count=5)
sense_row = Row(36.06, -14.6, -6.9, n_max=0.6, p_max=2.6, track_count=2)
odd_row = Row(42.32, -14.6, -6.9)
even_row = Row(48.98, -14.6, -6.9)

# address latches, D straight down to its pin
ADDRESS_X = -39.36
address_latches = {}
for k, name in enumerate(["A0", "A1", "A2", "A3", "A4"]):
    x0 = ADDRESS_X + BAND_PITCH * k
    x_d, x_q, x_qb = latch(address_row, x0)
    m2(x_d, 0.21, address_row.tracks[4])
    pin(name, x_d)
    address_latches[name] = (x0, x_q, x_qb)

# latch gate, its inputs and the clock inverter, on the address row's global tracks
X_TML, X_WRITE, X_READ = band_outputs["TML"], band_outputs["write"], band_outputs["read"]
ADDRESS_KEEPOUTS = [X_CLK, X_TML, X_WRITE, X_READ] + [x for x, _ in BAND_DROPS.values()]
(gaten, gate_nor, wlrd, wlrn, clkn), _ = place(address_row, -19.78, [
    (inverter_cell(0.6, 1.2), {"A": "G", "Y": "GN"}, ["Y", "A"]),
    (nor2_cell(0.6, 0.8), {"A": "CLK", "B": "wlrd", "Y": "G", "n1": "gate_n1"}, [None, "Y", "B", "A", "n1"]),
    (inverter_cell(0.4, 0.8), {"A": "wlrn", "Y": "wlrd"}, [None, None, "Y", None, "A"]),
    (inverter_cell(0.3, 0.6), {"A": "WLR", "Y": "wlrn"}, [None, None, None, None, "Y", "A"]),
    (inverter_cell(0.5, 1.0, 2), {"A": "CLK", "Y": "clkn"}, [None, None, None, "A", None, "Y"]),
], ADDRESS_KEEPOUTS)
line_end = {0: BAND_DROPS["GN"][0], 1: max(BAND_DROPS["G"][0], gate_nor.xs[-1]), 2: max(BAND_DROPS["wlrd"][0], wlrd.xs[-1]),
            3: clkn.xs[-1]}
for index, x_end in line_end.items():
    y = address_row.tracks[index]
    box(METAL1, address_row.x1 + 0.1, y - 0.13, x_end + 0.18, y + 0.13)
m1_bar(wlrd.xs[0], wlrn.xs[-1], address_row.tracks[4])

# timing gates
(hold, done, wlenb, wlen, wdenn, wdenb), _ = place(timing_row, -38.7, [
    (nand2_cell(0.6, 0.6), {"A": "done", "B": "CLK", "Y": "holdn"}, None),
    (nand2_cell(0.6, 0.6), {"A": "setn", "B": "holdn", "Y": "done"}, None, 2),
    (nand3_cell(0.6, 0.2, 2), {"A": "CLK", "B": "holdn", "C": "setn", "Y": "wlenb", "n1": "wlenb_n1", "n2": "wlenb_n2"},
     None, 2),
    (inverter_cell(0.6, 1.2, 4, 6), {"A": "wlenb", "Y": "WLEN"}, [None, None, None, None, "Y", "A"], 0),
    (nor2_cell(0.2, 0.8), {"A": "wlenb", "B": "read", "Y": "wdenp", "n1": "wdenn_n1"}, ["B", None, "Y", "n1", None, "A"], 0),
    (inverter_cell(0.5, 1.0), {"A": "wdenp", "Y": "wdenb"}, [None, None, "A", "Y"], 0),
])

# precharge and write-enable drivers
(pre, wden), _ = place(timing_row, -13.05, [
    (inverter_cell(0.5, 1.0, 1, 4), {"A": "clkn", "Y": "PRE_N"}, None),
    (inverter_cell(0.5, 1.0, 3), {"A": "wdenb", "Y": "WDEN"}, [None, None, None, "A", "Y"]),
])
# wlenb stays on Metal1 along its own track through the WLEN driver to the
# write-enable gate, to keep the nand's output light
m1_bar(max(wlenb.members["Y"]), min(wdenn.members["A"]), wlenb.y("wlenb"))
m1_bar(max(wdenn.members["Y"]), min(wdenb.members["A"]), wdenn.y("wdenp"))
m1_bar(max(wdenb.members["Y"]), min(wden.members["A"]), wdenb.y("wdenb"))

# tap selects
(tapsel, kill), _ = place(kill_row, KILL_X, [
    (aoi22_cell(0.6, 0.6, 0.8), {"A1": "TAPW", "B1": "write", "A2": "TAP", "B2": "read", "Y": "setn", "p1": "tapsel_p1"},
     None, 3),
    (aoi22_cell(1.0, 2.0, 1.0, 4), {"A1": "TAPW", "B1": "write", "A2": "TAP", "B2": "read", "Y": "KILLN", "n2": "kill_n2",
                                    "p1": "kill_p1"}, None, 2),
])

# sense enable
(saen,), _ = place(saen_row, -14.17, [
    (oai21_wide_cell(1.5, 0.6, 1.0, 0.5), {"A1": "TAP", "A2": "done", "B": "read", "Y": "saen", "n1": "saen_n1"}, None, 2),
])
(sae,), _ = place(sense_row, -13.6, [(inverter_cell(0.6, 2.4, 10, 8), {"A": "saen", "Y": "SAE"}, None)])
(pair_odd,), _ = place(odd_row, -13.73, [(pair_cell(0.5, 1.0), {"A": "odd", "Y1": "SEL0", "Y2": "SEL1_N"}, None)])
(pair_even,), _ = place(even_row, -11.45, [(pair_cell(0.5, 1.0), {"A": "even", "Y1": "SEL0_N", "Y2": "SEL1"}, None)])

# band lines up to the address row: CLK, the latch gate's three tracks, and
# the test-mode and write-enable latches' outputs as Metal2 risers
RISER_TOP = 18.5
address_row.riser = RISER_TOP
box(METAL2, X_CLK - 0.1, 0, X_CLK + 0.1, address_row.tracks[3] + VIA_REACH)
via(VIA1, X_CLK, address_row.tracks[3])
for x, index in BAND_DROPS.values():
    for row in (lower, upper, address_row):
        via(VIA1, x, row.tracks[index])
    m2(x, lower.tracks[index], address_row.tracks[index])
for x in (X_TML, X_WRITE, X_READ):
    box(METAL2, x - 0.1, upper.y + 4.6, x + 0.1, RISER_TOP + VIA_REACH)

register_cells()

# supplies: address row to the band's spines, a Metal3 strap at the left end
# for each supply, and the right-edge rails through two lanes beside the pins
X_VSS_LANE, X_VDD_LANE = -7.05, -7.47
X_VSS_STRAP, X_VDD_STRAP = -39.85, -39.43
box(METAL2, X_VSS_SPINE - 0.1, upper.top, X_VSS_SPINE + 0.1, 15.365 + 0.2)
box(METAL2, X_VDD_SPINE - 0.1, upper.top, X_VDD_SPINE + 0.1, address_row.vdd + VIA_REACH)
box(METAL1, address_row.x2, address_row.vss - 0.15, X_VSS_SPINE + VIA_REACH, address_row.vss + 0.15)
box(METAL1, address_row.x2, address_row.vdd - 0.15, X_VDD_SPINE + VIA_REACH, address_row.vdd + 0.15)
via(VIA1, X_VSS_SPINE, address_row.vss)
via(VIA1, X_VDD_SPINE, address_row.vdd)


def stack(x, y, net):
    via(VIA1, x, y)
    via(VIA2, x, y)
    wire(METAL2, x, y, x, y, net)


for row in (address_row, timing_row, kill_row):
    box(METAL1, X_VSS_STRAP - 0.145, row.vss - 0.15, row.x1, row.vss + 0.15)
for row in (address_row, timing_row, kill_row):
    stack(X_VSS_STRAP, row.vss, "VSS")
wire(METAL3, X_VSS_STRAP, address_row.vss, X_VSS_STRAP, kill_row.vss, "VSS")
for row in (timing_row, kill_row):
    stack(X_VDD_STRAP, row.vdd, "VDD")
wire(METAL3, X_VDD_STRAP, timing_row.vdd, X_VDD_STRAP, kill_row.vdd, "VDD")

Y_LANE = 29.0
RAIL_HALF, LINE_HALF = 0.2, 0.15
for name, y in (("VSS", 40.775), ("VDD", 39.995), ("VDD", 55.635)):
    x = X_VSS_LANE if name == "VSS" else X_VDD_LANE
    keep(METAL3, x - VIA_REACH, y - RAIL_HALF, 0.0, y + RAIL_HALF, name)
    via(VIA2, x, y)
    label(METAL3, name, -0.1, y)
wire(METAL2, X_VSS_LANE, Y_LANE, X_VSS_LANE, odd_row.vss, "VSS")
wire(METAL2, X_VDD_LANE, Y_LANE, X_VDD_LANE, 55.635, "VDD")
for row in (saen_row, sense_row, odd_row):
    via(VIA1, X_VSS_LANE, row.vss)
for row in (saen_row, sense_row, odd_row, even_row):
    via(VIA1, X_VDD_LANE, row.vdd)
via(VIA1, X_VSS_LANE, even_row.vss)
wire(METAL2, X_VSS_LANE, odd_row.vss, X_VSS_LANE, even_row.vss, "VSS")
via(VIA2, X_VSS_LANE, Y_LANE)
via(VIA2, X_VDD_LANE, Y_LANE)
wire(METAL3, X_VSS_LANE, Y_LANE, X_VSS_LANE, timing_row.vss, "VSS")
stack(X_VSS_LANE, timing_row.vss, "VSS")
wire(METAL3, X_VDD_LANE, Y_LANE, X_VDD_LANE, address_row.vdd, "VDD")
stack(X_VDD_LANE, timing_row.vdd, "VDD")
stack(X_VDD_LANE, address_row.vdd, "VDD")

# address outputs: Metal3 lines over the address row, each from its latch's
# output column to the net's lane or drop, the farther lanes lower so that no
# lane crosses a line
Y_TOP = 56.235
OUTPUTS = [("A0", "odd", "even", 17.64, 17.22), ("A4", "RA4", "RA4B", 16.38, 16.80), ("A3", "RA3", "RA3B", 15.54, 15.96),
           ("A2", "RA2", "RA2B", 14.70, 15.12), ("A1", "RA1", "RA1B", 13.86, 14.28)]
PIN_X = {"KILLN": -0.6, "WLEN": -1.2, "RA1": -1.8, "RA1B": -2.4, "RA2": -3.0, "RA2B": -3.6, "RA3": -4.2, "RA3B": -4.8,
         "RA4": -5.4, "RA4B": -6.0, "WLR": -6.6}
X_ODD, X_EVEN = pair_odd.free[0], pair_even.free[0]
Y_ZONE = (41.56, 41.98, 42.4)
ends = {"odd": X_ODD, "even": X_EVEN}
for name, q_net, qb_net, y_q, y_qb in OUTPUTS:
    _, x_q, x_qb = address_latches[name]
    for net, x, y in ((q_net, x_q, y_q), (qb_net, x_qb, y_qb)):
        if y < address_row.y + 0.9:
            box(METAL2, x - 0.1, y - VIA_REACH, x + 0.1, address_row.y + 1.0)
        via(VIA2, x, y)
        x_end = ends.get(net, PIN_X.get(net))
        wire(METAL3, x, y, x_end, y, net)
        y_up = Y_ZONE[2] if net in ends else Y_LANE
        keep(METAL3, x_end - 0.1, y - 0.1, x_end + 0.1, y_up + VIA_REACH, net)
        if net in ends:
            via(VIA2, x_end, y_up)

# decoder pins: Metal2 lanes from the upper edge down to the lane foot
for net, x in PIN_X.items():
    box(METAL2, x - 0.1, Y_LANE - VIA_REACH, x + 0.1, Y_TOP)
    routed.append((METAL2, (x - 0.1, Y_LANE - VIA_REACH, x + 0.1, Y_TOP), net))
    label(METAL2, net, x, Y_TOP - 0.1)
    if net.startswith("RA"):
        via(VIA2, x, Y_LANE)

# KILLN falls just before SAE, and its lane runs beside slice 0's BL0, so a
# VDD line between them keeps that edge off the bitline.
X_SHIELD = -0.15
keep(METAL2, X_SHIELD - 0.1, 39.995 - VIA_REACH, X_SHIELD + 0.1, Y_TOP, "VDD")
via(VIA2, X_SHIELD, 39.995)
via(VIA2, X_SHIELD, 55.635)

# chain pins on the left edge of the right region, each down its own lane
CHAIN_LANES = {"TAP": (54.8, -15.84), "TAPW": (54.2, -15.42), "TML": (53.6, -15.0)}
for net, (y, x) in CHAIN_LANES.items():
    keep(METAL3, -16.0, y - LINE_HALF, max(x + VIA_REACH, -15.5), y + LINE_HALF, net)
    via(VIA2, x, y)
    wire(METAL2, x, y, x, Y_LANE, net)
    label(METAL3, net, -15.9, y)

# right-edge drivers: each output down or up its own column to the slice's height
EDGE = {"SAE": 36.125, "WDEN": 43.555, "SEL1": 44.325, "SEL0": 44.875, "SEL1_N": 46.385, "SEL0_N": 46.935,
        "PRE_N": 52.975}
X_PRE_N = -8.5


def edge_line(net, x, drop=True):
    y = EDGE[net]
    if drop:
        via(VIA2, x, y)
    keep(METAL3, x - VIA_REACH, y - LINE_HALF, 0.0, y + LINE_HALF, net)
    label(METAL3, net, -0.1, y)


x = sae.free[-1]
sae.tap("SAE", x)
wire(METAL2, x, sae.y("SAE"), x, EDGE["SAE"], "SAE")
edge_line("SAE", x)
for cell, net, x in ((pair_odd, "SEL0", pair_odd.xs[0] - PITCH), (pair_odd, "SEL1_N", pair_odd.xs[-1] + PITCH),
                     (pair_even, "SEL0_N", pair_even.xs[0] - PITCH), (pair_even, "SEL1", pair_even.xs[-1] + PITCH)):
    cell.tap(net, x)
    wire(METAL2, x, cell.y(net), x, EDGE[net], net)
    edge_line(net, x)
for cell, net in ((pair_odd, "odd"), (pair_even, "even")):
    x = cell.free[0]
    cell.tap(net, x)
    wire(METAL2, x, Y_ZONE[2], x, cell.y(net), net)

# PRE_N up, across under the select rows and up to its line
x = choose_tap(pre, "PRE_N", Y_ZONE[0])
draw_tap(pre, "PRE_N", x, Y_ZONE[0])
via(VIA2, x, Y_ZONE[0])
wire(METAL2, x, Y_ZONE[0], X_PRE_N, Y_ZONE[0], "PRE_N")
wire(METAL2, X_PRE_N, Y_ZONE[0], X_PRE_N, EDGE["PRE_N"], "PRE_N")
edge_line("PRE_N", X_PRE_N)

# WDEN rises on Metal3 into its line without a Via2, because the select
# row's Metal2 lies under the line's end
x = choose_tap(wden, "WDEN", EDGE["WDEN"])
draw_tap(wden, "WDEN", x, EDGE["WDEN"])
edge_line("WDEN", x, drop=False)

# sense enable inputs and output
saen.tap("TAP", CHAIN_LANES["TAP"][1])
x = saen.free[0]
assert any(abs(x - other) < 1e-6 for other in sae.free)
saen.tap("saen", x)
sae.tap("saen", x)
wire(METAL2, x, saen.y("saen"), x, sae.y("saen"), "saen")

# nets between the rows, each on its own Metal2 track: between the address
# and timing rows (19.15 to 21.25) and between the timing and kill rows
# (27.2 to 28.46); nets that never overlap share a track
# clkn leaves the clock inverter on its left, because its own columns sit
# beside the supply lanes and the trunk must end short of the VSS stack
X_CLKN = clkn.xs[0] - PITCH

# read reaches the sense enable on a second track, because the first
# cannot pass the VDD stack
X_READ_UP = -9.0
draw_tap(clkn, "clkn", X_CLKN, 20.83)

lane = {net: (x, Y_LANE) for net, x in PIN_X.items()}
lane.update({net: (x, Y_LANE) for net, (_, x) in CHAIN_LANES.items()})
NETS = [
    ("TAP", [lane["TAP"], tapsel, kill], 27.2),
    ("TAPW", [lane["TAPW"], tapsel, kill], 27.62),
    ("done", [done, hold, saen], 20.41),
    ("setn", [tapsel, done, wlenb], 28.46),
    ("clkn", [(X_CLKN, 20.83), pre], 20.83),
    ("read", [(X_READ, RISER_TOP), wdenn, tapsel, kill, (X_READ_UP, 19.15)], 19.15),
    ("read", [(X_READ_UP, 19.15), saen], 21.25),
    ("write", [(X_WRITE, RISER_TOP), tapsel, kill], 19.57),
    ("KILLN", [kill, lane["KILLN"]], 28.04),
    ("WLEN", [wlen, lane["WLEN"]], 28.46),
    ("CLK", [gate_nor, hold, wlenb], 19.99),
    ("TML", [(X_TML, RISER_TOP), lane["TML"]], 20.83),
    ("WLR", [wlrn, lane["WLR"]], 20.41),
    ("holdn", [hold, done, wlenb], 20.83),
]
for net, terminals, y_trunk in NETS:
    route(net, terminals, y_trunk)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/control.gds")
bounds = top.dbbox()
print(f"control x {bounds.left:.3f} .. {bounds.right:.3f} um, y {bounds.bottom:.3f} .. {bounds.top:.3f} um, "
      f"{bounds.width() * bounds.height():.1f} um2")
for problem in problems:
    print(problem)
if problems:
    raise SystemExit(1)
