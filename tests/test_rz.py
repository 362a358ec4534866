# ============================================================================
# test_rz.py    Rz from the extracted X1 load, and the pole-zero fit
# ============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from overtrim import opamp, rz, sizing, spice
from overtrim.rz import RzError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "rz"
SMALL  = CASES / "small.spice"
RECORD = CASES / "opamp.toml"
FEMTO  = 1e-15


def small():
    return rz.read_netlist(SMALL)


def one_capacitor(value):
    return rz.read_text(f".subckt opamp VDD VSS\nC1 x1__label5xt0 VSS {value}\n.ends opamp\n",
                        "case")


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "overtrim.rz", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


# ---------------------------------------------------------------------------
# Wiring capacitance
# ---------------------------------------------------------------------------
def test_x1_sums_every_piece_and_coupling_as_ground():
    found = rz.wiring(small(), "X1")
    assert found.total == pytest.approx(9.375 * FEMTO)
    assert found.count == 7
    assert found.inside == 1
    assert found.pieces == {"x1", "x1__label5xt0", "x1__label5xt1", "X1__LABEL5XT1"}
    expected = {"VSS": 3.5, "DA": 0.25, "OUT": 1.0, "CZ": 0.5, "NET_2_0": 0.125, "VDD": 4.0}
    assert found.to.keys() == expected.keys()
    for net, value in expected.items():
        assert found.to[net] == pytest.approx(value * FEMTO)


def test_cz_counts_its_coupling_to_x1():
    found = rz.wiring(small(), "CZ")
    assert found.total == pytest.approx(3.5 * FEMTO)
    assert found.to["X1"] == pytest.approx(0.5 * FEMTO)


def test_other_subcircuits_are_not_read():
    names = [capacitor.name for capacitor in small().capacitors]
    assert "C0" not in names
    assert len(names) == 10


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("500a", 5e-16),
                                         ("0.001P", 1e-15), ("3", 3.0)])
def test_units(text, value):
    assert one_capacitor(text).capacitors[0].value == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.5fF", "2x", "f", "-1f", "1e-15e"])
def test_unreadable_values_fail(text):
    with pytest.raises(RzError, match="capacitor value"):
        one_capacitor(text)


@pytest.mark.parametrize("line", ["C1 x1 VSS", "C1 x1 VSS 1f 2f", "C1 x1 VSS c=1f"])
def test_garbled_capacitor_lines_fail(line):
    with pytest.raises(RzError, match="not 'name node node value'"):
        rz.read_text(f".subckt opamp VDD VSS\n{line}\n.ends opamp\n", "case")


@pytest.mark.parametrize("case, message", [("garbled.spice", "not 'name node node value'"),
                                           ("unit.spice", "capacitor value")])
def test_garbled_case_files_fail(case, message):
    with pytest.raises(RzError, match=message):
        rz.read_netlist(CASES / case)


def test_netlist_without_x1_fails():
    netlist = rz.read_netlist(CASES / "no_x1.spice")
    with pytest.raises(RzError, match="no piece of X1"):
        rz.wiring(netlist, "X1")


def test_x1_without_capacitors_fails():
    netlist = rz.read_text(".subckt opamp VDD VSS\nR1 x1 VSS 1k\nC1 a VSS 1f\n.ends opamp\n",
                           "case")
    with pytest.raises(RzError, match="no capacitor on X1"):
        rz.wiring(netlist, "X1")


def test_missing_netlist_and_subcircuit_fail(tmp_path):
    with pytest.raises(RzError, match="not found"):
        rz.read_netlist(tmp_path / "opamp.spice")
    with pytest.raises(RzError, match="no .subckt opamp"):
        rz.read_text(".subckt other a\nC1 x1 a 1f\n.ends other\n", "case")
    with pytest.raises(RzError, match="not closed"):
        rz.read_text(".subckt opamp a\nC1 x1 a 1f\n", "case")


