# ============================================================================
# resistors.py    extracted rppd bodies against the design record
# ============================================================================

import dataclasses
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from overtrim import checks, opamp, primitives
from overtrim.primitives import DUMMY, ResPlan
from overtrim.record import RecordError

MODEL     = "rppd"
NODES     = 3
TOLERANCE = 1.0
SLACK     = 1e-9
METRE     = 1e6

SCALES = {
    "a":   1e-18,
    "f":   1e-15,
    "p":   1e-12,
    "n":   1e-9,
    "u":   1e-6,
    "m":   1e-3,
    "k":   1e3,
    "meg": 1e6,
    "g":   1e9,
    "t":   1e12,
    "mil": 25.4e-6,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[afpnumkgt])?",
                    re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Resistor:
    name:  str
    ends:  tuple
    bulk:  str
    w:     float
    l:     float
    bends: float


@dataclass(frozen=True)
class Deviation:
    name:   str
    figure: str
    value:  float
    target: float

    @property
    def percent(self):
        return (self.value - self.target) / self.target * 100

    def __str__(self):
        return f"{self.figure} of {self.name}, {self.percent:+.2f} %"


@dataclass
class Report:
    cell:     str
    found:    int
    failures: list = field(default_factory=list)
    worst:    Deviation = None

    @property
    def passed(self):
        return not self.failures

    def lines(self):
        if self.passed:
            # no "rppd" here, which signoff's fault check looks for in failures
            return [f"pass {self.cell}: {self.found} resistors match the record"]
        lines = [f"fail {self.cell}: {message}" for message in self.failures]
        if self.worst is not None:
            lines.append(f"fail {self.cell}: worst rppd deviation {self.worst}")
        return lines


# ---------------------------------------------------------------------------
# SPICE reading
# ---------------------------------------------------------------------------

def number(text):
    """SPICE value with an optional scale suffix; trailing units are refused."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def statements(text, path):
    statements = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise NetlistError(f"{path}:{line_number}: continuation line with nothing "
                                   "before it")
            first, before = statements[-1]
            statements[-1] = (first, f"{before} {line[1:]}")
            continue
        statements.append((line_number, line))
    return [(line_number, re.sub(r"\s*=\s*", "=", line).split())
            for line_number, line in statements]


def cell_body(statements, path, cell):
    """Statements directly inside the cell's .subckt, and every subcircuit name in the file."""
    defined = set()
    body = None
    depth = 0
    inside = False
    for line_number, tokens in statements:
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"{path}:{line_number}: .subckt without a name")
            name = tokens[1].lower()
            defined.add(name)
            if depth == 0 and name == cell.lower():
                if body is not None:
                    raise NetlistError(f"{path}: .subckt {cell} is defined twice")
                body = []
                inside = True
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                raise NetlistError(f"{path}:{line_number}: .ends without a .subckt")
            depth -= 1
            if depth == 0:
                inside = False
        elif inside and depth == 1:
            body.append((line_number, tokens))

    if body is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if depth:
        raise NetlistError(f"{path}: a .subckt is not closed by .ends")
    return body, defined


def _instance(tokens, where):
    nodes = []
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: '{token}' is not a parameter")
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"{where}: '{token}' follows the parameters")
        else:
            nodes.append(token)
    if not nodes:
        raise NetlistError(f"{where}: instance without a subcircuit name")
    return nodes[:-1], nodes[-1].lower(), parameters


def _value(parameters, key, where, default=None):
    if key not in parameters:
        if default is None:
            raise NetlistError(f"{where}: rppd without {key}")
        return default
    try:
        return number(parameters[key])
    except ValueError as error:
        raise NetlistError(f"{where}: rppd {key}: {error}") from None


def net_of(node):
    """Net of a node; extraction with wire resistance names the pieces of a net NET__PIECE."""
    return node.split("__")[0].upper()


def _rppd(name, nodes, parameters, where):
    if len(nodes) != NODES:
        raise NetlistError(f"{where}: rppd {name} has {len(nodes)} nodes, not {NODES} "
                           "(two ends and the bulk)")
    width = _value(parameters, "w", where)
    length = _value(parameters, "l", where)
    if width <= 0 or length <= 0:
        raise NetlistError(f"{where}: rppd {name} has w = {width:g} m, l = {length:g} m")
    bends = _value(parameters, "b", where, default=0.0)
    copies = _value(parameters, "m", where, default=1.0)
    if copies < 1 or copies != int(copies):
        raise NetlistError(f"{where}: rppd {name} has m = {copies:g}, not a whole count")

    ends = tuple(sorted(net_of(node) for node in nodes[:2]))
    resistor = Resistor(name, ends, net_of(nodes[2]), width * METRE, length * METRE, bends)
    return [resistor] * int(copies)


def read_netlist(path, cell):
    """rppd instances of the subcircuit named after the cell, sizes in um."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: can't be read ({error})") from None
    return read_text(text, path, cell)


def read_text(text, path, cell):
    """rppd instances of the cell's subcircuit in a netlist text; path names it in errors."""
    body, defined = cell_body(statements(text, path), path, cell)
    resistors = []
    for line_number, tokens in body:
        where = f"{path}:{line_number}"
        letter = tokens[0][0].lower()
        if letter == "r" and MODEL in (token.lower() for token in tokens[3:]):
            raise NetlistError(f"{where}: rppd written as an R element, so its bulk is unknown")
        if letter != "x":
            continue
        nodes, model, parameters = _instance(tokens, where)

        # A subcircuit call would hide rppd one level down, so flat netlists only.
        if model in defined:
            raise NetlistError(f"{where}: {tokens[0]} calls subcircuit {model}; only flat "
                               "netlists are read")
        if model == MODEL:
            resistors.extend(_rppd(tokens[0], nodes, parameters, where))
    return resistors


