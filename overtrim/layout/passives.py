# ============================================================================
# passives.py    cap_cmim and rppd arrays drawn from a primitive plan
# ============================================================================

from overtrim.layout import rings
from overtrim.layout.kit import DBU, TOP_VIA_BELOW, TOP_VIA_SIZE, Kit, snap
from overtrim.layout.route import Router
from overtrim.primitives import DUMMY, PCELLS, TOP_SPACE, TOP_WIDTH, ParameterError

# ---------------------------------------------------------------------------
# MIM array, um
# ---------------------------------------------------------------------------
M5_MARGIN    = 0.60
TIE_VIA_AT   = 0.80
TIE_REACH    = TIE_VIA_AT + TOP_VIA_SIZE + 0.42
LINK_WIDTH   = 1.00
FRAME_WIDTH  = 1.00
RING_MARGIN  = 0.80
PIN_SIZE     = 0.50

# ---------------------------------------------------------------------------
# rppd array, um
# ---------------------------------------------------------------------------
SEGMENT_GAP  = 1.00


# ---------------------------------------------------------------------------
# cap_cmim unit array
# ---------------------------------------------------------------------------

def _channel(plan, row, name):
    """Channel whose bus takes the top plate of an active unit (channel c lies above row c)."""
    if plan.groups == 1:
        return row
    group = int(name[1:])
    return row if row % 2 == group else row - 1


def _bus_room(plan, kit, unit):
    """Refuse a spacing that leaves no room for a TopMetal1 bus between two plates."""
    mim = max(kit.shapes(unit, "MIM"), key=lambda box: box.area())
    plate = max(kit.shapes(unit, "TopMetal1"), key=lambda box: box.area())
    inset = min(plate.left - mim.left, plate.bottom - mim.bottom,
                mim.right - plate.right, mim.top - plate.top) * DBU
    needed = round(TOP_WIDTH + 2 * TOP_SPACE - 2 * inset, 6)
    if plan.spacing < needed - 1e-9:
        raise ParameterError(f"{plan.cell}: spacing = {plan.spacing!r} at side = {plan.side!r}: "
                             f"must be at least {needed:g} um, so that a TopMetal1 bus runs "
                             f"between rows of top plates, which the cmim PCell insets by "
                             f"{inset:g} um at this side")
    if plate.width() * DBU < TOP_WIDTH - 1e-9:
        raise ParameterError(f"{plan.cell}: side = {plan.side!r}: the cmim PCell's top plate "
                             f"is {plate.width() * DBU:g} um wide, under {TOP_WIDTH:g} um")


