# ============================================================================
# assembly.py    op-amp layout assembled from the primitive arrays
# ============================================================================

import klayout.db as db

from overtrim import opamp, primitives
from overtrim.layout import arrays, passives, rings
from overtrim.layout.kit import TGO_MARGIN, Kit, snap, um
from overtrim.layout.route import Router
from overtrim.primitives import DUMMY, Plan


# ---------------------------------------------------------------------------
# Floor plan, um
# ---------------------------------------------------------------------------
BLOCK_GAP     = 1.00
RING_MARGIN   = 0.80
RING_SPACE    = 3.00
CHANNEL_SPACE = 1.00
TRUNK_WIDTH   = 0.40
TRUNK_PITCH   = 0.80
STUB_WIDTH    = 0.50
STUB_SPACE    = 0.40
PIN_LENGTH    = 2.00
TRIM_PAIR_ROWS   = 4
TRIM_TAIL_ROWS   = 4
TRIM_SWITCH_ROWS = 2
OFFSET_STEP   = 0.25
OFFSET_STEPS  = 200

# Nets of each primitive's ports in the op-amp
PAIR_NETS   = {"DA": "DA", "DB": "X1", "GA": "INN", "GB": "INP", "S": "TAIL"}
BIAS_NETS   = {"D0": "IBIAS", "D1": "TAIL", "D2": "OUT"}
LOAD_NETS   = {"D0": "DA", "D1": "X1"}
DRIVER_NETS = {"OUT": "OUT", "X1": "X1"}
CC_NETS     = {"T0": "CZ", "T1": "CZ", "B": "OUT"}

# Arrays of the two rows besides the op-amp's own, left to right
ARRAYS      = ["mirror_p", "pair_p", "trim_pairs", "trim_tails", "trim_inv_p",
               "mirror_n", "driver_n", "trim_switches", "trim_inv_n", "trim_diode"]
UPPER_TRIM  = ["trim_pairs", "trim_tails", "trim_inv_p"]
LOWER_TRIM  = ["trim_diode", "trim_inv_n", "trim_switches"]

# Trunks across the channel, from the upper row down; the DAC's nets follow
TRUNKS     = ["IBIAS", "TAIL", "INN", "INP", "DA", "X1", "CZ", "OUT"]
TRIM_PINS  = [f"TRIM{bit}" for bit in range(5)]
PINNED     = ["IBIAS", "INN", "INP", "OUT"] + TRIM_PINS

# The first stage's output sets the non-dominant pole, so its tracks, straps
# and trunk keep an empty slot on each side (arrays.track_slots)
SPACED     = ("X1",)


class LayoutError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Plans at the op-amp's sizes
# ---------------------------------------------------------------------------
def plans(design):
    """Primitive plans of the op-amp's devices, from its design record."""
    record = opamp.primitive_record(design)
    found = {cell: primitives.plan(record, cell) for cell in record}
    m6 = design.devices["m6"]
    rail = primitives.RAILS["nmos"]
    nets = {"M6": {"d": "OUT", "g": "X1", "s": rail, "b": rail},
            DUMMY: {"d": rail, "g": rail, "s": rail, "b": rail}}
    found["driver_n"] = Plan("driver_n", "device_array", "nmos", round(m6.w / m6.ng, 6), m6.l,
                             m6.ng, ["OUT", "X1", rail], nets,
                             [[DUMMY] + ["M6"] * m6.units + [DUMMY]])
    found.update(trim_plans(design.trim))
    return found


def device_array(cell, unit, devices, rows):
    """Plan of an array of one unit size; devices maps a name to (nets, count).

    Units are folded into rows about the centre, fillers at the row ends.
    """
    rail = primitives.RAILS[unit.kind]
    names = list(devices)
    nets = {name: dict(zip("dgsb", devices[name][0] + (rail,))) for name in names}
    nets[DUMMY] = {"d": rail, "g": rail, "s": rail, "b": rail}
    grid = primitives.fold([devices[name][1] for name in names], rows)
    slots = [[DUMMY if k is None else names[k] for k in row] for row in grid]
    return Plan(cell, "device_array", unit.kind, round(unit.w / unit.ng, 6), unit.l, unit.ng,
                [], nets, [[DUMMY] + row + [DUMMY] for row in slots])


