# ============================================================================
# test_primitives.py    parameter checks and primitive placement
# ============================================================================

import copy
from collections import Counter
from pathlib import Path

import pytest

import edits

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
    "cap_side_below_plate":      ("cc_array", "side",         2.39),
    "cap_side_off_grid":         ("cc_array", "side",         8.005),
    "cap_spacing_below_rule":    ("cc_array", "spacing",      0.59),
    "cap_spacing_off_grid":      ("cc_array", "spacing",      4.485),
    "cap_no_units":              ("cc_array", "units",        0),
    "cap_odd_units_two_groups":  ("cc_array", "units",        15),
    "cap_three_groups":          ("cc_array", "groups",       3),
    "cap_boolean_groups":        ("cc_array", "groups",       True),
    "cap_unknown_key":           ("cc_array", "fingers",      2),
    "rppd_narrow":               ("rz_array", "w",            0.49),
    "rppd_short":                ("rz_array", "l",            0.49),
    "rppd_off_grid":             ("rz_array", "l",            3.405),
    "rppd_no_segments":          ("rz_array", "segments",     0),
    "rppd_unknown_connection":   ("rz_array", "connection",   "chain"),
    "rppd_unknown_key":          ("rz_array", "bends",        1),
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
    entry = design["pair_p"]
    rows = primitives.plan(design, "pair_p").rows
    assert len(rows) == entry["rows"]
    groups = entry["fingers"] // entry["rows"] // 2
    for index, slots in enumerate(rows):
        group = ["A", "B", "B", "A"] if index % 2 == 0 else ["B", "A", "A", "B"]
        assert slots == [DUMMY] + group * groups + [DUMMY], index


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
    one_row = copy.deepcopy(design)
    one_row["mirror_p"].pop("rows", None)
    one_row["mirror_p"]["ratios"] = [1, 5]
    slots = primitives.plan(one_row, "mirror_p").rows[0][1:-1]
    assert slots.count("D0") == 1
    middle = (len(slots) - 1) / 2
    assert abs(slots.index("D0") - middle) <= 0.5, slots


