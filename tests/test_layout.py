# ============================================================================
# test_layout.py    gate areas and centroids of the drawn primitives
# ============================================================================

import random
import re
from pathlib import Path

import klayout.db as db
import pytest

import klayout_run
from overtrim import primitives, record
from overtrim.checks.layout import separation as halves_apart
from overtrim.extract import ExtractError, extract
from overtrim.extract import rows as rows_of
from overtrim.primitives import DUMMY

ROOT      = Path(__file__).resolve().parents[1]
RECORD    = ROOT / "designs" / "primitives.toml"
TOLERANCE = 1e-3
ONE_DBU   = 1.0
SEED      = 2024

# The first A after the left dummy of row 0 and the B beside it, so A moves
# one pitch right and B one pitch left, the smallest exchange of an A and a B.
SWAP = (1, 2)

SWAP_DRIVER = """\
import sys

sys.path.insert(0, root)

import klayout.db as db

from overtrim import primitives, record
from overtrim.layout import arrays

plan = primitives.plan(record.load(design), cell)
first, second = int(first), int(second)
slots = plan.rows[0]
slots[first], slots[second] = slots[second], slots[first]
layout = db.Layout()
arrays.draw(layout, plan)
layout.write(out)
"""


# ---------------------------------------------------------------------------
# Drawing through klayout
# ---------------------------------------------------------------------------

def run_klayout(script, **variables):
    result = klayout_run.run(script, **variables)
    assert result.returncode == 0, f"{script} failed:\n{result.stdout}{result.stderr}"
    out = Path(variables["out"])
    assert out.is_file(), f"{script} wrote no {out}"
    return out


def draw_cell(folder, cell):
    out = folder / f"{cell}.gds"
    return run_klayout(klayout_run.BUILD, design=RECORD, cell=cell, out=out)


def sizes(cell):
    return record.load(RECORD)[cell]


def plan_of(cell):
    return primitives.plan(record.load(RECORD), cell)


# ---------------------------------------------------------------------------
# Centroids
# ---------------------------------------------------------------------------

def by_gate(transistors, net):
    return [item for item in transistors if item.gate == net]


def separation(transistors):
    return halves_apart(by_gate(transistors, "GA"), by_gate(transistors, "GB"))


def pitch(row):
    xs = sorted(item.centroid[0] for item in row)
    steps = {round(b - a) for a, b in zip(xs, xs[1:])}
    assert len(steps) == 1, f"units of a row are not evenly spaced: {sorted(steps)} dbu"
    return steps.pop()


# ---------------------------------------------------------------------------
# Fixtures, each cell drawn and extracted once
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("gds")


@pytest.fixture(scope="module")
def pair(folder):
    return extract(draw_cell(folder, "pair_p"))


@pytest.fixture(scope="module", params=["mirror_n", "mirror_p"])
def mirror(request, folder):
    return request.param, extract(draw_cell(folder, request.param))


@pytest.fixture(scope="module")
def swapped(folder):
    slots = plan_of("pair_p").rows[0]
    assert (slots[SWAP[0]], slots[SWAP[1]]) == ("A", "B"), f"row 0 starts {slots[:4]}"
    driver = folder / "swap_driver.py"
    driver.write_text(SWAP_DRIVER)
    out = folder / "pair_p_swapped.gds"
    run_klayout(driver, root=ROOT, design=RECORD, cell="pair_p",
                first=SWAP[0], second=SWAP[1], out=out)
    return extract(out)


# ---------------------------------------------------------------------------
# Gate area of the pair
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("net, drain", [("GA", "DA"), ("GB", "DB")])
def test_pair_device_area(pair, net, drain):
    entry = sizes("pair_p")
    expected = entry["fingers"] * entry["finger_w"] * entry["l"]
    device = by_gate(pair, net)

    assert len(device) == entry["fingers"]
    area = sum(item.area_um2 for item in device)
    assert area == pytest.approx(expected, rel=TOLERANCE)
    for item in device:
        assert item.kind == entry["type"]
        assert {item.source, item.drain} == {"S", drain}
        assert item.w == pytest.approx(entry["finger_w"], rel=TOLERANCE)
        assert item.l == pytest.approx(entry["l"], rel=TOLERANCE)


def test_pair_dummies(pair):
    plan = plan_of("pair_p")
    slots = sum(slot == DUMMY for row in plan.rows for slot in row)
    dummies = by_gate(pair, plan.rail)

    assert len(dummies) == slots * plan.ng
    for item in dummies:
        assert {item.source, item.drain} == {plan.rail}
    assert len(pair) == len(dummies) + len(by_gate(pair, "GA")) + len(by_gate(pair, "GB"))


# ---------------------------------------------------------------------------
# Width and length of the mirrors
# ---------------------------------------------------------------------------

