# ============================================================================
# datasheet.py    op-amp datasheet from signoff's row values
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
from pathlib import Path

from overtrim import opamp
from overtrim.picture import PictureError, outline

COLUMNS = ("row", "where", "value", "unit", "netlist")
NUMBER  = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
WHERE   = re.compile(rf"^(?P<corner>\w+)(?: temp=(?P<temp>{NUMBER}))?(?: vdd=(?P<vdd>{NUMBER}))?"
                     r"(?: sample (?P<sample>\d+)|, (?P<statistic>.+))?$")
SIZES   = {"width_um": ("width", "um"), "height_um": ("height", "um"), "area_um2": ("area", "um2")}

# Datasheet column of each netlist that signoff names in its values
RUNS = {"schematic": "pre-layout", "layout": "post-layout"}

# Rows in these units shift in percent of the pre-layout value, every other
# row in its own unit, because dB and deg are already ratios or angles.
PERCENT = {"MHz", "V/us", "mA", "nV/rtHz"}

# Input common mode of each bench; loop_cm prints every figure once per end
COMMON_MODE = {
    "loop":    ["VCM 1.2 V"],
    "loop_cm": ["VCM 0.2 V", "VCM VDD - 1.4 V"],
    "slew":    ["input 0.5 V to 1.5 V"],
    "supply":  ["VCM 1.2 V"],
    "cmrr":    ["VCM 1.2 V"],
    "psrr":    ["VCM 1.2 V"],
    "noise":   ["VCM 1.2 V"],
}

