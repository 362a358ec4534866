# ============================================================================
# tia.py    TIA layout, the op-amp beside its feedback network
# ============================================================================

from overtrim import opamp, primitives, tia
from overtrim.layout import arrays, assembly, passives, rings
from overtrim.layout.assembly import (PIN_LENGTH, RING_MARGIN, RING_SPACE, TRUNK_PITCH,
                                      TRUNK_WIDTH, Floor, LayoutError, Placed, Stub,
                                      channel_edge, device_array, series_array, trunk_at)

# Nets of the feedback capacitor's plates
CF_NETS = {"T0": "IN", "B": "OUT"}
PINNED  = ["IN", "VREF", "OUT", "IBIAS"] + opamp.TRIM_PINS + tia.GAIN_PINS
UPPER   = ["tia_inv_p"]
LOWER   = ["tia_inv_n", "tia_switches"]


# ---------------------------------------------------------------------------
# Plans and nets from the record
# ---------------------------------------------------------------------------
def plans(design):
    """Primitive plans of the TIA's own devices, from its design record."""
    bits = range(tia.GAIN_BITS)
    switches = {}
    for bit in bits:
        low, high = tia.bit_nodes(bit)
        # neighbouring switches share a node, so alternate bits put it on the
        # same side and the array keeps one track a net
        ends = (low, high) if bit % 2 == 0 else (high, low)
        switches[f"S{bit}"] = ((ends[0], f"GB{bit}", ends[1]), 1)
    return {
        "tia_switches": device_array("tia_switches", design.switch, switches, 1),
        "tia_inv_n":    device_array("tia_inv_n", design.inv_n, {
            f"N{bit}": ((f"GB{bit}", f"GAIN{bit}", "VSS"), 1) for bit in bits}, 1),
        "tia_inv_p":    device_array("tia_inv_p", design.inv_p, {
            f"P{bit}": ((f"GB{bit}", f"GAIN{bit}", "VDD"), 1) for bit in bits}, 1),
        "tia_fixed":    series_array("tia_fixed", design.fixed_w, design.fixed_l,
                                     design.fixed_segments),
        "tia_trim":     series_array("tia_trim", design.gain_w, design.gain_l,
                                     sum(design.weights)),
        "tia_cf":       primitives.cmim_array("tia_cf", {
            "primitive": "cmim_array", "side": design.cf_side, "units": design.cf_units,
            "spacing": opamp.CC_SPACING, "groups": 1}),
    }


def trim_nets(design):
    """Nets along the trim segments from IN to TF, inner joints named as in the netlist."""
    nets = []
    for bit, weight in enumerate(design.weights):
        low, _ = tia.bit_nodes(bit)
        nets += [low] + [f"G{bit}_{k}" for k in range(1, weight)]
    return nets + [tia.bit_nodes(tia.GAIN_BITS - 1)[1]]