# ---------------------------------------------------------------------------
# Rz segments of the extracted netlist
# ---------------------------------------------------------------------------
def test_rz_segments_leave_out_the_dummy():
    netlist = small()
    assert [length for _, length in rz.rz_segments(netlist)] == pytest.approx([3.04, 3.04])
    text = rz.with_length(SMALL.read_text(), netlist, 2.5)
    assert len(re.findall(r"rppd l=2\.5u", text)) == 2
    assert "X4 VSS VSS VSS rppd l=3.04u" in text


# ---------------------------------------------------------------------------
# Five percent rule
# ---------------------------------------------------------------------------
# An rppd segment line near the kit's at tt: 3154 Ohm at 12 um and 856 Ohm at
# 3.04 um, so about 79 Ohm of end terms.
SEGMENT = rz.segment_line(3.04, 12.0, 856.0, 3154.0)


@pytest.fixture(scope="module")
def design():
    return opamp.load(RECORD)


@pytest.mark.parametrize("factor, write", [(1.0499, False), (1.0501, True),
                                           (0.9501, False), (0.9499, True)])
def test_five_percent_both_ways(design, factor, write):
    record_rz = SEGMENT.resistance(design.rz_l) * design.rz_segments
    decision = rz.decide(record_rz * factor, design, SEGMENT, record_rz)
    assert decision.write is write
    if write:
        expected = round(SEGMENT.length(record_rz * factor / design.rz_segments), 2)
        assert decision.length == pytest.approx(expected)
        assert decision.length != design.rz_l
    else:
        assert decision.length == design.rz_l


def test_moves_refuses_no_resistance():
    with pytest.raises(RzError):
        rz.moves(1000.0, 0.0)


def test_length_snaps_to_the_grid_and_stays_in_range():
    # (851 - 76.3) / 256.5 = 3.021 um
    assert rz.length_for(1702.0, 2, SEGMENT) == pytest.approx(3.02)
    with pytest.raises(RzError, match="segment count must change"):
        rz.length_for(8000.0, 2, SEGMENT)


def test_rewrite_changes_only_rz_l_and_its_comment(design, tmp_path):
    text = RECORD.read_text()
    new = rz.rewrite(text, 3.24, 1702.4)
    changed = [(old, line) for old, line in zip(text.splitlines(), new.splitlines()) if old != line]
    assert changed == [
        ("# nulling resistor, rppd segments in series (1624 Ohm by the formula at tt)",
         "# nulling resistor, rppd segments in series (1702 Ohm by the formula at tt)"),
        ("l        = 2.89", "l        = 3.24"),
    ]
    path = tmp_path / "opamp.toml"
    path.write_text(new)
    assert opamp.load(path).rz_l == 3.24


@pytest.mark.parametrize("old, new, message", [
    (" (1624 Ohm by the formula at tt)", "", "no '\\(NNNN Ohm"),
    ("[opamp.rz]\n", "", "0 \\[opamp.rz\\] tables"),
    ("l        = 2.89\n", "", "no l line"),
])
def test_rewrite_refuses_an_unknown_format(old, new, message):
    text = RECORD.read_text()
    assert old in text
    with pytest.raises(RzError, match=message):
        rz.rewrite(text.replace(old, new), 3.24, 1702.0)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def test_model_gives_the_record_its_own_rz(design, tmp_path):
    found = rz.model(design, tmp_path)
    comment = int(re.search(r"\((\d+) Ohm by the formula", RECORD.read_text()).group(1))
    assert sizing.rz_formula(found.gm6, found.cc, found.c1) == pytest.approx(comment, abs=0.5)
    # the first cut reads the segment length off the line with its end terms,
    # so the drawn Rz sits on the formula but for the 0.01 um grid
    assert found.record_rz == pytest.approx(comment, rel=0.005)
    assert found.segment.ends > 0


