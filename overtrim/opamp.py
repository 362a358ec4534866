# ============================================================================
# opamp.py    op-amp design record and flat netlist
# ============================================================================

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from overtrim import primitives, record
from overtrim.primitives import (GRID, MAX_GATES, MAX_LENGTH, MIN_FINGER, MIN_LENGTH, MODELS,
                                 PLATE_MAX, PLATE_MIN, RPPD_MAX, RPPD_MIN_L, RPPD_MIN_W, _on_grid,
                                 check_span)
from overtrim.record import RecordError

CELL  = "opamp"
TRIM_BITS = 5
TRIM_PINS = [f"TRIM{bit}" for bit in range(TRIM_BITS)]
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"] + TRIM_PINS

# ---------------------------------------------------------------------------
# Devices and their nets (drain, gate, source, bulk)
# ---------------------------------------------------------------------------
# The pair's n-well is tied to VDD. Rz sits on the first-stage output and
# Cc's bottom plate on OUT, where its substrate capacitance adds to CL.
DEVICES = {
    "m1": ("pmos", "input pair, INN side",     ("DA",    "INN",   "TAIL", "VDD")),
    "m2": ("pmos", "input pair, INP side",     ("X1",    "INP",   "TAIL", "VDD")),
    "m3": ("nmos", "load mirror diode",        ("DA",    "DA",    "VSS",  "VSS")),
    "m4": ("nmos", "load mirror output",       ("X1",    "DA",    "VSS",  "VSS")),
    "m5": ("pmos", "tail",                     ("TAIL",  "IBIAS", "VDD",  "VDD")),
    "m6": ("nmos", "second-stage driver",      ("OUT",   "X1",    "VSS",  "VSS")),
    "m7": ("pmos", "second-stage source",      ("OUT",   "IBIAS", "VDD",  "VDD")),
    "m8": ("pmos", "bias diode",               ("IBIAS", "IBIAS", "VDD",  "VDD")),
}
MATCHED      = [("m1", "m2"), ("m3", "m4")]
BIAS_UNIT    = ("m5", "m7", "m8")
DEVICE_KEYS  = {"type", "w", "l", "ng", "units"}
CC_KEYS      = {"side", "units"}
RZ_KEYS      = {"w", "l", "segments"}
TOP_KEYS     = {"ibias_ua"}

# ---------------------------------------------------------------------------
# Trim DAC devices and rule
# ---------------------------------------------------------------------------
# Bit k takes weights[k] unit pairs. Each pair's A side drains into DA and
# its B side into X1, and its gates take VP and VN from the drive resistor
# the way the bit's level sets. units counts a device's instances in the
# cell, so the aux devices count both sides.
TRIM_DEVICES = {
    "aux":    ("pmos", "unit pair device, A and B sides"),
    "tail":   ("pmos", "unit pair tail"),
    "copy":   ("pmos", "bias copy through the drive resistor"),
    "diode":  ("nmos", "drive diode"),
    "switch": ("nmos", "steering switch"),
    "inv_p":  ("pmos", "bit inverter, pull-up"),
    "inv_n":  ("nmos", "bit inverter, pull-down"),
}
TRIM_KEYS   = {"weights", "code", "rd"} | set(TRIM_DEVICES)
RD_KEYS     = {"w", "l", "segments"}
WEIGHTS     = [1, 2, 4, 8, 16]
CODE        = 16
SWITCHES    = 4

# A high bit takes GA to VN and GB to VP, so the A side carries more and
# OUT of a follower rises with the code.
HIGH_A, HIGH_B = "VN", "VP"

# The step is twice the drive times the unit pair's share of M1's current,
# because a unit pair runs at M1's current density.
STEP_MV      = 0.24
DRIVE_MV     = 20.0
COPY_UA      = 1.0
AUX_AREA     = 28.0

# A tail of 0.78/2 um, M8's finger cut to the pair's current, ran 13 % above
# its ratio and moved 5 % over temperature, so tails are made this wide at
# least by a longer channel.
TAIL_LEAST_W = 1.5

# drive resistor, rppd at tt: sheet (Ohm), width offset (um), both heads (Ohm um)
RD_W         = 1.0
RD_MAX_L     = 12.0
RPPD_SHEET   = 260.0
RPPD_WIDEN   = 0.006
RPPD_HEADS   = 70.0

