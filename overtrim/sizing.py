# ============================================================================
# sizing.py    gm/ID first cut of the two-stage op-amp
# ============================================================================

import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy import linalg, optimize

from overtrim import opamp, spice, tables
from overtrim.opamp import Design, Device
from overtrim.primitives import GRID, MODELS

# ---------------------------------------------------------------------------
# Targets and fixed choices
# ---------------------------------------------------------------------------
CL              = 5e-12
IBIAS           = 10e-6
UGF_SS          = 23e6
PM_TARGET       = 60.0
HEADROOM        = 0.10
DRIFT_AIM       = 50.0
VCM             = 1.2
CM_LOW          = 0.2
CM_DROP         = 1.4
CROSSINGS       = [(temp, vdd) for temp in (-40, 125) for vdd in (3.0, 3.6)]

# The model reads the phase margin within 0.91 deg of the benches at the 63
# points of python3 -m overtrim.sizing --compare on the record of
# 2026-12-25, so the cut aims a degree above the target. The passes watch the slow corners, where
# the crossing and the margin are least, and then every point.
PM_AIM          = 61.0
PASSES          = 20
WATCHED         = ("ss", "ss_bcs")

BIAS_UNIT       = (26.0, 2.0, 2)
TAIL_UNITS      = 5
PAIR_L          = 1.0
PAIR_NG         = 20
LOAD            = (6.25, 3.0, 1, 2)
DRIVER_LENGTHS  = (0.8, 1.0, 1.5, 2.0)
DRIVER_MAX      = 12.0
CC_SIDE         = 8.0
CC_UNITS        = 16
RZ_W            = 1.0
RZ_MAX_L        = 12.0

# Rz is drawn as two segments at least, so the resistor bench of its cell
# has a ratio of segments to read.
RZ_LEAST_SEGMENTS = 2

# The rppd end terms do not scale with length, so the segment resistance is
# read on a line through a short and a long segment.
RZ_SHORT_L        = 3.0

# Rz is set from C1 with the wiring on X1 (the plan, section 2.3). The
# wiring is the reading of python3 -m overtrim.rz on the op-amp drawn from
# this record and extracted with capacitance only (coupling counted as to
# ground); it is read again after each layout change, and the model's
# margins leave it out, as the schematic does.
X1_WIRING         = 188.25e-15


class SizingError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Worst cases
# ---------------------------------------------------------------------------
def least(results, figure):
    """The point with the smallest value of a figure: (key, value)."""
    if not results:
        raise SizingError(f"no results to pick the least {figure} from")
    key = min(results, key=lambda name: results[name][figure])
    return key, results[key][figure]


def greatest(results, figure):
    if not results:
        raise SizingError(f"no results to pick the greatest {figure} from")
    key = max(results, key=lambda name: results[name][figure])
    return key, results[key][figure]


# ---------------------------------------------------------------------------
# Passives from the kit's models
# ---------------------------------------------------------------------------
def passive_deck(side, rz_w, rz_l):
    return f"""VA top 0 dc 0 ac 1
XC1 top 0 cap_cmim w={side:g}u l={side:g}u
IR 0 rtop 1u
XR1 rtop 0 0 rppd w={rz_w:g}u l={rz_l:g}u
.control
op
let r_ohm = v(rtop) / 1u
print r_ohm
ac lin 1 1meg 1meg
let c_f = abs(i(va)) / (2 * pi * 1meg)
print c_f
.endc
"""


def passive_key(corner):
    """Passives change with the corner's sections and temperature, not with its supply."""
    return corner.name, corner.temp


def passive_corners(where):
    """One corner for each passive key among (key, corner) points."""
    found = {}
    for _, corner in where:
        found.setdefault(passive_key(corner), corner)
    return list(found.values())


def passives(corners, side, rz_w, rz_l, work):
    """Unit capacitance (F) and segment resistance (Ohm) at each corner's passive key."""
    jobs = [(spice.deck(f"passives at {corner.name}, {corner.temp:g} C",
                        passive_deck(side, rz_w, rz_l), corner),
             Path(work) / f"passives_{corner.name}_{corner.temp:g}")
            for corner in corners]
    results = spice.run_many(jobs)
    return {passive_key(corner): (result["c_f"], result["r_ohm"])
            for corner, result in zip(corners, results)}


def segment_lines(corners, side, rz_w, work):
    """Unit capacitance (F) and the rppd segment line, slope (Ohm/um) and ends (Ohm), at each key."""
    long_ = passives(corners, side, rz_w, RZ_MAX_L, Path(work) / "long")
    short = passives(corners, side, rz_w, RZ_SHORT_L, Path(work) / "short")
    lines = {}
    for corner in corners:
        key = passive_key(corner)
        slope = (long_[key][1] - short[key][1]) / (RZ_MAX_L - RZ_SHORT_L)
        if not slope > 0:
            raise SizingError(f"rppd segments of {RZ_SHORT_L:g} and {RZ_MAX_L:g} um read "
                              f"{short[key][1]:g} and {long_[key][1]:g} Ohm at {corner.name}, "
                              "which give no resistance line")
        lines[key] = (long_[key][0], slope, long_[key][1] - slope * RZ_MAX_L)
    return lines


def _at_length(line, rz_l):
    """Unit capacitance and segment resistance of a segment rz_l long."""
    unit_c, slope, ends = line
    return unit_c, slope * rz_l + ends


def _length_for(line, resistance):
    _, slope, ends = line
    return (resistance - ends) / slope


def passive_on_line(line, design):
    """Unit capacitance, Rz segment and whole trim drive resistance of a design off one line."""
    unit_c, segment_r = _at_length(line, design.rz_l)
    if design.trim is None:
        return unit_c, segment_r, None
    if design.trim.rd_w != design.rz_w:
        raise SizingError(f"the trim drive resistor is {design.trim.rd_w:g} um wide and Rz "
                          f"{design.rz_w:g} um, so one segment line cannot give both")
    return unit_c, segment_r, _at_length(line, design.trim.rd_l)[1] * design.trim.rd_segments


def passive_probe(design, where, work):
    """Unit capacitance, Rz segment and whole drive resistance of a design at each point's key."""
    corners = passive_corners(where)
    rz = passives(corners, design.cc_side, design.rz_w, design.rz_l, Path(work) / "rz")
    drive = {}
    if design.trim is not None:
        trim = design.trim
        drive = passives(corners, design.cc_side, trim.rd_w, trim.rd_l, Path(work) / "drive")
    return {key: (unit_c, segment_r, drive[key][1] * design.trim.rd_segments if drive else None)
            for key, (unit_c, segment_r) in rz.items()}


