# Run: $PYTHON_EXE layout/row_decoder.py   (or klayout -zz -r layout/row_decoder.py); writes build/layout/row_decoder.gds
import math
import os

try:
    import klayout.db as db
except ImportError:
    import pya as db

# device sizes (um), as in cells/row_decoder.sp
# Stacks list their widths from the VSS end: the address pair, then WLEN in a
# predecoder; the high and low lines, then the kill in a row gate.
NAND_N_W, NAND_P_W = (1.2, 1.2, 0.6), [0.3, 0.3, 0.6]
ROW_N_W, ROW_P_W, ROW_KILL_P_W = (1.2, 1.2, 0.6), 0.3, 1.6
PREDRIVE_N_W, PREDRIVE_P_W = 1.2, 2.4
WL_DRIVE_N_W, WL_DRIVE_P_W = 3.0, 2.4
HALF_ROW_N_W, HALF_ROW_P_W, HALF_KILL_P_W = (0.6, 0.6, 0.3), 0.15, 0.8
HALF_DRIVE_N_W, HALF_DRIVE_P_W = 1.5, 1.2
LOAD_W, LOAD_L = 0.15, 1.0
GATE_L = 0.13
N_FINGER_MAX, P_FINGER_MAX = 1.0, 0.8
KILL_FINGERS = math.ceil(ROW_KILL_P_W / P_FINGER_MAX - 1e-9)

# macro frame: 16 rows at the bitcell's pitch, odd rows mirrored as in the array
ROWS, ROW_PITCH = 16, 3.965
Y_BOTTOM = 56.235
X_LEFT, X_RIGHT = -22.0, 0.0

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABELS = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# rules used below (um)
CONT_SIZE, CONT_HALF = 0.16, 0.08
CONT_PITCH = 0.34
ACTIV_OVER_CONT = 0.07
CONT_REGION = CONT_SIZE + 2 * ACTIV_OVER_CONT
POLY_ENDCAP = 0.18
VIA_HALF = 0.095
VIA_REACH = VIA_HALF + 0.05

# heights inside a row, from its VSS edge (the bitcell's bitline side) to its VDD edge
PTAP = (0.105, 0.405)
VSS_RAIL = (0.105, 0.405)
N_BOTTOM = 0.735
WL_STRAP = (0.875, 1.075)
# Gate tracks from the VSS end of a stack outwards. They sit as high as the
# PMOS and the link allow, so the NMOS under the two lower ones can be 1.2 um.
TRACKS = (2.895, 2.525, 2.155)
Y_IN = 2.21
LINK = (2.785, 2.945)
NWELL_BOTTOM = 2.375
P_PSD = (2.385, 3.785)
P_TOP = 3.485
P_CONTACT = 3.335
VDD_RAIL = (3.665, ROW_PITCH)
ARRAY_VDD_RAIL = (3.375, ROW_PITCH)
NTAP_BOTTOM = 3.815

# columns (x, um)
# The long vertical lines keep 0.43 um apart where they carry an edge, since
# their side coupling is most of their load. WLEN has a side to itself at the
# left edge, away from the replica predecode line, which it would speed up.
INPUT_LINES = ["A1", "A1B", "A2", "A2B", "A3", "A3B", "A4", "A4B", "WLEN"]
X_INPUT = {name: -18.24 - 0.42 * k for k, name in enumerate(INPUT_LINES[:-1])}
X_INPUT["WLEN"] = -21.7
X_REP = -17.82
X_STAGE = -17.4
X_STRAP = {"VSS": -11.24, "VDD": -10.82}
X_BUS = {"high": -7.04, "KILLN": -7.67, "low0": -8.30, "low1": -8.93, "low2": -9.56, "low3": -10.19}
X_ROW_GATE = -5.65
X_DEVICES = (-17.9, -0.31)

# lower edge pins from control, and the WLR outputs
PINS = {"KILLN": -0.6, "WLEN": -1.2, "A1": -1.8, "A1B": -2.4, "A2": -3.0, "A2B": -3.6,
        "A3": -4.2, "A3B": -4.8, "A4": -5.4, "A4B": -6.0}
X_WLR_PINS = (-6.6, -16.6)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("row_decoder")


def nm(value):
    return round(value * 1000)


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))


