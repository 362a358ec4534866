# ============================================================================
# edits.py    small layout and netlist edits for the own checks' tests
# ============================================================================

import re

import klayout.db as db

from overtrim.layout.kit import LAYERS


class Drawing:
    """A top cell drawn shape by shape in dbu, on the kit's layers."""

    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[f"{layer}.text"])).insert(db.Text(text, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return path


def resize(text, name, **sizes):
    """Netlist with new w or l (in um) on one instance line."""
    lines = []
    for line in text.splitlines():
        if line.split()[:1] == [name]:
            for key, value in sizes.items():
                line = re.sub(rf"\b{key}=\S+", f"{key}={value:.6g}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def without(text, name):
    return "\n".join(line for line in text.splitlines() if line.split()[:1] != [name]) + "\n"


def adding(text, line, cell):
    return text.replace(f".ends {cell}", f"{line}\n.ends {cell}")