# ---------------------------------------------------------------------------
# Comparison with the record
# ---------------------------------------------------------------------------

def expected(plan):
    """End-net pairs of every rppd the record draws, dummies included."""
    if not isinstance(plan, ResPlan):
        return Counter()
    return Counter(tuple(sorted(net.upper() for net in plan.ends[slot])) for slot in plan.slots)


def compare(plan, resistors):
    wanted = expected(plan)
    groups = defaultdict(list)
    for resistor in resistors:
        groups[resistor.ends].append(resistor)

    report = Report(plan.cell, len(resistors))
    deviations = []
    for pair in sorted(set(wanted) | set(groups)):
        between = f"between {pair[0]} and {pair[1]}"
        present = groups.get(pair, [])

        # pairs the record does not draw
        if pair not in wanted:
            reason = (f"the record has no rppd in {plan.cell} ({plan.primitive})" if not wanted
                      else "the record has no rppd between these nets")
            for resistor in present:
                report.failures.append(f"rppd {resistor.name} {between}: {reason}")
            continue

        # count
        if len(present) != wanted[pair]:
            names = ", ".join(resistor.name for resistor in present) or "none"
            short = wanted[pair] - len(present)
            change = f"{short} missing" if short > 0 else f"{-short} extra"
            report.failures.append(f"rppd {between}: {len(present)} found ({names}), "
                                   f"record {wanted[pair]} ({change})")

        # body sizes, bulk and bends
        for resistor in present:
            for figure, value, target in (("w", resistor.w, plan.w), ("l", resistor.l, plan.l)):
                deviation = Deviation(resistor.name, figure, value, target)
                deviations.append(deviation)
                if abs(deviation.percent) > TOLERANCE + SLACK:
                    report.failures.append(
                        f"rppd {resistor.name} {between}: {figure} = {value:.6g} um, "
                        f"record {target:g} um ({deviation.percent:+.2f} %)")
            if resistor.bulk != plan.rail.upper():
                report.failures.append(f"rppd {resistor.name} {between}: bulk on "
                                       f"{resistor.bulk}, record {plan.rail}")
            if resistor.bends:
                report.failures.append(f"rppd {resistor.name} {between}: b = "
                                       f"{resistor.bends:g} bends, record straight")

    report.worst = max(deviations, key=lambda item: abs(item.percent), default=None)
    return report


def _drawn(design, cell, entry, prefix):
    """A resistor array of the op-amp: segments as its netlist joins them, dummies as drawn."""
    schematic = [resistor for resistor in read_text(opamp.netlist(design, "the op-amp record"),
                                                    "op-amp netlist", opamp.CELL)
                 if resistor.name.upper().startswith(prefix)]
    drawn = primitives.plan({cell: entry}, cell)
    segments = drawn.segments()
    if len(schematic) != len(segments):
        raise RecordError(f"{opamp.CELL}: the netlist has {len(schematic)} rppd named {prefix}, "
                          f"the {cell} array draws {len(segments)} segments")
    ends = dict(zip(segments, (resistor.ends for resistor in schematic)))
    ends[DUMMY] = drawn.ends[DUMMY]
    return dataclasses.replace(drawn, cell=opamp.CELL, ends=ends)


def opamp_plans(design):
    """The op-amp's rppd arrays: Rz, and the trim DAC's drive resistor."""
    rz = _drawn(design, "rz_array", opamp.primitive_record(design)["rz_array"], "XRZ")
    trim = design.trim
    rd = _drawn(design, "trim_rd", {"primitive": "rppd_array", "w": trim.rd_w, "l": trim.rd_l,
                                    "segments": trim.rd_segments, "connection": "series"}, "XTRD")
    return [rz, rd]


def _owner(resistor, plans):
    """The array a resistor belongs to: by its ends, or for a dummy by its size."""
    for plan in plans:
        joined = {net.upper() for slot in plan.segments() for net in plan.ends[slot]}
        if set(resistor.ends) & joined:
            return plan
    return min(plans, key=lambda plan: abs(resistor.w - plan.w) + abs(resistor.l - plan.l))


def compare_opamp(plans, resistors):
    """Each array of the op-amp against the resistors that belong to it, in one report."""
    owned = {id(plan): [] for plan in plans}
    for resistor in resistors:
        owned[id(_owner(resistor, plans))].append(resistor)
    report = Report(opamp.CELL, len(resistors))
    worst = []
    for plan in plans:
        part = compare(plan, owned[id(plan)])
        report.failures.extend(part.failures)
        if part.worst is not None:
            worst.append(part.worst)
    report.worst = max(worst, key=lambda item: abs(item.percent), default=None)
    return report


def check(design, netlist):
    """Report for the cell named by the netlist file (build/extracted/CELL.spice)."""
    path = Path(netlist)
    cell = path.stem
    if not isinstance(design, opamp.Design):
        return compare(primitives.plan(design, cell), read_netlist(path, cell))
    if cell != opamp.CELL:
        raise RecordError(f"{path}: cell {cell} is checked against an op-amp record, which "
                          f"describes cell {opamp.CELL} alone")
    return compare_opamp(opamp_plans(design), read_netlist(path, cell))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _one(design, netlist):
    cell = Path(netlist).stem
    try:
        report = check(design, netlist)
    except (NetlistError, RecordError) as error:
        raise NetlistError(f"{cell}: rppd check can't run: {error}") from None
    return report.passed, report.lines()


def main(argv=None):
    return checks.main(argv, "overtrim.checks.resistors",
                       "Compare extracted rppd sizes with the design record.", _one, NetlistError)


if __name__ == "__main__":
    sys.exit(main())
