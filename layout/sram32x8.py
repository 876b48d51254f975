# Run: $PYTHON_EXE layout/sram32x8.py; reads the blocks in build/layout, writes build/layout/sram32x8.gds and sram32x8.lef
import os
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

BUILD = "build/layout"
ROWS, COLUMNS, BITS = 16, 16, 8
BLOCKS = ("row_decoder", "sae_chain", "control")
INPUTS = ["CLK"] + [f"A{i}" for i in range(5)] + [f"D{b}" for b in range(BITS)] + ["WE", "TM"]

# layers
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
LABELS = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}
LEF_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5"}

# rules used below (um)
VIA_HALF = 0.095
VIA_REACH = VIA_HALF + 0.05
LINE = 0.3
PAD = 0.38
SPACE = 0.21

# The write data leave control's lower edge on Metal2, climb to Metal4 on a via
# stack just below it and cross to the slices on Metal5, one track a bit.
STACK_Y = -0.5
MACRO_BOTTOM = -0.8
TRACK_Y, TRACK_PITCH = 1.0, 0.6

# supply straps over the SAE chain
CHAIN_VDD_X, CHAIN_VSS_X = -21.2, -20.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sram32x8")


def nm(value):
    return round(value * 1000)


def grid(value):
    return round(value * 200) / 200


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def via(layer, x, y):
    box(layer, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))


