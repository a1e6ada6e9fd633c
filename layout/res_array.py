# res_array layout generator

import math
import os
import re
import sys

import pya

# Find the shared drawing helpers beside this generator
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import LAYERS, Drawing, draw_ring
from netlist import GeneratorError, subcircuit_lines

# Spacing and wiring in um
SALBLOCK_SPACE = 0.42
TRACK = 0.31
TRACK_PITCH = 0.62
TRACK_SPACE = 0.31
TRUNK = 0.6
TRUNK_PITCH = 1.0
PORT_SPACE = 2.0
SHORTEST_TRACK = 0.2
VIA = 0.19
STUB = 0.31
STUB_INSET = 0.18
CHANNEL_MARGIN = 0.3
RING = 0.6
RING_GAP = 0.6
PSD_OVERHANG = 0.1
TOP_MARGIN = 1.5

# Layers of the rppd PCell that the generator reads
POLYRES = (128, 0)
SALBLOCK = (28, 0)

# Resistors in the order of the pattern's letters, and the ports of the cell
RESISTORS = ["R1", "RC", "R2", "R3A", "R3B"]
LETTERS = {"R1": "1", "RC": "C", "R2": "2", "R3A": "A", "R3B": "B"}
DUMMY = "D"
FILL = "F"
PORTS = ["B", "D2", "VREF", "C3", "B3", "E12", "VSS"]
GROUND = "VSS"

BOTTOM = 0
TOP = 1


def fail(message):
    sys.stderr.write("res_array.py: %s\n" % message)
    sys.exit(1)


# Netlist reading

def metres(text, path, number):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    if not match:
        raise GeneratorError("%s:%d: '%s' is not a size in metres" % (path, number, text))
    return round(float(text) * 1e9)


def read_netlist(path):
    """Return the ports, each resistor's ends and unit count, and the unit's width and length in nm."""
    ports, lines = subcircuit_lines(path, "res_array")
    units = {}
    sizes = set()
    for number, line in lines:
        match = re.fullmatch(r"X([A-Za-z0-9]+)_(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+w=(\S+)\s+l=(\S+)\s+m=1\s+b=0", line)
        if not match:
            raise GeneratorError("%s:%d: not an rppd unit of res_array: '%s'" % (path, number, line))
        name, index, first, second, body = match.group(1, 2, 3, 4, 5)
        if name not in RESISTORS:
            raise GeneratorError("%s:%d: %s is not a resistor of res_array (%s)" % (path, number, name, ", ".join(RESISTORS)))
        if body != GROUND:
            raise GeneratorError("%s:%d: body of %s_%s is on %s, not %s" % (path, number, name, index, body, GROUND))
        if int(index) in units.setdefault(name, {}):
            raise GeneratorError("%s:%d: %s_%s is given twice" % (path, number, name, index))
        units[name][int(index)] = (first, second)
        sizes.add((metres(match.group(6), path, number), metres(match.group(7), path, number)))

    if sorted(ports) != sorted(PORTS):
        raise GeneratorError("%s: ports are %s, expected %s" % (path, " ".join(ports), " ".join(PORTS)))
    if len(sizes) > 1:
        raise GeneratorError("%s: the units differ in size (%s), but every resistor must be built of one unit"
                             % (path, ", ".join("%g x %g um" % (w / 1000, l / 1000) for w, l in sorted(sizes))))

    # Follow each resistor from its first unit to its last
    resistors = {}
    for name in RESISTORS:
        chain = units.get(name)
        if not chain:
            raise GeneratorError("%s: no unit of %s" % (path, name))
        count = len(chain)
        if sorted(chain) != list(range(1, count + 1)):
            raise GeneratorError("%s: the units of %s are not numbered 1 to %d" % (path, name, count))
        for index in range(1, count):
            joint = chain[index][1]
            if chain[index + 1][0] != joint:
                raise GeneratorError("%s: %s_%d and %s_%d are not in series" % (path, name, index, name, index + 1))
            if joint in PORTS:
                raise GeneratorError("%s: %s reaches port %s between its units %d and %d" % (path, name, joint, index, index + 1))
        ends = (chain[1][0], chain[count][1])
        for end in ends:
            if end not in PORTS:
                raise GeneratorError("%s: %s ends on %s, which is not a port" % (path, name, end))
        resistors[name] = {"units": count, "ends": ends}
    width, length = sizes.pop()
    return ports, resistors, width, length


# Pattern

