# ============================================================================
# primitives.py    primitive plans shared by layout and netlist
# ============================================================================

from dataclasses import dataclass

from overtrim.record import RecordError, cell_entry

MODELS     = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "cmim": "cap_cmim", "rppd": "rppd"}
PCELLS     = {"nmos": "nmosHV", "pmos": "pmosHV", "cmim": "cmim", "rppd": "rppd"}
RAILS      = {"nmos": "VSS", "pmos": "VDD", "cmim": "VSS", "rppd": "VSS"}
MIN_LENGTH = {"nmos": 0.45, "pmos": 0.40}
MIN_FINGER = 0.30
GRID       = 0.01
DUMMY      = "dummy"

# The kit's nmosHV and pmosHV PCells take l and ng up to these (maxL, maxNG).
MAX_LENGTH = 10.0
MAX_GATES  = 100

# No die of the kit is longer than the largest seal ring its PCell draws
# (sealring_complete_maxW), so no row of an array may be either.
DIE_MOST   = 32000.0


class ParameterError(RecordError):
    pass


class Kind:
    """Model, rail and unit slots shared by every plan."""

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def rail(self):
        return RAILS[self.kind]

    def units(self):
        for row, slots in enumerate(self.rows):
            for column, name in enumerate(slots):
                yield row, column, name


@dataclass
class Plan(Kind):
    cell:      str
    primitive: str
    kind:      str
    finger_w:  float
    l:         float
    ng:        int
    ports:     list
    nets:      dict
    rows:      list

    @property
    def unit_w(self):
        return round(self.finger_w * self.ng, 6)


# ---------------------------------------------------------------------------
# Parameter checks
# ---------------------------------------------------------------------------

def _fail(cell, name, value, reason):
    raise ParameterError(f"{cell}: {name} = {value!r}: {reason}")