# ---------------------------------------------------------------------------
# Operating point from the tables
# ---------------------------------------------------------------------------
def _table(kind):
    return tables.load(MODELS[kind])


# The tables stop at 1.65 V. M7 sees up to 2.1 V and is read at 1.65 V, so
# its output conductance comes out a little high.
def _clamp_vds(vds):
    return min(max(vds, tables.VDS[0]), tables.VDS[-1])


def vgs_for(kind, corner, l, vds, id_w):
    """VGS that carries id_w (uA/um) at vds; a diode passes vds=None."""
    table = _table(kind)

    def current(vgs):
        drain = vgs if vds is None else vds
        return table.at(corner.process, corner.temp, l, _clamp_vds(drain), vgs=vgs)["id_w"] - id_w

    low, high = tables.VGS_START, tables.VGS_STOP
    if current(low) > 0 or current(high) < 0:
        raise SizingError(f"{kind} L {l} um: {id_w:.4g} uA/um lies outside the table "
                          f"at {corner.name}, {corner.temp:g} C")
    return optimize.brentq(current, low, high, xtol=1e-6)


def point(kind, corner, l, vgs, vds):
    return _table(kind).at(corner.process, corner.temp, l, _clamp_vds(vds), vgs=vgs)


def unit_current(device, corner, vsg, vds):
    """Drain current (uA) of one unit of a device at its gate-source and drain-source voltages."""
    return point(device.kind, corner, device.l, vsg, vds)["id_w"] * device.w


# Values that add up when devices in parallel are taken as one
ADDED = ("id", "gm", "gds", "cgg") + tables.CHARGES + tables.OVERLAPS + ("cjd", "cjs")


def operating(corner, device, units, vgs, vds, current, reverse):
    """Small-signal values of units of a device at one bias, current in uA in all.

    reverse holds the drain and source junctions' reverse voltages.
    """
    p = point(device.kind, corner, device.l, vgs, vds)
    width = device.w * units
    gm = p["gm_id"] * current * 1e-6
    found = {"id": current * 1e-6, "vgs": vgs, "vds": vds, "gm": gm,
             "gds": gm / p["gm_gds"], "vdsat": p["vdsat"]}
    for quantity in ("cgg",) + tables.CHARGES + tables.OVERLAPS:
        found[quantity] = p[f"{quantity}_w"] * 1e-15 * width

    # the tables' fringe is that of one finger, and it falls as 1/NG
    for overlap, fringe in (("cgsol", "cfr_w"), ("cgdol", "cfrd_w")):
        found[overlap] -= p[fringe] * 1e-15 * width * (1 - 1 / device.ng)
    junction = tables.load_junction(MODELS[device.kind])
    for key, terminal, voltage in (("cjd", "drain", reverse[0]), ("cjs", "source", reverse[1])):
        found[key] = units * junction.capacitance(corner.process, corner.temp, voltage, device.w,
                                                  device.ng, terminal)

    # overtrim.rz reads the drain junction as cj
    found["cj"] = found["cjd"]
    return found


def together(parts):
    """Devices in parallel as one: currents, conductances and capacitances added."""
    if not parts:
        raise SizingError("no devices to take together")
    found = dict(parts[0])
    for part in parts[1:]:
        for key in ADDED:
            found[key] += part[key]
    found["cj"] = found["cjd"]
    return found


# ---------------------------------------------------------------------------
# Trim DAC operating point
# ---------------------------------------------------------------------------
def bit_states(trim):
    """Unit pairs with their bit high and with it low at the record's code."""
    high = sum(weight for bit, weight in enumerate(trim.weights) if trim.code >> bit & 1)
    return {"high": high, "low": sum(trim.weights) - high}


def trim_bias(design, corner, vsg8, vda, vx1, drive):
    """Drive levels and unit pair currents (uA) of the trim DAC at the pair's drains.

    drive is the whole drive resistor (Ohm). A high bit takes the A side's
    gate to opamp.HIGH_A and the B side's to opamp.HIGH_B, a low bit the
    other way round.
    """
    trim = design.trim
    vdd = corner.vdd
    if not (drive is not None and math.isfinite(drive) and drive > 0):
        raise SizingError(f"the trim DAC needs its drive resistance, not {drive!r}")

    # copy current through the drive resistor into the diode
    vp = vsg8
    for _ in range(50):
        copy_ua = trim.copy.units * unit_current(trim.copy, corner, vsg8, vdd - vp)
        vn = vgs_for(trim.diode.kind, corner, trim.diode.l, None, copy_ua / trim.diode.total_w)
        new = vn + copy_ua * 1e-6 * drive
        if abs(new - vp) < 1e-7:
            break
        vp = new
    rails = {"VP": vp, "VN": vn}
    other = {"VP": "VN", "VN": "VP"}

    aux, tail = trim.aux, trim.tail
    found = {"vp": vp, "vn": vn, "copy_ua": copy_ua, "states": {}}
    for state, (a, b) in (("high", (opamp.HIGH_A, opamp.HIGH_B)),
                          ("low", (other[opamp.HIGH_A], other[opamp.HIGH_B]))):
        ga, gb = rails[a], rails[b]

        def side(vs, gate, drain):
            return unit_current(aux, corner, vs - gate, vs - drain)

        def balance(vs):
            return side(vs, ga, vda) + side(vs, gb, vx1) - unit_current(tail, corner, vsg8,
                                                                       vdd - vs)

        low = max(ga, gb) + tables.VGS_START + 1e-6
        high = min(min(ga, gb) + tables.VGS_STOP - 1e-6, vdd)
        if not balance(low) < 0 < balance(high):
            raise SizingError(f"trim unit pair at {corner.name}, {corner.temp:g} C: no source "
                              f"voltage between {low:.3f} V and {high:.3f} V carries its tail")
        vs = optimize.brentq(balance, low, high, xtol=1e-7)
        found["states"][state] = {"vs": vs, "ga": ga, "gb": gb, "a": side(vs, ga, vda),
                                  "b": side(vs, gb, vx1)}
        found["states"][state]["tail"] = found["states"][state]["a"] + found["states"][state]["b"]

    counts = bit_states(trim)
    for key in ("a", "b", "tail"):
        found[key] = sum(counts[state] * found["states"][state][key] for state in counts)
    return found


