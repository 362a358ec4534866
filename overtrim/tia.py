# ============================================================================
# tia.py    TIA design record and netlist
# ============================================================================
# The TIA is the op-amp of its own record, placed whole, with an rppd
# feedback string from OUT to IN whose trim segments are switched by GAIN0
# to GAIN4, and Cf across the string. The record is read with the op-amp's
# own checks, and the op-amp's subcircuit is written by the op-amp's writer.

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from overtrim import opamp, record
from overtrim.opamp import (RPPD_HEADS, RPPD_SHEET, RPPD_WIDEN, check_keys, instances,
                            read_device, read_number, read_plate, read_rppd, read_weights, um)
from overtrim.primitives import check_span
from overtrim.record import RecordError

CELL      = "tia"
GAIN_BITS = 5
GAIN_PINS = [f"GAIN{bit}" for bit in range(GAIN_BITS)]
PORTS     = ["VDD", "VSS", "IN", "VREF", "OUT", "IBIAS"] + opamp.TRIM_PINS + GAIN_PINS
WEIGHTS   = opamp.WEIGHTS

# The op-amp's instance, and its pins as the TIA wires them
OPAMP_INSTANCE = "XA"
OPAMP_NETS     = {"VDD": "VDD", "VSS": "VSS", "INP": "VREF", "INN": "IN", "OUT": "OUT",
                  "IBIAS": "IBIAS", **{pin: pin for pin in opamp.TRIM_PINS}}

GAIN_DEVICES = {
    "switch": ("nmos", "switch across a bit's segments, on when the bit is clear"),
    "inv_p":  ("pmos", "bit inverter, pull-up"),
    "inv_n":  ("nmos", "bit inverter, pull-down"),
}
TOP_KEYS   = {"opamp", "zt_kohm", "fixed", "gain", "cf"}
FIXED_KEYS = {"w", "l", "segments"}
GAIN_KEYS  = {"weights", "w", "l"} | set(GAIN_DEVICES)
CF_KEYS    = {"side", "units"}


@dataclass(frozen=True)
class Design:
    opamp:          opamp.Design
    opamp_record:   str
    zt_kohm:        float
    fixed_w:        float
    fixed_l:        float
    fixed_segments: int
    weights:        tuple
    gain_w:         float
    gain_l:         float
    switch:         opamp.Device
    inv_p:          opamp.Device
    inv_n:          opamp.Device
    cf_side:        float
    cf_units:       int


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def _table(path, where, entry, known):
    if not isinstance(entry, dict):
        raise RecordError(f"{path}: no [{where}]")
    check_keys(path, where, entry, known)
    return entry


def _opamp(path, top):
    name = top.get("opamp")
    if not isinstance(name, str) or not name:
        raise RecordError(f"{path}: [tia] opamp = {name!r} must name the op-amp's design record")
    source = (path.parent / name).as_posix()
    return source, opamp.load(source)


def load(path):
    path = Path(path)
    top = _table(path, CELL, record.cell_entry(record.load(path), CELL, path), TOP_KEYS)
    opamp_record, design = _opamp(path, top)
    fixed = _table(path, "tia.fixed", top.get("fixed"), FIXED_KEYS)
    fixed_w, fixed_l, fixed_segments = read_rppd(path, "tia.fixed", fixed)
    check_span(f"{path}: [tia.fixed]", f"segments = {fixed_segments}", fixed_segments * fixed_w)
    gain = _table(path, "tia.gain", top.get("gain"), GAIN_KEYS)
    weights = read_weights(path, "tia.gain", gain, "GAIN")
    gain_w, gain_l, _ = read_rppd(path, "tia.gain", {**gain, "segments": 1})
    devices = {}
    for name, (kind, role) in GAIN_DEVICES.items():
        if name not in gain:
            raise RecordError(f"{path}: no [tia.gain.{name}] ({role})")
        devices[name] = read_device(path, name, gain[name], kind, f"tia.gain.{name}")
        if devices[name].units != GAIN_BITS:
            raise RecordError(f"{path}: [tia.gain.{name}] units = {devices[name].units}, "
                              f"one a bit calls for {GAIN_BITS}")
    cf = _table(path, "tia.cf", top.get("cf"), CF_KEYS)
    side = read_plate(path, "tia.cf", cf)
    cf_units = read_number(path, "tia.cf", cf, "units", integer=True)
    # the squarest grid of units is at least the root of their count wide
    check_span(f"{path}: [tia.cf]", f"units = {cf_units}", math.ceil(math.sqrt(cf_units)) * side)
    return Design(opamp=design, opamp_record=opamp_record,
                  zt_kohm=float(read_number(path, "tia", top, "zt_kohm")),
                  fixed_w=fixed_w, fixed_l=fixed_l, fixed_segments=fixed_segments,
                  weights=weights, gain_w=gain_w, gain_l=gain_l,
                  cf_side=side, cf_units=cf_units, **devices)


