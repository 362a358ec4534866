# ============================================================================
# test_check_latchup.py    LU.b distance of N+ active from substrate ties
# ============================================================================

import math
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from edits import Drawing
from overtrim.checks.latchup import InputError, check_gds, main
from overtrim.layout.kit import LAYERS

ROOT   = Path(__file__).resolve().parents[1]
BUILT  = ROOT / "build" / "gds"
OPAMP  = BUILT / "opamp.gds"
SEED   = 2024
DBU    = 0.001

# ---------------------------------------------------------------------------
# Small cells drawn here, dbu
# ---------------------------------------------------------------------------
# N+ strips are 1000 high on y = 0. A tie is Activ under pSD that overlaps
# it by ENCLOSURE, and its N+ side faces the strip across GAP.
HEIGHT    = 1000
ENCLOSURE = 100
GAP       = 1000
TIE_WIDTH = 1000
FAR       = 100000


def nplus(drawing, x0, y0, x1, y1):
    drawing.box("Activ", x0, y0, x1, y1)


def tie(drawing, x0, y0, x1, y1):
    drawing.box("Activ", x0, y0, x1, y1)
    drawing.box("pSD", x0 - ENCLOSURE, y0 - ENCLOSURE, x1 + ENCLOSURE, y1 + ENCLOSURE)


def strip(drawing, x, length):
    """An N+ strip from x with a tie GAP to its left; its far end is GAP + length away."""
    nplus(drawing, x, 0, x + length, HEIGHT)
    tie(drawing, x - GAP - TIE_WIDTH, 0, x - GAP, HEIGHT)


def um(*values):
    return tuple(value * DBU for value in values)


# ---------------------------------------------------------------------------
# Limit and the farthest point
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("reach, passed", [(19900, True), (20000, True), (20100, False)])
def test_limit_of_20_um(tmp_path, reach, passed):
    drawing = Drawing("limit")
    strip(drawing, 0, reach - GAP)
    result = check_gds(drawing.write(tmp_path / "limit.gds"))

    assert result.passed is passed, result
    assert result.distance == pytest.approx(reach * DBU, abs=DBU / 2)
    assert result.margin == pytest.approx(20 - reach * DBU, abs=DBU / 2)
    assert result.area == pytest.approx(um(0, 0, reach - GAP, HEIGHT))
    assert result.point[0] == pytest.approx((reach - GAP) * DBU)
    assert f"least margin {(20000 - reach) * DBU:.3f} um" in str(result)
    if passed:
        assert str(result).startswith("pass limit: every part of 1 N+ area lies within 20 um")
    else:
        assert str(result).startswith("fail limit: LU.b N+ area from (0.000, 0.000) to "
                                      "(19.100, 1.000) um reaches 20.100 um")


# A 30 um strip with a tie at each end, the left tie's face at x = -500 and
# the right one's at 31500. The farthest part is on the midline x = 15500,
# 16000 from both faces. Ties as high as the strip leave the whole midline
# that far; ties 200 high in the middle of the strip's height put the
# farthest points at the strip's top and bottom edges, 400 above or below
# the ties' corners, hypot(16000, 400) away.
RIDGE_LENGTH = 30000
RIDGE_FACES  = (-500, 31500)
RIDGE_TIES   = {"full height": ((0, HEIGHT), 16000),
                "narrow":      ((400, 600), math.hypot(16000, 400))}


@pytest.mark.parametrize("case", list(RIDGE_TIES))
def test_farthest_point_mid_strip(tmp_path, case):
    (bottom, top), expected = RIDGE_TIES[case]
    left, right = RIDGE_FACES
    drawing = Drawing("ridge")
    nplus(drawing, 0, 0, RIDGE_LENGTH, HEIGHT)
    tie(drawing, left - TIE_WIDTH, bottom, left, top)
    tie(drawing, right, bottom, right + TIE_WIDTH, top)
    result = check_gds(drawing.write(tmp_path / "ridge.gds"))

    assert result.passed, result
    assert result.distance == pytest.approx(expected * DBU, abs=DBU / 2)
    assert result.margin == pytest.approx(20 - expected * DBU, abs=DBU / 2)
    assert result.point[0] == pytest.approx((left + right) / 2 * DBU, abs=DBU)
    if case == "narrow":
        assert min(abs(result.point[1]), abs(result.point[1] - HEIGHT * DBU)) < DBU / 2
    assert f"largest distance {expected * DBU:.3f} um" in str(result)


