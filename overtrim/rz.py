# ============================================================================
# rz.py    nulling resistor from the extracted first-stage load
# ============================================================================

import argparse
import math
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import linalg

from overtrim import opamp, sizing, spice, tables
from overtrim.checks.resistors import NetlistError, cell_body, number, statements
from overtrim.primitives import RPPD_MIN_L
from overtrim.record import RecordError

CELL      = opamp.CELL
FIRST     = "X1"
PLATE     = "CZ"
LIMIT     = 0.05
FEMTO     = 1e-15
COMMENT   = re.compile(r"\((\d+) Ohm by the formula at tt\)")


class RzError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Extracted netlist
# ---------------------------------------------------------------------------
def net_of(node):
    """Net of a node, the extraction naming the pieces of a net NET__PIECE."""
    return node.split("__")[0].upper()


def _body(text, path):
    """Statements of the op-amp's own .subckt, read as the resistor check reads them."""
    try:
        body, _ = cell_body(statements(text, path), path, CELL)
    except NetlistError as error:
        raise RzError(str(error)) from None
    return body


@dataclass(frozen=True)
class Capacitor:
    name:  str
    ends:  tuple
    value: float


@dataclass(frozen=True)
class Netlist:
    path:       Path
    capacitors: list
    nets:       set
    resistors:  list


