# ============================================================================
# extract.py    transistors and nets traced from a GDS
# ============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from overtrim.layout.kit import LAYERS, METALS, VIAS

# ---------------------------------------------------------------------------
# Layers and connectivity
# ---------------------------------------------------------------------------
STACK  = [METALS[0]] + [layer for lower, upper in zip(METALS, METALS[1:])
                        for layer in (VIAS[(lower, upper)], upper)]
DRAWN  = ["Activ", "GatPoly", "Cont", "pSD", "NWell"] + STACK
KINDS  = {"pmos": "PMOS", "nmos": "NMOS"}


class ExtractError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name:     str
    kind:     str
    gate:     str
    source:   str
    drain:    str
    w:        float
    l:        float
    area:     float
    centroid: tuple
    dbu:      float

    @property
    def area_um2(self):
        return self.area * self.dbu ** 2

    @property
    def centroid_um(self):
        return (self.centroid[0] * self.dbu, self.centroid[1] * self.dbu)


@dataclass(frozen=True)
class Unit:
    """The fingers of one device, drawn on one Activ island."""
    kind:    str
    gate:    str
    nets:    tuple
    fingers: tuple

    @property
    def w(self):
        return sum(finger.w for finger in self.fingers)

    @property
    def l(self):
        return self.fingers[0].l

    @property
    def ng(self):
        return len(self.fingers)

    @property
    def finger_w(self):
        return min(finger.w for finger in self.fingers)

    @property
    def dbu(self):
        return self.fingers[0].dbu

    @property
    def area(self):
        return sum(finger.area for finger in self.fingers)

    @property
    def centroid(self):
        return centroid(self.fingers)

    @property
    def centroid_um(self):
        x, y = self.centroid
        return (x * self.dbu, y * self.dbu)


@dataclass
class Trace:
    """A traced top cell: the layout, its netlist extraction and its transistors."""
    path:        Path
    layout:      db.Layout
    top:         db.Cell
    l2n:         db.LayoutToNetlist
    layers:      dict
    transistors: list

    @property
    def dbu(self):
        return self.layout.dbu

    def region(self, name):
        """Merged flat shapes of a kit layer in the top cell."""
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def net_at(self, name, point):
        """Name of the net on a traced layer at a point (dbu), "" when unlabelled.

        None when nothing of that layer is there.
        """
        net = self.l2n.probe_net(self.layers[name], point)
        if net is None:
            return None
        return net.name or ""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_gds(path, error):
    """A GDS file as a klayout.db layout; error(text) is raised when it is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as reason:
        raise error(f"{path}: not a readable layout ({str(reason).splitlines()[0]})") from None
    return layout


def _read(path):
    layout = read_gds(path, ExtractError)
    if layout.cells() == 0:
        raise ExtractError(f"{path}: layout holds no cells")
    return layout


def _top_cell(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise ExtractError(f"{path}: no cell '{name}'")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise ExtractError(f"{path}: {len(tops)} top cells ({names}); name the one to extract")
    return tops[0]


def _label_count(layout, top):
    count = 0
    for metal in METALS:
        index = layout.find_layer(*LAYERS[f"{metal}.text"])
        if index is not None:
            count += db.Texts(top.begin_shapes_rec(index)).count()
    return count


# ---------------------------------------------------------------------------
# Gate geometry
# ---------------------------------------------------------------------------

def _moments(polygon):
    """Twice the signed area and its first moments, summed over hull and holes."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(k)) for k in range(polygon.holes())]
    twice, moment_x, moment_y = 0, 0, 0
    for points in contours:
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            twice += cross
            moment_x += (first.x + second.x) * cross
            moment_y += (first.y + second.y) * cross
    return twice, moment_x, moment_y