def grid_candidates(total):
    """Odd row counts with the least odd column count that holds the units."""
    for rows in range(1, total + 1, 2):
        columns = -(-total // rows)
        columns += 1 - columns % 2
        yield rows, columns
        if columns == 1:
            break


def snake(index, columns):
    """Row and column of a position in the pattern, which runs back and forth along the rows."""
    row, offset = divmod(index, columns)
    return row, offset if row % 2 == 0 else columns - 1 - offset


def odd_counts(counts):
    """The resistor with an odd unit count, which takes the centre, refusing two or more."""
    odd = [name for name in RESISTORS if counts[name] % 2]
    if len(odd) > 1:
        raise GeneratorError("%s have odd unit counts (%s), but only one unit stands on the array's centre, so no "
                             "grid of rows puts all their centroids on it"
                             % (" and ".join(odd), ", ".join("%d" % counts[name] for name in odd)))
    return odd


def pattern(counts, rows, columns):
    """Resistor of every position in snake order, mirrored through the centre.

    Positions i and N-1-i are mirror images through the array's centre when the row count is odd, so a
    sequence that reads the same from both ends puts every resistor's centroid on the centre.
    """
    size = rows * columns
    total = sum(counts.values())
    odd = odd_counts(counts)
    half = (size - 1) // 2
    fill = size - total
    fill_half = fill // 2
    if fill_half >= columns:
        raise GeneratorError("%d spare positions do not fit in the first row of %d" % (fill_half, columns))
    centre = odd[0] if odd else FILL

    # Split every resistor but the largest into two-unit segments and spread them evenly over the half
    largest = max(RESISTORS, key=lambda name: (counts[name], -RESISTORS.index(name)))
    free = half - fill_half
    segments = []
    for name in RESISTORS:
        if name == largest:
            continue
        share = counts[name] // 2
        lengths = [2] * (share // 2) + [1] * (share % 2)
        for position, length in enumerate(lengths):
            target = (position + 0.5) * free / len(lengths) - length / 2.0
            segments.append((target, RESISTORS.index(name), name, length))
    segments.sort()

    # Place the segments in order, never across a row's end
    first_half = [largest] * free
    cursor = 0
    for target, _, name, length in segments:
        start = max(cursor, int(math.floor(target + 0.5)))
        if length == 2 and (fill_half + start) // columns != (fill_half + start + 1) // columns:
            start += 1
        if start + length > free:
            raise GeneratorError("the segments of %s do not fit in %d rows of %d units" % (name, rows, columns))
        for position in range(start, start + length):
            first_half[position] = name
        cursor = start + length

    sequence = [FILL] * fill_half + first_half
    return sequence + [centre] + sequence[::-1]


def grid_of(sequence, rows, columns):
    grid = {}
    for index, name in enumerate(sequence):
        grid[snake(index, columns)] = name
    return grid


def runs_of(grid, rows, columns):
    """Runs of adjacent units of one resistor within a row, in snake order, each as a list of columns."""
    runs = {name: [] for name in RESISTORS}
    for row in range(rows):
        order = range(columns) if row % 2 == 0 else range(columns - 1, -1, -1)
        current = None
        for column in order:
            name = grid[(row, column)]
            if current and current["name"] == name:
                current["columns"].append(column)
                continue
            current = {"name": name, "row": row, "columns": [column]} if name != FILL else None
            if current:
                runs[name].append(current)
    return runs


def channel(row, side):
    """Channel of a head: channel r lies above row r, channel -1 below row 0."""
    return row if side == TOP else row - 1


def end_side(run, start):
    return start ^ (len(run["columns"]) % 2)


def choose_sides(chain, rows, load):
    """Start side of every run, so that as many joints as possible stay in one channel, and in the channel
    that the other resistors use least."""
    def port_cost(row, side):
        return 1e-3 * (rows - 1 - channel(row, side))

    costs = [port_cost(chain[0]["row"], side) for side in (BOTTOM, TOP)]
    choices = []
    for previous, run in zip(chain, chain[1:]):
        step_costs = []
        step_choices = []
        for side in (BOTTOM, TOP):
            options = []
            for before in (BOTTOM, TOP):
                joint = channel(previous["row"], end_side(previous, before))
                here = channel(run["row"], side)
                cost = 1e-2 * load.get(here, 0) if joint == here else 1 + 1e-2 * abs(joint - here)
                options.append((costs[before] + cost, before))
            best = min(options)
            step_costs.append(best[0])
            step_choices.append(best[1])
        costs = step_costs
        choices.append(step_choices)
    last = chain[-1]
    final = min((costs[side] + port_cost(last["row"], end_side(last, side)), side) for side in (BOTTOM, TOP))[1]
    sides = [final]
    for step in reversed(choices):
        sides.append(step[sides[-1]])
    sides.reverse()
    for run, side in zip(chain, sides):
        run["start"] = side
        run["end"] = end_side(run, side)


def joint_load(chain):
    """Joints of a chain that stay in one channel, counted by channel."""
    load = {}
    for previous, run in zip(chain, chain[1:]):
        joint = channel(previous["row"], previous["end"])
        if joint == channel(run["row"], run["start"]):
            load[joint] = load.get(joint, 0) + 1
    return load


def balance_sides(runs, rows):
    """Choose the sides of every resistor against the load of the others, in three sweeps."""
    loads = {name: {} for name in RESISTORS}
    for sweep in range(3):
        for name in RESISTORS:
            others = {}
            for other in RESISTORS:
                if other != name:
                    for number, count in loads[other].items():
                        others[number] = others.get(number, 0) + count
            choose_sides(runs[name], rows, others)
            loads[name] = joint_load(runs[name])


# Routing

class Unit:
    """Geometry of the rppd PCell as drawn, relative to its origin."""

    def __init__(self, cell, layout):
        def boxes(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return []
            return sorted(pya.Region(cell.begin_shapes_rec(index)).merged().each(), key=lambda polygon: polygon.bbox().bottom)

        body = boxes(POLYRES)
        heads = boxes(LAYERS["Metal1"])
        if len(body) != 1 or len(heads) != 2:
            raise GeneratorError("the rppd PCell has %d bodies and %d heads, not one and two" % (len(body), len(heads)))
        dbu = layout.dbu
        self.body = body[0].bbox().to_dtype(dbu)
        self.heads = [polygon.bbox().to_dtype(dbu) for polygon in heads]
        outline = cell.dbbox()
        self.left, self.right = outline.left, outline.right
        self.bottom, self.top = outline.bottom, outline.top
        salblock = pya.Region(cell.begin_shapes_rec(layout.layer(*SALBLOCK))).bbox().to_dtype(dbu)
        self.pitch = round(salblock.width() + SALBLOCK_SPACE, 3)
        self.height = self.top - self.bottom
        if self.heads[0].width() < 2 * STUB_INSET + STUB + 0.18:
            raise GeneratorError("a head of %.3f um is too narrow for two stubs" % self.heads[0].width())

    def stub_x(self, side):
        """Stubs of top heads stand at the left of the head and those of bottom heads at the right, so that the
        two stubs of one column never meet in the channel between two rows."""
        head = self.heads[side]
        return head.left + STUB_INSET if side == TOP else head.right - STUB_INSET


def route(runs, ends, rows, columns, unit):
    """Nets with their pins, trunk columns and channel tracks."""
    nets = {}

    def pin(net, run, position, side):
        column = run["columns"][position]
        nets.setdefault(net, []).append({"x": column * unit.pitch + unit.stub_x(side), "row": run["row"],
                                         "column": column, "side": side, "channel": channel(run["row"], side)})

    # Collect the pins of the joints and the ports
    balance_sides(runs, rows)
    for name in RESISTORS:
        chain = runs[name]
        first, last = ends[name]
        pin(first, chain[0], 0, chain[0]["start"])
        for index, (previous, run) in enumerate(zip(chain, chain[1:])):
            joint = "%s.%d" % (name, index + 1)
            pin(joint, previous, -1, previous["end"])
            pin(joint, run, 0, run["start"])
        pin(last, chain[-1], -1, chain[-1]["end"])

    # Give every port, and every joint that spans channels, a Metal3 trunk
    left = -unit.pitch
    right = columns * unit.pitch + unit.right
    slots = [round(left + index * TRUNK_PITCH, 3) for index in range(int((right - left) / TRUNK_PITCH) + 1)]
    taken = {slot: [] for slot in slots}
    trunks = {}
    order = sorted(nets, key=lambda net: (net not in PORTS, -len({p["channel"] for p in nets[net]}), net))
    for net in order:
        pins = nets[net]
        low = min(p["channel"] for p in pins)
        high = rows if net in PORTS else max(p["channel"] for p in pins)
        if low == high:
            continue
        wanted = sorted(p["x"] for p in pins)[len(pins) // 2]
        port_slots = [trunks[port]["x"] for port in PORTS if port in trunks]
        for slot in sorted(slots, key=lambda slot: (abs(slot - wanted), slot)):
            if net in PORTS and any(abs(slot - other) < PORT_SPACE for other in port_slots):
                continue
            if all(high < begin or low > end for begin, end in taken[slot]):
                taken[slot].append((low, high))
                trunks[net] = {"x": slot, "low": low, "high": high}
                break
        else:
            raise GeneratorError("no free Metal3 column for net %s" % net)

    # Give every net one track in each channel that it touches
    spans = {}
    for net, pins in nets.items():
        for number in sorted({p["channel"] for p in pins}):
            xs = [p["x"] for p in pins if p["channel"] == number]
            if net in trunks:
                xs.append(trunks[net]["x"])
            low, high = min(xs), max(xs)
            if high - low < SHORTEST_TRACK:
                middle = (low + high) / 2.0
                low, high = middle - SHORTEST_TRACK / 2, middle + SHORTEST_TRACK / 2
            spans.setdefault(number, []).append((low, high, net))
    tracks = {}
    counts = {}
    for number, intervals in spans.items():
        ends = []
        for low, high, net in sorted(intervals):
            for position, end in enumerate(ends):
                if low - end >= TRACK + TRACK_SPACE:
                    ends[position] = high
                    break
            else:
                position = len(ends)
                ends.append(high)
            tracks[(number, net)] = (position, low, high)
        counts[number] = len(ends)
    return nets, trunks, tracks, counts


# Whole plan

def plan_grid(counts, ends, rows, columns, unit):
    sequence = pattern(counts, rows, columns)
    grid = grid_of(sequence, rows, columns)
    runs = runs_of(grid, rows, columns)
    nets, trunks, tracks, track_counts = route(runs, ends, rows, columns, unit)
    geometry = Geometry(rows, columns, unit, track_counts)
    return {"rows": rows, "columns": columns, "sequence": sequence, "grid": grid, "runs": runs, "nets": nets,
            "trunks": trunks, "tracks": tracks, "geometry": geometry}


class Geometry:
    """Row places, channel tracks and the outline.

    A channel is as high as the fuller of itself and its mirror through the centre, so that the rows stand
    where the pattern's symmetry puts them.
    """

    def __init__(self, rows, columns, unit, track_counts):
        self.rows = rows
        self.columns = columns
        self.unit = unit
        self.tracks = {number: max(track_counts.get(number, 0), track_counts.get(rows - 2 - number, 0))
                       for number in range(-1, rows)}
        self.heights = {number: 2 * CHANNEL_MARGIN + count * TRACK_PITCH for number, count in self.tracks.items()}
        self.rows_y = [0.0]
        for number in range(rows - 1):
            self.rows_y.append(self.rows_y[-1] + unit.height + self.heights[number])

    def row_y(self, row):
        return self.rows_y[row]

    def column_x(self, column):
        return column * self.unit.pitch

    def track_y(self, number, position):
        if number == -1:
            low = self.unit.bottom - self.heights[-1]
        else:
            low = self.row_y(number) + self.unit.top
        return low + CHANNEL_MARGIN + (position + 0.5) * TRACK_PITCH

    def ring(self):
        left = self.column_x(-1) + self.unit.left - RING_GAP - RING
        right = self.column_x(self.columns) + self.unit.right + RING_GAP + RING
        bottom = self.unit.bottom - self.heights[-1] - RING_GAP - RING
        top = self.row_y(self.rows - 1) + self.unit.top + self.heights[self.rows - 1] + RING_GAP + RING
        return left, bottom, right, top

    def outline(self):
        left, bottom, right, top = self.ring()
        return pya.DBox(left - PSD_OVERHANG, bottom - PSD_OVERHANG, right + PSD_OVERHANG, top + TOP_MARGIN)

    def centre(self):
        return (self.column_x(self.columns - 1) + self.unit.body.left + self.unit.body.right) / 2.0, \
               (self.row_y(self.rows - 1) + self.unit.body.bottom + self.unit.body.top) / 2.0


def choose(counts, ends, unit):
    """Plan of the grid whose outline has the shortest long side, then the least area."""
    total = sum(counts.values())
    odd_counts(counts)
    best = None
    reasons = []
    for rows, columns in grid_candidates(total):
        try:
            plan = plan_grid(counts, ends, rows, columns, unit)
        except GeneratorError as error:
            reasons.append("%d x %d: %s" % (rows, columns, error))
            continue
        box = plan["geometry"].outline()
        width, height = round(box.width() * 1000), round(box.height() * 1000)
        key = (max(width, height), width * height, rows)
        if best is None or key < best[0]:
            best = (key, plan)
    if best is None:
        raise GeneratorError("the unit counts fit no grid: %s" % "; ".join(reasons))
    return best[1]


# Drawing

def draw_plan(plan, unit_cell, unit, layout, top):
    rows, columns = plan["rows"], plan["columns"]
    geometry = plan["geometry"]
    draw = Drawing(layout, top, LAYERS, "Metal3", TRUNK)

    def head_box(row, column, side):
        head = unit.heads[side]
        x, y = geometry.column_x(column), geometry.row_y(row)
        return x + head.left, y + head.bottom, x + head.right, y + head.top

    def strap(row, first, second, side):
        low = min(first, second)
        left = head_box(row, low, side)
        right = head_box(row, low + 1, side)
        draw.box("Metal1", left[0], left[1], right[2], left[3])

    # Place every unit, dummies at both ends of each row
    for row in range(rows):
        for column in range(-1, columns + 1):
            top.insert(pya.DCellInstArray(unit_cell.cell_index(), pya.DTrans(geometry.column_x(column), geometry.row_y(row))))

    # Join the units of each run at alternating ends
    for name in RESISTORS:
        for run in plan["runs"][name]:
            side = run["start"]
            for first, second in zip(run["columns"], run["columns"][1:]):
                side = 1 - side
                strap(run["row"], first, second, side)

    # Tie the spare units to their neighbour towards the row's end, and the dummies to the ring
    ring_left, ring_bottom, ring_right, ring_top = geometry.ring()
    grid = plan["grid"]
    for row in range(rows):
        for column in range(columns):
            if grid[(row, column)] == FILL:
                neighbour = column - 1 if column < columns // 2 else column + 1
                for side in (BOTTOM, TOP):
                    strap(row, column, neighbour, side)
        for side in (BOTTOM, TOP):
            left = head_box(row, -1, side)
            draw.box("Metal1", ring_left + RING / 2, left[1], left[2], left[3])
            right = head_box(row, columns, side)
            draw.box("Metal1", right[0], right[1], ring_right - RING / 2, right[3])

    # Draw the tracks with their stubs and vias
    track_y = {}
    for (number, net), (position, low, high) in plan["tracks"].items():
        y = geometry.track_y(number, position)
        track_y[(number, net)] = y
        draw.box("Metal2", low - TRACK / 2, y - TRACK / 2, high + TRACK / 2, y + TRACK / 2)
    for net, pins in plan["nets"].items():
        for pin in pins:
            y = track_y[(pin["channel"], net)]
            head = head_box(pin["row"], pin["column"], pin["side"])
            if pin["side"] == TOP:
                draw.box("Metal1", pin["x"] - STUB / 2, head[1], pin["x"] + STUB / 2, y + STUB / 2)
            else:
                draw.box("Metal1", pin["x"] - STUB / 2, y - STUB / 2, pin["x"] + STUB / 2, head[3])
            draw.square("Via1", pin["x"], y, VIA)

    # Draw the trunks, each port's up to its label above the ring
    cell_top = ring_top + TOP_MARGIN
    for net, trunk in plan["trunks"].items():
        joined = [track_y[key] for key in track_y if key[1] == net]
        for y in joined:
            draw.square("Via2", trunk["x"], y, VIA)
        high = cell_top if net in PORTS else max(joined) + STUB / 2
        draw.box("Metal3", trunk["x"] - TRUNK / 2, min(joined) - TRUNK / 2, trunk["x"] + TRUNK / 2, high)
        if net in PORTS:
            draw.label(net, trunk["x"], cell_top - TRUNK / 2)

    # Tie the ground trunk to the ring where it crosses it
    ground = plan["trunks"][GROUND]["x"]
    y = ring_top - RING / 2
    draw.square("Via1", ground, y, VIA)
    draw.box("Metal2", ground - STUB / 2, y - SHORTEST_TRACK / 2 - STUB / 2, ground + STUB / 2, y + SHORTEST_TRACK / 2 + STUB / 2)
    draw.square("Via2", ground, y, VIA)

    draw_ring(draw, ring_left, ring_bottom, ring_right, ring_top, RING, PSD_OVERHANG)


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def unit_cell_of(layout, width, length):
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise GeneratorError("the kit's PCell library SG13_dev is not loaded (set KLAYOUT_PATH to the kit's klayout folder)")
    cell = layout.create_cell("rppd", "SG13_dev", {"w": "%gu" % (width / 1000.0), "l": "%gu" % (length / 1000.0), "b": 0})
    if cell is None:
        raise GeneratorError("the PCell rppd of SG13_dev could not be made")
    return cell


def build(netlist, gds_path):
    ports, resistors, width, length = read_netlist(netlist)
    layout = new_layout()
    top = layout.create_cell("res_array")
    unit_cell = unit_cell_of(layout, width, length)
    unit = Unit(unit_cell, layout)
    counts = {name: resistors[name]["units"] for name in RESISTORS}
    ends = {name: resistors[name]["ends"] for name in RESISTORS}
    plan = choose(counts, ends, unit)
    draw_plan(plan, unit_cell, unit, layout, top)
    try:
        layout.write(gds_path)
    except RuntimeError as error:
        raise GeneratorError("%s: cannot write the layout (%s)" % (gds_path, error))
    return plan, top.dbbox(), width, length


# Placement summary

def centroid(plan, name):
    """Offset of a resistor's centroid from the array's centre, and the rms distance of its units from it."""
    geometry = plan["geometry"]
    unit = geometry.unit
    centre_x, centre_y = geometry.centre()
    points = [(geometry.column_x(column) + (unit.body.left + unit.body.right) / 2.0 - centre_x,
               geometry.row_y(row) + (unit.body.bottom + unit.body.top) / 2.0 - centre_y)
              for (row, column), label in plan["grid"].items() if label == name]
    count = len(points)
    offset_x = sum(x for x, y in points) / count
    offset_y = sum(y for x, y in points) / count
    spread_x = math.sqrt(sum(x * x for x, y in points) / count)
    spread_y = math.sqrt(sum(y * y for x, y in points) / count)
    return count, offset_x, offset_y, spread_x, spread_y


def pattern_rows(plan):
    """Letters of every row, top row first, with the row-end dummies."""
    letters = dict(LETTERS, **{FILL: DUMMY})
    lines = []
    for row in range(plan["rows"] - 1, -1, -1):
        line = DUMMY + "".join(letters[plan["grid"][(row, column)]] for column in range(plan["columns"])) + DUMMY
        lines.append(("row_%d" % row, line))
    return lines


def summary(plan, box):
    rows, columns = plan["rows"], plan["columns"]
    spare = sum(1 for label in plan["grid"].values() if label == FILL)
    values = [("rows", rows), ("columns", columns + 2), ("units", rows * columns - spare), ("dummies", 2 * rows + spare),
              ("unit_pitch_x_um", "%.3f" % plan["geometry"].unit.pitch),
              ("channel_tracks", " ".join("%d" % plan["geometry"].tracks[number] for number in range(-1, rows))),
              ("width_um", "%.3f" % box.width()), ("height_um", "%.3f" % box.height()),
              ("area_um2", "%.2f" % (box.width() * box.height()))]
    for name in RESISTORS:
        count, offset_x, offset_y, spread_x, spread_y = centroid(plan, name)
        key = name.lower()
        values += [("%s_units" % key, count), ("%s_offset_x_um" % key, "%.3f" % (offset_x + 0.0)),
                   ("%s_offset_y_um" % key, "%.3f" % (offset_y + 0.0)), ("%s_spread_x_um" % key, "%.3f" % spread_x),
                   ("%s_spread_y_um" % key, "%.3f" % spread_y)]
    values += pattern_rows(plan)
    return ["%s = %s" % pair for pair in values]


def summary_path(gds_path):
    stem = gds_path[:-4] if gds_path.endswith(".gds") else gds_path
    return stem + ".place.txt"


def main():
    arguments = globals()
    for name in ("netlist", "gds"):
        if name not in arguments:
            fail("missing -rd %s=PATH" % name)
    try:
        plan, box, width, length = build(arguments["netlist"], arguments["gds"])
    except GeneratorError as error:
        fail(str(error))

    # Write the summary beside the layout and print it
    lines = summary(plan, box)
    path = summary_path(arguments["gds"])
    header = "# res_array placement, generated by layout/res_array.py from %s" % arguments["netlist"]
    try:
        with open(path, "w") as handle:
            handle.write("\n".join([header] + lines) + "\n")
    except OSError as error:
        fail("%s: cannot write the placement summary (%s)" % (path, error.strerror))
    for line in lines:
        print(line)
    print("res_array.py: wrote %s and %s, %d rows of %d units of %g x %g um"
          % (arguments["gds"], path, plan["rows"], plan["columns"] + 2, width / 1000.0, length / 1000.0))


if __name__ == "__main__":
    main()
