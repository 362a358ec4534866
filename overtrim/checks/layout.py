# ============================================================================
# layout.py    guard ring and centroid checks of drawn cells
# ============================================================================

import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

from overtrim import checks, opamp, primitives, record, tia
from overtrim.extract import ExtractError, centroid, rows, trace, units

# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------
# Centroids are float quotients, so a separation of exactly one dbu may come
# out a hair above it; SLACK keeps that case a pass.
LIMIT      = 1.0
SLACK      = 1e-6
RING_NETS  = {"substrate": "VSS", "nwell": "VDD"}
RING_NAMES = {"substrate": "a substrate ring", "nwell": "an n-well ring",
              None: "a tap ring that is neither a substrate nor an n-well ring"}
NEEDS      = {"nmos": "substrate", "pmos": "nwell", "rppd": "substrate", "cmim": "substrate"}
BODIES     = {"rppd": "PolyRes", "cmim": "MIM"}


class InputError(ValueError):
    pass


@dataclass
class Result:
    cell:    str
    check:   str
    passed:  bool
    text:    str
    figures: dict = field(default_factory=dict)

    def __str__(self):
        return f"{'pass' if self.passed else 'fail'} {self.cell}: {self.text}"


def _um(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


# ---------------------------------------------------------------------------
# Tap rings and the bodies they guard
# ---------------------------------------------------------------------------

@dataclass
class Ring:
    region: db.Region
    holes:  list
    kind:   str
    net:    str
    well:   db.Region

    def encloses(self, body):
        return any((body - hole).is_empty() for hole in self.holes)


@dataclass
class Body:
    kind:   str
    region: db.Region

    @property
    def centre(self):
        return self.region.bbox().center()


def _ring_kind(region, psd, nwell):
    if (region - psd).is_empty() and (region & nwell).is_empty():
        return "substrate"
    if (region - nwell).is_empty() and (region & psd).is_empty():
        return "nwell"
    return None


def _ring_net(traced, region, cont):
    """Net of the ring's contacts; None when it has none."""
    for piece in (cont & region).each():
        point = piece.bbox().center()
        if piece.inside(point):
            return traced.net_at("Cont", point)
    return None


def find_rings(traced):
    """Closed Activ loops carrying no gate, each with its holes, kind and net."""
    activ = traced.region("Activ")
    gate = activ & traced.region("GatPoly")
    psd, nwell, cont = traced.region("pSD"), traced.region("NWell"), traced.region("Cont")
    found = []
    for polygon in activ.each():
        if polygon.holes() == 0:
            continue
        region = db.Region(polygon)
        if not (region & gate).is_empty():
            continue
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(k))))
                 for k in range(polygon.holes())]
        found.append(Ring(region, holes, _ring_kind(region, psd, nwell),
                          _ring_net(traced, region, cont), nwell.interacting(region)))
    return found


def find_bodies(traced):
    """Transistor islands (by kind of gate), rppd bodies and MIM plates."""
    activ = traced.region("Activ")
    gate = activ & traced.region("GatPoly")
    well = activ & traced.region("pSD") & traced.region("NWell")
    bodies = []
    for polygon in activ.each():
        island = db.Region(polygon)
        gates = island & gate
        if gates.is_empty():
            continue
        if not (gates & well).is_empty():
            bodies.append(Body("pmos", island))
        if not (gates - well).is_empty():
            bodies.append(Body("nmos", island))
    for kind, layer in BODIES.items():
        for polygon in traced.region(layer).each():
            bodies.append(Body(kind, db.Region(polygon)))
    return bodies


def _fault(body, rings):
    """What keeps a body from its guard ring, None when it is guarded."""
    wanted = NEEDS[body.kind]
    around = [ring for ring in rings if ring.encloses(body.region)]
    if not around:
        return "has no closed tap ring around it"

    fitting = [ring for ring in around if ring.kind == wanted]
    if not fitting:
        names = sorted({RING_NAMES[ring.kind] for ring in around})
        return f"lies in {' and '.join(names)} of the wrong kind, not in {RING_NAMES[wanted]}"

    net = RING_NETS[wanted]
    tied = [ring for ring in fitting if ring.net == net]
    if not tied:
        found = fitting[0].net
        if found is None:
            return f"lies in {RING_NAMES[wanted]} with no contact, not tied to {net}"
        if not found:
            return f"lies in {RING_NAMES[wanted]} on an unlabelled net, not on {net}"
        return f"lies in {RING_NAMES[wanted]} on net {found}, not on {net}"

    # An n-well tap biases only the well it sits in.
    if wanted == "nwell" and not any((body.region - ring.well).is_empty() for ring in tied):
        return f"lies in an n-well ring on {net} that sits on another n-well"
    return None


