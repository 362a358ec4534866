# ============================================================================
# test_datasheet.py    block datasheet generator
# ============================================================================

import csv
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from overtrim import datasheet
from overtrim.datasheet import DatasheetError

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = ROOT / "signoff" / "opamp.toml"
HEADER  = "row,where,value,unit,netlist\n"
CORNERS = {
    "tt": {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27,  "res": "typ", "cap": "typ"},
    "ss": {"name": "ss", "process": "ss", "vdd": 3.0, "temp": 125, "res": "wcs", "cap": "wcs"},
}
GAIN    = {"name": "dc_gain", "figure": "loop.gain_db", "min": 75, "unit": "dB"}
CURRENT = {"name": "supply_current", "figure": "supply.idd_ma", "max": 0.8, "unit": "mA"}
ENDS    = {"name": "pm_ends", "figure": "loop_cm.pm_deg", "min": 55, "unit": "deg"}
AREA    = {"name": "area", "figure": "opamp.area_um2", "max": 30000, "unit": "um2", "stretch": True}
OPAMP   = datasheet.BLOCKS["opamp"]
MODES   = OPAMP.modes


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


# ---------------------------------------------------------------------------
# Worst point
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_for_a_min_row_in_either_order(order):
    values = [("tt", 89.0, "dB"), ("ss", 80.0, "dB")]
    found = datasheet.entry(GAIN, [values[index] for index in order], CORNERS, MODES)
    assert found["value"] == 80.0
    assert found["place"] == "ss, 125 C, 3.0 V, VCM 1.2 V"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_greatest_for_a_max_row_in_either_order(order):
    values = [("tt", 0.59, "mA"), ("ss temp=-40 vdd=3.6", 0.61, "mA")]
    found = datasheet.entry(CURRENT, [values[index] for index in order], CORNERS, MODES)
    assert found["value"] == 0.61
    assert found["place"] == "ss, -40 C, 3.6 V, VCM 1.2 V"


@pytest.mark.parametrize("low, high, end", [(61.0, 70.0, "VCM 0.2 V"), (70.0, 61.0, "VCM VDD - 1.4 V")])
def test_common_mode_end_follows_print_order(low, high, end):
    values = [("tt", 72.0, "deg"), ("tt", 73.0, "deg"),
              ("ss temp=125 vdd=3.0", low, "deg"), ("ss temp=125 vdd=3.0", high, "deg")]
    found = datasheet.entry(ENDS, values, CORNERS, MODES)
    assert found["value"] == 61.0
    assert found["place"] == f"ss, 125 C, 3.0 V, {end}"


def test_sample_is_named():
    found = datasheet.entry(GAIN, [("tt sample 3", 88.0, "dB"), ("tt sample 7", 87.0, "dB")], CORNERS, MODES)
    assert found["place"] == "tt, 27 C, 3.3 V, VCM 1.2 V, sample 7"


@pytest.mark.parametrize("value, expected", [(74.99, "not met"), (75.0, "met"), (75.01, "met")])
def test_status_at_a_min(value, expected):
    assert datasheet.status(GAIN, value) == expected


@pytest.mark.parametrize("value, expected", [(0.8001, "not met"), (0.8, "met")])
def test_status_at_a_max(value, expected):
    assert datasheet.status(CURRENT, value) == expected


def test_stretch_status_says_so():
    assert datasheet.status(dict(GAIN, stretch=True), 74.0) == "not met (stretch)"


# ---------------------------------------------------------------------------
# Bad places and values
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("where, bench, index, message", [
    ("fs",                 "loop",    0, "not a corner"),
    ("tt temp=hot",        "loop",    0, "not a corner"),
    ("tt",                 "loop",    1, "prints 1 per point"),
    ("tt",                 "loop_cm", 2, "prints 2 per point"),
    ("tt",                 "trim",    0, "no condition"),
])
def test_bad_place_fails(where, bench, index, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.place(where, CORNERS, bench, index, MODES)


def test_unit_against_specification_fails():
    with pytest.raises(DatasheetError, match="unit"):
        datasheet.entry(GAIN, [("tt", 89.0, "V")], CORNERS, MODES)


def test_several_values_between_two_bounds_fail():
    row = {"name": "step", "figure": "loop.gain_db", "min": 0, "max": 3}
    with pytest.raises(DatasheetError, match="no single bound"):
        datasheet.worst(row, [("tt", 1.0, ""), ("ss", 2.0, "")])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_greatest_magnitude_without_a_bound_in_either_order(order):
    row = {"name": "drift", "figure": "loop.gain_db"}
    values = [("tt", 0.5, ""), ("ss", -0.9, ""), ("ss", 0.89, "")]
    assert datasheet.worst(row, [values[index] for index in order])[1] == -0.9


@pytest.mark.parametrize("lines, message", [
    (None,                                           "not found"),
    (["dc_gain,tt,89.2,dB"],                         "4 fields"),
    (["dc_gain,tt,high,dB,schematic"],               "not a number"),
    (["dc_gain,tt,nan,dB,schematic"],                "not finite"),
    (["dc_gain,tt,89.2,dB,layout"],                  "schematic values only"),
    ([],                                             "no values"),
])
def test_bad_values_file_fails(tmp_path, lines, message):
    path = tmp_path / "none.csv" if lines is None else values_file(tmp_path, lines)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ndc_gain,89\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)


# ---------------------------------------------------------------------------
# Whole datasheet
# ---------------------------------------------------------------------------
def test_listed_bench_without_values_fails(tmp_path):
    rows, corners, benches = datasheet.specification(CONFIG)
    values = datasheet.read_values(values_file(tmp_path, ["dc_gain,tt,89.2,dB,schematic"]))
    with pytest.raises(DatasheetError, match="bench loop is listed but has no values"):
        datasheet.render(rows, corners, benches, values, "signoff sim", "2026-12-25", cell="opamp")


def test_values_of_an_unknown_row_fail(tmp_path):
    values = datasheet.read_values(values_file(tmp_path, ["dc_gain,tt,89.2,dB,schematic",
                                                          "gain_typo,tt,89.2,dB,schematic"]))
    with pytest.raises(DatasheetError, match="gain_typo"):
        datasheet.render([GAIN], CORNERS, {"loop"}, values, "signoff sim", "2026-12-25", cell="opamp")