def _pairs(cell, unit, weights, rows):
    """Plan of the DAC's unit pairs: bit k's pairs folded as units, each drawn A B or B A."""
    rail = primitives.RAILS[unit.kind]
    nets = {DUMMY: {"d": rail, "g": rail, "s": rail, "b": rail}}
    for bit in range(len(weights)):
        nets[f"A{bit}"] = {"d": "DA", "g": f"GA{bit}", "s": f"S{bit}", "b": rail}
        nets[f"B{bit}"] = {"d": "X1", "g": f"GB{bit}", "s": f"S{bit}", "b": rail}
    grid = primitives.fold(list(weights), rows)
    slots = []
    for row_index, row in enumerate(grid):
        slots_row = []
        for column, bit in enumerate(row):
            if bit is None:
                slots_row += [DUMMY, DUMMY]
            elif (column + row_index) % 2:
                slots_row += [f"B{bit}", f"A{bit}"]
            else:
                slots_row += [f"A{bit}", f"B{bit}"]
        slots.append([DUMMY] + slots_row + [DUMMY])
    return Plan(cell, "device_array", unit.kind, round(unit.w / unit.ng, 6), unit.l, unit.ng,
                [], nets, slots)


def trim_plans(trim):
    """Arrays of the trim DAC: unit pairs, tails and copy, inverters, switches, diode, drive."""
    bits = range(len(trim.weights))
    found = {
        "trim_pairs": _pairs("trim_pairs", trim.aux, trim.weights, TRIM_PAIR_ROWS),
        "trim_tails": device_array("trim_tails", trim.tail, {
            **{f"T{bit}": ((f"S{bit}", "IBIAS", "VDD"), trim.weights[bit]) for bit in bits},
            "COPY": (("VP", "IBIAS", "VDD"), trim.copy.units)}, TRIM_TAIL_ROWS),
        "trim_inv_p": device_array("trim_inv_p", trim.inv_p, {
            f"IP{bit}": ((f"TRIMB{bit}", f"TRIM{bit}", "VDD"), 1) for bit in bits}, 1),
        "trim_inv_n": device_array("trim_inv_n", trim.inv_n, {
            f"IN{bit}": ((f"TRIMB{bit}", f"TRIM{bit}", "VSS"), 1) for bit in bits}, 1),
        "trim_diode": device_array("trim_diode", trim.diode,
                                   {"D": (("VN", "VN", "VSS"), trim.diode.units)}, 1),
    }
    # the netlist's steering: TRIM<k> high puts GA<k> on HIGH_A and GB<k> on HIGH_B
    other = {"VP": "VN", "VN": "VP"}
    switches = {}
    for bit in bits:
        switches[f"SAH{bit}"] = ((f"GA{bit}", f"TRIM{bit}", opamp.HIGH_A), 1)
        switches[f"SAL{bit}"] = ((f"GA{bit}", f"TRIMB{bit}", other[opamp.HIGH_A]), 1)
        switches[f"SBH{bit}"] = ((f"GB{bit}", f"TRIM{bit}", opamp.HIGH_B), 1)
        switches[f"SBL{bit}"] = ((f"GB{bit}", f"TRIMB{bit}", other[opamp.HIGH_B]), 1)
    found["trim_switches"] = device_array("trim_switches", trim.switch, switches, TRIM_SWITCH_ROWS)
    found["trim_rd"] = series_array("trim_rd", trim.rd_w, trim.rd_l, trim.rd_segments)
    return found


def series_array(cell, w, l, segments):
    """Plan of an rppd array of segments in series."""
    return primitives.rppd_array(cell, {"primitive": "rppd_array", "w": w, "l": l,
                                        "segments": segments, "connection": "series"})


def drive_nets(segments):
    """Nets of the drive resistor's ports: VP, the inner joins, then VN."""
    nets = {"R0": "VP", f"R{segments}": "VN"}
    for k in range(1, segments):
        nets[f"R{k}"] = f"RD{k}"
    return nets


