# switch_pair test layout

import os
import sys

import pya

# Find the shared drawing helpers beside the generators
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
from drawing import Drawing

LAYERS = {
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
}

# Devices as in switch_pair.spice
SWITCH = {"w": "2u", "l": "0.45u", "ng": "2"}
OTHER = {"w": "1u", "l": "0.45u", "ng": "1"}

# Placement and wiring in um
OTHER_X = 3.0
WIRE = 0.16
PAD = 0.36
STRAP = 0.4
GATE_X = -0.8
SOURCE_Y = -1.2
TAP_Y = -3.0
DRAIN_Y = 3.0
PIN = 0.16

# Run the drain of MS this far to its label, so that its rc pieces are joined by a real wire resistance
DRAIN_LENGTH = 60.0


class GeneratorError(Exception):
    pass


def fail(message):
    sys.stderr.write("switch_pair.py: %s\n" % message)
    sys.exit(1)


def pcell(layout, name, parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise GeneratorError("the PCell %s of SG13_dev could not be made" % name)
    return cell


def boxes(layout, cell, layer, x):
    """Boxes of one drawing layer of a PCell, moved by x and sorted left to right."""
    index = layout.find_layer(*LAYERS[layer])
    found = [shape.dbox.moved(x, 0) for shape in cell.shapes(index).each() if shape.is_box()]
    return sorted(found, key=lambda box: box.left)


def build(gds_path):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("switch_pair")
    draw = Drawing(layout, top, LAYERS, "Metal1", PIN)

    if pya.Library.library_by_name("SG13_dev") is None:
        raise GeneratorError("the kit's PCell library SG13_dev is not loaded (set KLAYOUT_PATH to the kit's klayout folder)")

    # Place MS and MN side by side
    switch = pcell(layout, "nmosHV", SWITCH)
    other = pcell(layout, "nmosHV", OTHER)
    tap = pcell(layout, "ptap1", {"w": "0.78u", "l": "0.78u"})
    top.insert(pya.DCellInstArray(switch.cell_index(), pya.DTrans(0, 0)))
    top.insert(pya.DCellInstArray(other.cell_index(), pya.DTrans(OTHER_X, 0)))
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(0, TAP_Y)))

    # Find the contact columns and gate fingers
    switch_columns = boxes(layout, switch, "Metal1", 0)
    other_columns = boxes(layout, other, "Metal1", OTHER_X)
    gates = boxes(layout, switch, "GatPoly", 0) + boxes(layout, other, "GatPoly", OTHER_X)
    if len(switch_columns) != 3 or len(other_columns) != 2 or len(gates) != 3:
        raise GeneratorError("the nmosHV PCells do not have the contact columns and fingers expected")
    source_left, drain, source_right = switch_columns
    other_source, other_drain = other_columns

    # Join the gate fingers above the devices
    strap_bottom = gates[0].top
    strap_top = strap_bottom + STRAP
    draw.box("GatPoly", GATE_X - STRAP / 2, strap_bottom, gates[-1].right, strap_top)
    gate_y = (strap_bottom + strap_top) / 2
    draw.square("Cont", GATE_X, gate_y, 0.16)
    draw.square("Metal1", GATE_X, gate_y, PAD)
    draw.label("G", GATE_X, gate_y)

    # Run both sources of MS and the source of MN to one bus below
    for column in (source_left, source_right, other_source):
        draw.box("Metal1", column.left, SOURCE_Y, column.right, column.bottom)
    draw.box("Metal1", source_left.left, SOURCE_Y - WIRE, other_source.right, SOURCE_Y)
    draw.label("S", other_source.center().x, SOURCE_Y - WIRE / 2)

    # Take the drains up, MS on its long wire
    drain_top = drain.top + DRAIN_LENGTH
    draw.box("Metal1", drain.left, drain.top, drain.right, drain_top)
    draw.label("D", drain.center().x, drain_top - WIRE / 2)
    draw.box("Metal1", other_drain.left, other_drain.top, other_drain.right, DRAIN_Y)
    draw.label("D2", other_drain.center().x, DRAIN_Y - WIRE / 2)

    # Label the tap as VSS
    tap_metal = boxes(layout, tap, "Metal1", 0)[0].moved(0, TAP_Y)
    draw.label("VSS", tap_metal.center().x, tap_metal.center().y)

    try:
        layout.write(gds_path)
    except RuntimeError as error:
        raise GeneratorError("%s: cannot write the layout (%s)" % (gds_path, error))


def main():
    arguments = globals()
    if "gds" not in arguments:
        fail("missing -rd gds=PATH")
    try:
        build(arguments["gds"])
    except GeneratorError as error:
        fail(str(error))
    print("switch_pair.py: wrote %s" % arguments["gds"])


main()
