# Guard-ring test cases

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

# Ring geometry in nm, on the 5 nm grid
DEVICE_PITCH = 12000
CLEARANCE = 1500
RING_WIDTH = 500
PSD_OVERLAP = 30
METAL1_INSET = 50
CONTACT_SIZE = 160
CONTACT_PITCH = 360
NWELL_OVERLAP = 500
GAP_LENGTH = 1000
GRID = 5


def fail(message):
    print(f"guard_ring_cases: {message}", file=sys.stderr, flush=True)
    sys.exit(2)


def snap(value):
    return int(round(value / GRID)) * GRID


def contact_run(start, stop, fixed, horizontal):
    length = stop - start
    count = length // CONTACT_PITCH + 1
    offset = snap((length - (count - 1) * CONTACT_PITCH) / 2)
    half = CONTACT_SIZE // 2
    boxes = []
    for step in range(count):
        along = start + offset + step * CONTACT_PITCH
        x, y = (along, fixed) if horizontal else (fixed, along)
        boxes.append(db.Box(x - half, y - half, x + half, y + half))
    return boxes


def ring_contacts(centerline):
    left, bottom, right, top = (centerline.left, centerline.bottom,
                                centerline.right, centerline.top)
    boxes = contact_run(left, right, bottom, True)
    boxes += contact_run(left, right, top, True)
    # Start the side runs one pitch in, clear of the corner contacts
    boxes += contact_run(bottom + CONTACT_PITCH, top - CONTACT_PITCH, left, False)
    boxes += contact_run(bottom + CONTACT_PITCH, top - CONTACT_PITCH, right, False)
    return db.Region(boxes)


def draw_ring(layout, cell, around, contacted=True, metal=True, cut=False,
              nwell=False):
    inner = around.enlarged(CLEARANCE, CLEARANCE)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    half = RING_WIDTH // 2
    centerline = inner.enlarged(half, half)

    activ = db.Region(outer) - db.Region(inner)
    psd = (db.Region(outer.enlarged(PSD_OVERLAP, PSD_OVERLAP))
           - db.Region(inner.enlarged(-PSD_OVERLAP, -PSD_OVERLAP)))
    metal1 = activ.sized(-METAL1_INSET)
    contacts = ring_contacts(centerline)

    # Cut the right-hand edge through every ring layer
    if cut:
        middle = centerline.center().y
        gap = db.Box(inner.right - PSD_OVERLAP - 100, middle - GAP_LENGTH // 2,
                     outer.right + PSD_OVERLAP + 100, middle + GAP_LENGTH // 2)
        activ -= db.Region(gap)
        psd -= db.Region(gap.enlarged(0, -PSD_OVERLAP))
        metal1 -= db.Region(gap)
        contacts = contacts.not_interacting(db.Region(gap))

    shapes = [(ACTIV, activ), (PSD, psd)]
    if contacted:
        shapes.append((CONT, contacts))
    if contacted and metal:
        shapes.append((METAL1, metal1))
    if nwell:
        band = (db.Region(outer.enlarged(NWELL_OVERLAP, NWELL_OVERLAP))
                - db.Region(inner.enlarged(-NWELL_OVERLAP, -NWELL_OVERLAP)))
        shapes.append((NWELL, band))
    for layer, region in shapes:
        cell.shapes(layout.layer(*layer)).insert(region)


def build(name, devices=2, ring="all", **ring_options):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)

    # Place the npn13G2 devices in a row
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
    if device is None:
        fail("PCell npn13G2 from library SG13_dev is not available, "
             "check KLAYOUT_PATH")
    for index in range(devices):
        top.insert(db.CellInstArray(device.cell_index(),
                                    db.Trans(index * DEVICE_PITCH, 0)))

    # Enclose all devices, the first one, or an empty frame
    frame = device.bbox()
    if ring == "all" and devices:
        frame = top.bbox()
    if ring is not None:
        draw_ring(layout, top, frame, **ring_options)

    # Drop the unplaced PCell so the file has one top cell
    if not devices:
        layout.delete_cell(device.cell_index())

    path = os.path.join(out, f"{name}.gds")
    layout.write(path)
    print(f"guard_ring_cases: wrote {path}", flush=True)


try:
    out
except NameError:
    fail("output folder missing, run with -rd out=DIR")
os.makedirs(out, exist_ok=True)

build("ring_closed")
build("no_ring", ring=None)
build("ring_cut", cut=True)
build("ring_uncontacted", contacted=False)
build("ring_no_metal", metal=False)
build("ring_one_device", ring="first")
build("ring_in_nwell", nwell=True)
build("ring_no_device", devices=0)