# The benches start and check the drive's inner nets by name (RD1 to RD7),
# so the drive keeps eight segments and their length follows the current.
RD_SEGMENTS  = 8

# switches and inverters, w and l
SWITCH_SIZE  = (1.0, 0.45)
INV_P_SIZE   = (2.0, 0.40)
INV_N_SIZE   = (1.0, 0.45)


@dataclass(frozen=True)
class Device:
    name:  str
    kind:  str
    w:     float
    l:     float
    ng:    int
    units: int

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def total_w(self):
        return self.w * self.units


@dataclass(frozen=True)
class Trim:
    weights:     tuple
    code:        int
    aux:         Device
    tail:        Device
    copy:        Device
    diode:       Device
    switch:      Device
    inv_p:       Device
    inv_n:       Device
    rd_w:        float
    rd_l:        float
    rd_segments: int

    def sizes(self):
        """Everything the rule sets, weights and code left out."""
        return ({name: getattr(self, name) for name in TRIM_DEVICES},
                (self.rd_w, self.rd_l, self.rd_segments))


@dataclass(frozen=True)
class Design:
    devices:     dict
    cc_side:     float
    cc_units:    int
    rz_w:        float
    rz_l:        float
    rz_segments: int
    ibias_ua:    float
    trim:        Trim = None


# ---------------------------------------------------------------------------
# Record checks
# ---------------------------------------------------------------------------
def read_number(path, where, entry, key, integer=False):
    if key not in entry:
        raise RecordError(f"{path}: [{where}] has no '{key}'")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{path}: [{where}] {key} = {value!r} is not a number")
    if integer and not isinstance(value, int):
        raise RecordError(f"{path}: [{where}] {key} = {value!r} is not a whole number")
    if not math.isfinite(value) or value <= 0:
        raise RecordError(f"{path}: [{where}] {key} = {value!r} must be above zero")
    return value


def check_grid(path, where, key, value):
    if not _on_grid(value):
        raise RecordError(f"{path}: [{where}] {key} = {value:g} is off the {GRID} um grid")


def check_keys(path, where, entry, known):
    unknown = sorted(set(entry) - known)
    if unknown:
        raise RecordError(f"{path}: [{where}] has unknown keys {', '.join(unknown)}")


def read_device(path, name, entry, kind=None, where=None):
    where = where or f"opamp.{name}"
    kind = kind or DEVICES[name][0]
    if not isinstance(entry, dict):
        raise RecordError(f"{path}: [{where}] is not a table")
    check_keys(path, where, entry, DEVICE_KEYS)
    if entry.get("type") != kind:
        raise RecordError(f"{path}: [{where}] type = {entry.get('type')!r}, {name} is {kind}")
    w = read_number(path, where, entry, "w")
    l = read_number(path, where, entry, "l")
    ng = read_number(path, where, entry, "ng", integer=True)
    units = read_number(path, where, entry, "units", integer=True)
    if ng > MAX_GATES:
        raise RecordError(f"{path}: [{where}] ng = {ng} is above {MAX_GATES}, "
                          f"the kit's PCell maximum")
    if l > MAX_LENGTH + 1e-9:
        raise RecordError(f"{path}: [{where}] l = {l} um is above {MAX_LENGTH:g} um, "
                          f"the kit's PCell maximum")
    check_span(f"{path}: [{where}]", f"units = {units} folded into {MOST_ROWS} rows",
               math.ceil(units / MOST_ROWS) * ng * l)
    check_span(f"{path}: [{where}]", f"fingers of w / ng = {w / ng:g} um", w / ng)
    check_grid(path, where, "w", w)
    check_grid(path, where, "finger width", w / ng)
    check_grid(path, where, "l", l)
    if w / ng < MIN_FINGER - 1e-9:
        raise RecordError(f"{path}: [{where}] finger width {w / ng:g} um is below {MIN_FINGER} um")
    if l < MIN_LENGTH[kind] - 1e-9:
        raise RecordError(f"{path}: [{where}] l = {l} um is below {MIN_LENGTH[kind]} um")
    return Device(name, kind, float(w), float(l), ng, units)


