# ============================================================================
# kit.py    SG13G2 layers, rules and PCell placement
# ============================================================================

import os
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as db

TECHNOLOGY = "sg13g2"
LIBRARY    = "SG13_dev"
DBU        = 0.001

# ---------------------------------------------------------------------------
# Layers, from the kit's layer table
# ---------------------------------------------------------------------------
# A name alone is the drawing purpose; ".pin" and ".text" name the others.
DRAWN_LAYERS = ["Activ", "GatPoly", "Cont", "nSD", "pSD", "SalBlock", "NWell", "MIM",
                "ThickGateOx", "EXTBlock", "PolyRes", "Vmim", "Via1", "Via2", "Via3", "Via4",
                "TopVia1", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
                "TopMetal2"]
PURPOSES     = ["pin", "text"]
LABELLED     = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
TABLE        = Path("tech") / "sg13g2.lyp"


class KitError(RuntimeError):
    pass


def layer_table():
    """The kit's layer properties file, under KLAYOUT_PATH or else PDK_ROOT."""
    roots = [Path(os.environ["KLAYOUT_PATH"])] if os.environ.get("KLAYOUT_PATH") else []
    roots.append(Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2" / "libs.tech" / "klayout")
    for root in roots:
        if (root / TABLE).is_file():
            return root / TABLE
    raise KitError(f"no layer properties file {TABLE} under {', '.join(map(str, roots))}")


def read_layers(path):
    """Layer and datatype of each name the project draws, from a layer properties file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"{path}: not a readable layer table ({error})") from None
    sources = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name] = source
    wanted = {name: f"{name}.drawing" for name in DRAWN_LAYERS}
    wanted.update({f"{name}.{purpose}": f"{name}.{purpose}" for name in LABELLED for purpose in PURPOSES})
    found = {}
    for name, entry in wanted.items():
        source = sources.get(entry, "")
        numbers = source.split("@")[0].split("/")
        if len(numbers) != 2 or not all(number.strip().isdigit() for number in numbers):
            raise KitError(f"{path}: no layer and datatype for {entry} (read '{source}')")
        found[name] = (int(numbers[0]), int(numbers[1]))
    return found


LAYERS = read_layers(layer_table())

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS   = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
          ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4",
          ("Metal5", "TopMetal1"): "TopVia1"}

# ---------------------------------------------------------------------------
# Rules used when drawing, in um
# ---------------------------------------------------------------------------
CONT_SIZE      = 0.16
CONT_SPACE     = 0.20
CONT_ENCLOSURE = 0.07
VIA_SIZE       = 0.19
VIA_PAD        = 0.29
STACK_PAD      = 0.40
TOP_VIA_SIZE   = 0.42
TOP_VIA_BELOW  = 0.62
TOP_METAL_MIN  = 1.64
TGO_MARGIN     = 0.62

# pSD over a PMOS row reaches as far as the PCells' own (sideways, at the
# finger ends), so that no notch is left for rule pSD.b
PSD_MARGIN     = (0.18, 0.40)


def um(value):
    return int(round(value / DBU))


def snap(value, step=0.01):
    return round(round(value / step) * step, 6)


class Device:
    """A placed kit transistor and the shapes that wiring reaches."""

    def __init__(self, activ, gates, strips):
        self.activ = activ
        self.gates = gates
        self.strips = strips

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.layout.dbu = DBU
        self.layout.technology_name = TECHNOLOGY
        if db.Library.library_by_name(LIBRARY) is None:
            raise RuntimeError(f"PCell library {LIBRARY} is not loaded; "
                               "run under klayout with KLAYOUT_PATH set to the kit's klayout folder")
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self._variants = {}

    def layer(self, name):
        return self.index[name]

    def transistor(self, pcell, finger_w, l, ng):
        key = (pcell, finger_w, l, ng)
        if key not in self._variants:
            params = {"w": f"{round(finger_w * ng, 6):g}u", "l": f"{l:g}u", "ng": str(ng)}
            cell = self.layout.create_cell(pcell, LIBRARY, params)
            if cell is None:
                raise RuntimeError(f"PCell {pcell} with {params} was not created")
            self._variants[key] = cell
        return self._variants[key]

    def shapes(self, cell, name):
        boxes = []
        for shape in cell.each_shape(self.index[name]):
            if shape.is_box() or shape.is_polygon():
                boxes.append(shape.bbox())
        return sorted(boxes, key=lambda box: (box.left, box.bottom))

    def place(self, parent, pcell, finger_w, l, ng, x, y):
        """Place a transistor with its active area's lower left corner at x, y (um)."""
        cell = self.transistor(pcell, finger_w, l, ng)
        activ = max(self.shapes(cell, "Activ"), key=lambda box: box.area())
        shift = db.Trans(um(x) - activ.left, um(y) - activ.bottom)
        parent.insert(db.CellInstArray(cell.cell_index(), shift))
        gates = [box.transformed(shift) for box in self.shapes(cell, "GatPoly")]
        strips = [box.transformed(shift) for box in self.shapes(cell, "Metal1")]
        if len(strips) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"{pcell} drew {len(gates)} gates and {len(strips)} "
                               f"contact strips for ng = {ng}")
        return Device(activ.transformed(shift), gates, strips)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self._variants:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise RuntimeError(f"PCell {name} with {params} was not created")
            self._variants[key] = cell
        return self._variants[key]

    def place_at(self, parent, cell, anchor, x, y):
        """Place a cell with the lower left corner of its largest anchor shape at x, y (um).

        Returns the transformation, so that the caller can map other shapes of the cell.
        """
        boxes = self.shapes(cell, anchor)
        if not boxes:
            raise RuntimeError(f"cell {cell.name} has no {anchor} shape to place it by")
        box = max(boxes, key=lambda item: item.area())
        shift = db.Trans(um(x) - box.left, um(y) - box.bottom)
        parent.insert(db.CellInstArray(cell.cell_index(), shift))
        return shift

    def activ_width(self, pcell, finger_w, l, ng):
        cell = self.transistor(pcell, finger_w, l, ng)
        return max(self.shapes(cell, "Activ"), key=lambda box: box.area()).width() * DBU
