# ============================================================================
# test_check_resistors.py    rppd sizes of extracted netlists against the record
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from edits import adding, resize, without
from overtrim import record
from overtrim.checks import resistors
from overtrim.checks.resistors import NetlistError
from overtrim.record import RecordError

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "resistors"
RECORD   = CASES / "record.toml"
RZ_ARRAY = (CASES / "rz_array.spice").read_text()
CC_ARRAY = (CASES / "cc_array.spice").read_text()

PARALLEL = """\
.subckt rz_parallel R0 R1 VSS
X0 VSS VSS VSS rppd l=5u w=2u b=0
X1 R0 R1 VSS rppd l=5u w=2u b=0
X2 R1 R0 VSS rppd l=5u w=2u b=0
X3 R0 R1 VSS rppd l=5u w=2u b=0
X4 VSS VSS VSS rppd l=5u w=2u b=0
.ends rz_parallel
"""


@pytest.fixture(scope="module")
def design():
    return record.load(RECORD)


def netlist(tmp_path, cell, text):
    path = tmp_path / f"{cell}.spice"
    path.write_text(text)
    return path


def run_check(*netlists, record_path=RECORD):
    command = [sys.executable, "-m", "overtrim.checks.resistors", str(record_path)]
    return subprocess.run(command + [str(path) for path in netlists], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def failures(design, path):
    report = resistors.check(design, path)
    assert not report.passed
    assert all("rppd" in message for message in report.failures)
    return report.failures


# ---------------------------------------------------------------------------
# Clean netlists
# ---------------------------------------------------------------------------

def test_clean_rz_array_passes(design, tmp_path):
    report = resistors.check(design, netlist(tmp_path, "rz_array", RZ_ARRAY))
    assert report.passed
    assert report.lines() == ["pass rz_array: 4 resistors match the record"]
    assert abs(report.worst.percent) < 1e-9


def test_clean_rz_array_passes_in_reverse_order(design, tmp_path):
    lines = RZ_ARRAY.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(".subckt"))
    end = next(k for k, line in enumerate(lines) if line.startswith(".ends"))
    shuffled = lines[:start + 1] + lines[start + 1:end][::-1] + lines[end:]
    assert shuffled != lines
    assert resistors.check(design, netlist(tmp_path, "rz_array", "\n".join(shuffled))).passed


def test_continuation_lines_and_case(design, tmp_path):
    text = """\
* rz_array with continuation lines
.SUBCKT RZ_ARRAY R0 R1
+ R2 VSS
X0 r1 r2
* a comment inside a continued statement
+ vss RPPD
+ L = 3040N W=0.001M
+ B=0
X1 R1 R0 VSS rppd l=3.04e-6 w=1u
X2 VSS VSS VSS rppd l=3.04u w=1u b=0
X3 VSS VSS VSS rppd
+ l=3.04u w=1u b=0
Rfloat0 net_0_0 0 1e15
.ENDS
"""
    report = resistors.check(design, netlist(tmp_path, "rz_array", text))
    assert report.passed, report.failures
    assert report.found == 4


def test_parallel_segments_pass_either_way_round(design, tmp_path):
    assert resistors.check(design, netlist(tmp_path, "rz_parallel", PARALLEL)).passed


def test_clean_cells_from_command_line(tmp_path):
    rz = netlist(tmp_path, "rz_array", RZ_ARRAY)
    cc = netlist(tmp_path, "cc_array", CC_ARRAY)
    result = run_check(rz, cc)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["pass rz_array: 4 resistors match the record",
                                          "pass cc_array: 0 resistors match the record"]


# ---------------------------------------------------------------------------
# Body sizes at the 1 % limit
# ---------------------------------------------------------------------------

RECORDED = {"w": 1.0, "l": 3.04}