def draw_cmim(layout, plan, pins=True):
    kit = Kit(layout)
    top = layout.create_cell(plan.cell)
    router = Router(kit, top)
    side, spacing, pitch = plan.side, plan.spacing, plan.pitch
    rows, columns = len(plan.rows), len(plan.rows[0])
    unit = kit.pcell(PCELLS["cmim"], {"w": f"{side:g}u", "l": f"{side:g}u"})
    half = TOP_WIDTH / 2
    _bus_room(plan, kit, unit)

    def x0(column):
        return snap(column * pitch)

    def y0(row):
        return snap(row * pitch)

    def bus_y(channel):
        return snap(channel * pitch + side + spacing / 2, 0.005)

    for row, column, name in plan.units():
        kit.place_at(top, unit, "MIM", x0(column), y0(row))

    # ---------------------------------------------------------------------
    # Top plates: tabs into the channels, buses out to the spines
    # ---------------------------------------------------------------------
    left_spine = snap(-TIE_REACH - TOP_SPACE - half, 0.005)
    right_spine = snap(x0(columns - 1) + side + TIE_REACH + TOP_SPACE + half, 0.005)
    spine_x = {"T0": left_spine, "T1": right_spine}
    buses = {}
    for row, column, name in plan.units():
        if name == DUMMY:
            continue
        channel = _channel(plan, row, name)
        centre = snap(x0(column) + side / 2, 0.005)
        router.box("TopMetal1", centre - half, y0(row) + side / 2, centre + half, bus_y(channel))
        buses.setdefault((channel, name), []).append(centre)

    spans = {}
    for (channel, name), centres in buses.items():
        y = bus_y(channel)
        if spine_x[name] < min(centres):
            x_from, x_to = spine_x[name] - half, max(centres) + half
        else:
            x_from, x_to = min(centres) - half, spine_x[name] + half
        router.box("TopMetal1", x_from, y - half, x_to, y + half)
        spans.setdefault(name, []).append(y)
    for name, ys in spans.items():
        x = spine_x[name]
        router.box("TopMetal1", x - half, min(ys) - half, x + half, max(ys) + half)

    # ---------------------------------------------------------------------
    # Bottom plates of the active units, joined on Metal5
    # ---------------------------------------------------------------------
    margin = M5_MARGIN
    active_rows = range(1, rows - 1)
    active_columns = range(1, columns - 1)
    for row in active_rows:
        for column in active_columns:
            if column + 1 in active_columns:
                router.box("Metal5", x0(column) + side + margin, y0(row) - margin,
                           x0(column + 1) - margin, y0(row) + side + margin)
            if row + 1 in active_rows:
                if column + 1 in active_columns:
                    x = snap(x0(column) + side + spacing / 2, 0.005)
                elif len(active_columns) == 1:
                    x = snap(x0(column) + side / 2, 0.005)
                else:
                    continue
                router.box("Metal5", x - LINK_WIDTH / 2, y0(row) + side + margin,
                           x + LINK_WIDTH / 2, y0(row + 1) - margin)

    # ---------------------------------------------------------------------
    # Dummies: both plates tied, frame on Metal5
    # ---------------------------------------------------------------------
    ring_rows = (0, rows - 1)
    ring_columns = (0, columns - 1)
    for row, column, name in plan.units():
        if name != DUMMY:
            continue
        _tie(router, x0(column), y0(row), side, _outward(row, column, rows, columns))
        if row in ring_rows and column + 1 < columns:
            router.box("Metal5", x0(column) + side + margin, y0(row) - margin,
                       x0(column + 1) - margin, y0(row) + side + margin)
        if column in ring_columns and row + 1 < rows:
            router.box("Metal5", x0(column) - margin, y0(row) + side + margin,
                       x0(column) + side + margin, y0(row + 1) - margin)

    # ---------------------------------------------------------------------
    # Substrate ring, frame taken down to it
    # ---------------------------------------------------------------------
    reach = TIE_REACH + RING_MARGIN
    left = (left_spine - half if "T0" in spans else -TIE_REACH) - RING_MARGIN
    right = (right_spine + half if "T1" in spans else x0(columns - 1) + side + TIE_REACH) + RING_MARGIN
    inner = (snap(left), snap(-reach), snap(right), snap(y0(rows - 1) + side + reach))
    ring = rings.guard_ring(router, "substrate", inner)
    bottom, upper = ring.side_centre("bottom"), ring.side_centre("top")
    for column in range(1, columns - 1):
        x = snap(x0(column) + side / 2, 0.005)
        for y_from, y_ring in ((y0(0) - margin, bottom), (y0(rows - 1) + side + margin, upper)):
            router.box("Metal5", x - FRAME_WIDTH / 2, y_from, x + FRAME_WIDTH / 2, y_ring)
            router.via(x, y_ring, "Metal1", "Metal5")

    # ---------------------------------------------------------------------
    # Pins
    # ---------------------------------------------------------------------
    x, y = x0(1) - margin, y0(1) + side / 2
    router.box("Metal5", x, y - PIN_SIZE / 2, x + PIN_SIZE, y + PIN_SIZE / 2)
    top.terminals = {name: (spine_x[name], min(ys), max(ys)) for name, ys in spans.items()}
    top.terminals[plan.bottom] = (x + PIN_SIZE / 2, y, y)
    top.ring = ring
    if not pins:
        return top
    for name, ys in spans.items():
        x, y = spine_x[name], max(ys)
        router.pin("TopMetal1", name, x - half, y - half, x + half, y + half)
    x, y = x0(1) - margin, y0(1) + side / 2
    router.pin("Metal5", plan.bottom, x, y - PIN_SIZE / 2, x + PIN_SIZE, y + PIN_SIZE / 2)
    router.pin("Metal1", plan.rail, ring.outer[0], inner[1], inner[0], inner[1] + 2.0)
    return top


def _outward(row, column, rows, columns):
    if column == 0:
        return (-1, 0)
    if column == columns - 1:
        return (1, 0)
    return (0, -1) if row == 0 else (0, 1)


