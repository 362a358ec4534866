# ============================================================================
# test_records.py    bad design records and the writers' out folders
# ============================================================================

import json
import re
from pathlib import Path

import pytest

from overtrim import netlist, opamp, primitives, record, spice, tia
from overtrim.record import RecordError

import edits

ROOT       = Path(__file__).resolve().parents[1]
OPAMP      = ROOT / "designs" / "opamp.toml"
TIA        = ROOT / "designs" / "tia.toml"
PRIMITIVES = ROOT / "designs" / "primitives.toml"
WRITERS    = {"opamp": (opamp.main, OPAMP), "tia": (tia.main, TIA),
              "netlist": (netlist.main, PRIMITIVES)}


@pytest.fixture(autouse=True)
def elsewhere(tmp_path, monkeypatch):
    # records are read from another folder, as a user outside the project would
    monkeypatch.chdir(tmp_path)


def changed(source, folder, header, **values):
    """A copy of source in folder with keys of the table [header] set to values."""
    table = edits.record_table(source, header)
    new = table
    for key, value in values.items():
        new, count = re.subn(rf"^{key}(\s*)= .*$", lambda match: f"{key}{match.group(1)}= {value}",
                             new, count=1, flags=re.M)
        assert count == 1, (header, key)
    return edits.edited_record(source, folder, table, new)


def refused(main, argv, capsys):
    """The one line that main printed on refusing argv with exit 1."""
    assert main([str(item) for item in argv]) == 1
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert len(lines) == 1 and "Traceback" not in captured.err, captured.err
    return lines[0]


# ---------------------------------------------------------------------------
# Out folders
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", WRITERS)
def test_missing_out_folder_is_made(name, tmp_path, capsys):
    main, record = WRITERS[name]
    out = tmp_path / "new" / "cells"
    assert main([str(record), "--out", str(out)]) == 0
    written = capsys.readouterr().out.split()
    assert written and all(Path(path).parent == out and Path(path).is_file() for path in written)


def test_primitives_folder_is_made(tmp_path):
    target = tmp_path / "new" / "primitives.toml"
    assert opamp.main([str(OPAMP), "--primitives", str(target)]) == 0
    assert target.is_file()


@pytest.mark.parametrize("name", WRITERS)
def test_out_naming_a_file_fails(name, tmp_path, capsys):
    main, record = WRITERS[name]
    out = tmp_path / "taken"
    out.write_text("")
    assert str(out) in refused(main, [record, "--out", out], capsys)


@pytest.mark.parametrize("name", WRITERS)
def test_refused_record_makes_no_folder(name, tmp_path, capsys):
    main, _ = WRITERS[name]
    out = tmp_path / "new"
    refused(main, [tmp_path / "none.toml", "--out", out], capsys)
    assert not out.exists()


# ---------------------------------------------------------------------------
# Bad input, one line and exit 1
# ---------------------------------------------------------------------------
# (writer, table, key, value, words of the line)
BAD = [
    ("opamp",   "opamp.m7",   "units",    -3,       "must be above zero"),
    ("opamp",   "opamp.m7",   "units",    0,        "must be above zero"),
    ("opamp",   "opamp.m7",   "units",    3.5,      "is not a whole number"),
    ("opamp",   "opamp.m7",   "units",    100000,   "kit's largest die"),
    ("opamp",   "opamp.m6",   "w",        "nan",    "must be above zero"),
    ("opamp",   "opamp.m6",   "l",        1e6,      "above 10 um"),
    ("opamp",   "opamp.cc",   "units",    '"many"', "is not a number"),
    ("opamp",   "opamp.cc",   "side",     1e4,      "above 75 um"),
    ("opamp",   "opamp.rz",   "segments", 100000,   "kit's largest die"),
    ("tia",     "tia.fixed",  "segments", -1,       "must be above zero"),
    ("tia",     "tia.fixed",  "segments", 0,        "must be above zero"),
    ("tia",     "tia.fixed",  "segments", 2.5,      "is not a whole number"),
    ("tia",     "tia.fixed",  "segments", 100000,   "kit's largest die"),
    ("tia",     "tia.fixed",  "l",        1e7,      "above 1000 um"),
    ("tia",     "tia.cf",     "side",     1e4,      "above 75 um"),
    ("tia",     "tia",        "opamp",    '"none.toml"', "not found"),
    ("netlist", "mirror_p",   "ratios",   "[1, 7, 100000]", "kit's largest die"),
    ("netlist", "mirror_p",   "rows",     0,        "must be a positive integer"),
    ("netlist", "pair_p",     "fingers",  15.5,     "must be a positive integer"),
    ("netlist", "pair_p",     "l",        -1.0,     "at least 0.4 um"),
    ("netlist", "cc_array",   "side",     1e4,      "at most 75 um"),
    ("netlist", "rz_array",   "segments", 100000,   "kit's largest die"),
]