def test_mirror_devices(mirror):
    cell, transistors = mirror
    entry = sizes(cell)
    plan = plan_of(cell)
    names = [name for name in plan.nets if name != DUMMY]
    assert len(names) == len(entry["ratios"])

    counted = 0
    for name, ratio in zip(names, entry["ratios"]):
        device = [item for item in transistors
                  if item.gate == "D0" and {item.source, item.drain} == {name, plan.rail}]
        counted += len(device)

        assert len(device) == ratio * entry["unit_fingers"], name
        width = sum(item.w for item in device)
        assert width == pytest.approx(entry["unit_w"] * ratio, rel=TOLERANCE), name
        area = sum(item.area_um2 for item in device)
        assert area == pytest.approx(entry["unit_w"] * ratio * entry["unit_l"], rel=TOLERANCE), name
        for item in device:
            assert item.kind == entry["type"]
            assert item.l == pytest.approx(entry["unit_l"], rel=TOLERANCE), name

    # two row ends, and the fillers that square a folded array
    slots = sum(row.count(DUMMY) for row in plan.rows)
    assert slots >= 2 * len(plan.rows)
    dummies = by_gate(transistors, plan.rail)
    assert len(dummies) == slots * entry["unit_fingers"]
    for item in dummies:
        assert {item.source, item.drain} == {plan.rail}
    assert len(transistors) == counted + len(dummies)


# ---------------------------------------------------------------------------
# Centroids of A and B (Design review of the architecture, finding R9)
# ---------------------------------------------------------------------------

def test_clean_pair_centroids(pair):
    rows = rows_of(by_gate(pair, "GA") + by_gate(pair, "GB"))
    assert len(rows) == len(plan_of("pair_p").rows)

    assert separation(pair) <= ONE_DBU
    for row in rows:
        assert separation(row) <= ONE_DBU


def test_swapped_pair_centroids(pair, swapped):
    clean_rows = rows_of(by_gate(pair, "GA") + by_gate(pair, "GB"))
    rows = rows_of(by_gate(swapped, "GA") + by_gate(swapped, "GB"))
    assert len(rows) == len(clean_rows)

    # row 0 is drawn unmirrored at the top, so it is the first group
    step = pitch(rows[0])
    units = len(by_gate(rows[0], "GA"))
    assert separation(rows[0]) > ONE_DBU
    assert separation(rows[0]) == pytest.approx(2 * step / units, abs=ONE_DBU)
    assert separation(rows[1]) <= ONE_DBU

    total = len(by_gate(swapped, "GA"))
    assert separation(swapped) > ONE_DBU
    assert separation(swapped) == pytest.approx(2 * step / total, abs=ONE_DBU)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def write_transistor(path, labels=(), extra_top=False):
    """One NMOS with source, drain and gate on Metal1, labelled as given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("T")

    def box(layer, *corners):
        top.shapes(layout.layer(*layer)).insert(db.Box(*corners))

    box((1, 0), 0, 0, 3000, 1000)
    box((5, 0), 1000, -500, 1500, 1500)
    for x in (200, 2300):
        box((6, 0), x, 420, x + 160, 580)
        box((8, 0), x - 100, 300, x + 260, 700)
    box((6, 0), 1170, 1250, 1330, 1410)
    box((8, 0), 1100, 1200, 1400, 1460)
    for name, x, y in labels:
        top.shapes(layout.layer(8, 25)).insert(db.Text(name, x, y))
    if extra_top:
        layout.create_cell("U")
    layout.write(str(path))
    return path


LABELS = [("S", 280, 500), ("D", 2380, 500), ("G", 1250, 1330)]


def test_error_is_value_error():
    assert issubclass(ExtractError, ValueError)


def test_small_case_extracts(tmp_path):
    path = write_transistor(tmp_path / "one.gds", LABELS)
    [item] = extract(path)
    assert (item.kind, item.gate, {item.source, item.drain}) == ("nmos", "G", {"S", "D"})
    assert item.area == pytest.approx(500 * 1000)
    assert item.centroid == pytest.approx((1250, 500))


def test_missing_file(tmp_path):
    path = tmp_path / "absent.gds"
    with pytest.raises(ExtractError, match=re.escape(str(path))):
        extract(path)


def test_no_labels(tmp_path):
    path = write_transistor(tmp_path / "bare.gds")
    with pytest.raises(ExtractError, match=re.escape(str(path)) + ".*no labels"):
        extract(path)


def test_garbage_bytes(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(random.Random(SEED).randbytes(4096))
    with pytest.raises(ExtractError, match=re.escape(str(path)) + ".*not a readable layout"):
        extract(path)


def test_two_top_cells(tmp_path):
    path = write_transistor(tmp_path / "two.gds", LABELS, extra_top=True)
    with pytest.raises(ExtractError, match=re.escape(str(path)) + ".*2 top cells"):
        extract(path)
    assert len(extract(path, cell="T")) == 1


def test_unlabelled_gate(tmp_path):
    path = write_transistor(tmp_path / "floating.gds", LABELS[:2])
    with pytest.raises(ExtractError, match=re.escape(str(path)) + ".*gate net without a label"):
        extract(path)
