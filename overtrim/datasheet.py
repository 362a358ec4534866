# ============================================================================
# datasheet.py    block datasheets from signoff's row values
# ============================================================================

import argparse
import csv
import datetime
import math
import os
import re
import shlex
import sys
import tomllib
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from overtrim import opamp, tia
from overtrim.picture import PictureError, outline

COLUMNS = ("row", "where", "value", "unit", "netlist")
NUMBER  = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
WHERE   = re.compile(rf"^(?P<corner>\w+)(?: temp=(?P<temp>{NUMBER}))?(?: vdd=(?P<vdd>{NUMBER}))?"
                     r"(?: sample (?P<sample>\d+)|, (?P<statistic>.+))?$")
SIZES   = {"width_um": ("width", "um"), "height_um": ("height", "um"), "area_um2": ("area", "um2")}

# Datasheet column of each netlist that signoff names in its values
RUNS = {"schematic": "pre-layout", "layout": "post-layout"}

# The op-amp's trim section counts offsets in bins of BIN_UV
BIN_UV = 50

# Rows in these units shift in percent of the pre-layout value, every other
# row in its own unit, because dB and deg are already ratios or angles.
PERCENT = {"MHz", "V/us", "mA", "nV/rtHz"}

# Input common mode of each op-amp bench; loop_cm prints every figure once per end
OPAMP_MODES = {
    "loop":    ["VCM 1.2 V"],
    "loop_cm": ["VCM 0.2 V", "VCM VDD - 1.4 V"],
    "slew":    ["input 0.5 V to 1.5 V"],
    "supply":  ["VCM 1.2 V"],
    "cmrr":    ["VCM 1.2 V"],
    "psrr":    ["VCM 1.2 V"],
    "noise":   ["VCM 1.2 V"],
}

# Photocurrent of each TIA bench
TIA_MODES = {
    "tia_supply": ["Iph 0"],
    "tia_trim":   ["Iph 0 and 10 uA"],
    "tia_step":   ["Iph step 0 to 10 uA"],
}

OPAMP_PINS = {
    "VDD":   ("power",  "supply, 3.0 V to 3.6 V"),
    "VSS":   ("power",  "ground"),
    "INP":   ("input",  "non-inverting input, 0.2 V to VDD - 1.4 V"),
    "INN":   ("input",  "inverting input, 0.2 V to VDD - 1.4 V"),
    "OUT":   ("output", "output, CL = 5 pF"),
    "IBIAS": ("input",  "bias reference, 10 uA drawn out of the pin"),
    "TRIM0": ("input",  "trim bit 0, 0 V or VDD; TRIM4 is the MSB"),
    "TRIM1": ("input",  "trim bit 1, 0 V or VDD; TRIM4 is the MSB"),
    "TRIM2": ("input",  "trim bit 2, 0 V or VDD; TRIM4 is the MSB"),
    "TRIM3": ("input",  "trim bit 3, 0 V or VDD; TRIM4 is the MSB"),
    "TRIM4": ("input",  "trim bit 4, 0 V or VDD; TRIM4 is the MSB"),
}

TIA_PINS = {
    "VDD":   ("power",  "supply, 3.0 V to 3.6 V"),
    "VSS":   ("power",  "ground, photodiode anode"),
    "IN":    ("input",  "photodiode cathode, virtual ground at VREF"),
    "VREF":  ("input",  "reference of IN, 0.5 V"),
    "OUT":   ("output", "VREF + Iph Zt"),
    "IBIAS": ("input",  "bias reference, 10 uA drawn out of the pin"),
    **{f"TRIM{bit}": ("input", f"offset trim bit {bit}, TRIM4 is the MSB") for bit in range(5)},
    **{f"GAIN{bit}": ("input", f"Zt trim bit {bit}, GAIN4 is the MSB") for bit in range(5)},
}
ROOT = Path(__file__).resolve().parents[1]


class DatasheetError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def _toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: not found") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not readable TOML ({error})") from None


def _parts(config):
    """A signoff configuration and its include, the include first."""
    data = _toml(config)
    return [_toml(ROOT / data["include"]), data] if "include" in data else [data]


def specification(config):
    """Rows, corners and bench names of a signoff configuration and its include."""
    config = Path(config)
    rows, corners, benches = [], {}, set()
    for part in _parts(config):
        rows += part.get("spec", [])
        corners.update({corner["name"]: corner for corner in part.get("corner", [])})
        benches |= {bench["name"] for bench in part.get("bench", [])}
    if not rows or not corners:
        raise DatasheetError(f"{config}: no [[spec]] rows or no [[corner]] in it or its include")
    return rows, corners, benches


def cell_of(config):
    """The one cell of a signoff configuration, which names its block."""
    names = [cell.get("name") for part in _parts(config) for cell in part.get("cell", [])]
    if len(names) != 1:
        raise DatasheetError(f"{config}: {len(names)} [[cell]] entries, the datasheet is of one cell")
    if names[0] not in BLOCKS:
        raise DatasheetError(f"{config}: cell '{names[0]}' has no datasheet, only "
                             f"{', '.join(BLOCKS)} have")
    return names[0]


def read_values(path, netlist="schematic"):
    """Values of each row in the order signoff wrote them: (where, value, unit)."""
    if netlist not in RUNS:
        raise DatasheetError(f"netlist '{netlist}' is none of {', '.join(RUNS)}")
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise DatasheetError(f"{path}: header {header}, expected {','.join(COLUMNS)}")
        values = defaultdict(list)
        for number, line in enumerate(reader, start=2):
            if len(line) != len(COLUMNS):
                raise DatasheetError(f"{path}:{number}: {len(line)} fields, expected {len(COLUMNS)}")
            row, where, value, unit, written = line
            if not row or not where:
                raise DatasheetError(f"{path}:{number}: empty row or where field")
            try:
                number_value = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value '{value}' is not a number") from None
            if not math.isfinite(number_value):
                raise DatasheetError(f"{path}:{number}: value '{value}' is not finite")
            if written != netlist:
                raise DatasheetError(f"{path}:{number}: netlist '{written}', the {RUNS[netlist]} "
                                     f"column takes {netlist} values only")
            values[row].append((where, number_value, unit))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