@pytest.mark.parametrize("name, header, key, value, words", BAD,
                         ids=[f"{case[0]}-{case[1]}-{case[2]}-{case[3]}" for case in BAD])
def test_bad_value_fails(name, header, key, value, words, tmp_path, capsys):
    main, record = WRITERS[name]
    source = changed(record, tmp_path, header, **{key: value})
    line = refused(main, [source, "--out", tmp_path / "out"], capsys)
    assert line.startswith(f"{name}: ") and words in line, line
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name, header", [("opamp", "opamp.cc"), ("opamp", "opamp.trim.rd"),
                                          ("tia", "tia.cf"), ("tia", "tia.gain.switch"),
                                          ("netlist", "rz_array")])
def test_missing_table_fails(name, header, tmp_path, capsys):
    main, record = WRITERS[name]
    source = edits.edited_record(record, tmp_path, edits.record_table(record, header), "")
    cells = [header] if name == "netlist" else []
    assert header in refused(main, [source, "--out", tmp_path, *cells], capsys)


@pytest.mark.parametrize("name", WRITERS)
@pytest.mark.parametrize("tail", ["\n[[[ not toml\n", "\n= 3\n", "\n\xff\n"])
def test_garbled_record_fails(name, tail, tmp_path, capsys):
    main, record = WRITERS[name]
    source = tmp_path / "garbled.toml"
    source.write_bytes(record.read_bytes()[:600] + tail.encode("latin-1"))
    assert "not a readable design record" in refused(main, [source, "--out", tmp_path], capsys)


# ---------------------------------------------------------------------------
# Bounds, just inside and just past
# ---------------------------------------------------------------------------
# (table, inside, past, words of the refusal); M6 and the switch hold
# fingers of 0.3 um at either gate count
OPAMP_BOUNDS = [
    ("opamp.m6",  {"l": 10},              {"l": 10.01},             "above 10 um"),
    ("opamp.m6",  {"w": 30, "ng": 100},   {"w": 30.3, "ng": 101},   "above 100"),
    ("opamp.m6",  {"w": 32000, "ng": 1},  {"w": 32000.01, "ng": 1}, "kit's largest die"),
    ("opamp.cc",  {"side": 75},           {"side": 75.01},          "above 75 um"),
    ("opamp.rz",  {"l": 1000},            {"l": 1000.01},           "above 1000 um"),
    ("opamp.rz",  {"segments": 31998},    {"segments": 31999},      "kit's largest die"),
    ("opamp.trim.diode", {"units": 43835}, {"units": 43836},        "kit's largest die"),
]


@pytest.mark.parametrize("header, inside, past, words", OPAMP_BOUNDS,
                         ids=[f"{case[0]}-{case[2]}" for case in OPAMP_BOUNDS])
def test_opamp_bound(header, inside, past, words, tmp_path):
    assert opamp.load(changed(OPAMP, tmp_path, header, **inside))
    with pytest.raises(RecordError, match=words):
        opamp.load(changed(OPAMP, tmp_path, header, **past))


def test_source_units_bound(tmp_path):
    # with M8 and M5, M7 at 66647 units fills rows of 13333 slots, dummies
    # included, of two gates of 1.2 um (31.9992 mm); one more unit adds two
    assert opamp.load(changed(OPAMP, tmp_path, "opamp.m7", units=66647))
    with pytest.raises(RecordError, match="mirror_p: the gates of a row span at least 32.0 mm"):
        opamp.load(changed(OPAMP, tmp_path, "opamp.m7", units=66648))


