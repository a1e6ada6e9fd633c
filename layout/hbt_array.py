# hbt_array layout generator

import math
import os
import re
import sys

import pya

# Find the shared drawing helpers beside this generator
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import LAYERS, Drawing, draw_ring
from netlist import GeneratorError, subcircuit_lines

# Grid and wiring dimensions in um
PITCH_X = 7.1
PITCH_Y = 7.5
STUB = 0.31
VIA = 0.19
TRACK = 0.31
TRACK_PITCH = 0.62
SPINE = 0.4
SPINE_PITCH = 0.9
RING = 0.6
RING_GAP = 1.0
PSD_OVERHANG = 0.1
SPINE_GAP = 1.0
TOP_MARGIN = 1.5

# Terminal shapes of one npn13G2 unit, relative to its origin
COLLECTOR_TOP = 1.25
BASE_BOTTOM = -1.26
DEVICE_TOP = 3.78
DEVICE_BOTTOM = -3.33
DEVICE_HALF_WIDTH = 3.35
CHANNEL_MARGIN = 0.35

PORTS = ["D1", "D2", "E12", "C3", "B3", "VSS"]
GROUPS = ["Q1", "Q2", "Q3", "QD"]


def fail(message):
    sys.stderr.write("hbt_array.py: %s\n" % message)
    sys.exit(1)


# Netlist reading

def read_netlist(path):
    ports, lines = subcircuit_lines(path, "hbt_array")
    units = {group: [] for group in GROUPS}
    for number, line in lines:
        match = re.fullmatch(r"XQ(1|2|3|D)_(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13G2\s+Nx=(\d+)", line, re.IGNORECASE)
        if not match:
            raise GeneratorError("%s:%d: not an npn13G2 unit of hbt_array: '%s'" % (path, number, line))
        group = "Q" + match.group(1).upper()
        if match.group(7) != "1":
            raise GeneratorError("%s:%d: every unit must be one emitter (Nx=1), not Nx=%s" % (path, number, match.group(7)))
        units[group].append({
            "name": "%s_%s" % (group, match.group(2)),
            "C": match.group(3), "B": match.group(4), "E": match.group(5), "S": match.group(6),
        })

    if sorted(ports) != sorted(PORTS):
        raise GeneratorError("%s: ports are %s, expected %s" % (path, " ".join(ports), " ".join(PORTS)))

    # Check the unit counts against the grid, which the schematic writer sized the dummies for
    count = len(units["Q1"])
    if count < 1:
        raise GeneratorError("%s: no Q1 unit" % path)
    rows, columns = grid_size(count)
    expected = {"Q1": count, "Q2": 8 * count, "Q3": count, "QD": rows * columns - 10 * count}
    for group in GROUPS:
        if len(units[group]) != expected[group]:
            raise GeneratorError("%s: %d units of %s, expected %d for n = %d on a %d x %d grid"
                                 % (path, len(units[group]), group, expected[group], count, rows, columns))
    for group in GROUPS:
        for unit in units[group]:
            if unit["S"] != "VSS":
                raise GeneratorError("%s: substrate of %s is on %s, not VSS" % (path, unit["name"], unit["S"]))
    return ports, units, count


# Grid

def outline(rows, columns):
    """Width and height in um of the cell for a grid of rows x columns units."""
    left, bottom, right, top = ring_box(rows, columns)
    width = right + PSD_OVERHANG - (spine_positions(left)[PORTS[-1]] - SPINE / 2)
    height = top + TOP_MARGIN - (bottom - PSD_OVERHANG)
    return width, height