def trim_values(design, corner, vsg8, vda, vx1, dac):
    """Small-signal values of the trim DAC, each side, the tails and the copy taken as one."""
    trim = design.trim
    vdd = corner.vdd
    counts = bit_states(trim)
    parts = {"trim_a": [], "trim_b": [], "trim_tail": []}
    for state, units in counts.items():
        if units == 0:
            continue
        at = dac["states"][state]
        vs = at["vs"]
        parts["trim_a"].append(operating(corner, trim.aux, units, vs - at["ga"], vs - vda,
                                         at["a"] * units, (vdd - vda, vdd - vs)))
        parts["trim_b"].append(operating(corner, trim.aux, units, vs - at["gb"], vs - vx1,
                                         at["b"] * units, (vdd - vx1, vdd - vs)))
        parts["trim_tail"].append(operating(corner, trim.tail, units, vsg8, vdd - vs,
                                            at["tail"] * units, (vdd - vs, 0.0)))
    values = {name: together(found) for name, found in parts.items()}
    values["trim_copy"] = operating(corner, trim.copy, trim.copy.units, vsg8, vdd - dac["vp"],
                                    dac["copy_ua"], (vdd - dac["vp"], 0.0))
    return values


# ---------------------------------------------------------------------------
# Op-amp operating point
# ---------------------------------------------------------------------------
def bias(design, corner, vcm, vout, drive=None):
    """Currents, voltages and small-signal values of every device.

    A design with a trim DAC needs its whole drive resistance (Ohm) at the
    corner. The DAC's tails feed DA and X1, so M3 and M4 carry their share
    on top of the pair's.
    """
    d = design.devices
    w = {name: device.total_w for name, device in d.items()}
    vdd = corner.vdd

    # bias diode and mirrors
    vsg8 = vgs_for("pmos", corner, d["m8"].l, None, design.ibias_ua / w["m8"])
    vx1 = None
    values = {}

    # the pair's source moves with its own VSG, found by a few passes
    vs = vcm + 1.0
    vgs3 = None
    dac = None
    for _ in range(30):
        i5 = point("pmos", corner, d["m5"].l, vsg8, vdd - vs)["id_w"] * w["m5"]
        i7 = point("pmos", corner, d["m7"].l, vsg8, vdd - vout)["id_w"] * w["m7"]
        vgs6 = vgs_for("nmos", corner, d["m6"].l, vout, i7 / w["m6"])
        vx1 = vgs6
        vda = vx1 if vgs3 is None else vgs3
        into_da = into_x1 = 0.0
        if design.trim is not None:
            dac = trim_bias(design, corner, vsg8, vda, vx1, drive)
            into_da, into_x1 = dac["a"], dac["b"]
        i1 = i5 / 2
        for _ in range(30):
            vgs3 = vgs_for("nmos", corner, d["m3"].l, None, (i1 + into_da) / w["m3"])
            ratio = (point("nmos", corner, d["m4"].l, vgs3, vx1)["id_w"]
                     / point("nmos", corner, d["m3"].l, vgs3, vgs3)["id_w"])
            new = (i5 + into_da + into_x1) / (1 + ratio) - into_da
            if abs(new - i1) < 1e-9 * i5:
                break
            i1 = new
        i2 = i5 - i1
        vsg1 = vgs_for("pmos", corner, d["m1"].l, vs - vgs3, i1 / w["m1"])
        vsg2 = vgs_for("pmos", corner, d["m2"].l, vs - vx1, i2 / w["m2"])
        new_vs = vcm + vsg1
        if abs(new_vs - vs) < 1e-7 and abs(vgs3 - vda) < 1e-6:
            break
        vs = new_vs

    # junction reverse voltages: pmos wells sit at VDD, nmos bulks at VSS
    vr = {"m1": (vdd - vgs3, vdd - vs), "m2": (vdd - vx1, vdd - vs), "m3": (vgs3, 0.0),
          "m4": (vx1, 0.0), "m5": (vdd - vs, 0.0), "m6": (vout, 0.0), "m7": (vdd - vout, 0.0),
          "m8": (vsg8, 0.0)}

    def small(name, vgs, vds, current):
        return operating(corner, d[name], d[name].units, vgs, vds, current, vr[name])

    values["m1"] = small("m1", vsg1, vs - vgs3, i1)
    values["m2"] = small("m2", vsg2, vs - vx1, i2)
    values["m3"] = small("m3", vgs3, vgs3, i1 + into_da)
    values["m4"] = small("m4", vgs3, vx1, i2 + into_x1)
    values["m5"] = small("m5", vsg8, vdd - vs, i5)
    values["m6"] = small("m6", vgs6, vout, i7)
    values["m7"] = small("m7", vsg8, vdd - vout, i7)
    values["m8"] = small("m8", vsg8, vsg8, design.ibias_ua)
    values["dac"] = dac is not None
    trim_ua = 0.0
    if dac is not None:
        values.update(trim_values(design, corner, vsg8, vgs3, vx1, dac))
        values["vp"], values["vn"] = dac["vp"], dac["vn"]
        values["trim_da"], values["trim_x1"] = into_da * 1e-6, into_x1 * 1e-6
        trim_ua = dac["tail"] + dac["copy_ua"]
    values["vos"] = vsg2 - vsg1
    values["vs"] = vs
    values["vx1"] = vx1
    values["vda"] = vgs3
    values["idd"] = (design.ibias_ua + i5 + i7 + trim_ua) * 1e-6
    return values


# ---------------------------------------------------------------------------
# Loop model
# ---------------------------------------------------------------------------
# Small-signal nodes of the follower: INN is M1's gate, S the tail, IBIAS the
# bias line. INP, VDD and VSS are AC ground (None below).
NODES = ["INN", "S", "DA", "X1", "CZ", "OUT", "IBIAS"]

# The trim DAC's unit pairs share one source node STRIM, the five S<k> nets
# taken as one. Their gates sit on VP and VN through the switches, and the
# copy's drain on VP, all taken as AC ground.
TRIM_NODES = ["STRIM"]

# drain, gate, source, bulk
TERMINALS = {
    "m1": ("DA",    "INN",   "S",  None),
    "m2": ("X1",    None,    "S",  None),
    "m3": ("DA",    "DA",    None, None),
    "m4": ("X1",    "DA",    None, None),
    "m5": ("S",     "IBIAS", None, None),
    "m6": ("OUT",   "X1",    None, None),
    "m7": ("OUT",   "IBIAS", None, None),
    "m8": ("IBIAS", "IBIAS", None, None),
}
TRIM_TERMINALS = {
    "trim_a":    ("DA",    None,    "STRIM", None),
    "trim_b":    ("X1",    None,    "STRIM", None),
    "trim_tail": ("STRIM", "IBIAS", None,    None),
    "trim_copy": (None,    "IBIAS", None,    None),
}

