# ============================================================================
# sizing.py    gm/ID first cut of the two-stage op-amp
# ============================================================================

import argparse
import math
import sys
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

# The table model reads the crossing at ss about 2 % high against ngspice, so it
# aims 4 % above the target.
MODEL_ALLOWANCE = 1.04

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

# Drain and source junctions are not in the tables. The estimate comes from
# the cjd operating-point value of a 10 um HV device at ng = 2 (1.3 fF).
JUNCTION_F_PER_UM = 0.13e-15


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


def passives(corners, side, rz_w, rz_l, work):
    """Unit capacitance (F) and segment resistance (Ohm) at each corner."""
    jobs = [(spice.deck(f"passives at {corner.name}", passive_deck(side, rz_w, rz_l), corner),
             Path(work) / f"passives_{corner.name}_{corner.temp:g}")
            for corner in corners]
    results = spice.run_many(jobs)
    return {corner: (result["c_f"], result["r_ohm"]) for corner, result in zip(corners, results)}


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


def bias(design, corner, vcm, vout):
    """Currents, voltages and small-signal values of every device."""
    d = design.devices
    w = {name: device.total_w for name, device in d.items()}
    vdd = corner.vdd

    # bias diode and mirrors
    vsg8 = vgs_for("pmos", corner, d["m8"].l, None, design.ibias_ua / w["m8"])
    vx1 = None
    values = {}

    # the pair's source moves with its own VSG, found by a few passes
    vs = vcm + 1.0
    for _ in range(30):
        i5 = point("pmos", corner, d["m5"].l, vsg8, vdd - vs)["id_w"] * w["m5"]
        i7 = point("pmos", corner, d["m7"].l, vsg8, vdd - vout)["id_w"] * w["m7"]
        vgs6 = vgs_for("nmos", corner, d["m6"].l, vout, i7 / w["m6"])
        vx1 = vgs6
        i1 = i5 / 2
        for _ in range(30):
            vgs3 = vgs_for("nmos", corner, d["m3"].l, None, i1 / w["m3"])
            ratio = (point("nmos", corner, d["m4"].l, vgs3, vx1)["id_w"]
                     / point("nmos", corner, d["m3"].l, vgs3, vgs3)["id_w"])
            new = i5 / (1 + ratio)
            if abs(new - i1) < 1e-9 * i5:
                break
            i1 = new
        i2 = i5 - i1
        vsg1 = vgs_for("pmos", corner, d["m1"].l, vs - vgs3, i1 / w["m1"])
        vsg2 = vgs_for("pmos", corner, d["m2"].l, vs - vx1, i2 / w["m2"])
        new_vs = vcm + vsg1
        if abs(new_vs - vs) < 1e-7:
            break
        vs = new_vs

    def small(kind, name, l, vgs, vds, current):
        p = point(kind, corner, l, vgs, vds)
        gm = p["gm_id"] * current
        return {"id": current, "vgs": vgs, "vds": vds, "gm": gm, "gds": gm / p["gm_gds"],
                "cgg": p["cgg_w"] * 1e-15 * w[name], "cj": JUNCTION_F_PER_UM * w[name],
                "vdsat": p["vdsat"]}

    values["m1"] = small("pmos", "m1", d["m1"].l, vsg1, vs - vgs3, i1)
    values["m2"] = small("pmos", "m2", d["m2"].l, vsg2, vs - vx1, i2)
    values["m3"] = small("nmos", "m3", d["m3"].l, vgs3, vgs3, i1)
    values["m4"] = small("nmos", "m4", d["m4"].l, vgs3, vx1, i2)
    values["m5"] = small("pmos", "m5", d["m5"].l, vsg8, vdd - vs, i5)
    values["m6"] = small("nmos", "m6", d["m6"].l, vgs6, vout, i7)
    values["m7"] = small("pmos", "m7", d["m7"].l, vsg8, vdd - vout, i7)
    values["m8"] = small("pmos", "m8", d["m8"].l, vsg8, vsg8, design.ibias_ua)
    for name in values:
        values[name]["id"] *= 1e-6
        values[name]["gm"] *= 1e-6
        values[name]["gds"] *= 1e-6
    values["vos"] = vsg2 - vsg1
    values["vs"] = vs
    values["vx1"] = vx1
    values["vda"] = vgs3
    values["idd"] = (design.ibias_ua + i5 + i7) * 1e-6
    return values


