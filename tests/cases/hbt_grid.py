# hbt_array grids without a layout

import os
import sys

# Load the generator's grid rule and placement from the layout folder
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
import hbt_array

first, last = int(sys.argv[1]), int(sys.argv[2])
for count in range(first, last + 1):
    rows, columns = hbt_array.grid_size(count)

    # Name the units as the schematic writer does
    sizes = {"Q1": count, "Q2": 8 * count, "Q3": count, "QD": rows * columns - 10 * count}
    units = {group: [{"name": "%s_%d" % (group, index)} for index in range(1, number + 1)]
             for group, number in sizes.items()}
    grid, rows, columns = hbt_array.place(units, count)

    # Report every unit placed once, the ring all dummies, and each centroid offset
    placed = sorted(unit["name"] for unit in grid.values())
    whole = placed == sorted(unit["name"] for group in units.values() for unit in group)
    ring = all(unit["name"].startswith("QD_") for (row, column), unit in grid.items()
               if row in (0, rows - 1) or column in (0, columns - 1))
    offsets = []
    for group in ("Q1", "Q2", "Q3"):
        offsets.extend("%.3f" % (value + 0.0) for value in hbt_array.centroid_offsets(grid, rows, columns, group))
    print(count, rows, columns, int(whole), int(ring), " ".join(offsets), flush=True)
