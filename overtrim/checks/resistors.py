# ============================================================================
# resistors.py    extracted rppd bodies against the design record
# ============================================================================

import dataclasses
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from overtrim import checks, opamp, primitives, tia
from overtrim.layout import assembly
from overtrim.layout import tia as feedback
from overtrim.primitives import DUMMY, ResPlan
from overtrim.record import RecordError

MODEL     = "rppd"
NODES     = 3
TOLERANCE = 1.0
SLACK     = 1e-9
METRE     = 1e6
UNKNOWN   = "?"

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


def _drawn(text, owner, plan, prefix):
    """A block's resistor array as drawn: segments as the block's netlist joins them."""
    schematic = [resistor for resistor in read_text(text, f"{owner} netlist", owner)
                 if resistor.name.upper().startswith(prefix)]
    segments = plan.segments()
    if len(schematic) != len(segments):
        raise RecordError(f"{owner}: the netlist has {len(schematic)} rppd named {prefix}, "
                          f"the {plan.cell} array draws {len(segments)} segments")
    ends = dict(zip(segments, (resistor.ends for resistor in schematic)))
    ends[DUMMY] = plan.ends[DUMMY]
    return dataclasses.replace(plan, cell=owner, ends=ends)


def opamp_plans(design):
    """The op-amp's rppd arrays: Rz, and the trim DAC's drive resistor."""
    text = opamp.netlist(design, "the op-amp record")
    drawn = assembly.plans(design)
    return [_drawn(text, opamp.CELL, drawn["rz_array"], "XRZ"),
            _drawn(text, opamp.CELL, drawn["trim_rd"], "XTRD")]


def placed(plan, instance, ports):
    """An array of a block placed whole, as the placing cell's extraction names its nets.

    A port takes the outer net that ports gives it and any other net the
    instance's name (x1/n becomes x1_n). A joint between two segments, which
    meets no other device, is left unnamed by the match and so is unknown.
    """
    joined = Counter(net for slot in plan.segments() for net in plan.ends[slot])

    def outer(net):
        if net == plan.rail.upper():
            return net
        if net in ports:
            return ports[net].upper()
        return UNKNOWN if joined[net] > 1 else f"{instance}_{net}".upper()

    ends = {slot: tuple(sorted(map(outer, pair))) for slot, pair in plan.ends.items()}
    return dataclasses.replace(plan, ends=ends)


def tia_plans(design):
    """The TIA's rppd arrays: the op-amp's inside its instance, the fixed string, the trim."""
    inside = [placed(dataclasses.replace(plan, cell=tia.CELL), tia.OPAMP_INSTANCE,
                     tia.OPAMP_NETS)
              for plan in opamp_plans(design.opamp)]
    text = "\n".join(tia.tia_lines(design))
    drawn = feedback.plans(design)
    return inside + [_drawn(text, tia.CELL, drawn["tia_fixed"], "XRF"),
                     _drawn(text, tia.CELL, drawn["tia_trim"], "XRG")]


def _owner(resistor, plans):
    """The array a resistor belongs to: the one that draws its ends, else one that shares a
    named end with it, else for a dummy the nearest in size.

    Two arrays in series share a net, so the ends as a pair come first.
    """
    for plan in plans:
        if resistor.ends in {tuple(sorted(plan.ends[slot])) for slot in plan.segments()}:
            return plan
    for plan in plans:
        joined = {net.upper() for slot in plan.segments() for net in plan.ends[slot]}
        if set(resistor.ends) & joined - {UNKNOWN}:
            return plan
    return min(plans, key=lambda plan: abs(resistor.w - plan.w) + abs(resistor.l - plan.l))


def compare_block(cell, plans, resistors):
    """Each array of a block against the resistors that belong to it, in one report."""
    owned = {id(plan): [] for plan in plans}
    for resistor in resistors:
        owned[id(_owner(resistor, plans))].append(resistor)
    report = Report(cell, len(resistors))
    worst = []
    for plan in plans:
        part = compare(plan, owned[id(plan)])
        report.failures.extend(part.failures)
        if part.worst is not None:
            worst.append(part.worst)
    report.worst = max(worst, key=lambda item: abs(item.percent), default=None)
    return report


def masked(resistors, plans):
    """Resistors with every end that no array names taken as unknown."""
    named = {net for plan in plans for pair in plan.ends.values() for net in pair} - {UNKNOWN}
    return [dataclasses.replace(resistor, ends=tuple(sorted(net if net in named else UNKNOWN
                                                             for net in resistor.ends)))
            for resistor in resistors]


def check(design, netlist):
    """Report for the cell named by the netlist file (build/extracted/CELL.spice)."""
    path = Path(netlist)
    cell = path.stem
    if type(design) not in checks.BLOCKS:
        return compare(primitives.plan(design, cell), read_netlist(path, cell))
    owner, kind = checks.BLOCKS[type(design)]
    if cell != owner:
        raise RecordError(f"{path}: cell {cell} is checked against {kind}, which "
                          f"describes cell {owner} alone")
    if owner == opamp.CELL:
        return compare_block(owner, opamp_plans(design), read_netlist(path, cell))
    plans = tia_plans(design)
    return compare_block(owner, plans, masked(read_netlist(path, cell), plans))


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
