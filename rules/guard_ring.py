# Guard-ring rule for npn13G2 arrays

import os
import sys

# Find the shared GDS reading beside this rule
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cellfile import ERROR_STATUS, FAIL_STATUS, PASS_STATUS, load_cell, run_check

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
EMWIND = (33, 0)

LISTED_EMITTERS = 10


def report(message):
    print(f"guard_ring: {message}", flush=True)


def flat_region(db, layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def hole_regions(db, polygon):
    for hole in range(polygon.holes()):
        yield db.Region(db.Polygon(list(polygon.each_point_hole(hole))))


def position(emitter, dbu):
    center = emitter.bbox().center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


def check(db, path, cell_name):
    report(f"reading {path}")
    layout, cell = load_cell(db, path, cell_name)
    report(f"checking cell {cell_name} (flattened, dbu {layout.dbu} um)")

    # Collect the emitters
    emitters = flat_region(db, layout, cell, EMWIND).merged()
    if emitters.is_empty():
        return FAIL_STATUS, (
            f"cell {cell_name} has no EmWind {EMWIND[0]}/{EMWIND[1]} shape, "
            "so there is no npn13G2 to check")
    report(f"found {emitters.count()} npn13G2 emitters")

    # Find closed ptap rings
    activ = flat_region(db, layout, cell, ACTIV)
    psd = flat_region(db, layout, cell, PSD)
    nwell = flat_region(db, layout, cell, NWELL)
    substrate = ((activ & psd) - nwell).merged()
    closed = [polygon for polygon in substrate.each() if polygon.holes() > 0]
    report(f"found {len(closed)} closed Activ+pSD rings outside NWell")

    # Keep rings tied by Cont under Metal1
    # The npn13G2 PCell draws its own closed Activ+pSD ring without contacts,
    # so an untied ring must never count.
    ties = flat_region(db, layout, cell, CONT).inside(
        flat_region(db, layout, cell, METAL1))
    rings = []
    for polygon in closed:
        contacts = ties.inside(db.Region(polygon)).count()
        if contacts:
            rings.append(polygon)
            report(f"ring at {polygon.bbox().to_dtype(layout.dbu)} um "
                   f"carries {contacts} contacts")
    report(f"{len(rings)} of {len(closed)} closed rings are contacted "
           "under Metal1")

    # Match every emitter to one hole
    holes = [hole for ring in rings for hole in hole_regions(db, ring)]
    stray = []
    for emitter in emitters.each():
        single = db.Region(emitter)
        if not any(not single.inside(hole).is_empty() for hole in holes):
            stray.append(emitter)

    total = emitters.count()
    summary = f"{len(rings)} of {len(closed)} closed rings contacted"
    if stray:
        positions = " ".join(position(emitter, layout.dbu)
                             for emitter in stray[:LISTED_EMITTERS])
        if len(stray) > LISTED_EMITTERS:
            positions += f" and {len(stray) - LISTED_EMITTERS} more"
        return FAIL_STATUS, (
            f"cell {cell_name}: {len(stray)} of {total} npn13G2 emitters "
            f"not enclosed by a contacted ptap ring ({summary}), "
            f"at {positions} um")
    return PASS_STATUS, (
        f"cell {cell_name}: all {total} npn13G2 emitters enclosed by "
        f"a contacted ptap ring ({summary})")


def main(arguments):
    if len(arguments) != 2:
        report("FAIL usage: guard_ring.py GDS CELL")
        return ERROR_STATUS
    path, cell_name = arguments
    return run_check(report, path, cell_name, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
