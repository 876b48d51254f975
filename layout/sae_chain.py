# Run: $PYTHON_EXE layout/sae_chain.py   (or klayout -zz -r layout/sae_chain.py); writes build/layout/sae_chain.gds
import os

try:
    import klayout.db as db
except ImportError:
    import pya as db

# taps, as stage numbers with WLR as stage 0
EARLY_TAP_STAGE = 2
NORMAL_TAP_STAGE = 8
WRITE_TAP_STAGE = 11
STAGE_COUNT = 11

# device sizes (um), as in cells/sae_chain.sp
STAGE_N_W, STAGE_L = 0.15, 0.13
ODD_STAGE_N_L = 0.39
FIRST_P_W, ODD_P_W, EVEN_P_W = 0.3, 0.3, 0.6
TM_N_W, TM_P_W = 0.15, 0.3
EARLY_N_W, EARLY_P_W = 0.6, 0.3
NORMAL_N_W, NORMAL_P_W = 0.3, 0.3
OUTPUT_N_W, OUTPUT_P_W, OUTPUT_P_FINGERS = 0.6, 3.6, 2
WRITE_N_W, WRITE_P_W = 0.3, 0.6

# frame and pins (macro coordinates)
X_LEFT, X_RIGHT, Y_TOP = -22.0, -16.0, 56.235
X_WLR_PIN = -16.6
Y_TAP, Y_TAPW, Y_TM = 54.8, 54.2, 53.6

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABELS = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# rules used below (um)
CONT_SIZE, CONT_HALF, CONT_PITCH = 0.16, 0.08, 0.34
ACTIV_OVER_CONT = 0.07
CONT_REGION = round(CONT_SIZE + 2 * ACTIV_OVER_CONT, 3)
STACK_GAP = 0.19
POLY_ENDCAP = 0.18
POLY_SPACE = 0.18
VIA_HALF = 0.095
VIA_REACH = VIA_HALF + 0.05
ACTIV_SPACE = 0.21
NWELL_OVER_PACTIV = 0.31
NWELL_OVER_NTAP = 0.24
PSD_OVER_PACTIV = 0.3
PAD_OFFSET = 0.44
PAD_SPACE = 0.5

# columns: substrate tie | NMOS | gap with the gate pads | PMOS | well tie
X_PTAP = -21.70
X_NMOS_EDGE = -20.60
X_GAP = -20.29
X_PMOS_EDGE = -19.98
X_NTAP = -17.15

# Metal2 tracks: WLR and the NAND outputs over the NMOS side, the taps and TM
# between the PMOS and the well tie
X_WLR = -21.75
X_EARLY_N, X_NORMAL_N = -21.21, -20.80
X_TAP = -19.5
X_EARLY_TAP, X_NORMAL_TAP, X_WRITE_TAP, X_TM = -19.0, -18.55, -18.10, -17.65
X_TAPW = X_EARLY_TAP
Y_WLR_JOG = 55.95

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sae_chain")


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


def m3_line(x_from, y, width=0.3):
    box(METAL3, x_from, y - width / 2, X_RIGHT, y + width / 2)


def stack(x, y):
    via(VIA1, x, y)
    box(METAL2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    via(VIA2, x, y)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))


def reach(length, narrow):
    """Gate centre to contact row centre."""
    return length / 2 + (0.14 if narrow else 0.11) + CONT_HALF


