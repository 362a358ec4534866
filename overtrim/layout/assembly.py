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
TRUNK_WIDTH   = 0.50
TRUNK_PITCH   = 1.00
STUB_WIDTH    = 0.50
STUB_SPACE    = 0.40
PIN_LENGTH    = 2.00

# Nets of each primitive's ports in the op-amp
PAIR_NETS   = {"DA": "DA", "DB": "X1", "GA": "INN", "GB": "INP", "S": "TAIL"}
BIAS_NETS   = {"D0": "IBIAS", "D1": "TAIL", "D2": "OUT"}
LOAD_NETS   = {"D0": "DA", "D1": "X1"}
DRIVER_NETS = {"OUT": "OUT", "X1": "X1"}
CC_NETS     = {"T0": "CZ", "T1": "CZ", "B": "OUT"}

# Trunks across the channel, from the upper row down
TRUNKS     = ["IBIAS", "TAIL", "INN", "INP", "DA", "X1", "CZ", "OUT", "VSS"]
PINNED     = ["IBIAS", "INN", "INP", "OUT"]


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
    return found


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

    def __init__(self, top, cell, dx, dy, flip=False):
        self.dx, self.dy, self.flip = snap(dx), snap(dy), flip
        rotation = db.Trans.M0 if flip else db.Trans.R0
        self.trans = db.Trans(rotation, db.Vector(um(self.dx), um(self.dy)))
        top.insert(db.CellInstArray(cell.cell_index(), self.trans))

    def x(self, x):
        return snap(x + self.dx, 0.005)

    def y(self, y):
        return snap((-y if self.flip else y) + self.dy, 0.005)

    def box(self, box):
        x0, y0, x1, y1 = box
        low, high = sorted((self.y(y0), self.y(y1)))
        return (self.x(x0), low, self.x(x1), high)