def read_rppd(path, where, entry):
    w = read_number(path, where, entry, "w")
    l = read_number(path, where, entry, "l")
    for key, value, least in (("w", w, RPPD_MIN_W), ("l", l, RPPD_MIN_L)):
        check_grid(path, where, key, value)
        if value < least - 1e-9:
            raise RecordError(f"{path}: [{where}] {key} = {value} um is below {least} um")
        if value > RPPD_MAX + 1e-9:
            raise RecordError(f"{path}: [{where}] {key} = {value} um is above {RPPD_MAX:g} um, "
                              f"the kit's PCell maximum")
    return float(w), float(l), read_number(path, where, entry, "segments", integer=True)


def read_weights(path, where, entry, pin):
    """A binary bit-to-weight table, one weight a bit from pin 0."""
    weights = entry.get("weights")
    if (not isinstance(weights, list) or len(weights) != len(WEIGHTS)
            or any(isinstance(weight, bool) or not isinstance(weight, int) or weight < 1
                   for weight in weights)):
        raise RecordError(f"{path}: [{where}] weights = {weights!r} must be a list of "
                          f"{len(WEIGHTS)} positive whole numbers, one a bit from {pin}0")
    if sorted(weights) != WEIGHTS:
        raise RecordError(f"{path}: [{where}] weights = {weights!r} must hold each of "
                          f"{', '.join(map(str, WEIGHTS))} once")
    return tuple(weights)


def unit_counts(weights):
    """Instances of each per-bit device that the weights call for."""
    pairs = sum(weights)
    return {"aux": 2 * pairs, "tail": pairs, "switch": SWITCHES * len(weights),
            "inv_p": len(weights), "inv_n": len(weights)}


def _trim(path, top):
    entry = top.get("trim")
    if not isinstance(entry, dict):
        raise RecordError(f"{path}: no [opamp.trim] (trim DAC weights, code and sizes)")
    check_keys(path, "opamp.trim", entry, TRIM_KEYS)
    weights = read_weights(path, "opamp.trim", entry, "TRIM")
    code = entry.get("code")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** TRIM_BITS:
        raise RecordError(f"{path}: [opamp.trim] code = {code!r} must be a whole number "
                          f"from 0 to {2 ** TRIM_BITS - 1}")
    devices = {}
    for name, (kind, role) in TRIM_DEVICES.items():
        if name not in entry:
            raise RecordError(f"{path}: no [opamp.trim.{name}] ({role})")
        devices[name] = read_device(path, name, entry[name], kind, f"opamp.trim.{name}")
    for name, count in unit_counts(weights).items():
        if devices[name].units != count:
            raise RecordError(f"{path}: [opamp.trim.{name}] units = {devices[name].units}, "
                              f"the weights call for {count}")
    tail, copy = devices["tail"], devices["copy"]
    if (tail.w, tail.l, tail.ng) != (copy.w, copy.l, copy.ng):
        raise RecordError(f"{path}: the trim copy and tail must share one unit device")
    if not isinstance(entry.get("rd"), dict):
        raise RecordError(f"{path}: no [opamp.trim.rd] (drive resistor)")
    check_keys(path, "opamp.trim.rd", entry["rd"], RD_KEYS)
    rd_w, rd_l, rd_segments = read_rppd(path, "opamp.trim.rd", entry["rd"])
    return Trim(weights=weights, code=code, rd_w=rd_w, rd_l=rd_l, rd_segments=rd_segments,
                **devices)


def load(path):
    path = Path(path)
    top = record.cell_entry(record.load(path), CELL, path)
    check_keys(path, CELL, top, TOP_KEYS | set(DEVICES) | {"cc", "rz", "trim"})
    devices = {}
    for name in DEVICES:
        if name not in top:
            raise RecordError(f"{path}: no [opamp.{name}] ({DEVICES[name][1]})")
        devices[name] = read_device(path, name, top[name])
    for first, second in MATCHED:
        a, b = devices[first], devices[second]
        if (a.w, a.l, a.ng, a.units) != (b.w, b.l, b.ng, b.units):
            raise RecordError(f"{path}: {first} and {second} must be equal")
    units = {(devices[name].w, devices[name].l, devices[name].ng) for name in BIAS_UNIT}
    if len(units) != 1:
        raise RecordError(f"{path}: m5, m7 and m8 must share one unit device")
    for name, keys in (("cc", CC_KEYS), ("rz", RZ_KEYS)):
        if not isinstance(top.get(name), dict):
            raise RecordError(f"{path}: no [opamp.{name}]")
        check_keys(path, f"opamp.{name}", top[name], keys)
    cc, rz = top["cc"], top["rz"]
    side = read_plate(path, "opamp.cc", cc)
    rz_w, rz_l, rz_segments = read_rppd(path, "opamp.rz", rz)
    design = Design(devices=devices,
                    cc_side=side,
                    cc_units=read_number(path, "opamp.cc", cc, "units", integer=True),
                    rz_w=rz_w, rz_l=rz_l, rz_segments=rz_segments,
                    ibias_ua=float(read_number(path, "opamp", top, "ibias_ua")),
                    trim=_trim(path, top))
    check_drawn(path, design)
    return design


