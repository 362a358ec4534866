# ============================================================================
# test_opamp.py    op-amp design record and netlist
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from overtrim import opamp, record
from overtrim.record import RecordError

import edits

ROOT    = Path(__file__).resolve().parents[1]
RECORD  = ROOT / "designs" / "opamp.toml"
NETLIST = ROOT / "cells" / "opamp.spice"


def edited(tmp_path, old, new, count=1):
    return edits.edited_record(RECORD, tmp_path, old, new, count)


def block(name):
    """The text of one [opamp.NAME] table of the committed record."""
    return edits.record_table(RECORD, f"opamp.{name}")


# ---------------------------------------------------------------------------
# Committed files
# ---------------------------------------------------------------------------
def test_committed_netlist_is_rebuilt_from_record():
    assert opamp.netlist(opamp.load(RECORD), "designs/opamp.toml") == NETLIST.read_text()


def test_netlist_uses_kit_devices_only():
    lines = [line for line in NETLIST.read_text().splitlines()
             if line and not line.startswith("*") and not line.startswith(".")]
    models = {line.split()[0][0] + ":" + next(word for word in line.split()
                                              if word in ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"))
              for line in lines}
    assert models <= {"X:sg13_hv_nmos", "X:sg13_hv_pmos", "X:rppd", "X:cap_cmim"}
    assert not any(re.search(r"\bm\s*=", line) for line in lines)


def test_netlist_counts_follow_record():
    design = opamp.load(RECORD)
    text = NETLIST.read_text()
    for name, device in design.devices.items():
        assert len(re.findall(rf"^X{name.upper()}_\d+ ", text, re.MULTILINE)) == device.units
    assert len(re.findall(r"^XCC_\d+ ", text, re.MULTILINE)) == design.cc_units
    assert len(re.findall(r"^XRZ_\d+ ", text, re.MULTILINE)) == design.rz_segments
    assert f".subckt opamp {' '.join(opamp.PORTS)}" in text
    assert opamp.PORTS[-5:] == ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]

    trim = design.trim
    for prefix, count in (("XTA", trim.aux.units // 2), ("XTB", trim.aux.units // 2),
                          ("XTT", trim.tail.units), ("XTS", trim.switch.units),
                          ("XTIP", trim.inv_p.units), ("XTIN", trim.inv_n.units),
                          ("XTCOPY_", trim.copy.units), ("XTDIODE_", trim.diode.units),
                          ("XTRD_", trim.rd_segments)):
        assert len(re.findall(rf"^{prefix}\d", text, re.MULTILINE)) == count, prefix


def test_rz_segments_chain_from_first_stage_to_cc(tmp_path):
    path = edited(tmp_path, block("rz"), block("rz").replace(
        re.search(r"segments = \d+", block("rz")).group(0), "segments = 3"))
    text = opamp.netlist(opamp.load(path), "case")
    chain = re.findall(r"^XRZ_\d+ (\S+) (\S+) VSS rppd", text, re.MULTILINE)
    assert chain == [("X1", "RZ1"), ("RZ1", "RZ2"), ("RZ2", "CZ")]


# ---------------------------------------------------------------------------
# Bad records
# ---------------------------------------------------------------------------
BAD = [
    ("m1 type",        lambda b: b("m1").replace('type  = "pmos"', 'type  = "nmos"'),   "m1 is pmos"),
    ("m3 not number",  lambda b: re.sub(r"w     = \S+", 'w     = "wide"', b("m3")),   "not a number"),
    ("m6 units float", lambda b: re.sub(r"units = \d+", "units = 2.5", b("m6")),       "whole number"),
    ("m6 zero units",  lambda b: re.sub(r"units = \d+", "units = 0", b("m6")),         "above zero"),
    ("m6 off grid",    lambda b: re.sub(r"l     = \S+", "l     = 0.805", b("m6")),    "grid"),
    ("m6 finger grid", lambda b: re.sub(r"w     = \S+", "w     = 11.03", b("m6")),    "finger width = 5.515"),
    ("m6 short",       lambda b: re.sub(r"l     = \S+", "l     = 0.44", b("m6")),     "below 0.45"),
    ("m1 narrow",      lambda b: re.sub(r"w     = \S+", "w     = 0.29", b("m1")),     "finger width"),
    ("m1 unknown key", lambda b: b("m1") + "\nm = 2",                                   "unknown keys m"),
    ("cc small",       lambda b: re.sub(r"side  = \S+", "side  = 2.3", b("cc")),      "below 2.4"),
    ("rz narrow",      lambda b: re.sub(r"w        = \S+", "w        = 0.49", b("rz")), "below 0.5"),
]


@pytest.mark.parametrize("case", BAD, ids=[case[0] for case in BAD])
def test_bad_record_fails(tmp_path, case):
    _, change, message = case
    original = next(block(name) for name in ("m1", "m3", "m6", "cc", "rz")
                    if f"[opamp.{name}]" in change(block).splitlines()[0])
    path = edited(tmp_path, original, change(block))
    with pytest.raises(RecordError, match=message):
        opamp.load(path)


def test_unequal_pair_fails(tmp_path):
    changed = re.sub(r"units = \d+", "units = 21", block("m2"))
    with pytest.raises(RecordError, match="m1 and m2 must be equal"):
        opamp.load(edited(tmp_path, block("m2"), changed))


def test_missing_device_fails(tmp_path):
    with pytest.raises(RecordError, match=r"no \[opamp.m7\]"):
        opamp.load(edited(tmp_path, block("m7"), ""))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "opamp.toml"
    path.write_text(RECORD.read_text()[:-40] + "\n[opamp.m8\n")
    with pytest.raises(RecordError, match="not a readable design record"):
        opamp.load(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="not found"):
        opamp.load(tmp_path / "none.toml")


# ---------------------------------------------------------------------------
# Primitives record from the op-amp record
# ---------------------------------------------------------------------------
PRIMITIVES = ROOT / "designs" / "primitives.toml"
COMMAND    = ["designs/opamp.toml", "--primitives", "designs/primitives.toml"]


def run_opamp(arguments, cwd):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "overtrim.opamp", *arguments], cwd=cwd,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_committed_primitives_are_written_from_record(tmp_path):
    (tmp_path / "designs").mkdir()
    shutil.copy(RECORD, tmp_path / "designs" / "opamp.toml")
    result = run_opamp(COMMAND, tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "designs" / "primitives.toml").read_bytes() == PRIMITIVES.read_bytes()