def check_rings(plan, traced, cell=None, wanted=None):
    """Every body in a closed ring of its kind and net; wanted kinds default to the plan's."""
    cell = cell or plan.cell
    wanted = wanted or [plan.kind]
    dbu = traced.dbu
    bodies = find_bodies(traced)
    kinds = sorted({body.kind for body in bodies})
    absent = [kind for kind in wanted if kind not in kinds]
    if absent:
        return Result(cell, "guard ring", False,
                      f"guard ring not checked, no {' or '.join(absent)} device found "
                      f"(found: {', '.join(kinds) or 'none'})")

    rings = find_rings(traced)
    faults = {}
    for body in sorted(bodies, key=lambda item: (item.centre.y, item.centre.x)):
        fault = _fault(body, rings)
        if fault is not None:
            faults.setdefault(fault, []).append(body)

    counts = ", ".join(f"{sum(body.kind == kind for body in bodies)} {kind}" for kind in kinds)
    figures = {"devices": len(bodies), "rings": len(rings),
               "unguarded": sum(len(group) for group in faults.values())}
    # A pass line leaves out the words "guard ring", so that a planted fault is
    # caught only by a failure line.
    if not faults:
        needed = sorted({NEEDS[kind] for kind in kinds})
        inside = " or ".join(f"{RING_NAMES[kind]} on {RING_NETS[kind]}"
                             for kind in needed)
        return Result(cell, "guard ring", True,
                      f"all {len(bodies)} devices ({counts}) lie inside {inside}",
                      figures)

    parts = []
    for fault, group in faults.items():
        first = group[0]
        more = f" (and {len(group) - 1} more)" if len(group) > 1 else ""
        parts.append(f"{first.kind} at {_um(first.centre, dbu)} {fault}{more}")
    return Result(cell, "guard ring", False,
                  f"guard ring missing for {figures['unguarded']} of {len(bodies)} devices "
                  f"({counts}): " + "; ".join(parts), figures)


# ---------------------------------------------------------------------------
# Centroids of the pair halves
# ---------------------------------------------------------------------------

def separation(first, second):
    """Distance between the gate-area centroids of two groups (dbu); inf if one is empty."""
    if not first or not second:
        return math.inf
    return math.dist(centroid(first), centroid(second))


def check_centroids(plan, traced, cell=None, nets=None):
    """A and B halves of a pair plan; cell and gate nets default to the plan's."""
    cell = cell or plan.cell
    nets = nets or (plan.nets["A"]["g"], plan.nets["B"]["g"])
    dbu = traced.dbu
    halves = [[item for item in traced.transistors if item.gate == net] for net in nets]
    pair = f"{nets[0]} and {nets[1]}"
    for net, half in zip(nets, halves):
        if not half:
            return Result(cell, "centroid", False,
                          f"centroid not taken, no device on gate net {net}")

    grouped = rows(halves[0] + halves[1])
    if len(grouped) != len(plan.rows):
        return Result(cell, "centroid", False,
                      f"centroid not taken, rows of {pair} devices found: {len(grouped)}, "
                      f"planned: {len(plan.rows)}")

    figures = {"whole pair": separation(*halves)}
    for index, row in enumerate(grouped):
        name = f"row {index} (y = {row[0].centroid[1] * dbu + 0.0:.3f} um)"
        figures[name] = separation(*([item for item in row if item.gate == net] for net in nets))
    row_names = list(figures)[1:]
    worst_row = max(row_names, key=lambda name: figures[name])
    rows_off = [name for name in row_names if figures[name] > LIMIT + SLACK]
    whole_off = figures["whole pair"] > LIMIT + SLACK
    place = "whole pair" if whole_off and not rows_off else worst_row
    summary = {"place": place, "separation": figures[place], "worst row": worst_row,
               "separations": figures}

    # A pass line leaves out the word "centroid", as the ring check's does.
    if not rows_off and not whole_off:
        return Result(cell, "centroid", True,
                      f"{pair} balanced within {LIMIT:g} dbu, "
                      f"{figures['whole pair']:.3f} dbu over the whole pair, at most "
                      f"{figures[worst_row]:.3f} dbu in {worst_row} of {len(row_names)} rows",
                      summary)

    value = figures[place]
    if math.isinf(value):
        gap = f"{place} lacks one of {pair}"
    else:
        where = "over the whole pair" if place == "whole pair" else f"in {place}"
        gap = f"{value:.3f} dbu apart {where}"
    tail = (f"{len(rows_off)} of {len(row_names)} rows off" if rows_off
            else f"every row within, worst {figures[worst_row]:.3f} dbu")
    return Result(cell, "centroid", False,
                  f"centroid of {pair} {gap}, limit {LIMIT:g} dbu; whole pair "
                  f"{figures['whole pair']:.3f} dbu, {tail}", summary)