# ---------------------------------------------------------------------------
# Worst point
# ---------------------------------------------------------------------------
def place(where, corners, bench, index, modes):
    """Corner, temperature, supply and bench condition of a value."""
    match = WHERE.match(where)
    if not match or match["corner"] not in corners:
        raise DatasheetError(f"place '{where}' is not a corner of the specification")
    corner = corners[match["corner"]]
    temp = float(match["temp"]) if match["temp"] else corner["temp"]
    vdd = float(match["vdd"]) if match["vdd"] else corner["vdd"]
    modes = modes.get(bench)
    if modes is None:
        raise DatasheetError(f"bench '{bench}' has no condition in the datasheet")
    if index >= len(modes):
        raise DatasheetError(f"'{where}' of bench {bench}: value {index + 1}, "
                             f"but the bench prints {len(modes)} per point")
    words = [corner["name"], f"{temp:g} C", f"{vdd:.1f} V", modes[index]]
    if match["sample"]:
        words.append(f"sample {match['sample']}")
    if match["statistic"]:
        words.append(match["statistic"])
    return ", ".join(words)


def worst(row, values):
    """The index and value of a row's worst value: least for a min, greatest for a max,
    greatest magnitude without a limit."""
    if not values:
        raise DatasheetError(f"row {row['name']}: no values")
    numbers = [value for _, value, _ in values]
    if "min" in row and "max" not in row:
        pick = min(range(len(numbers)), key=numbers.__getitem__)
    elif "max" in row and "min" not in row:
        pick = max(range(len(numbers)), key=numbers.__getitem__)
    elif len(numbers) == 1:
        pick = 0
    elif "min" not in row:
        pick = max(range(len(numbers)), key=lambda index: abs(numbers[index]))
    else:
        raise DatasheetError(f"row {row['name']}: {len(numbers)} values and no single bound "
                             f"to pick the worst by")
    return pick, numbers[pick]


def status(row, value):
    if "min" not in row and "max" not in row:
        return "measured"
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    if row.get("stretch"):
        return "met (stretch)" if met else "not met (stretch)"
    return "met" if met else "not met"


def entry(row, values, corners, modes):
    """Datasheet line of one measured row."""
    bench = row["figure"].split(".")[0]
    units = {unit for _, _, unit in values}
    if units != {row.get("unit", "")} and row.get("unit"):
        raise DatasheetError(f"row {row['name']}: unit {sorted(units)} against {row['unit']}")
    pick, value = worst(row, values)
    where = values[pick][0]
    index = sum(1 for other, _, _ in values[:pick] if other == where)
    return {"value": value, "place": place(where, corners, bench, index, modes),
            "status": status(row, value), "count": len(values)}


# ---------------------------------------------------------------------------
# Both runs
# ---------------------------------------------------------------------------
def samples_run(command):
    """False when the signoff sim command left the sampled rows out (--samples 0)."""
    try:
        words = shlex.split(command)
    except ValueError as error:
        raise DatasheetError(f"command '{command}' is not readable ({error})") from None
    for index, word in enumerate(words):
        if word == "--samples":
            count = words[index + 1] if index + 1 < len(words) else ""
        elif word.startswith("--samples="):
            count = word.partition("=")[2]
        else:
            continue
        if not count.isdigit():
            raise DatasheetError(f"command '{command}': --samples '{count}' is not a count")
        return int(count) != 0
    return True


def size_of(row, benches):
    """The quantity of a size row (CELL.area_um2 and the like), or None for a bench row."""
    source, _, quantity = row["figure"].partition(".")
    return quantity if quantity in SIZES and source not in benches else None


def same_points(row, before, after):
    """Both runs of a row must have simulated the same points."""
    first, second = Counter(where for where, _, _ in before), Counter(where for where, _, _ in after)
    if first != second:
        only = sorted((first - second) | (second - first))
        raise DatasheetError(f"row {row['name']}: {sum(first.values())} pre-layout and "
                             f"{sum(second.values())} post-layout values, and the runs differ at "
                             f"'{only[0]}'")


def shift(row, before, after):
    """Post-layout less pre-layout worst value, in percent where the unit is in PERCENT."""
    difference = after - before
    if row.get("unit") in PERCENT and before != 0:
        return f"{100 * difference / abs(before):+.3g} %"

    # A row in % would read as a relative shift, so it shifts in percentage points.
    if row.get("unit") == "%":
        return f"{difference:+.3g} pp"
    return f"{difference:+.3g} {row.get('unit', '')}".rstrip()


def measure(rows, corners, benches, runs, block):
    """Each bench row with an entry per run that holds it, the rows left out with a reason,
    the size rows, and the rows of the block's section bench with their values per run.

    runs maps a netlist to its values and whether its command ran samples. A
    row whose bench is listed must be in every run, a sampled row in every
    run whose command ran samples. The op-amp's trim rows get no entry,
    because section 5 reads them whole.
    """
    for netlist, (values, _) in runs.items():
        unknown = sorted(set(values) - {row["name"] for row in rows})
        if unknown:
            raise DatasheetError(f"{RUNS[netlist]} values of rows not in the specification: "
                                 f"{', '.join(unknown)}")
    measured, missing, sizes, sections = [], [], [], []
    for row in rows:
        name, bench = row["name"], row["figure"].split(".")[0]
        if size_of(row, benches):
            sizes.append(row)
            continue
        if bench not in benches:
            held = [RUNS[netlist] for netlist, (values, _) in runs.items() if name in values]
            if held:
                raise DatasheetError(f"row {name}: {held[0]} values, but the configuration has no "
                                     f"bench {bench}")
            missing.append((row, f"no {bench} bench yet"))
            continue
        found = {}
        for netlist, (values, sampled) in runs.items():
            wanted = sampled or not row.get("samples")
            if name in values and not wanted:
                raise DatasheetError(f"row {name}: {RUNS[netlist]} values, but its command ran no samples")
            if name in values:
                found[netlist] = values[name]
            elif wanted:
                raise DatasheetError(f"row {name}: bench {bench} is listed but has no values "
                                     f"on the {netlist}")
        if not found:
            missing.append((row, "no samples were run"))
            continue
        if len(found) == 2:
            same_points(row, found["schematic"], found["layout"])
        if bench == block.section_bench:
            sections.append((row, found))
            if block.whole:
                continue
        measured.append((row, {netlist: entry(row, held, corners, block.modes)
                               for netlist, held in found.items()}))
    return measured, missing, sizes, sections