PINS = {
    "VDD":   ("power",  "supply, 3.0 V to 3.6 V"),
    "VSS":   ("power",  "ground"),
    "INP":   ("input",  "non-inverting input, 0.2 V to VDD - 1.4 V"),
    "INN":   ("input",  "inverting input, 0.2 V to VDD - 1.4 V"),
    "OUT":   ("output", "output, CL = 5 pF"),
    "IBIAS": ("input",  "bias reference, 10 uA drawn out of the pin"),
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


def specification(config):
    """Rows, corners and bench names of a signoff configuration and its include."""
    config = Path(config)
    data = _toml(config)
    parts = [data]
    if "include" in data:
        parts.insert(0, _toml(ROOT / data["include"]))
    rows, corners, benches = [], {}, set()
    for part in parts:
        rows += part.get("spec", [])
        corners.update({corner["name"]: corner for corner in part.get("corner", [])})
        benches |= {bench["name"] for bench in part.get("bench", [])}
    if not rows or not corners:
        raise DatasheetError(f"{config}: no [[spec]] rows or no [[corner]] in it or its include")
    return rows, corners, benches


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
def place(where, corners, bench, index):
    """Corner, temperature, supply and common mode of a value."""
    match = WHERE.match(where)
    if not match or match["corner"] not in corners:
        raise DatasheetError(f"place '{where}' is not a corner of the specification")
    corner = corners[match["corner"]]
    temp = float(match["temp"]) if match["temp"] else corner["temp"]
    vdd = float(match["vdd"]) if match["vdd"] else corner["vdd"]
    modes = COMMON_MODE.get(bench)
    if modes is None:
        raise DatasheetError(f"bench '{bench}' has no common mode in the datasheet")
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
    """The index and value of a row's worst value: least for a min, greatest for a max."""
    if not values:
        raise DatasheetError(f"row {row['name']}: no values")
    numbers = [value for _, value, _ in values]
    if "min" in row and "max" not in row:
        pick = min(range(len(numbers)), key=numbers.__getitem__)
    elif "max" in row and "min" not in row:
        pick = max(range(len(numbers)), key=numbers.__getitem__)
    elif len(numbers) == 1:
        pick = 0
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


def entry(row, values, corners):
    """Datasheet line of one measured row."""
    bench = row["figure"].split(".")[0]
    units = {unit for _, _, unit in values}
    if units != {row.get("unit", "")} and row.get("unit"):
        raise DatasheetError(f"row {row['name']}: unit {sorted(units)} against {row['unit']}")
    pick, value = worst(row, values)
    where = values[pick][0]
    index = sum(1 for other, _, _ in values[:pick] if other == where)
    return {"value": value, "place": place(where, corners, bench, index),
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
    return f"{difference:+.3g} {row.get('unit', '')}".rstrip()


def measure(rows, corners, benches, runs):
    """Each bench row with an entry per run that holds it, and the rows left out with a reason.

    runs maps a netlist to its values and whether its command ran samples. A
    row whose bench is listed must be in every run, a sampled row in every
    run whose command ran samples.
    """
    for netlist, (values, _) in runs.items():
        unknown = sorted(set(values) - {row["name"] for row in rows})
        if unknown:
            raise DatasheetError(f"{RUNS[netlist]} values of rows not in the specification: "
                                 f"{', '.join(unknown)}")
    measured, missing, sizes = [], [], []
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
        measured.append((row, {netlist: entry(row, held, corners) for netlist, held in found.items()}))
    return measured, missing, sizes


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


def _pins():
    """The cell's ports in netlist order, each with its datasheet words."""
    if set(PINS) != set(opamp.PORTS):
        raise DatasheetError(f"the datasheet describes pins {sorted(PINS)}, "
                             f"the cell has {sorted(opamp.PORTS)}")
    return [(name, *PINS[name]) for name in opamp.PORTS]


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


def render(rows, corners, benches, values, command, date,
           extracted=None, extracted_command=None, layout=None):
    runs = {"schematic": (values, samples_run(command))}
    if extracted is not None:
        if not extracted_command:
            raise DatasheetError("post-layout values without the command that wrote them")
        runs["layout"] = (extracted, samples_run(extracted_command))
    measured, missing, sizes = measure(rows, corners, benches, runs)
    if layout is None:
        missing += [(row, "no layout yet") for row in sizes]

    title = "opamp: two-stage Miller op-amp"
    out = ["=" * 80, title, "=" * 80, "",
           ".. Generated by python3 -m overtrim.datasheet from signoff's values.",
           "   Edit the design or the generator, not this file.", ""]
    out += ["1. Description", "==============", "",
            "The opamp cell is a PMOS-input two-stage Miller amplifier for IHP SG13G2",
            "3.3 V devices. A PMOS pair on an NMOS mirror load drives an NMOS",
            "common-source second stage, which is compensated by a cap_cmim Miller",
            "capacitor in series with an rppd nulling resistor. The tail and the",
            "second-stage source mirror a 10 uA reference. The cell is sized for a",
            "5 pF load, and its sizes are set in designs/opamp.toml.", ""]
    out += ["2. Pins", "=======", "", "The pins of the cell are listed below.", "",
            _table(("pin", "type", "function"), _pins(), (6, 7, 44)), ""]
    corner_lines = [(c["name"], c["process"], f"{c['vdd']:.1f} V", f"{c['temp']:g} C", c["res"], c["cap"])
                    for c in corners.values()]
    out += ["3. Conditions", "=============", "",
            "Every row holds at the corners below with CL = 5 pF, and rows marked at the",
            "ends also at -40 C and 125 C with 3.0 V and 3.6 V of each corner's process.",
            "Mismatch rows take 40 samples at tt.", "",
            _table(("corner", "process", "VDD", "temp", "rppd", "cap_cmim"), corner_lines,
                   (7, 7, 5, 6, 5, 8)), ""]

    # Electrical characteristics
    out += ["4. Electrical characteristics", "=============================", ""]
    if extracted is None:
        words = ("The table below gives the worst value of each row on the schematic, before layout, "
                 "over every corner, supply and temperature end, common-mode end and sample that the "
                 "row names. The post-layout column is empty until the layout is extracted. The point "
                 "of each worst value is given in 4.1. The values were written on "
                 f"{date} by the command below.")
        commands = [command]
    else:
        words = ("The table below gives the worst value of each row over every corner, supply and "
                 "temperature end, common-mode end and sample that the row names, before layout on "
                 "the schematic and after layout on the netlist extracted from it. The shift is the "
                 "post-layout worst value less the pre-layout one, in percent of the pre-layout value "
                 "where it is marked %, and in the unit of the row otherwise. The two worst values "
                 "may lie at different points, which are given in 4.1. The status is judged on the "
                 "post-layout value where the row has one. The values were written on "
                 f"{date} by the commands below, the first on the schematic.")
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

    # Layout
    if layout is not None:
        out += ["5. Layout", "=========", ""]
        out += _wrap(f"The layout of the {layout['cell']} cell is shown below, drawn by KLayout with "
                     f"the kit's layer properties from {layout['gds']}.") + [""]
        out += [f".. figure:: {layout['picture']}", f"   :alt: layout of the {layout['cell']} cell",
                "   :width: 100%", ""]
        out += _wrap("The outline below is the bounding box of the top cell in the GDS, and the size "
                     "rows of the specification are judged on it.") + [""]
        out += [_table(("figure", "value", "unit", "row", "min", "max", "status"),
                       layout_lines(layout, sizes), (10, 18, 4, 12, 5, 5, 17)), ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="op-amp datasheet from signoff sim values")
    parser.add_argument("config")
    parser.add_argument("values", help="values.csv of the signoff sim run on the schematic")
    parser.add_argument("--command", required=True, help="the signoff sim command that wrote the values")
    parser.add_argument("--extracted", help="values.csv of the signoff sim run on the extracted layout")
    parser.add_argument("--extracted-command", help="the signoff sim command that wrote --extracted")
    parser.add_argument("--layout", help="GDS of the cell, for the outline")
    parser.add_argument("--picture", help="PNG of the layout written by overtrim.picture")
    parser.add_argument("--out", default="doc/opamp.rst")
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    args = parser.parse_args(argv)
    try:
        if bool(args.extracted) != bool(args.extracted_command):
            raise DatasheetError("--extracted and --extracted-command go together")
        if bool(args.layout) != bool(args.picture):
            raise DatasheetError("--layout and --picture go together")
        rows, corners, benches = specification(args.config)
        extracted = read_values(args.extracted, "layout") if args.extracted else None
        layout = None
        if args.layout:
            if not Path(args.picture).is_file():
                raise DatasheetError(f"{args.picture}: not found")
            try:
                layout = outline(args.layout)
            except PictureError as error:
                raise DatasheetError(str(error)) from None
            layout |= {"gds": args.layout,
                       "picture": os.path.relpath(args.picture, Path(args.out).parent)}
        text = render(rows, corners, benches, read_values(args.values), args.command, args.date,
                      extracted, args.extracted_command, layout)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
