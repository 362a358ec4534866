# ============================================================================
# test_primitives.py    parameter checks and primitive placement
# ============================================================================

import copy
from collections import Counter
from pathlib import Path

import pytest

from overtrim import primitives, record
from overtrim.primitives import DUMMY, ParameterError, interdigitate

ROOT   = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "primitives.toml"


@pytest.fixture(scope="module")
def design():
    return record.load(RECORD)


def changed(design, cell, key, value):
    edited = copy.deepcopy(design)
    edited[cell][key] = value
    return edited


# ---------------------------------------------------------------------------
# Bad parameters
# ---------------------------------------------------------------------------

BAD = {
    "finger_below_minimum":      ("pair_p",   "finger_w",     0.29),
    "finger_off_grid":           ("pair_p",   "finger_w",     0.305),
    "unit_finger_below_minimum": ("mirror_n", "unit_w",       0.29),
    "unit_finger_off_grid":      ("mirror_n", "unit_w",       0.305),
    "zero_fingers":              ("pair_p",   "fingers",      0),
    "zero_unit_fingers":         ("mirror_p", "unit_fingers", 0),
    "fingers_not_abba":          ("pair_p",   "fingers",      18),
    "unknown_pair_type":         ("pair_p",   "type",         "nfet"),
    "unknown_mirror_type":       ("mirror_n", "type",         "nfet"),
    "pmos_length_short":         ("pair_p",   "l",            0.39),
    "nmos_length_short":         ("mirror_n", "unit_l",       0.44),
    "ratio_zero":                ("mirror_p", "ratios",       [1, 0]),
    "ratio_negative":            ("mirror_p", "ratios",       [1, -1]),
    "ratio_fraction":            ("mirror_p", "ratios",       [1, 1.5]),
    "ratio_boolean":             ("mirror_p", "ratios",       [1, True]),
    "ratio_string":              ("mirror_p", "ratios",       [1, "2"]),
    "one_ratio":                 ("mirror_p", "ratios",       [6]),
    "no_ratios":                 ("mirror_p", "ratios",       []),
    "unknown_pair_key":          ("pair_p",   "spacing",      0.77),
    "unknown_mirror_key":        ("mirror_n", "nf",           3),
    "unknown_primitive":         ("mirror_n", "primitive",    "ring_array"),
}


@pytest.mark.parametrize("case", list(BAD))
def test_bad_parameter_named_with_value(design, case):
    cell, key, value = BAD[case]
    with pytest.raises(ParameterError) as caught:
        primitives.plan(changed(design, cell, key, value), cell)
    message = str(caught.value)
    assert key in message, message
    assert repr(value) in message, message


def test_committed_cells_plan(design):
    for cell in design:
        primitives.plan(design, cell)


# ---------------------------------------------------------------------------
# Common-centroid pair
# ---------------------------------------------------------------------------

def centroid(slots, device):
    columns = [column for column, name in enumerate(slots) if name == device]
    return sum(columns) / len(columns)


def test_pair_rows_are_abba_then_baab(design):
    rows = primitives.plan(design, "pair_p").rows
    assert len(rows) == 2
    groups = design["pair_p"]["fingers"] // 4
    assert rows[0] == [DUMMY] + ["A", "B", "B", "A"] * groups + [DUMMY]
    assert rows[1] == [DUMMY] + ["B", "A", "A", "B"] * groups + [DUMMY]


def test_pair_rows_share_centroid(design):
    for slots in primitives.plan(design, "pair_p").rows:
        assert centroid(slots, "A") == centroid(slots, "B")


def test_pair_fingers_per_device(design):
    plan = primitives.plan(design, "pair_p")
    counts = Counter(device for _, _, device in plan.units() if device != DUMMY)
    assert counts == {"A": design["pair_p"]["fingers"], "B": design["pair_p"]["fingers"]}


# ---------------------------------------------------------------------------
# Interdigitated mirror
# ---------------------------------------------------------------------------

RATIOS = [[1, 5], [5, 1], [2, 2], [1, 1], [3, 5], [5, 3], [2, 4], [4, 2],
          [1, 1, 1], [1, 2, 3], [3, 2, 1], [4, 1, 1], [2, 3, 4, 5], [7, 1]]


@pytest.mark.parametrize("ratios", RATIOS, ids=str)
def test_unit_counts_follow_ratios(ratios):
    slots = interdigitate(ratios)
    assert Counter(slots) == {device: count for device, count in enumerate(ratios)}


@pytest.mark.parametrize("ratios", [[1, 5], [5, 1], [2, 4], [4, 2], [3, 5], [5, 3]], ids=str)
def test_swapped_ratios_mirror(ratios):
    forward = interdigitate(ratios)
    swapped = [1 - device for device in interdigitate(ratios[::-1])]
    assert swapped in (forward, forward[::-1])


def test_equal_ratios_are_symmetric():
    slots = interdigitate([2, 2])
    assert slots == slots[::-1]
    assert centroid(slots, 0) == centroid(slots, 1)


def test_single_unit_next_to_middle(design):
    slots = primitives.plan(design, "mirror_p").rows[0][1:-1]
    assert slots.count("D0") == 1
    middle = (len(slots) - 1) / 2
    assert abs(slots.index("D0") - middle) <= 0.5, slots


def test_mirror_row_has_end_dummies(design):
    for cell in ("mirror_n", "mirror_p"):
        slots = primitives.plan(design, cell).rows[0]
        assert slots[0] == slots[-1] == DUMMY
        assert DUMMY not in slots[1:-1]