# ---------------------------------------------------------------------------
# Offset trim
# ---------------------------------------------------------------------------
# Figure, statistic and unit of each row that the trim section reads
TRIM_ROWS = {
    "low":         ("trim.range_low_uv",    None,    "uV"),
    "high":        ("trim.range_high_uv",   None,    "uV"),
    "step":        ("trim.step_uv",         None,    "uV"),
    "msb":         ("trim.msb_step",        None,    "step"),
    "raw":         ("trim.vos_raw_uv",      "sigma", "uV"),
    "trimmed":     ("trim.vos_trimmed_uv",  None,    "uV"),
    "ends":        ("trim.vos_ends_uv",     None,    "uV"),
    "within":      ("trim.vos_within",      "mean",  ""),
    "within_ends": ("trim.vos_within_ends", "mean",  ""),
}
STATISTIC = re.compile(r"^(?P<kind>\w+) of (?P<count>\d+) samples$")


def trim_rows(rows):
    """The one row of each figure that the trim section reads."""
    found = {}
    for key, (figure, statistic, unit) in TRIM_ROWS.items():
        held = [row for row in rows if row["figure"] == figure and row.get("statistic") == statistic]
        kind = f"{statistic} row" if statistic else "row of every sample"
        if len(held) != 1:
            raise DatasheetError(f"the trim section reads one {kind} of figure {figure}, "
                                 f"the specification has {len(held)}")
        if held[0].get("unit", "") != unit:
            raise DatasheetError(f"row {held[0]['name']}: unit '{held[0].get('unit', '')}', "
                                 f"the trim section reads {figure} in '{unit}'")
        found[key] = held[0]
    return found


def _trim_place(row, where, unit, corners):
    match = WHERE.match(where)
    if not match or match["corner"] not in corners or match["temp"] or match["vdd"]:
        raise DatasheetError(f"row {row['name']}: place '{where}' is not a corner of the specification "
                             f"at its own temperature and supply")
    if unit != row.get("unit", ""):
        raise DatasheetError(f"row {row['name']}: unit '{unit}' at '{where}', the row gives "
                             f"'{row.get('unit', '')}'")
    return match


def trim_samples(row, values, corners):
    """Values of a row of every sample, by corner and sample number."""
    found = {}
    for where, value, unit in values:
        match = _trim_place(row, where, unit, corners)
        if match["sample"] is None:
            raise DatasheetError(f"row {row['name']}: place '{where}' names no sample")
        samples = found.setdefault(match["corner"], {})
        if int(match["sample"]) in samples:
            raise DatasheetError(f"row {row['name']}: '{where}' twice")
        samples[int(match["sample"])] = value
    return found


def trim_statistic(row, values, corners):
    """Value and sample count of a statistic row, by corner."""
    found = {}
    for where, value, unit in values:
        match = _trim_place(row, where, unit, corners)
        statistic = STATISTIC.match(match["statistic"] or "")
        if not statistic or statistic["kind"] != row["statistic"]:
            raise DatasheetError(f"row {row['name']}: place '{where}' is not a {row['statistic']} "
                                 f"over samples")
        if match["corner"] in found:
            raise DatasheetError(f"row {row['name']}: two values at {match['corner']}")
        found[match["corner"]] = (value, int(statistic["count"]))
    return found


def trim_limit(rows, corners, names):
    """vos_limit of the trim corners in uV, one for all, and the same as the rows' max."""
    limits = set()
    for name in names:
        value = corners[name].get("params", {}).get("vos_limit")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise DatasheetError(f"corner {name}: vos_limit '{value}' is not a limit in V")
        limits.add(round(value * 1e6, 6))
    if len(limits) != 1:
        raise DatasheetError(f"corners {', '.join(names)}: vos_limit differs ({sorted(limits)} uV)")
    limit = limits.pop()
    for row in rows:
        if "max" in row and abs(row["max"] - limit) > 1e-6:
            raise DatasheetError(f"row {row['name']}: max {row['max']:g} uV against vos_limit {limit:g} uV")
    return limit


def bins(limit):
    """Upper edge of each bin of BIN_UV up to the limit, the last one no wider."""
    edges = [BIN_UV * index for index in range(1, math.ceil(limit / BIN_UV))]
    return edges + [limit]


def histogram(row, values, edges):
    """Count of values in each bin, upper edge included, and one count beyond the last."""
    counts = [0] * (len(edges) + 1)
    for value in values:
        if value < 0:
            raise DatasheetError(f"row {row['name']}: magnitude {value:g} below zero")
        counts[next((index for index, edge in enumerate(edges) if value <= edge), len(edges))] += 1
    return counts


def _spread(values):
    return min(values), max(values)