# Two strips FAR apart, one reaching 12 um from its tie and one 16 um, with
# either one at x = 0 and drawn first. The least margin is 20 - 16 = 4 um,
# on the far-reaching strip.
@pytest.mark.parametrize("first", ["near", "far"])
def test_least_margin_in_both_orders(tmp_path, first):
    reaches = {"near": 12000, "far": 16000}
    order = [first] + [name for name in reaches if name != first]
    drawing = Drawing("two")
    places = {}
    for index, name in enumerate(order):
        places[name] = index * FAR
        strip(drawing, places[name], reaches[name] - GAP)
    result = check_gds(drawing.write(tmp_path / f"{first}_first.gds"))

    x = places["far"]
    assert result.passed, result
    assert result.margin == pytest.approx(4.0, abs=DBU / 2)
    assert result.area == pytest.approx(um(x, 0, x + reaches["far"] - GAP, HEIGHT))
    assert result.point[0] == pytest.approx((x + reaches["far"] - GAP) * DBU)
    assert result.figures["areas"] == 2


# ---------------------------------------------------------------------------
# NWell
# ---------------------------------------------------------------------------

def test_nplus_in_nwell_not_judged(tmp_path):
    # A 30 um strip under an NWell from x = 10000 on; only 0 to 10000 is
    # judged, 11000 from the tie.
    drawing = Drawing("well")
    strip(drawing, 0, 30000)
    drawing.box("NWell", 10000, -1000, 31000, HEIGHT + 1000)
    result = check_gds(drawing.write(tmp_path / "well.gds"))

    assert result.passed, result
    assert result.area == pytest.approx(um(0, 0, 10000, HEIGHT))
    assert result.distance == pytest.approx(11.0, abs=DBU / 2)


@pytest.mark.parametrize("case", ["all in nwell", "all p+"])
def test_no_nplus_outside_nwell(tmp_path, case):
    drawing = Drawing("none")
    tie(drawing, -2000, 0, -1000, HEIGHT)
    if case == "all in nwell":
        nplus(drawing, 0, 0, 40000, HEIGHT)
        drawing.box("NWell", -500, -1000, 41000, HEIGHT + 1000)
    else:
        tie(drawing, 0, 0, 40000, HEIGHT)
    result = check_gds(drawing.write(tmp_path / "none.gds"))

    assert result.passed, result
    assert str(result).startswith("pass none: no N+ area outside an NWell")
    assert result.margin is None and result.point is None


@pytest.mark.parametrize("well, expected", [(True, 14000), (False, 5000)])
def test_pplus_in_nwell_is_no_tie(tmp_path, well, expected):
    # N+ from 0 to 4000, P+ at 5000 to 6000 and a tie at -11000 to -10000.
    # Under an NWell the P+ is no tie, and the strip's right end lies 14000
    # from the one at the left; outside one, no point is over 5000 from a tie.
    drawing = Drawing("pwell")
    nplus(drawing, 0, 0, 4000, HEIGHT)
    tie(drawing, 5000, 0, 6000, HEIGHT)
    tie(drawing, -11000, 0, -10000, HEIGHT)
    if well:
        drawing.box("NWell", 4500, -1000, 6500, HEIGHT + 1000)
    result = check_gds(drawing.write(tmp_path / "pwell.gds"))

    assert result.passed, result
    assert result.distance == pytest.approx(expected * DBU, abs=DBU / 2)
    assert result.figures["ties"] == (1 if well else 2)


def test_no_tie_fails(tmp_path, capsys):
    drawing = Drawing("untied")
    nplus(drawing, 0, 0, 4000, HEIGHT)
    path = drawing.write(tmp_path / "untied.gds")
    result = check_gds(path)

    assert not result.passed
    assert result.margin == -math.inf and result.distance == math.inf
    assert str(result).startswith("fail untied: LU.b no substrate tie")
    assert main([str(path)]) == 1
    assert "least margin -inf um" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Inputs that can't be judged
# ---------------------------------------------------------------------------

def garbage(path):
    path.write_bytes(random.Random(SEED).randbytes(4096))
    return path


def no_cell(path):
    db.Layout().write(str(path))
    return path


def no_activ(path):
    drawing = Drawing("metal")
    drawing.box("Metal1", 0, 0, 1000, 1000)
    return drawing.write(path)