def read_plate(path, where, entry):
    """A cap_cmim unit's side, within the kit's plate sizes."""
    side = read_number(path, where, entry, "side")
    if side < PLATE_MIN - 1e-9:
        raise RecordError(f"{path}: [{where}] side = {side} um is below {PLATE_MIN} um")
    if side > PLATE_MAX + 1e-9:
        raise RecordError(f"{path}: [{where}] side = {side} um is above {PLATE_MAX:g} um, "
                          f"the kit's largest MIM plate (Mim.g)")
    check_grid(path, where, "side", side)
    return float(side)


def check_drawn(path, design):
    """Refuse a design that the layout's arrays cannot hold, as its plans and M6's row say."""
    m6 = design.devices["m6"]
    try:
        primitive_record(design)
        check_span("driver_n", "the gates of a row", (m6.units + 2) * m6.ng * m6.l)
    except RecordError as error:
        raise RecordError(f"{path}: as laid out, {error}") from None


# ---------------------------------------------------------------------------
# Trim DAC rule
# ---------------------------------------------------------------------------
def _snap(value):
    return round(round(value / GRID) * GRID, 6)


def _sized(name, size, units):
    kind = TRIM_DEVICES[name][0]
    return Device(name, kind, size[0], size[1], 1, units)


def trim_rule(devices, ibias_ua, weights=WEIGHTS, code=CODE):
    """Trim DAC sizes from the op-amp's devices and bias current.

    Each unit pair runs at M1's current density, so its share of M1's
    current sets the step: twice the drive times that share. The tail
    unit is M8's finger scaled to the pair's current, and stretched in
    length until it is wide enough, because a narrow tail runs far from
    its ratio. The copy is whole tail units, and the drive resistor is
    sized for the drive at the copy's current.
    """
    m1, m3, m5, m8 = (devices[name] for name in ("m1", "m3", "m5", "m8"))
    counts = unit_counts(weights)

    # unit pair device
    pair_ua = ibias_ua * m5.units / m8.units / 2
    m1_squares = m1.units * m1.w / m1.l
    squares = STEP_MV / (2 * DRIVE_MV) * m1_squares
    aux_l = _snap(math.sqrt(AUX_AREA / squares))
    aux_w = _snap(squares * aux_l)
    tail_ua = 2 * pair_ua / m1_squares * aux_w / aux_l

    # tail unit from M8's finger
    finger_ua = ibias_ua / (m8.units * m8.ng)
    finger_w = m8.w / m8.ng * tail_ua / finger_ua
    stretch = 1
    while _snap(finger_w * stretch) < TAIL_LEAST_W:
        stretch += 1
    tail = (_snap(finger_w * stretch), _snap(m8.l * stretch))

    # copy and drive resistor
    copy_units = max(1, round(COPY_UA / tail_ua))
    ohms = DRIVE_MV / (copy_units * tail_ua) * 1e3
    rd_l = _snap((ohms / RD_SEGMENTS - RPPD_HEADS / RD_W) * (RD_W + RPPD_WIDEN) / RPPD_SHEET)
    if not RPPD_MIN_L <= rd_l <= RD_MAX_L:
        raise RecordError(f"trim drive: {ohms / 1e3:.1f} kOhm in {RD_SEGMENTS} rppd segments "
                          f"needs {rd_l:g} um each, outside {RPPD_MIN_L:g} to {RD_MAX_L:g} um")

    return Trim(weights=tuple(weights), code=code,
                aux=_sized("aux", (aux_w, aux_l), counts["aux"]),
                tail=_sized("tail", tail, counts["tail"]),
                copy=_sized("copy", tail, copy_units),
                diode=Device("diode", m3.kind, m3.w, m3.l, m3.ng, 1),
                switch=_sized("switch", SWITCH_SIZE, counts["switch"]),
                inv_p=_sized("inv_p", INV_P_SIZE, counts["inv_p"]),
                inv_n=_sized("inv_n", INV_N_SIZE, counts["inv_n"]),
                rd_w=RD_W, rd_l=rd_l, rd_segments=RD_SEGMENTS)