def rz_nets(segments):
    """Nets of the rppd array's ports: X1, the inner joins, then CZ."""
    nets = {"R0": "X1", f"R{segments}": "CZ"}
    for k in range(1, segments):
        nets[f"R{k}"] = f"RZ{k}"
    return nets


# ---------------------------------------------------------------------------
# Placed blocks
# ---------------------------------------------------------------------------
class Placed:
    """A block's cell placed in the top cell; maps its um into the top cell's."""

    def __init__(self, cell, dx, dy, flip=False):
        self.cell = cell
        self.dx, self.dy, self.flip = snap(dx), snap(dy), flip
        rotation = db.Trans.M0 if flip else db.Trans.R0
        self.trans = db.Trans(rotation, db.Vector(um(self.dx), um(self.dy)))

    def insert(self, top):
        top.insert(db.CellInstArray(self.cell.cell_index(), self.trans))

    def x(self, x):
        return snap(x + self.dx, 0.005)

    def y(self, y):
        return snap((-y if self.flip else y) + self.dy, 0.005)

    def box(self, box):
        x0, y0, x1, y1 = box
        low, high = sorted((self.y(y0), self.y(y1)))
        return (self.x(x0), low, self.x(x1), high)

    def centre(self, box):
        x0, y0, x1, y1 = self.box(box)
        return (snap((x0 + x1) / 2, 0.005), snap((y0 + y1) / 2, 0.005))


class Row:
    """A ring's arrays as placed, before anything is drawn."""

    def __init__(self, kind):
        self.kind = kind
        self.placed = []
        self.stubs = []
        self.extra = []
        self.vias = []
        self.labels = []
        self.inner = self.outer = None


class Stub:
    """A Metal3 drop from a terminal (x, y) to its net's trunk."""

    def __init__(self, net, x, y, choices=()):
        self.net = net
        self.x = x
        self.y = y
        self.choices = list(choices)


def trunk_at(channel_top, slot):
    """Centre of the trunk in a slot of the channel, counted down from its top."""
    return snap(channel_top - TRUNK_WIDTH / 2 - slot * TRUNK_PITCH, 0.005)


def channel_edge(channel_top, slots):
    """Inner side of the lower ring under a channel of that many trunk slots."""
    return snap(channel_top - slots * TRUNK_PITCH - CHANNEL_SPACE - rings.RING_WIDTH)