# ---------------------------------------------------------------------------
# Loop model
# ---------------------------------------------------------------------------
NODES = ["S", "DA", "X1", "CZ", "OUT"]


def matrices(values, cc, rz, cl=CL):
    """Conductance and capacitance matrices of the small-signal circuit, and the input vector."""
    n = {name: index for index, name in enumerate(NODES)}
    g = np.zeros((len(NODES), len(NODES)))
    c = np.zeros_like(g)
    j = np.zeros(len(NODES))
    m = values

    def conductance(a, b, value, matrix):
        matrix[n[a], n[a]] += value
        if b is not None:
            matrix[n[b], n[b]] += value
            matrix[n[a], n[b]] -= value
            matrix[n[b], n[a]] -= value

    # pmos pair: drain current gm (vs - vg) + gds (vs - vd), gates driven -1/2 and +1/2
    for name, drain, gate in (("m1", "DA", -0.5), ("m2", "X1", +0.5)):
        gm, gds = m[name]["gm"], m[name]["gds"]
        g[n[drain], n[drain]] += gds
        g[n[drain], n["S"]] -= gm + gds
        g[n["S"], n["S"]] += gm + gds
        g[n["S"], n[drain]] -= gds
        j[n[drain]] -= gm * gate
        j[n["S"]] += gm * gate

    conductance("S", None, m["m5"]["gds"], g)
    conductance("DA", None, m["m3"]["gm"] + m["m3"]["gds"], g)
    g[n["X1"], n["X1"]] += m["m4"]["gds"]
    g[n["X1"], n["DA"]] += m["m4"]["gm"]
    g[n["OUT"], n["OUT"]] += m["m6"]["gds"] + m["m7"]["gds"]
    g[n["OUT"], n["X1"]] += m["m6"]["gm"]
    conductance("X1", "CZ", 1 / rz, g)

    conductance("S", None, m["m5"]["cj"] + m["m1"]["cj"] + m["m2"]["cj"], c)
    conductance("DA", None, m["m3"]["cgg"] + m["m4"]["cgg"] + m["m1"]["cj"] + m["m3"]["cj"], c)
    conductance("X1", None, m["m6"]["cgg"] + m["m2"]["cj"] + m["m4"]["cj"], c)
    conductance("OUT", None, cl + m["m6"]["cj"] + m["m7"]["cj"], c)
    conductance("CZ", "OUT", cc, c)
    return g, c, j


def loop_gain(values, cc, rz, frequencies):
    g, c, j = matrices(values, cc, rz)
    out = NODES.index("OUT")
    gains = []
    for f in frequencies:
        v = np.linalg.solve(g + 2j * math.pi * f * c, j)
        gains.append(v[out])
    return np.array(gains)


def poles_and_zeros(values, cc, rz):
    """Poles and zeros (Hz, as complex numbers) of the loop gain."""
    g, c, j = matrices(values, cc, rz)
    poles = linalg.eigvals(-g, c)
    poles = poles[np.isfinite(poles)] / (2 * math.pi)
    out = NODES.index("OUT")
    # zeros: the system with OUT held at zero and the input source as unknown
    size = len(NODES) + 1
    a = np.zeros((size, size))
    b = np.zeros((size, size))
    a[:len(NODES), :len(NODES)] = g
    b[:len(NODES), :len(NODES)] = c
    a[:len(NODES), -1] = -j
    a[-1, out] = 1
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
    unit_c, segment_r = passive
    cc = unit_c * design.cc_units
    rz = segment_r * design.rz_segments
    values = bias(design, corner, vcm, vcm if vout is None else vout)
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