def trim_figures(rows, corners, trims):
    """Every figure of the trim section, from the post-layout run when it holds them."""
    used = trim_rows(rows)
    held = {row["name"]: found for row, found in trims}
    netlist = "layout" if any("layout" in found for found in held.values()) else "schematic"
    values = {}
    for key, row in used.items():
        if netlist not in held.get(row["name"], {}):
            raise DatasheetError(f"row {row['name']}: no {RUNS[netlist]} values, which the trim "
                                 f"section reads")
        values[key] = held[row["name"]][netlist]

    samples = {key: trim_samples(used[key], values[key], corners)
               for key in ("low", "high", "step", "msb", "trimmed", "ends")}
    statistics = {key: trim_statistic(used[key], values[key], corners)
                  for key in ("raw", "within", "within_ends")}

    # one set of samples at each corner
    names = [name for name in corners if name in samples["trimmed"]]
    drawn = {name: set(samples["trimmed"][name]) for name in names}
    for key in ("low", "high", "step", "ends"):
        if {name: set(found) for name, found in samples[key].items()} != drawn:
            raise DatasheetError(f"rows {used['trimmed']['name']} and {used[key]['name']}: "
                                 f"the corners or samples differ")
    sizes = {name: len(found) for name, found in drawn.items()}
    for key in ("within", "within_ends"):
        counts = {name: count for name, (_, count) in statistics[key].items()}
        if counts != sizes:
            raise DatasheetError(f"row {used[key]['name']}: {counts} samples, but row "
                                 f"{used['trimmed']['name']} has {sizes}")

    limit = trim_limit([used["trimmed"], used["ends"]], corners, names)
    edges = bins(limit)
    ranges = {}
    for name in names:
        low, high = samples["low"][name], samples["high"][name]
        ranges[name] = {"low": _spread(low.values()), "high": _spread(high.values()),
                        "step": _spread(samples["step"][name].values()),
                        "inside": sum(1 for number in low if low[number] < 0 < high[number]),
                        "count": len(low)}
    monotonic = {}
    for name in (name for name in corners if name in samples["msb"]):
        steps = list(samples["msb"][name].values())
        monotonic[name] = {"above": sum(1 for step in steps if step > 0), "count": len(steps),
                           "spread": _spread(steps)}
    return {
        "netlist":   netlist,
        "rows":      used,
        "corners":   names,
        "limit":     limit,
        "edges":     edges,
        "range":     ranges,
        "monotonic": monotonic,
        "raw":       {name: statistics["raw"][name] for name in corners if name in statistics["raw"]},
        "histogram": {key: {name: histogram(used[key], samples[key][name].values(), edges) for name in names}
                      for key in ("trimmed", "ends")},
        "greatest":  {key: {name: max(samples[key][name].values()) for name in names}
                      for key in ("trimmed", "ends")},
        "yield":     {key: {name: statistics[key][name][0] for name in names}
                      for key in ("within", "within_ends")},
    }


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
def layout_lines(layout, sizes):
    """Outline table of the layout, with the size rows judged on it."""
    cells = {row["figure"].partition(".")[0] for row in sizes}
    if cells - {layout["cell"]}:
        raise DatasheetError(f"layout top cell {layout['cell']}, but size rows are about "
                             f"{', '.join(sorted(cells))}")
    judged = {row["figure"].partition(".")[2]: row for row in sizes}
    lines = [("lower left", f"{layout['left']:.3f}, {layout['bottom']:.3f}", "um", "", "", "", "")]
    for quantity, (word, unit) in SIZES.items():
        value = layout[word]
        text = f"{value:.2f}" if unit == "um2" else f"{value:.3f}"
        row = judged.get(quantity)
        if row:
            lines.append((word, text, unit, row["name"], _limit(row, "min"), _limit(row, "max"),
                          status(row, value)))
        else:
            lines.append((word, text, unit, "", "", "", ""))
    return lines


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
def _number(value):
    return f"{value:.4g}"


def _limit(row, key):
    return f"{row[key]:g}" if key in row else ""


