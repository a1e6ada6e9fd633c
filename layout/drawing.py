# Layout drawing helpers

import pya


class Drawing:
    def __init__(self, layout, cell, layers, metal, pin):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in layers.items()}
        self.metal = metal
        self.pin = pin

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index[layer]).insert(pya.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        half = size / 2.0
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, name, x, y):
        self.square(self.metal + ".pin", x, y, self.pin)
        self.cell.shapes(self.index[self.metal + ".text"]).insert(pya.DText(name, pya.DTrans(x, y)))