def _gate_shapes(l2n, poly, device, gate_id):
    """Gate terminal polygons of a device, in top cell coordinates (dbu).

    The extractor keeps each device's terminal shapes in its abstract cell,
    tagged with the TERMINAL_ID property, and the device's placement maps
    them into the top cell once the netlist is flattened.
    """
    layout = l2n.internal_layout()
    cell = layout.cell(device.device_abstract.cell_index())
    place = device.trans.to_itrans(layout.dbu)
    polygons = []
    for shape in cell.shapes(l2n.layer_of(poly)).each():
        if shape.property("TERMINAL_ID") == gate_id:
            polygons.append(shape.polygon.transformed(place))
    return polygons


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def _trace(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in DRAWN}
    labels = {metal: l2n.make_text_layer(layout.layer(*LAYERS[f"{metal}.text"]), f"{metal}_label")
              for metal in METALS}
    substrate = l2n.make_layer("substrate")

    gate = drawn["Activ"] & drawn["GatPoly"]
    diffusion = drawn["Activ"] - drawn["GatPoly"]
    well = drawn["Activ"] & drawn["pSD"] & drawn["NWell"]
    regions = {
        "pmos_gate":      gate & well,
        "nmos_gate":      gate - well,
        "pmos_diffusion": diffusion & well,
        "nmos_diffusion": diffusion - well,
    }
    for name, region in regions.items():
        l2n.register(region, name)

    # Gate terminals go onto GatPoly so that they join the poly nets, and
    # their shapes are read back from that layer for the centroids. NMOS
    # bulk has no drawn layer, so an empty one stands in.
    pmos = db.DeviceExtractorMOS4Transistor(KINDS["pmos"])
    l2n.extract_devices(pmos, {"SD": regions["pmos_diffusion"], "G": regions["pmos_gate"],
                               "P": drawn["GatPoly"], "W": drawn["NWell"], "tG": drawn["GatPoly"]})
    nmos = db.DeviceExtractorMOS4Transistor(KINDS["nmos"])
    l2n.extract_devices(nmos, {"SD": regions["nmos_diffusion"], "G": regions["nmos_gate"],
                               "P": drawn["GatPoly"], "W": substrate, "tG": drawn["GatPoly"]})

    # Connectivity
    conductors = [regions["pmos_diffusion"], regions["nmos_diffusion"], drawn["GatPoly"],
                  drawn["Cont"], drawn["NWell"], substrate] + [drawn[name] for name in STACK]
    for region in conductors:
        l2n.connect(region)
    for region in (regions["pmos_diffusion"], regions["nmos_diffusion"], drawn["GatPoly"]):
        l2n.connect(region, drawn["Cont"])
    l2n.connect(drawn["Cont"], drawn["Metal1"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(drawn[lower], drawn[upper])
    for metal, text in labels.items():
        l2n.connect(drawn[metal], text)
    l2n.extract_netlist()
    return l2n, drawn


def _net_name(device, terminal):
    net = device.net_for_terminal(terminal)
    if net is None:
        return ""
    return net.name or net.expanded_name()


def trace(path, cell=None, flat=False, gate_labels=True):
    """Nets and transistors of the top cell (or the named cell) of a GDS file.

    With flat set the cell is flattened first, so that every net probed on a
    drawn layer is a net of the top circuit with its label. Without
    gate_labels a gate on an unlabelled net is kept under the net's
    extracted name ($N, as for sources and drains) instead of stopping the
    trace.
    """
    path = Path(path)
    layout = _read(path)
    top = _top_cell(layout, path, cell)
    if _label_count(layout, top) == 0:
        raise ExtractError(f"{path}: cell {top.name} has no labels on "
                           + ", ".join("{}/{}".format(*LAYERS[f"{metal}.text"]) for metal in METALS))
    if flat:
        top.flatten(True)

    l2n, drawn = _trace(layout, top)
    errors = [entry.message for entry in l2n.each_log_entry()
              if entry.severity == db.LogEntryData.Error]
    if errors:
        raise ExtractError(f"{path}: extraction of {top.name} failed: {'; '.join(errors)}")

    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(top.name)
    if circuit is None:
        raise ExtractError(f"{path}: no circuit extracted for cell {top.name}")

    dbu = layout.dbu
    kinds = {name: kind for kind, name in KINDS.items()}
    transistors = []
    for device in circuit.each_device():
        device_class = device.device_class()
        terminals = {terminal.name: terminal.id()
                     for terminal in device_class.terminal_definitions()}
        gate_net = device.net_for_terminal(terminals["G"])
        where = device.trans.disp
        gate_name = (gate_net.name or "") if gate_net is not None else ""
        if gate_labels and not gate_name:
            raise ExtractError(f"{path}: {device_class.name} {device.expanded_name()} at "
                               f"({where.x:g}, {where.y:g}) um has a gate net without a label")
        if not gate_name:
            gate_name = _net_name(device, terminals["G"])

        polygons = _gate_shapes(l2n, drawn["GatPoly"], device, terminals["G"])
        if not polygons:
            raise ExtractError(f"{path}: {device_class.name} {device.expanded_name()} at "
                               f"({where.x:g}, {where.y:g}) um has no gate shape")
        twice, moment_x, moment_y = (sum(values) for values in zip(*map(_moments, polygons)))
        transistors.append(Transistor(
            name=device.expanded_name(),
            kind=kinds[device_class.name],
            gate=gate_name,
            source=_net_name(device, terminals["S"]),
            drain=_net_name(device, terminals["D"]),
            w=device.parameter("W"),
            l=device.parameter("L"),
            area=abs(twice) / 2,
            centroid=(moment_x / (3 * twice), moment_y / (3 * twice)),
            dbu=dbu,
        ))

    return Trace(path, layout, top, l2n, drawn, transistors)


def covered(traced):
    """Refuse a trace whose devices miss drawn gate area or hold none at all."""
    top, dbu, transistors = traced.top, traced.dbu, traced.transistors
    if not transistors:
        raise ExtractError(f"{traced.path}: cell {top.name} holds no transistors")

    # Every drawn gate must belong to exactly one device, so the summed gate
    # areas are held against the flat Activ and GatPoly overlap.
    drawn_area = (traced.region("Activ") & traced.region("GatPoly")).area()
    found_area = sum(transistor.area for transistor in transistors)
    if abs(found_area - drawn_area) > 0.5:
        raise ExtractError(f"{traced.path}: devices of {top.name} cover {found_area * dbu ** 2:.4f} um2 "
                           f"of {drawn_area * dbu ** 2:.4f} um2 of drawn gate")
    return transistors


def extract(path, cell=None, gate_labels=True):
    """Transistors of the top cell (or the named cell) of a GDS file."""
    return covered(trace(path, cell, gate_labels=gate_labels))


# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

def units(traced):
    """Transistors grouped by the Activ island under their gates, left to right, top row first.

    A unit of ng fingers is one island, so its fingers come out of the
    extraction as ng devices that share a gate net and alternate source and
    drain. An island whose gates sit on two nets, or whose fingers differ in
    kind or length, is refused.
    """
    islands = list(traced.region("Activ").each())
    found = {}
    for item in traced.transistors:
        point = db.Point(round(item.centroid[0]), round(item.centroid[1]))
        index = next((k for k, island in enumerate(islands) if island.inside(point)), None)
        if index is None:
            x, y = item.centroid_um
            raise ExtractError(f"{traced.path}: {item.kind} {item.name} at ({x:.3f}, {y:.3f}) um "
                               "has no Activ under its gate")
        found.setdefault(index, []).append(item)

    grouped = []
    for fingers in found.values():
        first = fingers[0]
        x, y = centroid(fingers)
        where = f"({x * first.dbu:.3f}, {y * first.dbu:.3f}) um"
        for figure in ("gate", "kind", "l"):
            values = {getattr(finger, figure) for finger in fingers}
            if len(values) > 1:
                shown = ", ".join(sorted(str(value) for value in values))
                raise ExtractError(f"{traced.path}: the unit at {where} has fingers of "
                                   f"{figure} {shown}")
        nets = sorted({net for finger in fingers for net in (finger.source, finger.drain)})
        ordered = tuple(sorted(fingers, key=lambda finger: finger.centroid[0]))
        grouped.append(Unit(first.kind, first.gate, tuple(nets), ordered))
    return sorted(grouped, key=lambda unit: (-unit.centroid[1], unit.centroid[0]))


# ---------------------------------------------------------------------------
# Centroids
# ---------------------------------------------------------------------------

def centroid(transistors):
    """Gate-area centroid of a group of transistors (dbu)."""
    area = sum(item.area for item in transistors)
    if area <= 0:
        raise ExtractError("no gate area to take a centroid of")
    x = sum(item.area * item.centroid[0] for item in transistors) / area
    y = sum(item.area * item.centroid[1] for item in transistors) / area
    return x, y


def rows(transistors, tolerance=None):
    """Transistors grouped by the y of their gate centroids (dbu), top row first.

    Centroids closer in y than half the narrowest channel share a row unless a
    tolerance is given, so that a small offset between the devices of a row
    shows as a centroid error and not as an extra row.
    """
    if tolerance is None and transistors:
        tolerance = min(item.w / item.dbu for item in transistors) / 2
    groups = []
    for item in sorted(transistors, key=lambda item: -item.centroid[1]):
        if groups and groups[-1][0].centroid[1] - item.centroid[1] <= tolerance:
            groups[-1].append(item)
        else:
            groups.append([item])
    return groups


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m overtrim.extract",
                                     description="List the transistors traced from a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to extract when the file has several top cells")
    options = parser.parse_args(argv)
    try:
        transistors = extract(options.gds, options.cell)
    except ExtractError as error:
        sys.stderr.write(f"extract: {error}\n")
        return 1

    print(f"{'device':<8} {'kind':<5} {'gate':<8} {'source':<8} {'drain':<8} "
          f"{'W/um':>8} {'L/um':>6} {'area/um2':>9} {'x/um':>9} {'y/um':>9}")
    for item in transistors:
        x, y = item.centroid_um
        print(f"{item.name:<8} {item.kind:<5} {item.gate:<8} {item.source:<8} {item.drain:<8} "
              f"{item.w:8.3f} {item.l:6.3f} {item.area_um2:9.4f} {x:9.4f} {y:9.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
