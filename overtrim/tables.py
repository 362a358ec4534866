# ============================================================================
# tables.py    gm/ID tables of the kit's HV transistors
# ============================================================================

import argparse
import bisect
import functools
import gzip
import itertools
import math
import struct
import sys
import zlib
from pathlib import Path

import numpy as np

from overtrim import spice

KIT       = spice.KIT
W_UM      = 10
NG        = 1
TOP       = 3.3
PROCESSES = ("tt", "ss", "ff")
TEMPS     = (-40, 27, 125)
LENGTHS   = {
    "sg13_hv_nmos": (0.45, 0.6, 0.8, 1, 2, 3, 5, 10),
    "sg13_hv_pmos": (0.4, 0.6, 0.8, 1, 2, 3, 5, 10),
}
VDS       = (0.3, 0.8, 1.65)
VGS_START = 0.2
VGS_STOP  = 2.2
VGS_STEP  = 0.025
VGS       = tuple(round(VGS_START + k * VGS_STEP, 6)
                  for k in range(round((VGS_STOP - VGS_START) / VGS_STEP) + 1))

# The intrinsic capacitances of the drain, gate and source rows make the
# whole charge matrix, because its rows and columns each sum to zero. PSP's
# intrinsic values leave out the overlaps, which come separately. The
# overlaps hold the outer fringe, which the kit divides by the finger
# count, so the fringe is kept too.
CHARGES     = ("cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css")
OVERLAPS    = ("cgsol", "cgdol")
FRINGES     = ("lp_cfr", "lp_cfrd")
OPERATING   = ("ids", "gm", "gds", "cgg", "vth", "vdss") + CHARGES + OVERLAPS + FRINGES
COORDINATES = ("process", "temp", "l_um", "vds", "vgs")
FIGURES     = (("id_w", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat", "cgg_w")
               + tuple(f"{name}_w" for name in CHARGES + OVERLAPS) + ("cfr_w", "cfrd_w"))
COLUMNS     = COORDINATES + FIGURES
LOOKUP      = ("vgs",) + FIGURES
DIGITS      = 5

# Junctions are swept apart from the channel: one reverse voltage sweep of
# the drain per process and temperature, with the gate off.
JUNCTION_PARTS       = ("cjdbot", "cjdsti", "cjdgat", "weff")
JUNCTION_COORDINATES = ("process", "temp", "vr")
JUNCTION_FIGURES     = ("bottom_f_um2", "sti_f_um", "gate_f_um")
JUNCTION_COLUMNS     = JUNCTION_COORDINATES + JUNCTION_FIGURES
JUNCTION_L_UM        = 1
VR_START             = 0.0
VR_STOP              = 3.6
VR_STEP              = 0.1
VR                   = tuple(round(VR_START + k * VR_STEP, 6)
                             for k in range(round((VR_STOP - VR_START) / VR_STEP) + 1))

# Diffusion sizes the kit's subcircuits set when AS, AD, PS and PD are left
# out: the end and shared diffusion lengths and the least finger width.
Z1_UM   = 0.34
Z2_UM   = 0.38
WMIN_UM = 0.15


class TableError(ValueError):
    pass


def _check_device(device):
    if device not in LENGTHS:
        raise TableError(f"device '{device}' has no table: only {', '.join(LENGTHS)}")


def _check_kit(kit):
    if kit != KIT:
        raise TableError(f"kit '{kit}' has no tables: they are made from the models of {KIT}")


def _number(value):
    return f"{value:.{DIGITS}g}"


# ---------------------------------------------------------------------------
# Sweep decks
# ---------------------------------------------------------------------------
def _vectors(device):
    return " ".join(f"@n.xm1.n{device}[{name}]" for name in OPERATING)


def _sweep_name(length_index, vds_index):
    return f"sweep_l{length_index}_v{vds_index}.txt"


def sweep_deck(device, process, temp):
    """One deck sweeping every L and VDS of one device at one process and temperature."""
    _check_device(device)
    lengths = LENGTHS[device]
    if device == "sg13_hv_nmos":
        circuit = [
            f".param length={lengths[0]:g}u",
            f"VG g 0 dc {VGS_START:g}",
            f"VD d 0 dc {VDS[0]:g}",
            f"XM1 d g 0 0 {device} w={W_UM:g}u l={{length}} ng={NG}",
        ]
    else:
        # The pmos source and bulk sit at the top rail and VG, VD hold the
        # drops below it, so the sweeps run in magnitudes as for the nmos.
        circuit = [
            f".param length={lengths[0]:g}u",
            f"VT top 0 dc {TOP:g}",
            f"VG top g dc {VGS_START:g}",
            f"VD top d dc {VDS[0]:g}",
            f"XM1 d g top top {device} w={W_UM:g}u l={{length}} ng={NG}",
        ]
    vectors = _vectors(device)
    control = [".control", "set wr_singlescale"]
    for length_index, length in enumerate(lengths):
        # reset drops the save list, and a dc sweep without it writes the
        # last point's operating values on every row, so save comes after it.
        control += [f"alterparam length={length:g}u", "reset", f"save {vectors}"]
        for vds_index, vds in enumerate(VDS):
            control += [
                f"alter VD dc={vds:g}",
                f"dc VG {VGS_START:g} {VGS_STOP:g} {VGS_STEP:g}",
                f"wrdata {_sweep_name(length_index, vds_index)} {vectors}",
                "destroy all",
            ]
    control.append(".endc")
    corner = spice.CORNERS["tt"].at(name=f"{process}_{temp}", process=process, temp=temp,
                                    res="typ", cap="typ")
    title = f"{device} gm/ID sweep, mos_{process}, {temp} C"
    return spice.deck(title, "\n".join(circuit + [""] + control), corner)


def _read_rows(path, columns):
    """Rows of numbers of a sweep's output, each of the given column count."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise TableError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != columns:
            raise TableError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    return rows, np.array(rows)


def _read_sweep(path):
    rows, data = _read_rows(path, 1 + len(OPERATING))
    if len(rows) != len(VGS) or not np.allclose(data[:, 0], VGS, rtol=0, atol=1e-9):
        raise TableError(f"{path}: the VGS column is not the sweep {VGS_START:g}..{VGS_STOP:g} "
                         f"step {VGS_STEP:g} V")
    operating = dict(zip(OPERATING, data[:, 1:].T))
    ids = np.abs(operating["ids"])
    if not np.all(np.diff(ids) > 0):
        raise TableError(f"{path}: |ID| does not rise along the VGS sweep")
    for name in ("gm", "gds", "cgg") + OVERLAPS:
        if not np.all(operating[name] > 0):
            raise TableError(f"{path}: {name} is not positive on every row")
    for name in FRINGES:
        if not np.all(operating[name] >= 0):
            raise TableError(f"{path}: {name} is negative")
    return ids, operating


def _figures(ids, operating):
    return {
        "id_w":   ids * 1e6 / W_UM,
        "gm_id":  operating["gm"] / ids,
        "gm_gds": operating["gm"] / operating["gds"],
        "ft_hz":  operating["gm"] / (2 * math.pi * operating["cgg"]),
        "vth":    np.abs(operating["vth"]),
        "vdsat":  np.abs(operating["vdss"]),
        "cgg_w":  operating["cgg"] * 1e15 / W_UM,
        **{f"{name}_w": operating[name] * 1e15 / W_UM for name in CHARGES + OVERLAPS},
        "cfr_w":  operating["lp_cfr"] * 1e15 * NG / W_UM,
        "cfrd_w": operating["lp_cfrd"] * 1e15 * NG / W_UM,
    }


# ---------------------------------------------------------------------------
# Junction sweeps
# ---------------------------------------------------------------------------
JUNCTION_SWEEP = "junction.txt"


def junction_deck(device, process, temp):
    """One deck sweeping the drain junction's reverse voltage of one device."""
    _check_device(device)
    if device == "sg13_hv_nmos":
        circuit = [f"VD d 0 dc {VR_START:g}",
                   f"XM1 d 0 0 0 {device} w={W_UM:g}u l={JUNCTION_L_UM:g}u ng={NG}"]
    else:
        # source, gate and bulk sit at the top rail, so VD is the reverse voltage
        circuit = [f"VT top 0 dc {VR_STOP:g}",
                   f"VD top d dc {VR_START:g}",
                   f"XM1 d top top top {device} w={W_UM:g}u l={JUNCTION_L_UM:g}u ng={NG}"]
    vectors = " ".join(f"@n.xm1.n{device}[{name}]" for name in JUNCTION_PARTS)
    control = [".control", "set wr_singlescale", f"save {vectors}",
               f"dc VD {VR_START:g} {VR_STOP:g} {VR_STEP:g}",
               f"wrdata {JUNCTION_SWEEP} {vectors}", ".endc"]
    corner = spice.CORNERS["tt"].at(name=f"{process}_{temp}", process=process, temp=temp,
                                    res="typ", cap="typ")
    title = f"{device} junction sweep, mos_{process}, {temp} C"
    return spice.deck(title, "\n".join(circuit + [""] + control), corner)


def diffusion(w_um, ng):
    """Drain and source diffusion (ad, pd, as, ps in um2 and um) as the kit's subcircuit sets them."""
    if not (w_um > 0 and ng >= 1 and int(ng) == ng):
        raise TableError(f"w {w_um!r} um and ng {ng!r} are not a device's size")
    finger = max(w_um / ng, WMIN_UM)
    if ng % 2:
        area = finger * (Z1_UM + (ng - 1) / 2 * Z2_UM)
        perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + Z1_UM + (ng - 1) / 2 * Z2_UM)
        return area, perimeter, area, perimeter
    inner = max(ng - 2, 0) / 2
    return (finger * Z2_UM / 2 * ng, (finger + Z2_UM) * ng,
            finger * (2 * Z1_UM + inner * Z2_UM),
            2 * (finger * (2 + inner) + 2 * Z1_UM + inner * Z2_UM))