def load(name):
    """Copy a block's GDS into the macro as a cell of its own."""
    path = os.path.join(BUILD, f"{name}.gds")
    if not os.path.exists(path):
        sys.exit(f"sram32x8: {path} is missing; `make layout` draws every block before the macro")
    source = db.Layout()
    source.read(path)
    block = source.top_cell()
    if block.name != name:
        sys.exit(f"sram32x8: the top cell of {path} is {block.name}, not {name}")
    for cell in source.each_cell():
        if cell.cell_index() != block.cell_index() and layout.has_cell(cell.name):
            source.rename_cell(cell.cell_index(), f"{name}_{cell.name}")
    target = layout.create_cell(name)
    target.copy_tree(block)
    return target


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def labels(cell, layer):
    """The labels at the cell's own level, as {text: [(x, y), ...]}."""
    found = {}
    for shape in cell.shapes(layout.layer(*LABELS[layer])).each():
        if shape.is_text():
            found.setdefault(shape.text_string, []).append((shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    return found


def pieces(cell, layer, name):
    """The merged shapes of a layer under every label of a net."""
    metal = region(cell, layer)
    points = labels(cell, layer).get(name, [])
    if not points:
        sys.exit(f"sram32x8: {cell.name} has no {name} label on layer {layer[0]}")
    probes = db.Region([db.Box(nm(x) - 1, nm(y) - 1, nm(x) + 1, nm(y) + 1) for x, y in points])
    return metal.interacting(probes)


def extent(shapes):
    """x1, y1, x2, y2 of a region's bounding box in um."""
    found = shapes.bbox()
    return found.left * layout.dbu, found.bottom * layout.dbu, found.right * layout.dbu, found.top * layout.dbu


def span_at(shapes, x):
    """y1, y2 of a region where it crosses the line at x."""
    _, y1, _, y2 = extent(shapes & db.Region(db.Box(nm(x), -10**9, nm(x) + 1, 10**9)))
    return y1, y2


def foot(cell, name):
    """x1, y, x2 of a Metal2 pin where it meets the block's lower edge, under its label."""
    (x, _), = labels(cell, METAL2)[name]
    piece = pieces(cell, METAL2, name)
    bottom = extent(piece)[1]
    x1, y1, x2, _ = extent(piece & db.Region(db.Box(nm(x - 1), nm(bottom), nm(x + 1), nm(bottom + 0.05))))
    return x1, y1, x2


def clear(cell, layer, x1, y1, x2, y2):
    """True where a block has nothing on the layer within spacing of the box."""
    probe = db.Region(db.Box(nm(x1 - SPACE), nm(y1 - SPACE), nm(x2 + SPACE), nm(y2 + SPACE)))
    return (region(cell, layer) & probe).is_empty()


def crossings(cell, net, x):
    """Heights at which a Via3 at x lies inside the net's labelled Metal3 lines."""
    band = pieces(cell, METAL3, net) & db.Region(db.Box(nm(x - VIA_REACH), -10**9, nm(x + VIA_REACH), 10**9))
    found = []
    for piece in band.each():
        bounds = piece.bbox()
        if piece.is_box() and bounds.width() == nm(2 * VIA_REACH) and bounds.height() >= nm(2 * VIA_HALF + 0.01):
            found.append(grid(bounds.center().y * layout.dbu))
    return found


def strap(layer, x, y1, y2):
    """A vertical line, 0.2 um wide, reaching past the vias at both ends."""
    box(layer, x - 0.1, min(y1, y2) - VIA_REACH, x + 0.1, max(y1, y2) + VIA_REACH)


pins = {}


def pin(name, layer, x1, y1, x2, y2, direction, use="SIGNAL"):
    pins.setdefault(name, {"direction": direction, "use": use, "shapes": []})["shapes"].append(
        (layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# blocks
bitcell = load("bitcell")
column_slice = load("column_slice")
blocks = {name: load(name) for name in BLOCKS}

cell_width, cell_height = bitcell.dbbox().width(), bitcell.dbbox().height()
slice_width, slice_height = column_slice.dbbox().width(), column_slice.dbbox().height()
assert abs(slice_width - 2 * cell_width) < 1e-6, "a slice must be two bitcells wide"
array_y = slice_height

# array: rows of 16 cells from the slices' top edge, odd rows mirrored in y so
# that each pair of rows shares the VDD rail at its common edge
pitch_x, pitch_y = db.Vector(nm(cell_width), 0), db.Vector(0, nm(2 * cell_height))
upright = db.Trans(db.Vector(0, nm(array_y)))
mirrored = db.Trans(db.Trans.M0, db.Vector(0, nm(array_y + 2 * cell_height)))
for trans in (upright, mirrored):
    top.insert(db.CellInstArray(bitcell.cell_index(), trans, pitch_x, pitch_y, COLUMNS, ROWS // 2))

# column slices side by side, bit b under columns 2b and 2b + 1
top.insert(db.CellInstArray(column_slice.cell_index(), db.Trans(), db.Vector(nm(slice_width), 0), db.Vector(0, 0), BITS, 1))

# row decoder, SAE chain and control are drawn in the macro's frame
for cell in blocks.values():
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))

# what the straps land on
x_cell_vss = labels(bitcell, METAL2)["VSS"][0][0]
vdd_low, vdd_high = span_at(pieces(bitcell, METAL1, "VDD"), 0)
rails = {net: sorted(y for _, y in labels(column_slice, METAL3)[net]) for net in ("VDD", "VSS")}
x_d = labels(column_slice, METAL4)["D"][0][0]
dout_x1, dout_y1, dout_x2 = foot(column_slice, "DOUT")

# Array VSS: every VSS column is tied to a Metal3 line across row 0, and a
# Metal4 strap over column 2b goes down to the upper VSS rail of slice b. The
# strap sits on the column's centre line, so BL and BLB see it alike.
y_array_vss = grid(array_y + cell_height / 2)
box(METAL3, x_cell_vss - PAD / 2, y_array_vss - LINE / 2, x_cell_vss + (COLUMNS - 1) * cell_width + PAD / 2,
    y_array_vss + LINE / 2)
for column in range(COLUMNS):
    via(VIA2, x_cell_vss + column * cell_width, y_array_vss)
y_slice_vss = max(y for y in rails["VSS"] if y < array_y)
assert clear(column_slice, METAL4, x_cell_vss - 0.1, y_slice_vss, x_cell_vss + 0.1, array_y)
for bit in range(BITS):
    x = x_cell_vss + bit * slice_width
    strap(METAL4, x, y_slice_vss, y_array_vss)
    via(VIA3, x, y_array_vss)
    via(VIA3, x, y_slice_vss)
    pin("VSS", METAL4, x - 0.1, y_slice_vss - VIA_REACH, x + 0.1, y_array_vss + VIA_REACH, "INOUT", "GROUND")

# Array VDD: the rail shared by rows 0 and 1 drops through a Metal2 stub between
# the columns of each bit, then a Metal3 jumper reaches a Metal4 strap over
# column 2b + 1, which goes down to the top VDD rail of the slice.
assert abs(vdd_high - cell_height) < 1e-6 and cell_height - vdd_low > 0.15, "the VDD rail must lie on the cell's upper edge"
y_array_vdd = array_y + cell_height
y_slice_vdd = max(rails["VDD"])
assert clear(column_slice, METAL4, cell_width + x_cell_vss - 0.1, y_slice_vdd, cell_width + x_cell_vss + 0.1, array_y)
for bit in range(BITS):
    x_stub = bit * slice_width + cell_width
    x = x_stub + x_cell_vss
    via(VIA1, x_stub, y_array_vdd)
    box(METAL2, x_stub - 0.1, y_array_vdd - 0.36, x_stub + 0.1, y_array_vdd + 0.36)
    via(VIA2, x_stub, y_array_vdd)
    box(METAL3, x_stub - VIA_REACH, y_array_vdd - LINE / 2, x + VIA_REACH, y_array_vdd + LINE / 2)
    via(VIA3, x, y_array_vdd)
    strap(METAL4, x, y_slice_vdd, y_array_vdd)
    via(VIA3, x, y_slice_vdd)
    pin("VDD", METAL4, x - 0.1, y_slice_vdd - VIA_REACH, x + 0.1, y_array_vdd + VIA_REACH, "INOUT", "POWER")

decoder, chain = blocks["row_decoder"], blocks["sae_chain"]
# The decoder's VSS line goes on across the array in Metal3 and takes
# every VSS column on its way, so the decoder reaches VSS through the array.
edge = decoder.dbbox().right
reaching = [piece for piece in pieces(decoder, METAL3, "VSS").each()
            if abs(piece.bbox().right * layout.dbu - edge) < 0.3]
assert reaching, "the decoder has no VSS line in Metal3 at its right edge"
for piece in reaching:
    x1, y1, x2, y2 = extent(db.Region(piece))
    box(METAL3, x2 - 0.1, y1, x_cell_vss + (COLUMNS - 1) * cell_width + PAD / 2, y2)
    for column in range(COLUMNS):
        via(VIA2, x_cell_vss + column * cell_width, grid((y1 + y2) / 2))
# The chain's supply lines are strapped in Metal4 up to the decoder's.
for net, x in (("VDD", CHAIN_VDD_X), ("VSS", CHAIN_VSS_X)):
    heights = crossings(chain, net, x)
    assert heights, f"no {net} line of the chain under x = {x}"
    above = crossings(decoder, net, x)
    assert above, f"no {net} line of the decoder over x = {x}"
    heights += above
    for cell in (chain, decoder):
        assert clear(cell, METAL4, x - 0.1, min(heights), x + 0.1, max(heights))
    strap(METAL4, x, min(heights), max(heights))
    for y in heights:
        via(VIA3, x, y)
    pin(net, METAL4, x - 0.1, min(heights) - VIA_REACH, x + 0.1, max(heights) + VIA_REACH,
        "INOUT", "POWER" if net == "VDD" else "GROUND")
# data outputs, down to the macro's lower edge
for bit in range(BITS):
    x1, x2 = dout_x1 + bit * slice_width, dout_x2 + bit * slice_width
    box(METAL2, x1, MACRO_BOTTOM, x2, dout_y1 + 0.2)
    label(METAL2, f"DOUT{bit}", (x1 + x2) / 2, MACRO_BOTTOM + 0.1)
    pin(f"DOUT{bit}", METAL2, x1, MACRO_BOTTOM, x2, dout_y1 + 0.2, "OUTPUT")

control = blocks["control"]
# inputs, down to the macro's lower edge
for name in INPUTS:
    x1, y1, x2 = foot(control, name)
    macro_name = f"DIN{name[1:]}" if name.startswith("D") else name
    box(METAL2, x1, MACRO_BOTTOM, x2, y1 + 0.2)
    label(METAL2, macro_name, (x1 + x2) / 2, MACRO_BOTTOM + 0.1)
    pin(macro_name, METAL2, x1, MACRO_BOTTOM, x2, y1 + 0.2, "INPUT")

# write data to the slices' D lines
for bit in range(BITS):
    x1, y1, x2 = foot(control, f"WD{bit}")
    x = (x1 + x2) / 2
    y_track = TRACK_Y + bit * TRACK_PITCH
    x_to = x_d + bit * slice_width
    box(METAL2, x - 0.1, STACK_Y - VIA_REACH, x + 0.1, y1 + 0.2)
    via(VIA2, x, STACK_Y)
    box(METAL3, x - PAD / 2, STACK_Y - PAD / 2, x + PAD / 2, STACK_Y + PAD / 2)
    via(VIA3, x, STACK_Y)
    assert clear(control, METAL4, x - 0.1, STACK_Y, x + 0.1, y_track)
    strap(METAL4, x, STACK_Y, y_track)
    via(VIA4, x, y_track)
    box(METAL5, x - VIA_REACH, y_track - LINE / 2, x_to + VIA_REACH, y_track + LINE / 2)
    via(VIA4, x_to, y_track)
# supply labels on the first strap of each net
for net in ("VDD", "VSS"):
    _, x1, y1, x2, y2 = pins[net]["shapes"][0]
    label(METAL4, net, (x1 + x2) / 2, (y1 + y2) / 2)


def write_lef(path):
    """The abstract: size, pins on their own metal, and every metal layer blocked
    elsewhere, with room left around each pin."""
    frame = top.dbbox()

    def rect(x1, y1, x2, y2):
        return f"RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO sram32x8", "  CLASS BLOCK ;", f"  ORIGIN {-frame.left + 0:.3f} {-frame.bottom + 0:.3f} ;",
             "  FOREIGN sram32x8 0 0 ;",
             f"  SIZE {frame.width():.3f} BY {frame.height():.3f} ;", "  SYMMETRY X Y ;"]
    for name, found in pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {found['direction']} ;", f"    USE {found['use']} ;", "    PORT"]
        for layer, x1, y1, x2, y2 in found["shapes"]:
            lines += [f"      LAYER {LEF_NAMES[layer]} ;", f"        {rect(x1, y1, x2, y2)}"]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for layer, name in LEF_NAMES.items():
        if region(top, layer).is_empty():
            continue
        blocked = db.Region(top.bbox())
        for found in pins.values():
            for pin_layer, x1, y1, x2, y2 in found["shapes"]:
                if pin_layer == layer:
                    blocked -= db.Region(db.Box(nm(x1 - SPACE), nm(y1 - SPACE), nm(x2 + SPACE), nm(y2 + SPACE)))
        lines.append(f"    LAYER {name} ;")
        for piece in blocked.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            b = piece.bbox()
            lines.append("      " + rect(b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu))
    lines += ["  END", "END sram32x8", "", "END LIBRARY", ""]
    with open(path, "w") as output:
        output.write("\n".join(lines))


os.makedirs(BUILD, exist_ok=True)
layout.write(os.path.join(BUILD, "sram32x8.gds"))
write_lef(os.path.join(BUILD, "sram32x8.lef"))

# outlines in the macro's frame
outlines = {"array": db.DBox(0, array_y, COLUMNS * cell_width, array_y + ROWS * cell_height),
            "column slices": db.DBox(0, 0, BITS * slice_width, slice_height)}
outlines.update({name: cell.dbbox() for name, cell in blocks.items()})
outlines["sram32x8"] = top.dbbox()
for name, outline in outlines.items():
    print(f"{name:14} x {outline.left:8.3f} to {outline.right:7.3f}, y {outline.bottom:8.3f} to {outline.top:8.3f}:"
          f" {outline.width():6.3f} x {outline.height():7.3f} um = {outline.width() * outline.height():7.1f} um2")