def design_from(w1, units7, driver_l, rz_l, rz_segments):
    unit_w, unit_l, unit_ng = BIAS_UNIT
    load_w, load_l, load_ng, load_units = LOAD
    finger = _snap(w1 / PAIR_NG, 0.05)

    # balance against the load mirror: (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5
    ratio4 = load_w * load_units / load_l
    ratio6 = 2 * ratio4 * units7 / TAIL_UNITS
    w6 = ratio6 * driver_l
    units6 = max(1, math.ceil(w6 / DRIVER_MAX))
    devices = {
        "m1": Device("m1", "pmos", finger, PAIR_L, 1, PAIR_NG),
        "m2": Device("m2", "pmos", finger, PAIR_L, 1, PAIR_NG),
        "m3": Device("m3", "nmos", load_w, load_l, load_ng, load_units),
        "m4": Device("m4", "nmos", load_w, load_l, load_ng, load_units),
        "m5": Device("m5", "pmos", unit_w, unit_l, unit_ng, TAIL_UNITS),
        "m6": Device("m6", "nmos", _snap(w6 / units6, 2 * GRID), driver_l, 2, units6),
        "m7": Device("m7", "pmos", unit_w, unit_l, unit_ng, units7),
        "m8": Device("m8", "pmos", unit_w, unit_l, unit_ng, 1),
    }
    return Design(devices=devices, cc_side=CC_SIDE, cc_units=CC_UNITS, rz_w=RZ_W,
                  rz_l=rz_l, rz_segments=rz_segments, ibias_ua=IBIAS * 1e6)


def size_for(driver_l, cc, probe, log):
    """Table-based cut for one driver length: W1 for the crossing at ss, M7, M6 and Rz."""
    typical = spice.CORNERS["tt"]
    slow = spice.CORNERS["ss"]

    # gm1 = 2 pi GBW Cc, Two-stage op-amp design with the gm/ID method,
    # section 2.1, at ss with wcs Cc. The loop crosses below gm1/(2 pi Cc),
    # so gm1 is scaled by the modelled crossing until it reaches the aim.
    i1 = TAIL_UNITS * IBIAS / 2
    gm1 = 2 * math.pi * UGF_SS * cc["ss"]
    aim = UGF_SS * MODEL_ALLOWANCE
    units7 = None
    rz_l, rz_segments = RZ_MAX_L, RZ_LEAST_SEGMENTS
    for attempt in range(10):
        id_w1 = tables.load(MODELS["pmos"]).at(slow.process, slow.temp, PAIR_L, 1.2,
                                              gm_id=gm1 / i1)["id_w"]
        w1 = i1 * 1e6 / id_w1

        # gm6 >= 2.2 gm1 (CL/Cc) tan(PM), same note, section 3.1. M6 runs at
        # the load mirror's density, so its gm/ID is read off a trial cut.
        gm6 = 2.2 * gm1 * (CL / cc["tt"]) * math.tan(math.radians(PM_TARGET))
        if units7 is None:
            values = bias(design_from(w1, 50, driver_l, rz_l, rz_segments), typical, VCM, VCM)
            gm_id6 = values["m6"]["gm"] / values["m6"]["id"]
            units7 = max(TAIL_UNITS + 1, math.ceil(gm6 / gm_id6 / IBIAS))

        # Rz = (Cc + CL)(Cc + C1)/(gm6 Cc^2), C1 from the tables
        values = bias(design_from(w1, units7, driver_l, rz_l, rz_segments), typical, VCM, VCM)
        c1 = values["m6"]["cgg"] + values["m2"]["cj"] + values["m4"]["cj"]
        rz = rz_formula(values["m6"]["gm"], cc["tt"], c1)
        segment_r = probe[typical][1]
        rz_segments = max(RZ_LEAST_SEGMENTS, math.ceil(rz / segment_r))
        rz_l = _snap(RZ_MAX_L * rz / (rz_segments * segment_r))
        design = design_from(w1, units7, driver_l, rz_l, rz_segments)

        crossing = predict(design, slow, _scaled(probe[slow], rz_l))[0]["ugf_mhz"] * 1e6
        log(f"  pass {attempt + 1}: gm1 {gm1 * 1e6:.0f} uS, W1 {design.devices['m1'].total_w:.1f} um, "
            f"M7 {units7} units, Rz {rz:.0f} Ohm, ss crossing {crossing / 1e6:.2f} MHz")
        if aim <= crossing <= aim * 1.03:
            return design, {"gm1": gm1, "gm6_rule": gm6, "rz_formula": rz, "c1": c1}
        gm1 *= aim / crossing * 1.005
    raise SizingError(f"L6 {driver_l} um: the cut did not settle on the crossing at ss in 10 passes")