SMALL_SIGNAL = ("gm", "gds") + tables.CHARGES + ("cgg",) + tables.OVERLAPS + ("cjd", "cjs")


def _required(values, name):
    if name not in values:
        raise SizingError(f"no small-signal values of {name}")
    found = values[name]
    missing = [key for key in SMALL_SIGNAL if key not in found]
    if missing:
        raise SizingError(f"{name} has no {', '.join(missing)}")
    bad = [key for key in SMALL_SIGNAL if not math.isfinite(found[key])]
    if bad:
        raise SizingError(f"{name}: {', '.join(bad)} is not a finite number")
    return found


def charge_matrix(device):
    """dQx/dVy of the intrinsic charges over drain, gate, source and bulk.

    The operating-point values give the drain, gate and source rows against
    the drain, gate and source columns. Rows and columns each sum to zero, so
    the bulk row and column follow.
    """
    rows = np.array([
        [device["cdd"], -device["cdg"], -device["cds"]],
        [-device["cgd"], device["cgg"], -device["cgs"]],
        [-device["csd"], -device["csg"], device["css"]],
    ])
    matrix = np.zeros((4, 4))
    matrix[:3, :3] = rows
    matrix[:3, 3] = -rows.sum(axis=1)
    matrix[3, :] = -matrix[:3, :].sum(axis=0)
    return matrix


def model_nodes(values):
    """Nodes of the loop model: NODES, then the trim DAC's when the values carry it."""
    if "dac" not in values:
        raise SizingError("the values do not say whether the trim DAC is in the model")
    return NODES + TRIM_NODES if values["dac"] else list(NODES)


def model_terminals(values):
    return dict(TERMINALS, **TRIM_TERMINALS) if values["dac"] else TERMINALS


