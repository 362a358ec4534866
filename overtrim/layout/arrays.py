# ============================================================================
# arrays.py    transistor arrays drawn from a primitive plan
# ============================================================================

import klayout.db as db

from overtrim.layout import rings
from overtrim.layout.kit import (CONT_ENCLOSURE, CONT_SIZE, CONT_SPACE, DBU, PSD_MARGIN,
                                 TGO_MARGIN, VIA_PAD, Kit, snap, um)
from overtrim.layout.route import Router
from overtrim.primitives import DUMMY, PCELLS

# ---------------------------------------------------------------------------
# Pitches and clearances, um
# ---------------------------------------------------------------------------
UNIT_GAP     = 0.60
TRACK_WIDTH  = 0.50
TRACK_PITCH  = 1.00
FIRST_TRACK  = 1.20
STRAP_WIDTH  = 0.50
STRAP_PITCH  = 1.00
STRAP_INSET  = 1.00
RING_MARGIN  = 0.80
HEAD_LENGTH  = 0.62
HEAD_CONT    = 0.32
PAD_BOTTOM   = 0.27
PAD_TOP      = 0.53
STUB_WIDTH   = 0.30
BAR_BOTTOM   = -0.40
BAR_TOP      = -0.14
TAP_ROOM     = 1.20
TAP_WIDTH    = 0.60


class Track:
    def __init__(self, net, y):
        self.net = net
        self.y = y


def track_slots(nets, spaced=()):
    """Track slot of each net, counted from the unit; a spaced net keeps an empty slot each side.

    An empty slot on each side of a high-impedance net, such as the first
    stage's output, takes its neighbours from 0.5 um to 1.5 um away and so
    lowers the coupling that sets the net's wiring capacitance.
    """
    slots, slot = [], 0
    for index, net in enumerate(nets):
        if net in spaced and index > 0:
            slot += 1
        slots.append(slot)
        slot += 2 if net in spaced else 1
    return slots


