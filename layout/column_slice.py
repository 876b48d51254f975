# Run: $PYTHON_EXE layout/column_slice.py   (or klayout -zz -r layout/column_slice.py); writes build/layout/column_slice.gds
import os

try:
    import klayout.db as db
except ImportError:
    import pya as db

# device sizes (um): W, L and fingers; W is the total of all fingers
PRE_W, PRE_L = 0.15, 0.13
DATA_PRE_W, DATA_PRE_FINGERS = 2.1, 3
MUX_P_W, MUX_N_W, MUX_L, MUX_FINGERS = 0.8, 0.4, 0.13, 2
WD_INV_P_W, WD_INV_N_W, WD_L = 0.3, 0.15, 0.13
WD_STACK_W = 1.0
WD_KEEP_W = 0.3
TAIL_W, TAIL_L, TAIL_FINGERS = 1.0, 0.5, 1
PAIR_W, PAIR_L, PAIR_FINGERS = 8.0, 0.25, 4
LATCH_N_W, LATCH_N_L, LATCH_N_FINGERS = 6.0, 0.5, 4
LATCH_P_W, LATCH_P_L, LATCH_P_FINGERS = 2.0, 0.3, 2
RESET_W, RESET_L = 0.15, 0.13
EQUAL_W, EQUAL_L = 0.5, 0.13
SR_SET_P_W, SR_HOLD_P_W, SR_HOLD_N_W, SR_SET_N_W, SR_L = 0.5, 0.5, 0.6, 0.6, 0.13
STAGE1_P_W, STAGE1_N_W, STAGE2_P_W, STAGE2_N_W, BUF_L = 0.6, 0.3, 1.6, 0.8, 0.13

# pitch: two bitcells, bitlines where the array's Metal2 lines end
BITCELL_WIDTH = 2.80
SLICE_WIDTH = 2 * BITCELL_WIDTH
BITLINES = {"BL0": 0.46, "BLB0": 2.34, "BL1": 3.26, "BLB1": 5.14}
CENTRE = SLICE_WIDTH / 2

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
LABELS = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# rules used below (um)
CONT_SIZE, CONT_HALF = 0.16, 0.08
CONT_PITCH = 0.34
ACTIV_OVER_CONT = 0.07
CONT_REGION = CONT_SIZE + 2 * ACTIV_OVER_CONT
POLY_ENDCAP = 0.18
POLY_TO_ACTIV = 0.07
VIA_HALF = 0.095
VIA_REACH = VIA_HALF + 0.05
NWELL_OVER_PACTIV = 0.31
NWELL_OVER_NTAP = 0.24
PSD_OVER_PACTIV = 0.18
TIE_TO_ACTIV = 0.21
ACTIV_SPACE = 0.21

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("column_slice")


def nm(value):
    return round(value * 1000)


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def contact(x, y):
    box(CONT, x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF)


def via(layer, x, y):
    box(layer, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)


def m2(x, y1, y2, grow=0):
    """Vertical Metal2 over vias at y1 and y2, lengthened for its minimum area (grow -1: downward only)."""
    low, high = min(y1, y2) - VIA_REACH, max(y1, y2) + VIA_REACH
    short = max(0.0, 0.72 - (high - low))
    low -= short if grow < 0 else 0 if grow > 0 else short / 2
    high += short if grow > 0 else 0 if grow < 0 else short / 2
    box(METAL2, x - 0.1, low, x + 0.1, high)


def m3_line(y, width=0.3):
    box(METAL3, 0, y - width / 2, SLICE_WIDTH, y + width / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))