@pytest.mark.parametrize("figure", ["w", "l"])
@pytest.mark.parametrize("factor", [1.009, 0.991])
def test_just_inside_limit_passes(design, tmp_path, figure, factor):
    text = resize(RZ_ARRAY, "X1", **{figure: RECORDED[figure] * factor})
    report = resistors.check(design, netlist(tmp_path, "rz_array", text))
    assert report.passed, report.failures
    assert report.worst.name == "X1" and report.worst.figure == figure


@pytest.mark.parametrize("figure", ["w", "l"])
@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_just_outside_limit_fails(design, tmp_path, figure, factor):
    value = RECORDED[figure] * factor
    text = resize(RZ_ARRAY, "X1", **{figure: value})
    messages = failures(design, netlist(tmp_path, "rz_array", text))
    sign = "+" if factor > 1 else "-"
    assert messages == [f"rppd X1 between R0 and R1: {figure} = {value:.6g} um, "
                        f"record {RECORDED[figure]:g} um ({sign}1.10 %)"]


def test_planted_long_segment_message(design, tmp_path):
    path = netlist(tmp_path, "rz_array", resize(RZ_ARRAY, "X1", l=3.08))
    assert resistors.check(design, path).lines() == [
        "fail rz_array: rppd X1 between R0 and R1: l = 3.08 um, record 3.04 um (+1.32 %)",
        "fail rz_array: worst rppd deviation l of X1, +1.32 %",
    ]


def test_planted_long_dummy_fails(design, tmp_path):
    path = netlist(tmp_path, "rz_array", resize(RZ_ARRAY, "X2", l=3.08))
    assert failures(design, path) == [
        "rppd X2 between VSS and VSS: l = 3.08 um, record 3.04 um (+1.32 %)"]


# ---------------------------------------------------------------------------
# Worst deviation in either order
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("X0", "X1"), ("X1", "X0")])
def test_worst_is_largest_in_either_order(design, tmp_path, first, second):
    text = resize(resize(RZ_ARRAY, first, l=3.04 * 1.02), second, l=3.04 * 0.97)
    report = resistors.check(design, netlist(tmp_path, "rz_array", text))
    assert len(report.failures) == 2
    assert report.worst.name == second
    assert report.worst.percent == pytest.approx(-3.0)
    assert report.lines()[-1] == f"fail rz_array: worst rppd deviation l of {second}, -3.00 %"


@pytest.mark.parametrize("small, large", [("w", "l"), ("l", "w")])
def test_worst_across_figures(design, tmp_path, small, large):
    text = resize(RZ_ARRAY, "X3", **{small: RECORDED[small] * 1.004,
                                     large: RECORDED[large] * 1.006})
    report = resistors.check(design, netlist(tmp_path, "rz_array", text))
    assert report.passed
    assert (report.worst.name, report.worst.figure) == ("X3", large)


# ---------------------------------------------------------------------------
# Missing, extra and misplaced resistors
# ---------------------------------------------------------------------------

def test_missing_segment_fails(design, tmp_path):
    path = netlist(tmp_path, "rz_array", without(RZ_ARRAY, "X0"))
    assert failures(design, path) == [
        "rppd between R1 and R2: 0 found (none), record 1 (1 missing)"]


def test_missing_dummy_fails(design, tmp_path):
    path = netlist(tmp_path, "rz_array", without(RZ_ARRAY, "X3"))
    assert failures(design, path) == [
        "rppd between VSS and VSS: 1 found (X2), record 2 (1 missing)"]


def test_extra_segment_fails(design, tmp_path):
    text = adding(RZ_ARRAY, "X9 R2 R1 VSS rppd l=3.04u w=1u b=0", "rz_array")
    assert failures(design, netlist(tmp_path, "rz_array", text)) == [
        "rppd between R1 and R2: 2 found (X0, X9), record 1 (1 extra)"]


