# Small layouts for tests/test_own_rules.py, which writes them to a temporary folder: python tests/cases/rules/make_cases.py FOLDER
import sys
from pathlib import Path

import klayout.db as db

# layer numbers from the kit's layer map
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1))]


def nplus_beside(far_edge, length=1.0):
    """N+ box right of the tie whose far edge is far_edge um from the tie."""
    return (ACTIV, (1 + far_edge - length, 0, 1 + far_edge, 1))


def nplus_left(far_edge, length=1.0):
    return (ACTIV, (-far_edge, 0, -far_edge + length, 1))


def nplus_diagonal(far_corner):
    """0.5 um N+ square up and right of the tie, its far corner far_corner um from the tie's corner."""
    reach = int(far_corner / 2 ** 0.5 * 1000) / 1000
    return (ACTIV, (1 + reach - 0.5, 1 + reach - 0.5, 1 + reach, 1 + reach))


def pair(layer, left, right, space, length, offset=0.0, x=0.0):
    """Two vertical lines of widths left and right, space apart, the right one shifted up by offset."""
    return [(layer, (x, 0, x + left, length)),
            (layer, (x + left + space, offset, x + left + space + right, offset + length))]


def hierarchical():
    """The wide line sits in a child cell, the narrow one in the top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    child = layout.create_cell("WIDE_LINE")
    metal1 = layout.layer(*METAL[1])
    child.shapes(metal1).insert(db.DBox(0, 0, 0.31, 1.1))
    top.shapes(metal1).insert(db.DBox(0.52, 0, 0.72, 1.1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0.0, 0.0))))
    return layout


# name: (shapes or a layout builder, the rules that must fire with one entry for each violation)
CASES = {
    # LU.b
    "lu_keep_19p9": (TIE + [nplus_beside(19.9)], []),
    "lu_break_20p1": (TIE + [nplus_beside(20.1)], ["LU.b"]),
    "lu_break_far_first": ([nplus_left(20.1)] + TIE + [nplus_beside(19.9)], ["LU.b"]),
    "lu_break_far_last": ([nplus_left(19.9)] + TIE + [nplus_beside(20.1)], ["LU.b"]),
    "lu_keep_diagonal_19p9": (TIE + [nplus_diagonal(19.9)], []),
    "lu_break_diagonal_20p1": (TIE + [nplus_diagonal(20.1)], ["LU.b"]),
    "lu_break_partly_far": (TIE + [nplus_beside(20.1, length=15.0)], ["LU.b"]),
    "lu_break_no_tie": ([nplus_beside(5.0)], ["LU.b"]),
    "lu_break_tie_in_nwell": ([(NWELL, (-2, -2, 3, 3))] + TIE + [nplus_beside(5.0)], ["LU.b"]),
    "lu_keep_nplus_in_nwell": (TIE + [nplus_beside(19.9), (NWELL, (28, -2, 34, 3)), nplus_beside(30.0)], []),

    # M1.e
    "m1_break_0p21": (pair(METAL[1], 0.31, 0.31, 0.21, 1.1), ["M1.e"]),
    "m1_keep_0p23": (pair(METAL[1], 0.31, 0.31, 0.23, 1.1), []),
    "m1_keep_run_0p9": (pair(METAL[1], 0.31, 0.31, 0.21, 0.9), []),
    "m1_keep_run_1p0": (pair(METAL[1], 0.31, 0.31, 0.21, 1.0), []),
    "m1_break_offset_run_1p1": (pair(METAL[1], 0.31, 0.31, 0.21, 3.0, offset=1.9), ["M1.e"]),
    "m1_keep_offset_run_0p9": (pair(METAL[1], 0.31, 0.31, 0.21, 3.0, offset=2.1), []),
    "m1_keep_width_0p300": (pair(METAL[1], 0.30, 0.30, 0.21, 1.1), []),
    "m1_break_width_0p301": (pair(METAL[1], 0.301, 0.2, 0.21, 1.1), ["M1.e"]),
    "m1_break_wide_left": (pair(METAL[1], 0.31, 0.2, 0.21, 1.1), ["M1.e"]),
    "m1_break_wide_right": (pair(METAL[1], 0.2, 0.31, 0.21, 1.1), ["M1.e"]),
    "m1_break_violation_first": (pair(METAL[1], 0.31, 0.31, 0.21, 1.1) + pair(METAL[1], 0.31, 0.31, 0.23, 1.1, x=5),
                                 ["M1.e"]),
    "m1_break_violation_last": (pair(METAL[1], 0.31, 0.31, 0.23, 1.1) + pair(METAL[1], 0.31, 0.31, 0.21, 1.1, x=5),
                                ["M1.e"]),
    "m1_break_in_child": (hierarchical, ["M1.e"]),

    # M2.e to M5.e
    **{f"m{n}_break_0p23": (pair(METAL[n], 0.40, 0.40, 0.23, 1.1), [f"M{n}.e"]) for n in range(2, 6)},
    **{f"m{n}_keep_0p25": (pair(METAL[n], 0.40, 0.40, 0.25, 1.1), []) for n in range(2, 6)},
    "m2_keep_width_0p39": (pair(METAL[2], 0.39, 0.39, 0.23, 1.1), []),
    "m2_break_wide_right": (pair(METAL[2], 0.2, 0.40, 0.23, 1.1), ["M2.e"]),

    # M1.f and Mn.f
    "m1_break_10um_0p55": (pair(METAL[1], 10.1, 10.1, 0.55, 10.1), ["M1.f"]),
    "m1_keep_10um_0p65": (pair(METAL[1], 10.1, 10.1, 0.65, 10.1), []),
    "m1_keep_10um_run_10p0": (pair(METAL[1], 10.1, 10.1, 0.55, 10.0), []),
    "m1_keep_10um_width_10p0": (pair(METAL[1], 10.0, 10.0, 0.55, 10.1), []),
    "m5_break_10um_0p55": (pair(METAL[5], 0.5, 10.1, 0.55, 10.1), ["M5.f"]),
    "m5_keep_10um_0p65": (pair(METAL[5], 0.5, 10.1, 0.65, 10.1), []),

    # TM2.bR
    "tm2_break_4p9": (pair(TOPMETAL2, 5.1, 5.1, 4.9, 51.0), ["TM2.bR"]),
    "tm2_keep_5p1": (pair(TOPMETAL2, 5.1, 5.1, 5.1, 51.0), []),
    "tm2_keep_run_50p0": (pair(TOPMETAL2, 5.1, 5.1, 4.9, 50.0), []),
    "tm2_keep_width_5p0": (pair(TOPMETAL2, 5.0, 5.0, 4.9, 51.0), []),
}

# cases the script must refuse
UNREADABLE = ["garbled", "truncated", "no_top_cell", "two_top_cells"]


def save(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def layout_of(shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for spec, (left, bottom, right, top_edge) in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(left, bottom, right, top_edge))
    return layout


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (shapes, _) in CASES.items():
        save(shapes() if callable(shapes) else layout_of(shapes), folder / f"{name}.gds")

    # unreadable files
    (folder / "garbled.gds").write_bytes(b"this is not a layout\n" * 8)
    whole = (folder / "m1_break_0p21.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    save(db.Layout(), folder / "no_top_cell.gds")
    two = layout_of(pair(METAL[1], 0.31, 0.31, 0.23, 1.1))
    two.create_cell("SECOND")
    save(two, folder / "two_top_cells.gds")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    write(sys.argv[1])
