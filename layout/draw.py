# ---------------------------------------------------------------
# draw.py  SG13G2 layers and drawing steps shared by the leaves
# ---------------------------------------------------------------

import gdstk

import pcells

# ---------------------------------------------------------------
# Layers (number, datatype)
# ---------------------------------------------------------------

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
VIA4     = (66, 0)
METAL5   = (67, 0)
NWELL    = (31, 0)
PSD      = (14, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)

METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
LABEL_DATATYPE = 25
PIN_DATATYPE = 2

# ---------------------------------------------------------------
# Rules used by the drawing steps (um)
# ---------------------------------------------------------------

CONT_SIZE = 0.16
CONT_POLY_ENCLOSURE = 0.07
METAL1_WIDTH = 0.16
METAL_WIDTH = 0.2            # Metal2 to Metal5
VIA_SIZE = 0.19
VIA_PAD = 0.38               # square landing, meets the least metal areas
METAL_SPACE = 0.21           # least space, Metal2 to Metal5
TOP_VIA_SIZE = 0.42
TOP_VIA_PAD = 0.62           # Metal5 landing under TopVia1
TOPMETAL1_PAD = 1.64         # least TopMetal1 width around TopVia1
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def wire(cell, layer, points, width):
    """A Manhattan path of rectangles, square ends extended by half the width."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
            raise ValueError(f"draw.wire: segment {(xa, ya)} to {(xb, yb)} is not Manhattan")
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via(cell, x, y, bottom, top):
    """Vias from metal `bottom` up to metal `top` at one point, with their landing pads."""
    for level in range(bottom, top):
        size = VIA_SIZE / 2
        pad = VIA_PAD / 2
        rect(cell, VIAS[level], x - size, y - size, x + size, y + size)
        rect(cell, METALS[level], x - pad, y - pad, x + pad, y + pad)
        rect(cell, METALS[level + 1], x - pad, y - pad, x + pad, y + pad)


def top_via(cell, x, y):
    """TopVia1 from Metal5 to TopMetal1, with the least TopMetal1 width around it."""
    for layer, side in ((TOPVIA1, TOP_VIA_SIZE), (METAL5, TOP_VIA_PAD), (TOPMETAL1, TOPMETAL1_PAD)):
        rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def poly_contact(cell, x, y):
    """GatPoly pad with one contact and its Metal1 landing."""
    half = CONT_SIZE / 2
    pad = half + CONT_POLY_ENCLOSURE
    rect(cell, GATPOLY, x - pad, y - pad, x + pad, y + pad)
    rect(cell, CONT, x - half, y - half, x + half, y + half)
    rect(cell, METAL1, x - half - 0.05, y - half - 0.05, x + half + 0.05, y + half + 0.05)


def label(cell, text, x, y, metal=1):
    """A port name on a metal, in the label datatype the kit's decks read."""
    number = METALS[metal][0]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL_DATATYPE))


def pin(cell, text, x0, y0, x1, y1, metal=1):
    """A port: metal, pin shape and label over the same rectangle."""
    number = METALS[metal][0]
    rect(cell, METALS[metal], x0, y0, x1, y1)
    rect(cell, (number, PIN_DATATYPE), x0, y0, x1, y1)
    label(cell, text, (x0 + x1) / 2, (y0 + y1) / 2, metal)


# ---------------------------------------------------------------
# Devices
# ---------------------------------------------------------------

class Devices:
    """Kit PCells for one drawing, made by KLayout in one batch."""

    def __init__(self, library, requests):
        self.library = library
        self.cells = pcells.generate(requests)
        for cell in self.cells.values():
            if cell not in library.cells:
                library.add(cell)

    def place(self, cell, pcell, params, x, y, rotation=0, x_reflection=False):
        device = pcells.device(self.cells, pcell, params)
        cell.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=rotation,
                                 x_reflection=x_reflection))
        return device