def test_rows_without_bench_are_listed_with_reason(tmp_path):
    trim = {"name": "trimmed_offset", "figure": "trim.vos_within", "min": 0.95}
    values = datasheet.read_values(values_file(tmp_path, ["dc_gain,ss,80.5,dB,schematic",
                                                          "dc_gain,tt,89.2,dB,schematic"]))
    text = datasheet.render([GAIN, trim], CORNERS, {"loop"}, values, "signoff sim X", "2026-12-25",
                            cell="opamp")
    assert "80.5" in text and "ss, 125 C, 3.0 V, VCM 1.2 V (of 2)" in text
    assert "no trim bench yet" in text
    assert "signoff sim X" in text and "2026-12-25" in text


def test_main_fails_on_garbled_config(tmp_path):
    config = tmp_path / "opamp.toml"
    config.write_text("include = [unclosed\n")
    values = values_file(tmp_path, ["dc_gain,tt,89.2,dB,schematic"])
    assert datasheet.main([str(config), str(values), "--command", "x",
                           "--out", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_committed_datasheet_says_it_is_generated():
    text = (ROOT / "doc" / "opamp.rst").read_text()
    assert "Generated by python3 -m overtrim.datasheet" in text
    assert "signoff sim signoff/opamp.toml" in text


def test_committed_datasheet_holds_its_generators_conditions():
    rows, _, _ = datasheet.specification(CONFIG)
    lines = datasheet.opamp_conditions(rows, {"corners": ["tt", "ss", "ff"]})
    text = (ROOT / "doc" / "opamp.rst").read_text()
    section = text.split("3. Conditions\n=============\n\n", 1)[1]
    assert section.startswith("\n".join(lines) + "\n\n")
    assert "OUT at 1.2 V" in section and "ideal source" in section


@pytest.mark.parametrize("rows, said", [([CURRENT], False), ([GAIN], True), ([CURRENT, ENDS], True)])
def test_loop_conditions_only_with_loop_rows(rows, said):
    text = " ".join(datasheet.opamp_conditions(rows, None))
    assert ("OUT at 1.2 V" in text) is said
    assert text.startswith("Every row holds at the corners below with CL = 5 pF")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_loop_conditions_name_the_least_gain_limit(order):
    rows = [GAIN, GAIN | {"name": "dc_gain_cm_ends", "figure": "loop_cm.gain_db", "min": 70}]
    text = " ".join(datasheet.loop_conditions([rows[index] for index in order]))
    assert "far below 70 dB" in text


def test_loop_conditions_without_a_gain_row():
    text = " ".join(datasheet.loop_conditions([ENDS]))
    assert "far below its row's limit" in text and "dB" not in text


@pytest.mark.parametrize("cell", ["opamp", "tia"])
def test_pins_follow_the_cell(monkeypatch, cell):
    block = datasheet.BLOCKS[cell]
    assert [line[0] for line in datasheet._pins(block)] == block.module.PORTS
    monkeypatch.setattr(block.module, "PORTS", block.module.PORTS + ["NOPIN"])
    with pytest.raises(DatasheetError, match="NOPIN"):
        datasheet._pins(block)


# ---------------------------------------------------------------------------
# Post-layout column
# ---------------------------------------------------------------------------
CASES     = ROOT / "tests" / "cases" / "datasheet"
SCHEMATIC = "signoff sim opamp.toml loop supply --schematic --out build/datasheet"
EXTRACTED = "signoff sim opamp.toml loop supply --samples 0 --out build/datasheet_extracted"
MC        = {"name": "dc_gain_mc", "figure": "loop.gain_db", "min": 75, "unit": "dB", "samples": 3}
SMALL     = [GAIN, CURRENT, MC]
BENCHES   = {"loop", "supply"}


def run(lines):
    """Values as read_values gives them, from 'row,where,value' lines."""
    values = {}
    for line in lines:
        row, where, value = line.split(",")
        unit = {"dc_gain": "dB", "supply_current": "mA", "dc_gain_mc": "dB"}[row]
        values.setdefault(row, []).append((where, float(value), unit))
    return values


BEFORE = ["dc_gain,tt,89.2", "dc_gain,ss,80.5", "supply_current,tt,0.59", "supply_current,ss,0.6",
          "dc_gain_mc,tt sample 1,89.1", "dc_gain_mc,tt sample 2,88.7"]
AFTER  = ["dc_gain,tt,88.9", "dc_gain,ss,80.2", "supply_current,tt,0.62", "supply_current,ss,0.61"]


def measured(before, after, before_command=SCHEMATIC, after_command=EXTRACTED):
    runs = {"schematic": (run(before), datasheet.samples_run(before_command)),
            "layout":    (run(after), datasheet.samples_run(after_command))}
    found, *_ = datasheet.measure(SMALL, CORNERS, BENCHES, runs, OPAMP)
    return {row["name"]: entries for row, entries in found}


@pytest.mark.parametrize("unit, before, after, expected", [
    ("MHz", 23.4,  21.06, "-10 %"),
    ("MHz", 21.06, 23.4,  "+11.1 %"),
    ("mA",  0.6,   0.62,  "+3.33 %"),
    ("dB",  80.5,  80.2,  "-0.3 dB"),
    ("dB",  80.2,  80.5,  "+0.3 dB"),
    ("deg", 61.9,  61.9,  "+0 deg"),
    ("MHz", 0.0,   0.5,   "+0.5 MHz"),
    ("",    0.97,  0.95,  "-0.02"),
])
def test_shift_in_percent_or_in_unit(unit, before, after, expected):
    assert datasheet.shift({"unit": unit}, before, after) == expected


@pytest.mark.parametrize("command, expected", [
    ("signoff sim c loop --samples 0",        False),
    ("signoff sim c loop --samples=0",        False),
    ("signoff sim c loop --samples 40",       True),
    ("signoff sim c loop --schematic",        True),
])
def test_samples_run_follows_the_command(command, expected):
    assert datasheet.samples_run(command) is expected


@pytest.mark.parametrize("command, message", [
    ("signoff sim c loop --samples",          "not a count"),
    ("signoff sim c loop --samples many",     "not a count"),
    ("signoff sim 'c loop",                   "not readable"),
])
def test_garbled_command_fails(command, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.samples_run(command)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_post_layout_worst_in_either_order(order):
    after = [AFTER[index] for index in order] + [AFTER[2 + index] for index in order]
    found = measured(BEFORE, after)
    assert found["dc_gain"]["layout"]["value"] == 80.2
    assert found["dc_gain"]["layout"]["place"] == "ss, 125 C, 3.0 V, VCM 1.2 V"
    assert found["supply_current"]["layout"]["value"] == 0.62
    assert found["supply_current"]["layout"]["place"] == "tt, 27 C, 3.3 V, VCM 1.2 V"
    assert found["supply_current"]["schematic"]["place"] == "ss, 125 C, 3.0 V, VCM 1.2 V"


def test_row_without_samples_in_one_run_keeps_the_other():
    found = measured(BEFORE, AFTER)
    assert set(found["dc_gain_mc"]) == {"schematic"}
    assert found["dc_gain_mc"]["schematic"]["value"] == 88.7
    reverse = measured(AFTER, BEFORE, EXTRACTED, SCHEMATIC)
    assert set(reverse["dc_gain_mc"]) == {"layout"}


@pytest.mark.parametrize("before, after, message", [
    (BEFORE,      AFTER[2:],                  "dc_gain: bench loop is listed but has no values on the layout"),
    (BEFORE[2:],  AFTER,                      "dc_gain: bench loop is listed but has no values on the schematic"),
    (BEFORE[:4],  AFTER,                      "dc_gain_mc: bench loop is listed but has no values on the schematic"),
    (BEFORE,      AFTER + ["dc_gain_mc,tt sample 1,89.0"], "post-layout values, but its command ran no samples"),
    (BEFORE,      AFTER[:1] + ["dc_gain,ff,80.2"] + AFTER[2:], "the runs differ at 'ff'"),
    (BEFORE,      AFTER + ["dc_gain,ss,80.1"], "2 pre-layout and 3 post-layout values"),
])
def test_runs_that_disagree_fail(before, after, message):
    with pytest.raises(DatasheetError, match=message):
        measured(before, after)


def test_post_layout_values_of_an_unknown_row_fail():
    runs = {"schematic": (run(BEFORE), True),
            "layout":    (run(AFTER) | {"gain_typo": [("tt", 1.0, "dB")]}, False)}
    with pytest.raises(DatasheetError, match="post-layout values of rows not in the specification: gain_typo"):
        datasheet.measure(SMALL, CORNERS, BENCHES, runs, OPAMP)


def test_values_of_a_row_without_bench_fail():
    trim = {"name": "trimmed_offset", "figure": "trim.vos_within", "min": 0.95}
    runs = {"schematic": (run(BEFORE) | {"trimmed_offset": [("tt", 1.0, "")]}, True)}
    with pytest.raises(DatasheetError, match="no bench trim"):
        datasheet.measure(SMALL + [trim], CORNERS, BENCHES, runs, OPAMP)


@pytest.mark.parametrize("after, expected", [("74.99", "not met"), ("75.0", "met")])
def test_status_is_judged_on_the_post_layout_value(tmp_path, after, expected):
    before = datasheet.read_values(values_file(tmp_path, ["dc_gain,tt,89.2,dB,schematic"]))
    (tmp_path / "after").mkdir()
    after = datasheet.read_values(values_file(tmp_path / "after", [f"dc_gain,tt,{after},dB,layout"]),
                                  "layout")
    text = datasheet.render([GAIN], CORNERS, {"loop"}, before, "signoff sim", "2026-12-25",
                            after, "signoff sim --out x", cell="opamp")
    line = next(line for line in text.splitlines() if line.startswith("dc_gain "))
    assert line.endswith(f"  {expected}")


def test_schematic_alone_leaves_post_layout_empty(tmp_path):
    values = datasheet.read_values(values_file(tmp_path, ["dc_gain,tt,89.2,dB,schematic"]))
    text = datasheet.render([GAIN, AREA], CORNERS, {"loop"}, values, "signoff sim", "2026-12-25",
                            cell="opamp")
    line = next(line for line in text.splitlines() if line.startswith("dc_gain "))
    assert line.split() == ["dc_gain", "75", "dB", "89.2", "met"]
    assert "empty until the layout is extracted" in " ".join(text.split())
    assert "no layout yet" in text and "5. Layout" not in text


def test_post_layout_values_without_command_fail(tmp_path):
    values = datasheet.read_values(values_file(tmp_path, ["dc_gain,tt,89.2,dB,schematic"]))
    with pytest.raises(DatasheetError, match="without the command"):
        datasheet.render([GAIN], CORNERS, {"loop"}, values, "signoff sim", "2026-12-25", values, "",
                         cell="opamp")


@pytest.mark.parametrize("lines, message", [
    (["dc_gain,tt,89.2,dB,schematic"],               "post-layout column takes layout values only"),
    (["dc_gain,tt,89.2,dB"],                         "4 fields"),
    (["dc_gain,,89.2,dB,layout"],                    "empty row or where"),
    (["dc_gain,tt,-inf,dB,layout"],                  "not finite"),
    ([],                                             "no values"),
])
def test_bad_post_layout_file_fails(tmp_path, lines, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(values_file(tmp_path, lines), "layout")


def test_unknown_netlist_kind_fails(tmp_path):
    with pytest.raises(DatasheetError, match="none of"):
        datasheet.read_values(values_file(tmp_path, ["dc_gain,tt,89.2,dB,layout"]), "configured")


# ---------------------------------------------------------------------------
# Layout section
# ---------------------------------------------------------------------------
def outline(width, height, cell="opamp"):
    return {"cell": cell, "left": 0.0, "bottom": 0.0, "right": width, "top": height,
            "width": width, "height": height, "area": width * height}


@pytest.mark.parametrize("width, expected", [(150.0, "met (stretch)"), (150.001, "not met (stretch)")])
def test_area_row_is_judged_on_the_outline(width, expected):
    lines = datasheet.layout_lines(outline(width, 200.0), [AREA])
    assert lines[-1][0] == "area" and lines[-1][3] == "area" and lines[-1][6] == expected


def test_layout_of_another_cell_fails():
    with pytest.raises(DatasheetError, match="top cell pair_p, but size rows are about opamp"):
        datasheet.layout_lines(outline(10.0, 10.0, "pair_p"), [AREA])


def gds(path, cells):
    layout = db.Layout()
    for name in cells:
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(-1000, -2000, 119000, 78000))
    layout.write(str(path))
    return path


def arguments(tmp_path, **changes):
    picture = tmp_path / "doc" / "opamp_layout.png"
    picture.parent.mkdir(exist_ok=True)
    picture.write_bytes(b"\x89PNG\r\n")
    given = {"--command": SCHEMATIC, "--extracted": str(CASES / "extracted.csv"),
             "--extracted-command": EXTRACTED, "--layout": str(gds(tmp_path / "opamp.gds", ["opamp"])),
             "--picture": str(picture), "--out": str(tmp_path / "doc" / "opamp.rst"),
             "--date": "2026-12-25"} | changes
    words = [str(CASES / "opamp.toml"), str(CASES / "schematic.csv")]
    for key, value in given.items():
        if value is not None:
            words += [key, value]
    return words


def test_case_pair_gives_both_columns(tmp_path):
    assert datasheet.main(arguments(tmp_path)) == 0
    text = (tmp_path / "doc" / "opamp.rst").read_text()
    lines = {}
    for line in text.splitlines():
        if line and not line.startswith("="):
            lines.setdefault(line.split()[0], line)
    assert lines["dc_gain"].split()[1:6] == ["75", "dB", "80.5", "80.2", "-0.3"]
    assert "-10 %" in lines["gbw"] and "21.06" in lines["gbw"]
    assert "+3.33 %" in lines["supply_current"]
    assert lines["dc_gain_mc"].split()[1:5] == ["75", "dB", "88.7", "met"]
    assert "row dc_gain_mc carries the pre-layout value alone" in " ".join(text.split())
    assert EXTRACTED in text and SCHEMATIC in text
    points = [line for line in text.splitlines() if line.startswith("supply_current ")][-1]
    assert points.split("  ")[0] == "supply_current"
    assert "ss, 125 C, 3.0 V, VCM 1.2 V (of 2)" in points and points.rstrip().endswith("tt, 27 C, 3.3 V, VCM 1.2 V (of 2)")
    assert ".. figure:: opamp_layout.png" in text
    assert "120.000" in lines["width"] and "80.000" in lines["height"]
    assert "9600.00" in lines["area"] and "met (stretch)" in lines["area"]
    assert "trimmed_offset" in lines and "no trim bench yet" in lines["trimmed_offset"]


@pytest.mark.parametrize("changes, message", [
    ({"--extracted": "none.csv"},                 "none.csv: not found"),
    ({"--extracted-command": None},               "go together"),
    ({"--picture": None},                         "go together"),
    ({"--picture": "none.png"},                   "none.png: not found"),
    ({"--extracted": str(CASES / "schematic.csv")}, "layout values only"),
])
def test_main_fails_on_bad_inputs(tmp_path, capsys, changes, message):
    assert datasheet.main(arguments(tmp_path, **changes)) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "doc" / "opamp.rst").exists()


@pytest.mark.parametrize("cells, message", [([], "no top cell"), (["opamp", "spare"], "2 top cells")])
def test_main_fails_on_a_gds_without_one_top_cell(tmp_path, capsys, cells, message):
    words = arguments(tmp_path)
    words[words.index("--layout") + 1] = str(gds(tmp_path / "other.gds", cells))
    assert datasheet.main(words) == 1
    assert message in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Offset trim
# ---------------------------------------------------------------------------
# The trim case has three samples at tt and ss. Each row's least and
# greatest lie at its first and last sample, so the case read backwards
# has them in the other order. The magnitudes sit on the bin edges 50 and
# 300 uV and just past the limit.

TRIM_CONFIG  = CASES / "trim.toml"
TRIM_VALUES  = CASES / "trim.csv"
TRIM_COMMAND = "signoff sim trim.toml loop trim --schematic --out build/datasheet"


def trim_values(tmp_path, change=None, netlist="schematic"):
    """The trim case's values, its lines changed first where change is given."""
    lines = TRIM_VALUES.read_text().splitlines()[1:]
    if change:
        lines = change(lines)
    if netlist != "schematic":
        lines = [line.replace(",schematic", f",{netlist}") for line in lines]
    tmp_path.mkdir(parents=True, exist_ok=True)
    return datasheet.read_values(values_file(tmp_path, lines), netlist)


def trim_figures(values, rows=None, corners=None):
    spec_rows, spec_corners, benches = datasheet.specification(TRIM_CONFIG)
    rows, corners = rows or spec_rows, corners or spec_corners
    _, _, _, trims = datasheet.measure(rows, corners, benches, {"schematic": (values, True)}, OPAMP)
    return datasheet.trim_figures(rows, corners, trims)


def replaced(old, new):
    def change(lines):
        assert lines.count(old) == 1, old
        return [new if line == old else line for line in lines]
    return change


def cells(text, label, section):
    """Cells of the line that starts with label, within the section of that title."""
    start = text.index(f"\n{section}\n")
    for line in text[start:].splitlines():
        found = re.split(r"\s{2,}", line.strip())
        if found[0] == label:
            return found
    raise AssertionError(f"{label} in {section}")


def test_trim_figures_of_the_case(tmp_path):
    found = trim_figures(trim_values(tmp_path))
    assert found["netlist"] == "schematic" and found["corners"] == ["tt", "ss"]
    assert found["limit"] == 300 and found["edges"] == [50, 100, 150, 200, 250, 300]
    assert found["range"] == {
        "tt": {"low": (-3900, -3100), "high": (3000, 3800), "step": (221, 224), "inside": 3, "count": 3},
        "ss": {"low": (-4200, 150), "high": (3500, 4100), "step": (243, 247.5), "inside": 2, "count": 3}}
    assert found["monotonic"] == {"tt": {"above": 2, "count": 3, "spread": (-0.2, 1.04)}}
    assert found["raw"] == {"tt": (1080.0, 3)}
    assert found["histogram"] == {"trimmed": {"tt": [2, 0, 1, 0, 0, 0, 0], "ss": [0, 1, 0, 0, 0, 1, 1]},
                                  "ends":    {"tt": [1, 0, 0, 1, 0, 0, 1], "ss": [0, 1, 0, 0, 0, 1, 1]}}
    assert found["greatest"] == {"trimmed": {"tt": 120, "ss": 300.5}, "ends": {"tt": 310, "ss": 310}}
    assert found["yield"]["within"] == {"tt": 1.0, "ss": pytest.approx(2 / 3)}
    assert found["yield"]["within_ends"] == {"tt": pytest.approx(2 / 3), "ss": pytest.approx(1 / 3)}


def test_trim_figures_in_either_order(tmp_path):
    forward = trim_figures(trim_values(tmp_path / "forward"))
    backward = trim_figures(trim_values(tmp_path / "backward", lambda lines: lines[::-1]))
    assert backward == forward


@pytest.mark.parametrize("limit, expected", [(300, [50, 100, 150, 200, 250, 300]),
                                             (320, [50, 100, 150, 200, 250, 300, 320]),
                                             (30,  [30])])
def test_bins_end_at_the_limit(limit, expected):
    assert datasheet.bins(limit) == expected


def test_histogram_holds_each_upper_edge():
    row = {"name": "trimmed_offset_value"}
    values = [0.0, 50.0, 50.001, 299.999, 300.0, 300.001]
    assert datasheet.histogram(row, values, datasheet.bins(300)) == [2, 1, 0, 0, 0, 2, 1]
    with pytest.raises(DatasheetError, match="below zero"):
        datasheet.histogram(row, [-0.001], datasheet.bins(300))


def test_trim_section_of_the_case(tmp_path):
    out = tmp_path / "opamp.rst"
    assert datasheet.main([str(TRIM_CONFIG), str(TRIM_VALUES), "--command", TRIM_COMMAND,
                           "--out", str(out), "--date", "2026-12-25"]) == 0
    text = out.read_text()
    flat = " ".join(text.split())
    assert "Mismatch rows take 40 samples at tt, and the trim rows at tt and ss." in flat
    assert "The rows of the trim bench are given in section 5 from the pre-layout run." in flat
    assert "from the pre-layout run, on the schematic, because the layout is not extracted yet" in flat
    assert not any(line.startswith("trimmed_offset ") for line in text[:text.index("5. Offset")].splitlines())

    assert cells(text, "offset at code 0", "5.1 Range and step") == ["offset at code 0", "uV",
                                                                     "-3900 to -3100", "-4200 to 150"]
    assert cells(text, "mean step", "5.1 Range and step")[2:] == ["221 to 224", "243 to 247.5"]
    assert cells(text, "zero within range", "5.1 Range and step")[1:] == ["3 of 3", "2 of 3"]
    assert cells(text, "tt", "5.2 Monotonicity") == ["tt", "2 of 3", "-0.2", "1.04"]
    assert "The step is zero or below in 1 of 3 samples, where the DAC is not monotonic." in flat

    assert "standard deviation of 1080 uV over 3 samples at tt." in flat
    assert cells(text, "0 to 50", "5.3 Offset after trim") == ["0 to 50", "2", "0"]
    assert cells(text, "250 to 300", "5.3 Offset after trim") == ["250 to 300", "0", "1"]
    assert cells(text, "above 300", "5.3 Offset after trim") == ["above 300", "0", "1"]
    assert cells(text, "greatest", "5.3 Offset after trim") == ["greatest", "120", "300.5"]
    assert "Row trimmed_offset_value allows 300 uV in every sample and is not met (stretch) in 1 of 6 samples." in flat
    assert "Row trimmed_offset_ends_value allows 300 uV in every sample and is not met (stretch) in 2 of 6" in flat
    assert cells(text, "150 to 200", "5.4 Offset at the ends") == ["150 to 200", "1", "0"]
    assert cells(text, "above 300", "5.4 Offset at the ends") == ["above 300", "1", "1"]

    assert cells(text, "trimmed_offset", "5.5 Yield") == ["trimmed_offset", "0.95", "1", "0.6667", "not met"]
    assert cells(text, "trimmed_offset_ends", "5.5 Yield") == ["trimmed_offset_ends", "0.95", "0.6667",
                                                                "0.3333", "not met"]


@pytest.mark.parametrize("value, expected", [("0.95", "met"), ("0.9499", "not met")])
def test_trim_yield_at_its_limit(tmp_path, value, expected):
    change = replaced('trimmed_offset,"ss, mean of 3 samples",0.6666666667,,schematic',
                      f'trimmed_offset,"ss, mean of 3 samples",{value},,schematic')
    rows, corners, benches = datasheet.specification(TRIM_CONFIG)
    text = datasheet.render(rows, corners, benches, trim_values(tmp_path, change), TRIM_COMMAND, "2026-12-25",
                            cell="opamp")
    assert cells(text, "trimmed_offset", "5.5 Yield")[-1] == expected


@pytest.mark.parametrize("value, expected, bin, count", [
    ("300.0",  "is met (stretch).",                      "250 to 300", "2"),
    ("300.01", "is not met (stretch) in 1 of 6 samples.", "above 300",  "1"),
])
def test_trimmed_offset_at_its_limit(tmp_path, value, expected, bin, count):
    change = replaced("trimmed_offset_value,ss sample 1,300.5,uV,schematic",
                      f"trimmed_offset_value,ss sample 1,{value},uV,schematic")
    rows, corners, benches = datasheet.specification(TRIM_CONFIG)
    text = datasheet.render(rows, corners, benches, trim_values(tmp_path, change), TRIM_COMMAND, "2026-12-25",
                            cell="opamp")
    assert f"Row trimmed_offset_value allows 300 uV in every sample and {expected}" in " ".join(text.split())
    assert cells(text, bin, "5.3 Offset after trim")[2] == count


def test_trim_section_from_the_post_layout_run(tmp_path):
    rows, corners, benches = datasheet.specification(TRIM_CONFIG)
    before = trim_values(tmp_path / "before")
    after = trim_values(tmp_path / "after", replaced("trimmed_offset_value,tt sample 1,12.5,uV,schematic",
                                                     "trimmed_offset_value,tt sample 1,55.0,uV,schematic"),
                        netlist="layout")
    layout = {"cell": "opamp", "left": 0.0, "bottom": 0.0, "width": 120.0, "height": 80.0, "area": 9600.0,
              "gds": "opamp.gds", "picture": "opamp_layout.png"}
    text = datasheet.render(rows, corners, benches, before, TRIM_COMMAND, "2026-12-25",
                            after, "signoff sim trim.toml loop trim --out x", layout, cell="opamp")
    flat = " ".join(text.split())
    assert "The figures of this section are from the post-layout run, on the extracted netlist." in flat
    assert cells(text, "0 to 50", "5.3 Offset after trim") == ["0 to 50", "1", "0"]
    assert "\n6. Layout\n" in text and "\n5. Layout\n" not in text


def test_trim_section_falls_back_to_the_schematic(tmp_path):
    rows, corners, benches = datasheet.specification(TRIM_CONFIG)
    before = trim_values(tmp_path / "before")
    after = trim_values(tmp_path / "after", lambda lines: lines[:2], netlist="layout")
    text = datasheet.render(rows, corners, benches, before, TRIM_COMMAND, "2026-12-25",
                            after, "signoff sim trim.toml loop trim --samples 0 --out x", cell="opamp")
    flat = " ".join(text.split())
    assert "from the pre-layout run, on the schematic, because the post-layout run left its samples out" in flat
    assert cells(text, "0 to 50", "5.3 Offset after trim") == ["0 to 50", "2", "0"]


@pytest.mark.parametrize("old, new, message", [
    ("trim_step,tt sample 1,221.0,uV,schematic",  "trim_step,tt,221.0,uV,schematic",            "names no sample"),
    ("trim_step,tt sample 1,221.0,uV,schematic",  "trim_step,tt temp=-40 sample 1,221.0,uV,schematic",
     "not a corner"),
    ("trim_step,tt sample 1,221.0,uV,schematic",  "trim_step,ff sample 1,221.0,uV,schematic",   "not a corner"),
    ("trim_step,tt sample 1,221.0,uV,schematic",  "trim_step,tt sample 1,0.221,mV,schematic",   "unit 'mV'"),
    ("trim_step,tt sample 2,222.5,uV,schematic",  "trim_step,tt sample 1,222.5,uV,schematic",   "twice"),
    ("trim_range_low,ss sample 3,-4200.0,uV,schematic", "trim_range_low,ss sample 4,-4200.0,uV,schematic",
     "trimmed_offset_value and trim_range_low: the corners or samples differ"),
    ('trimmed_offset,"tt, mean of 3 samples",1.0,,schematic', 'trimmed_offset,"tt, sigma of 3 samples",1.0,,schematic',
     "is not a mean over samples"),
    ('trimmed_offset,"tt, mean of 3 samples",1.0,,schematic', 'trimmed_offset,"tt, mean of 4 samples",1.0,,schematic',
     "row trimmed_offset: {'tt': 4, 'ss': 3} samples"),
    ('trimmed_offset,"ss, mean of 3 samples",0.6666666667,,schematic',
     'trimmed_offset,"tt, mean of 3 samples",0.6666666667,,schematic', "two values at tt"),
    ("trimmed_offset_value,tt sample 1,12.5,uV,schematic", "trimmed_offset_value,tt sample 1,-12.5,uV,schematic",
     "magnitude -12.5 below zero"),
    ("trim_step,tt sample 1,221.0,uV,schematic",  "trim_step,tt sample 1,wide,uV,schematic",    "not a number"),
])
def test_garbled_trim_values_fail(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=re.escape(message)):
        trim_figures(trim_values(tmp_path, replaced(old, new)))


def test_missing_trim_values_fail(tmp_path):
    values = trim_values(tmp_path, lambda lines: [line for line in lines if not line.startswith("trim_range_high,")])
    with pytest.raises(DatasheetError, match="trim_range_high: bench trim is listed but has no values"):
        trim_figures(values)


@pytest.mark.parametrize("change, message", [
    (lambda row: None if row["name"] == "trim_step" else row,
     "one row of every sample of figure trim.step_uv, the specification has 0"),
    (lambda row: dict(row, unit="mV") if row["name"] == "trim_step" else row,
     "row trim_step: unit 'mV', the trim section reads trim.step_uv in 'uV'"),
    (lambda row: dict(row, max=250) if row["name"] == "trimmed_offset_ends_value" else row,
     "row trimmed_offset_ends_value: max 250 uV against vos_limit 300 uV"),
])
def test_garbled_trim_rows_fail(tmp_path, change, message):
    rows, _, _ = datasheet.specification(TRIM_CONFIG)
    rows = [changed for changed in map(change, rows) if changed]
    kept = {row["name"] for row in rows}
    values = trim_values(tmp_path, lambda lines: [line for line in lines if line.split(",")[0] in kept])
    with pytest.raises(DatasheetError, match=re.escape(message)):
        trim_figures(values, rows=rows)


@pytest.mark.parametrize("params, message", [
    ({"tt": {}, "ss": {"vos_limit": 300e-6}},                  "corner tt: vos_limit 'None' is not a limit in V"),
    ({"tt": {"vos_limit": "0.3m"}, "ss": {"vos_limit": 300e-6}}, "corner tt: vos_limit '0.3m'"),
    ({"tt": {"vos_limit": 300e-6}, "ss": {"vos_limit": 250e-6}}, "vos_limit differs"),
])
def test_garbled_vos_limit_fails(tmp_path, params, message):
    _, corners, _ = datasheet.specification(TRIM_CONFIG)
    corners = {name: dict(corner, params=params.get(name, {})) for name, corner in corners.items()}
    with pytest.raises(DatasheetError, match=re.escape(message)):
        trim_figures(trim_values(tmp_path), corners=corners)


# ---------------------------------------------------------------------------
# TIA
# ---------------------------------------------------------------------------
# The TIA case has two corners and two samples in each run. Each row's
# worst moves to the other corner or sample after layout, and the drift's
# greatest magnitude is positive before layout and negative after it.

TIA_CASE      = CASES / "tia"
TIA_SCHEMATIC = "signoff sim tia.toml tia_supply tia_trim tia_step --schematic --out build/datasheet_tia"
TIA_EXTRACTED = "signoff sim tia.toml tia_supply tia_trim tia_step --out build/datasheet_tia_extracted"
TIA_SECTION   = "5. Transimpedance trim"


def tia_case(tmp_path, change=None, reverse=False):
    """A copy of the TIA case, the value lines of each run edited by change(run, lines)."""
    case = tmp_path / "case"
    shutil.copytree(TIA_CASE, case)
    for run in ("schematic", "extracted"):
        path = case / run / "values.csv"
        header, *lines = path.read_text().splitlines()
        if change:
            lines = change(run, lines)
        if reverse:
            lines = lines[::-1]
        path.write_text("\n".join([header, *lines]) + "\n")
    return case


def tia_main(case, **changes):
    out = case / "doc" / "tia.rst"
    out.parent.mkdir(exist_ok=True)
    given = {"--command": TIA_SCHEMATIC, "--extracted": str(case / "extracted" / "values.csv"),
             "--extracted-command": TIA_EXTRACTED, "--out": str(out), "--date": "2026-12-25"} | changes
    words = [str(case / "tia.toml"), str(case / "schematic" / "values.csv")]
    for key, value in given.items():
        if value is not None:
            words += [key, value]
    return datasheet.main(words), out


def in_run(wanted, old, new):
    def change(run, lines):
        if run != wanted:
            return lines
        assert lines.count(old) == 1, old
        return [new if line == old else line for line in lines]
    return change


def test_tia_case_gives_both_columns(tmp_path):
    status, out = tia_main(tia_case(tmp_path))
    assert status == 0
    text = out.read_text()
    flat = " ".join(text.split())
    table = "4. Electrical characteristics"
    assert cells(text, "supply_current", table) == ["supply_current", "0.8", "mA", "0.452", "0.455",
                                                   "+0.664 %", "met"]
    assert cells(text, "transimpedance_error", table) == ["transimpedance_error", "1", "%", "0.31", "0.4",
                                                         "+0.09 pp", "met (stretch)"]
    assert cells(text, "transimpedance_error_mc", table)[3:6] == ["0.27", "0.3", "+0.03 pp"]
    assert cells(text, "step_overshoot", table)[3:6] == ["1.5", "2", "+0.5 pp"]
    assert cells(text, "transimpedance_drift", table) == ["transimpedance_drift", "%", "2.25", "-2.5",
                                                         "-4.75 pp", "measured"]
    assert cells(text, "transimpedance_trimmed", table)[-1] == "met"

    points = "4.1 Worst points"
    assert cells(text, "supply_current", points)[1:] == ["ss, 125 C, 3.0 V, Iph 0 (of 2)",
                                                        "tt, 27 C, 3.3 V, Iph 0 (of 2)"]
    assert cells(text, "transimpedance_error", points)[1:] == ["tt, 27 C, 3.3 V, Iph 0 and 10 uA (of 2)",
                                                              "ss, 125 C, 3.0 V, Iph 0 and 10 uA (of 2)"]
    assert cells(text, "transimpedance_error_mc", points)[1:] == [
        "tt, 27 C, 3.3 V, Iph 0 and 10 uA, sample 2 (of 2)", "tt, 27 C, 3.3 V, Iph 0 and 10 uA, sample 1 (of 2)"]
    assert cells(text, "step_overshoot", points)[1:] == ["ss, 125 C, 3.0 V, Iph step 0 to 10 uA (of 2)",
                                                        "tt, 27 C, 3.3 V, Iph step 0 to 10 uA (of 2)"]

    assert cells(text, "GAIN4", "2. Pins") == ["GAIN4", "input", "Zt trim bit 4, GAIN4 is the MSB"]
    assert "Mismatch rows take 2 samples at tt." in flat
    assert "A row without a limit gives its value of greatest magnitude as its worst." in flat
    assert TIA_SCHEMATIC in text and TIA_EXTRACTED in text

    assert "from the post-layout run, on the extracted netlist" in flat
    assert cells(text, "tt", TIA_SECTION) == ["tt", "16", "100.05", "0.05", "16", "0"]
    assert cells(text, "ss", TIA_SECTION) == ["ss", "0", "100.40", "0.4", "3", "-2.5"]
    assert "the code lies within one step of an end at ss (0)." in flat
    assert "the code runs from 14 to 16, and the greatest error is 0.3 % in sample 1." in flat


def test_tia_case_in_either_order(tmp_path):
    forward = tia_main(tia_case(tmp_path / "forward"))[1].read_text()
    backward = tia_main(tia_case(tmp_path / "backward", reverse=True))[1].read_text()
    assert backward == forward


def test_tia_section_from_the_schematic_alone(tmp_path):
    status, out = tia_main(tia_case(tmp_path), **{"--extracted": None, "--extracted-command": None})
    assert status == 0
    text = out.read_text()
    assert "because the layout is not extracted yet" in " ".join(text.split())
    assert cells(text, "ss", TIA_SECTION) == ["ss", "1", "100.02", "0.02", "4", "2.25"]
    assert "the code runs from 15 to 16, and the greatest error is 0.27 % in sample 2." in " ".join(text.split())


@pytest.mark.parametrize("change, message", [
    (lambda run, lines: [line for line in lines if not line.startswith("transimpedance_drift,")]
     if run == "extracted" else lines,
     "row transimpedance_drift: bench tia_trim is listed but has no values on the layout"),
    (in_run("extracted", "supply_current,ss,0.451,mA,layout", "supply_current,ss,high,mA,layout"),
     "value 'high' is not a number"),
    (in_run("extracted", "supply_current,ss,0.451,mA,layout", "supply_current,ss,0.451,mA"),
     "4 fields"),
    (in_run("extracted", "supply_current,tt,0.455,mA,layout", "supply_current,tt,0.455,uA,layout"),
     "unit ['mA', 'uA'] against mA"),
    (in_run("schematic", "step_overshoot,ss,1.5,%,schematic", "step_overshoot,sf,1.5,%,schematic"),
     "the runs differ at 'sf'"),
    (in_run("extracted", "transimpedance_trimmed,ss,0.4,%,layout", "transimpedance_trimmed,ss,0.41,%,layout"),
     "rows transimpedance_error and transimpedance_trimmed: zt_error_pct differs"),
    (lambda run, lines: [line.replace("drift,ss,", "drift,ss sample 1,") for line in lines],
     "row transimpedance_drift: place 'ss sample 1' is not a corner"),
])
def test_missing_or_garbled_tia_row_fails(tmp_path, capsys, change, message):
    status, out = tia_main(tia_case(tmp_path, change))
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def edit_log(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("point, old, new, message", [
    ("ss",          "\ncode = 0.0000000000e+00\n",    "\ncode = 3.1500000000e+01\n", "code 31.5 is not a code of 0 to 31"),
    ("ss",          "\ncode = 0.0000000000e+00\n",    "\ncode = 3.2000000000e+01\n", "code 32 is not a code of 0 to 31"),
    ("ss",          "trim_code = 3.0000000000e+00\n", "trim_code = -1\n",          "trim_code -1 is not a code"),
    ("ss",          "\ncode = 0.0000000000e+00\n",    "\n",                        "no code printed"),
    ("tt",          "zt_kohm = 1.0005000000e+02\n",   "zt_kohm = wide\n",          "no zt_kohm printed"),
    ("ss",          "zt_error_pct = 4.0000000000e-01\n", "zt_error_pct = 4.1000000000e-01\n",
     "so the log is not of the same run"),
    ("tt_sample_2", "\ncode = 1.6000000000e+01\n",    "\ncode = 1.6000000000e+01\ncode = 1.5000000000e+01\n",
     "code printed twice"),
])
def test_garbled_tia_run_log_fails(tmp_path, capsys, point, old, new, message):
    case = tia_case(tmp_path)
    edit_log(case / "extracted" / "tia_trim" / point / "run.log", old, new)
    status, out = tia_main(case)
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_tia_run_log_fails(tmp_path, capsys):
    case = tia_case(tmp_path)
    shutil.rmtree(case / "extracted" / "tia_trim" / "tt_sample_1")
    assert tia_main(case)[0] == 1
    assert "tt_sample_1/run.log: not found" in capsys.readouterr().err


@pytest.mark.parametrize("value, expected", [("1.0", "met"), ("1.0001", "not met")])
def test_trimmed_transimpedance_at_its_limit(tmp_path, value, expected):
    change = in_run("extracted", "transimpedance_trimmed,ss,0.4,%,layout",
                    f"transimpedance_trimmed,ss,{value},%,layout")
    both = lambda run, lines: in_run("extracted", "transimpedance_error,ss,0.4,%,layout",
                                     f"transimpedance_error,ss,{value},%,layout")(run, change(run, lines))
    case = tia_case(tmp_path, both)
    edit_log(case / "extracted" / "tia_trim" / "ss" / "run.log", "zt_error_pct = 4.0000000000e-01",
             f"zt_error_pct = {float(value):.10e}")
    status, out = tia_main(case)
    assert status == 0
    assert cells(out.read_text(), "transimpedance_trimmed", "4. Electrical characteristics")[-1] == expected


def test_tia_section_without_logs_fails(tmp_path):
    case = tia_case(tmp_path)
    rows, corners, benches = datasheet.specification(case / "tia.toml")
    values = datasheet.read_values(case / "schematic" / "values.csv")
    with pytest.raises(DatasheetError, match="no folder of them was given"):
        datasheet.render(rows, corners, benches, values, TIA_SCHEMATIC, "2026-12-25", cell="tia")


def test_tia_section_without_its_drift_row_fails(tmp_path):
    case = tia_case(tmp_path)
    rows, corners, benches = datasheet.specification(case / "tia.toml")
    rows = [row for row in rows if row["name"] != "transimpedance_drift"]
    values = datasheet.read_values(case / "schematic" / "values.csv")
    del values["transimpedance_drift"]
    with pytest.raises(DatasheetError, match=re.escape("the specification has 2, 1 and 0")):
        datasheet.render(rows, corners, benches, values, TIA_SCHEMATIC, "2026-12-25", cell="tia",
                         logs={"schematic": case / "schematic"})


def test_layout_of_another_cell_than_the_configuration_fails(tmp_path):
    case = tia_case(tmp_path)
    rows, corners, benches = datasheet.specification(case / "tia.toml")
    values = datasheet.read_values(case / "schematic" / "values.csv")
    layout = dict(outline(120.0, 80.0), gds="opamp.gds", picture="opamp_layout.png")
    with pytest.raises(DatasheetError, match="layout top cell opamp, but the configuration's cell is tia"):
        datasheet.render(rows, corners, benches, values, TIA_SCHEMATIC, "2026-12-25", layout=layout,
                         cell="tia", logs={"schematic": case / "schematic"})


@pytest.mark.parametrize("cells_text, message", [
    ("",                                                  "0 [[cell]] entries"),
    ('[[cell]]\nname = "tia"\n[[cell]]\nname = "opamp"\n', "2 [[cell]] entries"),
    ('[[cell]]\nname = "csa"\n',                           "cell 'csa' has no datasheet"),
])
def test_configuration_without_one_known_cell_fails(tmp_path, cells_text, message):
    config = tmp_path / "block.toml"
    config.write_text(cells_text)
    with pytest.raises(DatasheetError, match=re.escape(message)):
        datasheet.cell_of(config)


# ---------------------------------------------------------------------------
# TIA datasheet against its runs
# ---------------------------------------------------------------------------
# tests/cases/datasheet/tia_run holds the spec/values.csv of both runs of
# make datasheet-tia, which copies them there when it writes doc/tia.rst.
# The worst of each row is found here again without the generator.

TIA_RUN = CASES / "tia_run"


def run_values(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        found = {}
        for line in reader:
            found.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    return found


def test_tia_datasheet_against_the_run_values():
    text = (ROOT / "doc" / "tia.rst").read_text()
    rows, _, _ = datasheet.specification(ROOT / "signoff" / "tia.toml")
    before = run_values(TIA_RUN / "schematic.csv")
    after = run_values(TIA_RUN / "extracted.csv")
    assert set(before) == set(after) == {row["name"] for row in rows}
    for row in rows:
        figures = []
        for values in (before[row["name"]], after[row["name"]]):
            numbers = [value for _, value in values]
            if "max" in row:
                figures.append(max(numbers))
            elif "min" in row:
                figures.append(min(numbers))
            else:
                figures.append(max(numbers, key=abs))
        found = cells(text, row["name"], "4. Electrical characteristics")
        assert found[found.index(row["unit"]) + 1:][:2] == [f"{figure:.4g}" for figure in figures], (
            f"doc/tia.rst is not from the values in {TIA_RUN}: run make datasheet-tia")

    errors = dict(after["transimpedance_trimmed"])
    drifts = dict(after["transimpedance_drift"])
    for corner in ("tt", "ss", "ff", "ss_bcs", "ff_wcs"):
        found = cells(text, corner, TIA_SECTION)
        assert (found[3], found[5]) == (f"{errors[corner]:.4g}", f"{drifts[corner]:.4g}")
