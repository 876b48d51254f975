# Run: $PYTHON_EXE layout/own_rules.py build/layout/CELL.gds ...; exits 1 on a violation or an unreadable file
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
NSD_BLOCK, PWELL_BLOCK = (7, 21), (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
GDS_HEADER = b"\x00\x06\x00\x02"

# LU.b: N+ Activ in PWell within this distance of a substrate tie
LATCHUP_UM = 20.0

# wide-metal spacing: (rule, layer, wider than, space, run above)
WIDE = ([("M1.e", "Metal1", 0.3, 0.22, 1.0)]
        + [(f"M{n}.e", f"Metal{n}", 0.39, 0.24, 1.0) for n in range(2, 6)]
        + [(f"M{n}.f", f"Metal{n}", 10.0, 0.6, 10.0) for n in range(1, 6)]
        + [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)])


def layer(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec)))


def disk(radius, sides=64):
    # Truncated vertices keep the polygon inside the circle, so the check never reaches too far.
    return db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / sides)),
                                int(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])


def latchup(layout, cell):
    """Parts of N+ Activ outside NWell farther than LATCHUP_UM from a P+ tie outside NWell."""
    activ, psd, nwell, nsd_block, pwell_block = (
        layer(layout, cell, spec) for spec in (ACTIV, PSD, NWELL, NSD_BLOCK, PWELL_BLOCK))
    nplus = activ - psd - nsd_block - nwell
    ties = (activ & psd) - nwell - pwell_block
    if nplus.is_empty():
        return db.Region()
    if ties.is_empty():
        return nplus
    return nplus - ties.merged().minkowski_sum(disk(round(LATCHUP_UM / layout.dbu)))


def wide_spacing(layout, cell, name, width, space, run):
    """Edge pairs closer than space where one side is wider than width over more than run."""
    metal = layer(layout, cell, METALS[name]).merged()
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(round(space / layout.dbu), False, db.Metrics.Projection, None, round(run / layout.dbu) + 1)
    found = []
    for pair in pairs.each():
        probe = db.Region([db.Polygon(pair.first.bbox().enlarged(1)), db.Polygon(pair.second.bbox().enlarged(1))])
        if not probe.interacting(wide).is_empty():
            found.append(pair)
    return found


def read(path):
    # KLayout guesses the format from the content, so anything that is not GDS is turned away first.
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuntimeError("not a GDS stream")
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{len(tops)} top cells, expected one")
    return layout, tops[0]


def check(path):
    layout, cell = read(path)
    failures = []

    far = latchup(layout, cell)
    for polygon in far.each():
        failures.append(f"LU.b: N+ Activ at {polygon.bbox().center().to_dtype(layout.dbu)} is over {LATCHUP_UM:g} um from a substrate tie")

    for rule, name, width, space, run in WIDE:
        for pair in wide_spacing(layout, cell, name, width, space, run):
            where = pair.bbox().center().to_dtype(layout.dbu)
            failures.append(f"{rule}: {name} space under {space:g} um beside a line wider than {width:g} um at {where}")

    print(f"{path} ({cell.name}): {len(failures)} violations of LU.b and the wide-metal spacing rules")
    for line in failures:
        print("  " + line)
    return not failures


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: own_rules.py LAYOUT.gds ...")
    results = []
    for path in sys.argv[1:]:
        try:
            results.append(check(path))
        except (RuntimeError, OSError) as error:
            print(f"{path}: cannot be checked ({error})")
            results.append(False)
    sys.exit(0 if all(results) else 1)