def _read_junction(path):
    rows, data = _read_rows(path, 1 + len(JUNCTION_PARTS))
    if len(rows) != len(VR) or not np.allclose(data[:, 0], VR, rtol=0, atol=1e-9):
        raise TableError(f"{path}: the reverse voltage column is not the sweep "
                         f"{VR_START:g}..{VR_STOP:g} step {VR_STEP:g} V")
    parts = dict(zip(JUNCTION_PARTS, data[:, 1:].T))
    for name in JUNCTION_PARTS:
        if not np.all(parts[name] > 0):
            raise TableError(f"{path}: {name} is not positive on every row")
    if not np.all(np.diff(parts["cjdbot"]) < 0):
        raise TableError(f"{path}: the bottom junction does not fall along the reverse voltage sweep")
    if np.ptp(parts["weff"]) > 0:
        raise TableError(f"{path}: weff changes along the sweep")
    return parts


def _width_loss(parts):
    """Drawn less effective finger width (um), from the sweep's weff."""
    return W_UM / NG - parts["weff"][0] * 1e6


def _junction_figures(parts):
    """Capacitance per bottom area, per STI edge and per gate edge (fF/um2, fF/um)."""
    area, perimeter, _, _ = diffusion(W_UM, NG)
    gate = (W_UM / NG - _width_loss(parts)) * NG
    return {
        "bottom_f_um2": parts["cjdbot"] * 1e15 / area,
        "sti_f_um":     parts["cjdsti"] * 1e15 / (perimeter - gate),
        "gate_f_um":    parts["cjdgat"] * 1e15 / gate,
    }


