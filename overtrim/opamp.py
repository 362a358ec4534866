# ============================================================================
# opamp.py    op-amp design record and flat netlist
# ============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from overtrim import primitives, record
from overtrim.primitives import (GRID, MIN_FINGER, MIN_LENGTH, MODELS, PLATE_MIN, RPPD_MIN_L,
                                 RPPD_MIN_W, _on_grid)
from overtrim.record import RecordError

CELL  = "opamp"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]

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
class Design:
    devices:     dict
    cc_side:     float
    cc_units:    int
    rz_w:        float
    rz_l:        float
    rz_segments: int
    ibias_ua:    float


# ---------------------------------------------------------------------------
# Record checks
# ---------------------------------------------------------------------------
def _number(path, where, entry, key, integer=False):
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


def _grid(path, where, key, value):
    if not _on_grid(value):
        raise RecordError(f"{path}: [{where}] {key} = {value:g} is off the {GRID} um grid")


def _keys(path, where, entry, known):
    unknown = sorted(set(entry) - known)
    if unknown:
        raise RecordError(f"{path}: [{where}] has unknown keys {', '.join(unknown)}")


def _device(path, name, entry):
    where = f"opamp.{name}"
    if not isinstance(entry, dict):
        raise RecordError(f"{path}: [{where}] is not a table")
    _keys(path, where, entry, DEVICE_KEYS)
    kind = DEVICES[name][0]
    if entry.get("type") != kind:
        raise RecordError(f"{path}: [{where}] type = {entry.get('type')!r}, {name} is {kind}")
    w = _number(path, where, entry, "w")
    l = _number(path, where, entry, "l")
    ng = _number(path, where, entry, "ng", integer=True)
    units = _number(path, where, entry, "units", integer=True)
    _grid(path, where, "w", w)
    _grid(path, where, "finger width", w / ng)
    _grid(path, where, "l", l)
    if w / ng < MIN_FINGER - 1e-9:
        raise RecordError(f"{path}: [{where}] finger width {w / ng:g} um is below {MIN_FINGER} um")
    if l < MIN_LENGTH[kind] - 1e-9:
        raise RecordError(f"{path}: [{where}] l = {l} um is below {MIN_LENGTH[kind]} um")
    return Device(name, kind, float(w), float(l), ng, units)


def load(path):
    path = Path(path)
    top = record.cell_entry(record.load(path), CELL, path)
    _keys(path, CELL, top, TOP_KEYS | set(DEVICES) | {"cc", "rz"})
    devices = {}
    for name in DEVICES:
        if name not in top:
            raise RecordError(f"{path}: no [opamp.{name}] ({DEVICES[name][1]})")
        devices[name] = _device(path, name, top[name])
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
        _keys(path, f"opamp.{name}", top[name], keys)
    cc, rz = top["cc"], top["rz"]
    side = _number(path, "opamp.cc", cc, "side")
    if side < PLATE_MIN - 1e-9:
        raise RecordError(f"{path}: [opamp.cc] side = {side} um is below {PLATE_MIN} um")
    rz_w = _number(path, "opamp.rz", rz, "w")
    rz_l = _number(path, "opamp.rz", rz, "l")
    for key, value, least in (("w", rz_w, RPPD_MIN_W), ("l", rz_l, RPPD_MIN_L)):
        _grid(path, "opamp.rz", key, value)
        if value < least - 1e-9:
            raise RecordError(f"{path}: [opamp.rz] {key} = {value} um is below {least} um")
    _grid(path, "opamp.cc", "side", side)
    return Design(devices=devices,
                  cc_side=float(side),
                  cc_units=_number(path, "opamp.cc", cc, "units", integer=True),
                  rz_w=float(rz_w), rz_l=float(rz_l),
                  rz_segments=_number(path, "opamp.rz", rz, "segments", integer=True),
                  ibias_ua=float(_number(path, "opamp", top, "ibias_ua")))


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def _um(value):
    return f"{value:g}u"


def netlist(design, source):
    lines = [
        f"* {CELL}: two-stage Miller op-amp, flat, kit devices only",
        f"* generated by python3 -m overtrim.opamp from {source}; edit the record, not this file",
        "",
        f".subckt {CELL} {' '.join(PORTS)}",
    ]
    for name, (kind, role, nets) in DEVICES.items():
        device = design.devices[name]
        lines.append(f"* {name} {role}, {device.units} x {device.w:g}/{device.l:g} um")
        size = f"w={_um(device.w)} l={_um(device.l)} ng={device.ng}"
        for unit in range(1, device.units + 1):
            lines.append(f"X{name.upper()}_{unit} {' '.join(nets)} {device.model} {size}")
    lines.append(f"* rz {design.rz_segments} x rppd {design.rz_w:g}/{design.rz_l:g} um in series")
    for segment in range(1, design.rz_segments + 1):
        low = "X1" if segment == 1 else f"RZ{segment - 1}"
        high = "CZ" if segment == design.rz_segments else f"RZ{segment}"
        lines.append(f"XRZ_{segment} {low} {high} VSS rppd w={_um(design.rz_w)} l={_um(design.rz_l)}")
    lines.append(f"* cc {design.cc_units} x cap_cmim {design.cc_side:g}/{design.cc_side:g} um")
    for unit in range(1, design.cc_units + 1):
        lines.append(f"XCC_{unit} CZ OUT cap_cmim w={_um(design.cc_side)} l={_um(design.cc_side)}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Primitive cells at the op-amp's sizes
# ---------------------------------------------------------------------------
# The pair takes the first of these row counts that splits its fingers into
# whole A B B A groups, and the bias mirror is folded into five rows.
PAIR_ROWS     = (5, 2, 1)
MIRROR_P_ROWS = 5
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
    Path(target).write_text(text)
    return Path(target)


def write(record_path, out_dir):
    design = load(record_path)
    target = Path(out_dir) / f"{CELL}.spice"
    target.write_text(netlist(design, Path(record_path).as_posix()))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the op-amp netlist from its design record")
    parser.add_argument("record")
    parser.add_argument("--out", default="cells")
    parser.add_argument("--primitives", metavar="RECORD",
                        help="write the primitive cells' record at the op-amp's sizes instead")
    args = parser.parse_args(argv)
    try:
        if args.primitives:
            print(write_primitives(args.record, args.primitives))
        else:
            print(write(args.record, args.out))
    except RecordError as error:
        print(f"opamp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