# ---------------------------------------------------------------------------
# Centroids of the op-amp's bias array
# ---------------------------------------------------------------------------
# The devices whose gate is the bias diode's share one array, and each is
# told apart by the label of its drain. Each device's centroid may lie one
# unit pitch further from the array's centre than its count forces. A device
# of even count can sit on the centre in mirrored pairs, so its limit is one
# pitch. One of odd count n keeps a unit out of the pairs, which at best
# takes the unit slot nearest the centre, at r, so its limit is one pitch
# plus r / n. A 1-unit device thus passes in that slot or one beside it in
# its row, and fails a row away, because a row is taller than a pitch.

def _bias_devices(design):
    """Names, drain nets and counts of the devices on the bias diode's gate, fewest first."""
    gate = opamp.DEVICES["m8"][2][1]
    found = [(name.upper(), nets[0], design.devices[name].units)
             for name, (_, _, nets) in opamp.DEVICES.items() if nets[1] == gate]
    return gate, opamp.DEVICES["m8"][2][2], sorted(found, key=lambda item: (item[2], item[0]))


def _units(count):
    return f"{count} unit" + ("s" if count != 1 else "")


def _pitch(group):
    """Smallest x step between neighbouring units of one row (dbu), None when no row has two."""
    tolerance = min(unit.finger_w for unit in group) / group[0].dbu / 2
    steps = []
    ordered = sorted(group, key=lambda unit: -unit.centroid[1])
    row = [ordered[0]]
    for unit in ordered[1:] + [None]:
        if unit is not None and row[0].centroid[1] - unit.centroid[1] <= tolerance:
            row.append(unit)
            continue
        xs = sorted(item.centroid[0] for item in row)
        steps += [second - first for first, second in zip(xs, xs[1:]) if second - first > 0]
        row = [unit]
    return min(steps, default=None)


def _dac_drains(design):
    """Drains of the trim DAC's units on the bias gate: each bit's tail and the copy."""
    trim = getattr(design, "trim", None)
    if trim is None:
        return set()
    return {f"S{bit}" for bit in range(len(trim.weights))} | {"VP"}


def check_bias(design, traced, cell=opamp.CELL):
    dbu = traced.dbu
    gate, rail, devices = _bias_devices(design)

    def untaken(text):
        return Result(cell, "bias centroid", False, f"centroid of the bias array not taken, {text}")

    try:
        found = units(traced)
    except ExtractError as error:
        return untaken(str(error))
    # the trim DAC's tails and its bias copy share the gate in arrays of their
    # own; they are told apart by their drains, which the record names
    dac = _dac_drains(design)
    array = [unit for unit in found if unit.gate == gate
             and not set(unit.nets) & dac]
    if not array:
        return untaken(f"no unit with gate {gate}")

    # Devices told apart by the labels of their drains
    groups = {}
    for unit in array:
        drains = [net for net in unit.nets if net != rail]
        if len(drains) != 1:
            x, y = unit.centroid_um
            return untaken(f"the unit at ({x:.3f}, {y:.3f}) um has channel nets "
                           f"{', '.join(unit.nets)}, not {rail} and one drain")
        groups.setdefault(drains[0], []).append(unit)

    wanted = {drain: (name, count) for name, drain, count in devices}
    stray = sorted(set(groups) - set(wanted))
    if stray:
        return untaken(f"units with gate {gate} drive {', '.join(stray)}, not a drain of the "
                       f"record (an unlabelled net shows as $N)")
    for name, drain, count in devices:
        have = len(groups.get(drain, []))
        if have != count:
            return untaken(f"{name} (drain {drain}) has {_units(have)}, the record {count}")

    pitch = _pitch(array)
    if pitch is None:
        return untaken("no two units share a row, so there is no unit pitch")

    # Distances from the array's centre, against each device's limit
    centre = centroid([finger for unit in array for finger in unit.fingers])
    nearest = min(math.dist(unit.centroid, centre) for unit in array)
    distances, limits = {}, {}
    for name, drain, count in devices:
        distances[name] = math.dist(centroid([finger for unit in groups[drain]
                                              for finger in unit.fingers]), centre)
        limits[name] = pitch + (nearest / count if count % 2 else 0.0)
    worst = max(distances, key=lambda name: (distances[name] / limits[name], name))
    off = [name for name in distances if distances[name] > limits[name] + SLACK]
    figures = {"pitch": pitch * dbu, "centre": (centre[0] * dbu, centre[1] * dbu),
               "nearest": nearest * dbu, "worst": worst, "off": off,
               "distances": {name: value * dbu for name, value in distances.items()},
               "limits": {name: value * dbu for name, value in limits.items()}}

    def shown(name):
        return f"{name} {distances[name] * dbu:.3f} um of {limits[name] * dbu:.3f} um"

    # A pass line leaves out the word "centroid", as the pair's does.
    if not off:
        counts = ", ".join(f"{name} {count}" for name, _, count in devices)
        return Result(cell, "bias centroid", True,
                      f"bias array on {gate} ({counts} units) balanced, from its centre "
                      f"{', '.join(shown(name) for name, _, _ in devices)} allowed, unit "
                      f"pitch {pitch * dbu:.3f} um, worst {worst}", figures)

    drain, count = next((drain, count) for name, drain, count in devices if name == worst)
    others = ", ".join(shown(name) for name, _, _ in devices if name != worst)
    return Result(cell, "bias centroid", False,
                  f"centroid of {worst} ({_units(count)}, drain {drain}) "
                  f"{distances[worst] * dbu:.3f} um from the bias array's centre, limit "
                  f"{limits[worst] * dbu:.3f} um, unit pitch {pitch * dbu:.3f} um; "
                  f"{len(off)} of {len(devices)} devices off; {others}", figures)