def _tie(router, x, y, side, direction):
    """TopMetal1 tab from a dummy's top plate out over its own Metal5, with a TopVia1."""
    half = TOP_WIDTH / 2
    cut = TOP_VIA_SIZE / 2
    pad = TOP_VIA_BELOW / 2
    dx, dy = direction
    centre_x, centre_y = x + side / 2, y + side / 2
    if dx:
        edge = x + side if dx > 0 else x
        via = edge + dx * (TIE_VIA_AT + cut)
        router.box("TopMetal1", centre_x, centre_y - half, edge + dx * TIE_REACH, centre_y + half)
        router.box("Metal5", edge, centre_y - pad, via + dx * pad, centre_y + pad)
        router.box("TopVia1", via - cut, centre_y - cut, via + cut, centre_y + cut)
    else:
        edge = y + side if dy > 0 else y
        via = edge + dy * (TIE_VIA_AT + cut)
        router.box("TopMetal1", centre_x - half, centre_y, centre_x + half, edge + dy * TIE_REACH)
        router.box("Metal5", centre_x - pad, edge, centre_x + pad, via + dy * pad)
        router.box("TopVia1", centre_x - cut, via - cut, centre_x + cut, via + cut)


# ---------------------------------------------------------------------------
# rppd segment array
# ---------------------------------------------------------------------------

def draw_rppd(layout, plan, pins=True):
    kit = Kit(layout)
    top = layout.create_cell(plan.cell)
    router = Router(kit, top)
    segment = kit.pcell(PCELLS["rppd"], {"w": f"{plan.w:g}u", "l": f"{plan.l:g}u", "b": "0"})
    pitch = snap(plan.w + SEGMENT_GAP)

    heads = []
    extent = None
    for index, name in enumerate(plan.slots):
        shift = kit.place_at(top, segment, "PolyRes", index * pitch, 0.0)
        metal = sorted((box.transformed(shift) for box in kit.shapes(segment, "Metal1")),
                       key=lambda box: box.bottom)
        if len(metal) != 2:
            raise RuntimeError(f"rppd PCell drew {len(metal)} Metal1 heads, not 2")
        heads.append(metal)
        box = segment.bbox().transformed(shift)
        extent = box if extent is None else extent + box

    def um_box(box):
        return box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU

    left, bottom, right, upper = um_box(extent)
    inner = (snap(left - RING_MARGIN), snap(bottom - RING_MARGIN),
             snap(right + RING_MARGIN), snap(upper + RING_MARGIN))
    ring = rings.guard_ring(router, "substrate", inner)

    # ---------------------------------------------------------------------
    # Joins between segments, dummies to the ring
    # ---------------------------------------------------------------------
    labels, joints = {}, {}
    active = [index for index, name in enumerate(plan.slots) if name != DUMMY]
    for index in active:
        for head in heads[index]:
            router.box("Metal1", *um_box(head))
    if plan.connection == "series":
        for position, index in enumerate(active):
            low, high = plan.ends[plan.slots[index]]
            up = 1 if position % 2 == 0 else 0
            labels.setdefault(low, um_box(heads[index][1 - up]))
            labels.setdefault(high, um_box(heads[index][up]))
            joints.setdefault(low, []).append(um_box(heads[index][1 - up]))
            joints.setdefault(high, []).append(um_box(heads[index][up]))
            if position + 1 < len(active):
                a, b = um_box(heads[index][up]), um_box(heads[active[position + 1]][up])
                router.box("Metal1", a[0], a[1], b[2], a[3])
    else:
        for end, net in ((0, "R0"), (1, "R1")):
            a, b = um_box(heads[active[0]][end]), um_box(heads[active[-1]][end])
            router.box("Metal1", a[0], a[1], b[2], a[3])
            labels[net] = (a[0], a[1], b[2], a[3])

    for index, name in enumerate(plan.slots):
        if name != DUMMY:
            continue
        x_to = ring.side_centre("left") if index == 0 else ring.side_centre("right")
        for head in heads[index]:
            x_from, y_low, x_far, y_high = um_box(head)
            x_from = x_far if index == 0 else x_from
            router.box("Metal1", x_from, y_low, x_to, y_high)

    # ---------------------------------------------------------------------
    # Pins
    # ---------------------------------------------------------------------
    top.terminals = labels
    top.joints = joints
    top.ring = ring
    if not pins:
        return top
    for net in plan.ports:
        if net == plan.rail:
            router.pin("Metal1", net, ring.outer[0], inner[1], inner[0], inner[1] + 2.0)
            continue
        if net not in labels:
            raise RuntimeError(f"{plan.cell}: port {net} has no wire to carry its pin")
        router.pin("Metal1", net, *labels[net])
    return top