class Stub:
    """A Metal3 drop from a terminal (x, y) to its net's trunk."""

    def __init__(self, net, x, y, choices=()):
        self.net = net
        self.x = x
        self.y = y
        self.choices = list(choices)


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------
class Assembly:
    def __init__(self, layout, design):
        self.kit = Kit(layout)
        self.layout = layout
        self.design = design
        self.top = layout.create_cell(opamp.CELL)
        self.router = Router(self.kit, self.top)
        self.plans = plans(design)
        self.stubs = []

    def ring_row(self, kind, blocks, left, edge, upper):
        """Bare arrays left to right in one ring; edge is the ring's inner side at the channel."""
        placed = []
        x = left
        for block, nets in blocks:
            inner = block.inner
            dx = x + rings.RING_WIDTH - inner[0]
            if upper:
                dy = edge + RING_MARGIN - inner[1]
            else:
                dy = edge - RING_MARGIN - inner[3]
            where = Placed(self.top, block.cell, dx, dy)
            placed.append((block, nets, where))
            x = where.x(inner[2]) + rings.RING_WIDTH + BLOCK_GAP

        lows = [where.y(block.inner[1]) for block, _, where in placed]
        highs = [where.y(block.inner[3]) for block, _, where in placed]
        right = max(where.x(block.inner[2]) for block, _, where in placed) + rings.RING_WIDTH
        inner = (snap(left - RING_MARGIN), snap(min(lows) - RING_MARGIN),
                 snap(right + RING_MARGIN), snap(max(highs) + RING_MARGIN))
        ring = rings.guard_ring(self.router, kind, inner)

        # spines from ring side to ring side
        for block, nets, where in placed:
            for spine in block.spines:
                centre = where.x(spine)
                self.router.box("Metal1", centre - rings.RING_WIDTH / 2, inner[1],
                                centre + rings.RING_WIDTH / 2, inner[3])
        self.router.box("ThickGateOx", ring.outer[0] - TGO_MARGIN, ring.outer[1] - TGO_MARGIN,
                        ring.outer[2] + TGO_MARGIN, ring.outer[3] + TGO_MARGIN)

        # straps drop to the channel from one side of their block
        for block, nets, where in placed:
            for port, sides in block.straps.items():
                ends = []
                for x, ys in sides:
                    y = where.y(min(ys)) if upper else where.y(max(ys))
                    ends.append((where.x(x), y))
                self.stubs.append(Stub(nets[port], ends[0][0], ends[0][1], ends))
        return ring

    def draw(self):
        layout = self.layout
        blocks = {}
        for name in ("mirror_p", "pair_p", "mirror_n", "driver_n"):
            blocks[name] = arrays.draw(layout, self.plans[name], ring=False)
        cc = passives.draw_cmim(layout, self.plans["cc_array"], pins=False)
        rz = passives.draw_rppd(layout, self.plans["rz_array"], pins=False)
        self._rename(blocks, cc, rz)

        # upper row: bias mirror and input pair in one n-well ring
        upper = self.ring_row("nwell", [(blocks["mirror_p"], BIAS_NETS),
                                        (blocks["pair_p"], PAIR_NETS)],
                              left=0.0, edge=0.0, upper=True)

        # Miller capacitor to its right, bottoms level
        cc_ring = cc.ring
        cc_left = upper.outer[2] + rings.NWELL_OUTSET + RING_SPACE
        cc_at = Placed(self.top, cc, cc_left - cc_ring.outer[0],
                       upper.outer[1] - cc_ring.outer[1])
        for port, (x, low, high) in cc.terminals.items():
            metal = "TopMetal1" if port != "B" else "Metal5"
            self.router.via(cc_at.x(x), cc_at.y(low), "Metal3", metal)
            self.stubs.append(Stub(CC_NETS[port], cc_at.x(x), cc_at.y(low)))
        self.stubs.append(Stub("VSS", cc_at.x(cc_ring.side_centre("left")),
                               cc_at.y(cc_ring.side_centre("bottom"))))

        # channel
        channel_top = upper.outer[1] - rings.NWELL_OUTSET - CHANNEL_SPACE
        trunk_y = {net: snap(channel_top - TRUNK_WIDTH / 2 - k * TRUNK_PITCH, 0.005)
                   for k, net in enumerate(TRUNKS)}
        channel_bottom = snap(channel_top - len(TRUNKS) * TRUNK_PITCH - CHANNEL_SPACE)

        # lower row: load mirror and driver in one substrate ring, then Rz,
        # ending under the capacitor's left side
        rz_box = rz.ring.outer
        widths = sum(blocks[name].inner[2] - blocks[name].inner[0] + 2 * rings.RING_WIDTH
                     for name in ("mirror_n", "driver_n")) + BLOCK_GAP
        lower_left = snap(cc_left - RING_SPACE - widths - RING_MARGIN - rings.RING_WIDTH)
        lower = self.ring_row("substrate", [(blocks["mirror_n"], LOAD_NETS),
                                            (blocks["driver_n"], DRIVER_NETS)],
                              left=lower_left, edge=channel_bottom - rings.RING_WIDTH, upper=False)
        self.stubs.append(Stub("VSS", lower.side_centre("right"), lower.side_centre("top")))

        # Rz beside the driver's gate, flipped so that its ends face the channel
        rz_at = Placed(self.top, rz, lower.outer[2] + RING_SPACE - rz_box[0],
                       lower.outer[3] + rz_box[1], flip=True)
        nets = rz_nets(len(self.plans["rz_array"].segments()))
        for port, head in rz.terminals.items():
            net = nets.get(port)
            if net is None:
                raise LayoutError(f"Rz port {port} has no net in the op-amp")
            x0, y0, x1, y1 = rz_at.box(head)
            x, y = snap((x0 + x1) / 2, 0.005), snap((y0 + y1) / 2, 0.005)
            if net.startswith("RZ"):
                self.router.label("Metal1", net, x, y)
                continue
            self.router.via(x, y, "Metal1", "Metal3")
            self.stubs.append(Stub(net, x, y))
        self.stubs.append(Stub("VSS", rz_at.x(rz.ring.side_centre("left")),
                               rz_at.y(rz.ring.side_centre("bottom"))))

        # substrate rings join the VSS trunk through stacks at their corners
        for stub in self.stubs:
            if stub.net == "VSS":
                self.router.via(stub.x, stub.y, "Metal1", "Metal3")

        self._route(trunk_y)
        self._pins(upper, lower, trunk_y)
        return self.top

    # -----------------------------------------------------------------------
    # Channel routing
    # -----------------------------------------------------------------------
    def _route(self, trunk_y):
        self._choose_sides(trunk_y)
        spans = {}
        for stub in self.stubs:
            if stub.net not in trunk_y:
                raise LayoutError(f"net {stub.net} has no trunk in the channel")
            y = trunk_y[stub.net]
            self.router.box("Metal3", stub.x - STUB_WIDTH / 2, min(stub.y, y) - STUB_WIDTH / 2,
                            stub.x + STUB_WIDTH / 2, max(stub.y, y) + STUB_WIDTH / 2)
            self.router.via(stub.x, y, "Metal3", "Metal4")
            spans.setdefault(stub.net, []).append(stub.x)
        self.spans = spans
        for net, xs in spans.items():
            y = trunk_y[net]
            if len(xs) > 1 or net in PINNED:
                self.router.box("Metal4", min(xs) - TRUNK_WIDTH / 2, y - TRUNK_WIDTH / 2,
                                max(xs) + TRUNK_WIDTH / 2, y + TRUNK_WIDTH / 2)
            if net not in PINNED and net not in ("VDD", "VSS"):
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
    def _pins(self, upper, lower, trunk_y):
        left = min(upper.outer[0], lower.outer[0])
        for net in PINNED:
            y = trunk_y[net]
            xs = self.spans.get(net)
            if not xs:
                raise LayoutError(f"port {net} has no wire to carry its pin")
            self.router.box("Metal4", left, y - TRUNK_WIDTH / 2, min(xs), y + TRUNK_WIDTH / 2)
            self.router.pin("Metal4", net, left, y - TRUNK_WIDTH / 2, left + PIN_LENGTH,
                            y + TRUNK_WIDTH / 2)
        self.router.pin("Metal1", "VDD", upper.outer[0], upper.inner[1],
                        upper.inner[0], upper.inner[1] + PIN_LENGTH)
        self.router.pin("Metal1", "VSS", lower.outer[0], lower.inner[1],
                        lower.inner[0], lower.inner[1] + PIN_LENGTH)

    def _rename(self, blocks, cc, rz):
        names = {"mirror_p": "opamp_bias", "pair_p": "opamp_pair", "mirror_n": "opamp_load",
                 "driver_n": "opamp_driver"}
        for key, block in blocks.items():
            block.cell.name = names[key]
        cc.name = "opamp_cc"
        rz.name = "opamp_rz"


def draw(layout, design):
    return Assembly(layout, design).draw()
