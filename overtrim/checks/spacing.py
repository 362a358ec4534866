# ============================================================================
# spacing.py    space beside wide metal lines
# ============================================================================

import sys
from dataclasses import dataclass, field

import klayout.db as db

from overtrim import checks
from overtrim.layout.kit import LAYERS


# ---------------------------------------------------------------------------
# Rules, in um
# ---------------------------------------------------------------------------
# A line is wide only when wider than WIDTH, so a line of exactly WIDTH is
# not. A run counts only when longer than RUN, so a run of exactly RUN does
# not. A space passes at LIMIT or above. The kit's deck leaves TopMetal2
# under its inductor marker out of TM2.bR, and no such exception is made here.
@dataclass(frozen=True)
class Rule:
    name:  str
    layer: str
    limit: float
    width: float
    run:   float


RULES = [
    Rule("M1.e",   "Metal1",    0.22, 0.30,  1.0),
    Rule("M1.f",   "Metal1",    0.60, 10.0, 10.0),
    Rule("M2.e",   "Metal2",    0.24, 0.39,  1.0),
    Rule("M2.f",   "Metal2",    0.60, 10.0, 10.0),
    Rule("M3.e",   "Metal3",    0.24, 0.39,  1.0),
    Rule("M3.f",   "Metal3",    0.60, 10.0, 10.0),
    Rule("M4.e",   "Metal4",    0.24, 0.39,  1.0),
    Rule("M4.f",   "Metal4",    0.60, 10.0, 10.0),
    Rule("M5.e",   "Metal5",    0.24, 0.39,  1.0),
    Rule("M5.f",   "Metal5",    0.60, 10.0, 10.0),
    Rule("TM2.bR", "TopMetal2", 5.00,  5.0, 50.0),
]
CHECKED = list(dict.fromkeys(rule.layer for rule in RULES))

# Neighbours are looked for up to this far beyond each rule's limit, so a
# pass line can give the least margin and not only the absence of a fault.
WINDOW = 1.0


class InputError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def _point(point):
    return f"({point[0]:.3f}, {point[1]:.3f})"


def _edge(edge):
    return f"from {_point(edge[0])} to {_point(edge[1])} um"


@dataclass
class Pair:
    """A wide line's edge and the neighbour's edge it faces, with figures in um."""
    layer:     str
    rule:      str
    limit:     float
    space:     float
    run:       float
    margin:    float
    wide:      tuple
    neighbour: tuple

    def place(self):
        return f"between the wide edge {_edge(self.wide)} and the edge {_edge(self.neighbour)}"


@dataclass
class Result:
    cell:    str
    passed:  bool
    text:    str
    least:   Pair = None
    figures: dict = field(default_factory=dict)
    absent:  list = field(default_factory=list)

    def __str__(self):
        return f"{'pass' if self.passed else 'fail'} {self.cell}: {self.text}"


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def _read(path):
    return checks.read_top(path, InputError)


def _dbu(value, dbu, path):
    """A rule figure in whole database units; a grid that does not hold it is refused."""
    count = round(value / dbu)
    if abs(count * dbu - value) > dbu * 1e-6:
        raise InputError(f"{path}: database unit {dbu:g} um does not hold {value:g} um")
    return count


def metals(layout, top, path):
    """Merged flat shapes of each checked metal that is drawn, by layer name."""
    found = {}
    for name in CHECKED:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            found[name] = region
    if not found:
        numbers = ", ".join(f"{name} {'/'.join(map(str, LAYERS[name]))}" for name in CHECKED)
        raise InputError(f"{path}: no shapes on any checked metal ({numbers})")
    return found


# ---------------------------------------------------------------------------
# Wide lines and their neighbours
# ---------------------------------------------------------------------------

def wide_part(metal, width):
    """Parts of the merged metal wider than width (dbu, even).

    Sizing down by half the width leaves nothing of a line exactly that
    wide, so the line is not wide. Sizing back up can reach past an acute
    corner, so the result is clipped to the metal.
    """
    half = width // 2
    return metal.sized(-half).sized(half) & metal