# ---------------------------------------------------------------------------
# Table files
# ---------------------------------------------------------------------------
SETTINGS          = ("kit", "device", "w_um", "ng")
JUNCTION_SETTINGS = ("kit", "device", "dw_um")


def _header(device):
    return [
        f"# {device} gm/ID table, generated by python3 -m overtrim.tables (make tables)",
        "# from the kit's ngspice models, one dc sweep of VGS per process, temperature, L and VDS",
        "# VGS, VDS, ID, VTH and VDSAT are magnitudes, so both polarities read alike",
        "# units temp C, l_um um, vds vgs vth vdsat V, id_w uA/um, gm_id 1/V, ft_hz Hz, *_w fF/um",
        "# cxy is -dQx/dVy and cxx is dQx/dVx of the intrinsic charges, cgsol and cgdol the overlaps",
        "# with the outer fringe cfr and cfrd, which falls as 1/NG on a device of NG fingers",
        f"# kit {KIT}",
        f"# device {device}",
        f"# w_um {W_UM:g}",
        f"# ng {NG}",
        "\t".join(COLUMNS),
    ]


def _junction_header(device, width_loss):
    return [
        f"# {device} junction table, generated by python3 -m overtrim.tables (make tables)",
        "# from the kit's ngspice models, one dc sweep of the drain's reverse voltage per process",
        "# and temperature, gate off",
        "# a diffusion of area A and perimeter P on a device of W and NG fingers holds",
        "# A bottom + (P - LG) sti + LG gate, with LG = W - NG dw",
        "# units temp C, vr V, bottom_f_um2 fF/um2, sti_f_um gate_f_um fF/um, dw_um um",
        f"# kit {KIT}",
        f"# device {device}",
        f"# dw_um {_number(width_loss)}",
        "\t".join(JUNCTION_COLUMNS),
    ]