class Mos:
    """Fingers stacked downward from y_top, gates horizontal, contact rows between them.

    Each gate is reached from a poly spine at its side ("left", "right" or
    "both"); a spine ends in a contacted pad beyond the stack ("top" or "bottom").
    """

    def __init__(self, x_left, y_top, finger_width, length, fingers, spines):
        widths = finger_width if isinstance(finger_width, list) else [finger_width] * fingers
        widest = max(widths)
        self.x_centre = x_left + widest / 2
        regions = [max([CONT_REGION] + widths[max(0, i - 1):i + 1]) for i in range(fingers + 1)]
        self.region = max(regions)
        self.x1, self.x2 = self.x_centre - self.region / 2, self.x_centre + self.region / 2

        # A finger narrower than its contact rows needs the notch in Activ to clear
        # its poly by 0.07 um, so its contacts move out to 0.14 um.
        gaps = [0.11 if width >= max(regions[i], regions[i + 1]) else 0.14 for i, width in enumerate(widths)]
        self.rows = [y_top - CONT_REGION / 2]
        for gap in gaps:
            self.rows.append(self.rows[-1] - CONT_SIZE - 2 * gap - length)
        self.gates = [row - CONT_HALF - gap - length / 2 for row, gap in zip(self.rows, gaps)]
        self.top, self.bottom = y_top, self.rows[-1] - CONT_REGION / 2
        self.strips = []

        for row, region in zip(self.rows, regions):
            box(ACTIV, self.x_centre - region / 2, row - CONT_REGION / 2, self.x_centre + region / 2, row + CONT_REGION / 2)
        for gate, gap, width in zip(self.gates, gaps, widths):
            extend = length / 2 + gap - ACTIV_OVER_CONT
            box(ACTIV, self.x_centre - width / 2, gate - extend, self.x_centre + width / 2, gate + extend)

        for row, region in zip(self.rows, regions):
            count = max(1, int((region - 2 * ACTIV_OVER_CONT + 0.18 + 1e-6) // CONT_PITCH))
            xs = [self.x_centre + (i - (count - 1) / 2) * CONT_PITCH for i in range(count)]
            for x in xs:
                contact(x, row)
            low, high = min(xs[0] - CONT_HALF, self.x_centre - 0.18), max(xs[-1] + CONT_HALF, self.x_centre + 0.18)
            box(METAL1, low, row - 0.13, high, row + 0.13)
            self.strips.append([low, high])

        # gates and spines, one spine for each (side, end) group; a spine that
        # passes gates of another group keeps clear of their end caps
        self.pads = {}
        groups = {}
        for index, spine in enumerate(spines):
            groups.setdefault(spine, []).append(index)
        for (side, end), members in groups.items():
            gates = [self.gates[i] for i in members]
            y_pad = self.rows[-1] - 0.44 if end == "bottom" else self.rows[0] + 0.44
            low, high = min(gates + [y_pad]), max(gates + [y_pad])
            crowded = any(low - 0.2 < gate < high + 0.2 for i, gate in enumerate(self.gates) if i not in members)
            offset = 0.36 if crowded else POLY_TO_ACTIV
            sides = ("left", "right") if side == "both" else (side,)
            for one in sides:
                sign = -1 if one == "left" else 1
                inner = self.x1 - offset if one == "left" else self.x2 + offset
                for gate, width in zip(gates, [widths[i] for i in members]):
                    end_x = self.x2 + offset if side == "both" else self.x_centre - sign * (width / 2 + POLY_ENDCAP)
                    box(GATPOLY, inner, gate - length / 2, end_x, gate + length / 2)
                x_pad = inner + sign * 0.15
                y_far = min(gates) - length / 2 if end == "top" else max(gates) + length / 2
                box(GATPOLY, inner, y_pad, inner + sign * 0.30, y_far)
                box(GATPOLY, inner, y_pad - 0.15, inner + sign * 0.30, y_pad + 0.15)
                contact(x_pad, y_pad)
                box(METAL1, x_pad - 0.18, y_pad - 0.13, x_pad + 0.18, y_pad + 0.13)
                self.pads[(one, end)] = (x_pad, y_pad)

    def tap(self, row, x):
        """Reach x on a contact row's Metal1 and drop a Via1 there."""
        low, high = self.strips[row]
        y = self.rows[row]
        box(METAL1, min(low, x - VIA_REACH), y - 0.13, max(high, x + VIA_REACH), y + 0.13)
        via(VIA1, x, y)


class Extent:
    """The top and bottom of a device drawn by hand, for its well."""

    def __init__(self, top, bottom):
        self.top, self.bottom = top, bottom


def gate_drop(pad, x, y_to, levels=("m3",)):
    """From a gate pad along Metal1 to x, then Metal2 to y_to."""
    x_pad, y_pad = pad
    box(METAL1, min(x_pad - 0.18, x - VIA_REACH), y_pad - 0.13, max(x_pad + 0.18, x + VIA_REACH), y_pad + 0.13)
    via(VIA1, x, y_pad)
    m2(x, y_pad, y_to)
    if "m3" in levels:
        via(VIA2, x, y_to)


def ntap_strip(y_top):
    """NWell tie along the slice, with its Metal1; returns its centre."""
    y = y_top - CONT_REGION / 2
    box(ACTIV, NWELL_OVER_NTAP, y - CONT_REGION / 2, SLICE_WIDTH - NWELL_OVER_NTAP, y + CONT_REGION / 2)
    tie_contacts(y)
    return y


def ptap_strip(y_top):
    y = y_top - CONT_REGION / 2
    box(ACTIV, 0.105, y - CONT_REGION / 2, SLICE_WIDTH - 0.105, y + CONT_REGION / 2)
    box(PSD, 0, y - CONT_REGION / 2 - 0.03, SLICE_WIDTH, y + CONT_REGION / 2 + 0.03)
    tie_contacts(y)
    return y


def tie_contacts(y):
    x = 0.5
    while x < SLICE_WIDTH - 0.45:
        contact(x, y)
        x += 0.5
    box(METAL1, 0.2, y - 0.13, SLICE_WIDTH - 0.2, y + 0.13)


rails = {"VDD": [], "VSS": []}


def rail(name, y, xs, grow=0):
    """Metal3 rail over a tie's Metal1, joined at xs."""
    rails[name].append(y)
    m3_line(y, 0.4)
    for x in xs:
        stack(x, y, grow)
    if name:
        label(METAL3, name, 0.3, y)


def control(name, y):
    m3_line(y)
    label(METAL3, name, 0.3, y)


def mirror(x):
    return SLICE_WIDTH - x


def side_of(sign):
    """Place on the left half as given (sign 1) or mirrored onto the right half."""
    return (lambda x: x) if sign > 0 else mirror


def nwell(devices, top):
    """NWell from the band's top to below its devices, pSD over the devices; returns the well's bottom."""
    low = min(device.bottom for device in devices)
    high = max(device.top for device in devices)
    box(NWELL, 0, top, SLICE_WIDTH, low - NWELL_OVER_PACTIV)
    box(PSD, 0, high + PSD_OVER_PACTIV, SLICE_WIDTH, low - PSD_OVER_PACTIV)
    return low - NWELL_OVER_PACTIV


def join_spines(left, right, side_left, side_right):
    """Merge two facing spines that carry the same gate, in poly and in Metal1."""
    (x_a, y_pad), (x_b, _) = left.pads[side_left], right.pads[side_right]
    top = max(left.gates[0], right.gates[0]) + 0.2
    box(GATPOLY, x_a, y_pad - 0.15, x_b, top)
    box(METAL1, x_a - 0.18, y_pad - 0.13, x_b + 0.18, y_pad + 0.13)
    return (x_a + x_b) / 2, y_pad


def stack(x, y, grow=0):
    """Via1, Metal2 and Via2 from a Metal1 pad up to a Metal3 line."""
    via(VIA1, x, y)
    m2(x, y, y, grow)
    via(VIA2, x, y)


CONTROL_PITCH = 0.55

# bitline precharge: VDD | BL | BLB | VDD on PRE_N
# The NWell keeps 0.21 um below the top edge, so the array's last row may face
# the slice with its bitline contacts and substrate tie (NW.d, NW.f).
nwell_top = -0.21
y_vdd = ntap_strip(nwell_top - NWELL_OVER_NTAP)
rail("VDD", y_vdd, (1.40, CENTRE, 4.20), grow=-1)
y = y_vdd - CONT_REGION / 2 - TIE_TO_ACTIV
precharges = []
for offset in (0.0, BITCELL_WIDTH):
    device = Mos(1.40 + offset - PRE_W / 2, y, PRE_W, PRE_L, 3, [("both", "bottom")] * 3)
    device.tap(1, BITLINES["BL0"] + offset)
    device.tap(2, BITLINES["BLB0"] + offset)
    precharges.append(device)
_, y_pre_n = precharges[0].pads[("left", "bottom")]

# data-line precharge below, on the same PRE_N poly
# The pull-ups are folded into fingers between VDD and data-line rows, so the
# stack stays as narrow as the spines and PRE_N's stacks beside it allow.
assert DATA_PRE_FINGERS % 2 == 1, "the equalizer must lie between a DL row and a DLB row"
pull_finger = DATA_PRE_W / DATA_PRE_FINGERS
dpre_widths = [pull_finger] * DATA_PRE_FINGERS + [PRE_W] + [pull_finger] * DATA_PRE_FINGERS
dpre = Mos(CENTRE - pull_finger / 2, y_pre_n - 0.44 + CONT_REGION / 2, dpre_widths, PRE_L, len(dpre_widths),
           [("both", "top")] * len(dpre_widths))
dpre_nets = (["VDD", "DL"] * DATA_PRE_FINGERS)[:DATA_PRE_FINGERS + 1]
dpre_nets += [{"DL": "DLB", "VDD": "VDD"}[net] for net in reversed(dpre_nets)]
control("PRE_N", y_pre_n)
for device, x in zip(precharges, (1.40, 4.20)):
    device.tap(0, x)
    device.tap(3, x)
    m2(x, y_vdd, dpre.rows[-1])

# PRE_N alike under BL and BLB
# Whatever PRE_N puts under one bitline of a column is drawn again under the
# other, mirrored about the column's centre, so that its rising edge lifts BL and
# BLB by the same amount. The data-line precharge's spines lie under BLB0 and
# BL1, so bare poly twins lie under BL0 and BLB1.
column_centres = (BITCELL_WIDTH / 2, 3 * BITCELL_WIDTH / 2)
x_spine_left, _ = dpre.pads[("left", "top")]
x_spine_right, _ = dpre.pads[("right", "top")]
y_spine_low = min(dpre.gates) - PRE_L / 2
for x_spine, centre in ((x_spine_left, column_centres[0]), (x_spine_right, column_centres[1])):
    x_twin = 2 * centre - x_spine
    box(GATPOLY, x_twin - 0.15, y_spine_low, x_twin + 0.15, y_pre_n + 0.15)
    contact(x_twin, y_pre_n)
# The bar is as tall as the spines' pads: with the folded pull-ups the data-line
# precharge's spines stand 0.16 um from the bitline precharges' spines, and a
# thinner bar left a notch between each pair (Gat.b).
x_poly_end = 2 * column_centres[0] - x_spine_left - 0.15
box(GATPOLY, x_poly_end, y_pre_n - 0.15, mirror(x_poly_end), y_pre_n + 0.15)

# PRE_N's Metal1 and its stacks to Metal3, two in each column, each 0.47 um off
# the column's VDD line, halfway to its bitline. The precharge's VDD rows span
# the column too, so the BL and BLB rows between them see the same neighbours.
half = x_spine_left + 0.18 - column_centres[0]
for centre, device in zip(column_centres, precharges):
    for y_strip in (y_pre_n, device.rows[0], device.rows[-1]):
        box(METAL1, centre - half, y_strip - 0.13, centre + half, y_strip + 0.13)
    for x in (centre - 0.47, centre + 0.47):
        stack(x, y_pre_n)

# data-line precharge rows across the slice (VDD, DL, DLB, VDD), where the data
# lines of both columns meet
x_dl, x_dlb = BITLINES["BL0"] + 0.41, mirror(BITLINES["BL0"] + 0.41)
data_lines = {"DL": (x_dl, x_dl + BITCELL_WIDTH), "DLB": (x_dlb - BITCELL_WIDTH, x_dlb)}
for row in dpre.rows:
    box(METAL1, 0.18, row - 0.13, mirror(0.18), row + 0.13)
row_taps = dict(data_lines, VDD=(1.40, 4.20))
for row, net in zip(dpre.rows, dpre_nets):
    for x in row_taps[net]:
        via(VIA1, x, row)

# column mux: BL | DL | BL in each device, the two devices of a column on one spine
def mux_row(y, width):
    finger = width / MUX_FINGERS
    left = NWELL_OVER_PACTIV
    devices = []
    for offset in (0.0, BITCELL_WIDTH):
        outer = Mos(left + offset, y, finger, MUX_L, MUX_FINGERS, [("right", "bottom")] * MUX_FINGERS)
        inner = Mos(BITCELL_WIDTH - left - finger + offset, y, finger, MUX_L, MUX_FINGERS, [("left", "bottom")] * MUX_FINGERS)
        for device, bitline in ((outer, "BL0"), (inner, "BLB0")):
            x_bitline = BITLINES[bitline] + offset
            x_line = x_bitline + (0.41 if bitline == "BL0" else -0.41)
            for row in range(0, MUX_FINGERS + 1, 2):
                device.tap(row, x_bitline)
            for row in range(1, MUX_FINGERS + 1, 2):
                device.tap(row, x_line)
        devices.append(join_spines(outer, inner, ("right", "bottom"), ("left", "bottom")))
        devices.append(outer)
        devices.append(inner)
    return devices


def select_lines(devices, names):
    """Both columns' gates dropped alike to their two select lines, the first at the gates' level."""
    (x_first, y_gate), (x_second, _) = devices[0], devices[3]
    for x, y_line in ((x_first, y_gate), (x_second, y_gate - CONTROL_PITCH)):
        via(VIA1, x, y_gate)
        m2(x, y_gate, y_gate - CONTROL_PITCH)
        via(VIA2, x, y_line)
    control(names[0], y_gate)
    control(names[1], y_gate - CONTROL_PITCH)
    return y_gate


y = dpre.bottom - ACTIV_SPACE
mux_p = mux_row(y, MUX_P_W)
y_sel = select_lines(mux_p, ("SEL0_N", "SEL1_N"))
nwell(precharges + [dpre] + mux_p[1:3] + mux_p[4:6], nwell_top)

# column mux, NMOS
y = min(device.bottom for device in mux_p[1:3]) - 2 * NWELL_OVER_PACTIV
mux_n = mux_row(y, MUX_N_W)
y_sel = select_lines(mux_n, ("SEL0", "SEL1"))

# bitlines from the array edge to the last mux row
for name, x in BITLINES.items():
    box(METAL2, x - 0.1, mux_n[1].rows[-1] - VIA_REACH, x + 0.1, 0)
    label(METAL2, name, x, -0.1)

# The data lines of each column run from the precharge rows past the select
# lines beside their bitlines, all four over the same length. DL and DLB then go
# on down the slice from the outer ones.
for x in data_lines["DL"][1:] + data_lines["DLB"][:1]:
    m2(x, dpre.rows[1], y_sel - CONTROL_PITCH)

# write driver: DL | lowdl | VSS stacks under WDEN and the data, mirrored
y = y_sel - 1.76 + CONT_REGION / 2
driver_left = Mos(0.50, y, WD_STACK_W, WD_L, 2, [("left", "top"), ("right", "bottom")])
driver_right = Mos(mirror(0.50) - WD_STACK_W, y, WD_STACK_W, WD_L, 2, [("right", "top"), ("left", "bottom")])
driver_left.tap(0, x_dl)
driver_right.tap(0, x_dlb)
y_wden = driver_left.pads[("left", "top")][1]
for device, side in ((driver_left, "left"), (driver_right, "right")):
    x_pad, _ = device.pads[(side, "top")]
    stack(x_pad, y_wden)
control("WDEN", y_wden)

# data inverter between them: VSS | dn, dn straight onto the left stack's lower gate
x_dn, y_lower = driver_left.pads[("right", "bottom")]
x_d, _ = driver_right.pads[("left", "bottom")]
pitch = CONT_SIZE + 2 * (0.14 if WD_INV_N_W < CONT_REGION else 0.11) + WD_L
inverter_n = Mos(CENTRE - WD_INV_N_W / 2, y_lower + CONT_REGION / 2 + pitch, WD_INV_N_W, WD_L, 1, [("right", "bottom")])
box(METAL1, x_dn, y_lower - 0.13, inverter_n.strips[1][1], y_lower + 0.13)
x_gate, y_gate = inverter_n.pads[("right", "bottom")]
box(METAL1, x_gate - 0.18, y_gate - 0.13, x_d + 0.08, y_gate + 0.13)
box(METAL1, x_d - 0.08, y_gate - 0.13, x_d + 0.08, y_lower)

# substrate tie under the write driver
y_vss = ptap_strip(y_gate - 0.44 + CONT_REGION / 2)
rail("VSS", y_vss, (1.30, CENTRE, mirror(1.30)), grow=1)
driver_left.tap(2, 1.30)
driver_right.tap(2, mirror(1.30))
inverter_n.tap(0, CENTRE)
for x, device in ((1.30, driver_left), (CENTRE, inverter_n), (mirror(1.30), driver_right)):
    m2(x, device.rows[0 if device is inverter_n else 2], y_vss)

# PMOS band: write keepers and the data inverter, the StrongARM resets and latch
nwell_top = y_vss - CONT_REGION / 2 - 0.24
y_vdd = ntap_strip(nwell_top - NWELL_OVER_NTAP)
rail("VDD", y_vdd, (1.72, CENTRE, mirror(1.72)), grow=-1)
y = y_vdd - CONT_REGION / 2 - TIE_TO_ACTIV
keeper_left = Mos(x_dl - WD_KEEP_W / 2, y, WD_KEEP_W, WD_L, 1, [("right", "bottom")])
keeper_right = Mos(x_dlb - WD_KEEP_W / 2, y, WD_KEEP_W, WD_L, 1, [("left", "bottom")])
inverter_p = Mos(CENTRE - WD_INV_P_W / 2, y, WD_INV_P_W, WD_L, 1, [("right", "bottom")])
for device, x in ((keeper_left, 1.72), (inverter_p, CENTRE), (keeper_right, mirror(1.72))):
    device.tap(0, x)
    m2(x, device.rows[0], y_vdd)
keeper_left.tap(1, x_dl)
keeper_right.tap(1, x_dlb)

# dn and D down from the driver to the inverter's PMOS
x_dn_line, x_d_line = 2.30, 3.45
via(VIA1, x_dn_line, y_lower)
inverter_p.tap(1, x_dn_line)
m2(x_dn_line, y_lower, inverter_p.rows[1])
via(VIA1, x_d_line, y_gate)
gate_drop(inverter_p.pads[("right", "bottom")], x_d_line, y_gate, levels=())

# keepers cross-coupled through Metal3 jumpers
for device, side, x_drop, x_to, y_jumper in ((keeper_left, "right", 1.30, x_dlb, 0), (keeper_right, "left", mirror(1.30), x_dl, -CONTROL_PITCH)):
    x_pad, y_pad = device.pads[(side, "bottom")]
    y_at = y_pad + y_jumper
    gate_drop((x_pad, y_pad), x_drop, y_at)
    box(METAL3, min(x_drop, x_to) - VIA_REACH, y_at - 0.15, max(x_drop, x_to) + VIA_REACH, y_at + 0.15)
    via(VIA2, x_to, y_at)

# D arrives on Metal4 from the slice's lower edge
def up_to_metal4(x, y):
    via(VIA2, x, y)
    box(METAL3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    via(VIA3, x, y)


# D keeps to the centre line in Metal4, so it couples equally to DL and DLB. Its
# step to the inverter sits right under the VDD rail, as far as it can get from
# the upper keeper jumper (DLB), which has no twin on DL's side.
x_pad, y_pad = keeper_left.pads[("right", "bottom")]
y_d_stack = y_pad + (y_vdd - 0.2 - y_pad - 0.15) / 2
y_d_step = y_vdd - 0.2 - 0.24 - 0.19
m2(x_d_line, y_gate, y_d_step)
via(VIA2, x_d_line, y_d_step)
box(METAL3, CENTRE - 0.19, y_d_step - 0.19, x_d_line + 0.19, y_d_step + 0.19)
via(VIA3, CENTRE, y_d_step)

# StrongARM resets: xdl | VDD | outdl on SAE, mirrored
x_outdl, x_vdd, x_xdl, x_tail = 1.30, 1.72, 2.25, CENTRE
x_gate_line = 0.28
# 1.2 um below the keepers' jumpers, to make room for a shield above SAE
y = y_pad - CONTROL_PITCH - 0.15 - 1.2 - 0.44 - 0.15 - CONT_REGION / 2
resets = [Mos(1.50, y, RESET_W, RESET_L, 2, [("left", "top")] * 2),
          Mos(mirror(1.50) - RESET_W, y, RESET_W, RESET_L, 2, [("right", "top")] * 2)]
y_sae = resets[0].pads[("left", "top")][1]
for device, side, sign in ((resets[0], "left", 1), (resets[1], "right", -1)):
    x = side_of(sign)
    device.tap(0, x(x_xdl))
    device.tap(1, x(x_vdd))
    device.tap(2, x(x_outdl))
    x_pad, _ = device.pads[(side, "top")]
    stack(x_pad, y_sae, grow=-1)
control("SAE", y_sae)

# A VDD line in Metal3 between SAE and the keepers' jumpers, since the lower
# jumper (DL) would otherwise see more of SAE than the upper one (DLB).
y_shield = (y_sae + keeper_right.pads[("left", "bottom")][1] - CONTROL_PITCH) / 2
m3_line(y_shield)
rails["VDD"].append(y_shield)

# output equalizer on SAE, drawn across the centre line (outdl | gate | outdlb)
# so that its gate wiring sees both outputs alike
y_top = resets[0].bottom - 0.21 - 0.44
y_bottom = y_top - max(EQUAL_W, CONT_REGION)
y_mid = (y_top + y_bottom) / 2
reach = EQUAL_L / 2 + 0.11 + CONT_HALF
box(ACTIV, CENTRE - reach - CONT_HALF - ACTIV_OVER_CONT, y_bottom, CENTRE + reach + CONT_HALF + ACTIV_OVER_CONT, y_top)
box(GATPOLY, CENTRE - EQUAL_L / 2, y_bottom - POLY_ENDCAP, CENTRE + EQUAL_L / 2, y_top + 0.14)
y_gate_pad = y_top + 0.14 + CONT_HALF
box(GATPOLY, CENTRE - 0.15, y_gate_pad - 0.15, CENTRE + 0.15, y_gate_pad + 0.15)
contact(CENTRE, y_gate_pad)
box(METAL1, CENTRE - 0.18, y_gate_pad - 0.13, CENTRE + 0.18, y_gate_pad + 0.13)
via(VIA1, CENTRE, y_gate_pad)
m2(CENTRE, y_gate_pad, y_sae)
via(VIA2, CENTRE, y_sae)
for sign in (1, -1):
    x_contact = CENTRE - sign * reach
    contact(x_contact, y_mid)
    x_to = side_of(sign)(x_outdl)
    box(METAL1, min(x_contact, x_to) - VIA_REACH, y_mid - 0.13, max(x_contact, x_to) + VIA_REACH, y_mid + 0.13)
    via(VIA1, x_to, y_mid)
equalizer = Extent(y_top, y_bottom)

def latch_pair(y, width, length, fingers, edge, x_source, y_gate=None):
    """A cross-coupled pair drawn as a left and a right device mirrored about the
    centre line, source | outdl | source, with each gate brought to its gate line
    at y_gate (at its own pad where None)."""
    finger = width / fingers
    devices = [Mos(CENTRE - 0.3 - finger, y, finger, length, fingers, [("left", edge)] * fingers),
               Mos(CENTRE + 0.3, y, finger, length, fingers, [("right", edge)] * fingers)]
    for device, side, sign in ((devices[0], "left", 1), (devices[1], "right", -1)):
        x = side_of(sign)
        for row in range(0, fingers + 1, 2):
            device.tap(row, x(x_source))
        for row in range(1, fingers + 1, 2):
            device.tap(row, x(x_outdl))
        pad = device.pads[(side, edge)]
        gate_drop(pad, x(x_gate_line), pad[1] if y_gate is None else y_gate, levels=())
    return devices


# StrongARM PMOS latch: VDD | outdl | VDD, gate from the far side's output
latch_p = latch_pair(equalizer.bottom - 0.44, LATCH_P_W, LATCH_P_L, LATCH_P_FINGERS, "bottom", x_vdd)
for device, sign in ((latch_p[0], 1), (latch_p[1], -1)):
    m2(side_of(sign)(x_vdd), y_vdd, device.rows[-1])
band_p = [keeper_left, keeper_right, inverter_p, equalizer] + resets + latch_p
nwell(band_p, nwell_top)

# StrongARM NMOS latch: xdl | outdl | xdl
latch_n = latch_pair(min(device.bottom for device in latch_p) - 1.2, LATCH_N_W, LATCH_N_L, LATCH_N_FINGERS,
                     "top", x_xdl, latch_p[0].pads[("left", "bottom")][1])

# tail under the latch: tail | VSS on SAE, with its own SAE line tied to the
# first by two mirrored links in Metal5, which pass over the latches only
y = min(device.bottom for device in latch_n) - 0.64
tail = Mos(CENTRE - TAIL_W / TAIL_FINGERS / 2, y, TAIL_W / TAIL_FINGERS, TAIL_L, TAIL_FINGERS, [("both", "top")] * TAIL_FINGERS)
x_tail_vss = 1.80
for row in range(0, TAIL_FINGERS + 1, 2):
    tail.tap(row, x_tail)
for row in range(1, TAIL_FINGERS + 1, 2):
    tail.tap(row, x_tail_vss)
    tail.tap(row, mirror(x_tail_vss))
y_tail_sae = tail.pads[("left", "top")][1]
gate_drop(tail.pads[("left", "top")], x_tail_vss, y_tail_sae)
gate_drop(tail.pads[("right", "top")], mirror(x_tail_vss), y_tail_sae)
m3_line(y_tail_sae)
for x in (x_xdl, mirror(x_xdl)):
    for y_at in (y_sae, y_tail_sae):
        via(VIA3, x, y_at)
        box(METAL4, x - 0.1, y_at - 0.36, x + 0.1, y_at + 0.36)
        via(VIA4, x, y_at)
    box(METAL5, x - 0.1, y_tail_sae - VIA_REACH, x + 0.1, y_sae + VIA_REACH)

# input pair, common centroid: each device in two halves of two fingers around its
# drain, A A B B B B A A, so both ends are tail rows and the dummies beyond them
# load only the common-mode node
half = PAIR_FINGERS // 2
assert half % 2 == 0
pattern = ["dummy"] + ["A"] * half + ["B"] * half + ["B"] * half + ["A"] * half + ["dummy"]
drains = {"A": "xdl", "B": "xdlb"}
rows = ["tail"]
for gate in pattern:
    rows.append("tail" if gate == "dummy" or rows[-1] != "tail" else drains[gate])
pair_spines = [{"A": ("left", "bottom"), "B": ("right", "top")}.get(gate) for gate in pattern]
pair_spines[0], pair_spines[-1] = ("left", "top"), ("right", "bottom")

# The pair keeps 1.4 um below the tail, so B's gate pad at its upper right sees
# no more of the tail's SAE spines than A's pad at the lower left does.
y = tail.bottom - 1.4
pair = Mos(CENTRE - PAIR_W / PAIR_FINGERS / 2, y, PAIR_W / PAIR_FINGERS, PAIR_L, len(pattern), pair_spines)
lines = {"xdl": x_xdl, "tail": x_tail, "xdlb": mirror(x_xdl)}
for row, net in enumerate(rows):
    pair.tap(row, lines[net])
gate_drop(pair.pads[("left", "bottom")], x_dl, pair.pads[("left", "bottom")][1], levels=())
gate_drop(pair.pads[("right", "top")], x_dlb, pair.pads[("right", "top")][1], levels=())

# A's spine runs to its outer fingers at the far end of the row, B's only to the
# middle ones, so B's spine goes on in bare poly as far past its last gate as A's
# reaches, to give DL and DLB the same length of gate line.
x_pad, _ = pair.pads[("right", "top")]
gates_a = [gate for gate, name in zip(pair.gates, pattern) if name == "A"]
gates_b = [gate for gate, name in zip(pair.gates, pattern) if name == "B"]
box(GATPOLY, x_pad - 0.15, min(gates_a) - PAIR_L / 2, x_pad + 0.15, min(gates_b) - PAIR_L / 2)
for end in (("left", "top"), ("right", "bottom")):
    x_pad, y_pad = pair.pads[end]
    box(METAL1, min(x_pad, x_tail) - 0.18, y_pad - 0.13, max(x_pad, x_tail) + 0.18, y_pad + 0.13)
    via(VIA1, x_tail, y_pad)
y_pair_gate = pair.pads[("left", "bottom")][1]

# latch cross-coupling: each output to the far side's gate line, in Metal3
y_jumper = min(device.bottom for device in latch_p) - 0.1
for x_from, x_to, y_at in ((mirror(x_outdl), x_gate_line, y_jumper), (x_outdl, mirror(x_gate_line), y_jumper - CONTROL_PITCH)):
    box(METAL3, min(x_from, x_to) - VIA_REACH, y_at - 0.15, max(x_from, x_to) + VIA_REACH, y_at + 0.15)
    via(VIA2, x_from, y_at)
    via(VIA2, x_to, y_at)
    m2(x_to, y_at, latch_n[0].pads[("left", "top")][1])

# data lines run as a pair from the mux to the input pair's gates
# Past the keepers they change to Metal4, away from the latch outputs that run
# beside them in Metal2 down to the SR latch. Both come down to both gate pads'
# levels, so their surroundings match.
y_keeper_jumper = keeper_right.pads[("left", "bottom")][1] - CONTROL_PITCH
for x in (x_dl, x_dlb):
    m2(x, dpre.rows[1], y_keeper_jumper)
    up_to_metal4(x, y_d_stack)
    for y_gate_pad in (y_pair_gate, pair.pads[("right", "top")][1]):
        m2(x, y_gate_pad, y_gate_pad)
        up_to_metal4(x, y_gate_pad)
    box(METAL4, x - 0.1, y_pair_gate - VIA_REACH, x + 0.1, y_d_stack + VIA_REACH)

# StrongARM collector lines; xdl and xdlb both run past the pair's lower dummy
# pad, so each crosses the same tail rows and one dummy's Metal1
for x, reset in ((x_xdl, resets[0]), (mirror(x_xdl), resets[1])):
    m2(x, reset.rows[0], y_pair_gate)
m2(x_tail, tail.rows[0], y_pair_gate)

y_vss = ptap_strip(y_pair_gate - 0.65 + CONT_REGION / 2)
rail("VSS", y_vss, (x_tail_vss, mirror(x_tail_vss)), grow=1)
for x in (x_tail_vss, mirror(x_tail_vss)):
    m2(x, tail.rows[1], y_vss)

# SR latch PMOS: q | VDD | q, the set device outside, the hold device inside
x_vdd5, x_qn, x_q, x_qb_gate = 0.35, 0.80, 1.80, 2.45
nwell_top = y_vss - CONT_REGION / 2 - 0.24
y_vdd = ntap_strip(nwell_top - NWELL_OVER_NTAP)
rail("VDD", y_vdd, (x_vdd5, mirror(x_vdd5)), grow=-1)
y = y_vdd - CONT_REGION / 2 - TIE_TO_ACTIV - 0.4
widths = [SR_SET_P_W, SR_HOLD_P_W]
sr_p = [Mos(x_q - max(widths) / 2, y, widths, SR_L, 2, [("left", "top"), ("right", "bottom")]),
        Mos(mirror(x_q) - max(widths) / 2, y, widths, SR_L, 2, [("right", "top"), ("left", "bottom")])]
for device, (outer, inner), sign in ((sr_p[0], ("left", "right"), 1), (sr_p[1], ("right", "left"), -1)):
    x = side_of(sign)
    device.tap(0, x(x_q))
    device.tap(2, x(x_q))
    device.tap(1, x(x_vdd5))
    gate_drop(device.pads[(outer, "top")], x(x_outdl), device.pads[(outer, "top")][1], levels=())
    gate_drop(device.pads[(inner, "bottom")], x(x_qb_gate), device.pads[(inner, "bottom")][1], levels=())

# first output stage on q (left, to qn) and its dummy on qb (right)
y = sr_p[0].pads[("right", "bottom")][1] - 0.55 - 0.44 + CONT_REGION / 2
stage1_p = []
for sign in (1, -1):
    x = side_of(sign)
    side = "right" if sign > 0 else "left"
    device = Mos(x(1.20) - STAGE1_P_W / 2, y, STAGE1_P_W, BUF_L, 1, [(side, "top")])
    device.tap(0, x(x_vdd5))
    device.tap(1, x(x_qn))
    gate_drop(device.pads[(side, "top")], x(x_q), device.pads[(side, "top")][1], levels=())
    stage1_p.append(device)
for x in (x_vdd5, mirror(x_vdd5)):
    m2(x, y_vdd, stage1_p[0].rows[0])
nwell(sr_p + stage1_p, nwell_top)

# SR latch NMOS: q | nq | VSS, then the first stage's NMOS
y = min(device.bottom for device in stage1_p) - 1.2
widths = [SR_HOLD_N_W, SR_SET_N_W]
sr_n = [Mos(x_q - max(widths) / 2, y, widths, SR_L, 2, [("right", "top"), ("left", "top")]),
        Mos(mirror(x_q) - max(widths) / 2, y, widths, SR_L, 2, [("left", "top"), ("right", "top")])]
for device, (inner, outer), sign in ((sr_n[0], ("right", "left"), 1), (sr_n[1], ("left", "right"), -1)):
    x = side_of(sign)
    device.tap(0, x(x_q))
    device.tap(2, x(x_vdd5))
    gate_drop(device.pads[(outer, "top")], x(x_outdl), device.pads[(outer, "top")][1], levels=())
    gate_drop(device.pads[(inner, "top")], x(x_qb_gate), device.pads[(inner, "top")][1], levels=())
y = sr_n[0].bottom - 0.21 - 0.44 - 0.13
stage1_n = []
for sign in (1, -1):
    x = side_of(sign)
    side = "right" if sign > 0 else "left"
    device = Mos(x(1.20) - STAGE1_N_W / 2, y, STAGE1_N_W, BUF_L, 1, [(side, "top")])
    device.tap(0, x(x_vdd5))
    device.tap(1, x(x_qn))
    gate_drop(device.pads[(side, "top")], x(x_q), device.pads[(side, "top")][1], levels=())
    stage1_n.append(device)

# SR cross-coupling: q to the right hold gates, qb to the left ones
y_cross = (min(device.bottom for device in stage1_p) + max(device.top for device in sr_n)) / 2
for x_from, x_to, y_at in ((x_q, mirror(x_qb_gate), y_cross + 0.26), (mirror(x_q), x_qb_gate, y_cross - 0.26)):
    box(METAL3, min(x_from, x_to) - VIA_REACH, y_at - 0.15, max(x_from, x_to) + VIA_REACH, y_at + 0.15)
    via(VIA2, x_from, y_at)
    via(VIA2, x_to, y_at)

y_vss = ptap_strip(stage1_n[0].bottom - 0.3)
rail("VSS", y_vss, (x_vdd5, mirror(x_vdd5)), grow=1)

# second output stage: VDD | DOUT | VDD on qn, in a well pair of its own
x_dout, x_supply = CENTRE, CENTRE + 0.65
nwell_top = y_vss - CONT_REGION / 2 - 0.24
y_vdd = ntap_strip(nwell_top - NWELL_OVER_NTAP)
rail("VDD", y_vdd, (x_supply,), grow=-1)
y = y_vdd - CONT_REGION / 2 - TIE_TO_ACTIV - 0.4
stage2_p = Mos(CENTRE - STAGE2_P_W / 4, y, STAGE2_P_W / 2, BUF_L, 2, [("left", "top")] * 2)
nwell([stage2_p], nwell_top)
y = stage2_p.bottom - 2 * NWELL_OVER_PACTIV - 0.44
stage2_n = Mos(CENTRE - STAGE2_N_W / 4, y, STAGE2_N_W / 2, BUF_L, 2, [("left", "top")] * 2)
for device in (stage2_p, stage2_n):
    device.tap(0, x_supply)
    device.tap(2, x_supply)
    device.tap(1, x_dout)
    gate_drop(device.pads[("left", "top")], x_qn, device.pads[("left", "top")][1], levels=())
m2(x_supply, y_vdd, stage2_p.rows[2])
y_vss = ptap_strip(stage2_n.bottom - 0.3)
rail("VSS", y_vss, (x_supply,), grow=1)
m2(x_supply, stage2_n.rows[0], y_vss)
y_edge = y_vss - CONT_REGION / 2 - 0.105

# vertical lines of the lower bands
for sign in (1, -1):
    x = side_of(sign)
    m2(x(x_outdl), resets[0].rows[2], sr_n[0].pads[("left", "top")][1])
    m2(x(x_q), sr_p[0].rows[0], stage1_n[0].pads[("right", "top")][1])
    m2(x(x_qb_gate), sr_p[0].pads[("right", "bottom")][1], sr_n[0].pads[("right", "top")][1])
    m2(x(x_vdd5), sr_n[0].rows[2], rails["VSS"][2])
m2(x_qn, stage1_p[0].rows[1], stage2_n.pads[("left", "top")][1])
m2(mirror(x_qn), stage1_p[1].rows[1], stage1_n[1].rows[1])
box(METAL2, x_dout - 0.1, y_edge, x_dout + 0.1, stage2_p.rows[1] + VIA_REACH)
label(METAL2, "DOUT", x_dout, y_edge + 0.1)
box(METAL4, CENTRE - 0.1, y_edge, CENTRE + 0.1, y_d_step + VIA_REACH)
label(METAL4, "D", CENTRE, y_edge + 0.1)

# Supply straps in Metal4 tie the rails of all bands together. Both run the full
# height, so DL and DLB each have a strap beside them all the way down.
every_rail = rails["VDD"] + rails["VSS"]
for name, x in (("VDD", 0.3), ("VSS", mirror(0.3))):
    box(METAL4, x - 0.1, min(every_rail) - VIA_REACH, x + 0.1, max(every_rail) + VIA_REACH)
    for y_rail in rails[name]:
        via(VIA3, x, y_rail)

# origin at the lower edge, the array side on top
layout.transform(db.Trans(db.Vector(0, -nm(y_edge))))
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/column_slice.gds")
print(f"column_slice {SLICE_WIDTH:.3f} um x {-y_edge:.3f} um = {-SLICE_WIDTH * y_edge:.3f} um2")