def facing(metal, rule, dbu, path):
    """Count of wide parts, and pairs in the window as (space, run, wide edge, other edge) in dbu.

    Only the wide part's edges that lie on the metal's outline are measured,
    because the cut where a wide line narrows lies inside the metal and has
    no space beside it. Touching or overlapping shapes are one merged
    polygon, so they never show a space of zero. A notch is measured like a
    space when its walls face each other over more than the run, as the two
    arms of one line then run side by side.
    """
    width = _dbu(rule.width, dbu, path)
    if width % 2:
        raise InputError(f"{path}: database unit {dbu:g} um does not halve {rule.width:g} um")
    wide = wide_part(metal, width)
    if wide.is_empty():
        return 0, []

    window = _dbu(rule.limit + WINDOW, dbu, path)
    longer = _dbu(rule.run, dbu, path) + 1
    outline = wide.edges() & metal.edges()
    found = outline.separation_check(metal.edges(), window, False, db.Metrics.Projection,
                                     None, longer, None)

    # A pair of two wide edges comes back once from each side
    pairs, seen = [], set()
    for pair in found.each():
        first, second = pair.first, pair.second
        key = frozenset(((first.x1, first.y1, first.x2, first.y2),
                         (second.x1, second.y1, second.x2, second.y2)))
        if key in seen:
            continue
        seen.add(key)
        pairs.append((pair.distance(), first.length(), first, second))
    return wide.count(), pairs


def _ends(edge, dbu):
    return ((edge.x1 * dbu, edge.y1 * dbu), (edge.x2 * dbu, edge.y2 * dbu))


# ---------------------------------------------------------------------------
# One layout
# ---------------------------------------------------------------------------

def check_gds(path):
    """Least margin over every rule and layer of one GDS; InputError when it cannot be judged."""
    layout, top = _read(path)
    dbu = layout.dbu
    drawn = metals(layout, top, path)
    absent = [name for name in CHECKED if name not in drawn]

    figures, candidates = {}, []
    for order, rule in enumerate(RULES):
        if rule.layer not in drawn:
            continue
        limit = _dbu(rule.limit, dbu, path)
        count, pairs = facing(drawn[rule.layer], rule, dbu, path)
        margins = [space - limit for space, _, _, _ in pairs]
        figures[rule.name] = {"layer": rule.layer, "wide": count, "pairs": len(pairs),
                              "below": sum(margin < 0 for margin in margins),
                              "least": min(margins) * dbu if margins else None}
        for (space, run, wide, neighbour), margin in zip(pairs, margins):
            key = (margin, order, wide.x1, wide.y1, neighbour.x1, neighbour.y1)
            candidates.append((key, Pair(rule.layer, rule.name, rule.limit, space * dbu,
                                         run * dbu, margin * dbu, _ends(wide, dbu),
                                         _ends(neighbour, dbu))))

    cell = top.name
    not_drawn = f"; not drawn: {', '.join(absent)}" if absent else ""
    empty = [name for name, entry in figures.items() if not entry["pairs"]]

    if not candidates:
        layers = ", ".join(dict.fromkeys(entry["layer"] for entry in figures.values()))
        return Result(cell, True,
                      f"no wide line has a neighbour within its limit plus {WINDOW:.2f} um "
                      f"on {layers} ({', '.join(figures)}){not_drawn}",
                      None, figures, absent)

    least = min(candidates, key=lambda item: item[0])[1]
    total = sum(entry["pairs"] for entry in figures.values())
    below = {name: entry["below"] for name, entry in figures.items() if entry["below"]}
    none = f", none for {', '.join(empty)}" if empty else ""

    # A pass line leaves out the word "spacing", which marks a failure.
    if not below:
        return Result(cell, True,
                      f"least margin {least.margin:.3f} um on {least.layer} ({least.rule}, "
                      f"space {least.space:.3f} um, limit {least.limit:.3f} um, run "
                      f"{least.run:.3f} um) {least.place()}; {total} pairs within the limit "
                      f"plus {WINDOW:.2f} um{none}{not_drawn}",
                      least, figures, absent)

    counts = ", ".join(f"{name} {count}" for name, count in below.items())
    return Result(cell, False,
                  f"spacing {least.rule} on {least.layer} {least.space:.3f} um, limit "
                  f"{least.limit:.3f} um, margin {least.margin:.3f} um, run {least.run:.3f} um, "
                  f"{least.place()}; {sum(below.values())} of {total} pairs below their limit "
                  f"({counts}){not_drawn}",
                  least, figures, absent)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _one(path):
    result = check_gds(path)
    return result.passed, [str(result)]


def main(argv=None):
    return checks.main_layouts(argv, "overtrim.checks.spacing",
                               "Space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).",
                               _one, InputError)


if __name__ == "__main__":
    sys.exit(main())