def trim_text(trim):
    """The record's [opamp.trim] tables for a trim DAC."""
    lines = ["# trim DAC, weights[k] unit pairs on TRIM<k>, the benches' code",
             "[opamp.trim]",
             f"weights = [{', '.join(str(weight) for weight in trim.weights)}]",
             f"code    = {trim.code}", ""]
    for name, (_, role) in TRIM_DEVICES.items():
        device = getattr(trim, name)
        lines += [f"# {role}", f"[opamp.trim.{name}]",
                  f'type  = "{device.kind}"', f"w     = {device.w:g}", f"l     = {device.l:g}",
                  f"ng    = {device.ng}", f"units = {device.units}", ""]
    lines += ["# drive resistor, rppd segments in series from VP to VN", "[opamp.trim.rd]",
              f"w        = {trim.rd_w:g}", f"l        = {trim.rd_l:g}",
              f"segments = {trim.rd_segments}", ""]
    return "\n".join(lines)


def record_text(design, name, title, generated, rz_note=None):
    """A whole design record: banner, the lines on where it came from, then every table."""
    lines = ["# " + "=" * 76, f"# {name}    {title}", "# " + "=" * 76]
    lines += [f"# {line}" for line in generated]
    lines += ["# Lengths in um. Each device is repeated units of w/l with ng fingers.", "",
              "[opamp]", f"ibias_ua = {design.ibias_ua:g}", ""]
    for device_name, (_, role, _) in DEVICES.items():
        device = design.devices[device_name]
        lines += [f"# {role}", f"[opamp.{device_name}]",
                  f'type  = "{device.kind}"', f"w     = {device.w:g}", f"l     = {device.l:g}",
                  f"ng    = {device.ng}", f"units = {device.units}", ""]
    lines += ["# Miller capacitor, cap_cmim units", "[opamp.cc]",
              f"side  = {design.cc_side:g}", f"units = {design.cc_units}", ""]
    note = f" ({rz_note})" if rz_note else ""
    lines += [f"# nulling resistor, rppd segments in series{note}",
              "[opamp.rz]", f"w        = {design.rz_w:g}", f"l        = {design.rz_l:g}",
              f"segments = {design.rz_segments}", ""]
    if design.trim is None:
        raise RecordError("a design record needs its trim DAC")
    return "\n".join(lines) + "\n" + trim_text(design.trim)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def um(value):
    return f"{value:g}u"


def instances(lines, prefix, count, nets, device):
    size = f"w={um(device.w)} l={um(device.l)} ng={device.ng}"
    for unit in range(1, count + 1):
        lines.append(f"{prefix}_{unit} {' '.join(nets)} {device.model} {size}")


def _role(name, device):
    return f"* trim {name} {TRIM_DEVICES[name][1]}, {device.w:g}/{device.l:g} um"