def test_model_c1_takes_the_trim_dac(design, tmp_path):
    # the device C1 is the model's X1 node, the trim DAC's B side included
    typical = spice.CORNERS["tt"]
    found = rz.model(design, tmp_path)
    drive = sizing.passive_probe(design, [("tt", typical)], tmp_path / "drive")
    values = sizing.bias(design, typical, sizing.VCM, sizing.VCM,
                         drive[sizing.passive_key(typical)][2])
    assert found.c1 == pytest.approx(sizing.node_capacitance(values, "X1"), rel=1e-9)
    without = sizing.node_capacitance(dict(values, dac=False), "X1")
    assert found.c1 - without > 40 * FEMTO


@pytest.mark.parametrize("short, long_, r_short, r_long", [
    (3.04, 3.04, 856.0, 856.0), (12.0, 3.04, 3154.0, 856.0), (3.04, 12.0, 0.0, 3154.0),
    (3.04, 12.0, 3154.0, 856.0)])
def test_segment_line_refuses_two_points_without_a_line(short, long_, r_short, r_long):
    with pytest.raises(RzError, match="no resistance line"):
        rz.segment_line(short, long_, r_short, r_long)


def test_segment_line_against_the_sheet_figure():
    # 1 um wide rppd: about 260 Ohm a square on 1.006 um
    assert SEGMENT.slope == pytest.approx(256.5, rel=0.01)
    assert SEGMENT.length(SEGMENT.resistance(5.0)) == pytest.approx(5.0)


# The record's Rz with its end terms is about 1620 Ohm at tt, where the
# formula puts it with no wiring. About 100 fF on X1 moves the formula by
# 5 %, so 50 fF more than the case's 9.4 fF leaves the record and 300 fF
# lengthens Rz. A record drawn at 3.2 um, 10 % above the formula, is
# shortened with the case's wiring alone.
def with_wiring(tmp_path, farads):
    netlist = tmp_path / "opamp.spice"
    extra = f"Cbig x1 VSS {farads}\n" if farads else ""
    netlist.write_text(SMALL.read_text().replace(".ends opamp", f"{extra}.ends opamp"))
    return netlist