def _table(header, lines, widths):
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        cells = [str(cell) for cell in line]
        for cell, width in zip(cells, widths):
            if len(cell) > width:
                raise DatasheetError(f"table cell '{cell}' is wider than {width}")
        text.append("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def _pins(block):
    """The cell's ports in netlist order, each with its datasheet words."""
    ports = block.module.PORTS
    if set(block.pins) != set(ports):
        raise DatasheetError(f"the datasheet describes pins {sorted(block.pins)}, "
                             f"the cell has {sorted(ports)}")
    return [(name, *block.pins[name]) for name in ports]


def _point(found):
    if found is None:
        return ""
    return found["place"] if found["count"] == 1 else f"{found['place']} (of {found['count']})"


def _wrap(text, width=76):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


def _series(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def _spread_text(pair):
    return f"{_number(pair[0])} to {_number(pair[1])}"


def _heading(text):
    return [text, "-" * len(text), ""]


def trim_section(number, figures, extracted):
    """Section lines of the offset trim, extracted telling whether a post-layout run was given."""
    names, rows, limit = figures["corners"], figures["rows"], figures["limit"]
    widths = (20, 5) + (16,) * len(names)
    out = [f"{number}. Offset trim", "=" * len(f"{number}. Offset trim"), ""]
    if figures["netlist"] == "layout":
        source = "The figures of this section are from the post-layout run, on the extracted netlist."
    elif extracted:
        source = ("The figures of this section are from the pre-layout run, on the schematic, because "
                  "the post-layout run left its samples out.")
    else:
        source = ("The figures of this section are from the pre-layout run, on the schematic, because "
                  "the layout is not extracted yet.")
    out += _wrap("TRIM0 to TRIM4 set a 5-bit offset-binary code with TRIM4 as the MSB, and code 16 is "
                 "the zero of the trim DAC. A higher code moves OUT up. The trim bench drives the "
                 "op-amp as a follower at VCM 1.2 V and trims each mismatch sample once at 27 C and "
                 "3.3 V by successive approximation, reading OUT alone. The code is then held, and "
                 "the offset is read at the corner and at -40 C and 125 C with 3.0 V and 3.6 V of the "
                 f"corner's process. {source}") + [""]

    # range and step
    out += _heading(f"{number}.1 Range and step")
    out += _wrap("The offsets at codes 0 and 31 and the mean step, which is the change from code 0 to "
                 "code 31 over 31, are read at 27 C and 3.3 V of each corner's process. The table "
                 "below gives the least and the greatest of each over the samples, and the number of "
                 "samples whose offset lies below zero at code 0 and above zero at code 31, so that "
                 "the search can reach zero.") + [""]
    ranges = figures["range"]
    lines = [("offset at code 0", "uV", *(_spread_text(ranges[name]["low"]) for name in names)),
             ("offset at code 31", "uV", *(_spread_text(ranges[name]["high"]) for name in names)),
             ("mean step", "uV", *(_spread_text(ranges[name]["step"]) for name in names)),
             ("zero within range", "", *(f"{ranges[name]['inside']} of {ranges[name]['count']}"
                                         for name in names))]
    out += [_table(("figure", "unit", *names), lines, widths), ""]

    # monotonicity
    monotonic = figures["monotonic"]
    out += _heading(f"{number}.2 Monotonicity")
    out += _wrap("Every bit changes from code 15 to code 16, so a binary DAC is least likely to be "
                 f"monotonic there. The table below gives that step (row {rows['msb']['name']}) in "
                 "units of the sample's own mean step, with the number of samples in which it is "
                 "above zero.") + [""]
    lines = [(name, f"{found['above']} of {found['count']}", _number(found["spread"][0]),
              _number(found["spread"][1])) for name, found in monotonic.items()]
    out += [_table(("corner", "above zero", "least", "greatest"), lines, (7, 10, 8, 8)), ""]
    below = sum(found["count"] - found["above"] for found in monotonic.values())
    if below:
        out += _wrap(f"The step is zero or below in {below} of "
                     f"{sum(found['count'] for found in monotonic.values())} samples, where the "
                     "DAC is not monotonic.") + [""]
    else:
        out += ["The step is above zero in every sample.", ""]

    # offset after trim
    labels = [f"{lower:g} to {upper:g}" for lower, upper in zip([0] + figures["edges"], figures["edges"])]
    labels.append(f"above {limit:g}")

    def counts(key):
        found = figures["histogram"][key]
        lines = [(label, *(found[name][index] for name in names)) for index, label in enumerate(labels)]
        greatest = figures["greatest"][key]
        lines.append(("greatest", *(_number(greatest[name]) for name in names)))
        return [_table(("magnitude, uV", *names), lines, (20,) + (8,) * len(names)), ""]

    # A value just past the limit rounds to it, so the samples beyond are counted instead.
    def judged(key):
        row = rows[key]
        if "max" not in row:
            return ""
        verdict = status(row, max(figures["greatest"][key].values()))
        beyond = sum(found[-1] for found in figures["histogram"][key].values())
        count = sum(figures["range"][name]["count"] for name in names)
        words = f" in {beyond} of {count} samples" if beyond else ""
        return f" Row {row['name']} allows {row['max']:g} uV in every sample and is {verdict}{words}."

    out += _heading(f"{number}.3 Offset after trim")
    sigma = _series(f"{_number(value)} uV over {count} samples at {name}"
                    for name, (value, count) in figures["raw"].items())
    out += _wrap(f"Before trim, the offset has a standard deviation of {sigma}. The table below "
                 "counts the samples of each corner by the magnitude of the offset after trim at the "
                 f"corner itself, in bins of {BIN_UV} uV up to vos_limit ({limit:g} uV) and one "
                 f"beyond it, each bin holding its upper edge.{judged('trimmed')}") + [""]
    out += counts("trimmed")

    out += _heading(f"{number}.4 Offset at the ends")
    out += _wrap("The table below counts the samples likewise by the largest magnitude of the offset "
                 "after trim over the four ends, -40 C and 125 C with 3.0 V and 3.6 V, with the code "
                 f"held from 27 C and 3.3 V.{judged('ends')}") + [""]
    out += counts("ends")

    # yield
    out += _heading(f"{number}.5 Yield")
    out += _wrap("The share of the samples within vos_limit, at the corner alone and at the corner "
                 "and the four ends together, is given below for each corner. Each row is judged "
                 "on its least share.") + [""]
    lines = []
    for key in ("within", "within_ends"):
        row, found = rows[key], figures["yield"][key]
        least = min(found.values())
        lines.append((row["name"], _limit(row, "min"), *(_number(found[name]) for name in names),
                      status(row, least)))
    out += [_table(("row", "min", *names, "status"), lines, (20, 5) + (8,) * len(names) + (17,)), ""]
    return out


# ---------------------------------------------------------------------------
# Transimpedance trim
# ---------------------------------------------------------------------------
GAIN_BENCH = "tia_trim"
GAIN_CODES = 32

# Figures of the trim bench that are no row, read back from each run's log
LOGGED  = ("code", "zt_kohm", "zt_error_pct", "trim_code")
PRINTED = re.compile(rf"^(?P<name>\w+) = (?P<value>{NUMBER})$")


def gain_rows(rows):
    """The error rows at the corners, the sampled error row or None, and the drift row."""
    figure = f"{GAIN_BENCH}.zt_error_pct"
    errors = [row for row in rows if row["figure"] == figure and not row.get("samples")]
    sampled = [row for row in rows if row["figure"] == figure and row.get("samples")]
    drifts = [row for row in rows if row["figure"] == f"{GAIN_BENCH}.zt_drift_pct"]
    if not errors or len(sampled) > 1 or len(drifts) != 1:
        raise DatasheetError(f"the trim section reads {figure} at the corners, at most one sampled "
                             f"row of it and one row of {GAIN_BENCH}.zt_drift_pct, the specification "
                             f"has {len(errors)}, {len(sampled)} and {len(drifts)}")
    return errors, (sampled[0] if sampled else None), drifts[0]


def read_log(folder, where, error):
    """Figures that the trim bench printed in the run of one point, whose zt_error_pct
    must be the value of values.csv, so that a log of an older run is never read."""
    log = Path(folder) / GAIN_BENCH / where.replace(" ", "_") / "run.log"
    if not log.is_file():
        raise DatasheetError(f"{log}: not found")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line.strip())
        if not match or match["name"] not in LOGGED:
            continue
        if match["name"] in found:
            raise DatasheetError(f"{log}: {match['name']} printed twice")
        found[match["name"]] = float(match["value"])
    absent = [name for name in LOGGED if name not in found]
    if absent:
        raise DatasheetError(f"{log}: no {', '.join(absent)} printed")
    for name in ("code", "trim_code"):
        code = found[name]
        if code != int(code) or not 0 <= code < GAIN_CODES:
            raise DatasheetError(f"{log}: {name} {code:g} is not a code of 0 to {GAIN_CODES - 1}")
        found[name] = int(code)
    if not math.isclose(found["zt_error_pct"], error, rel_tol=1e-6, abs_tol=1e-9):
        raise DatasheetError(f"{log}: zt_error_pct {found['zt_error_pct']:g} against {error:g} in "
                             f"values.csv, so the log is not of the same run")
    return found


def _by_corner(row, values, corners):
    found = {}
    for where, value, unit in values:
        match = _trim_place(row, where, unit, corners)
        if match["sample"] or match["statistic"]:
            raise DatasheetError(f"row {row['name']}: place '{where}' is not a corner")
        if match["corner"] in found:
            raise DatasheetError(f"row {row['name']}: two values at {match['corner']}")
        found[match["corner"]] = value
    return found


def gain_figures(rows, corners, sections, logs):
    """Code, Zt, error and drift at each corner, and the codes of the samples, from the
    post-layout run when it holds them."""
    held = {row["name"]: found for row, found in sections}
    netlist = "layout" if any("layout" in found for found in held.values()) else "schematic"
    if not logs or netlist not in logs:
        raise DatasheetError(f"the trim section reads the run logs of the {RUNS[netlist]} run, "
                             f"and no folder of them was given")
    errors, sampled, drift = gain_rows([row for row, _ in sections])

    def values(row):
        if netlist not in held[row["name"]]:
            raise DatasheetError(f"row {row['name']}: no {RUNS[netlist]} values, which the trim "
                                 f"section reads")
        return held[row["name"]][netlist]

    error = _by_corner(errors[0], values(errors[0]), corners)
    for other in errors[1:]:
        if _by_corner(other, values(other), corners) != error:
            raise DatasheetError(f"rows {errors[0]['name']} and {other['name']}: zt_error_pct differs")
    drifts = _by_corner(drift, values(drift), corners)
    if set(drifts) != set(error):
        raise DatasheetError(f"rows {errors[0]['name']} and {drift['name']}: the corners differ")

    names = [name for name in corners if name in error]
    points = {}
    for name in names:
        logged = read_log(logs[netlist], name, error[name])
        points[name] = {"code": logged["code"], "zt": logged["zt_kohm"], "error": error[name],
                        "trim_code": logged["trim_code"], "drift": drifts[name]}

    samples = {}
    if sampled:
        for name, found in trim_samples(sampled, values(sampled), corners).items():
            codes = [read_log(logs[netlist], f"{name} sample {number}", value)["code"]
                     for number, value in found.items()]
            greatest = max(sorted(found), key=found.get)
            samples[name] = {"count": len(found), "codes": _spread(codes),
                             "greatest": (found[greatest], greatest)}

    binding = [row for row in errors if not row.get("stretch")]
    return {"netlist": netlist, "corners": names, "points": points, "samples": samples,
            "rows": {"error": (binding or errors)[0], "drift": drift, "sampled": sampled}}


def gain_section(number, figures, extracted):
    """Section lines of the transimpedance trim."""
    names, points, rows = figures["corners"], figures["points"], figures["rows"]
    title = f"{number}. Transimpedance trim"
    out = [title, "=" * len(title), ""]
    # The error rows carry no samples, so a post-layout run always holds them.
    if figures["netlist"] == "layout":
        source = "The figures of this section are from the post-layout run, on the extracted netlist."
    else:
        source = ("The figures of this section are from the pre-layout run, on the schematic, because "
                  "the layout is not extracted yet.")
    out += _wrap("GAIN0 to GAIN4 set a 5-bit binary code with GAIN4 as the MSB. A set bit leaves its "
                 "trim segment in the feedback string, so a higher code gives a higher Zt. The trim "
                 "bench reads Zt as the change of OUT between 0 and 10 uA drawn out of IN, sets the "
                 "code by successive approximation from GAIN4 down and keeps the code of least error "
                 "among it and its two neighbours, at the corner's own temperature and supply. The "
                 "same search is made at 27 C and 3.3 V with the corner's process and passives, and "
                 "the drift is the change of Zt at the corner with that code held. "
                 f"{source}") + [""]

    out += _wrap(f"The table below gives the code and Zt at each corner, the error against 100 kOhm "
                 f"(row {rows['error']['name']}), the code trimmed at 27 C and 3.3 V and the drift "
                 f"(row {rows['drift']['name']}).") + [""]
    lines = [(name, points[name]["code"], f"{points[name]['zt']:.2f}", _number(points[name]["error"]),
              points[name]["trim_code"], _number(points[name]["drift"])) for name in names]
    out += [_table(("corner", "code", "Zt, kOhm", "error, %", "code at 27 C", "drift, %"), lines,
                   (7, 4, 8, 9, 12, 9)), ""]

    ends = [f"{name} ({points[name]['code']})" for name in names
            if min(points[name]["code"], GAIN_CODES - 1 - points[name]["code"]) <= 1]
    if ends:
        out += _wrap(f"Codes 0 and {GAIN_CODES - 1} end the range, and the code lies within one step "
                     f"of an end at {_series(ends)}.") + [""]

    for name, found in figures["samples"].items():
        value, sample = found["greatest"]
        codes = found["codes"]
        spread = f"is {codes[0]}" if codes[0] == codes[1] else f"runs from {codes[0]} to {codes[1]}"
        out += _wrap(f"Over the {found['count']} mismatch samples at {name} (row "
                     f"{rows['sampled']['name']}) the code {spread}, and the greatest error is "
                     f"{_number(value)} % in sample {sample}.") + [""]
    return out


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Block:
    title:         str
    description:   list
    module:        object
    pins:          dict
    modes:         dict
    span:          str
    conditions:    Callable
    section_bench: str
    whole:         bool
    figures:       Callable
    section:       Callable
    pointer:       str


LOOP_BENCHES = ("loop", "loop_cm")


def loop_conditions(rows):
    """Where the loop benches measure the gain, crossing and phase-margin rows, and
    what is not claimed, with the least gain that a gain row asks for."""
    gains = [row["min"] for row in rows
             if row["figure"] in {f"{bench}.gain_db" for bench in LOOP_BENCHES} and "min" in row]
    below = f"far below {_number(min(gains))} dB" if gains else "far below its row's limit"
    return _wrap(
        "The gain, crossing and phase-margin rows hold where the loop benches measure them: INP "
        "driven from an ideal source and OUT at 1.2 V, and at the common-mode ends INN at 0.2 V "
        "or VDD - 1.4 V with OUT held at VDD/2 by a level shift in the feedback path. They are "
        "not claimed at other output levels or from other sources. With OUT near VSS, as in a "
        "unity follower at the lowest input common mode, the second stage's M6 leaves "
        f"saturation and the DC gain is {below}. A resistance in series with INP lowers the "
        "phase margin.")


def opamp_conditions(rows, figures):
    lines = ["Every row holds at the corners below with CL = 5 pF, and rows marked at the",
             "ends also at -40 C and 125 C with 3.0 V and 3.6 V of each corner's process.",
             "Mismatch rows take 40 samples at tt"
             + (f", and the trim rows at {_series(figures['corners'])}." if figures else ".")]
    if any(row["figure"].split(".")[0] in LOOP_BENCHES for row in rows):
        lines += ["", *loop_conditions(rows)]
    return lines


def tia_conditions(rows, figures):
    sampled = sorted({row["samples"] for row in rows if row.get("samples")})
    counts = [f"{count} samples" for count in sampled]
    mismatch = f" Mismatch rows take {_series(counts)} at tt." if sampled else ""
    return _wrap("Every row holds at the corners below with the photodiode modelled as 10 pF from IN "
                 "to VSS, VREF at 0.5 V, 10 uA drawn out of IBIAS and the offset trim at code 16. Zt "
                 "is read as the change of OUT between 0 and 10 uA of test current drawn out of IN, "
                 "against a target of 100 kOhm. The step rows take a photocurrent step from 0 to "
                 "10 uA at the code that the same run's search finds." + mismatch)


BLOCKS = {
    "opamp": Block(
        title="opamp: two-stage Miller op-amp",
        description=[
            "The opamp cell is a PMOS-input two-stage Miller amplifier for IHP SG13G2",
            "3.3 V devices. A PMOS pair on an NMOS mirror load drives an NMOS",
            "common-source second stage, which is compensated by a cap_cmim Miller",
            "capacitor in series with an rppd nulling resistor. The tail and the",
            "second-stage source mirror a 10 uA reference. The cell is sized for a",
            "5 pF load, and its sizes are set in designs/opamp.toml."],
        module=opamp, pins=OPAMP_PINS, modes=OPAMP_MODES,
        span="corner, supply and temperature end, common-mode end and sample",
        conditions=opamp_conditions, section_bench="trim", whole=True,
        figures=lambda rows, corners, sections, logs: trim_figures(rows, corners, sections),
        section=trim_section,
        pointer="The rows of the trim bench are given in section 5 from the {run} run."),
    "tia": Block(
        title="tia: photodiode transimpedance amplifier",
        description=_wrap(
            "The tia cell is a transimpedance amplifier for a photodiode, built from the library's "
            "opamp cell, placed whole with its offset trim DAC, and the library's primitives. The "
            "op-amp holds IN at VREF, and the photocurrent drawn out of IN flows through an rppd "
            "feedback string from OUT, so OUT rises by Iph Zt. The string is a fixed part of about "
            "0.885 Zt in series with five binary-weighted trim segments next to IN, each shorted by "
            "an NMOS switch when its GAIN bit is clear. A cap_cmim feedback capacitor across the "
            "string sets the bandwidth and damps the step response. The sizes are set in "
            "designs/tia.toml."),
        module=tia, pins=TIA_PINS, modes=TIA_MODES,
        span="corner and sample",
        conditions=tia_conditions, section_bench=GAIN_BENCH, whole=False,
        figures=gain_figures, section=gain_section,
        pointer="The code and Zt at each corner are given in section 5 from the {run} run."),
}


def render(rows, corners, benches, values, command, date,
           extracted=None, extracted_command=None, layout=None, *, cell, logs=None):
    """The datasheet of a cell. logs maps a netlist to the folder of its runs, which
    the TIA's trim section reads."""
    if cell not in BLOCKS:
        raise DatasheetError(f"cell '{cell}' has no datasheet, only {', '.join(BLOCKS)} have")
    if layout is not None and layout["cell"] != cell:
        raise DatasheetError(f"layout top cell {layout['cell']}, but the configuration's cell is {cell}")
    block = BLOCKS[cell]
    runs = {"schematic": (values, samples_run(command))}
    if extracted is not None:
        if not extracted_command:
            raise DatasheetError("post-layout values without the command that wrote them")
        runs["layout"] = (extracted, samples_run(extracted_command))
    measured, missing, sizes, sections = measure(rows, corners, benches, runs, block)
    figures = block.figures(rows, corners, sections, logs) if sections else None
    if layout is None:
        missing += [(row, "no layout yet") for row in sizes]

    out = ["=" * 80, block.title, "=" * 80, "",
           ".. Generated by python3 -m overtrim.datasheet from signoff's values.",
           "   Edit the design or the generator, not this file.", ""]
    out += ["1. Description", "==============", "", *block.description, ""]
    out += ["2. Pins", "=======", "", "The pins of the cell are listed below.", "",
            _table(("pin", "type", "function"), _pins(block), (6, 7, 44)), ""]
    corner_lines = [(c["name"], c["process"], f"{c['vdd']:.1f} V", f"{c['temp']:g} C", c["res"], c["cap"])
                    for c in corners.values()]
    out += ["3. Conditions", "=============", "", *block.conditions(rows, figures), "",
            _table(("corner", "process", "VDD", "temp", "rppd", "cap_cmim"), corner_lines,
                   (7, 7, 5, 6, 5, 8)), ""]

    # Electrical characteristics
    out += ["4. Electrical characteristics", "=============================", ""]
    unbounded = (" A row without a limit gives its value of greatest magnitude as its worst."
                 if any("min" not in row and "max" not in row for row, _ in measured) else "")
    if extracted is None:
        words = ("The table below gives the worst value of each row on the schematic, before layout, "
                 f"over every {block.span} that the row names. The post-layout column is empty "
                 "until the layout is extracted. The point of each worst value is given in 4.1."
                 f"{unbounded} The values were written on {date} by the command below.")
        commands = [command]
    else:
        points = (" A row in % shifts by the difference of its two values in percentage points (pp)."
                  if any(row.get("unit") == "%" for row, _ in measured) else "")
        words = (f"The table below gives the worst value of each row over every {block.span} that "
                 "the row names, before layout on the schematic and after layout on the netlist "
                 "extracted from it. The shift is the post-layout worst value less the pre-layout "
                 "one, in percent of the pre-layout value where it is marked %, and in the unit of "
                 f"the row otherwise.{points} The two worst values may lie at different points, "
                 f"which are given in 4.1.{unbounded} The status is judged on the post-layout value "
                 f"where the row has one. The values were written on {date} by the commands below, "
                 "the first on the schematic.")
        commands = [command, extracted_command]
    out += _wrap(words) + ["", ".. code-block:: sh", ""] + [f"   {text}" for text in commands] + [""]
    lines = []
    for row, found in measured:
        before, after = found.get("schematic"), found.get("layout")
        judged = after or before
        lines.append((row["name"], _limit(row, "min"), _limit(row, "max"), row.get("unit", ""),
                      _number(before["value"]) if before else "",
                      _number(after["value"]) if after else "",
                      shift(row, before["value"], after["value"]) if before and after else "",
                      judged["status"]))
    out += [_table(("row", "min", "max", "unit", "pre-layout", "post-layout", "shift", "status"),
                   lines, (24, 5, 5, 7, 10, 11, 16, 17)), ""]
    if figures:
        out += _wrap(block.pointer.format(run=RUNS[figures["netlist"]])) + [""]
    if extracted is not None:
        for netlist, other in (("schematic", "layout"), ("layout", "schematic")):
            alone = [row["name"] for row, found in measured if set(found) == {netlist}]
            if alone:
                subject = f"rows {', '.join(alone)} carry" if len(alone) > 1 else f"row {alone[0]} carries"
                out += _wrap(f"The {RUNS[other]} run left its samples out, so the {subject} "
                             f"the {RUNS[netlist]} value alone.") + [""]

    out += ["4.1 Worst points", "----------------", "",
            "The point of each worst value is given below, with the number of points",
            "the row was simulated at.", ""]
    out += [_table(("row", "pre-layout worst point", "post-layout worst point"),
                   [(row["name"], _point(found.get("schematic")), _point(found.get("layout")))
                    for row, found in measured], (24, 62, 62)), ""]
    if missing:
        out += ["4.2 Rows not measured", "---------------------", "",
                "The rows below carry no figure, for the reason given.", ""]
        out += [_table(("row", "figure", "reason"),
                       [(row["name"], row["figure"], reason) for row, reason in missing],
                       (24, 22, 30)), ""]

    # Trim and layout
    number = 5
    if figures:
        out += block.section(number, figures, extracted is not None)
        number += 1
    if layout is not None:
        out += [f"{number}. Layout", "=" * len(f"{number}. Layout"), ""]
        out += _wrap(f"The layout of the {layout['cell']} cell is shown below, drawn by KLayout with "
                     f"the kit's layer properties from {layout['gds']}.") + [""]
        out += [f".. figure:: {layout['picture']}", f"   :alt: layout of the {layout['cell']} cell",
                "   :width: 100%", ""]
        judged = ", and the size rows of the specification are judged on it" if sizes else ""
        out += _wrap(f"The outline below is the bounding box of the top cell in the GDS{judged}.") + [""]
        header = ("figure", "value", "unit", "row", "min", "max", "status")
        widths = (10, 18, 4, 12, 5, 5, 17)
        lines = layout_lines(layout, sizes)
        if not sizes:
            header, widths, lines = header[:3], widths[:3], [line[:3] for line in lines]
        out += [_table(header, lines, widths), ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="block datasheet from signoff sim values")
    parser.add_argument("config")
    parser.add_argument("values", help="values.csv of the signoff sim run on the schematic")
    parser.add_argument("--command", required=True, help="the signoff sim command that wrote the values")
    parser.add_argument("--extracted", help="values.csv of the signoff sim run on the extracted layout")
    parser.add_argument("--extracted-command", help="the signoff sim command that wrote --extracted")
    parser.add_argument("--layout", help="GDS of the cell, for the outline")
    parser.add_argument("--picture", help="PNG of the layout written by overtrim.picture")
    parser.add_argument("--out", help="datasheet to write (default: doc/CELL.rst)")
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    args = parser.parse_args(argv)
    try:
        if bool(args.extracted) != bool(args.extracted_command):
            raise DatasheetError("--extracted and --extracted-command go together")
        if bool(args.layout) != bool(args.picture):
            raise DatasheetError("--layout and --picture go together")
        rows, corners, benches = specification(args.config)
        cell = cell_of(args.config)
        out = Path(args.out or f"doc/{cell}.rst")
        extracted = read_values(args.extracted, "layout") if args.extracted else None
        logs = {"schematic": Path(args.values).parent}
        if args.extracted:
            logs["layout"] = Path(args.extracted).parent
        layout = None
        if args.layout:
            if not Path(args.picture).is_file():
                raise DatasheetError(f"{args.picture}: not found")
            try:
                layout = outline(args.layout)
            except PictureError as error:
                raise DatasheetError(str(error)) from None
            layout |= {"gds": args.layout,
                       "picture": os.path.relpath(args.picture, out.parent)}
        text = render(rows, corners, benches, read_values(args.values), args.command, args.date,
                      extracted, args.extracted_command, layout, cell=cell, logs=logs)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