def trim_lines(trim):
    """The trim DAC's instances: drive, then each bit's pairs, switches and inverter."""
    lines = [_role("copy", trim.copy)]
    instances(lines, "XTCOPY", trim.copy.units, ("VP", "IBIAS", "VDD", "VDD"), trim.copy)
    lines.append(f"* trim drive {trim.rd_segments} x rppd {trim.rd_w:g}/{trim.rd_l:g} um in series")
    for segment in range(1, trim.rd_segments + 1):
        low = "VP" if segment == 1 else f"RD{segment - 1}"
        high = "VN" if segment == trim.rd_segments else f"RD{segment}"
        lines.append(f"XTRD_{segment} {low} {high} VSS rppd w={um(trim.rd_w)} l={um(trim.rd_l)}")
    lines.append(_role("diode", trim.diode))
    instances(lines, "XTDIODE", trim.diode.units, ("VN", "VN", "VSS", "VSS"), trim.diode)
    low_a, low_b = ({"VP": "VN", "VN": "VP"}[rail] for rail in (HIGH_A, HIGH_B))
    for bit, weight in enumerate(trim.weights):
        high, low, source = f"TRIM{bit}", f"TRIMB{bit}", f"S{bit}"
        lines.append(f"* trim bit {bit}, {weight} unit pairs")
        instances(lines, f"XTT{bit}", weight, (source, "IBIAS", "VDD", "VDD"), trim.tail)
        instances(lines, f"XTA{bit}", weight, ("DA", f"GA{bit}", source, "VDD"), trim.aux)
        instances(lines, f"XTB{bit}", weight, ("X1", f"GB{bit}", source, "VDD"), trim.aux)
        switches = [(f"GA{bit}", high, HIGH_A), (f"GA{bit}", low, low_a),
                    (f"GB{bit}", high, HIGH_B), (f"GB{bit}", low, low_b)]
        size = f"w={um(trim.switch.w)} l={um(trim.switch.l)} ng={trim.switch.ng}"
        for index, (drain, gate, rail) in enumerate(switches, 1):
            lines.append(f"XTS{bit}_{index} {drain} {gate} {rail} VSS {trim.switch.model} {size}")
        for prefix, device, rail in (("XTIP", trim.inv_p, "VDD"), ("XTIN", trim.inv_n, "VSS")):
            lines.append(f"{prefix}{bit} {low} {high} {rail} {rail} {device.model} "
                         f"w={um(device.w)} l={um(device.l)} ng={device.ng}")
    return lines


def netlist(design, source):
    """The flat netlist; a design without a trim DAC takes the rule's."""
    trim = design.trim or trim_rule(design.devices, design.ibias_ua)
    lines = [
        f"* {CELL}: two-stage Miller op-amp with its trim DAC, flat, kit devices only",
        f"* generated by python3 -m overtrim.opamp from {source}; edit the record, not this file",
        "",
        f".subckt {CELL} {' '.join(PORTS)}",
    ]
    for name, (kind, role, nets) in DEVICES.items():
        device = design.devices[name]
        lines.append(f"* {name} {role}, {device.units} x {device.w:g}/{device.l:g} um")
        instances(lines, f"X{name.upper()}", device.units, nets, device)
    lines.append(f"* rz {design.rz_segments} x rppd {design.rz_w:g}/{design.rz_l:g} um in series")
    for segment in range(1, design.rz_segments + 1):
        low = "X1" if segment == 1 else f"RZ{segment - 1}"
        high = "CZ" if segment == design.rz_segments else f"RZ{segment}"
        lines.append(f"XRZ_{segment} {low} {high} VSS rppd w={um(design.rz_w)} l={um(design.rz_l)}")
    lines.append(f"* cc {design.cc_units} x cap_cmim {design.cc_side:g}/{design.cc_side:g} um")
    for unit in range(1, design.cc_units + 1):
        lines.append(f"XCC_{unit} CZ OUT cap_cmim w={um(design.cc_side)} l={um(design.cc_side)}")
    lines += trim_lines(trim)
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Primitive cells at the op-amp's sizes
# ---------------------------------------------------------------------------
# The pair takes the first of these row counts that splits its fingers into
# whole A B B A groups, and the bias mirror is folded into five rows.
PAIR_ROWS     = (5, 2, 1)
MIRROR_P_ROWS = 5

# No array of the block is folded into more rows than these, so a device
# whose units fill that many rows still spans this share of them in one.
MOST_ROWS     = max(PAIR_ROWS + (MIRROR_P_ROWS,))
CC_SPACING    = 4.48
CC_GROUPS     = 2


def _size(value):
    return round(float(value), 6)


def pair_rows(fingers):
    """The first of PAIR_ROWS that splits fingers into A B B A groups."""
    for rows in PAIR_ROWS:
        if fingers % (2 * rows) == 0:
            return rows
    counts = ", ".join(str(rows) for rows in PAIR_ROWS)
    raise RecordError(f"m1: {fingers} fingers per device split into A B B A rows of none of "
                      f"{counts} (fingers must be a multiple of twice the row count)")