def test_drawn_wiring_leaves_the_record(tmp_path):
    record = tmp_path / "opamp.toml"
    record.write_text(RECORD.read_text())
    result = command(record, with_wiring(tmp_path, "50f"), "--write", "--work", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert "rz_l stays 2.89 um" in result.stdout
    assert record.read_text() == RECORD.read_text()


@pytest.mark.parametrize("drawn, farads, longer", [(3.2, "", False), (2.89, "300f", True)])
def test_wiring_past_the_limit_writes_both_ways(tmp_path, drawn, farads, longer):
    record = tmp_path / "opamp.toml"
    comment = int(re.search(r"\((\d+) Ohm by the formula", RECORD.read_text()).group(1))
    text = rz.rewrite(RECORD.read_text(), drawn, comment)
    record.write_text(text)
    netlist = with_wiring(tmp_path, farads)
    result = command(record, netlist, "--work", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert "would write rz_l" in result.stdout
    assert record.read_text() == text

    result = command(record, netlist, "--write", "--work", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    written = opamp.load(record)
    if longer:
        assert written.rz_l > drawn * 1.04
    else:
        assert written.rz_l < drawn * 0.96
    assert written.rz_segments == 2


@pytest.mark.parametrize("case", ["garbled.spice", "unit.spice", "no_x1.spice", "absent.spice"])
def test_command_fails_on_bad_netlists(case, tmp_path):
    result = command(RECORD, CASES / case, "--write", "--work", tmp_path / "work")
    assert result.returncode == 1
    assert result.stderr.startswith("rz: ")


def test_command_fails_on_a_missing_record(tmp_path):
    result = command(tmp_path / "opamp.toml", SMALL, "--work", tmp_path / "work")
    assert result.returncode == 1
    assert "design record not found" in result.stderr


# ---------------------------------------------------------------------------
# Rational fit and pole-zero reading
# ---------------------------------------------------------------------------
FREQUENCIES = np.logspace(0, math.log10(rz.TOP_HZ), 475)


def rational(poles, zeros, gain=3e4):
    """K (1 - s/z)... / (1 - s/p)... with s = j f; LHP poles and zeros are negative."""
    s = 1j * FREQUENCIES
    response = gain * np.ones_like(s)
    for pole in poles:
        response = response / (1 - s / pole)
    for zero in zeros:
        response = response * (1 - s / zero)
    return response


def matched(found, wanted):
    return [found[np.argmin(np.abs(found - value))] for value in wanted]


def test_fit_recovers_known_poles_and_zeros():
    poles = [-1.2e3, -60e6, -80e6, complex(-220e6, 80e6), complex(-220e6, -80e6)]
    zeros = [-64e6, -114e6, 440e6]
    result = rz.settle(FREQUENCIES, rational(poles, zeros))
    assert len(result.poles) == len(poles)
    for found, value in zip(matched(result.poles, poles), poles):
        assert abs(found - value) <= 0.01 * abs(value)
    finite = result.zeros[np.abs(result.zeros) < 1e12]
    assert len(finite) == len(zeros)
    for found, value in zip(matched(finite, zeros), zeros):
        assert abs(found - value) <= 0.01 * abs(value)


def test_fit_refuses_bad_data():
    with pytest.raises(RzError, match="too few"):
        rz.fit(FREQUENCIES[:5], rational([-1e3], [])[:5], 4)
    broken = rational([-1e3], [])
    broken[10] = np.nan
    with pytest.raises(RzError, match="non-finite"):
        rz.fit(FREQUENCIES, broken, 2)


# A second-stage family: the zero follows Cc (Rz - 1/gm6) with Rz = 525 Ohm/um
# times the length, and the second pole stays at 70 MHz.
CC         = 1.55e-12
PER_UM     = 525.0
INVERSE_GM = 324.0
POLES      = [-1.2e3, -70e6, -1e9]


def zero_at(length):
    return -1 / (2 * math.pi * CC * (PER_UM * length - INVERSE_GM))


def length_for_zero(frequency):
    return (1 / (2 * math.pi * CC * frequency) + INVERSE_GM) / PER_UM


def readings(centre, steps):
    lengths = [centre * step for step in steps]
    fits = [rz.settle(FREQUENCIES, rational(POLES, [zero_at(length)])) for length in lengths]
    return rz.read(lengths, fits)


def test_zero_on_the_pole_is_told_from_twice_the_pole():
    on = length_for_zero(70e6)
    twice = length_for_zero(140e6)

    # on the pole the pair cancels, so it is read from either side
    on_readings = readings(on, (0.8, 1.25))
    twice_readings = readings(twice, (0.8, 1.0, 1.25))
    assert rz.ratio_at(on_readings, on) == pytest.approx(1.0, rel=0.01)
    assert twice_readings[1].ratio == pytest.approx(2.0, rel=0.01)
    assert abs(twice_readings[1].pole) == pytest.approx(70e6, rel=0.01)
    assert twice_readings[1].dominant == pytest.approx(1.2e3, rel=0.01)

    length, bracketed = rz.meeting(on_readings)
    assert bracketed
    assert length == pytest.approx(on, rel=0.01)
    length, bracketed = rz.meeting(twice_readings)
    assert length == pytest.approx(on, rel=0.01)
    assert not bracketed


def test_reading_refuses_a_zero_that_does_not_move():
    fixed = rz.settle(FREQUENCIES, rational(POLES, [-140e6]))
    with pytest.raises(RzError, match="no zero moves"):
        rz.read([3.0, 3.5], [fixed, fixed])
    with pytest.raises(RzError, match="two segment lengths"):
        rz.read([3.0], [fixed])