# ---------------------------------------------------------------------------
# One cell, and the command line
# ---------------------------------------------------------------------------

def _body_kinds(design):
    """Kinds of body the op-amp record draws."""
    kinds = {device.kind for device in design.devices.values()}
    return sorted(kinds | {"cmim", "rppd"})


def traced_name(traced, net):
    """The name the trace gives a net, which a pin label of a placed cell may join ("IN,INN")."""
    names = {name for item in traced.transistors for name in (item.gate, item.source, item.drain)}
    found = sorted(name for name in names if net in name.split(","))
    return found[0] if len(found) == 1 else net


def check_opamp(design, traced, cell=opamp.CELL, outer=None):
    """Rings of every body, the input pair's centroids and the bias array's.

    In a cell that places the op-amp whole, outer maps the op-amp's pins to
    that cell's nets, and the rings are checked over every body of it.
    """
    try:
        pair = primitives.plan(opamp.primitive_record(design), "pair_p")
    except record.RecordError as error:
        raise InputError(f"{traced.path}: {error}") from None
    gates = tuple(opamp.DEVICES[name][2][1] for name in ("m1", "m2"))
    if outer is not None:
        gates = tuple(traced_name(traced, outer[gate]) for gate in gates)
    return [check_rings(None, traced, cell, _body_kinds(design)),
            check_centroids(pair, traced, cell, gates),
            check_bias(design, traced, cell)]


def check_gds(design, path):
    """Results of the checks of one GDS; InputError when it cannot be read or placed."""
    try:
        traced = trace(path, flat=True, gate_labels=False)
    except ExtractError as error:
        raise InputError(str(error)) from None
    if type(design) in checks.BLOCKS:
        cell, kind = checks.BLOCKS[type(design)]
        if traced.top.name != cell:
            raise InputError(f"{path}: cell {traced.top.name} is checked against {kind}, "
                             f"which describes cell {cell} alone")
        if cell == tia.CELL:
            return check_opamp(design.opamp, traced, cell, tia.OPAMP_NETS)
        return check_opamp(design, traced)
    try:
        plan = primitives.plan(design, traced.top.name)
    except record.RecordError as error:
        raise InputError(f"{path}: {error}") from None

    results = [check_rings(plan, traced)]
    if plan.primitive == "abba_pair":
        results.append(check_centroids(plan, traced))
    return results


def _one(design, path):
    results = check_gds(design, path)
    return all(result.passed for result in results), [str(result) for result in results]


def main(argv=None):
    return checks.main(argv, "overtrim.checks.layout",
                       "Guard ring and centroid checks of drawn cells.", _one, InputError)


if __name__ == "__main__":
    sys.exit(main())