def _number(cell, entry, name):
    if name not in entry:
        raise ParameterError(f"{cell}: {name} is missing")
    value = entry[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(cell, name, value, "must be a number in um")
    return float(value)


def _count(cell, entry, name):
    if name not in entry:
        raise ParameterError(f"{cell}: {name} is missing")
    value = entry[name]
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        _fail(cell, name, value, "must be a positive integer")
    return value


def _on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def _kind(cell, entry):
    value = entry.get("type")
    if value not in MODELS:
        _fail(cell, "type", value, "must be 'nmos' or 'pmos'")
    return value


def _finger(cell, name, value):
    if value < MIN_FINGER - 1e-9:
        _fail(cell, name, value, f"a finger must be at least {MIN_FINGER} um")
    if not _on_grid(value):
        _fail(cell, name, value, "a finger must be a multiple of 10 nm")
    check_span(cell, f"fingers of {value:g} um", value)


def _length(cell, name, value, kind):
    if value < MIN_LENGTH[kind] - 1e-9:
        _fail(cell, name, value, f"{kind} length must be at least {MIN_LENGTH[kind]} um")
    if value > MAX_LENGTH + 1e-9:
        _fail(cell, name, value, f"{kind} length must be at most {MAX_LENGTH:g} um, "
                                 f"the kit's PCell maximum")
    if not _on_grid(value):
        _fail(cell, name, value, "length must be a multiple of 10 nm")


def _known_keys(cell, entry, keys):
    for key in entry:
        if key not in keys:
            _fail(cell, key, entry[key], "unknown parameter")


def check_span(cell, what, length):
    """Refuse a row of units longer than the kit's largest die."""
    if length > DIE_MOST + 1e-9:
        raise ParameterError(f"{cell}: {what} span at least {length / 1000:.1f} mm, beyond "
                             f"the {DIE_MOST / 1000:g} mm side of the kit's largest die")


def _row_span(plan):
    """The least length of a plan's longest row: its gates, plates or resistor bodies alone."""
    if plan.primitive == "cmim_array":
        pitch, what = plan.side, "the plates of a row"
    elif plan.primitive == "rppd_array":
        pitch, what = plan.w, "the segments of a row"
    else:
        pitch, what = plan.ng * plan.l, "the gates of a row"
    check_span(plan.cell, what, max(len(row) for row in plan.rows) * pitch)


# ---------------------------------------------------------------------------
# Common-centroid pair
# ---------------------------------------------------------------------------

PAIR_KEYS = {"primitive", "type", "finger_w", "l", "fingers", "rows"}


def abba_pair(cell, entry):
    _known_keys(cell, entry, PAIR_KEYS)
    kind = _kind(cell, entry)
    finger_w = _number(cell, entry, "finger_w")
    _finger(cell, "finger_w", finger_w)
    length = _number(cell, entry, "l")
    _length(cell, "l", length, kind)
    fingers = _count(cell, entry, "fingers")
    rows = _count(cell, entry, "rows")
    if fingers % (2 * rows):
        _fail(cell, "fingers", fingers,
              f"each of the {rows} rows needs an even share of fingers for A B B A")

    groups = fingers // rows // 2
    pattern = []
    for row in range(rows):
        group = ["A", "B", "B", "A"] if row % 2 == 0 else ["B", "A", "A", "B"]
        pattern.append([DUMMY] + group * groups + [DUMMY])

    rail = RAILS[kind]
    nets = {
        "A":   {"d": "DA", "g": "GA", "s": "S", "b": rail},
        "B":   {"d": "DB", "g": "GB", "s": "S", "b": rail},
        DUMMY: {"d": rail, "g": rail, "s": rail, "b": rail},
    }
    return Plan(cell, "abba_pair", kind, finger_w, length, 1,
                ["DA", "DB", "GA", "GB", "S", rail], nets, pattern)


# ---------------------------------------------------------------------------
# Ratioed mirror array
# ---------------------------------------------------------------------------

MIRROR_KEYS = {"primitive", "type", "unit_w", "unit_l", "unit_fingers", "ratios", "rows"}

# A row of units is about three unit pitches tall, so a step between rows
# counts three times a step along a row when slots are ranked by distance.
ROW_WEIGHT = 3


def fold(ratios, rows):
    """Slots of an array folded into rows, each device placed point-symmetrically.

    Every device takes pairs of slots mirrored through the array's centre, so
    its centroid sits on the centre. An odd count leaves one unit over: the
    smallest such device takes the centre slot, the next ones share mirrored
    slots beside it, and a last one left alone, the largest, takes a row end
    whose mirrored slot becomes a filler. Fillers (None) square the grid and
    sit at row ends only, because a dummy is tied off outwards along its row.
    """
    total = sum(ratios)
    columns = -(-total // rows)

    # a centre slot exists exactly when some device has an odd count to put there
    odd_counts = any(count % 2 for count in ratios)
    if rows % 2 and (columns % 2 == 0) == odd_counts:
        columns += 1
    grid = [[None] * columns for _ in range(rows)]
    left = list(ratios)
    taken = set()

    def mirror(slot):
        return rows - 1 - slot[0], columns - 1 - slot[1]

    def distance(slot):
        return (abs(2 * slot[0] - rows + 1) * ROW_WEIGHT + abs(2 * slot[1] - columns + 1),
                slot[0], slot[1])

    def take(slot, device):
        grid[slot[0]][slot[1]] = device
        taken.add(slot)
        if device is not None:
            left[device] -= 1

    slots = sorted(((row, column) for row in range(rows) for column in range(columns)), key=distance)
    ends = sorted(((row, 0) for row in range(rows) if (row, 0) != mirror((row, 0))), key=distance)
    centre = slots[0] if slots[0] == mirror(slots[0]) else None

    # odd units: the centre, then mirrored slots shared by two devices
    odd = sorted((k for k, count in enumerate(ratios) if count % 2), key=lambda k: (ratios[k], k))
    if centre is not None and odd:
        take(centre, odd.pop(0))
    while len(odd) > 1:
        slot = next(slot for slot in slots if slot not in taken and slot != mirror(slot))
        take(slot, odd.pop(0))
        take(mirror(slot), odd.pop(0))
    if odd:
        # a small device left alone would lose its centroid at a row end, so it
        # shares a mirrored slot beside the centre with the largest device,
        # whose odd unit left over then takes the row end
        lone = odd.pop()
        largest = max(range(len(ratios)), key=lambda k: (left[k], -k))
        if largest != lone:
            slot = next(slot for slot in slots if slot not in taken and slot != mirror(slot))
            take(slot, lone)
            take(mirror(slot), largest)
            lone = largest
        slot = next(slot for slot in ends if slot not in taken and mirror(slot) not in taken)
        take(slot, lone)
        take(mirror(slot), None)

    # fillers at the row ends, furthest rows first, in mirrored pairs
    spare = rows * columns - total - sum(1 for slot in taken if grid[slot[0]][slot[1]] is None)
    for slot in reversed(ends):
        if spare < 2:
            break
        if slot in taken or mirror(slot) in taken:
            continue
        take(slot, None)
        take(mirror(slot), None)
        spare -= 2
    if spare:
        raise ValueError(f"fold of {ratios} into {rows} rows leaves {spare} fillers off the row ends")

    # even remainder in mirrored pairs, spread from the centre outwards
    for slot in slots:
        if slot in taken:
            continue
        device = max((k for k in range(len(left)) if left[k] >= 2),
                     key=lambda k: (left[k] / ratios[k], -ratios[k], -k))
        take(slot, device)
        take(mirror(slot), device)
    if any(left):
        raise ValueError(f"fold of {ratios} into {rows} rows left units {left}")
    return grid


def interdigitate(ratios):
    """Slot order that keeps every device's centroid near the middle."""
    total = sum(ratios)
    slots = [None] * total
    left = list(ratios)

    pairs = [(i, total - 1 - i) for i in range(total // 2 - 1, -1, -1)]
    odd = sorted((k for k, count in enumerate(ratios) if count % 2),
                 key=lambda k: (-ratios[k], k))
    if total % 2:
        centre = odd.pop(0)
        slots[total // 2] = centre
        left[centre] -= 1

    # odd leftovers share the innermost pairs
    flip = False
    while odd:
        first, second = odd.pop(0), odd.pop(0)
        low, high = pairs.pop(0)
        if flip:
            first, second = second, first
        slots[low], slots[high] = first, second
        left[first] -= 1
        left[second] -= 1
        flip = not flip

    for low, high in pairs:
        device = max((k for k in range(len(left)) if left[k] >= 2),
                     key=lambda k: (left[k] / ratios[k], -ratios[k], -k))
        slots[low] = slots[high] = device
        left[device] -= 2
    return slots


def mirror_array(cell, entry):
    _known_keys(cell, entry, MIRROR_KEYS)
    kind = _kind(cell, entry)
    unit_w = _number(cell, entry, "unit_w")
    unit_l = _number(cell, entry, "unit_l")
    _length(cell, "unit_l", unit_l, kind)
    fingers = _count(cell, entry, "unit_fingers")
    if fingers > MAX_GATES:
        _fail(cell, "unit_fingers", fingers,
              f"must be at most {MAX_GATES}, the kit's PCell maximum")
    finger_w = round(unit_w / fingers, 6)
    _finger(cell, "unit_w / unit_fingers", finger_w)
    if not _on_grid(unit_w):
        _fail(cell, "unit_w", unit_w, "must be a multiple of 10 nm")

    ratios = entry.get("ratios")
    if not isinstance(ratios, list) or len(ratios) < 2:
        _fail(cell, "ratios", ratios, "must list at least two device ratios")
    for ratio in ratios:
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
            _fail(cell, "ratios", ratios, f"ratio {ratio!r} is not a positive integer")

    rows = entry.get("rows", 1)
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        _fail(cell, "rows", rows, "must be a positive integer")
    if rows > sum(ratios):
        _fail(cell, "rows", rows, f"more rows than the {sum(ratios)} units")

    rail = RAILS[kind]
    names = [f"D{k}" for k in range(len(ratios))]
    nets = {name: {"d": name, "g": "D0", "s": rail, "b": rail} for name in names}
    nets[DUMMY] = {"d": rail, "g": rail, "s": rail, "b": rail}
    if rows == 1:
        grid = [[names[k] for k in interdigitate(ratios)]]
    else:
        try:
            folded = fold(ratios, rows)
        except ValueError as error:
            _fail(cell, "ratios", ratios, f"the layout cannot draw them ({error})")
        grid = [[DUMMY if k is None else names[k] for k in row] for row in folded]
    return Plan(cell, "mirror_array", kind, finger_w, unit_l, fingers,
                names + [rail], nets, [[DUMMY] + row + [DUMMY] for row in grid])


# ---------------------------------------------------------------------------
# Passive arrays
# ---------------------------------------------------------------------------
# MIM spacing (Mim.b) and TopMetal1 width and space (TM1.a, TM1.b) in um.
# Below a side of 2.40 um the kit's cmim PCell draws its top plate narrower
# than TM1.a, and the plate's inset from the MIM edge moves with the side
# (from 0.06 um outside it to 0.565 um inside), so the generator measures
# the plate before it sets the buses.

MIM_SPACE     = 0.60
TOP_WIDTH     = 1.64
TOP_SPACE     = 1.64
PLATE_MIN     = 2.40
RPPD_MIN_W    = 0.50
RPPD_MIN_L    = 0.50
CONNECTIONS   = ("series", "parallel")

# largest MIM plate (Mim.g, 5625 um2) and the rppd PCell's maxW and maxL
PLATE_MAX     = 75.00
RPPD_MAX      = 1000.0


@dataclass
class CapPlan(Kind):
    """Unit capacitors on a grid; rows[0] is the bottom row, the outer ring is dummies."""
    cell:      str
    primitive: str
    side:      float
    spacing:   float
    groups:    int
    rows:      list
    ports:     list
    kind:      str = "cmim"
    bottom:    str = "B"

    @property
    def pitch(self):
        return round(self.side + self.spacing, 6)

    def plates(self, name):
        """Top and bottom plate nets of a slot."""
        if name == DUMMY:
            return self.rail, self.rail
        return name, self.bottom


@dataclass
class ResPlan(Kind):
    """Parallel rppd segments in one row, a dummy at each side."""
    cell:       str
    primitive:  str
    w:          float
    l:          float
    connection: str
    slots:      list
    ends:       dict
    ports:      list
    kind:       str = "rppd"

    @property
    def rows(self):
        return [self.slots]

    def segments(self):
        return [name for name in self.slots if name != DUMMY]


def _grid_shape(count):
    """Rows and columns of the most nearly square grid that holds count units."""
    rows = max(k for k in range(1, int(count ** 0.5) + 1) if count % k == 0)
    return rows, count // rows


CMIM_KEYS = {"primitive", "side", "units", "spacing", "groups"}


def cmim_array(cell, entry):
    _known_keys(cell, entry, CMIM_KEYS)
    side = _number(cell, entry, "side")
    if side < PLATE_MIN - 1e-9:
        _fail(cell, "side", side, f"a unit side must be at least {PLATE_MIN:g} um, or the kit's "
                                  f"cmim PCell draws a top plate under {TOP_WIDTH:g} um wide")
    if side > PLATE_MAX + 1e-9:
        _fail(cell, "side", side, f"a unit side must be at most {PLATE_MAX:g} um, the largest "
                                  f"MIM plate of the kit's rules (Mim.g)")
    if not _on_grid(side):
        _fail(cell, "side", side, "must be a multiple of 10 nm")
    spacing = _number(cell, entry, "spacing")
    if spacing < MIM_SPACE - 1e-9:
        _fail(cell, "spacing", spacing, f"must be at least the {MIM_SPACE:g} um MIM spacing")
    if not _on_grid(spacing):
        _fail(cell, "spacing", spacing, "must be a multiple of 10 nm")
    units = _count(cell, entry, "units")
    groups = entry.get("groups", 1)
    if groups not in (1, 2) or isinstance(groups, bool):
        _fail(cell, "groups", groups, "must be 1 or 2")
    if groups == 2 and units % 2:
        _fail(cell, "units", units, "two groups need an even unit count")

    rows, columns = _grid_shape(units)
    names = [f"T{k}" for k in range(groups)]
    grid = [[DUMMY] * (columns + 2)]
    for row in range(rows):
        slots = [names[(row + column) % groups] for column in range(columns)]
        grid.append([DUMMY] + slots + [DUMMY])
    grid.append([DUMMY] * (columns + 2))
    return CapPlan(cell, "cmim_array", side, spacing, groups, grid,
                   names + ["B", RAILS["cmim"]])


RPPD_KEYS = {"primitive", "w", "l", "segments", "connection"}


def rppd_array(cell, entry):
    _known_keys(cell, entry, RPPD_KEYS)
    width = _number(cell, entry, "w")
    length = _number(cell, entry, "l")
    if width < RPPD_MIN_W - 1e-9:
        _fail(cell, "w", width, f"rppd width must be at least {RPPD_MIN_W} um")
    if length < RPPD_MIN_L - 1e-9:
        _fail(cell, "l", length, f"rppd length must be at least {RPPD_MIN_L} um")
    for name, value in (("w", width), ("l", length)):
        if value > RPPD_MAX + 1e-9:
            _fail(cell, name, value, f"rppd {name} must be at most {RPPD_MAX:g} um, "
                                     f"the kit's PCell maximum")
    for name, value in (("w", width), ("l", length)):
        if not _on_grid(value):
            _fail(cell, name, value, "must be a multiple of 10 nm")
    count = _count(cell, entry, "segments")
    connection = entry.get("connection")
    if connection not in CONNECTIONS:
        _fail(cell, "connection", connection, "must be 'series' or 'parallel'")

    names = [f"S{k}" for k in range(count)]
    if connection == "series":
        ends = {name: (f"R{k}", f"R{k + 1}") for k, name in enumerate(names)}
        ports = [f"R{k}" for k in range(count + 1)]
    else:
        ends = {name: ("R0", "R1") for name in names}
        ports = ["R0", "R1"]
    ends[DUMMY] = (RAILS["rppd"], RAILS["rppd"])
    return ResPlan(cell, "rppd_array", width, length, connection,
                   [DUMMY] + names + [DUMMY], ends, ports + [RAILS["rppd"]])


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

BUILDERS = {"abba_pair": abba_pair, "mirror_array": mirror_array,
            "cmim_array": cmim_array, "rppd_array": rppd_array}


def plan(record, cell):
    entry = cell_entry(record, cell)
    primitive = entry.get("primitive")
    if primitive not in BUILDERS:
        raise ParameterError(f"{cell}: primitive = {primitive!r}: unknown primitive "
                             f"(known: {', '.join(sorted(BUILDERS))})")
    found = BUILDERS[primitive](cell, entry)
    _row_span(found)
    return found


def plans(record):
    return [plan(record, cell) for cell in record]