def test_multiplier_counts_as_extra(design, tmp_path):
    text = RZ_ARRAY.replace("X0 R1 R2 VSS rppd l=3.04u w=1u b=0",
                            "X0 R1 R2 VSS rppd l=3.04u w=1u b=0 m=2")
    assert failures(design, netlist(tmp_path, "rz_array", text)) == [
        "rppd between R1 and R2: 2 found (X0, X0), record 1 (1 extra)"]


def test_wrong_pair_fails(design, tmp_path):
    text = RZ_ARRAY.replace("X0 R1 R2 VSS", "X0 R0 R2 VSS")
    assert failures(design, netlist(tmp_path, "rz_array", text)) == [
        "rppd X0 between R0 and R2: the record has no rppd between these nets",
        "rppd between R1 and R2: 0 found (none), record 1 (1 missing)",
    ]


def test_bulk_off_rail_fails(design, tmp_path):
    text = RZ_ARRAY.replace("X1 R1 R0 VSS", "X1 R1 R0 R0")
    assert failures(design, netlist(tmp_path, "rz_array", text)) == [
        "rppd X1 between R0 and R1: bulk on R0, record VSS"]


def test_bent_segment_fails(design, tmp_path):
    text = RZ_ARRAY.replace("X1 R1 R0 VSS rppd l=3.04u w=1u b=0", "X1 R1 R0 VSS rppd l=3.04u w=1u b=1")
    assert failures(design, netlist(tmp_path, "rz_array", text)) == [
        "rppd X1 between R0 and R1: b = 1 bends, record straight"]


def test_faults_fail_from_command_line(tmp_path):
    path = netlist(tmp_path, "rz_array", without(RZ_ARRAY, "X2"))
    result = run_check(path)
    assert result.returncode == 1
    assert result.stdout.startswith("fail rz_array: rppd")
    assert "pass" not in result.stdout


# ---------------------------------------------------------------------------
# Cells without rppd
# ---------------------------------------------------------------------------

def test_capacitor_cell_without_rppd_passes(design, tmp_path):
    report = resistors.check(design, netlist(tmp_path, "cc_array", CC_ARRAY))
    assert report.passed
    assert report.found == 0 and report.worst is None


def test_rppd_in_capacitor_cell_fails(design, tmp_path):
    text = CC_ARRAY.replace(".ends cc_array", "X99 T0 B VSS rppd l=3.04u w=1u\n.ends cc_array")
    assert failures(design, netlist(tmp_path, "cc_array", text)) == [
        "rppd X99 between B and T0: the record has no rppd in cc_array (cmim_array)"]


# ---------------------------------------------------------------------------
# Unreadable inputs
# ---------------------------------------------------------------------------

