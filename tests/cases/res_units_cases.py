# Resistor-unit test cases

import os
import sys

import klayout.db as db

CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

# Row geometry in um, from the rppd unit of w 1u and l 10.4u at the origin
PITCH = 1.82
UNIT_WIDTH = 1.0
HEAD_LEFT = 0.02
HEAD_RIGHT = 0.98
HEAD_CENTER = 0.5
BOTTOM_HEAD = (-0.43, -0.13)
TOP_HEAD = (10.53, 10.83)
BOTTOM_RAIL = (-1.1, -0.8)
TOP_RAIL = (11.2, 11.5)
BAR_OFFSET = (0.4, 0.7)
STUB_HALF = 0.15
VIA_SIZE = 0.19
PAD_SIZE = 0.4
PIN_SIZE = 0.2

UNIT = {"w": "1u", "l": "10.4u"}
HEALTHY = [("RA", 3), ("RB", 2)]
PORTS = ["P", "Q", "VSS"]


def fail(message):
    print(f"res_units_cases: {message}", file=sys.stderr, flush=True)
    sys.exit(2)


class Row:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.units = {}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(left, right), min(bottom, top),
                    max(left, right), max(bottom, top)))

    def square(self, layer, x, y, size):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def unit(self, position, size=None, open_head=False):
        parameters = dict(UNIT, b=0, **(size or {}))
        key = (parameters["w"], parameters["l"], open_head)
        if key not in self.units:
            self.units[key] = self.unit_cell(parameters, open_head)
        place = db.DTrans(db.DVector(position * PITCH, 0))
        self.cell.insert(db.DCellInstArray(self.units[key].cell_index(), place))

    def unit_cell(self, parameters, open_head):
        device = self.layout.create_cell("rppd", "SG13_dev", parameters)
        if device is None:
            fail("PCell rppd from library SG13_dev is not available, "
                 "check KLAYOUT_PATH")
        if not open_head:
            return device

        # Copy the unit without the Cont of its bottom head
        plain = self.layout.create_cell("rppd_open")
        plain.copy_shapes(device)
        contacts = plain.shapes(self.layout.layer(*CONT))
        for shape in list(contacts.each()):
            if shape.dbbox().top < 0:
                contacts.erase(shape)
        return plain

    def head(self, position, end):
        x = position * PITCH
        low, high = BOTTOM_HEAD if end == "bottom" else TOP_HEAD
        return x, low, high

    def strap(self, first, second, end):
        x, low, high = self.head(first, end)
        self.box(METAL1, x + HEAD_LEFT, low, second * PITCH + HEAD_RIGHT, high)

    def stub(self, position, end):
        x, low, high = self.head(position, end)
        center = x + HEAD_CENTER
        rail = BOTTOM_RAIL if end == "bottom" else TOP_RAIL
        self.box(METAL1, center - STUB_HALF, (low + high) / 2,
                 center + STUB_HALF, sum(rail) / 2)

    def label(self, name, x, y):
        self.square(VIA1, x, y, VIA_SIZE)
        self.square(METAL2, x, y, PAD_SIZE)
        self.square(VIA2, x, y, VIA_SIZE)
        self.square(METAL3, x, y, PAD_SIZE)
        self.square(METAL3_PIN, x, y, PIN_SIZE)
        self.cell.shapes(self.layout.layer(*METAL3_TEXT)).insert(
            db.DText(name, db.DTrans(x, y)))

    def head_label(self, name, position, end):
        x, low, high = self.head(position, end)
        self.label(name, x + HEAD_CENTER, (low + high) / 2)

    def frame(self, last, labelled):
        # Tie both heads of each row-end dummy into a VSS ring
        left = -BAR_OFFSET[1]
        right = last * PITCH + UNIT_WIDTH + BAR_OFFSET[1]
        middle = (BOTTOM_RAIL[0] + TOP_RAIL[1]) / 2
        self.box(METAL1, left, BOTTOM_RAIL[0], -BAR_OFFSET[0], TOP_RAIL[1])
        self.box(METAL1, last * PITCH + UNIT_WIDTH + BAR_OFFSET[0],
                 BOTTOM_RAIL[0], right, TOP_RAIL[1])
        self.box(METAL1, left, BOTTOM_RAIL[0], right, BOTTOM_RAIL[1])
        self.box(METAL1, left, TOP_RAIL[0], right, TOP_RAIL[1])
        for low, high in (BOTTOM_HEAD, TOP_HEAD):
            self.box(METAL1, left, low, HEAD_RIGHT, high)
            self.box(METAL1, last * PITCH + HEAD_LEFT, low, right, high)
        if labelled:
            self.label("VSS", -sum(BAR_OFFSET) / 2, middle)


def build(name, chains=HEALTHY, sizes=None, open_head=None, bridge=None,
          missing=()):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    row = Row(layout, top)
    sizes = sizes or {}

    # Place the dummies and the serpentine between them
    count = sum(units for _, units in chains)
    last = count + 1
    row.unit(0)
    row.unit(last)
    for index in range(count):
        row.unit(index + 1, sizes.get(index), open_head == index)
    row.frame(last, "VSS" not in missing)

    # Strap each unit to the next at alternating ends
    def finish(index):
        return "top" if index % 2 == 0 else "bottom"

    for index in range(count - 1):
        row.strap(index + 1, index + 2, finish(index))

    # Label the chain ends, the last one through a stub into the ring
    if PORTS[0] not in missing:
        row.head_label(PORTS[0], 1, "bottom")
    done = 0
    for port, (_, units) in zip(PORTS[1:], chains):
        done += units
        if done == count:
            row.stub(done, finish(done - 1))
        elif port not in missing:
            row.head_label(port, done, finish(done - 1))

    # Join two inner nets on Metal2
    if bridge:
        first, second = bridge
        end = finish(first)
        if finish(second) != end:
            fail(f"case {name}: bridge ends are not on one side")
        points = [row.head(index + 1, end) for index in bridge]
        y = (points[0][1] + points[0][2]) / 2
        for x, _, _ in points:
            row.square(VIA1, x + HEAD_CENTER, y, VIA_SIZE)
        row.box(METAL2, points[0][0] + HEAD_CENTER - PAD_SIZE / 2, y - PAD_SIZE / 2,
                points[1][0] + HEAD_CENTER + PAD_SIZE / 2, y + PAD_SIZE / 2)

    path = os.path.join(out, f"{name}.gds")
    layout.write(path)
    print(f"res_units_cases: wrote {path} ({count} units, chains "
          f"{', '.join(f'{resistor} {units}' for resistor, units in chains)})",
          flush=True)


def build_empty(name):
    layout = db.Layout()
    top = layout.create_cell(name)
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 2, 2))
    path = os.path.join(out, f"{name}.gds")
    layout.write(path)
    print(f"res_units_cases: wrote {path} (no units)", flush=True)


try:
    out
except NameError:
    fail("output folder missing, run with -rd out=DIR")
os.makedirs(out, exist_ok=True)

build("res_units_healthy")
build("res_units_short", chains=[("RA", 2), ("RB", 2)])
build("res_units_extra", chains=[("RA", 4), ("RB", 2)])
build("res_units_long", sizes={1: {"l": "10.42u"}})
build("res_units_wide", sizes={1: {"w": "1.02u"}})
build("res_units_bridge", bridge=(1, 3))
build("res_units_unlabelled", missing=("P",))
build("res_units_open_head", open_head=1)
build_empty("res_units_empty")