# ---------------------------------------------------------------------------
# Rows in rings about a routing channel
# ---------------------------------------------------------------------------
class Floor:
    """Ring rows above and below a channel of Metal4 trunks, passives beside them."""

    def __init__(self, layout, name, pinned):
        self.kit = Kit(layout)
        self.layout = layout
        self.top = layout.create_cell(name)
        self.router = Router(self.kit, self.top)
        self.pinned = pinned
        self.stubs = []

    # -----------------------------------------------------------------------
    # Rows, worked out first and drawn once the channel is settled
    # -----------------------------------------------------------------------
    def ring_row(self, kind, blocks, left, edge, upper):
        """Bare arrays left to right in one ring; edge is the ring's inner side at the channel."""
        row = Row(kind)
        x = left
        for block, nets in blocks:
            inner = block.inner
            dx = x + rings.RING_WIDTH - inner[0]
            # the array's own tap frame lies one ring width outside its inner box
            margin = RING_MARGIN + rings.RING_WIDTH
            dy = edge + margin - inner[1] if upper else edge - margin - inner[3]
            where = Placed(block.cell, dx, dy)
            row.placed.append((block, nets, where))
            x = where.x(inner[2]) + rings.RING_WIDTH + BLOCK_GAP

        lows = [where.y(block.inner[1]) for block, _, where in row.placed]
        highs = [where.y(block.inner[3]) for block, _, where in row.placed]
        right = max(where.x(block.inner[2]) for block, _, where in row.placed) + rings.RING_WIDTH
        margin = RING_MARGIN + rings.RING_WIDTH
        row.inner = (snap(left - RING_MARGIN), snap(min(lows) - margin),
                     snap(right + RING_MARGIN), snap(max(highs) + margin))
        width = rings.RING_WIDTH
        row.outer = (row.inner[0] - width, row.inner[1] - width,
                     row.inner[2] + width, row.inner[3] + width)

        # straps drop to the channel from one side of their block
        for block, nets, where in row.placed:
            for port, sides in block.straps.items():
                ends = []
                for x, ys in sides:
                    y = where.y(min(ys)) if upper else where.y(max(ys))
                    ends.append((where.x(x), y))
                row.stubs.append(Stub(nets[port], ends[0][0], ends[0][1], ends))
        return row

    def draw_row(self, row):
        for _, _, where in row.placed:
            where.insert(self.top)
        ring = rings.guard_ring(self.router, row.kind, row.inner)
        for block, _, where in row.placed:
            for spine in block.spines:
                centre = where.x(spine)
                self.router.box("Metal1", centre - rings.RING_WIDTH / 2, row.inner[1],
                                centre + rings.RING_WIDTH / 2, row.inner[3])
        self.router.box("ThickGateOx", ring.outer[0] - TGO_MARGIN, ring.outer[1] - TGO_MARGIN,
                        ring.outer[2] + TGO_MARGIN, ring.outer[3] + TGO_MARGIN)
        return ring

    def beside(self, cell, x, face, upper):
        """A passive with its ring's left side at x and its bottom turned to the channel at face."""
        box = cell.ring.outer
        if upper:
            return Placed(cell, x - box[0], face - box[1])
        return Placed(cell, x - box[0], face + box[1], flip=True)

    def tie(self, row, where):
        """A drop from the corner of a passive's substrate ring to the VSS trunk."""
        ring = where.cell.ring
        row.stubs.append(Stub("VSS", where.x(ring.side_centre("left")),
                              where.y(ring.side_centre("bottom"))))

    def capacitor(self, row, cell, names, x, face, upper):
        """A cmim array beside a row, its plates dropped to their trunks; returns the x after it."""
        where = self.beside(cell, x, face, upper)
        row.extra.append(where)
        for port, (at, low, _) in cell.terminals.items():
            metal = "TopMetal1" if port != "B" else "Metal5"
            row.vias.append((where.x(at), where.y(low), "Metal3", metal))
            row.stubs.append(Stub(names[port], where.x(at), where.y(low)))
        self.tie(row, where)
        return where.x(cell.ring.outer[2]) + RING_SPACE

    def settle(self, build, trunk_y):
        """Rows from build(offset), the offset growing until no two drops of the channel cross."""
        for step in range(OFFSET_STEPS):
            rows = build(step * OFFSET_STEP)
            self.stubs = [stub for row in rows for stub in row.stubs]
            try:
                self._choose_sides(trunk_y)
                return rows
            except LayoutError as error:
                clash = error
        raise clash

    def lay(self, rows):
        """Draw the settled rows with what sits beside them."""
        for row in rows:
            self.draw_row(row)
        for row in rows:
            for where in row.extra:
                where.insert(self.top)
            for x, y, low, high in row.vias:
                self.router.via(x, y, low, high)
            for metal, net, x, y in row.labels:
                self.router.label(metal, net, x, y)

        # substrate rings join the VSS trunk through stacks at their corners
        for stub in self.stubs:
            if stub.net == "VSS":
                self.router.via(stub.x, stub.y, "Metal1", "Metal3")

    # -----------------------------------------------------------------------
    # Channel routing
    # -----------------------------------------------------------------------
    def _route(self, trunk_y, ends=None):
        """Drops and trunks; ends adds x where a trunk must reach with no drop of its own."""
        spans = {}
        for stub in self.stubs:
            if stub.net not in trunk_y:
                raise LayoutError(f"net {stub.net} has no trunk in the channel")
            y = trunk_y[stub.net]
            self.router.box("Metal3", stub.x - STUB_WIDTH / 2, min(stub.y, y) - STUB_WIDTH / 2,
                            stub.x + STUB_WIDTH / 2, max(stub.y, y) + STUB_WIDTH / 2)
            self.router.via(stub.x, y, "Metal3", "Metal4")
            spans.setdefault(stub.net, []).append(stub.x)
        for net, xs in (ends or {}).items():
            spans.setdefault(net, []).extend(xs)
        self.spans = spans
        for net, xs in spans.items():
            y = trunk_y[net]
            if len(xs) > 1 or net in self.pinned:
                self.router.box("Metal4", min(xs) - TRUNK_WIDTH / 2, y - TRUNK_WIDTH / 2,
                                max(xs) + TRUNK_WIDTH / 2, y + TRUNK_WIDTH / 2)
            if net not in self.pinned and net not in ("VDD", "VSS"):
                self.router.label("Metal4", net, min(xs), y)

    def _choose_sides(self, trunk_y):
        """Take for each strap the side nearest its net's other ends, then refuse a crossing."""
        for stub in self.stubs:
            if len(stub.choices) < 2:
                continue
            others = [other.x for other in self.stubs if other.net == stub.net and other is not stub]
            if not others:
                continue
            centre = sum(others) / len(others)
            stub.x, stub.y = min(stub.choices, key=lambda end: abs(end[0] - centre))

        def span(stub):
            y = trunk_y[stub.net]
            return min(stub.y, y) - STUB_WIDTH / 2, max(stub.y, y) + STUB_WIDTH / 2

        for _ in range(3):
            clash = self._clash(span)
            if clash is None:
                return
            for stub in clash:
                if len(stub.choices) > 1:
                    stub.x, stub.y = next(end for end in stub.choices if end != (stub.x, stub.y))
                    break
        clash = self._clash(span)
        if clash is not None:
            first, second = clash
            raise LayoutError(f"drops of {first.net} at x = {first.x} and {second.net} at "
                              f"x = {second.x} cross in the channel")

    def _clash(self, span):
        for index, first in enumerate(self.stubs):
            for second in self.stubs[index + 1:]:
                if first.net == second.net:
                    continue
                if abs(first.x - second.x) >= STUB_WIDTH + STUB_SPACE:
                    continue
                a, b = span(first), span(second)
                if a[0] < b[1] + STUB_SPACE and b[0] < a[1] + STUB_SPACE:
                    return first, second
        return None

    # -----------------------------------------------------------------------
    # Pins
    # -----------------------------------------------------------------------
    def pins(self, left, trunk_y):
        """Each pinned trunk carried out to x = left and labelled there on Metal4."""
        for net in self.pinned:
            y = trunk_y[net]
            xs = self.spans.get(net)
            if not xs:
                raise LayoutError(f"port {net} has no wire to carry its pin")
            self.router.box("Metal4", left, y - TRUNK_WIDTH / 2, min(xs), y + TRUNK_WIDTH / 2)
            self.router.pin("Metal4", net, left, y - TRUNK_WIDTH / 2, left + PIN_LENGTH,
                            y + TRUNK_WIDTH / 2)

    def ring_pin(self, net, row):
        """A supply pin on Metal1 at the foot of a ring's left side."""
        self.router.pin("Metal1", net, row.outer[0], row.inner[1], row.inner[0],
                        row.inner[1] + PIN_LENGTH)


