# Run: $PYTHON_EXE layout/bitcell.py   (or klayout -zz -r layout/bitcell.py); writes build/layout/bitcell.gds
import os

try:
    import klayout.db as db
except ImportError:
    import pya as db

# device sizes (um), as in cells/bitcell.sp
PD_W, PD_L = 0.30, 0.13
PU_W, PU_L = 0.15, 0.50
PG_W, PG_L = 0.15, 1.00

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
METAL1_LABEL, METAL2_LABEL = (8, 25), (10, 25)

# rules used below (um)
CONT_SIZE = 0.16
CONT_HALF = CONT_SIZE / 2
ACTIV_OVER_CONT = 0.07
ACTIV_SPACE = 0.21
POLY_ENDCAP = 0.18
POLY_SPACE = 0.18
POLY_TO_ACTIV = 0.07
POLY_CONT_TO_ACTIV = 0.14
METAL1_SPACE = 0.18
METAL1_ENDCAP = 0.05
VIA1_SIZE = 0.19
NWELL_OVER_PACTIV = 0.31
NWELL_OVER_NTAP = 0.24
PSD_OVER_PACTIV = 0.18
PSD_OVER_PGATE = 0.30
PSD_TO_NGATE = 0.30
PSD_TO_NTAP = 0.03
PSD_OVER_PTAP = 0.03

CONT_REGION = CONT_SIZE + 2 * ACTIV_OVER_CONT


def gate_gap(width):
    # A device narrower than its contact region needs the notch in Activ to
    # clear the gate poly by 0.07 um, so its contacts move out to 0.14 um.
    return 0.11 if width >= CONT_REGION else POLY_CONT_TO_ACTIV


def grid(value):
    return round(value * 200) / 200


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bitcell")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(
        db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))


def contact(x, y):
    box(CONT, x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF)


def via1(x, y):
    half = VIA1_SIZE / 2
    box(VIA1, x - half, y - half, x + half, y + half)


def label(layer, text, x, y):
    top.shapes(layout.layer(*layer)).insert(db.Text(text, round(x * 1000), round(y * 1000)))


# columns: access strips at the cell sides, the inverter gates and the shared
# supply contact between them
pitch = CONT_HALF + max(gate_gap(PD_W) + PD_L / 2, gate_gap(PU_W) + PU_L / 2)
x_left = grid(CONT_REGION / 2 + NWELL_OVER_PACTIV)
x_gate1 = x_left + pitch
x_middle = x_gate1 + pitch
x_gate2 = x_middle + pitch
x_right = x_gate2 + pitch
width = x_right + x_left

# rows from the bottom: bitline contacts and substrate tie, wordline poly,
# NMOS row, cross-coupling tracks, PMOS row, well tie under the VDD rail
y_bitline = ACTIV_SPACE / 2 + CONT_REGION / 2
y_wordline = y_bitline + CONT_HALF + gate_gap(PG_W)
y_nmos = y_wordline + PG_L + POLY_SPACE + POLY_ENDCAP
n_height = max(CONT_REGION, PD_W)
y_track_b = y_nmos + n_height + POLY_CONT_TO_ACTIV
y_track_a = y_track_b + CONT_SIZE + METAL1_SPACE
y_pmos = y_track_a + CONT_SIZE + POLY_CONT_TO_ACTIV
p_height = max(CONT_REGION, PU_W)
psd_top = y_pmos + max(p_height + PSD_OVER_PACTIV, PU_W + PSD_OVER_PGATE)
y_ntap = psd_top + PSD_TO_NTAP
height = y_ntap + CONT_REGION + NWELL_OVER_NTAP
assert y_pmos - NWELL_OVER_PACTIV >= y_nmos + n_height + 0.31
assert max(PD_W, PU_W) < 2 * CONT_SIZE + 0.18 + 2 * ACTIV_OVER_CONT

# bitline contacts, access strips and the substrate tie
for x in (x_left, x_right):
    half = CONT_REGION / 2
    box(ACTIV, x - half, y_bitline - half, x + half, y_bitline + half)
    box(ACTIV, x - PG_W / 2, y_bitline, x + PG_W / 2, y_nmos + 0.01)
    contact(x, y_bitline)
    box(METAL1, x - half, y_bitline - half, x + half, y_bitline + half)
    via1(x, y_bitline)

ptap_left = x_left + PG_W / 2 + PSD_TO_NGATE + PSD_OVER_PTAP
ptap_right = x_right - PG_W / 2 - PSD_TO_NGATE - PSD_OVER_PTAP
box(ACTIV, ptap_left, y_bitline - CONT_REGION / 2, ptap_right, y_bitline + CONT_REGION / 2)
box(PSD, ptap_left - PSD_OVER_PTAP, 0, ptap_right + PSD_OVER_PTAP, y_bitline + CONT_REGION / 2 + PSD_OVER_PTAP)
for x in (x_middle - 0.34, x_middle, x_middle + 0.34):
    contact(x, y_bitline)