TIA_BOUNDS = [
    ("tia.gain.switch", {"l": 10},             {"l": 10.01},           "above 10 um"),
    ("tia.gain.switch", {"w": 30, "ng": 100},  {"w": 30.3, "ng": 101}, "above 100"),
    ("tia.cf",          {"side": 75},          {"side": 75.01},        "above 75 um"),
    ("tia.cf",          {"units": 16000000},   {"units": 16000001},    "kit's largest die"),
    ("tia.fixed",       {"l": 1000},           {"l": 1000.01},         "above 1000 um"),
    ("tia.fixed",       {"segments": 32000},   {"segments": 32001},    "kit's largest die"),
]


@pytest.mark.parametrize("header, inside, past, words", TIA_BOUNDS,
                         ids=[f"{case[0]}-{case[2]}" for case in TIA_BOUNDS])
def test_tia_bound(header, inside, past, words, tmp_path):
    assert tia.load(changed(TIA, tmp_path, header, **inside))
    with pytest.raises(RecordError, match=words):
        tia.load(changed(TIA, tmp_path, header, **past))


PRIMITIVE_BOUNDS = [
    ("pair_p",   {"l": 10},              {"l": 10.01},                 "at most 10 um"),
    ("mirror_p", {"unit_w": 30, "unit_fingers": 100},
                 {"unit_w": 30.3, "unit_fingers": 101},                "at most 100"),
    ("cc_array", {"side": 75.0},         {"side": 75.01},              "at most 75 um"),
    ("rz_array", {"l": 1000.0},          {"l": 1000.01},               "at most 1000 um"),
    ("rz_array", {"segments": 31998},    {"segments": 31999},          "kit's largest die"),
]


@pytest.mark.parametrize("cell, inside, past, words", PRIMITIVE_BOUNDS,
                         ids=[f"{case[0]}-{case[2]}" for case in PRIMITIVE_BOUNDS])
def test_primitive_bound(cell, inside, past, words, tmp_path):
    assert primitives.plan(record.load(changed(PRIMITIVES, tmp_path, cell, **inside)), cell)
    with pytest.raises(RecordError, match=words):
        primitives.plan(record.load(changed(PRIMITIVES, tmp_path, cell, **past)), cell)


def test_unfoldable_ratios_fail(tmp_path):
    path = changed(PRIMITIVES, tmp_path, "mirror_p", ratios="[1, 1, 4]")
    with pytest.raises(RecordError, match="the layout cannot draw them"):
        netlist.write(path, tmp_path, ["mirror_p"])


def test_committed_records_load():
    design = tia.load(TIA)
    assert design.opamp == opamp.load(OPAMP)
    assert opamp.load(ROOT / "designs" / "first_cut.toml")
    assert primitives.plans(record.load(PRIMITIVES))


# ---------------------------------------------------------------------------
# Kit's finger width
# ---------------------------------------------------------------------------
# The kit's transistor PCells and its schematic check allow fingers of at
# most 10 um. The committed op-amp's bias array (M5, M7, M8) has two fingers
# of 13 um, drawn DRC clean and matched by LVS, but past that table.
PCELL_TABLE = ("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")


def widest_finger(kind):
    path = spice.pdk_root().joinpath(spice.KIT, *PCELL_TABLE)
    value = json.loads(path.read_text())["pcells"][f"{primitives.PCELLS[kind]}_maxW"]
    assert value.endswith("u"), value
    return float(value[:-1])


def wide_fingers(design):
    devices = dict(design.devices)
    devices.update({f"trim.{name}": getattr(design.trim, name) for name in opamp.TRIM_DEVICES})
    return {name: device.w / device.ng for name, device in devices.items()
            if device.w / device.ng > widest_finger(device.kind) + 1e-9}


def test_widest_finger_read_from_the_kit():
    assert widest_finger("nmos") == widest_finger("pmos") == 10.0


def test_wide_fingers_named():
    design = opamp.load(OPAMP)
    assert set(wide_fingers(design)) == {"m5", "m7", "m8"}
    assert wide_fingers(design)["m7"] == pytest.approx(13.0)


def test_tia_fingers_within_the_kit_table():
    design = tia.load(TIA)
    for device in (design.switch, design.inv_p, design.inv_n):
        assert device.w / device.ng <= widest_finger(device.kind)


@edits.listed_miss("miss:opamp:finger-width")
def test_opamp_fingers_within_the_kit_table():
    assert wide_fingers(opamp.load(OPAMP)) == {}