GARBLED = {
    "no_subckt":          "\n".join(line for line in RZ_ARRAY.splitlines()
                                    if not line.startswith((".subckt", ".ends"))),
    "other_subckt":       RZ_ARRAY.replace("rz_array R0", "rz_other R0"),
    "not_closed":         without(RZ_ARRAY, ".ends"),
    "twice":              RZ_ARRAY + RZ_ARRAY,
    "no_l":               RZ_ARRAY.replace("X1 R1 R0 VSS rppd l=3.04u", "X1 R1 R0 VSS rppd"),
    "no_w":               RZ_ARRAY.replace("X1 R1 R0 VSS rppd l=3.04u w=1u", "X1 R1 R0 VSS rppd l=3.04u"),
    "double_suffix":      RZ_ARRAY.replace("X1 R1 R0 VSS rppd l=3.04u", "X1 R1 R0 VSS rppd l=3.04uu"),
    "word":               RZ_ARRAY.replace("X1 R1 R0 VSS rppd l=3.04u", "X1 R1 R0 VSS rppd l=abc"),
    "bare_exponent":      RZ_ARRAY.replace("X1 R1 R0 VSS rppd l=3.04u", "X1 R1 R0 VSS rppd l=3.4e"),
    "expression":         RZ_ARRAY.replace("X1 R1 R0 VSS rppd l=3.04u", "X1 R1 R0 VSS rppd l={lseg}"),
    "zero_width":         RZ_ARRAY.replace("X1 R1 R0 VSS rppd l=3.04u w=1u", "X1 R1 R0 VSS rppd l=3.04u w=0"),
    "empty_value":        RZ_ARRAY.replace("X1 R1 R0 VSS rppd l=3.04u", "X1 R1 R0 VSS rppd l= "),
    "two_nodes":          RZ_ARRAY.replace("X1 R1 R0 VSS rppd", "X1 R1 R0 rppd"),
    "stray_token":        RZ_ARRAY.replace("X1 R1 R0 VSS rppd l=3.04u w=1u b=0",
                                           "X1 R1 R0 VSS rppd l=3.04u w=1u b=0 $ segment"),
    "half_multiplier":    RZ_ARRAY.replace("X1 R1 R0 VSS rppd l=3.04u w=1u b=0",
                                           "X1 R1 R0 VSS rppd l=3.04u w=1u b=0 m=0.5"),
    "leading_plus":       "+ R0 R1\n" + RZ_ARRAY,
    "r_element":          adding(RZ_ARRAY, "R5 R0 R1 rppd l=3.04u w=1u", "rz_array"),
    "hierarchy":          adding(RZ_ARRAY, "X8 R0 R1 VSS segment", "rz_array") +
                          ".subckt segment A B S\nX0 A B S rppd l=3.04u w=1u\n.ends segment\n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_netlist_raises(design, tmp_path, case):
    with pytest.raises(NetlistError):
        resistors.check(design, netlist(tmp_path, "rz_array", GARBLED[case]))


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_netlist_exits_2(tmp_path, case):
    result = run_check(netlist(tmp_path, "rz_array", GARBLED[case]))
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("error rz_array: rppd check can't run")


def test_missing_file_raises(design, tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        resistors.check(design, tmp_path / "rz_array.spice")


def test_unknown_cell_raises(design, tmp_path):
    with pytest.raises(RecordError, match="nocell"):
        resistors.check(design, netlist(tmp_path, "nocell", RZ_ARRAY.replace("rz_array", "nocell")))


def test_missing_file_and_unknown_cell_exit_2(tmp_path):
    clean = netlist(tmp_path, "rz_array", RZ_ARRAY)
    unknown = netlist(tmp_path, "nocell", RZ_ARRAY.replace("rz_array", "nocell"))
    for path in (tmp_path / "absent" / "rz_array.spice", unknown):
        result = run_check(clean, path)
        assert result.returncode == 2
        assert result.stdout == "pass rz_array: 4 resistors match the record\n"
        assert result.stderr.startswith(f"error {path.stem}: rppd check can't run")


def test_error_outranks_failure(tmp_path):
    failing = netlist(tmp_path, "rz_array", without(RZ_ARRAY, "X0"))
    absent = tmp_path / "cc_array.spice"
    for order in ((failing, absent), (absent, failing)):
        assert run_check(*order).returncode == 2


def test_unreadable_record_exits_2(tmp_path):
    broken = tmp_path / "record.toml"
    broken.write_text("[rz_array\n")
    result = run_check(netlist(tmp_path, "rz_array", RZ_ARRAY), record_path=broken)
    assert result.returncode == 2
    assert result.stdout == ""


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("3.4u", 3.4e-6), ("3400n", 3.4e-6), ("1MEG", 1e6), ("2mil", 50.8e-6),
    ("1e-6", 1e-6), (".5u", 0.5e-6), ("4.", 4.0), ("1e3k", 1e6), ("2m", 2e-3),
])
def test_numbers(text, value):
    assert resistors.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["3.4uu", "abc", "3.4um", "1e", "", "u", "1.2.3", "nan", "inf"])
def test_bad_numbers(text):
    with pytest.raises(ValueError):
        resistors.number(text)