box(METAL1, x_middle - 0.34 - CONT_HALF - METAL1_ENDCAP, y_bitline - 0.105,
    x_middle + 0.34 + CONT_HALF + METAL1_ENDCAP, y_bitline + 0.105)
via1(x_middle, y_bitline)

# wordline: one poly band across the cell, strapped in Metal1
box(GATPOLY, 0, y_wordline, width, y_wordline + PG_L)
y_strap = y_wordline + PG_L / 2
for x in (x_middle - 0.34, x_middle, x_middle + 0.34):
    contact(x, y_strap)
box(METAL1, 0, y_strap - 0.1, width, y_strap + 0.1)
label(METAL1_LABEL, "WL", x_middle, y_strap)

def device_row(y, height, gate_width, gate_length):
    """Diffusion of one inverter row: three contact columns and the two channels between them."""
    extend = pitch - CONT_REGION / 2 - gate_length / 2
    for x in (x_left, x_middle, x_right):
        box(ACTIV, x - CONT_REGION / 2, y, x + CONT_REGION / 2, y + height)
        contact(x, y + CONT_REGION / 2)
    for x in (x_gate1, x_gate2):
        box(ACTIV, x - gate_length / 2 - extend, y, x + gate_length / 2 + extend, y + gate_width)


# NMOS row: Q | PD1 | VSS | PD2 | QB
device_row(y_nmos, n_height, PD_W, PD_L)

# PMOS row: Q | PU1 | VDD | PU2 | QB
device_row(y_pmos, p_height, PU_W, PU_L)

# inverter gates, each with a poly pad on its own track
pad_offset = max(0.0, x_left + CONT_HALF + METAL1_SPACE + CONT_HALF + METAL1_ENDCAP - x_gate1)
pads = {x_gate1: (x_gate1 + pad_offset, y_track_b), x_gate2: (x_gate2 - pad_offset, y_track_a)}
for x, (x_pad, y_pad) in pads.items():
    box(GATPOLY, x - PD_L / 2, y_nmos - POLY_ENDCAP, x + PD_L / 2, y_nmos + PD_W + POLY_ENDCAP)
    box(GATPOLY, x - PU_L / 2, y_pmos - POLY_ENDCAP, x + PU_L / 2, y_pmos + PU_W + POLY_ENDCAP)
    link = min(PD_L, PU_L) / 2
    box(GATPOLY, x - link, y_nmos, x + link, y_pmos)
    box(GATPOLY, x_pad - 0.15, y_pad - ACTIV_OVER_CONT, x_pad + 0.15, y_pad + CONT_SIZE + ACTIV_OVER_CONT)
    contact(x_pad, y_pad + CONT_HALF)

# cross-coupling in Metal1: Q runs on track A to gate 2, QB on track B to gate 1
y_low = y_nmos + CONT_REGION / 2 - CONT_HALF - METAL1_ENDCAP
y_high = y_pmos + CONT_REGION / 2 + CONT_HALF + METAL1_ENDCAP
for x in (x_left, x_right):
    box(METAL1, x - CONT_HALF, y_low, x + CONT_HALF, y_high)
x_pad_a, _ = pads[x_gate2]
x_pad_b, _ = pads[x_gate1]
box(METAL1, x_left - CONT_HALF, y_track_a, x_pad_a + CONT_HALF + METAL1_ENDCAP, y_track_a + CONT_SIZE)
box(METAL1, x_pad_b - CONT_HALF - METAL1_ENDCAP, y_track_b, x_right + CONT_HALF, y_track_b + CONT_SIZE)

# VSS contact of the NMOS row to the VSS line in Metal2
y_contact = y_nmos + CONT_REGION / 2
box(METAL1, x_middle - 0.215, y_contact - 0.105, x_middle + 0.215, y_contact + 0.105)
via1(x_middle, y_contact)

# well tie and VDD rail
box(ACTIV, NWELL_OVER_NTAP, y_ntap, width - NWELL_OVER_NTAP, y_ntap + CONT_REGION)
for x in (x_left, x_middle, x_right):
    contact(x, y_ntap + CONT_REGION / 2)
y_rail = y_high + METAL1_SPACE
box(METAL1, 0, y_rail, width, height)
box(METAL1, x_middle - CONT_HALF - METAL1_ENDCAP, y_pmos + ACTIV_OVER_CONT, x_middle + CONT_HALF + METAL1_ENDCAP, y_rail)
label(METAL1_LABEL, "VDD", x_middle, (y_rail + height) / 2)

# implants and well
box(NWELL, 0, y_pmos - NWELL_OVER_PACTIV, width, height)
box(PSD, 0, y_pmos - PSD_OVER_PGATE, width, psd_top)

# bitlines and VSS in Metal2
for x, name in ((x_left, "BL"), (x_middle, "VSS"), (x_right, "BLB")):
    box(METAL2, x - 0.1, 0, x + 0.1, height)
    label(METAL2_LABEL, name, x, height / 2)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/bitcell.gds")
print(f"bitcell {width:.3f} um x {height:.3f} um = {width * height:.3f} um2")