def read_text(text, path):
    """Capacitors, nets and rppd instances of the op-amp's extracted subcircuit."""
    capacitors, nets, resistors = [], set(), []
    for line_number, tokens in _body(text, path):
        where = f"{path}:{line_number}"
        letter = tokens[0][0].lower()
        if letter == "c":
            if len(tokens) != 4 or "=" in "".join(tokens):
                raise RzError(f"{where}: capacitor line is not 'name node node value'")
            try:
                value = number(tokens[3])
            except ValueError as error:
                raise RzError(f"{where}: capacitor value {error}") from None
            if not math.isfinite(value) or value < 0:
                raise RzError(f"{where}: capacitor value {tokens[3]} is not a capacitance")
            capacitors.append(Capacitor(tokens[0], (tokens[1], tokens[2]), value))
            nets.update(net_of(node) for node in tokens[1:3])
        elif letter in "rx":
            nodes = [token for token in tokens[1:] if "=" not in token]
            nets.update(net_of(node) for node in nodes[:-1 if letter == "x" else 2])
            if letter == "x" and nodes and nodes[-1].lower() == "rppd":
                resistors.append((line_number, tokens))
        elif letter != ".":
            nets.update(net_of(node) for node in tokens[1:3])
    return Netlist(Path(path), capacitors, nets, resistors)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise RzError(f"{path}: extracted netlist not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RzError(f"{path}: can't be read ({error})") from None
    return read_text(text, path)


# ---------------------------------------------------------------------------
# Wiring capacitance
# ---------------------------------------------------------------------------
@dataclass
class Wiring:
    net:      str
    total:    float = 0.0
    count:    int = 0
    inside:   int = 0
    pieces:   set = field(default_factory=set)
    to:       dict = field(default_factory=dict)


def wiring(netlist, net):
    """Capacitance on every piece of a net, coupling to another net counted as to ground."""
    if net not in netlist.nets:
        raise RzError(f"{netlist.path}: no piece of {net} in .subckt {CELL}")
    found = Wiring(net)
    for capacitor in netlist.capacitors:
        nets = [net_of(node) for node in capacitor.ends]
        if net not in nets:
            continue
        found.pieces.update(node for node in capacitor.ends if net_of(node) == net)

        # both plates on the net
        if nets[0] == nets[1]:
            found.inside += 1
            continue
        other = nets[1] if nets[0] == net else nets[0]
        found.total += capacitor.value
        found.count += 1
        found.to[other] = found.to.get(other, 0.0) + capacitor.value
    if found.count == 0:
        raise RzError(f"{netlist.path}: no capacitor on {net}, so the netlist carries no "
                      "wiring capacitance to read")
    return found


# ---------------------------------------------------------------------------
# First-cut model at tt
# ---------------------------------------------------------------------------
def device_c1(values):
    """C1 as the first cut takes it: the model's transistor capacitance on X1, trim DAC included."""
    return sizing.node_capacitance(values, FIRST)


@dataclass(frozen=True)
class Segment:
    """One rppd segment's resistance, r = slope l + ends, from two lengths at tt.

    The end terms do not scale with length, so a line through two runs
    replaces the first cut's scaling from one long segment.
    """
    slope: float
    ends:  float

    def resistance(self, length):
        return self.slope * length + self.ends

    def length(self, resistance):
        return (resistance - self.ends) / self.slope


def segment_line(short, long_, r_short, r_long):
    if not long_ > short or not r_long > r_short > 0:
        raise RzError(f"rppd segments of {short:g} and {long_:g} um read {r_short:g} and "
                      f"{r_long:g} Ohm, which give no resistance line")
    slope = (r_long - r_short) / (long_ - short)
    return Segment(slope, r_short - slope * short)


@dataclass(frozen=True)
class Model:
    gm6:       float
    cc:        float
    c1:        float
    segment:   Segment
    record_rz: float


def model(design, work):
    """gm6, Cc, device C1, the rppd segment line and the record's Rz, all at tt."""
    typical = spice.CORNERS["tt"]
    key = sizing.passive_key(typical)
    work = Path(work)
    longest = sizing.passives([typical], design.cc_side, design.rz_w, sizing.RZ_MAX_L,
                              work / "long")
    drawn = sizing.passive_probe(design, [("tt", typical)], work / "drawn")[key]
    unit_c, r_long = longest[key]
    segment = segment_line(design.rz_l, sizing.RZ_MAX_L, drawn[1], r_long)
    values = sizing.bias(design, typical, sizing.VCM, sizing.VCM, drawn[2])
    record_rz = segment.resistance(design.rz_l) * design.rz_segments
    return Model(values["m6"]["gm"], unit_c * design.cc_units, device_c1(values), segment,
                 record_rz)


# ---------------------------------------------------------------------------
# Rz and the record
# ---------------------------------------------------------------------------
def moves(new, old, limit=LIMIT):
    """True when new lies more than limit away from old, as a fraction of old."""
    if not old > 0 or not new > 0:
        raise RzError(f"Rz of {new:g} and {old:g} Ohm cannot be compared")
    return abs(new / old - 1) > limit


def length_for(rz, segments, segment):
    """rppd length of each segment for Rz on the segment's line, snapped to the grid."""
    length = sizing._snap(segment.length(rz / segments))
    if not RPPD_MIN_L - 1e-9 <= length <= sizing.RZ_MAX_L + 1e-9:
        raise RzError(f"Rz {rz:.0f} Ohm needs {segments} segments of {length:g} um, outside "
                      f"{RPPD_MIN_L:g} to {sizing.RZ_MAX_L:g} um, so the segment count must "
                      "change (make size)")
    return length


def rewrite(text, length, rz, path="design record"):
    """Record text with the new rz_l and formula value, every other line as it was."""
    lines = text.splitlines(keepends=True)
    heads = [index for index, line in enumerate(lines) if line.strip() == "[opamp.rz]"]
    if len(heads) != 1:
        raise RzError(f"{path}: {len(heads)} [opamp.rz] tables, expected one")
    head = heads[0]
    if head == 0 or not COMMENT.search(lines[head - 1]):
        raise RzError(f"{path}: no '(NNNN Ohm by the formula at tt)' comment above [opamp.rz]")
    lines[head - 1] = COMMENT.sub(f"({rz:.0f} Ohm by the formula at tt)", lines[head - 1])

    changed = False
    for index in range(head + 1, len(lines)):
        if lines[index].lstrip().startswith("["):
            break
        match = re.match(r"^(l\s*=\s*)(\S+)(.*)$", lines[index], re.DOTALL)
        if match:
            lines[index] = f"{match.group(1)}{length:g}{match.group(3)}"
            changed = True
    if not changed:
        raise RzError(f"{path}: [opamp.rz] has no l line")
    new = "".join(lines)

    # the whole record must read back the same but for rz.l
    try:
        before, after = tomllib.loads(text), tomllib.loads(new)
        before["opamp"]["rz"]["l"] = after["opamp"]["rz"]["l"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise RzError(f"{path}: not a readable op-amp record ({error})") from None
    if before != after or not math.isclose(after["opamp"]["rz"]["l"], length):
        raise RzError(f"{path}: rewriting rz_l changed more than rz_l")
    return new


@dataclass(frozen=True)
class Decision:
    rz:     float
    record: float
    change: float
    write:  bool
    length: float


def decide(rz, design, segment, record_rz, limit=LIMIT):
    """Whether Rz moved past the limit, and the segment length it would take."""
    write = moves(rz, record_rz, limit)
    length = length_for(rz, design.rz_segments, segment) if write else design.rz_l
    return Decision(rz, record_rz, rz / record_rz - 1, write, length)


# ---------------------------------------------------------------------------
# Rational fit of a frequency response
# ---------------------------------------------------------------------------
# Vector fitting (Gustavsen and Semlyen), with s = j f so that poles and zeros
# come out in Hz. Each point is weighted by 1/|H|, because the loop gain spans
# 120 dB and its poles and zeros sit where it is small.
ITERATIONS    = 40
ORDERS        = range(2, 17)
FIT_TOLERANCE = 1e-5
REAL          = 1e-6


def _pairs(poles):
    """Real poles, then each complex pair once with its positive-imaginary member first."""
    found = []
    for pole in poles:
        if abs(pole.imag) <= REAL * abs(pole):
            found.append(complex(pole.real, 0.0))
        elif pole.imag > 0:
            found += [pole, pole.conjugate()]
    return np.array(found, dtype=complex)


def _basis(s, poles):
    """Real-coefficient partial fractions, with kinds 0 for a real pole and 1, 2 for a pair."""
    columns, kinds = [], []
    index = 0
    while index < len(poles):
        pole = poles[index]
        if pole.imag == 0:
            columns.append(1 / (s - pole))
            kinds.append(0)
            index += 1
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
            kinds += [1, 2]
            index += 2
    return np.array(columns).T, kinds


def _solve(columns, target, weight):
    a = columns * weight[:, None]
    b = target * weight
    a = np.vstack([a.real, a.imag])
    b = np.concatenate([b.real, b.imag])
    scale = np.linalg.norm(a, axis=0)
    scale[scale == 0] = 1
    return np.linalg.lstsq(a / scale, b, rcond=None)[0] / scale


@dataclass(frozen=True)
class Fit:
    poles:    np.ndarray
    residues: np.ndarray
    constant: float
    error:    float
    top:      float

    def response(self, frequencies):
        s = 1j * np.asarray(frequencies)[:, None]
        return (self.residues / (s - self.poles)).sum(axis=1) + self.constant

    @property
    def zeros(self):
        # finite eigenvalues of the pencil [[A, B], [C, D]] against [[I, 0], [0, 0]]
        size = len(self.poles)
        a = np.zeros((size + 1, size + 1), dtype=complex)
        e = np.zeros_like(a)
        a[:size, :size] = np.diag(self.poles)
        a[:size, size] = 1
        a[size, :size] = self.residues
        a[size, size] = self.constant
        e[:size, :size] = np.eye(size)
        values = linalg.eigvals(a, e)
        return values[np.isfinite(values)]


def fit(frequencies, gain, order, iterations=ITERATIONS):
    """Rational fit of one order, with unstable poles flipped into the left half."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequencies.shape != gain.shape or len(frequencies) < 2 * order + 2:
        raise RzError(f"{len(frequencies)} points are too few for a fit of order {order}")
    if not (np.all(np.isfinite(gain)) and np.all(np.abs(gain) > 0)):
        raise RzError("the response has a zero or non-finite point")
    s = 1j * frequencies
    weight = 1 / np.abs(gain)
    poles = _pairs(-np.logspace(math.log10(frequencies[0]), math.log10(frequencies[-1]), order)
                   + 0j)

    # pole relocation
    for _ in range(iterations):
        columns, kinds = _basis(s, poles)
        size = columns.shape[1]
        solution = _solve(np.hstack([columns, np.ones((len(s), 1)), -gain[:, None] * columns]),
                          gain, weight)
        sigma = solution[size + 1:]
        state = np.zeros((size, size))
        drive = np.zeros(size)
        index = 0
        while index < size:
            pole = poles[index]
            if kinds[index] == 0:
                state[index, index] = pole.real
                drive[index] = 1
                index += 1
            else:
                state[index:index + 2, index:index + 2] = [[pole.real, pole.imag],
                                                           [-pole.imag, pole.real]]
                drive[index] = 2
                index += 2
        moved = np.linalg.eigvals(state - np.outer(drive, sigma))
        moved = np.where(moved.real > 0, -moved.real + 1j * moved.imag, moved)
        poles = _pairs(moved[np.argsort(np.abs(moved))])

    # residues at the final poles
    columns, kinds = _basis(s, poles)
    size = columns.shape[1]
    solution = _solve(np.hstack([columns, np.ones((len(s), 1))]), gain, weight)
    residues = []
    index = 0
    while index < size:
        if kinds[index] == 0:
            residues.append(complex(solution[index]))
            index += 1
        else:
            residue = complex(solution[index], solution[index + 1])
            residues += [residue, residue.conjugate()]
            index += 2
    result = Fit(poles, np.array(residues), float(solution[size]), 0.0, float(frequencies[-1]))
    error = float(np.sqrt(np.mean(np.abs(result.response(frequencies) / gain - 1) ** 2)))
    return Fit(poles, result.residues, result.constant, error, result.top)


def settle(frequencies, gain, tolerance=FIT_TOLERANCE, orders=ORDERS):
    """The fit of least order whose rms relative error is within tolerance."""
    best = None
    for order in orders:
        result = fit(frequencies, gain, order)
        if result.error <= tolerance:
            return result
        if best is None or result.error < best.error:
            best = result
    raise RzError(f"no fit of order {orders[0]} to {orders[-1]} comes within {tolerance:g} "
                  f"(best {best.error:.2g} at order {len(best.poles)})")


# ---------------------------------------------------------------------------
# Pole-zero reading
# ---------------------------------------------------------------------------
# The Rz zero is told from the others by moving Rz: it is the real zero that
# moves the most between the shortest and the longest segment, and its time
# constant -1/z is linear in Rz. The second pole is the non-dominant pole
# nearest to it. Where the two meet, they cancel and no single fit can see
# them, so the meeting length comes from lengths on either side.
MOVED = 0.02


@dataclass(frozen=True)
class Reading:
    length:   float
    dominant: float
    pole:     complex
    zero:     complex

    @property
    def ratio(self):
        return abs(self.zero) / abs(self.pole)


def _real_zeros(result):
    zeros = result.zeros
    keep = (np.abs(zeros.imag) <= REAL * np.abs(zeros)) & (np.abs(zeros) <= result.top)
    return zeros[keep].real


def _nearest(values, target):
    return values[np.argmin(np.abs(np.log(np.abs(values) / abs(target))))]


def read(lengths, fits):
    """Dominant pole, Rz zero and the pole nearest it at each length (Hz)."""
    if len(lengths) != len(fits) or len(lengths) < 2:
        raise RzError("the reading needs fits at two segment lengths at least")
    order = np.argsort(lengths)
    lengths = [lengths[index] for index in order]
    fits = [fits[index] for index in order]
    candidates = [_real_zeros(result) for result in fits]
    if any(len(zeros) == 0 for zeros in candidates):
        raise RzError("a fit has no real zero in its band")

    # follow every zero of the shortest length through the others
    tracks = []
    for start in candidates[0]:
        track = [start]
        for zeros in candidates[1:]:
            track.append(_nearest(zeros, track[-1]))
        tracks.append(track)
    movement = [abs(math.log(abs(track[-1]) / abs(track[0]))) for track in tracks]
    best = int(np.argmax(movement))
    if movement[best] < MOVED:
        raise RzError(f"no zero moves by {MOVED:.0%} between the segment lengths, so none is "
                      "the Rz zero")

    readings = []
    for length, result, zero in zip(lengths, fits, tracks[best]):
        dominant = min(result.poles, key=abs)
        others = np.array([pole for pole in result.poles if abs(pole) > 10 * abs(dominant)])
        if len(others) == 0:
            raise RzError(f"the fit at {length:g} um has no pole beside the dominant one")
        pole = _nearest(others, zero)
        readings.append(Reading(length, abs(dominant), complex(pole), complex(zero)))
    return readings


def _times(readings):
    lengths = np.array([reading.length for reading in readings])
    zero = np.array([-1 / reading.zero.real for reading in readings])
    pole = np.array([1 / abs(reading.pole) for reading in readings])
    return lengths, zero, pole


def ratio_at(readings, length):
    """Zero over pole at a length, from the time constants interpolated between readings."""
    lengths, zero, pole = _times(readings)
    return float(np.interp(length, lengths, pole) / np.interp(length, lengths, zero))


def meeting(readings):
    """Segment length where the zero's time constant equals the pole's, and if it was bracketed."""
    lengths, zero, pole = _times(readings)
    gap = zero - pole
    for index in range(len(lengths) - 1):
        if gap[index] == 0:
            return float(lengths[index]), True
        if gap[index] * gap[index + 1] < 0:
            share = gap[index] / (gap[index] - gap[index + 1])
            return float(lengths[index] + share * (lengths[index + 1] - lengths[index])), True
    if gap[-1] == 0:
        return float(lengths[-1]), True

    # beyond the readings, a line through the nearest two
    index = 0 if abs(gap[0]) < abs(gap[-1]) else len(lengths) - 2
    slope = (gap[index + 1] - gap[index]) / (lengths[index + 1] - lengths[index])
    if slope == 0:
        raise RzError("the zero and the pole move together, so they never meet")
    return float(lengths[index] - gap[index] / slope), False


# ---------------------------------------------------------------------------
# Loop gain of the extracted netlist
# ---------------------------------------------------------------------------
# The loop bench's follower with Tian's probe at the benches' trim code, its
# figures replaced by the return ratio written out for the fit.
LOOP_DECK = """VDD    vdd 0 {vdd}
IBIAS  ibias 0 10u
VINP   inp 0 1.2
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 vdd 0
XDUT   vdd 0 inp inn out ibias trim0 trim1 trim2 trim3 trim4 opamp
CL     out 0 5p
VPROBE inn out dc 0 ac 1
IPROBE 0 inn dc 0 ac 0
.nodeset v(out)=1.2 v(xdut.x1)=0.95 v(xdut.rz1)=0.95 v(xdut.cz)=0.95 v(xdut.da)=0.95
.nodeset v(xdut.vp)=0.65 v(xdut.vn)=0.65 v(xdut.rd1)=0.65 v(xdut.rd2)=0.65 v(xdut.rd3)=0.65 v(xdut.rd4)=0.65 v(xdut.rd5)=0.65 v(xdut.rd6)=0.65 v(xdut.rd7)=0.65

.control
op
let out_error = v(out) - v(inp)
print out_error

* voltage injection
ac dec {points} 1 {top}
set voltage_run = $curplot
let b = -i(vprobe)
let d = v(inn)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec {points} 1 {top}
let a = -i(vprobe)
let c = v(inn)

* Tian's formula
let b = {$voltage_run}.b
let d = {$voltage_run}.d
let loop = (2*(a*d - b*c) - a + d) / (2*(b*c - a*d) + a - d + 1)
wrdata loop.txt loop
.endc
"""
POINTS       = 50
TOP_HZ       = 3e9
FALSE_POINT  = 10e-3
STEPS        = (0.8, 1.0, 1.25)


def _rz_net(net):
    return net in (FIRST, PLATE) or re.fullmatch(r"RZ\d+", net) is not None


def rz_segments(netlist):
    """rppd instances between pieces of X1, the RZ nets and CZ: (line number, length in um)."""
    found = []
    for line_number, tokens in netlist.resistors:
        nodes = [token for token in tokens[1:] if "=" not in token]
        if not all(_rz_net(net_of(node)) for node in nodes[:2]):
            continue
        parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        if "l" not in parameters:
            raise RzError(f"{netlist.path}:{line_number}: rppd without l")
        try:
            length = number(parameters["l"]) * 1e6
        except ValueError as error:
            raise RzError(f"{netlist.path}:{line_number}: rppd l {error}") from None
        found.append((line_number, length))
    return found


def with_length(text, netlist, length):
    """Netlist text with every Rz segment drawn at a new length (um)."""
    lines = text.splitlines()
    for line_number, _ in rz_segments(netlist):
        line, count = re.subn(r"(?<=\s)l=\S+", f"l={length:g}u", lines[line_number - 1])
        if count != 1:
            raise RzError(f"{netlist.path}:{line_number}: the rppd line does not carry one "
                          "'l=' to change")
        lines[line_number - 1] = line
    return "\n".join(lines) + "\n"


def loop_gain(netlists, work):
    """Return ratio of each netlist at tt: (frequencies, gain) from 1 Hz to TOP_HZ."""
    body = LOOP_DECK.replace("{points}", str(POINTS)).replace("{top}", f"{TOP_HZ:g}")
    typical = spice.CORNERS["tt"]
    jobs = [(spice.deck(f"loop gain of {Path(path).name} at tt", body, typical, [path]),
             Path(work) / f"loop_{Path(path).stem}") for path in netlists]
    curves = []
    for result in spice.run_many(jobs):
        if not abs(result["out_error"]) < FALSE_POINT:
            raise RzError(f"{result.deck}: OUT is {result['out_error'] * 1e3:.1f} mV from INP, "
                          f"a false operating point (log {result.log})")
        data = np.loadtxt(result.table("loop.txt"), ndmin=2)
        if data.shape[1] != 3 or len(data) < 10 or not np.all(np.diff(data[:, 0]) > 0):
            raise RzError(f"{result.table('loop.txt')}: not a table of frequency, real, imaginary")
        curves.append((data[:, 0], data[:, 1] + 1j * data[:, 2]))
    return curves


def read_one(result, length, near):
    """Reading of one fit, taking the real zero nearest a frequency as the Rz zero."""
    zeros = _real_zeros(result)
    if len(zeros) == 0:
        raise RzError(f"the fit at {length:g} um has no real zero in its band")
    zero = _nearest(zeros, near)
    dominant = min(result.poles, key=abs)
    others = np.array([pole for pole in result.poles if abs(pole) > 10 * abs(dominant)])
    return Reading(length, abs(dominant), complex(_nearest(others, zero)), complex(zero))


@dataclass(frozen=True)
class PoleZero:
    readings:  list
    fits:      list
    meeting:   float
    bracketed: bool
    check:     Reading


def pole_zero(netlist_path, netlist, design, work):
    """Readings at the record's length and either side, and the length where zero meets pole."""
    segments = rz_segments(netlist)
    if len(segments) != design.rz_segments or any(
            not math.isclose(length, design.rz_l, abs_tol=1e-6) for _, length in segments):
        drawn = ", ".join(f"{length:g}" for _, length in segments) or "none"
        raise RzError(f"{netlist_path}: Rz segments drawn at {drawn} um, the record has "
                      f"{design.rz_segments} of {design.rz_l:g} um")
    text = Path(netlist_path).read_text()
    folder = Path(work) / "netlists"
    folder.mkdir(parents=True, exist_ok=True)

    def run(lengths):
        paths = []
        for length in lengths:
            path = folder / f"opamp_l{length:g}.spice"
            path.write_text(with_length(text, netlist, length))
            paths.append(path)
        return [settle(*curve) for curve in loop_gain(paths, work)]

    lengths = sorted({sizing._snap(design.rz_l * step) for step in STEPS})
    fits = run(lengths)
    readings = read(lengths, fits)
    length, bracketed = meeting(readings)
    length = sizing._snap(length)

    # The meeting length is run on its own as a check. The pair nearly cancels
    # there, so its fit is read near the interpolated zero.
    lengths_, zero, _ = _times(readings)
    near = -1 / np.interp(length, lengths_, zero)
    check = read_one(run([length])[0], length, near)
    return PoleZero(readings, fits, length, bracketed, check)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def _wiring_lines(found):
    lines = [f"{found.net + ' wiring':22s} {found.total / FEMTO:9.2f} fF  {found.count} "
             f"capacitors on {len(found.pieces)} pieces, coupling to other nets counted as "
             "to ground"]
    for other, value in sorted(found.to.items(), key=lambda item: -item[1]):
        lines.append(f"  to {other:18s} {value / FEMTO:9.2f} fF")
    if found.inside:
        lines.append(f"  {found.inside} capacitors with both plates on {found.net} left out")
    return lines


def _hz(value):
    return f"{abs(value) / 1e6:9.3f} MHz" + ("" if abs(value.imag) <= REAL * abs(value)
                                            else f" (pair, {abs(value.imag) / 1e6:.2f} MHz "
                                                 "imaginary)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rz from the extracted first-stage load")
    parser.add_argument("record")
    parser.add_argument("netlist")
    parser.add_argument("--write", action="store_true",
                        help="change the record's rz_l when Rz moves by more than 5 %%")
    parser.add_argument("--poles", action="store_true",
                        help="also read the poles and the Rz zero of the extracted loop gain")
    parser.add_argument("--work", default="build/rz")
    args = parser.parse_args(argv)
    try:
        netlist = read_netlist(args.netlist)
        first, plate = wiring(netlist, FIRST), wiring(netlist, PLATE)
        design = opamp.load(args.record)
        found = model(design, Path(args.work) / "passives")
        c1 = found.c1 + first.total
        formula = sizing.rz_formula(found.gm6, found.cc, c1)
        device_only = sizing.rz_formula(found.gm6, found.cc, found.c1)
        decision = decide(formula, design, found.segment, found.record_rz)
        lines = _wiring_lines(first) + _wiring_lines(plate) + [
            f"{'C1 device':22s} {found.c1 / FEMTO:9.2f} fF  transistors on X1 in the first cut's "
            "model, trim DAC included, at tt",
            f"{'C1':22s} {c1 / FEMTO:9.2f} fF  device and X1 wiring",
            f"{'gm6':22s} {found.gm6 * 1e3:9.3f} mS",
            f"{'Cc':22s} {found.cc * 1e12:9.4f} pF  {design.cc_units} cap_cmim units at tt",
            f"{'Rz formula':22s} {formula:9.0f} Ohm  with the X1 wiring "
            f"({device_only:.0f} Ohm with the device C1 alone)",
            f"{'Rz record':22s} {found.record_rz:9.0f} Ohm  {design.rz_segments} rppd segments "
            f"of {design.rz_w:g}/{design.rz_l:g} um at tt, end terms included",
            f"{'change':22s} {decision.change * 100:+9.2f} %",
        ]
        if decision.write:
            action = "writes" if args.write else "would write"
            lines.append(f"Rz moves by more than {LIMIT:.0%}: {action} rz_l {decision.length:g} um "
                         f"({design.rz_segments} segments kept) to {args.record}")
        else:
            lines.append(f"Rz moves by {LIMIT:.0%} or less: rz_l stays {design.rz_l:g} um")
        print("\n".join(lines))

        if args.poles:
            reading = pole_zero(args.netlist, netlist, design, args.work)
            print(f"pole-zero reading of the extracted loop gain at tt, fit to "
                  f"{TOP_HZ / 1e9:g} GHz")
            for result, item in zip(reading.fits, reading.readings):
                print(f"  l {item.length:5.2f} um  dominant {item.dominant:9.1f} Hz  "
                      f"zero {_hz(item.zero)}  pole {_hz(item.pole)}  zero/pole "
                      f"{item.ratio:6.3f}  order {len(result.poles)}, error {result.error:.1g}")
            meeting_rz = found.segment.resistance(reading.meeting) * design.rz_segments
            where = "between the readings" if reading.bracketed else "beyond the readings"
            print(f"  zero on the pole at l {reading.meeting:g} um ({where}), "
                  f"{meeting_rz:.0f} Ohm on the segment line, "
                  f"the formula asks {decision.rz:.0f} Ohm")
            check = reading.check
            print(f"  run at l {check.length:g} um: zero {_hz(check.zero)}  pole {_hz(check.pole)}"
                  f"  zero/pole {check.ratio:.3f}")

        if decision.write and args.write:
            path = Path(args.record)
            text = rewrite(path.read_text(), decision.length, decision.rz, path)

            # the new record is loaded once before it replaces the old one
            with tempfile.TemporaryDirectory() as folder:
                trial = Path(folder) / path.name
                trial.write_text(text)
                opamp.load(trial)
            path.write_text(text)
    except (RzError, RecordError, sizing.SizingError, tables.TableError,
            spice.SpiceError) as error:
        print(f"rz: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