def _rows(device, process, temp, result):
    for length_index, length in enumerate(LENGTHS[device]):
        for vds_index, vds in enumerate(VDS):
            ids, operating = _read_sweep(result.table(_sweep_name(length_index, vds_index)))
            figures = _figures(ids, operating)
            for point, vgs in enumerate(VGS):
                fields = [process, f"{temp:g}", f"{length:g}", f"{vds:g}", _number(vgs)]
                fields += [_number(figures[name][point]) for name in FIGURES]
                yield "\t".join(fields)


def _junction_rows(process, temp, parts):
    figures = _junction_figures(parts)
    for point, vr in enumerate(VR):
        fields = [process, f"{temp:g}", _number(vr)]
        fields += [_number(figures[name][point]) for name in JUNCTION_FIGURES]
        yield "\t".join(fields)


# Python 3.11's gzip.compress writes OS byte 3 and 3.13's writes 255. The
# header is written here instead (mtime 0, no file name, OS 255 for unknown),
# so the table bytes do not depend on the Python version.
GZIP_HEADER = struct.pack("<2sBBIBB", b"\x1f\x8b", 8, 0, 0, 2, 255)


def gzip_bytes(text):
    """One gzip member of text whose bytes depend on zlib alone."""
    deflate = zlib.compressobj(9, zlib.DEFLATED, -zlib.MAX_WBITS, 8, zlib.Z_DEFAULT_STRATEGY)
    body = deflate.compress(text) + deflate.flush()
    trailer = struct.pack("<II", zlib.crc32(text), len(text) & 0xFFFFFFFF)
    return GZIP_HEADER + body + trailer


def junction_name(device):
    return f"{device}_junction.tsv.gz"