def first_cut(work, log=print):
    corners = list(spice.CORNERS.values())
    probe = passives(corners, CC_SIDE, RZ_W, RZ_MAX_L, work)
    cc = {corner.name: probe[corner][0] * CC_UNITS for corner in corners}

    # The shortest driver whose simulated offset drift stays inside the
    # budget. M6 and M4 differ in length, so VGS6 - VGS4 moves with
    # temperature, and the tables under-read the drift, so it is simulated.
    for driver_l in DRIVER_LENGTHS:
        log(f"first cut with M6 at L {driver_l} um")
        design, notes = size_for(driver_l, cc, probe, log)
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
    passive = {corner.name: _scaled(probe[corner], design.rz_l) for corner in corners}
    return design, passive, notes


# ---------------------------------------------------------------------------
# Simulated checks of the cut
# ---------------------------------------------------------------------------
OFFSET_DECK = """.option reltol=1e-5 vntol=1e-9
VDD vdd 0 {vdd}
IB  ibias 0 10u
VIN inp 0 1.2
XOP vdd 0 inp out out ibias opamp
CL  out 0 5p
.nodeset v(out)=1.2 v(xop.x1)=1.0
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
XOP vdd 0 inp inn out ibias opamp
VSH inn out {shift}
CL  out 0 5p
.nodeset v(out)={half} v(xop.x1)=1.0
.control
op
let m1 = v(xop.tail) - v(xop.da) - @n.xop.xm1_1.nsg13_hv_pmos[vdss]
let m2 = v(xop.tail) - v(xop.x1) - @n.xop.xm2_1.nsg13_hv_pmos[vdss]
let m5 = v(vdd) - v(xop.tail) - @n.xop.xm5_1.nsg13_hv_pmos[vdss]
let out_error = v(out) - {half}
print m1 m2 m5 out_error
.endc
"""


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
            text = spice.deck(f"offset at {process} {label}", OFFSET_DECK, at, [netlist])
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


def headroom(design, work):
    """Source-drain voltage above saturation of M1, M2 and M5 at both common-mode ends (V)."""
    netlist = _netlist(design, Path(work))
    jobs, keys = [], []
    for corner in spice.CORNERS.values():
        points = {(corner.temp, corner.vdd): (corner, "")}
        for at, label in list(_ends(corner))[1:]:
            points.setdefault((at.temp, at.vdd), (at, f" {label}"))
        for at, label in points.values():
            for end, vcm in (("0.2 V", CM_LOW), ("VDD - 1.4 V", at.vdd - CM_DROP)):
                body = HEADROOM_DECK.replace("{vcm}", f"{vcm:g}").replace("{shift}", f"{vcm - at.vdd / 2:g}").replace("{half}", f"{at.vdd / 2:g}")
                folder = Path(work) / f"{corner.name}_{at.temp:g}_{at.vdd:g}_{vcm:g}"
                jobs.append((spice.deck(f"headroom {corner.name}{label} VCM {end}", body, at, [netlist]), folder))
                keys.append(f"{corner.name}{label}, VCM {end}")
    margins = {}
    for key, result in zip(keys, spice.run_many(jobs)):
        _settled(result, result["out_error"])
        for device in ("m1", "m2", "m5"):
            margins[f"{device} at {key}"] = result[device]
    return margins


def least_margin(margins):
    if not margins:
        raise SizingError("no headroom to judge")
    key = min(margins, key=margins.get)
    return key, margins[key]


def _scaled(passive, rz_l):
    # The segment resistance was measured at RZ_MAX_L and is scaled with
    # length. The rppd end terms (about 70 Ohm a segment) do not scale, so a
    # 3 um segment reads about 6 % above this in ngspice.
    unit_c, segment_r = passive
    return unit_c, segment_r * rz_l / RZ_MAX_L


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