def fixed_nets(design):
    """Nets along the fixed string from TF to OUT."""
    return ["TF"] + [f"F{k}" for k in range(1, design.fixed_segments)] + ["OUT"]


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------
class Feedback(Floor):
    """The op-amp's cell placed whole, right of the feedback network and its switches."""

    def __init__(self, layout, design):
        super().__init__(layout, tia.CELL, PINNED)
        self.design = design
        self.plans = plans(design)

    def string(self, row, cell, nets, taps, x, face, upper):
        """An rppd series array beside a row: taps dropped to trunks, other joints labelled."""
        where = self.beside(cell, x, face, upper)
        row.extra.append(where)
        used = set()
        for index, net in enumerate(nets):
            port = f"R{index}"
            if net not in taps:
                row.labels.append(("Metal1", net) + where.centre(cell.terminals[port]))
                continue
            # a joint lies on a head of each of its two segments, and each tap
            # takes a segment that no other tap holds, so that a drop from the
            # far side never runs down onto another tap's via
            head = next((head for head in cell.joints[port] if head[0] not in used), None)
            if head is None:
                raise LayoutError(f"{cell.name}: tap {net} finds no segment free of another tap")
            used.add(head[0])
            row.vias.append(where.centre(head) + ("Metal1", "Metal3"))
            row.stubs.append(Stub(net, *where.centre(head)))
        self.tie(row, where)
        return where.x(cell.ring.outer[2]) + RING_SPACE

    def draw(self):
        layout, design = self.layout, self.design
        amp = assembly.Assembly(layout, design.opamp)
        amp.draw()
        blocks = {name: arrays.draw(layout, self.plans[name], ring=False) for name in UPPER + LOWER}
        cf = passives.draw_cmim(layout, self.plans["tia_cf"], pins=False)
        fixed = passives.draw_rppd(layout, self.plans["tia_fixed"], pins=False)
        trim = passives.draw_rppd(layout, self.plans["tia_trim"], pins=False)

        def bare(name):
            return [(blocks[name], {port: port for port in blocks[name].straps})]

        def width(cell):
            return cell.ring.outer[2] - cell.ring.outer[0]

        # IN ends the trim array on the op-amp's side, next to its INN pin
        along = trim_nets(design)[::-1]
        taps = {node for bit in range(tia.GAIN_BITS) for node in tia.bit_nodes(bit)}
        string = fixed_nets(design)

        # Cf, the fixed string and the inverters' PMOS above the channel; the
        # inverters' NMOS and the switches in one substrate ring below it, then
        # the trim segments
        def build(offset, edge):
            fixed_x = width(cf) + RING_SPACE
            left = fixed_x + width(fixed) + RING_SPACE + RING_MARGIN + rings.RING_WIDTH
            upper = self.ring_row("nwell", bare("tia_inv_p"), left, 0.0, upper=True)
            self.capacitor(upper, cf, CF_NETS, 0.0, upper.outer[1], upper=True)
            self.string(upper, fixed, string, {string[0], string[-1]}, fixed_x,
                        upper.outer[1], upper=True)

            lower = self.ring_row("substrate", bare("tia_inv_n") + bare("tia_switches"),
                                  offset + RING_MARGIN + rings.RING_WIDTH, edge, upper=False)
            lower.stubs.append(Stub("VSS", lower.outer[2] - rings.RING_WIDTH / 2,
                                    lower.outer[3] - rings.RING_WIDTH / 2))
            self.string(lower, trim, along, taps, lower.outer[2] + RING_SPACE, lower.outer[3],
                        upper=False)
            return upper, lower

        # trunks: the op-amp's pins carried on at their own heights, the TIA's
        # nets in the slots between them
        carried = {net: amp.trunk_y[pin] for pin, net in tia.OPAMP_NETS.items()
                   if pin in amp.pinned}

        def slot_of(y):
            return round((amp.channel_top - TRUNK_WIDTH / 2 - y) / TRUNK_PITCH)

        taken = {slot_of(y) for y in carried.values()}
        upper, lower = build(0.0, amp.edge)
        above = {stub.net for stub in upper.stubs}
        fresh = list(dict.fromkeys(stub.net for stub in upper.stubs + lower.stubs
                                   if stub.net not in carried))

        # VSS takes the free slot nearest IN, so that no gain line runs beside
        # the summing node
        free = [slot for slot in range(max(taken) + 2) if slot not in taken]
        shield = min(free, key=lambda slot: (abs(slot - slot_of(carried["IN"])), slot))
        slots = {"VSS": shield}

        # Then, below every carried trunk that a drop from above reaches, the
        # gate lines, TF and the trim taps, a slot apart. A drop from above
        # then ends over the trunks of every deeper group, so the trim taps,
        # which move with the record's weights, meet none of them.
        gates = [f"GB{bit}" for bit in range(tia.GAIN_BITS)] + tia.GAIN_PINS
        joints = [tia.bit_nodes(bit)[1] for bit in range(tia.GAIN_BITS - 1)]
        groups = [gates, ["TF"], joints]
        stray = sorted(set(fresh) - set(slots) - {net for group in groups for net in group})
        if stray:
            raise LayoutError(f"nets {', '.join(stray)} have no trunk in the TIA's channel")
        start = max((slot_of(y) for net, y in carried.items() if net in above),
                    default=shield) + 2
        free = [slot for slot in range(start, start + len(taken) + len(fresh) + len(groups) + 1)
                if slot not in taken and slot != shield]
        for group in groups:
            for net in group:
                slots[net] = free.pop(0)
            free.pop(0)
        trunk_y = dict(carried)
        trunk_y.update({net: trunk_at(amp.channel_top, slot) for net, slot in slots.items()})
        deepest = max(list(taken) + list(slots.values()))
        edge = min(amp.edge, channel_edge(amp.channel_top, deepest + 1))

        upper, lower = self.settle(lambda offset: build(offset, edge), trunk_y)
        self.lay([upper, lower])

        # the op-amp a ring space to the right, its supplies bridged on Metal1
        trim_at = next(where for where in lower.extra if where.cell is trim)
        right = max(upper.outer[2], trim_at.x(trim.ring.outer[2]))
        amp_upper, amp_lower = amp.rows
        shift = right + RING_SPACE - min(amp_upper.outer[0], amp_lower.outer[0])
        where = Placed(amp.top, shift, 0.0)
        where.insert(self.top)
        self.router.box("Metal1", upper.outer[2], upper.outer[1],
                        where.x(amp_upper.outer[0]), upper.inner[1])
        face = lower.outer[3]
        if not amp_lower.outer[1] < face - rings.RING_WIDTH:
            raise LayoutError(f"the trim array's ring at y = {face} um misses the op-amp's "
                              f"lower ring")
        self.router.box("Metal1", trim_at.x(trim.ring.outer[2]), face - rings.RING_WIDTH,
                        where.x(amp_lower.outer[0]), face)

        pins_at = where.x(amp.left) + PIN_LENGTH / 2
        self._route(trunk_y, {net: [pins_at] for net in carried})
        # Cf's ring starts the block at x = 0
        self.pins(0.0, trunk_y)
        self.ring_pin("VDD", upper)
        self.ring_pin("VSS", lower)
        return self.top


def draw(layout, design):
    return Feedback(layout, design).draw()
