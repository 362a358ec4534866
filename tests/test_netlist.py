# ============================================================================
# test_netlist.py    cell netlists against the plan and record
# ============================================================================

import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

from overtrim import primitives, record
from overtrim.primitives import DUMMY, MODELS

ROOT   = Path(__file__).resolve().parents[1]
RECORD = "designs/primitives.toml"
MOS      = ["pair_p", "mirror_n", "mirror_p"]
PASSIVES = ["cc_array", "rz_array"]
CELLS    = MOS + PASSIVES


def run_netlist(*arguments):
    return subprocess.run([sys.executable, "-m", "overtrim.netlist", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def micro(text):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    assert match, f"not a size in um: {text}"
    return float(match.group(1))


@pytest.fixture(scope="module")
def design():
    return record.load(ROOT / RECORD)


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    result = run_netlist(RECORD, "--out", str(out))
    assert result.returncode == 0, result.stderr
    return out


def device_lines(text):
    models = set(MODELS.values())
    return [line.split() for line in text.splitlines()
            if len(line.split()) > 5 and line.split()[5] in models]


def expected_widths(entry):
    if entry["primitive"] == "abba_pair":
        width = entry["finger_w"] * entry["fingers"]
        return {"DA": width, "DB": width}
    return {f"D{k}": entry["unit_w"] * ratio for k, ratio in enumerate(entry["ratios"])}


# ---------------------------------------------------------------------------
# Subcircuit contents
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_ports_follow_plan(design, generated, cell):
    text = (generated / f"{cell}.spice").read_text()
    plan = primitives.plan(design, cell)
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert heads == [[".subckt", cell, *plan.ports]]
    assert text.rstrip().splitlines()[-1].split()[:2] == [".ends", cell]


@pytest.mark.parametrize("cell", MOS)
def test_one_line_per_drawn_unit(design, generated, cell):
    text = (generated / f"{cell}.spice").read_text()
    plan = primitives.plan(design, cell)
    drawn = [device for _, _, device in plan.units() if device != DUMMY]
    lines = device_lines(text)
    assert len(lines) == len(drawn)
    assert all(line[5] == plan.model for line in lines)
    assert len({line[0] for line in lines}) == len(lines)


@pytest.mark.parametrize("cell", CELLS)
def test_no_multiplier(generated, cell):
    text = (generated / f"{cell}.spice").read_text()
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


@pytest.mark.parametrize("cell", MOS)
def test_width_per_device_matches_record(design, generated, cell):
    entry = design[cell]
    length = entry.get("l", entry.get("unit_l"))
    widths = defaultdict(float)
    for line in device_lines((generated / f"{cell}.spice").read_text()):
        sizes = dict(word.lower().split("=", 1) for word in line[6:])
        widths[line[1]] += micro(sizes["w"])
        assert micro(sizes["l"]) == pytest.approx(length)
    expected = expected_widths(entry)
    assert set(widths) == set(expected)
    for drain, width in expected.items():
        assert widths[drain] == pytest.approx(width, abs=1e-6), drain


# ---------------------------------------------------------------------------
# Passive arrays
# ---------------------------------------------------------------------------

def instance_lines(text, model):
    return [line.split() for line in text.splitlines()
            if line[:1] in "Xx" and model in line.split()]


def test_cap_units_per_half(design, generated):
    entry = design["cc_array"]
    lines = instance_lines((generated / "cc_array.spice").read_text(), "cap_cmim")
    assert len(lines) == entry["units"]
    halves = defaultdict(int)
    for line in lines:
        sizes = dict(word.lower().split("=", 1) for word in line[4:])
        assert micro(sizes["w"]) == micro(sizes["l"]) == pytest.approx(entry["side"])
        assert line[2] == "B"
        halves[line[1]] += 1
    assert halves == {"T0": entry["units"] // 2, "T1": entry["units"] // 2}


def test_rppd_segments_in_series(design, generated):
    entry = design["rz_array"]
    lines = instance_lines((generated / "rz_array.spice").read_text(), "rppd")
    assert len(lines) == entry["segments"]
    assert [line[1:4] for line in lines] == [[f"R{k}", f"R{k + 1}", "VSS"]
                                             for k in range(entry["segments"])]
    for line in lines:
        sizes = dict(word.lower().split("=", 1) for word in line[5:])
        assert micro(sizes["w"]) == pytest.approx(entry["w"])
        assert micro(sizes["l"]) == pytest.approx(entry["l"])


# ---------------------------------------------------------------------------
# Committed netlists and the command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_regenerated_matches_committed(generated, cell):
    committed = (ROOT / "cells" / f"{cell}.spice").read_bytes()
    assert (generated / f"{cell}.spice").read_bytes() == committed


def test_garbled_record_exits_with_message(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[mirror_n\nunit_w = 6.25\n")
    result = run_netlist(str(path), "--out", str(tmp_path))
    assert result.returncode == 1
    assert result.stderr.startswith("netlist: "), result.stderr
    assert str(path) in result.stderr
    assert not list(tmp_path.glob("*.spice"))


def test_bad_parameter_exits_with_message(tmp_path):
    text, count = re.subn(r"^(ratios +)= \[(\d+), \d+\]$", r"\g<1>= [\g<2>, 0]",
                          (ROOT / RECORD).read_text(), count=1, flags=re.MULTILINE)
    assert count == 1 and ", 0]" in text
    ratio = re.search(r"\[(\d+), 0\]", text).group(0)
    path = tmp_path / "zero_ratio.toml"
    path.write_text(text)
    result = run_netlist(str(path), "--out", str(tmp_path), "mirror_n")
    assert result.returncode == 1
    assert result.stderr.startswith("netlist: "), result.stderr
    assert "ratios" in result.stderr and ratio in result.stderr
    assert not (tmp_path / "mirror_n.spice").exists()