# ---------------------------------------------------------------------------
# Hand calculation at tt
# ---------------------------------------------------------------------------
def segment_ohm(w, l):
    """One rppd segment at the kit's typical sheet and head resistance, 27 C."""
    return (RPPD_SHEET * l + RPPD_HEADS) / (w + RPPD_WIDEN)


def zt_ohm(design, code, switch_ohm=0.0):
    """The feedback string at a GAIN code: the fixed string, each set bit's segments,
    and switch_ohm for each clear bit's closed switch."""
    if not 0 <= code < 2 ** GAIN_BITS:
        raise ValueError(f"code {code} is outside 0 to {2 ** GAIN_BITS - 1}")
    total = design.fixed_segments * segment_ohm(design.fixed_w, design.fixed_l)
    unit = segment_ohm(design.gain_w, design.gain_l)
    for bit, weight in enumerate(design.weights):
        total += weight * unit if code >> bit & 1 else switch_ohm
    return total


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def bit_nodes(bit):
    """The nets at the IN and OUT ends of a bit's segments."""
    low = "IN" if bit == 0 else f"TG{bit}"
    high = "TF" if bit == GAIN_BITS - 1 else f"TG{bit + 1}"
    return low, high


def _series(lines, prefix, low, high, inner, count, w, l):
    for segment in range(1, count + 1):
        a = low if segment == 1 else f"{inner}{segment - 1}"
        b = high if segment == count else f"{inner}{segment}"
        lines.append(f"{prefix}_{segment} {a} {b} VSS rppd w={um(w)} l={um(l)}")


def tia_lines(design):
    """The TIA's own instances: the op-amp, Cf, the fixed string and the trim segments."""
    nets = " ".join(OPAMP_NETS[pin] for pin in opamp.PORTS)
    lines = [f".subckt {CELL} {' '.join(PORTS)}",
             "* the op-amp, placed whole with its trim DAC",
             f"{OPAMP_INSTANCE} {nets} {opamp.CELL}",
             f"* cf {design.cf_units} x cap_cmim {design.cf_side:g}/{design.cf_side:g} um, "
             f"top plate on IN"]
    for unit in range(1, design.cf_units + 1):
        lines.append(f"XCF_{unit} IN OUT cap_cmim w={um(design.cf_side)} l={um(design.cf_side)}")
    lines.append(f"* fixed string {design.fixed_segments} x rppd "
                 f"{design.fixed_w:g}/{design.fixed_l:g} um in series, TF to OUT")
    _series(lines, "XRF", "TF", "OUT", "F", design.fixed_segments, design.fixed_w, design.fixed_l)
    switch, inv_p, inv_n = design.switch, design.inv_p, design.inv_n
    for bit, weight in enumerate(design.weights):
        low, high = bit_nodes(bit)
        gate = f"GB{bit}"
        lines.append(f"* gain bit {bit}, {weight} x rppd {design.gain_w:g}/{design.gain_l:g} um, "
                     f"shorted while GAIN{bit} is low")
        _series(lines, f"XRG{bit}", low, high, f"G{bit}_", weight, design.gain_w, design.gain_l)
        instances(lines, f"XGS{bit}", 1, (low, gate, high, "VSS"), switch)
        instances(lines, f"XGIP{bit}", 1, (gate, f"GAIN{bit}", "VDD", "VDD"), inv_p)
        instances(lines, f"XGIN{bit}", 1, (gate, f"GAIN{bit}", "VSS", "VSS"), inv_n)
    lines.append(f".ends {CELL}")
    return lines


def netlist(design, source):
    """The op-amp's subcircuit from its writer, then the TIA around it."""
    lines = [
        f"* {CELL}: photodiode TIA, the op-amp with its rppd feedback and trim, kit devices only",
        f"* generated by python3 -m overtrim.tia from {source} and {design.opamp_record}; "
        f"edit the records, not this file",
        "",
    ]
    text = opamp.netlist(design.opamp, design.opamp_record)
    body = text.splitlines()
    start = next(index for index, line in enumerate(body) if line.startswith(".subckt"))
    lines += body[start:] + [""] + tia_lines(design)
    return "\n".join(lines) + "\n"


def write(record_path, out_dir):
    design = load(record_path)
    return record.write_file(out_dir, f"{CELL}.spice", netlist(design, Path(record_path).as_posix()))


def main(argv=None):
    args = record.writer_arguments("write the TIA netlist from its design record", argv)
    return record.command(CELL, lambda: [write(args.record, args.out)], args.out)


if __name__ == "__main__":
    sys.exit(main())