def test_folded_bias_mirror_has_the_diode_at_its_centre(design):
    entry = design["mirror_p"]
    grid = [slots[1:-1] for slots in primitives.plan(design, "mirror_p").rows]
    assert len(grid) == entry["rows"]
    counts = Counter(name for slots in grid for name in slots if name != DUMMY)
    assert counts == {f"D{k}": ratio for k, ratio in enumerate(entry["ratios"])}
    found = [(row, column) for row, slots in enumerate(grid)
             for column, name in enumerate(slots) if name == "D0"]
    assert found == [((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)]


def test_mirror_row_has_end_dummies(design):
    assert len(primitives.plan(design, "mirror_n").rows) == 1
    for cell in ("mirror_n", "mirror_p"):
        rows = primitives.plan(design, cell).rows
        for slots in rows:
            assert slots[0] == slots[-1] == DUMMY

            # fillers that square a folded array sit at the row ends only
            drawn = [index for index, name in enumerate(slots) if name != DUMMY]
            assert drawn == list(range(drawn[0], drawn[-1] + 1)), slots
        fillers = sum(slots[1:-1].count(DUMMY) for slots in rows)
        assert fillers == len(rows) * (len(rows[0]) - 2) - sum(design[cell]["ratios"])


# ---------------------------------------------------------------------------
# Passive arrays
# ---------------------------------------------------------------------------

def test_cap_limits_pass_at_the_rule(design):
    edited = changed(changed(design, "cc_array", "side", primitives.PLATE_MIN),
                     "cc_array", "spacing", primitives.MIM_SPACE)
    plan = primitives.plan(edited, "cc_array")
    assert plan.side == pytest.approx(2.40) and plan.spacing == pytest.approx(0.60)


def test_cap_grid_has_a_dummy_ring(design):
    plan = primitives.plan(design, "cc_array")
    grid = plan.rows
    units = design["cc_array"]["units"]
    rows, columns = primitives._grid_shape(units)
    assert (len(grid), len(grid[0])) == (rows + 2, columns + 2)
    ring = grid[0] + grid[-1] + [row[0] for row in grid] + [row[-1] for row in grid]
    assert set(ring) == {DUMMY}
    inner = [name for row in grid[1:-1] for name in row[1:-1]]
    assert DUMMY not in inner
    assert Counter(inner) == {"T0": units // 2, "T1": units // 2}


def centres(grid):
    spots = {name: [(row, column) for row, slots in enumerate(grid)
                    for column, slot in enumerate(slots) if slot == name]
             for name in ("T0", "T1")}
    return {name: tuple(sum(axis) / len(points) for axis in zip(*points))
            for name, points in spots.items()}


# The searched record's 14 units lie on two rows of seven, where two halves
# of seven units cannot share a centroid.
@edits.listed_miss("miss:primitives:cc-halves-centroid")
def test_cap_halves_share_centroid(design):
    found = centres(primitives.plan(design, "cc_array").rows)
    assert found["T0"] == found["T1"]


@pytest.mark.parametrize("units", [4, 8, 16])
def test_cap_halves_of_even_rows_and_columns_share_centroid(design, units):
    found = centres(primitives.plan(changed(design, "cc_array", "units", units), "cc_array").rows)
    assert found["T0"] == found["T1"]


@pytest.mark.parametrize("units, shape", [(16, (4, 4)), (12, (3, 4)), (6, (2, 3)), (7, (1, 7))])
def test_cap_grid_is_nearly_square(design, units, shape):
    edited = changed(changed(design, "cc_array", "units", units), "cc_array", "groups", 1)
    grid = primitives.plan(edited, "cc_array").rows
    assert (len(grid) - 2, len(grid[0]) - 2) == shape


def test_rppd_parallel_ends(design):
    plan = primitives.plan(changed(design, "rz_array", "connection", "parallel"), "rz_array")
    assert plan.ports == ["R0", "R1", "VSS"]
    assert {plan.ends[name] for name in plan.segments()} == {("R0", "R1")}


def test_rppd_series_ends_and_dummies(design):
    plan = primitives.plan(changed(design, "rz_array", "segments", 3), "rz_array")
    assert plan.slots == [DUMMY, "S0", "S1", "S2", DUMMY]
    assert [plan.ends[name] for name in plan.segments()] == [("R0", "R1"), ("R1", "R2"), ("R2", "R3")]
    assert plan.ends[DUMMY] == ("VSS", "VSS")
    assert plan.ports == ["R0", "R1", "R2", "R3", "VSS"]


# ---------------------------------------------------------------------------
# Folded mirror arrays
# ---------------------------------------------------------------------------

FOLDS = [([1, 5, 53], 5), ([1, 2, 53], 5), ([1, 5, 53], 3), ([2, 2, 4], 3),
         ([3, 4], 2), ([1, 1, 1], 1), ([2, 6, 10], 4), ([5, 7, 9], 3),
         ([1, 5, 62], 5), ([1, 5, 60], 5)]


@pytest.mark.parametrize("ratios, rows", FOLDS)
def test_fold_keeps_fillers_at_row_ends(ratios, rows):
    grid = primitives.fold(ratios, rows)
    assert len(grid) == rows
    for row in grid:
        assert len(row) == len(grid[0])
        assert None not in row[1:-1]
    for device, count in enumerate(ratios):
        assert sum(row.count(device) for row in grid) == count


@pytest.mark.parametrize("ratios, rows", FOLDS)
def test_fold_is_point_symmetric_but_for_two_units(ratios, rows):
    grid = primitives.fold(ratios, rows)
    height, width = len(grid), len(grid[0])
    for device, count in enumerate(ratios):
        slots = [(r, c) for r in range(height) for c in range(width) if grid[r][c] == device]
        mirrored = sum(1 for r, c in slots if grid[height - 1 - r][width - 1 - c] == device)
        # an odd unit left over, and the unit the largest device lends it
        assert mirrored >= count - 2


def test_fold_puts_the_smallest_odd_device_at_the_centre():
    grid = primitives.fold([1, 5, 53], 5)
    assert grid[2][len(grid[0]) // 2] == 0
    grid = primitives.fold([53, 5, 1], 5)
    assert grid[2][len(grid[0]) // 2] == 2


def test_folded_mirror_plan_has_dummies_at_row_ends_only(design):
    entry = dict(design["mirror_p"], rows=5)
    plan = primitives.mirror_array("mirror_p", entry)
    for row in plan.rows:
        assert row[0] == DUMMY and row[-1] == DUMMY
        inner = row[1:-1]
        while inner and inner[0] == DUMMY:
            inner = inner[1:]
        while inner and inner[-1] == DUMMY:
            inner = inner[:-1]
        assert DUMMY not in inner


@pytest.mark.parametrize("rows", [0, -1, True, 2.0, 1000])
def test_mirror_rows_refused(design, rows):
    entry = dict(design["mirror_p"], rows=rows)
    with pytest.raises(ParameterError, match="rows"):
        primitives.mirror_array("mirror_p", entry)


@pytest.mark.parametrize("units7", [53, 60, 61, 62, 63, 64])
def test_fold_keeps_small_devices_near_the_centre(units7):
    # M8 and M5 stay within a slot or two of the centre whatever M7's parity
    grid = primitives.fold([1, 5, units7], 5)
    height, width = len(grid), len(grid[0])
    for device, count in ((0, 1), (1, 5)):
        slots = [(r, c) for r in range(height) for c in range(width) if grid[r][c] == device]
        row = sum(r for r, _ in slots) / count - (height - 1) / 2
        column = sum(c for _, c in slots) / count - (width - 1) / 2
        assert abs(row) <= 0.5 and abs(column) <= 1.0, (device, row, column)
