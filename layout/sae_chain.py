# Run: $PYTHON_EXE layout/sae_chain.py   (or klayout -zz -r layout/sae_chain.py); writes build/layout/sae_chain.gds
import os

try:
    import klayout.db as db
except ImportError:
    import pya as db

# taps, as stage numbers with WLR as stage 0
EARLY_TAP_STAGE = 0
NORMAL_TAP_STAGE = 8
WRITE_TAP_STAGE = 11
STAGE_COUNT = 11

# device sizes (um), as in cells/sae_chain.sp
STAGE_N_W, STAGE_L = 0.15, 0.13
ODD_STAGE_N_L = 0.39
FIRST_N_W, FIRST_P_W, SECOND_P_W = 0.6, 0.3, 1.8
ODD_P_W, EVEN_P_W = 0.3, 0.6
TM_N_W, TM_P_W = 0.15, 0.3
EARLY_N_W, EARLY_P_W = 0.6, 0.3
NORMAL_N_W, NORMAL_P_W = 0.15, 0.3
OUTPUT_N_W, OUTPUT_P_W, OUTPUT_P_FINGERS = 0.6, 3.6, 2
WRITE_N_W, WRITE_P_W = 0.3, 0.6

# frame and pins (macro coordinates)
X_LEFT, X_RIGHT, Y_TOP = -22.0, -16.0, 56.235
X_WLR_PIN = -16.6
Y_TAP, Y_TAPW, Y_TM = 54.8, 54.2, 53.6
Y_VDD, Y_VSS = 39.995, 40.775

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

# Metal2 tracks: WLR and the NAND outputs over the NMOS side, then the bypasses,
# TM, TAP and tm_n between the PMOS and the well tie, and TAPW beyond the tie.
# Each bypass has no Metal2 within 0.9 um over its length.
X_WLR = -21.75
X_EARLY_N, X_NORMAL_N = -21.21, -20.80
X_EARLY_BYPASS, X_NORMAL_BYPASS, X_TM, X_TAP, X_TM_N = -19.5, -19.0, -18.55, -18.10, -17.65
X_TAPW_DROP = X_TM
X_TAPW = -16.35
Y_WLR_JOG = 55.95
# WLR crosses above the first pad and drops onto it in the gap, clear of a
# NAND output's via just below the pad
WLR_OVER_PAD = 0.2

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
    m2(x, y, y)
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


def hanging_pad(device):
    """Where the next gate's pad hangs from this inverter's drain row, its poly clear of this gate."""
    length = max(device.lengths)
    return device.gates[0] - length / 2 - POLY_SPACE - 0.15


def stage(number, y_pad):
    n_length = ODD_STAGE_N_L if number % 2 and number > 1 else STAGE_L
    p_width = FIRST_P_W if number == 1 else SECOND_P_W if number == 2 else ODD_P_W if number % 2 else EVEN_P_W
    stage_n, stage_p = inverter(FIRST_N_W if number == 1 else STAGE_N_W, n_length, p_width, y_pad - PAD_OFFSET - reach(n_length, True))
    spine([stage_n.gate(0), stage_p.gate(0)], y_pad)
    devices.extend([stage_n, stage_p])
    return stage_n, stage_p


def nand(n_width, p_width, y_pad_a, out):
    """Upright NAND, A on top: NMOS out | A | B | VSS, PMOS VDD | A | out | B | VDD."""
    y_gate = y_pad_a - PAD_OFFSET - reach(STAGE_L, min(n_width, p_width) < CONT_REGION)
    n_side = Stack("n", n_width, [STAGE_L] * 2, [out, None, "VSS"], y_gate)
    p_side = Stack("p", p_width, [STAGE_L] * 2, ["VDD", out, "VDD"], y_gate)
    n_side.to_rail("VSS")
    p_side.to_rail("VDD")
    gap_jog(n_side.to_gap(out), p_side.to_gap(out))
    spine([n_side.gate(0), p_side.gate(0)], y_pad_a)
    y_pad_b = min(n_side.bottom, p_side.bottom) - PAD_OFFSET
    spine([n_side.gate(1), p_side.gate(1)], y_pad_b)
    devices.extend([n_side, p_side])
    return n_side, p_side, y_pad_b


devices = []

# TM inverter, level with the TM pin
tm_n, tm_p = inverter(TM_N_W, STAGE_L, TM_P_W, Y_TM - PAD_OFFSET - reach(STAGE_L, True))
spine([tm_n.gate(0), tm_p.gate(0)], Y_TM)
pad_bar(Y_TM, X_TM)
via(VIA2, X_TM, Y_TM)
m3_line(X_TM - VIA_REACH, Y_TM)
y_tm_n = tm_p.to_track("out", X_TM_N)
devices += [tm_n, tm_p]