def grid_size(count):
    """Rows and columns of the grid, dummy ring included, by the rule of hbtGrid in the schematic writer."""
    # Leave three spare units for an odd count, for the mirrors of the three that balance Q3
    least = 10 * count + (3 if count % 2 else 0)
    best = None
    for inner_rows in range(1, least + 1):
        inner_columns = -(-least // inner_rows)

        # Keep both sides odd for an odd count, so that Q1 has a centre unit, and one side even otherwise
        if count % 2:
            if inner_rows % 2 == 0:
                continue
            inner_columns += 1 - inner_columns % 2
        elif inner_rows % 2 and inner_columns % 2:
            inner_columns += 1

        # Keep the grid whose outline has the shortest long side, then the least area
        width, height = outline(inner_rows + 2, inner_columns + 2)
        width_nm, height_nm = round(width * 1000), round(height * 1000)
        key = (max(width_nm, height_nm), width_nm * height_nm, inner_rows)
        if best is None or key < best[0]:
            best = (key, inner_rows + 2, inner_columns + 2)
    return best[1], best[2]


# Placement

def place(units, count):
    """Return a dict (row, column) -> unit, and the grid size."""
    rows, columns = grid_size(count)
    inner_rows, inner_columns = rows - 2, columns - 2

    # Order the inner cells by distance from the centre, in doubled offsets so that every one is whole
    def offset(cell):
        return 2 * cell[0] - (inner_rows - 1), 2 * cell[1] - (inner_columns - 1)

    def distance(cell):
        dy, dx = offset(cell)
        return round((dx * PITCH_X) ** 2 + (dy * PITCH_Y) ** 2, 6)

    def angle(cell):
        dy, dx = offset(cell)
        return round(math.atan2(dy, dx) % (2 * math.pi), 9)

    cells = sorted(((row, column) for row in range(inner_rows) for column in range(inner_columns)),
                   key=lambda cell: (distance(cell), angle(cell)))
    rank = {cell: position for position, cell in enumerate(cells)}
    by_offset = {offset(cell): cell for cell in cells}
    free = set(cells)
    chosen = {group: [] for group in GROUPS}

    def mirror(cell):
        return inner_rows - 1 - cell[0], inner_columns - 1 - cell[1]

    def take(group, taken):
        for cell in taken:
            free.remove(cell)
            chosen[group].append(cell)

    def nearest_pairs(group, number):
        for cell in cells:
            if number == 0:
                break
            partner = mirror(cell)
            if cell in free and partner in free and cell != partner:
                take(group, (cell, partner))
                number -= 1
        if number:
            raise GeneratorError("the %d x %d grid has no room for %s" % (rows, columns, group))

    # Place Q1 on the centre unit and in mirrored pairs
    if count % 2:
        take("Q1", [cells[0]])
    nearest_pairs("Q1", count // 2)

    # Place the three that balance an odd Q3 before Q2, so that they can reach into Q2's ring
    if count % 2 and count > 1:
        take("Q3", balanced_triple(free, rank, offset, by_offset, mirror, 9 * count))

    # Place Q2 in mirrored pairs
    nearest_pairs("Q2", 4 * count)

    # Place Q3 in mirrored pairs, or its lone unit at n = 1 on the nearest free cell
    if count == 1:
        take("Q3", [min(free, key=lambda cell: rank[cell])])
    nearest_pairs("Q3", (count - len(chosen["Q3"])) // 2)

    # Put the units on the grid, inside a ring of dummies
    grid = {}
    for group in ("Q1", "Q2", "Q3"):
        for cell, unit in zip(chosen[group], units[group]):
            grid[(cell[0] + 1, cell[1] + 1)] = unit
    dummies = iter(units["QD"])
    for row in range(rows):
        for column in range(columns):
            if (row, column) not in grid:
                grid[(row, column)] = next(dummies)
    return grid, rows, columns


def balanced_triple(free, rank, offset, by_offset, mirror, core):
    """Three free cells whose offsets add up to zero.

    Their mirrors can pair with nothing and become dummies. Take the three that, with their mirrors, cost
    the fewest and the outermost cells of the first core ranks, where Q1 and Q2 would sit, and then the
    three nearest the centre.
    """
    candidates = sorted(free, key=lambda cell: rank[cell])
    best = None
    for first, one in enumerate(candidates):
        for two in candidates[first + 1:]:
            three = by_offset.get(tuple(-a - b for a, b in zip(offset(one), offset(two))))
            if three not in free or rank[three] <= rank[two]:
                continue
            triple = (one, two, three)
            depths = [core - rank[cell] for cell in triple + tuple(mirror(cell) for cell in triple) if rank[cell] < core]
            key = (sum(depths), len(depths), rank[three], rank[one] + rank[two])
            if best is None or key < best[0]:
                best = (key, triple)
    if best is None:
        raise GeneratorError("no three free units balance Q3 about the centre")
    return list(best[1])


# Channels and tracks

def channel_nets(grid, rows):
    """Nets needed in each channel; channel r lies above row r, channel -1 below row 0."""
    nets = {r: [] for r in range(-1, rows)}
    for (row, column), unit in sorted(grid.items()):
        for net, channel in ((unit["C"], row), (unit["E"], row), (unit["B"], row - 1)):
            if net not in nets[channel]:
                nets[channel].append(net)
    return nets


def channel_span(row, rows):
    """Lower and upper y of the tracks in the channel above a row."""
    if row == -1:
        return DEVICE_BOTTOM + 0.2, BASE_BOTTOM - CHANNEL_MARGIN
    low = row * PITCH_Y + COLLECTOR_TOP + CHANNEL_MARGIN
    if row == rows - 1:
        return low, row * PITCH_Y + DEVICE_TOP - 0.2
    return low, (row + 1) * PITCH_Y + BASE_BOTTOM - CHANNEL_MARGIN


def assign_tracks(nets, rows):
    tracks = {}
    for row, names in nets.items():
        low, high = channel_span(row, rows)
        centre = (low + high) / 2.0
        first = centre - (len(names) - 1) * TRACK_PITCH / 2.0
        if first - TRACK / 2.0 < low or first + (len(names) - 1) * TRACK_PITCH + TRACK / 2.0 > high:
            raise GeneratorError("channel above row %d cannot hold %d tracks" % (row, len(names)))
        for position, name in enumerate(names):
            tracks[(row, name)] = first + position * TRACK_PITCH
    return tracks


# Cell

def build(netlist, gds_path):
    ports, units, count = read_netlist(netlist)
    grid, rows, columns = place(units, count)
    nets = channel_nets(grid, rows)
    tracks = assign_tracks(nets, rows)

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("hbt_array")
    draw = Drawing(layout, top, LAYERS, "Metal3", SPINE)

    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise GeneratorError("the kit's PCell library SG13_dev is not loaded (set KLAYOUT_PATH to the kit's klayout folder)")
    unit_cell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
    if unit_cell is None:
        raise GeneratorError("the PCell npn13G2 of SG13_dev could not be made")

    # Place the units
    for (row, column), unit in grid.items():
        x = column * PITCH_X
        y = row * PITCH_Y
        top.insert(pya.DCellInstArray(unit_cell.cell_index(), pya.DTrans(x, y)))

        # Collector up, base down on Metal1
        track = tracks[(row, unit["C"])]
        draw.box("Metal1", x - 0.5 - STUB / 2, y + 1.01, x - 0.5 + STUB / 2, track + STUB / 2)
        draw.square("Via1", x - 0.5, track, VIA)
        track = tracks[(row - 1, unit["B"])]
        draw.box("Metal1", x + 0.5 - STUB / 2, track - STUB / 2, x + 0.5 + STUB / 2, y - 1.02)
        draw.square("Via1", x + 0.5, track, VIA)

        # Emitter up on Metal3
        track = tracks[(row, unit["E"])]
        draw.square("Via2", x, y, VIA)
        draw.box("Metal3", x - STUB / 2, y - STUB / 2, x + STUB / 2, track + STUB / 2)
        draw.square("Via2", x, track, VIA)

    # Ring outline around the units and the outer channels
    ring_left, ring_bottom, ring_right, ring_top = ring_box(rows, columns)

    # Spines left of the ring, one per port
    spine_x = spine_positions(ring_left)
    spine_bottom = min(tracks.values()) - TRACK / 2
    cell_top = ring_top + TOP_MARGIN
    for name, x in spine_x.items():
        draw.box("Metal3", x - SPINE / 2, spine_bottom, x + SPINE / 2, cell_top)
        draw.label(name, x, cell_top - SPINE / 2)

    # Tracks from the last column to their spine
    right = (columns - 1) * PITCH_X + 0.5 + STUB / 2
    for (row, name), y in tracks.items():
        if name not in spine_x:
            raise GeneratorError("%s: net %s is not a port of hbt_array" % (netlist, name))
        x = spine_x[name]
        draw.box("Metal2", x - SPINE / 2, y - TRACK / 2, right, y + TRACK / 2)
        draw.square("Via2", x, y, VIA)

    # Substrate ring, tied to VSS where its tracks cross it
    draw_ring(draw, ring_left, ring_bottom, ring_right, ring_top, RING, PSD_OVERHANG)
    for (row, name), y in tracks.items():
        if name == "VSS":
            draw.square("Via1", ring_left + RING / 2, y, VIA)

    try:
        layout.write(gds_path)
    except RuntimeError as error:
        raise GeneratorError("%s: cannot write the layout (%s)" % (gds_path, error))
    return grid, rows, columns, count, top.dbbox()


def ring_box(rows, columns):
    """Outer edges of the substrate ring around a grid of rows x columns units."""
    return (-DEVICE_HALF_WIDTH - RING_GAP - RING,
            DEVICE_BOTTOM - RING_GAP - RING,
            (columns - 1) * PITCH_X + DEVICE_HALF_WIDTH + RING_GAP + RING,
            (rows - 1) * PITCH_Y + DEVICE_TOP + RING_GAP + RING)


def spine_positions(ring_left):
    return {name: ring_left - SPINE_GAP - SPINE / 2 - position * SPINE_PITCH for position, name in enumerate(PORTS)}


# Placement summary

def centroid_offsets(grid, rows, columns, group):
    """Offset in um of a group's centroid from the centre of the unit grid, in x and y."""
    cells = [cell for cell, unit in grid.items() if unit["name"].startswith(group + "_")]
    x_sum = sum(2 * column - (columns - 1) for row, column in cells)
    y_sum = sum(2 * row - (rows - 1) for row, column in cells)
    return x_sum * PITCH_X / (2 * len(cells)), y_sum * PITCH_Y / (2 * len(cells))


def summary(grid, rows, columns, box, count):
    values = [("n", count), ("rows", rows), ("columns", columns), ("dummies", rows * columns - 10 * count),
              ("width_um", "%.3f" % box.width()), ("height_um", "%.3f" % box.height()),
              ("area_um2", "%.2f" % (box.width() * box.height())), ("aspect", "%.4f" % (box.width() / box.height()))]
    for group in ("Q1", "Q2", "Q3"):
        x, y = centroid_offsets(grid, rows, columns, group)
        values.append(("%s_offset_x_um" % group.lower(), "%.3f" % (x + 0.0)))
        values.append(("%s_offset_y_um" % group.lower(), "%.3f" % (y + 0.0)))
    return ["%s = %s" % pair for pair in values]


def plan(count):
    """Summary lines of the grid for n units of Q1, from the rule and the placement alone."""
    rows, columns = grid_size(count)
    sizes = {"Q1": count, "Q2": 8 * count, "Q3": count, "QD": rows * columns - 10 * count}
    units = {group: [{"name": "%s_%d" % (group, index)} for index in range(1, number + 1)]
             for group, number in sizes.items()}
    grid, rows, columns = place(units, count)
    width, height = outline(rows, columns)
    return summary(grid, rows, columns, pya.DBox(0, 0, width, height), count)


def summary_path(gds_path):
    stem = gds_path[:-4] if gds_path.endswith(".gds") else gds_path
    return stem + ".place.txt"


def main():
    arguments = globals()

    # Print the plan of a unit count alone, for the sizer's report
    if "plan_units" in arguments:
        if not re.match(r"^[1-9][0-9]*$", arguments["plan_units"]):
            fail("-rd plan_units must be a unit count of 1 or more, not '%s'" % arguments["plan_units"])
        for line in plan(int(arguments["plan_units"])):
            print(line)
        return

    for name in ("netlist", "gds"):
        if name not in arguments:
            fail("missing -rd %s=PATH" % name)
    try:
        grid, rows, columns, count, box = build(arguments["netlist"], arguments["gds"])
    except GeneratorError as error:
        fail(str(error))

    # Write the summary beside the layout and print it
    lines = summary(grid, rows, columns, box, count)
    path = summary_path(arguments["gds"])
    header = "# hbt_array placement, generated by layout/hbt_array.py from %s" % arguments["netlist"]
    try:
        with open(path, "w") as handle:
            handle.write("\n".join([header] + lines) + "\n")
    except OSError as error:
        fail("%s: cannot write the placement summary (%s)" % (path, error.strerror))
    for line in lines:
        print(line)
    print("hbt_array.py: wrote %s and %s, %d units on %d x %d" % (arguments["gds"], path, len(grid), rows, columns))


if __name__ == "__main__":
    main()
