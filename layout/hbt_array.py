# hbt_array layout generator

import os
import re
import sys

import pya

# Find the shared drawing helpers beside this generator
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing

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

# Terminal shapes of one npn13G2 unit, relative to its origin
COLLECTOR_TOP = 1.25
BASE_BOTTOM = -1.26
DEVICE_TOP = 3.78
DEVICE_BOTTOM = -3.33
DEVICE_HALF_WIDTH = 3.35
CHANNEL_MARGIN = 0.35

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
}

PORTS = ["D1", "D2", "E12", "C3", "B3", "VSS"]
GROUPS = ["Q1", "Q2", "Q3", "QD"]


class GeneratorError(Exception):
    pass


def fail(message):
    sys.stderr.write("hbt_array.py: %s\n" % message)
    sys.exit(1)


# Netlist reading

def read_netlist(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise GeneratorError("%s: cannot read netlist (%s)" % (path, error.strerror))

    ports = None
    units = {group: [] for group in GROUPS}
    inside = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or words[1] != "hbt_array":
                raise GeneratorError("%s:%d: expected '.subckt hbt_array', found '%s'" % (path, number, line))
            ports = words[2:]
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword == ".end":
            continue
        if not inside:
            raise GeneratorError("%s:%d: line outside .subckt hbt_array: '%s'" % (path, number, line))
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

    if ports is None:
        raise GeneratorError("%s: no '.subckt hbt_array' line" % path)
    if inside:
        raise GeneratorError("%s: '.subckt hbt_array' has no '.ends'" % path)
    if sorted(ports) != sorted(PORTS):
        raise GeneratorError("%s: ports are %s, expected %s" % (path, " ".join(ports), " ".join(PORTS)))

    # Check the unit counts against the grid
    count = len(units["Q1"])
    if count < 1:
        raise GeneratorError("%s: no Q1 unit" % path)
    rows, columns = grid_size(count)
    expected = {"Q1": count, "Q2": 8 * count, "Q3": count, "QD": rows * columns - 10 * count}
    for group in GROUPS:
        if len(units[group]) != expected[group]:
            raise GeneratorError("%s: %d units of %s, expected %d for %d units of Q1"
                                 % (path, len(units[group]), group, expected[group], count))
    for group in GROUPS:
        for unit in units[group]:
            if unit["S"] != "VSS":
                raise GeneratorError("%s: substrate of %s is on %s, not VSS" % (path, unit["name"], unit["S"]))
    return ports, units, count


# Placement

def grid_size(count):
    """Rows and columns: a 5 x (3n + 2) grid inside a ring of dummies."""
    return 7, 3 * count + 4


def place(units, count):
    """Return a dict (row, column) -> unit, and the grid size."""
    rows, columns = grid_size(count)
    grid = {}

    # Centre block Q1, the eight blocks around it Q2
    q2 = iter(units["Q2"])
    q1 = iter(units["Q1"])
    for block_row in range(3):
        for block_column in range(3):
            for offset in range(count):
                key = (2 + block_row, 2 + block_column * count + offset)
                if (block_row, block_column) == (1, 1):
                    grid[key] = next(q1)
                else:
                    grid[key] = next(q2)

    # Q3 above and below the core, centred, so its centroid stays on the axis
    centre = (columns - 1) / 2.0
    top = [int(centre - (count // 2) + i) for i in range((count + 1) // 2)]
    bottom = [int(centre + 0.5 - (count // 2) + i) for i in range(count // 2)]
    q3 = iter(units["Q3"])
    for column in top:
        grid[(rows - 2, column)] = next(q3)
    for column in bottom:
        grid[(1, column)] = next(q3)

    # Dummies fill the rest
    dummies = iter(units["QD"])
    for row in range(rows):
        for column in range(columns):
            if (row, column) not in grid:
                grid[(row, column)] = next(dummies)
    return grid, rows, columns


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
    ring_left = -DEVICE_HALF_WIDTH - RING_GAP - RING
    ring_right = (columns - 1) * PITCH_X + DEVICE_HALF_WIDTH + RING_GAP + RING
    ring_bottom = DEVICE_BOTTOM - RING_GAP - RING
    ring_top = (rows - 1) * PITCH_Y + DEVICE_TOP + RING_GAP + RING

    # Spines left of the ring, one per port
    spine_x = {}
    for position, name in enumerate(PORTS):
        spine_x[name] = ring_left - 1.0 - SPINE / 2 - position * SPINE_PITCH
    spine_bottom = min(tracks.values()) - TRACK / 2
    cell_top = ring_top + 1.5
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
    draw_ring(draw, ring_left, ring_bottom, ring_right, ring_top)
    for (row, name), y in tracks.items():
        if name == "VSS":
            draw.square("Via1", ring_left + RING / 2, y, VIA)

    try:
        layout.write(gds_path)
    except RuntimeError as error:
        raise GeneratorError("%s: cannot write the layout (%s)" % (gds_path, error))
    return grid, rows, columns


def draw_ring(draw, left, bottom, right, top):
    inner = (left + RING, bottom + RING, right - RING, top - RING)
    for layer, grow in (("Activ", 0.0), ("pSD", 0.1), ("Metal1", 0.0)):
        region = pya.Region(pya.Box(pya.DBox(left - grow, bottom - grow, right + grow, top + grow).to_itype(0.001)))
        region -= pya.Region(pya.Box(pya.DBox(inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow).to_itype(0.001)))
        draw.cell.shapes(draw.index[layer]).insert(region)

    # Contacts along the centre line of each side
    centre = RING / 2
    pitch = 0.4
    for x0, x1, y in ((left + centre, right - centre, bottom + centre), (left + centre, right - centre, top - centre)):
        steps = int((x1 - x0 - 0.16) / pitch)
        for step in range(steps + 1):
            draw.square("Cont", x0 + 0.08 + step * pitch, y, 0.16)
    for x, y0, y1 in ((left + centre, bottom + RING + 0.3, top - RING - 0.3), (right - centre, bottom + RING + 0.3, top - RING - 0.3)):
        steps = int((y1 - y0 - 0.16) / pitch)
        for step in range(steps + 1):
            draw.square("Cont", x, y0 + 0.08 + step * pitch, 0.16)


def main():
    arguments = globals()
    for name in ("netlist", "gds"):
        if name not in arguments:
            fail("missing -rd %s=PATH" % name)
    try:
        grid, rows, columns = build(arguments["netlist"], arguments["gds"])
    except GeneratorError as error:
        fail(str(error))
    print("hbt_array.py: wrote %s, %d units on %d x %d" % (arguments["gds"], len(grid), rows, columns))


main()