def test_primitives_banner_names_command_and_source():
    head = PRIMITIVES.read_text().splitlines()[:6]
    assert head[1].startswith("# primitives.toml ")
    text = " ".join(line.lstrip("# ") for line in head[3:])
    assert "python3 -m overtrim.opamp designs/opamp.toml --primitives designs/primitives.toml" in text
    assert "from designs/opamp.toml" in text and "Edit the op-amp record instead" in text


def test_primitives_take_the_op_amp_sizes():
    design = opamp.load(RECORD)
    d = design.devices
    cells = opamp.primitive_record(design)
    pair = cells["pair_p"]
    assert pair["finger_w"] * pair["fingers"] == pytest.approx(d["m1"].total_w)
    assert (pair["l"], pair["fingers"]) == (d["m1"].l, d["m1"].units * d["m1"].ng)
    for cell, diode, outputs in (("mirror_n", "m3", ["m3", "m4"]),
                                 ("mirror_p", "m8", ["m8", "m5", "m7"])):
        entry = cells[cell]
        unit = d[diode]
        assert (entry["unit_w"], entry["unit_l"], entry["unit_fingers"]) == (unit.w, unit.l, unit.ng)
        assert entry["ratios"] == [d[name].units for name in outputs]
    assert cells["mirror_p"]["rows"] == opamp.MIRROR_P_ROWS
    assert (cells["cc_array"]["side"], cells["cc_array"]["units"]) == (design.cc_side, design.cc_units)
    rz = cells["rz_array"]
    assert (rz["w"], rz["l"], rz["segments"]) == (design.rz_w, design.rz_l, design.rz_segments)
    assert rz["connection"] == "series"
    assert record.load(PRIMITIVES) == cells


# first of 5, 2, 1 whose A B B A groups split the fingers
@pytest.mark.parametrize("fingers, rows", [(20, 5), (10, 5), (30, 5), (12, 2), (4, 2),
                                           (6, 1), (2, 1)])
def test_pair_rows_first_that_divides(fingers, rows):
    assert opamp.pair_rows(fingers) == rows


@pytest.mark.parametrize("fingers", [21, 1])
def test_pair_rows_none_divides(fingers):
    with pytest.raises(RecordError, match=f"{fingers} fingers .* none of 5, 2, 1"):
        opamp.pair_rows(fingers)


def odd_pair(tmp_path):
    path = edited(tmp_path, block("m1"), re.sub(r"units = \d+", "units = 21", block("m1")))
    text = path.read_text().replace(block("m2"), re.sub(r"units = \d+", "units = 21", block("m2")))
    path.write_text(text)
    return path


def test_odd_pair_fingers_fail(tmp_path):
    with pytest.raises(RecordError, match="as laid out, m1: 21 fingers per device split into A B B A "
                                          "rows of none"):
        opamp.load(odd_pair(tmp_path))


def test_odd_capacitor_units_fail(tmp_path):
    path = edited(tmp_path, block("cc"), re.sub(r"units = \d+", "units = 15", block("cc")))
    with pytest.raises(RecordError, match="as laid out, cc_array: units = 15: two groups need an even "
                                          "unit count"):
        opamp.load(path)


def test_unmapped_record_exits_with_message(tmp_path):
    source = odd_pair(tmp_path)
    target = tmp_path / "primitives.toml"
    result = run_opamp([str(source), "--primitives", str(target)], ROOT)
    assert result.returncode == 1
    assert result.stderr.startswith(f"opamp: {source}: as laid out, m1: 21 fingers"), result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert not target.exists()


def test_garbled_record_writes_no_primitives(tmp_path):
    source = tmp_path / "opamp.toml"
    source.write_text(RECORD.read_text()[:-40] + "\n[opamp.m8\n")
    target = tmp_path / "primitives.toml"
    result = run_opamp([str(source), "--primitives", str(target)], ROOT)
    assert result.returncode == 1
    assert "not a readable design record" in result.stderr
    assert not target.exists()