def simulated(netlist, corners, work):
    """Bench figures of a netlist at each corner, at VCM 1.2 V and at both common-mode ends."""
    names = ("loop", "loop_cm", "slew", "supply")
    jobs = [(spice.bench(BENCHES / f"{name}.sp", corner, [netlist]),
             Path(work) / f"{corner.name}_{name}")
            for corner in corners for name in names]
    results = iter(spice.run_many(jobs))
    figures = {}
    for corner in corners:
        loop, loop_cm, slew_run, supply = (next(results) for _ in names)
        middle = {name: loop[name] for name in LOOP}
        middle.update({name: slew_run[name] for name in ("rise_vus", "fall_vus")})
        middle.update({name: supply[name] for name in ("idd_ma", "vos_uv")})
        figures[corner.name] = middle
        for index, label in enumerate(CM_ENDS):
            figures[f"{corner.name} {label}"] = {
                name: _printed(loop_cm, name, index, len(CM_ENDS))
                for name in LOOP + ("vos_shift_uv",)}
    return figures


def points(crossings=False):
    """(key, corner) of every corner, and of its supply and temperature ends if asked."""
    found = []
    for corner in spice.CORNERS.values():
        found.append((corner.name, corner))
        if crossings:
            found += [(f"{corner.name} {temp:g} C {vdd:g} V", corner.at(temp=temp, vdd=vdd))
                      for temp, vdd in CROSSINGS]
    return found


def predicted(design, where, passive):
    """Model figures at each (key, corner), at VCM 1.2 V and at both common-mode ends."""
    figures = {}
    for key, at in where:
        passive_at = passive[at.name]
        figures[key], _ = predict(design, at, passive_at)
        middle, _ = predict(design, at, passive_at, vout=at.vdd / 2)
        for label, vcm in zip(CM_ENDS, (CM_LOW, at.vdd - CM_DROP)):
            end, _ = predict(design, at, passive_at, vcm=vcm, vout=at.vdd / 2)
            end["vos_shift_uv"] = abs(end["vos_uv"] - middle["vos_uv"])
            figures[f"{key} {label}"] = end
    return figures


def compare(design, work):
    """Predicted and simulated figures of a design at every corner and common-mode end."""
    corners = list(spice.CORNERS.values())
    probe = passives(corners, design.cc_side, design.rz_w, RZ_MAX_L, work)
    passive = {corner.name: _scaled(probe[corner], design.rz_l) for corner in corners}
    model = predicted(design, points(), passive)
    simulation = simulated(_netlist(design, Path(work)), corners, work)
    return {key: (model[key], simulation[key]) for key in model}


def print_comparison(rows):
    print(f"{'point':16s} {'figure':13s} {'predicted':>10s} {'simulated':>10s}")
    for key, (model, simulation) in rows.items():
        for name in simulation:
            print(f"{key:16s} {name:13s} {model[name]:10.3f} {simulation[name]:10.3f}")


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def record_text(design, notes):
    lines = [
        "# " + "=" * 76,
        "# opamp.toml    design record of the two-stage Miller op-amp",
        "# " + "=" * 76,
        "# Generated by python3 -m overtrim.sizing (make size) from the gm/ID tables.",
        "# Lengths in um. Each device is repeated units of w/l with ng fingers.",
        "",
        "[opamp]",
        f"ibias_ua = {design.ibias_ua:g}",
        "",
    ]
    for name, (kind, role, _) in opamp.DEVICES.items():
        device = design.devices[name]
        lines += [f"# {role}", f"[opamp.{name}]",
                  f'type  = "{device.kind}"', f"w     = {device.w:g}", f"l     = {device.l:g}",
                  f"ng    = {device.ng}", f"units = {device.units}", ""]
    lines += ["# Miller capacitor, cap_cmim units", "[opamp.cc]",
              f"side  = {design.cc_side:g}", f"units = {design.cc_units}", ""]
    lines += [f"# nulling resistor, rppd segments in series ({notes['rz_formula']:.0f} Ohm by the formula at tt)",
              "[opamp.rz]", f"w        = {design.rz_w:g}", f"l        = {design.rz_l:g}",
              f"segments = {design.rz_segments}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID first cut of the op-amp")
    parser.add_argument("--out", default="designs/opamp.toml")
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--compare", action="store_true",
                        help="simulate the record at --out against the model instead of sizing")
    args = parser.parse_args(argv)
    try:
        if args.compare:
            print_comparison(compare(opamp.load(args.out), args.work))
            return 0
        design, passive, notes = first_cut(args.work)
        results = predicted(design, points(crossings=True), passive)
    except (SizingError, tables.TableError, spice.SpiceError, opamp.RecordError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(record_text(design, notes))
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