class Row:
    """One row of units in its own frame: gates up, channel down."""

    def __init__(self, kit, plan, index, slots, pitch, spaced=()):
        self.kit = kit
        self.plan = plan
        self.cell = kit.layout.create_cell(f"{plan.cell}_row{index}")
        self.router = Router(kit, self.cell)
        self.slots = slots
        self.pitch = pitch
        self.height = plan.finger_w

        # every row carries the tracks of the whole array, so that mirrored
        # rows meet on the same source track whatever devices each row holds
        used = [plan.nets[device] for row in plan.rows for device in row if device != DUMMY]
        self.gate_nets = list(dict.fromkeys(nets["g"] for nets in used))
        self.channel_nets = (list(dict.fromkeys(nets["d"] for nets in used))
                             + list(dict.fromkeys(nets["s"] for nets in used)))
        self.gate_tracks = [Track(net, self.height + FIRST_TRACK + k * TRACK_PITCH)
                            for k, net in zip(track_slots(self.gate_nets, spaced), self.gate_nets)]
        self.channel_tracks = [Track(net, -FIRST_TRACK - k * TRACK_PITCH)
                               for k, net in zip(track_slots(self.channel_nets, spaced),
                                                 self.channel_nets)]
        self.dummy_bars = []
        self.devices = []

    def track_y(self, tracks, net):
        return next(track.y for track in tracks if track.net == net)

    def draw(self):
        # a dummy is tied off outwards along its row, so only dummies may lie
        # between it and the row's end
        for column, device in enumerate(self.slots):
            if device == DUMMY:
                outside = self.slots[:column] if self._outward(column) < 0 else self.slots[column + 1:]
                if any(other != DUMMY for other in outside):
                    raise ValueError(f"{self.plan.cell}: dummy in slot {column} of "
                                     f"{self.slots} lies between units")
        pcell = PCELLS[self.plan.kind]
        for column, device in enumerate(self.slots):
            placed = self.kit.place(self.cell, pcell, self.plan.finger_w, self.plan.l,
                                    self.plan.ng, column * self.pitch, 0.0)
            self.devices.append((device, placed))
            self._gate(device, placed, column)
            self._channel(device, placed, column)

    def _gate(self, device, placed, column):
        top = self.height
        for gate in placed.gates:
            x0, x1 = gate.left * DBU, gate.right * DBU
            self.router.box("GatPoly", x0, top, x1, top + HEAD_LENGTH)
            usable = x1 - x0 - 2 * CONT_ENCLOSURE
            count = max(1, int((usable - CONT_SIZE) // (CONT_SIZE + CONT_SPACE)) + 1)
            span = count * CONT_SIZE + (count - 1) * CONT_SPACE
            start = snap((x0 + x1 - span) / 2, 0.005)
            for k in range(count):
                left = start + k * (CONT_SIZE + CONT_SPACE)
                self.router.box("Cont", left, top + HEAD_CONT, left + CONT_SIZE,
                                top + HEAD_CONT + CONT_SIZE)
        first, last = placed.gates[0], placed.gates[-1]
        pad = (first.left * DBU, top + PAD_BOTTOM, last.right * DBU, top + PAD_TOP)
        self.router.box("Metal1", *pad)
        centre = snap((pad[0] + pad[2]) / 2, 0.005)
        if device == DUMMY:
            outward = self._outward(column)
            self.dummy_bars.append((outward, pad[1], pad[3], centre))
            return
        y = self.track_y(self.gate_tracks, self.plan.nets[device]["g"])
        self.router.box("Metal1", centre - STUB_WIDTH / 2, top + PAD_BOTTOM,
                        centre + STUB_WIDTH / 2, y)
        self.router.via(centre, y, "Metal1", "Metal2")

    def _channel(self, device, placed, column):
        if device == DUMMY:
            for strip in placed.strips:
                self.router.box("Metal1", strip.left * DBU, BAR_BOTTOM, strip.right * DBU, 0.0)
            outward = self._outward(column)
            inner = placed.strips[-1] if outward < 0 else placed.strips[0]
            self.dummy_bars.append((outward, BAR_BOTTOM, BAR_TOP, inner.center().x * DBU))
            return
        nets = self.plan.nets[device]
        for k, strip in enumerate(placed.strips):
            net = nets["s"] if k % 2 == 0 else nets["d"]
            y = self.track_y(self.channel_tracks, net)
            x = snap(strip.center().x * DBU, 0.005)
            self.router.box("Metal1", strip.left * DBU, y, strip.right * DBU, 0.0)
            self.router.via(x, y, "Metal1", "Metal2")

    def _outward(self, column):
        return -1 if column < len(self.slots) / 2 else 1

    def extent(self):
        """Lowest and highest y drawn in the row frame, tracks included."""
        tracks = [track.y for track in self.gate_tracks + self.channel_tracks]
        low = min(tracks + [BAR_BOTTOM]) - TRACK_WIDTH / 2
        high = max(tracks + [self.height + PAD_TOP]) + TRACK_WIDTH / 2
        return low, high


class Block:
    """An array drawn without its ring, for a ring that the assembly shares."""

    def __init__(self, cell, inner, spines, straps, rail):
        self.cell = cell
        self.inner = inner
        self.spines = spines
        self.straps = straps
        self.rail = rail


def draw(layout, plan, ring=True, spaced=()):
    """Draw the array in its own guard ring with pins, or bare for an assembly.

    A bare array (ring=False) takes tap strips as spines where the ring's
    sides would be, draws no well, oxide or pins, straps every net on Metal3
    at its left side, and returns a Block. The nets in spaced get an empty
    track slot on each side of their tracks and straps.
    """
    kit = Kit(layout)
    top = layout.create_cell(plan.cell)
    router = Router(kit, top)

    pcell = PCELLS[plan.kind]
    pitch = snap(kit.activ_width(pcell, plan.finger_w, plan.l, plan.ng) + UNIT_GAP)
    rows = [Row(kit, plan, index, slots, pitch, spaced) for index, slots in enumerate(plan.rows)]
    for row in rows:
        row.draw()

    # ---------------------------------------------------------------------
    # Stack rows, odd rows mirrored onto the row above
    # ---------------------------------------------------------------------
    offsets, taps = [], []
    for index, row in enumerate(rows):
        if index == 0:
            offsets.append(0.0)
        elif index % 2:
            shared = row.channel_tracks[-1].y
            offsets.append(snap(offsets[-1] + 2 * shared))
        else:
            # rows meet gate to gate over a tap strip, so that no unit lies
            # further than a row from a well or substrate tie (LU.a)
            above = rows[index - 1]
            lowest_gate = offsets[-1] - above.gate_tracks[-1].y
            gap = TRACK_PITCH + TAP_ROOM
            taps.append(snap(lowest_gate - gap / 2, 0.005))
            offsets.append(snap(lowest_gate - gap - row.gate_tracks[-1].y))
    placements = []
    for index, row in enumerate(rows):
        mirror = index % 2 == 1
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, db.Vector(0, um(offsets[index])))
        top.insert(db.CellInstArray(row.cell.cell_index(), trans))
        placements.append((row, offsets[index], mirror))

    def global_y(offset, mirror, y):
        return snap(offset - y if mirror else offset + y, 0.005)

    tracks = {}
    lows, highs = [], []
    for row, offset, mirror in placements:
        for track in row.gate_tracks + row.channel_tracks:
            tracks.setdefault(track.net, set()).add(global_y(offset, mirror, track.y))
        low, high = row.extent()
        ends = [global_y(offset, mirror, low), global_y(offset, mirror, high)]
        lows.append(min(ends))
        highs.append(max(ends))

    # ---------------------------------------------------------------------
    # Strap zones and ring
    # ---------------------------------------------------------------------
    if ring:
        strapped = [net for net in tracks if len(tracks[net]) > 1]
    else:
        strapped = [net for net in tracks if net != plan.rail]
    width = len(rows[0].slots) * pitch - UNIT_GAP
    # a bare array straps its nets on the left side only, as the assembly
    # drops every net from one side anyway
    strap_slots = track_slots(strapped, spaced)
    zone = STRAP_INSET + ((strap_slots[-1] + 1) if strapped else 0) * STRAP_PITCH
    left_edge, right_edge = -zone, width + (zone if ring else STRAP_INSET)
    inner = (snap(left_edge - RING_MARGIN), snap(min(lows) - RING_MARGIN),
             snap(right_edge + RING_MARGIN), snap(max(highs) + RING_MARGIN))
    tie = "nwell" if plan.kind == "pmos" else "substrate"
    if ring:
        ring = rings.guard_ring(router, tie, inner)
        if ring.net != plan.rail:
            raise RuntimeError(f"{plan.cell}: ring net {ring.net} is not the rail {plan.rail}")
        ring_left, ring_right = ring.side_centre("left"), ring.side_centre("right")
    else:
        ring_left = snap(inner[0] - rings.RING_WIDTH / 2, 0.005)
        ring_right = snap(inner[2] + rings.RING_WIDTH / 2, 0.005)
        # spines and end strips close a tap frame around the bare array, so that
        # every unit keeps a tie within reach (LU.a) wherever the assembly puts it
        for x in (ring_left, ring_right):
            rings.tap_strip(router, tie, (x - rings.RING_WIDTH / 2, inner[1],
                                          x + rings.RING_WIDTH / 2, inner[3]))
        for y in (inner[1] - rings.RING_WIDTH, inner[3]):
            rings.tap_strip(router, tie, (ring_left - rings.RING_WIDTH / 2, y,
                                          ring_right + rings.RING_WIDTH / 2, y + rings.RING_WIDTH))
    for y in taps:
        rings.tap_strip(router, tie, (ring_left + rings.RING_WIDTH / 2, y - TAP_WIDTH / 2,
                                      ring_right - rings.RING_WIDTH / 2, y + TAP_WIDTH / 2))

    # ---------------------------------------------------------------------
    # Tracks, straps, dummies
    # ---------------------------------------------------------------------
    for net, ys in tracks.items():
        for y in ys:
            if net == plan.rail:
                router.box("Metal2", ring_left, y - TRACK_WIDTH / 2, ring_right, y + TRACK_WIDTH / 2)
                router.via(ring_left, y, "Metal1", "Metal2")
                router.via(ring_right, y, "Metal1", "Metal2")
            else:
                router.box("Metal2", left_edge, y - TRACK_WIDTH / 2, right_edge, y + TRACK_WIDTH / 2)

    straps = {}
    for k, net in zip(strap_slots, strapped):
        ys = sorted(tracks[net])
        sides = [-STRAP_INSET - (k + 0.5) * STRAP_PITCH]
        if ring:
            sides.append(width + STRAP_INSET + (k + 0.5) * STRAP_PITCH)
        for x in sides:
            x = snap(x, 0.005)
            router.path("Metal3", [(x, ys[0]), (x, ys[-1])], STRAP_WIDTH)
            for y in ys:
                router.via(x, y, "Metal2", "Metal3")
            straps.setdefault(net, []).append((x, ys))

    for row, offset, mirror in placements:
        for outward, y0, y1, x_from in row.dummy_bars:
            x_to = ring_left if outward < 0 else ring_right
            a, b = global_y(offset, mirror, y0), global_y(offset, mirror, y1)
            router.box("Metal1", x_from, a, x_to, b)

    # ---------------------------------------------------------------------
    # Implants and oxide over the units
    # ---------------------------------------------------------------------
    # pSD covers each row on its own, so that it stays off the tap strips
    # between rows, which are n-type ties in the well
    for row, offset, mirror in placements:
        units = db.Region()
        for _, placed in row.devices:
            box = placed.activ
            if mirror:
                box = box.transformed(db.Trans(db.Trans.M0, db.Vector(0, um(offset))))
            else:
                box = box.moved(db.Vector(0, um(offset)))
            units.insert(box)
        if plan.kind == "pmos":
            area = units.bbox()
            top.shapes(kit.layer("pSD")).insert(area.enlarged(um(PSD_MARGIN[0]), um(PSD_MARGIN[1])))
    if not ring:
        return Block(top, inner, (ring_left, ring_right), straps, plan.rail)
    outer = ring.outer
    router.box("ThickGateOx", outer[0] - TGO_MARGIN, outer[1] - TGO_MARGIN,
               outer[2] + TGO_MARGIN, outer[3] + TGO_MARGIN)

    # ---------------------------------------------------------------------
    # Pins
    # ---------------------------------------------------------------------
    for net in plan.ports:
        if net == plan.rail:
            router.pin("Metal1", net, ring.outer[0], inner[1], inner[0], inner[1] + 2.0)
        elif net in straps:
            x, ys = straps[net][0]
            router.pin("Metal3", net, x - STRAP_WIDTH / 2, ys[-1] - VIA_PAD / 2,
                       x + STRAP_WIDTH / 2, ys[-1] + VIA_PAD / 2)
        elif net in tracks:
            y = min(tracks[net])
            router.pin("Metal2", net, left_edge, y - TRACK_WIDTH / 2,
                       left_edge + 1.0, y + TRACK_WIDTH / 2)
        else:
            raise RuntimeError(f"{plan.cell}: port {net} has no wire to carry its pin")
    return top
