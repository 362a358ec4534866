# ============================================================================
# route.py    wires, via stacks and pins
# ============================================================================

import klayout.db as db

from overtrim.layout.kit import (METALS, STACK_PAD, TOP_METAL_MIN, TOP_VIA_BELOW, TOP_VIA_SIZE,
                                 VIA_PAD, VIA_SIZE, VIAS, um)


class Router:
    def __init__(self, kit, cell):
        self.kit = kit
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        """Draw a rectangle in um; corners may come in any order."""
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box ({x0}, {y0}; {x1}, {y1})")
        shape = db.Box(um(left), um(bottom), um(right), um(top))
        self.cell.shapes(self.kit.layer(layer)).insert(shape)
        return shape

    def dbox(self, layer, box):
        self.cell.shapes(self.kit.layer(layer)).insert(box)

    def path(self, layer, points, width):
        """Straight and L paths as boxes, each segment extended by half the width."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"{layer} path segment ({x0}, {y0}) to ({x1}, {y1}) is not straight")
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half,
                     max(x0, x1) + half, max(y0, y1) + half)

    def via(self, x, y, lower, upper):
        """Via stack centred on x, y from one metal up to another, with pads on every metal."""
        first, last = METALS.index(lower), METALS.index(upper)
        if last <= first:
            raise ValueError(f"via from {lower} to {upper} goes nowhere")
        pads = {}
        for level in range(first, last):
            below, above = METALS[level], METALS[level + 1]
            cut = VIAS[(below, above)]
            if cut == "TopVia1":
                size, pad_below, pad_above = TOP_VIA_SIZE, TOP_VIA_BELOW, TOP_METAL_MIN
            else:
                size, pad_below, pad_above = VIA_SIZE, VIA_PAD, VIA_PAD
            pads[below] = max(pads.get(below, 0.0), pad_below)
            pads[above] = max(pads.get(above, 0.0), pad_above)
            half = size / 2
            self.box(cut, x - half, y - half, x + half, y + half)
        for metal, pad in pads.items():
            if metal not in (lower, upper):
                pad = max(pad, STACK_PAD)
            half = pad / 2
            self.box(metal, x - half, y - half, x + half, y + half)

    def pin(self, metal, net, x0, y0, x1, y1):
        """A port: pin shape and text on the metal, in this (top) cell."""
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        self.label(metal, net, (x0 + x1) / 2, (y0 + y1) / 2)

    def label(self, metal, net, x, y):
        """A net name on the metal at x, y (um), which extraction takes as the net's name."""
        text = db.Text(net, db.Trans(um(x), um(y)))
        self.cell.shapes(self.kit.layer(f"{metal}.text")).insert(text)