def two_tops(path):
    layout = db.Layout()
    layout.dbu = DBU
    activ = layout.layer(*LAYERS["Activ"])
    for name in ("one", "two"):
        layout.create_cell(name).shapes(activ).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


BAD = {
    "missing":  (lambda path: path,                            "GDS file not found"),
    "garbage":  (garbage,                                      "not a readable layout"),
    "no_cell":  (no_cell,                                      "layout holds no top cell"),
    "empty":    (lambda path: Drawing("empty").write(path),    "layout holds no shapes"),
    "no_activ": (no_activ,                                     "no Activ layer"),
    "two_tops": (two_tops,                                     "2 top cells"),
}


@pytest.mark.parametrize("case", list(BAD))
def test_unreadable_input(tmp_path, capsys, case):
    make, message = BAD[case]
    path = make(tmp_path / f"{case}.gds")
    with pytest.raises(InputError, match=message):
        check_gds(path)

    drawing = Drawing("clean")
    strip(drawing, 0, 5000)
    clean = drawing.write(tmp_path / "clean.gds")
    assert main([str(clean), str(path)]) == 2
    printed = capsys.readouterr()
    assert f"error {path}" in printed.err
    assert printed.out.startswith("pass clean: ")
    assert "error" not in printed.out


# ---------------------------------------------------------------------------
# Built layouts, and a second reading on the op-amp
# ---------------------------------------------------------------------------

def plain_distance(x, y, polygon):
    """Distance from (x, y) to a polygon by its edges; 0 inside, by even-odd crossings."""
    nearest, inside = math.inf, False
    for edge in polygon.each_edge():
        ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        dx, dy = bx - ax, by - ay
        along = max(0.0, min(1.0, ((x - ax) * dx + (y - ay) * dy) / (dx * dx + dy * dy)))
        nearest = min(nearest, math.hypot(x - ax - along * dx, y - ay - along * dy))
        if (ay > y) != (by > y) and x < ax + (y - ay) * dx / dy:
            inside = not inside
    return 0.0 if inside else nearest


@pytest.fixture(scope="module")
def opamp_layout():
    assert OPAMP.is_file(), f"{OPAMP} is missing; run make build/gds/opamp.gds"
    layout = db.Layout()
    layout.read(str(OPAMP))
    top = layout.top_cell()
    regions = {name: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
               for name in ("Activ", "pSD", "NWell")}
    ties = ((regions["Activ"] & regions["pSD"]) - regions["NWell"]).merged()
    nplus = ((regions["Activ"] - regions["pSD"]) - regions["NWell"]).merged()
    return layout.dbu, list(ties.each()), list(nplus.each())


def test_opamp_second_reading(opamp_layout):
    dbu, ties, areas = opamp_layout
    result = check_gds(OPAMP)
    assert result.passed, result
    assert ties and areas

    # The named point in dbu, or the area's corner when it is one
    x, y = (value / dbu for value in result.point)
    x0, y0, x1, y1 = (round(value / dbu) for value in result.area)
    corners = [(cx, cy) for cx in (x0, x1) for cy in (y0, y1)
               if abs(cx - x) <= 0.5 and abs(cy - y) <= 0.5]
    if corners:
        x, y = corners[0]
    assert x0 - 0.5 <= x <= x1 + 0.5 and y0 - 0.5 <= y <= y1 + 0.5
    assert any(area.bbox() == db.Box(x0, y0, x1, y1) for area in areas)

    again = min(plain_distance(x, y, polygon) for polygon in ties)
    assert again == pytest.approx(result.distance / dbu, abs=1.0)
    assert 20 - again * dbu == pytest.approx(result.margin, abs=dbu)

    # no N+ corner lies farther out than the largest distance named
    for area in areas:
        for point in area.each_point_hull():
            reach = min(plain_distance(point.x, point.y, polygon) for polygon in ties)
            assert reach <= result.distance / dbu + 1.0, (point, reach)


def test_built_layouts_pass():
    paths = sorted(BUILT.glob("*.gds"))
    assert OPAMP in paths, f"{OPAMP} is missing; run make build/gds/opamp.gds"
    command = [sys.executable, "-m", "overtrim.checks.latchup"] + [str(path) for path in paths]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    lines = run.stdout.splitlines()
    assert len(lines) == len(paths), run.stdout
    for path, line in zip(paths, lines):
        assert line.startswith(f"pass {path.stem}: "), line
    assert "LU.b" not in run.stdout