def primitive_record(design):
    """The five primitive cells' entries at the op-amp's sizes, checked by their plans."""
    d = design.devices
    m1, m3, m8 = d["m1"], d["m3"], d["m8"]
    fingers = m1.units * m1.ng
    cells = {
        "pair_p": {
            "primitive": "abba_pair",
            "type":      m1.kind,
            "finger_w":  _size(m1.w / m1.ng),
            "l":         _size(m1.l),
            "fingers":   fingers,
            "rows":      pair_rows(fingers),
        },
        "mirror_n": {
            "primitive":    "mirror_array",
            "type":         m3.kind,
            "unit_w":       _size(m3.w),
            "unit_l":       _size(m3.l),
            "unit_fingers": m3.ng,
            "ratios":       [m3.units, d["m4"].units],
        },
        "mirror_p": {
            "primitive":    "mirror_array",
            "type":         m8.kind,
            "unit_w":       _size(m8.w),
            "unit_l":       _size(m8.l),
            "unit_fingers": m8.ng,
            "ratios":       [m8.units, d["m5"].units, d["m7"].units],
            "rows":         MIRROR_P_ROWS,
        },
        "cc_array": {
            "primitive": "cmim_array",
            "side":      _size(design.cc_side),
            "units":     design.cc_units,
            "spacing":   CC_SPACING,
            "groups":    CC_GROUPS,
        },
        "rz_array": {
            "primitive":  "rppd_array",
            "w":          _size(design.rz_w),
            "l":          _size(design.rz_l),
            "segments":   design.rz_segments,
            "connection": "series",
        },
    }
    for cell in cells:
        primitives.plan(cells, cell)
    return cells


def _toml(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    return repr(value)


def _titles(design, cells):
    pair, load, bias = cells["pair_p"], cells["mirror_n"], cells["mirror_p"]
    ratios = ":".join(str(count) for count in bias["ratios"])
    return {
        "pair_p":   [f"PMOS input pair M1 and M2, {pair['fingers']} fingers of "
                     f"{pair['finger_w']:g}/{pair['l']:g} um per device",
                     f"{pair['rows']} rows, the first of {', '.join(map(str, PAIR_ROWS))} that "
                     f"splits the fingers into A B B A groups"],
        "mirror_n": [f"NMOS load mirror M3 and M4, {load['ratios'][0]} and {load['ratios'][1]} "
                     f"units of {load['unit_w']:g}/{load['unit_l']:g} um"],
        "mirror_p": [f"PMOS bias mirror, units of {bias['unit_w']:g}/{bias['unit_l']:g} um, "
                     f"M8 to M5 and M7 as {ratios}",
                     f"folded into {bias['rows']} rows"],
        "cc_array": [f"Miller capacitor, {design.cc_units} units of "
                     f"{design.cc_side:g}/{design.cc_side:g} um in two interleaved halves"],
        "rz_array": [f"Nulling resistor, {design.rz_segments} rppd segments of "
                     f"{design.rz_w:g}/{design.rz_l:g} um in series"],
    }


def primitives_text(design, source, target):
    """The primitives record of a design, as the command line writes it."""
    cells = primitive_record(design)
    rule = "# " + "-" * 75
    command = f"python3 -m overtrim.opamp {source} --primitives {target}"
    lines = [
        "# " + "=" * 76,
        "# primitives.toml    sizes of the primitive cells",
        "# " + "=" * 76,
        f"# Generated by {command}",
        f"# from {source}. Edit the op-amp record instead. Lengths in um.",
    ]
    titles = _titles(design, cells)
    for cell, entry in cells.items():
        width = max(len(key) for key in entry)
        lines += ["", rule] + [f"# {title}" for title in titles[cell]] + [rule, f"[{cell}]"]
        lines += [f"{key:{width}s} = {_toml(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def write_primitives(record_path, target):
    design = load(record_path)
    text = primitives_text(design, Path(record_path).as_posix(), Path(target).as_posix())
    return record.write_file(Path(target).parent, Path(target).name, text)


def write(record_path, out_dir):
    design = load(record_path)
    return record.write_file(out_dir, f"{CELL}.spice", netlist(design, Path(record_path).as_posix()))


def main(argv=None):
    primitives_option = (("--primitives",), {
        "metavar": "RECORD",
        "help":    "write the primitive cells' record at the op-amp's sizes instead"})
    args = record.writer_arguments("write the op-amp netlist from its design record", argv,
                                   primitives_option)
    if args.primitives:
        return record.command(CELL, lambda: [write_primitives(args.record, args.primitives)],
                              Path(args.primitives).parent)
    return record.command(CELL, lambda: [write(args.record, args.out)], args.out)


if __name__ == "__main__":
    sys.exit(main())