# ---------------------------------------------------------------------------
# Op-amp
# ---------------------------------------------------------------------------
class Assembly(Floor):
    def __init__(self, layout, design):
        super().__init__(layout, opamp.CELL, PINNED)
        self.design = design
        self.plans = plans(design)

    def lower_band(self, blocks, left, edge, passives):
        """The lower ring, then Rz, the drive resistor and Cc, turned to face the channel."""
        row = self.ring_row("substrate", blocks, left, edge, upper=False)
        row.stubs.append(Stub("VSS", row.outer[2] - rings.RING_WIDTH / 2,
                              row.outer[3] - rings.RING_WIDTH / 2))
        x = row.outer[2] + RING_SPACE
        for cell, names in passives[:2]:
            where = self.beside(cell, x, row.outer[3], upper=False)
            row.extra.append(where)
            for port, head in cell.terminals.items():
                net = names.get(port)
                if net is None:
                    raise LayoutError(f"{cell.name} port {port} has no net in the op-amp")
                centre = where.centre(head)
                if net.startswith(("RZ", "RD")):
                    row.labels.append(("Metal1", net) + centre)
                    continue
                row.vias.append(centre + ("Metal1", "Metal3"))
                row.stubs.append(Stub(net, *centre))
            self.tie(row, where)
            x = where.x(cell.ring.outer[2]) + RING_SPACE

        cc, names = passives[2]
        self.capacitor(row, cc, names, x, row.outer[3], upper=False)
        return row

    def draw(self):
        layout = self.layout
        # a primitive's ports carry the op-amp's nets, so its spaced tracks are
        # the ports on SPACED nets
        port_nets = {"mirror_p": BIAS_NETS, "pair_p": PAIR_NETS, "mirror_n": LOAD_NETS,
                     "driver_n": DRIVER_NETS}
        blocks = {}
        for name in ARRAYS:
            if name in port_nets:
                spaced = [port for port, net in port_nets[name].items() if net in SPACED]
            else:
                spaced = list(SPACED)
            blocks[name] = arrays.draw(layout, self.plans[name], ring=False, spaced=spaced)
        cc = passives.draw_cmim(layout, self.plans["cc_array"], pins=False)
        rz = passives.draw_rppd(layout, self.plans["rz_array"], pins=False)
        rd = passives.draw_rppd(layout, self.plans["trim_rd"], pins=False)
        for name, block in blocks.items():
            block.cell.name = f"opamp_{name}"
        cc.name, rz.name, rd.name = "opamp_cc", "opamp_rz", "opamp_trim_rd"

        def own(name):
            return {port: port for port in blocks[name].straps}

        upper_blocks = [(blocks["mirror_p"], BIAS_NETS), (blocks["pair_p"], PAIR_NETS)]
        upper_blocks += [(blocks[name], own(name)) for name in UPPER_TRIM]
        # the DAC's NMOS first, so that the load mirror and M6 sit under the pair
        # and the wires of DA and X1 stay short
        lower_blocks = [(blocks[name], own(name)) for name in LOWER_TRIM]
        lower_blocks += [(blocks["mirror_n"], LOAD_NETS), (blocks["driver_n"], DRIVER_NETS)]
        around = [(rz, rz_nets(len(self.plans["rz_array"].segments()))),
                  (rd, drive_nets(len(self.plans["trim_rd"].segments()))),
                  (cc, CC_NETS)]

        # channel, one trunk for each net that leaves a block
        upper = self.ring_row("nwell", upper_blocks, 0.0, 0.0, upper=True)
        nets = [stub.net for stub in upper.stubs] + ["VSS"]
        for block, names in lower_blocks:
            nets += [names[port] for port in block.straps]
        inner = set()
        for _, names in around:
            nets += list(names.values())
            inner |= {net for net in names.values() if net.startswith(("RZ", "RD"))}
        trunks = [net for net in TRUNKS if net in nets]
        trunks += [net for net in dict.fromkeys(nets) if net not in trunks and net not in inner]
        channel_top = upper.outer[1] - rings.NWELL_OUTSET - CHANNEL_SPACE
        slots = arrays.track_slots(trunks, SPACED)
        trunk_y = {net: trunk_at(channel_top, k) for k, net in zip(slots, trunks)}
        edge = channel_edge(channel_top, slots[-1] + 1)

        # the lower band slides sideways until no drop of it meets one of the upper row
        def build(offset):
            return (self.ring_row("nwell", upper_blocks, 0.0, 0.0, upper=True),
                    self.lower_band(lower_blocks, offset, edge, around))

        upper, lower = self.settle(build, trunk_y)
        self.lay([upper, lower])
        self._route(trunk_y)
        self.left = min(upper.outer[0], lower.outer[0])
        self.pins(self.left, trunk_y)
        self.ring_pin("VDD", upper)
        self.ring_pin("VSS", lower)

        # what a block that places the op-amp whole reads of it
        self.rows = (upper, lower)
        self.channel_top, self.edge, self.trunk_y = channel_top, edge, trunk_y
        return self.top


def draw(layout, design):
    return Assembly(layout, design).draw()