# stages 1 and 2, WLR brought round the left side from the top edge
y_pad = tm_p.bottom - 0.13 - POLY_SPACE - 0.13
box(METAL2, X_WLR_PIN - 0.1, Y_WLR_JOG - 0.1, X_WLR_PIN + 0.1, Y_TOP)
box(METAL2, X_WLR - 0.1, Y_WLR_JOG - 0.1, X_WLR_PIN + 0.1, Y_WLR_JOG + 0.1)
y_wlr = y_pad + WLR_OVER_PAD
box(METAL2, X_WLR - 0.1, y_wlr - 0.1, X_WLR + 0.1, Y_WLR_JOG + 0.1)
box(METAL2, X_WLR - 0.1, y_wlr - 0.1, X_GAP + 0.1, y_wlr + 0.1)
m2(X_GAP, y_wlr, y_pad)
via(VIA1, X_GAP, y_pad)
label(METAL2, "WLR", X_WLR_PIN, Y_TOP - 0.1)

def early_nand(y_pad_a):
    """early_n = not (A and TM), A's pad at y_pad_a; returns early_n's track
    height and the next pad below."""
    early_n, early_p, y_pad_tm = nand(EARLY_N_W, EARLY_P_W, y_pad_a, "early_n")
    pad_bar(y_pad_tm, X_TM)
    m2(X_TM, y_pad_tm, Y_TM)
    return early_n.to_track("early_n", X_EARLY_N), y_pad_tm - PAD_SPACE


# early NAND on WLR, above stage 1, whose pad takes WLR down the gap
if EARLY_TAP_STAGE == 0:
    y_early_n, y_first_pad = early_nand(y_pad)
    m2(X_GAP, y_pad, y_first_pad)
    via(VIA1, X_GAP, y_first_pad)
    y_pad = y_first_pad

# Every tap's NAND or buffer hangs directly under its stage, and the chain goes
# on around it on a short Metal2 bypass, because a tap track back to a common
# NAND block put 6.5 fF on s8 and s11 and slowed the normal tap by a fifth.
taps = {EARLY_TAP_STAGE: "early", NORMAL_TAP_STAGE: "normal", WRITE_TAP_STAGE: "write"}
assert EARLY_TAP_STAGE < NORMAL_TAP_STAGE < WRITE_TAP_STAGE == STAGE_COUNT
bypass = None
for number in range(1, STAGE_COUNT + 1):
    stage_n, stage_p = stage(number, y_pad)
    if bypass:
        x_track, y_from = bypass
        pad_bar(y_pad, x_track)
        m2(x_track, y_from, y_pad)
        bypass = None
    y_pad = hanging_pad(stage_n)
    tap = taps.get(number)

    # early NAND on a stage
    if tap == "early":
        y_early_n, y_pad = early_nand(y_pad)
        bypass = (X_EARLY_BYPASS, stage_p.to_track("out", X_EARLY_BYPASS))

    # normal NAND and the output NAND under it
    # The output PMOS is folded into four fingers, A A B B, and the NMOS stack's
    # gate A sits level with the second A finger, so its TAP row meets the
    # PMOS's first TAP row straight across the gap.
    elif tap == "normal":
        normal_n, normal_p, y_pad_tm_n = nand(NORMAL_N_W, NORMAL_P_W, y_pad, "normal_n")
        pad_bar(y_pad_tm_n, X_TM_N)
        m2(X_TM_N, y_tm_n, y_pad_tm_n)
        y_normal_n = normal_n.to_track("normal_n", X_NORMAL_N)
        bypass = (X_NORMAL_BYPASS, stage_p.to_track("out", X_NORMAL_BYPASS))

        y_pad_early = y_pad_tm_n - PAD_SPACE
        finger = OUTPUT_P_W / OUTPUT_P_FINGERS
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
        m2(X_EARLY_N, y_early_n, y_pad_early)
        pad_bar(y_pad_normal, X_NORMAL_N)
        m2(X_NORMAL_N, y_normal_n, y_pad_normal)
        devices.extend([out_p, out_n])
        y_pad = y_pad_normal - PAD_SPACE

    # write tap buffer: TAPW = not s11, out along the right edge to its pin
    elif tap == "write":
        write_n, write_p = inverter(WRITE_N_W, STAGE_L, WRITE_P_W, y_pad - PAD_OFFSET - reach(STAGE_L, False))
        spine([write_n.gate(0), write_p.gate(0)], y_pad)
        y_tapw = write_p.to_track("out", X_TAPW_DROP)
        box(METAL2, X_TAPW_DROP - VIA_REACH, y_tapw - 0.1, X_TAPW + 0.1, y_tapw + 0.1)
        box(METAL2, X_TAPW - 0.1, y_tapw - 0.1, X_TAPW + 0.1, Y_TAPW + VIA_REACH)
        via(VIA2, X_TAPW, Y_TAPW)
        m3_line(X_TAPW - VIA_REACH, Y_TAPW)
        devices.extend([write_n, write_p])

# supply rails in Metal3, at the heights where control and the column slices
# carry theirs, so they meet control's rails at the right edge
for x, y, name in ((X_PTAP, Y_VSS, "VSS"), (X_NTAP, Y_VDD, "VDD")):
    box(METAL3, X_LEFT, y - 0.2, X_RIGHT, y + 0.2)
    stack(x, y)
    label(METAL3, name, X_LEFT + 0.3, y)

# substrate and well ties the full height, with wells and implants
p_devices = [device for device in devices if device.side == "p"]
p_low = min(device.bottom for device in p_devices) - CONT_REGION / 2
p_high = max(device.top for device in p_devices) + CONT_REGION / 2
tie_low = min(device.bottom for device in devices) - CONT_REGION / 2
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