def device_matrices(values):
    """Conductance and capacitance matrices of the transistors alone over the model's nodes."""
    nodes = model_nodes(values)
    n = {name: index for index, name in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    c = np.zeros_like(g)

    def add(matrix, row, column, value):
        if row is not None and column is not None:
            matrix[n[row], n[column]] += value

    def between(matrix, a, b, value):
        add(matrix, a, a, value)
        add(matrix, b, b, value)
        add(matrix, a, b, -value)
        add(matrix, b, a, -value)

    for name, terminals in model_terminals(values).items():
        device = _required(values, name)
        drain, gate, source, bulk = terminals

        # channel current out of the drain: gm (vg - vs) + gds (vd - vs)
        for node, value in ((gate, device["gm"]), (drain, device["gds"]),
                            (source, -device["gm"] - device["gds"])):
            add(g, drain, node, value)
            add(g, source, node, -value)

        # intrinsic charges, then overlaps and junctions
        charges = charge_matrix(device)
        for row, a in enumerate(terminals):
            for column, b in enumerate(terminals):
                add(c, a, b, charges[row, column])
        between(c, gate, source, device["cgsol"])
        between(c, gate, drain, device["cgdol"])
        between(c, drain, bulk, device["cjd"])
        between(c, source, bulk, device["cjs"])
    return g, c


def node_capacitance(values, node):
    """Transistor capacitance on one node with every other node held, as an AC injection reads it."""
    nodes = model_nodes(values)
    if node not in nodes:
        raise SizingError(f"node '{node}' is not in the loop model ({', '.join(nodes)})")
    _, c = device_matrices(values)
    index = nodes.index(node)
    return float(c[index, index])


def matrices(values, cc, rz, cl=CL):
    """Conductance and capacitance matrices of the follower's small-signal circuit."""
    n = {name: index for index, name in enumerate(model_nodes(values))}
    g, c = device_matrices(values)
    x1, cz, out = n["X1"], n["CZ"], n["OUT"]
    g[[x1, cz], [x1, cz]] += 1 / rz
    g[[x1, cz], [cz, x1]] -= 1 / rz
    c[[cz, out], [cz, out]] += cc
    c[[cz, out], [out, cz]] -= cc
    c[out, out] += cl
    return g, c


def tian(a, b, c, d):
    """Return ratio from the two injections of the loop bench.

    a and c are the probe current and INN voltage with the current injected,
    b and d the same with the voltage injected, as in the loop bench.
    """
    return (2 * (a * d - b * c) - a + d) / (2 * (b * c - a * d) + a - d + 1)


def return_ratio(g, c, frequencies, nodes=NODES):
    """Loop gain broken between OUT and INN and read by Tian's two injections."""
    inn, out = nodes.index("INN"), nodes.index("OUT")
    size = len(nodes)
    if g.shape != (size, size) or c.shape != (size, size):
        raise SizingError(f"matrices of {g.shape} and {c.shape} over {size} nodes")
    frequencies = np.asarray(frequencies, dtype=float)
    system = np.zeros((len(frequencies), size + 1, size + 1), dtype=complex)
    system[:, :size, :size] = g + 2j * math.pi * frequencies[:, None, None] * c

    # probe source from INN to OUT and its branch current
    system[:, inn, size] += 1
    system[:, out, size] -= 1
    system[:, size, inn] = 1
    system[:, size, out] = -1

    # voltage injection on the probe, then current injection into INN
    sources = np.zeros((len(frequencies), size + 1, 2), dtype=complex)
    sources[:, size, 0] = 1
    sources[:, inn, 1] = 1
    solved = np.linalg.solve(system, sources)
    by_voltage, by_current = solved[..., 0], solved[..., 1]
    return tian(-by_current[:, size], -by_voltage[:, size], by_current[:, inn], by_voltage[:, inn])


def loop_gain(values, cc, rz, frequencies):
    g, c = matrices(values, cc, rz)
    return return_ratio(g, c, frequencies, model_nodes(values))


def poles_and_zeros(values, cc, rz):
    """Poles and zeros (Hz, as complex numbers) of OUT against INN with the loop open at INN."""
    g, c = matrices(values, cc, rz)
    nodes = model_nodes(values)
    inn, out = nodes.index("INN"), nodes.index("OUT")
    keep = [index for index in range(len(nodes)) if index != inn]
    g_open, c_open = g[np.ix_(keep, keep)], c[np.ix_(keep, keep)]
    poles = linalg.eigvals(-g_open, c_open)
    poles = poles[np.isfinite(poles)] / (2 * math.pi)

    # zeros: the open circuit with OUT held at zero and INN as unknown
    size = len(keep)
    a = np.zeros((size + 1, size + 1))
    b = np.zeros((size + 1, size + 1))
    a[:size, :size] = g_open
    b[:size, :size] = c_open
    a[:size, -1] = g[keep, inn]
    b[:size, -1] = c[keep, inn]
    a[-1, keep.index(out)] = 1
    zeros = linalg.eigvals(-a, b)
    zeros = zeros[np.isfinite(zeros)] / (2 * math.pi)
    return poles, zeros


def loop_figures(values, cc, rz):
    frequencies = np.logspace(0, 9.5, 2000)
    gain = loop_gain(values, cc, rz, frequencies)
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise SizingError("the loop gain model has no unity crossing between 1 Hz and 3 GHz")
    k = below[0]
    x = np.log10(frequencies[k - 1:k + 1])
    y = np.log10(magnitude[k - 1:k + 1])
    crossing = 10 ** (x[0] + (0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))
    angle = np.interp(math.log10(crossing), np.log10(frequencies), phase)
    return {"gain_db": 20 * math.log10(magnitude[0]), "ugf_mhz": crossing / 1e6,
            "pm_deg": 180 + math.degrees(angle)}


# ---------------------------------------------------------------------------
# Predictions
# ---------------------------------------------------------------------------
def rz_formula(gm6, cc, c1, cl=CL):
    """Rz = (Cc + CL)(Cc + C1)/(gm6 Cc^2), which puts the zero on the second pole."""
    return (cc + cl) * (cc + c1) / (gm6 * cc ** 2)


def slew(values, cc, cl=CL):
    # SR = min(I5/Cc, (I7 - I5)/CL), Two-stage op-amp design with the gm/ID
    # method, section 3.1. The rising edge takes both limits, because M7 must
    # also feed Cc, and the falling edge only the first, since M6 sinks freely.
    # Where M7 sets the edge, ngspice runs faster than (I7 - I5)/CL, because
    # X1 ends at ground and M7 then charges CL + Cc, so the bound is low.
    i5, i7 = values["m5"]["id"], values["m7"]["id"]
    return {"rise_vus": min(i5 / cc, (i7 - i5) / cl) / 1e6, "fall_vus": i5 / cc / 1e6}


def predict(design, corner, passive, vcm=VCM, vout=None):
    """Model figures at one corner; passive holds the unit Cc, Rz segment and drive resistance."""
    unit_c, segment_r, drive = passive
    cc = unit_c * design.cc_units
    rz = segment_r * design.rz_segments
    values = bias(design, corner, vcm, vcm if vout is None else vout, drive)
    figures = loop_figures(values, cc, rz)
    figures.update(slew(values, cc))
    figures["idd_ma"] = values["idd"] * 1e3
    figures["vos_uv"] = values["vos"] * 1e6
    return figures, values


# ---------------------------------------------------------------------------
# First cut
# ---------------------------------------------------------------------------
def _snap(value, step=GRID):
    return round(round(value / step) * step, 6)


def trim_share(trim, m8, ibias_ua):
    """The trim DAC's tails' current in units of M8's unit current, at tt at M8's own VSD."""
    typical = spice.CORNERS["tt"]
    vsg8 = vgs_for(m8.kind, typical, m8.l, None, ibias_ua / m8.total_w)
    tails = trim.tail.units * unit_current(trim.tail, typical, vsg8, vsg8)
    return tails / (ibias_ua / m8.units)


def design_from(w1, units7, driver_l, rz_l, rz_segments):
    """A design with the trim DAC of the rule and M6 balanced against the load mirror."""
    unit_w, unit_l, unit_ng = BIAS_UNIT
    load_w, load_l, load_ng, load_units = LOAD
    finger = _snap(w1 / PAIR_NG, 0.05)
    devices = {
        "m1": Device("m1", "pmos", finger, PAIR_L, 1, PAIR_NG),
        "m2": Device("m2", "pmos", finger, PAIR_L, 1, PAIR_NG),
        "m3": Device("m3", "nmos", load_w, load_l, load_ng, load_units),
        "m4": Device("m4", "nmos", load_w, load_l, load_ng, load_units),
        "m5": Device("m5", "pmos", unit_w, unit_l, unit_ng, TAIL_UNITS),
        "m7": Device("m7", "pmos", unit_w, unit_l, unit_ng, units7),
        "m8": Device("m8", "pmos", unit_w, unit_l, unit_ng, 1),
    }
    trim = opamp.trim_rule(devices, IBIAS * 1e6)

    # Balance against the load mirror, (W/L)6/(W/L)4 = 2 I7/(I5 + IT): M4
    # carries half the tail's current and half the trim DAC's tails' (IT).
    ratio4 = load_w * load_units / load_l
    ratio6 = 2 * ratio4 * units7 / (TAIL_UNITS + trim_share(trim, devices["m8"], IBIAS * 1e6))
    w6 = ratio6 * driver_l
    units6 = max(1, math.ceil(w6 / DRIVER_MAX))
    devices["m6"] = Device("m6", "nmos", _snap(w6 / units6, 2 * GRID), driver_l, 2, units6)
    devices = {name: devices[name] for name in opamp.DEVICES}
    return Design(devices=devices, cc_side=CC_SIDE, cc_units=CC_UNITS, rz_w=RZ_W,
                  rz_l=rz_l, rz_segments=rz_segments, ibias_ua=IBIAS * 1e6, trim=trim)


# The bias array's fold places its devices in pairs of slots mirrored
# through its centre, with one odd device on the centre slot. M8 and M5 are
# odd already, and beside them an even M7 left M5's centroid 7.4 um off the
# centre against a limit of 5.9 um (make check-layout-opamp), so M7 is odd.
def odd(units):
    return units if units % 2 else units + 1


def on_lines(design, lines):
    return {key: passive_on_line(line, design) for key, line in lines.items()}


def base_point(key, where):
    """The (key, corner) point that a figure key, its own or one of its common-mode ends', comes from."""
    for point in where:
        if key == point[0] or key in (f"{point[0]} {end}" for end in CM_ENDS):
            return point
    raise SizingError(f"no point gives the figures of '{key}'")


def margins_met(figures):
    """The least crossing and phase margin of a set of figures, and whether both meet their aims."""
    crossing = least(figures, "ugf_mhz")
    margin = least(figures, "pm_deg")
    return crossing, margin, UGF_SS <= crossing[1] * 1e6 and margin[1] >= PM_AIM


def size_for(driver_l, cc, lines, where, log):
    """Table-based cut for one driver length: W1 for the least crossing, M7, M6 and Rz.

    The passes follow a few watched points. A cut that meets the aims there
    is then predicted at every point, and the points where it falls short
    are watched from then on.
    """
    typical = spice.CORNERS["tt"]
    slow = spice.CORNERS["ss"]
    watched = [(key, corner) for key, corner in where if key in WATCHED]

    # gm1 = 2 pi GBW Cc, Two-stage op-amp design with the gm/ID method,
    # section 2.1, at ss with wcs Cc. The loop crosses below gm1/(2 pi Cc),
    # so gm1 is scaled by the least modelled crossing until it reaches the aim.
    i1 = TAIL_UNITS * IBIAS / 2
    gm1 = 2 * math.pi * UGF_SS * cc["ss"]
    units7 = None
    rz_l, rz_segments = RZ_MAX_L, RZ_LEAST_SEGMENTS
    tt_line = lines[passive_key(typical)]
    for attempt in range(PASSES):
        id_w1 = tables.load(MODELS["pmos"]).at(slow.process, slow.temp, PAIR_L, 1.2,
                                              gm_id=gm1 / i1)["id_w"]
        w1 = i1 * 1e6 / id_w1

        # gm6 >= 2.2 gm1 (CL/Cc) tan(PM), same note, section 3.1. M6 runs at
        # the load mirror's density, so its gm/ID is read off a trial cut.
        # M7 then takes two units more at each pass whose phase margin falls
        # short, so that its count stays odd.
        gm6 = 2.2 * gm1 * (CL / cc["tt"]) * math.tan(math.radians(PM_TARGET))
        if units7 is None:
            trial = design_from(w1, 51, driver_l, rz_l, rz_segments)
            values = bias(trial, typical, VCM, VCM, passive_on_line(tt_line, trial)[2])
            gm_id6 = values["m6"]["gm"] / values["m6"]["id"]
            units7 = odd(max(TAIL_UNITS + 1, math.ceil(gm6 / gm_id6 / IBIAS)))

        # Rz = (Cc + CL)(Cc + C1)/(gm6 Cc^2), C1 the transistor capacitance on
        # X1 with the trim DAC's drains, and the drawn wiring
        design = design_from(w1, units7, driver_l, rz_l, rz_segments)
        values = bias(design, typical, VCM, VCM, passive_on_line(tt_line, design)[2])
        c1 = node_capacitance(values, "X1") + X1_WIRING
        rz = rz_formula(values["m6"]["gm"], cc["tt"], c1)
        longest = _at_length(tt_line, RZ_MAX_L)[1]
        rz_segments = max(RZ_LEAST_SEGMENTS, math.ceil(rz / longest))
        rz_l = _snap(_length_for(tt_line, rz / rz_segments))
        design = design_from(w1, units7, driver_l, rz_l, rz_segments)

        passive = on_lines(design, lines)
        (crossing_key, crossing), (margin_key, margin), met = margins_met(
            predicted(design, watched, passive))
        log(f"  pass {attempt + 1}: gm1 {gm1 * 1e6:.0f} uS, W1 {design.devices['m1'].total_w:.1f} um, "
            f"M7 {units7} units, Rz {rz:.0f} Ohm, least crossing {crossing:.2f} MHz "
            f"({crossing_key}), least margin {margin:.2f} deg ({margin_key})")
        if met and crossing * 1e6 <= UGF_SS * 1.03:
            figures = predicted(design, where, passive)
            (crossing_key, crossing), (margin_key, margin), met = margins_met(figures)
            if met:
                return design, {"gm1": gm1, "gm6_rule": gm6, "rz_formula": rz, "c1": c1,
                                "figures": figures}
            log(f"  every point: least crossing {crossing:.2f} MHz ({crossing_key}), "
                f"least margin {margin:.2f} deg ({margin_key})")
            for key in (crossing_key, margin_key):
                base = base_point(key, where)
                if base not in watched:
                    watched.append(base)
            continue
        if margin < PM_AIM:
            units7 += 2
        gm1 *= UGF_SS / (crossing * 1e6) * 1.005
    raise SizingError(f"L6 {driver_l} um: the cut did not meet {UGF_SS / 1e6:g} MHz and "
                      f"{PM_AIM:g} deg at every point in {PASSES} passes")


def first_cut(work, log=print):
    where = points(crossings=True)
    lines = segment_lines(passive_corners(where), CC_SIDE, RZ_W, work)
    cc = {name: lines[passive_key(corner)][0] * CC_UNITS for name, corner in spice.CORNERS.items()}

    # The shortest driver whose simulated offset drift stays inside the
    # budget. M6 and M4 differ in length, so VGS6 - VGS4 moves with
    # temperature, and the tables under-read the drift, so it is simulated.
    for driver_l in DRIVER_LENGTHS:
        log(f"first cut with M6 at L {driver_l} um")
        design, notes = size_for(driver_l, cc, lines, where, log)
        drift = simulated_drift(design, Path(work) / f"drift_l{driver_l:g}")
        key, worst = largest(drift)
        log(f"  largest offset drift {worst:.1f} uV at {key}")
        if worst <= DRIFT_AIM:
            break
    else:
        raise SizingError(f"no driver length of {DRIVER_LENGTHS} keeps the offset drift within "
                          f"{DRIFT_AIM:g} uV")

    margins = headroom(design, Path(work) / "headroom")
    key, margin = least_margin(margins)
    log(f"least headroom {margin * 1e3:.0f} mV ({key})")
    if margin < HEADROOM:
        raise SizingError(f"{key} keeps only {margin * 1e3:.0f} mV above saturation, "
                          f"below {HEADROOM * 1e3:.0f} mV")
    notes.update(drift=drift, margins=margins)
    return design, on_lines(design, lines), notes


# ---------------------------------------------------------------------------
# Simulated checks of the cut
# ---------------------------------------------------------------------------
OFFSET_DECK = """.option reltol=1e-5 vntol=1e-9
VDD vdd 0 {vdd}
IB  ibias 0 10u
VIN inp 0 1.2
{trim}
XOP vdd 0 inp out out ibias {pins} opamp
CL  out 0 5p
.nodeset v(out)=1.2 v(xop.x1)=1.0 {inner}
.control
op
let vos_uv = (v(out) - v(inp)) * 1e6
print vos_uv
.endc
"""

# INN sits at VCM while OUT sits at VDD/2, as in the loop_cm bench
HEADROOM_DECK = """.option reltol=1e-5 vntol=1e-9
VDD vdd 0 {vdd}
IB  ibias 0 10u
VIN inp 0 {vcm}
{trim}
XOP vdd 0 inp inn out ibias {pins} opamp
VSH inn out {shift}
CL  out 0 5p
.nodeset v(out)={half} v(xop.x1)=1.0 {inner}
.control
op
let m1 = v(xop.tail) - v(xop.da) - @n.xop.xm1_1.nsg13_hv_pmos[vdss]
let m2 = v(xop.tail) - v(xop.x1) - @n.xop.xm2_1.nsg13_hv_pmos[vdss]
let m5 = v(vdd) - v(xop.tail) - @n.xop.xm5_1.nsg13_hv_pmos[vdss]
let out_error = v(out) - {half}
print m1 m2 m5 out_error
.endc
"""

# Starts of the inner nets: the Rz chain at X1's level and the trim drive
# near a diode's. The benches start the same nets, because ngspice warned of
# a singular matrix at an rppd's inner node without them.
X1_START    = 1.0
DRIVE_START = 0.65


def deck_trim(design):
    """The op-amp's trim ports driven at the record's code, as the benches drive them."""
    trim = design.trim or opamp.trim_rule(design.devices, design.ibias_ua)
    return "\n".join(f"V{pin} {pin.lower()} {'vdd' if trim.code >> bit & 1 else '0'} 0"
                     for bit, pin in enumerate(opamp.TRIM_PINS))


def deck_starts(design):
    """Node starts of Rz's and the trim drive's inner nets, for a .nodeset line."""
    trim = design.trim or opamp.trim_rule(design.devices, design.ibias_ua)
    rz = [f"rz{segment}" for segment in range(1, design.rz_segments)] + ["cz"]
    drive = ["vp", "vn"] + [f"rd{segment}" for segment in range(1, trim.rd_segments)]
    return " ".join([f"v(xop.{net})={X1_START:g}" for net in rz]
                    + [f"v(xop.{net})={DRIVE_START:g}" for net in drive])


def fill(deck, design):
    """A sizing deck with the trim ports, the subcircuit's pins and the inner starts filled in."""
    pins = " ".join(pin.lower() for pin in opamp.TRIM_PINS)
    return (deck.replace("{trim}", deck_trim(design)).replace("{pins}", pins)
            .replace("{inner}", deck_starts(design)))


def _netlist(design, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "opamp.spice"
    path.write_text(opamp.netlist(design, "the first cut"))
    return path


def _ends(corner):
    yield corner.at(temp=27, vdd=3.3), "27 C 3.3 V"
    for temp, vdd in CROSSINGS:
        yield corner.at(temp=temp, vdd=vdd), f"{temp:g} C {vdd:g} V"


def simulated_drift(design, work):
    """Offset change from 27 C, 3.3 V to each supply and temperature end of tt, ss and ff (uV)."""
    netlist = _netlist(design, Path(work))
    jobs, keys = [], []
    for process in ("tt", "ss", "ff"):
        for at, label in _ends(spice.CORNERS[process]):
            text = spice.deck(f"offset at {process} {label}", fill(OFFSET_DECK, design), at,
                              [netlist])
            jobs.append((text, Path(work) / f"{process}_{at.temp:g}_{at.vdd:g}"))
            keys.append((process, label))
    results = spice.run_many(jobs)
    for result in results:
        _settled(result, result["vos_uv"] * 1e-6)
    offsets = dict(zip(keys, (result["vos_uv"] for result in results)))
    return {f"{process} {label}": value - offsets[(process, "27 C 3.3 V")]
            for (process, label), value in offsets.items() if label != "27 C 3.3 V"}


# ngspice can settle at a false operating point without an error line, so
# OUT must sit within this of where the loop holds it.
FALSE_POINT = 10e-3


def _settled(result, error):
    if not abs(error) < FALSE_POINT:
        raise SizingError(f"{result.deck}: OUT is {error * 1e3:.1f} mV from its level, "
                          f"a false operating point (log {result.log})")


def largest(drift):
    if not drift:
        raise SizingError("no offset drift to judge")
    key = max(drift, key=lambda name: abs(drift[name]))
    return key, abs(drift[key])


def headroom_points():
    """(corner, point, label) of every corner and its supply and temperature ends, once each."""
    found = []
    for corner in spice.CORNERS.values():
        points = {(corner.temp, corner.vdd): (corner, "")}
        for at, label in list(_ends(corner))[1:]:
            points.setdefault((at.temp, at.vdd), (at, f" {label}"))
        found += [(corner, at, label) for at, label in points.values()]
    return found


def headroom_jobs(design, netlist, ats, work):
    """Headroom decks at both common-mode ends of each (corner, point, label): jobs and keys."""
    jobs, keys = [], []
    for corner, at, label in ats:
        for end, vcm in (("0.2 V", CM_LOW), ("VDD - 1.4 V", at.vdd - CM_DROP)):
            body = (fill(HEADROOM_DECK, design).replace("{vcm}", f"{vcm:g}")
                    .replace("{shift}", f"{vcm - at.vdd / 2:g}")
                    .replace("{half}", f"{at.vdd / 2:g}"))
            folder = Path(work) / f"{corner.name}_{at.temp:g}_{at.vdd:g}_{vcm:g}"
            jobs.append((spice.deck(f"headroom {corner.name}{label} VCM {end}", body, at, [netlist]), folder))
            keys.append(f"{corner.name}{label}, VCM {end}")
    return jobs, keys


def read_headroom(keys, results):
    """Margins of M1, M2 and M5 from the headroom runs, refusing a false operating point."""
    margins = {}
    for key, result in zip(keys, results, strict=True):
        _settled(result, result["out_error"])
        for device in ("m1", "m2", "m5"):
            margins[f"{device} at {key}"] = result[device]
    return margins


def headroom(design, work):
    """Source-drain voltage above saturation of M1, M2 and M5 at both common-mode ends (V)."""
    netlist = _netlist(design, Path(work))
    jobs, keys = headroom_jobs(design, netlist, headroom_points(), work)
    return read_headroom(keys, spice.run_many(jobs))


def least_margin(margins):
    if not margins:
        raise SizingError("no headroom to judge")
    key = min(margins, key=margins.get)
    return key, margins[key]


# ---------------------------------------------------------------------------
# Predicted against simulated
# ---------------------------------------------------------------------------
BENCHES   = Path(__file__).resolve().parents[1] / "benches"
LOOP      = ("gain_db", "ugf_mhz", "pm_deg")
CM_ENDS   = ("cm low", "cm high")


def _printed(result, name, index, count):
    values = result.every.get(name, [])
    if len(values) != count:
        raise spice.SpiceError(f"{result.deck}: '{name}' printed {len(values)} times, "
                               f"expected {count} (log {result.log})")
    return values[index]


def _folder(key):
    return key.replace(" ", "_")


SIMULATED = ("loop", "loop_cm", "slew", "supply")


def simulated_jobs(netlist, where, work):
    """The loop, loop_cm, slew and supply benches at each (key, corner), as jobs."""
    return [(spice.bench(BENCHES / f"{name}.sp", corner, [netlist]),
             Path(work) / f"{_folder(key)}_{name}")
            for key, corner in where for name in SIMULATED]


def read_simulated(where, results):
    """Figures of the bench runs of simulated_jobs, at VCM 1.2 V and at both common-mode ends."""
    results = list(results)
    if len(results) != len(where) * len(SIMULATED):
        raise SizingError(f"{len(results)} bench runs for {len(where)} points of "
                          f"{len(SIMULATED)} benches")
    results = iter(results)
    figures = {}
    for key, _ in where:
        loop, loop_cm, slew_run, supply = (next(results) for _ in SIMULATED)
        middle = {name: loop[name] for name in LOOP}
        middle.update({name: slew_run[name] for name in ("rise_vus", "fall_vus")})
        middle.update({name: supply[name] for name in ("idd_ma", "vos_uv")})
        figures[key] = middle
        for index, label in enumerate(CM_ENDS):
            figures[f"{key} {label}"] = {
                name: _printed(loop_cm, name, index, len(CM_ENDS))
                for name in LOOP + ("vos_shift_uv",)}
    return figures


def simulated(netlist, where, work):
    """Bench figures of a netlist at each (key, corner), at VCM 1.2 V and at both common-mode ends."""
    return read_simulated(where, spice.run_many(simulated_jobs(netlist, where, work)))


def points(crossings=False):
    """(key, corner) of every corner, and of its supply and temperature ends if asked."""
    found = []
    for corner in spice.CORNERS.values():
        found.append((corner.name, corner))
        if crossings:
            found += [(f"{corner.name} {temp:g} C {vdd:g} V", corner.at(temp=temp, vdd=vdd))
                      for temp, vdd in CROSSINGS if (temp, vdd) != (corner.temp, corner.vdd)]
    return found


def predicted(design, where, passive):
    """Model figures at each (key, corner), at VCM 1.2 V and at both common-mode ends.

    passive holds the unit Cc, Rz segment and drive resistance at each passive key.
    """
    figures = {}
    for key, at in where:
        passive_at = passive[passive_key(at)]
        figures[key], _ = predict(design, at, passive_at)
        middle, _ = predict(design, at, passive_at, vout=at.vdd / 2)
        for label, vcm in zip(CM_ENDS, (CM_LOW, at.vdd - CM_DROP)):
            end, _ = predict(design, at, passive_at, vcm=vcm, vout=at.vdd / 2)
            end["vos_shift_uv"] = abs(end["vos_uv"] - middle["vos_uv"])
            figures[f"{key} {label}"] = end
    return figures


def compare(design, work, where=None):
    """Predicted and simulated figures of a design at every corner, end and common-mode end."""
    where = points(crossings=True) if where is None else where
    passive = passive_probe(design, where, Path(work) / "passives")
    model = predicted(design, where, passive)
    simulation = simulated(_netlist(design, Path(work)), where, work)
    return {key: (model[key], simulation[key]) for key in model}


# figure, and whether its worst is the least
WORST = (("ugf_mhz", True), ("pm_deg", True), ("gain_db", True), ("rise_vus", True),
         ("fall_vus", True), ("idd_ma", False), ("vos_shift_uv", False))


def worst_points(rows):
    """Worst predicted and simulated value of each figure over the rows that print it."""
    found = {}
    for figure, lowest in WORST:
        pick = least if lowest else greatest
        having = {key: pair for key, pair in rows.items() if figure in pair[1]}
        found[figure] = tuple(pick({key: pair[side] for key, pair in having.items()}, figure)
                              for side in (0, 1))
    return found


def print_comparison(rows):
    width = max(len(key) for key in rows)
    print(f"{'point':{width}s} {'figure':13s} {'predicted':>10s} {'simulated':>10s}")
    for key, (model, simulation) in rows.items():
        for name in simulation:
            print(f"{key:{width}s} {name:13s} {model[name]:10.3f} {simulation[name]:10.3f}")
    print()
    for figure, ((model_key, model), (bench_key, bench)) in worst_points(rows).items():
        print(f"worst {figure:13s} predicted {model:10.3f} at {model_key}; "
              f"simulated {bench:10.3f} at {bench_key}")


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def record_text(design, notes, name="first_cut.toml"):
    trim = opamp.trim_rule(design.devices, design.ibias_ua)
    if design.trim is not None and design.trim != trim:
        raise SizingError("the cut carries a trim DAC other than the rule's for its devices")
    return opamp.record_text(
        replace(design, trim=trim), name, "first cut of the two-stage Miller op-amp",
        ["Generated by python3 -m overtrim.sizing (make size) from the gm/ID tables."],
        f"{notes['rz_formula']:.0f} Ohm by the formula at tt")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID first cut of the op-amp")
    parser.add_argument("--out", default="designs/first_cut.toml")
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--compare", action="store_true",
                        help="simulate the record at --out against the model instead of sizing")
    args = parser.parse_args(argv)
    try:
        if args.compare:
            print_comparison(compare(opamp.load(args.out), args.work))
            return 0
        design, _, notes = first_cut(args.work)
        results = notes["figures"]
        text = record_text(design, notes, Path(args.out).name)
    except (SizingError, tables.TableError, spice.SpiceError, opamp.RecordError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    for figure in ("ugf_mhz", "pm_deg", "gain_db", "rise_vus", "fall_vus"):
        key, value = least(results, figure)
        print(f"least {figure:9s} {value:10.3f}  at {key}")
    key, value = greatest(results, "idd_ma")
    print(f"greatest idd_ma   {value:10.3f}  at {key}")
    print(f"tt vos_uv         {results['tt']['vos_uv']:10.3f}  predicted")
    key, value = largest(notes["drift"])
    print(f"largest vos drift {value:10.3f}  at {key}, simulated from 27 C 3.3 V")
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