def m2(x, y1, y2):
    """Vertical Metal2 between vias at y1 and y2, lengthened for its minimum area."""
    low, high = min(y1, y2) - VIA_REACH, max(y1, y2) + VIA_REACH
    short = max(0.0, 0.72 - (high - low))
    box(METAL2, x - 0.1, low - short / 2, x + 0.1, high + short / 2)


def m3(y, x1, x2):
    box(METAL3, min(x1, x2) - VIA_REACH, y - 0.13, max(x1, x2) + VIA_REACH, y + 0.13)


class Row:
    """One bitcell row of the decoder; y is measured from the row's VSS edge."""

    def __init__(self, index):
        self.index = index
        self.mirrored = index % 2 == 1
        self.base = Y_BOTTOM + ROW_PITCH * (index + 1 if self.mirrored else index)

    def y(self, local):
        return self.base - local if self.mirrored else self.base + local

    def box(self, layer, x1, y1, x2, y2):
        box(layer, x1, self.y(y1), x2, self.y(y2))

    def contact(self, x, y):
        square(CONT, x, self.y(y), CONT_HALF)

    def via1(self, x, y):
        square(VIA1, x, self.y(y), VIA_HALF)
        self.box(METAL1, x - VIA_REACH, y - 0.105, x + VIA_REACH, y + 0.105)

    def stack(self, x, y):
        """Via1 and Via2 on one spot, with a Metal2 pad of minimum area."""
        self.via1(x, y)
        square(METAL2, x, self.y(y), 0.2)
        square(VIA2, x, self.y(y), VIA_HALF)

    def pad(self, x, y):
        """Contacted poly pad on a gate, with its Metal1."""
        self.box(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.contact(x, y)
        self.box(METAL1, x - 0.13, y - CONT_HALF, x + 0.13, y + CONT_HALF)

    def track(self, x_line, x_pad, y):
        """From a Metal2 line down to Metal1 and along to a gate pad."""
        self.via1(x_line, y)
        self.box(METAL1, x_line, y - CONT_HALF, x_pad, y + CONT_HALF)

    def tie(self, x, y, net):
        """A gate pad up or down to its supply rail in Metal2."""
        # The via sits 0.25 um left of the pad, because its wider Metal1 would
        # come within 0.18 um of the NAND's output column.
        self.box(METAL1, x - 0.3, y - CONT_HALF, x, y + CONT_HALF)
        # It also moves 0.025 um off the track, up on the top track and down on
        # the others, so its Metal1 keeps 0.18 um to the middle track or the link.
        x -= 0.25
        y += 0.025 if y == max(TRACKS) else -0.025
        y_rail = (VSS_RAIL[0] + VSS_RAIL[1]) / 2 if net == "VSS" else ROW_PITCH
        self.via1(x, y)
        self.via1(x, y_rail)
        m2(x, self.y(y), self.y(y_rail))

    def contacts(self, x, low, high, down=None, up=None):
        """A column of contacts over Activ from low to high, with its Metal1 reaching down or up to a level."""
        count = max(1, int((high - low - 2 * ACTIV_OVER_CONT + 0.18 + 1e-6) // CONT_PITCH))
        middle = (low + high) / 2
        ys = [middle + (k - (count - 1) / 2) * CONT_PITCH for k in range(count)]
        for y in ys:
            self.contact(x, y)
        bottom, top_ = ys[0] - CONT_HALF - 0.05, ys[-1] + CONT_HALF + 0.05
        if down is not None:
            bottom = min(bottom, down)
        if up is not None:
            top_ = max(top_, up)
        self.box(METAL1, x - CONT_HALF, bottom, x + CONT_HALF, top_)


def nand3(row, x0, n_widths, p_widths, kill_fingers=1):
    """Three gates on a 0.8 um pitch: a series NMOS stack from VSS (left) to the
    output (right), one width per gate, and parallel PMOS, VDD | g0 | Y | g1 | VDD | g2 | Y.
    With two kill fingers the last PMOS gets a second finger right of the
    output, Y | g2 | VDD, on a 0.51 um pitch.
    Returns the pads of the three gates, the output column and the last column."""
    columns = [x0 + 0.8 * k for k in range(4)]
    gates = [x + 0.4 for x in columns[:3]]
    assert kill_fingers in (1, 2) and p_widths[2] / kill_fingers <= P_FINGER_MAX
    p_widths = p_widths[:2] + [p_widths[2] / kill_fingers]

    # NMOS stack, contacted at its ends only
    for k, width in enumerate(n_widths):
        row.box(ACTIV, columns[k] - (0.15 if k == 0 else 0), N_BOTTOM,
                columns[k + 1] + (0.15 if k == 2 else 0), N_BOTTOM + width)
    row.contacts(columns[0], N_BOTTOM, N_BOTTOM + n_widths[0], down=VSS_RAIL[1] - 0.1)
    row.contacts(columns[3], N_BOTTOM, N_BOTTOM + n_widths[2], up=LINK[1])

    # PMOS, top-aligned under the VDD rail
    regions = [max(CONT_REGION, *p_widths[max(0, k - 1):k + 1]) for k in range(4)]
    for x, region in zip(columns, regions):
        row.box(ACTIV, x - 0.15, P_TOP - region, x + 0.15, P_TOP)
    for k, width in enumerate(p_widths):
        row.box(ACTIV, columns[k], P_TOP - width, columns[k + 1], P_TOP)
    for k in (0, 2):
        row.contacts(columns[k], P_CONTACT - 0.15, P_CONTACT + 0.15, up=VDD_RAIL[0] + 0.1)
    for k in (1, 3):
        row.contacts(columns[k], P_TOP - regions[k], P_TOP, down=LINK[0])
    row.box(METAL1, columns[1] - CONT_HALF, LINK[0], columns[3] + CONT_HALF, LINK[1])

    for gate, track, width in zip(gates, TRACKS, p_widths):
        row.box(GATPOLY, gate - GATE_L / 2, N_BOTTOM - POLY_ENDCAP, gate + GATE_L / 2, P_TOP + POLY_ENDCAP)
        row.pad(gate, track)
    if kill_fingers == 1:
        return list(zip(gates, TRACKS)), columns[3], columns[3]

    # second finger of the last PMOS
    # Its gate joins the first finger's in a poly bar above the PMOS, because a
    # bar below would come within 0.18 um of the driver's gate pad.
    width = p_widths[2]
    x_source = columns[3] + 0.51
    x_gate = columns[3] + 0.255
    row.box(ACTIV, columns[3], P_TOP - width, x_source + 0.15, P_TOP)
    row.contacts(x_source, P_TOP - width, P_TOP, up=VDD_RAIL[0] + 0.1)
    row.box(GATPOLY, x_gate - GATE_L / 2, P_TOP - width - POLY_ENDCAP, x_gate + GATE_L / 2, P_TOP + POLY_ENDCAP)
    row.box(GATPOLY, gates[2] - GATE_L / 2, P_TOP + 0.07, x_gate + GATE_L / 2, P_TOP + 0.07 + GATE_L)
    return list(zip(gates, TRACKS)), columns[3], x_source


def inverter(row, x0, n_width, p_width, out_low=None):
    """Gate fingers on a 0.51 um pitch, sources on even columns and the output on
    odd ones, all gates joined by a poly bar to one pad on column 0.
    Returns the output columns."""
    n_fingers = math.ceil(n_width / N_FINGER_MAX - 1e-9)
    p_fingers = math.ceil(p_width / P_FINGER_MAX - 1e-9)
    fingers = max(n_fingers, p_fingers)
    n_finger, p_finger = n_width / n_fingers, p_width / p_fingers
    columns = [x0 + 0.51 * k for k in range(fingers + 1)]
    gates = [x + 0.255 for x in columns[:-1]]
    outputs = columns[1::2]

    n_top, p_bottom = N_BOTTOM + n_finger, P_TOP - p_finger
    row.box(ACTIV, columns[0] - 0.15, N_BOTTOM, columns[n_fingers] + 0.15, n_top)
    row.box(ACTIV, columns[0] - 0.15, p_bottom, columns[p_fingers] + 0.15, P_TOP)
    for k, x in enumerate(columns):
        if k % 2 == 0:
            if k <= n_fingers:
                row.contacts(x, N_BOTTOM, n_top, down=VSS_RAIL[1] - 0.1)
            if k <= p_fingers:
                row.contacts(x, p_bottom, P_TOP, up=VDD_RAIL[0] + 0.1)
            continue
        if k <= n_fingers:
            row.contacts(x, N_BOTTOM, n_top, up=Y_IN + CONT_HALF)
        row.contacts(x, p_bottom, P_TOP, down=out_low if out_low is not None else Y_IN - CONT_HALF)
    if len(outputs) > 1:
        row.box(METAL1, outputs[0] - CONT_HALF, Y_IN - CONT_HALF, outputs[-1] + CONT_HALF, Y_IN + CONT_HALF)

    for k, gate in enumerate(gates):
        low = N_BOTTOM - POLY_ENDCAP if k < n_fingers else Y_IN - 0.15
        row.box(GATPOLY, gate - GATE_L / 2, low, gate + GATE_L / 2, P_TOP + POLY_ENDCAP)
    row.box(GATPOLY, x0 - 0.15, Y_IN - 0.15, gates[-1] + GATE_L / 2, Y_IN + 0.15)
    row.contact(x0, Y_IN)
    row.box(METAL1, x0 - 0.13, Y_IN - CONT_HALF, x0 + 0.13, Y_IN + CONT_HALF)
    return outputs


def stage(row, x0, n_widths, p_widths, n_drive, p_drive, out_low=None, kill_fingers=1):
    """A NAND3 driving an inverter through one Metal1 link; returns the NAND's pads
    and the inverter's output columns."""
    pads, y_column, x_last = nand3(row, x0, n_widths, p_widths, kill_fingers)
    x_drive = y_column + 0.7 if x_last == y_column else x_last + 0.51
    row.box(METAL1, y_column, Y_IN - CONT_HALF, x_drive, Y_IN + CONT_HALF)
    return pads, inverter(row, x_drive, n_drive, p_drive, out_low)


def load_chain(row, x0, count):
    """Replica wordline load: access-sized devices in two chains that share their
    gates, the lower chain on VSS (XMRL) and the upper one on VDD (XMRH).
    Returns the pad on the gates' poly bar."""
    pitch = LOAD_L + 2 * 0.14 + CONT_SIZE
    columns = [x0 + pitch * k for k in range(count + 1)]
    gates = [x + pitch / 2 for x in columns[:-1]]
    low_region = (N_BOTTOM, N_BOTTOM + CONT_REGION)
    high_region = (N_BOTTOM + 0.72, N_BOTTOM + 0.72 + CONT_REGION)
    for (bottom, top_), up in ((low_region, False), (high_region, True)):
        middle = (bottom + top_) / 2
        row.box(ACTIV, columns[0], middle - LOAD_W / 2, columns[-1], middle + LOAD_W / 2)
        for x in columns:
            row.box(ACTIV, x - 0.15, bottom, x + 0.15, top_)
            if up:
                row.contacts(x, bottom, top_, up=VDD_RAIL[0] + 0.1)
            else:
                row.contacts(x, bottom, top_, down=VSS_RAIL[1] - 0.1)
    y_bar = 2.05
    for gate in gates:
        row.box(GATPOLY, gate - LOAD_L / 2, low_region[0] + 0.075 - POLY_ENDCAP, gate + LOAD_L / 2, y_bar + 0.15)
    row.box(GATPOLY, gates[0] - LOAD_L / 2, y_bar - 0.15, gates[-1] + LOAD_L / 2, y_bar + 0.15)
    row.contact(gates[0], y_bar)
    row.box(METAL1, gates[0] - 0.13, y_bar - CONT_HALF, gates[0] + 0.13, y_bar + CONT_HALF)
    return gates[0], y_bar


rows = [Row(index) for index in range(ROWS)]

# supply rails, ties, wells and implants of every row
x_low, x_high = X_DEVICES
for row in rows:
    row.box(METAL1, x_low, VSS_RAIL[0], -0.2, VSS_RAIL[1])
    row.box(METAL1, x_low, VDD_RAIL[0], X_RIGHT, VDD_RAIL[1])
    row.box(METAL1, -0.2, ARRAY_VDD_RAIL[0], X_RIGHT, ARRAY_VDD_RAIL[1])
    row.box(ACTIV, x_low + 0.3, PTAP[0], x_high - 0.09, PTAP[1])
    outer = row.index in (0, ROWS - 1)
    row.box(PSD, x_low + 0.27, 0.075 if outer else 0, x_high - 0.06, PTAP[1] + 0.03)
    x = x_low + 0.45
    while x < x_high - 0.3:
        row.contact(x, (PTAP[0] + PTAP[1]) / 2)
        if not row.mirrored:
            row.contact(x, ROW_PITCH)
        x += 0.68
    row.box(ACTIV, x_low + 0.3, NTAP_BOTTOM, x_high, ROW_PITCH)
    row.box(NWELL, x_low, NWELL_BOTTOM, X_RIGHT, ROW_PITCH)
    row.box(PSD, x_low + 0.15, P_PSD[0], x_high - 0.06, P_PSD[1])

# row gates and wordline drivers, one per bitcell row, wordlines out on the strap
for row in rows:
    r = row.index
    pads, outputs = stage(row, X_ROW_GATE, ROW_N_W, [ROW_P_W, ROW_P_W, ROW_KILL_P_W],
                          WL_DRIVE_N_W, WL_DRIVE_P_W, out_low=WL_STRAP[0], kill_fingers=KILL_FINGERS)
    row.box(METAL1, outputs[-1], WL_STRAP[0], X_RIGHT, WL_STRAP[1])
    label(METAL1, f"WL{r}", X_RIGHT - 0.1, row.y(sum(WL_STRAP) / 2))
    for (x_pad, y), line in zip(pads, ("high", f"low{r % 4}", "KILLN")):
        row.track(X_BUS[line], x_pad, y)

# predecoders: NAND3 of an address pair and WLEN, then the line driver
PREDECODERS = {3: ("high0", "A3B", "A4B"), 7: ("high1", "A3", "A4B"), 8: ("high2", "A3B", "A4"),
               10: ("low0", "A1B", "A2B"), 11: ("low1", "A1", "A2B"), 12: ("high3", "A3", "A4"),
               13: ("low2", "A1B", "A2"), 14: ("low3", "A1", "A2")}
outputs_y = {}
for index, (line, first, second) in PREDECODERS.items():
    row = rows[index]
    pads, outputs = stage(row, X_STAGE, NAND_N_W, NAND_P_W, PREDRIVE_N_W, PREDRIVE_P_W)
    for (x_pad, y), name in zip(pads, (first, second, "WLEN")):
        row.track(X_INPUT[name], x_pad, y)
    x_line = X_BUS["high" if line.startswith("high") else line]
    row.stack(outputs[0], Y_IN)
    m3(row.y(Y_IN), outputs[0], x_line)
    square(VIA2, x_line, row.y(Y_IN), VIA_HALF)
    outputs_y[line] = row.y(Y_IN)

# replica: the half row gate and half driver sit in row 0, next to the WLR pins
# The half gate's kill is folded as the real one is, because a single finger has
# twice the drain of half the real gate and put WLR 6 ps later at ss_cold.
row = rows[0]
pads, outputs = stage(row, X_STAGE, HALF_ROW_N_W, [HALF_ROW_P_W, HALF_ROW_P_W, HALF_KILL_P_W],
                      HALF_DRIVE_N_W, HALF_DRIVE_P_W, kill_fingers=KILL_FINGERS)
rep_taps = [row.y(pads[0][1])]
row.track(X_REP, *pads[0])
(_, y_first), (x_pad, y_second) = pads[:2]
row.box(METAL1, X_REP - CONT_HALF, min(y_first, y_second) - CONT_HALF, X_REP + CONT_HALF, max(y_first, y_second) + CONT_HALF)
row.box(METAL1, X_REP - CONT_HALF, y_second - CONT_HALF, x_pad, y_second + CONT_HALF)
row.tie(*pads[2], "VDD")
x_wlr = outputs[0]
row.via1(x_wlr, Y_IN)

# replica predecode line: xrepn on WLEN alone, then xrep
row = rows[4]
pads, outputs = stage(row, X_STAGE, NAND_N_W, NAND_P_W, PREDRIVE_N_W, PREDRIVE_P_W)
row.tie(*pads[0], "VDD")
row.track(X_INPUT["WLEN"], *pads[2])

# The middle gate is joined to the first one in poly, because a via on its pad
# finds no room between the WLEN track and the link. Its pad keeps enough
# Metal1 for the minimum area.
(x_first, _), (x_second, y_second) = pads[:2]
row.box(GATPOLY, x_first - GATE_L / 2, y_second - 0.15, x_second + GATE_L / 2, y_second - 0.15 + GATE_L)
row.box(METAL1, x_second - 0.58, y_second - CONT_HALF, x_second, y_second + CONT_HALF)
row.stack(outputs[0], Y_IN)
m3(row.y(Y_IN), outputs[0], X_REP)
square(VIA2, X_REP, row.y(Y_IN), VIA_HALF)
rep_taps.append(row.y(Y_IN))

# the three load gates on the replica predecode line
for index in (5, 6, 9):
    row = rows[index]
    pads, _, _ = nand3(row, X_STAGE, ROW_N_W, [ROW_P_W, ROW_P_W, ROW_KILL_P_W], KILL_FINGERS)
    row.tie(*pads[0], "VSS")
    row.track(X_REP, *pads[1])
    row.tie(*pads[2], "VDD")
    rep_taps.append(row.y(pads[1][1]))
m2(X_REP, min(rep_taps), max(rep_taps))

# replica wordline load, four access pairs in each of rows 1 and 2, on the
# chain's WLR pin line
x_chain = min(X_WLR_PINS)
wlr_taps = []
for index in (1, 2):
    row = rows[index]
    x_pad, y_pad = load_chain(row, X_STAGE, 4)
    row.box(METAL1, x_pad - 0.13, y_pad - 0.15, x_chain + VIA_REACH, y_pad + 0.15)
    row.via1(x_chain, y_pad)
    wlr_taps.append(row.y(y_pad))

# WLR: from the half driver along Metal3 to both pins
y_wlr = Y_BOTTOM + 0.6
m3(y_wlr, min(X_WLR_PINS), max(X_WLR_PINS))
for x in X_WLR_PINS:
    square(VIA2, x, y_wlr, VIA_HALF)
    box(METAL2, x - 0.1, Y_BOTTOM, x + 0.1, (max(wlr_taps) if x == x_chain else y_wlr) + VIA_REACH)
    label(METAL2, "WLR", x, Y_BOTTOM + 0.1)
m2(x_wlr, y_wlr, rows[0].y(Y_IN))
square(VIA2, x_wlr, y_wlr, VIA_HALF)

# inputs from control: up from the lower edge, along Metal3 to their lines
input_y = {}
for k, (name, x_pin) in enumerate(PINS.items()):
    y = y_wlr + 0.5 * (k + 1)
    box(METAL2, x_pin - 0.1, Y_BOTTOM, x_pin + 0.1, y + VIA_REACH)
    square(VIA2, x_pin, y, VIA_HALF)
    label(METAL2, name, x_pin, Y_BOTTOM + 0.1)
    x_line = X_BUS[name] if name == "KILLN" else X_INPUT[name]
    m3(y, x_pin, x_line)
    square(VIA2, x_line, y, VIA_HALF)
    input_y[name] = y

# vertical lines: inputs, predecode lines and the kill
top_tap = rows[max(PREDECODERS)].y(max(TRACKS))
for name in INPUT_LINES:
    m2(X_INPUT[name], input_y[name], top_tap)
m2(X_BUS["KILLN"], input_y["KILLN"], rows[-1].y(TRACKS[2]))
for i in range(4):
    taps = [rows[r].y(TRACKS[1]) for r in range(i, ROWS, 4)] + [outputs_y[f"low{i}"]]
    m2(X_BUS[f"low{i}"], min(taps), max(taps))
    taps = [rows[r].y(TRACKS[0]) for r in range(4 * i, 4 * i + 4)] + [outputs_y[f"high{i}"]]
    m2(X_BUS["high"], min(taps), max(taps))

# supply straps: Metal2 through every rail, Metal3 lines across the block
m3_lines = {"VDD": [Y_BOTTOM + ROW_PITCH * 5, Y_BOTTOM + ROW_PITCH * 15],
            "VSS": [Y_BOTTOM + ROW_PITCH * 6, Y_BOTTOM + ROW_PITCH * 14]}
for net, x in X_STRAP.items():
    box(METAL2, x - 0.1, Y_BOTTOM + 0.105, x + 0.1, Y_BOTTOM + ROWS * ROW_PITCH - 0.105)
    for row in rows:
        if net == "VSS":
            row.via1(x, sum(VSS_RAIL) / 2)
        elif not row.mirrored:
            row.via1(x, ROW_PITCH)
    for y in m3_lines[net]:
        box(METAL3, X_LEFT + 0.1, y - 0.15, X_RIGHT - 0.1, y + 0.15)
        square(VIA2, x, y, VIA_HALF)
    label(METAL3, net, x, m3_lines[net][0])
label(METAL1, "VDD", X_RIGHT - 0.1, rows[0].y(ROW_PITCH))

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/row_decoder.gds")
width, height = X_RIGHT - X_LEFT, ROWS * ROW_PITCH
print(f"row_decoder {width:.3f} um x {height:.3f} um = {width * height:.3f} um2")