def _write(lines, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_bytes(gzip_bytes(("\n".join(lines) + "\n").encode("ascii")))
    return target


def build(out="tables", work="build/tables", kit=KIT):
    """Run the 36 sweep decks and write a gm/ID and a junction table per device."""
    _check_kit(kit)
    spice.kit_folder(kit)
    runs = [(device, process, temp)
            for device in LENGTHS for process in PROCESSES for temp in TEMPS]
    jobs = [(sweep_deck(device, process, temp), Path(work) / f"{device}_{process}_t{temp}")
            for device, process, temp in runs]
    jobs += [(junction_deck(device, process, temp),
              Path(work) / f"{device}_{process}_t{temp}_junction")
             for device, process, temp in runs]
    done = spice.run_many(jobs)
    results = dict(zip(runs, done[:len(runs)]))
    junctions = {run: _read_junction(result.table(JUNCTION_SWEEP))
                 for run, result in zip(runs, done[len(runs):])}

    written = []
    for device in LENGTHS:
        lines = _header(device)
        for process in PROCESSES:
            for temp in TEMPS:
                lines += _rows(device, process, temp, results[device, process, temp])
        written.append(_write(lines, Path(out) / f"{device}.tsv.gz"))

        # The width loss must be one number for the whole file.
        losses = {_number(_width_loss(junctions[device, process, temp]))
                  for process in PROCESSES for temp in TEMPS}
        if len(losses) != 1:
            raise TableError(f"{device}: the effective width differs between corners "
                             f"({', '.join(sorted(losses))} um)")
        lines = _junction_header(device, float(losses.pop()))
        for process in PROCESSES:
            for temp in TEMPS:
                lines += _junction_rows(process, temp, junctions[device, process, temp])
        written.append(_write(lines, Path(out) / junction_name(device)))
    return written


def _same(found, wanted):
    if isinstance(wanted, str):
        return found == wanted
    try:
        return math.isclose(float(found), wanted, rel_tol=0, abs_tol=1e-9)
    except ValueError:
        return False


# Least value of each numeric setting: the width loss may be zero.
SETTING_LEAST = {"w_um": 0, "ng": 0, "dw_um": None}


def _settings(path, device, settings, header_line, names=SETTINGS):
    for name in names:
        if name not in settings:
            raise TableError(f"{path}:{header_line}: no '# {name}' line before the header")
    wanted = {"kit": KIT, "device": device}
    for name, value in wanted.items():
        line, found = settings[name]
        if found != value:
            raise TableError(f"{path}:{line}: {name} '{found}', expected '{value}'")
    for name in names[2:]:
        line, found = settings[name]
        try:
            number = float(found)
        except ValueError:
            number = math.nan
        least = SETTING_LEAST[name]
        if least is None:
            if not number >= 0:
                raise TableError(f"{path}:{line}: {name} '{found}' is not a number of zero or more")
        elif not number > least:
            raise TableError(f"{path}:{line}: {name} '{found}' is not a positive number")


def _row(path, number, line, wanted, coordinates=COORDINATES, figures=FIGURES):
    fields = line.split("\t")
    columns = len(coordinates) + len(figures)
    if len(fields) != columns:
        raise TableError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
    if wanted is None:
        raise TableError(f"{path}:{number}: a row past the end of the grid")
    if not all(_same(found, value) for found, value in zip(fields, wanted)):
        point = " ".join(f"{name} {value:g}" if not isinstance(value, str) else f"{name} {value}"
                         for name, value in zip(coordinates, wanted))
        raise TableError(f"{path}:{number}: expected the row of {point}, "
                         f"found {' '.join(fields[:len(coordinates)])}")
    values = []
    for name, field in zip(figures, fields[len(coordinates):]):
        try:
            value = float(field)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {name} '{field}' is not a number")
        values.append(value)
    return values


def _read_file(device, path, axes, coordinates, figures, names):
    """Settings and rows of one table file, each row checked against the grid."""
    if not path.is_file():
        raise TableError(f"{path}: no table file (make tables writes it)")
    columns = list(coordinates + figures)
    grid = itertools.product(*axes)
    total = math.prod(len(axis) for axis in axes)
    settings = {}
    header_line = None
    rows = []
    number = 0
    try:
        with gzip.open(path, "rt", encoding="ascii", newline="\n") as stream:
            for number, line in enumerate(stream, 1):
                line = line.rstrip("\n")
                if header_line is None and line.startswith("#"):
                    words = line[1:].split()
                    if len(words) == 2 and words[0] in names:
                        settings[words[0]] = (number, words[1])
                    continue
                if header_line is None:
                    if line.split("\t") != columns:
                        raise TableError(f"{path}:{number}: header '{line}', "
                                         f"expected '{' '.join(columns)}' tab-separated")
                    header_line = number
                    _settings(path, device, settings, number, names)
                    continue
                rows.append(_row(path, number, line, next(grid, None), coordinates, figures))
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: unreadable after line {number} ({error})") from None
    if header_line is None:
        raise TableError(f"{path}:{number}: no header line")
    if len(rows) != total:
        raise TableError(f"{path}:{number}: the file ends after {len(rows)} rows, "
                         f"expected {total}")
    shape = tuple(len(axis) for axis in axes) + (len(figures),)
    settings = {name: value for name, (_, value) in settings.items()}
    return settings, np.array(rows).reshape(shape)


def _parse(device, path):
    axes = (PROCESSES, TEMPS, LENGTHS[device], VDS, VGS)
    settings, data = _read_file(device, path, axes, COORDINATES, FIGURES, SETTINGS)
    return Table(device, path, settings, data)


def _parse_junction(device, path):
    axes = (PROCESSES, TEMPS, VR)
    settings, data = _read_file(device, path, axes, JUNCTION_COORDINATES, JUNCTION_FIGURES,
                                JUNCTION_SETTINGS)
    return JunctionTable(device, path, float(settings["dw_um"]), data)


@functools.lru_cache(maxsize=None)
def _cached(device, path):
    return _parse(device, Path(path))


@functools.lru_cache(maxsize=None)
def _cached_junction(device, path):
    return _parse_junction(device, Path(path))


def load(device, folder="tables", kit=KIT):
    """The table of one device, read once per device and folder."""
    _check_device(device)
    _check_kit(kit)
    return _cached(device, str(Path(folder).resolve() / f"{device}.tsv.gz"))


def load_junction(device, folder="tables", kit=KIT):
    """The junction table of one device, read once per device and folder."""
    _check_device(device)
    _check_kit(kit)
    return _cached_junction(device, str(Path(folder).resolve() / junction_name(device)))


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------
def _value(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise TableError(f"{name} {value!r} is not a finite number")
    return number


def _bracket(name, axis, value, unit, log=False):
    """Indices and weights of the swept values on either side of value."""
    value = _value(name, value)
    low, high = axis[0], axis[-1]
    if not low <= value <= high:
        raise TableError(f"{name} {value:g} is outside the swept range {low:g}..{high:g} {unit}")
    k = bisect.bisect_left(axis, value)
    if math.isclose(axis[k], value, rel_tol=1e-12, abs_tol=1e-12):
        return [(k, 1.0)]
    below, above = axis[k - 1], axis[k]
    if log:
        fraction = math.log(value / below) / math.log(above / below)
    else:
        fraction = (value - below) / (above - below)
    return [(k - 1, 1.0 - fraction), (k, fraction)]


class Table:
    def __init__(self, device, path, settings, data):
        self.device   = device
        self.path     = path
        self.kit      = settings["kit"]
        self.w_um     = float(settings["w_um"])
        self.ng       = int(float(settings["ng"]))
        self.lengths  = LENGTHS[device]
        self.data     = data
        self.data.flags.writeable = False

        # Each falling part starts at the last of equal peak values, because
        # two rows at the peak often round to the same five digits.
        gm_id = data[..., FIGURES.index("gm_id")]
        self.peak = gm_id.shape[-1] - 1 - np.argmax(gm_id[..., ::-1], axis=-1)
        self.end  = np.empty_like(self.peak)
        for index in np.ndindex(self.peak.shape):
            curve = gm_id[index]
            end = self.peak[index]
            while end + 1 < len(curve) and curve[end + 1] < curve[end]:
                end += 1
            self.end[index] = end

    def gm_id_range(self, process, temp, l_um, vds):
        """Least and peak gm/ID of the falling part on one swept point."""
        index = self._index(process, temp, l_um, vds)
        curve = self.data[index][:, FIGURES.index("gm_id")]
        return float(curve[self.end[index]]), float(curve[self.peak[index]])

    def _index(self, process, temp, l_um, vds):
        try:
            return (PROCESSES.index(process), TEMPS.index(temp), self.lengths.index(l_um),
                    VDS.index(vds))
        except ValueError:
            raise TableError(f"process {process} temp {temp} l_um {l_um} vds {vds} "
                             f"is not a swept point") from None

    def _on_vgs(self, curve, vgs):
        return [vgs] + [float(np.interp(vgs, VGS, curve[:, c])) for c in range(len(FIGURES))]

    def _on_gm_id(self, index, gm_id):
        curve = self.data[index]
        peak, end = self.peak[index], self.end[index]
        falling = curve[peak:end + 1][::-1]
        column = falling[:, FIGURES.index("gm_id")]
        if not column[0] <= gm_id <= column[-1]:
            process, temp, length, vds = (PROCESSES[index[0]], TEMPS[index[1]],
                                          self.lengths[index[2]], VDS[index[3]])
            raise TableError(
                f"gm_id {gm_id:g} is outside the range {column[0]:.{DIGITS}g}..{column[-1]:.{DIGITS}g} 1/V "
                f"from the least value to the peak, at process {process} temp {temp:g} "
                f"l_um {length:g} vds {vds:g}")
        vgs = float(np.interp(gm_id, column, np.array(VGS[peak:end + 1][::-1])))
        return [vgs] + [float(np.interp(gm_id, column, falling[:, c])) for c in range(len(FIGURES))]

    def at(self, process, temp, l_um, vds, *, gm_id=None, vgs=None):
        """Figures at one point, found from gm_id or from vgs."""
        if (gm_id is None) == (vgs is None):
            raise TableError("give exactly one of gm_id and vgs")
        if process not in PROCESSES:
            raise TableError(f"process '{process}' is not swept, only {', '.join(PROCESSES)}")
        process_index = PROCESSES.index(process)
        temps   = _bracket("temp", TEMPS, temp, "C")
        lengths = _bracket("l_um", self.lengths, l_um, "um", log=True)
        drains  = _bracket("vds", VDS, vds, "V")
        if vgs is not None:
            vgs = _value("vgs", vgs)
            if not VGS[0] <= vgs <= VGS[-1]:
                raise TableError(f"vgs {vgs:g} is outside the swept range "
                                 f"{VGS[0]:g}..{VGS[-1]:g} V")
        else:
            gm_id = _value("gm_id", gm_id)

        total = np.zeros(len(LOOKUP))
        for (t, t_weight), (l, l_weight), (v, v_weight) in itertools.product(temps, lengths, drains):
            index = (process_index, t, l, v)
            if vgs is not None:
                point = self._on_vgs(self.data[index], vgs)
            else:
                point = self._on_gm_id(index, gm_id)
            total += t_weight * l_weight * v_weight * np.array(point)
        return dict(zip(LOOKUP, (float(value) for value in total)))


class JunctionTable:
    def __init__(self, device, path, width_loss, data):
        self.device     = device
        self.path       = path
        self.width_loss = width_loss
        self.data       = data
        self.data.flags.writeable = False

    def at(self, process, temp, vr):
        """Capacitance per bottom area, STI edge and gate edge at one reverse voltage."""
        if process not in PROCESSES:
            raise TableError(f"process '{process}' is not swept, only {', '.join(PROCESSES)}")
        process_index = PROCESSES.index(process)
        total = np.zeros(len(JUNCTION_FIGURES))
        for (t, t_weight), (v, v_weight) in itertools.product(
                _bracket("temp", TEMPS, temp, "C"), _bracket("vr", VR, vr, "V")):
            total += t_weight * v_weight * self.data[process_index, t, v]
        return dict(zip(JUNCTION_FIGURES, (float(value) for value in total)))

    def capacitance(self, process, temp, vr, w_um, ng, terminal):
        """Junction capacitance (F) of one device's drain or source."""
        drain_area, drain_perimeter, source_area, source_perimeter = diffusion(w_um, ng)
        if terminal == "drain":
            area, perimeter = drain_area, drain_perimeter
        elif terminal == "source":
            area, perimeter = source_area, source_perimeter
        else:
            raise TableError(f"terminal '{terminal}' is neither drain nor source")
        unit = self.at(process, temp, vr)
        gate = w_um - ng * self.width_loss
        return 1e-15 * (area * unit["bottom_f_um2"] + (perimeter - gate) * unit["sti_f_um"]
                        + gate * unit["gate_f_um"])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="write the gm/ID tables of the HV transistors")
    parser.add_argument("--out", default="tables")
    parser.add_argument("--work", default="build/tables")
    args = parser.parse_args(argv)
    try:
        for path in build(args.out, args.work):
            print(path)
    except (TableError, spice.SpiceError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