class Stack:
    """Gates stacked downward in one diffusion column on one side of the gap.

    rows names the diffusion above, between and below the gates, with None for
    an uncontacted node between two series gates. NMOS columns are right-aligned
    to the gap and PMOS columns left-aligned, so the gate pads in the gap keep
    the same distance from every contact.
    """

    def __init__(self, side, width, lengths, rows, y_gate, row_reach=None):
        self.side, self.width = side, width
        region = max(width, CONT_REGION)
        edge = X_NMOS_EDGE if side == "n" else X_PMOS_EDGE
        self.x1, self.x2 = (edge - region, edge) if side == "n" else (edge, edge + region)
        self.x_centre = (self.x1 + self.x2) / 2
        narrow = width < CONT_REGION
        reaches = [row_reach or reach(length, narrow) for length in lengths]

        self.gates = [y_gate]
        for index in range(1, len(lengths)):
            if rows[index] is None:
                step = lengths[index - 1] / 2 + STACK_GAP + lengths[index] / 2
            else:
                step = reaches[index - 1] + reaches[index]
            self.gates.append(self.gates[-1] - step)
        self.rows = [(rows[0], self.gates[0] + reaches[0])]
        for index in range(1, len(lengths)):
            self.rows.append((rows[index], (self.gates[index - 1] + self.gates[index]) / 2))
        self.rows.append((rows[-1], self.gates[-1] - reaches[-1]))
        self.lengths = lengths

        # diffusion, contacts and each contact row's Metal1
        box(ACTIV, self.x_centre - width / 2, self.bottom - CONT_REGION / 2, self.x_centre + width / 2, self.top + CONT_REGION / 2)
        count = max(1, int((region - 2 * ACTIV_OVER_CONT + 0.18 + 1e-6) // CONT_PITCH))
        xs = [self.x_centre + (i - (count - 1) / 2) * CONT_PITCH for i in range(count)]
        self.strips = {}
        for name, y in self.rows:
            if name is None:
                continue
            box(ACTIV, self.x1, y - CONT_REGION / 2, self.x2, y + CONT_REGION / 2)
            for x in xs:
                contact(x, y)
            strip = (xs[0] - CONT_HALF - 0.05, xs[-1] + CONT_HALF + 0.05, y)
            box(METAL1, strip[0], y - 0.13, strip[1], y + 0.13)
            self.strips.setdefault(name, []).append(strip)

        # gates, from the far end cap into the gap
        far = self.x_centre - width / 2 - POLY_ENDCAP if side == "n" else self.x_centre + width / 2 + POLY_ENDCAP
        for y, length in zip(self.gates, lengths):
            box(GATPOLY, far, y - length / 2, X_GAP, y + length / 2)

    @property
    def top(self):
        return self.rows[0][1]

    @property
    def bottom(self):
        return self.rows[-1][1]

    def row(self, name, index=0):
        return [y for row_name, y in self.rows if row_name == name][index]

    def gate(self, index):
        return self.gates[index], self.lengths[index]

    def extend(self, name, x, index=None):
        """Every row of a net (or one of them) along Metal1 to x; returns the rows' heights."""
        strips = self.strips[name] if index is None else [self.strips[name][index]]
        for low, high, y in strips:
            box(METAL1, min(low, x), y - 0.13, max(high, x), y + 0.13)
        return [y for _, _, y in strips]

    def to_rail(self, name):
        x_rail = X_PTAP if self.side == "n" else X_NTAP
        self.extend(name, x_rail - 0.13 if self.side == "n" else x_rail + 0.13)

    def to_gap(self, name, index=0):
        return self.extend(name, X_GAP + 0.13 if self.side == "n" else X_GAP - 0.13, index)[0]

    def to_track(self, name, x, index=0):
        y = self.extend(name, x - VIA_REACH if x < self.x_centre else x + VIA_REACH, index)[0]
        via(VIA1, x, y)
        return y


def spine(gates, y_pad=None):
    """Vertical poly in the gap over (y, length) gates, and a contacted pad at y_pad."""
    ends = [y + length / 2 for y, length in gates] + [y - length / 2 for y, length in gates]
    if y_pad is not None:
        ends += [y_pad + 0.15, y_pad - 0.15]
        contact(X_GAP, y_pad)
        box(METAL1, X_GAP - 0.18, y_pad - 0.13, X_GAP + 0.18, y_pad + 0.13)
    box(GATPOLY, X_GAP - 0.15, min(ends), X_GAP + 0.15, max(ends))


def gap_jog(y1, y2):
    box(METAL1, X_GAP - 0.13, min(y1, y2) - 0.13, X_GAP + 0.13, max(y1, y2) + 0.13)


def pad_bar(y_pad, x_track):
    """From a gate pad along Metal1 to a Metal2 track."""
    box(METAL1, min(X_GAP, x_track) - VIA_REACH, y_pad - 0.13, max(X_GAP, x_track) + VIA_REACH, y_pad + 0.13)
    via(VIA1, x_track, y_pad)


def inverter(n_width, n_length, p_width, y_gate, drain_below=True):
    """NMOS and PMOS on one gate, with their rows level so the drain crosses the gap straight."""
    row_reach = reach(max(n_length, STAGE_L), min(n_width, p_width) < CONT_REGION)
    n_rows, p_rows = (["VSS", "out"], ["VDD", "out"]) if drain_below else (["out", "VSS"], ["out", "VDD"])
    n_side = Stack("n", n_width, [n_length], n_rows, y_gate, row_reach)
    p_side = Stack("p", p_width, [STAGE_L], p_rows, y_gate, row_reach)
    n_side.to_rail("VSS")
    p_side.to_rail("VDD")
    n_side.to_gap("out")
    p_side.to_gap("out")
    return n_side, p_side


devices = []

# output NAND: TAP = not (early_n and normal_n)
# The PMOS is folded into four fingers, A A B B, and the NMOS stack's gate A
# sits level with the second A finger, so its TAP row meets the PMOS's first.
finger = OUTPUT_P_W / OUTPUT_P_FINGERS
y_pad_early = Y_WLR_JOG - 0.1 - 0.21 - VIA_REACH
y_first = y_pad_early - PAD_OFFSET - reach(STAGE_L, False)
out_p = Stack("p", finger, [STAGE_L] * 4, ["VDD", "TAP", "VDD", "TAP", "VDD"], y_first)
out_n = Stack("n", OUTPUT_N_W, [STAGE_L] * 2, ["TAP", None, "VSS"], out_p.gates[1])
out_p.to_rail("VDD")
out_n.to_rail("VSS")
out_n.to_gap("TAP")
out_p.to_gap("TAP")
for y in out_p.extend("TAP", X_TAP + VIA_REACH):
    via(VIA1, X_TAP, y)
m2(X_TAP, out_p.row("TAP", 1), Y_TAP)
via(VIA2, X_TAP, Y_TAP)
m3_line(X_TAP - VIA_REACH, Y_TAP)
spine([out_n.gate(0), out_p.gate(0), out_p.gate(1)], y_pad_early)
y_pad_normal = min(out_p.bottom, out_n.bottom) - PAD_OFFSET
spine([out_n.gate(1), out_p.gate(2), out_p.gate(3)], y_pad_normal)
pad_bar(y_pad_early, X_EARLY_N)
pad_bar(y_pad_normal, X_NORMAL_N)
devices += [out_p, out_n]

# write tap buffer: TAPW = not s11
y_pad_write = y_pad_normal - PAD_SPACE
row_reach = reach(STAGE_L, False)
write_n, write_p = inverter(WRITE_N_W, STAGE_L, WRITE_P_W, y_pad_write - PAD_OFFSET - row_reach)
spine([write_n.gate(0), write_p.gate(0)], y_pad_write)
pad_bar(y_pad_write, X_WRITE_TAP)
y_tapw = write_p.to_track("out", X_TAPW)
m2(X_TAPW, y_tapw, Y_TAPW)
via(VIA2, X_TAPW, Y_TAPW)
m3_line(X_TAPW - VIA_REACH, Y_TAPW)
devices += [write_n, write_p]

# normal NAND: normal_n = not (s8 and tm_n)
y_pad_s8 = min(y_tapw - 0.13 - 0.18 - 0.13, write_n.gates[0] - STAGE_L / 2 - POLY_SPACE - 0.15)
y_top_row = min(y_pad_s8 - PAD_OFFSET, write_n.bottom - CONT_REGION - ACTIV_SPACE)
y_gate = y_top_row - reach(STAGE_L, False)
normal_n = Stack("n", NORMAL_N_W, [STAGE_L] * 2, ["normal_n", None, "VSS"], y_gate)
normal_p = Stack("p", NORMAL_P_W, [STAGE_L] * 2, ["VDD", "normal_n", "VDD"], y_gate)
normal_n.to_rail("VSS")
normal_p.to_rail("VDD")
gap_jog(normal_n.to_gap("normal_n"), normal_p.to_gap("normal_n"))
normal_n.to_track("normal_n", X_NORMAL_N)
m2(X_NORMAL_N, normal_n.row("normal_n"), y_pad_normal)
spine([normal_n.gate(0), normal_p.gate(0)], y_pad_s8)
pad_bar(y_pad_s8, X_NORMAL_TAP)
y_pad_tm_n = min(normal_n.bottom, normal_p.bottom) - PAD_OFFSET
spine([normal_n.gate(1), normal_p.gate(1)], y_pad_tm_n)
devices += [normal_n, normal_p]

# TM inverter, drawn upside down so its drain meets the pad above
# The drain row sits 0.16 um under normal_n's tm_n pad, which keeps the pad's
# poly 0.18 um off this gate while the two Metal1 shapes still overlap.
y_drain = y_pad_tm_n - 0.16
row_reach = reach(STAGE_L, True)
tm_n, tm_p = inverter(TM_N_W, STAGE_L, TM_P_W, y_drain - row_reach, drain_below=False)
y_pad_tm = min(tm_n.bottom, tm_p.bottom) - PAD_OFFSET
devices += [tm_n, tm_p]

# early NAND, upside down: early_n = not (TM and s2)
# TM's pad is shared with the inverter above, on one spine.
y_gate = y_pad_tm - PAD_OFFSET - reach(STAGE_L, False)
early_n = Stack("n", EARLY_N_W, [STAGE_L] * 2, ["VSS", None, "early_n"], y_gate)
early_p = Stack("p", EARLY_P_W, [STAGE_L] * 2, ["VDD", "early_n", "VDD"], y_gate)
early_n.to_rail("VSS")
early_p.to_rail("VDD")
gap_jog(early_n.to_gap("early_n"), early_p.to_gap("early_n"))
early_n.to_track("early_n", X_EARLY_N)
m2(X_EARLY_N, early_n.row("early_n"), y_pad_early)
spine([tm_n.gate(0), tm_p.gate(0), early_n.gate(0), early_p.gate(0)], y_pad_tm)
pad_bar(y_pad_tm, X_TM)
m2(X_TM, y_pad_tm, Y_TM)
via(VIA2, X_TM, Y_TM)
m3_line(X_TM - VIA_REACH, Y_TM)
y_pad_early_tap = min(early_n.bottom, early_p.bottom) - PAD_OFFSET
spine([early_n.gate(1), early_p.gate(1)], y_pad_early_tap)
pad_bar(y_pad_early_tap, X_EARLY_TAP)
devices += [early_n, early_p]

# WLR from the top edge, round the NAND outputs' tracks, to the first stage
box(METAL2, X_WLR_PIN - 0.1, Y_WLR_JOG - 0.1, X_WLR_PIN + 0.1, Y_TOP)
box(METAL2, X_WLR - 0.1, Y_WLR_JOG - 0.1, X_WLR_PIN + 0.1, Y_WLR_JOG + 0.1)
label(METAL2, "WLR", X_WLR_PIN, Y_TOP - 0.1)

# delay stages, each gate pad hanging from the drain row above it
tap_tracks = {EARLY_TAP_STAGE: (X_EARLY_TAP, y_pad_early_tap), NORMAL_TAP_STAGE: (X_NORMAL_TAP, y_pad_s8),
              WRITE_TAP_STAGE: (X_WRITE_TAP, y_pad_write)}
assert EARLY_TAP_STAGE < NORMAL_TAP_STAGE < WRITE_TAP_STAGE == STAGE_COUNT
y_pad = y_pad_early_tap - PAD_SPACE
box(METAL2, X_WLR - 0.1, y_pad - 0.1, X_WLR + 0.1, Y_WLR_JOG + 0.1)
box(METAL2, X_WLR - 0.1, y_pad - 0.1, X_GAP + VIA_REACH, y_pad + 0.1)
via(VIA1, X_GAP, y_pad)
for number in range(1, STAGE_COUNT + 1):
    n_length = ODD_STAGE_N_L if number % 2 and number > 1 else STAGE_L
    p_width = FIRST_P_W if number == 1 else ODD_P_W if number % 2 else EVEN_P_W
    row_reach = reach(n_length, True)
    stage_n, stage_p = inverter(STAGE_N_W, n_length, p_width, y_pad - PAD_OFFSET - row_reach)
    spine([stage_n.gate(0), stage_p.gate(0)], y_pad)
    if number in tap_tracks:
        x_track, y_end = tap_tracks[number]
        m2(x_track, stage_p.to_track("out", x_track), y_end)
    devices += [stage_n, stage_p]
    y_pad = stage_n.gates[0] - n_length / 2 - POLY_SPACE - 0.15
    y_last_drain = stage_p.bottom

# supply rails in Metal3 under the last stage
y_vss = y_last_drain - 1.0
y_vdd = y_vss - 0.8
for x, y, name in ((X_PTAP, y_vss, "VSS"), (X_NTAP, y_vdd, "VDD")):
    box(METAL3, X_LEFT, y - 0.2, X_RIGHT, y + 0.2)
    stack(x, y)
    label(METAL3, name, X_LEFT + 0.3, y)

# substrate and well ties the full height, with wells and implants
p_devices = [device for device in devices if device.side == "p"]
p_low = min(device.bottom for device in p_devices) - CONT_REGION / 2
p_high = max(device.top for device in p_devices) + CONT_REGION / 2
tie_low = y_vdd - 0.3
tie_high = max(device.top for device in devices) + CONT_REGION / 2
for x in (X_PTAP, X_NTAP):
    box(ACTIV, x - 0.15, tie_low, x + 0.15, tie_high)
    box(METAL1, x - 0.13, tie_low, x + 0.13, tie_high)
    y = tie_low + 0.2
    while y < tie_high - 0.15:
        contact(x, y)
        y += 0.5
box(PSD, X_PTAP - 0.18, tie_low - 0.03, X_PTAP + 0.18, tie_high + 0.03)
box(NWELL, X_GAP, min(p_low - NWELL_OVER_PACTIV, tie_low - NWELL_OVER_NTAP),
    X_NTAP + 0.15 + NWELL_OVER_NTAP, max(p_high + NWELL_OVER_PACTIV, tie_high + NWELL_OVER_NTAP))
box(PSD, X_GAP, p_low - PSD_OVER_PACTIV, X_NTAP - 0.15 - 0.03, p_high + PSD_OVER_PACTIV)

for text, y in (("TAP", Y_TAP), ("TAPW", Y_TAPW), ("TM", Y_TM)):
    label(METAL3, text, X_RIGHT - 0.1, y)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/sae_chain.gds")
bounds = top.dbbox()
print(f"sae_chain x {bounds.left:.3f} .. {bounds.right:.3f} um, y {bounds.bottom:.3f} .. {bounds.top:.3f} um, "
      f"{bounds.width():.3f} um x {bounds.height():.3f} um = {bounds.width() * bounds.height():.3f} um2")
