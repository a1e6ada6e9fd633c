# Layout drawing helpers

import pya

# Layers that the generators draw on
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


def draw_ring(draw, left, bottom, right, top, width, psd_overhang):
    """Contacted p+ substrate ring on Activ, pSD and Metal1, with the given outer edges."""
    inner = (left + width, bottom + width, right - width, top - width)
    for layer, grow in (("Activ", 0.0), ("pSD", psd_overhang), ("Metal1", 0.0)):
        region = pya.Region(pya.Box(pya.DBox(left - grow, bottom - grow, right + grow, top + grow).to_itype(0.001)))
        region -= pya.Region(pya.Box(pya.DBox(inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow).to_itype(0.001)))
        draw.cell.shapes(draw.index[layer]).insert(region)

    # Contacts along the centre line of each side
    centre = width / 2
    pitch = 0.4
    for x0, x1, y in ((left + centre, right - centre, bottom + centre), (left + centre, right - centre, top - centre)):
        steps = int((x1 - x0 - 0.16) / pitch)
        for step in range(steps + 1):
            draw.square("Cont", x0 + 0.08 + step * pitch, y, 0.16)
    for x, y0, y1 in ((left + centre, bottom + width + 0.3, top - width - 0.3), (right - centre, bottom + width + 0.3, top - width - 0.3)):
        steps = int((y1 - y0 - 0.16) / pitch)
        for step in range(steps + 1):
            draw.square("Cont", x, y0 + 0.08 + step * pitch, 0.16)
