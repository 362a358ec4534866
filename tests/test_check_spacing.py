# ============================================================================
# test_check_spacing.py    space beside wide metal lines
# ============================================================================

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from edits import Drawing
from overtrim.checks.spacing import InputError, check_gds, main
from overtrim.layout.kit import LAYERS

ROOT  = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"
CELLS = ["pair_p", "mirror_n", "mirror_p", "cc_array", "rz_array", "opamp"]
SEED  = 2024
DBU   = 0.001

# ---------------------------------------------------------------------------
# Two lines side by side, dbu
# ---------------------------------------------------------------------------
# The wide line lies along x from 0 with its top edge at y = width, and
# reaches OVERHANG past each end of the neighbour above it, so the run is
# the neighbour's length.
OVERHANG = 1000
NARROW   = 200


def lines(drawing, layer, width, space, run, x=0, neighbour=NARROW):
    drawing.box(layer, x, 0, x + run + 2 * OVERHANG, width)
    drawing.box(layer, x + OVERHANG, width + space, x + OVERHANG + run, width + space + neighbour)


def to_dbu(edge):
    return tuple((round(x / DBU), round(y / DBU)) for x, y in edge)


def side_by_side(path, layer, width, space, run, neighbour=NARROW):
    drawing = Drawing("lines")
    lines(drawing, layer, width, space, run, neighbour=neighbour)
    return check_gds(drawing.write(path))


# ---------------------------------------------------------------------------
# Limits of each rule
# ---------------------------------------------------------------------------
# Each case: layer, width, space, run and neighbour width in dbu, then the
# rule expected to give the least margin (None when no pair is found) and
# whether the cell passes.
def limit_cases():
    cases = {
        "M1.e space 0.219":  ("Metal1", 310, 219, 5000, NARROW, "M1.e", False),
        "M1.e space 0.220":  ("Metal1", 310, 220, 5000, NARROW, "M1.e", True),
        "M1.e space 0.221":  ("Metal1", 310, 221, 5000, NARROW, "M1.e", True),
        "M1.e width 0.30":   ("Metal1", 300, 219, 5000, NARROW, None,   True),
        "M1.e width 0.31":   ("Metal1", 310, 219, 5000, NARROW, "M1.e", False),
        "M1.e run 0.99":     ("Metal1", 310, 219,  990, NARROW, None,   True),
        "M1.e run 1.00":     ("Metal1", 310, 219, 1000, NARROW, None,   True),
        "M1.e run 1.01":     ("Metal1", 310, 219, 1010, NARROW, "M1.e", False),
    }
    for number, layer in enumerate(["Metal2", "Metal3", "Metal4", "Metal5"], 2):
        rule = f"M{number}.e"
        cases.update({
            f"{rule} space 0.239": (layer, 400, 239, 5000, NARROW, rule, False),
            f"{rule} space 0.241": (layer, 400, 241, 5000, NARROW, rule, True),
            f"{rule} width 0.39":  (layer, 390, 239, 5000, NARROW, None, True),
            f"{rule} width 0.40":  (layer, 400, 239, 5000, NARROW, rule, False),
            f"{rule} run 0.99":    (layer, 400, 239,  990, NARROW, None, True),
            f"{rule} run 1.01":    (layer, 400, 239, 1010, NARROW, rule, False),
        })
    # A line of 10 um or more is wide under the .e rule as well, so the .e
    # rule gives the least margin where the .f rule is not triggered.
    for number, layer in enumerate(["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 1):
        rule, narrow_rule = f"M{number}.f", f"M{number}.e"
        cases.update({
            f"{rule} space 0.59":  (layer, 10010, 590, 10010, NARROW, rule,        False),
            f"{rule} space 0.61":  (layer, 10010, 610, 10010, NARROW, rule,        True),
            f"{rule} width 10.00": (layer, 10000, 590, 10010, NARROW, narrow_rule, True),
            f"{rule} run 10.00":   (layer, 10010, 590, 10000, NARROW, narrow_rule, True),
        })
    cases.update({
        "TM2.bR space 4.99":  ("TopMetal2", 5010, 4990, 50010, 2000, "TM2.bR", False),
        "TM2.bR space 5.01":  ("TopMetal2", 5010, 5010, 50010, 2000, "TM2.bR", True),
        "TM2.bR width 5.00":  ("TopMetal2", 5000, 4990, 50010, 2000, None,     True),
        "TM2.bR run 50.00":   ("TopMetal2", 5010, 4990, 50000, 2000, None,     True),
    })
    return cases


CASES  = limit_cases()
LIMITS = {"M1.e": 220, "TM2.bR": 5000}
LIMITS.update({f"M{number}.e": 240 for number in range(2, 6)})
LIMITS.update({f"M{number}.f": 600 for number in range(1, 6)})


@pytest.mark.parametrize("case", list(CASES))
def test_limit(tmp_path, case):
    layer, width, space, run, neighbour, rule, passed = CASES[case]
    path = tmp_path / (case.replace(" ", "_") + ".gds")
    result = side_by_side(path, layer, width, space, run, neighbour)
    assert result.passed is passed, result
    assert str(result).startswith(f"{'pass' if passed else 'fail'} lines: ")

    if rule is None:
        assert result.least is None, result
        assert "no wide line has a neighbour within its limit plus 1.00 um" in str(result)
        assert all(entry["pairs"] == 0 for entry in result.figures.values())
        return

    least = result.least
    assert (least.layer, least.rule) == (layer, rule)
    assert least.space == pytest.approx(space * DBU)
    assert least.run == pytest.approx(run * DBU)
    assert least.margin == pytest.approx((space - LIMITS[rule]) * DBU)

    # The wide edge is the top of the wide line where the neighbour faces it
    x0, x1 = OVERHANG, OVERHANG + run
    assert sorted(to_dbu(least.wide)) == [(x0, width), (x1, width)]
    assert sorted(to_dbu(least.neighbour)) == [(x0, width + space), (x1, width + space)]
    if passed:
        assert "spacing" not in str(result)
    else:
        assert f"spacing {rule} on {layer} {space * DBU:.3f} um" in str(result)


# ---------------------------------------------------------------------------
# Shapes that are not two lines side by side
# ---------------------------------------------------------------------------

def test_short_end_is_not_a_run(tmp_path):
    # A narrow line ending 0.200 um from the wide line's side faces it over its width alone
    drawing = Drawing("lines")
    drawing.box("Metal1", 0, 0, 5000, 500)
    drawing.box("Metal1", 2000, 700, 2200, 4000)
    result = check_gds(drawing.write(tmp_path / "end.gds"))
    assert result.passed and result.least is None, result
    assert result.figures["M1.e"]["wide"] == 1


@pytest.mark.parametrize("box", [(1000, 500, 4000, 700), (1000, 400, 4000, 700),
                                 (5000, 500, 7000, 700)])
def test_touching_neighbour_is_one_line(tmp_path, box):
    # Along the top edge, over it, and at one corner
    drawing = Drawing("lines")
    drawing.box("Metal1", 0, 0, 5000, 500)
    drawing.box("Metal1", *box)
    result = check_gds(drawing.write(tmp_path / "touching.gds"))
    assert result.passed and result.least is None, result


@pytest.mark.parametrize("depth, passed", [(900, True), (1500, False)])
def test_notch(tmp_path, depth, passed):
    # A notch 0.200 um wide in a 3 um line; its walls face each other over its depth
    drawing = Drawing("lines")
    drawing.box("Metal1", 0, 0, 2000, 3000)
    drawing.box("Metal1", 2200, 0, 5000, 3000)
    drawing.box("Metal1", 2000, 0, 2200, 3000 - depth)
    result = check_gds(drawing.write(tmp_path / "notch.gds"))
    assert result.passed is passed, result
    if passed:
        assert result.least is None
    else:
        assert result.least.space == pytest.approx(0.2)
        assert result.least.run == pytest.approx(depth * DBU)


def test_narrowed_line_measured_beside_its_wide_part(tmp_path):
    # Wide for 0.8 um, then 0.2 um wide under one straight top edge. The
    # neighbour runs 0.200 um above the whole length, 0.8 um of it beside the
    # wide part, and the cut where the line narrows is no edge of its own.
    drawing = Drawing("lines")
    drawing.box("Metal1", 0, 0, 800, 500)
    drawing.box("Metal1", 800, 300, 6000, 500)
    drawing.box("Metal1", 0, 700, 6000, 900)
    result = check_gds(drawing.write(tmp_path / "narrowed.gds"))
    assert result.passed and result.least is None, result


def test_two_wide_lines_count_once(tmp_path):
    # Each line is wide, so the pair is found from both sides
    result = side_by_side(tmp_path / "both_wide.gds", "Metal1", 500, 300, 3000, neighbour=500)
    assert result.passed, result
    assert result.figures["M1.e"]["pairs"] == 1
    assert result.least.margin == pytest.approx(0.08)


# ---------------------------------------------------------------------------
# Least margin among unequal pairs
# ---------------------------------------------------------------------------
# Two pairs 20 um apart in x, each a wide line with a neighbour above.
# Spaces in dbu and the pair expected to give the least margin.
UNEQUAL = {
    "one layer, tighter first":     (("Metal1", 250), ("Metal1", 300), 0),
    "one layer, tighter second":    (("Metal1", 300), ("Metal1", 250), 1),
    "Metal1 first, Metal3 tighter": (("Metal1", 250), ("Metal3", 260), 1),
    "Metal1 first, Metal1 tighter": (("Metal1", 240), ("Metal3", 270), 0),
    "Metal3 first, Metal3 tighter": (("Metal3", 260), ("Metal1", 250), 0),
    "Metal3 first, Metal1 tighter": (("Metal3", 270), ("Metal1", 240), 1),
    "both failing, first worse":    (("Metal2", 200), ("Metal2", 230), 0),
    "both failing, second worse":   (("Metal2", 230), ("Metal2", 200), 1),
}
PAIR_X = 20000


@pytest.mark.parametrize("case", list(UNEQUAL))
def test_least_margin_is_the_tighter_pair(tmp_path, case):
    *pairs, tighter = UNEQUAL[case]
    drawing = Drawing("lines")
    for index, (layer, space) in enumerate(pairs):
        lines(drawing, layer, 500, space, 3000, x=index * PAIR_X)
    result = check_gds(drawing.write(tmp_path / "unequal.gds"))

    layer, space = pairs[tighter]
    margins = [space - LIMITS[f"M{layer[-1]}.e"] for layer, space in pairs]
    least = result.least
    assert result.passed is (min(margins) >= 0), result
    assert least.layer == layer
    assert least.space == pytest.approx(space * DBU)
    assert least.margin == pytest.approx(min(margins) * DBU)
    x0 = (tighter * PAIR_X + OVERHANG) * DBU
    assert min(point[0] for point in least.wide) == pytest.approx(x0)
    assert f"{least.margin:.3f} um" in str(result)


# ---------------------------------------------------------------------------
# Inputs that cannot be judged
# ---------------------------------------------------------------------------

def garbage(path):
    path.write_bytes(random.Random(SEED).randbytes(4096))
    return path


def empty(path):
    return Drawing("lines").write(path)


def no_cell(path):
    layout = db.Layout()
    layout.dbu = DBU
    layout.write(str(path))
    return path


def two_tops(path):
    drawing = Drawing("lines")
    lines(drawing, "Metal1", 500, 300, 3000)
    other = drawing.layout.create_cell("other")
    other.shapes(drawing.layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, 500, 500))
    return drawing.write(path)


def no_metal(path):
    drawing = Drawing("lines")
    drawing.box("Activ", 0, 0, 5000, 500)
    drawing.box("TopMetal1", 0, 0, 5000, 5000)
    return drawing.write(path)


BAD = {
    "missing":  (lambda path: path, "GDS file not found"),
    "garbage":  (garbage,           "not a readable layout"),
    "empty":    (empty,             "layout holds no shapes"),
    "no_cell":  (no_cell,           "layout holds no top cell"),
    "two_tops": (two_tops,          "2 top cells"),
    "no_metal": (no_metal,          "no shapes on any checked metal"),
}


def clean(folder):
    drawing = Drawing("lines")
    lines(drawing, "Metal1", 500, 300, 3000)
    return drawing.write(folder / "clean.gds")


@pytest.mark.parametrize("case", list(BAD))
def test_unreadable_input(tmp_path, capsys, case):
    make, message = BAD[case]
    path = make(tmp_path / f"{case}.gds")
    with pytest.raises(InputError, match=message):
        check_gds(path)

    assert main([str(clean(tmp_path)), str(path)]) == 2
    printed = capsys.readouterr()
    assert f"error {path}" in printed.err
    assert printed.out.startswith("pass lines: least margin 0.080 um on Metal1")
    assert "error" not in printed.out


def test_failure_exit(tmp_path, capsys):
    drawing = Drawing("lines")
    lines(drawing, "Metal2", 500, 230, 3000)
    failing = drawing.write(tmp_path / "failing.gds")
    assert main([str(clean(tmp_path)), str(failing)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("pass lines: ")
    assert out[1].startswith("fail lines: spacing M2.e on Metal2 0.230 um, limit 0.240 um, "
                             "margin -0.010 um, run 3.000 um")


# ---------------------------------------------------------------------------
# Built cells, and a second reading of the op-amp
# ---------------------------------------------------------------------------

def built(cell):
    path = BUILT / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing, run make layout"
    return path


def merged_edges(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    region = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[layer]))).merged()
    edges = []
    for polygon in region.each():
        edges += [((edge.x1, edge.y1), (edge.x2, edge.y2)) for edge in polygon.each_edge()]
    return edges


def along(edge):
    """Unit direction and the positions of the two ends along it."""
    (x1, y1), (x2, y2) = edge
    length = ((x2 - x1) ** 2 + (y2 - y1) ** 2) ** 0.5
    ux, uy = (x2 - x1) / length, (y2 - y1) / length
    return (ux, uy), sorted([x1 * ux + y1 * uy, x2 * ux + y2 * uy])


def offset(edge, point):
    """Distance of a point from the line through an edge."""
    (ux, uy), _ = along(edge)
    (x1, y1), _ = edge
    return abs((point[0] - x1) * uy - (point[1] - y1) * ux)


def covering(edges, part):
    """The merged edge on whose line the named part lies and which spans it."""
    found = []
    for edge in edges:
        if max(offset(edge, point) for point in part) > 0:
            continue
        direction, (low, high) = along(edge)
        ends = [point[0] * direction[0] + point[1] * direction[1] for point in part]
        if low <= min(ends) and max(ends) <= high:
            found.append(edge)
    assert len(found) == 1, (part, found)
    return found[0]


def test_opamp_second_reading():
    path = built("opamp")
    least = check_gds(path).least
    assert least is not None
    edges = merged_edges(path, least.layer)
    wide = covering(edges, to_dbu(least.wide))
    neighbour = covering(edges, to_dbu(least.neighbour))

    # Parallel edges: the space is one's distance from the other's line, and
    # the run is the overlap of their spans along that line.
    (ux, uy), (wide_low, wide_high) = along(wide)
    (vx, vy), _ = along(neighbour)
    assert ux * vy - uy * vx == 0 and ux * vx + uy * vy == -1
    space = offset(wide, neighbour[0])
    assert offset(wide, neighbour[1]) == space
    ends = sorted(x * ux + y * uy for x, y in neighbour)
    run = min(wide_high, ends[1]) - max(wide_low, ends[0])
    assert abs(least.space / DBU - space) <= 1
    assert abs(least.run / DBU - run) <= 1
    assert least.margin == pytest.approx(least.space - least.limit)


def test_built_cells_pass():
    for cell in CELLS:
        built(cell)
    paths = sorted(BUILT.glob("*.gds"))
    run = subprocess.run([sys.executable, "-m", "overtrim.checks.spacing", *map(str, paths)],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    cells = [line.split(":")[0] for line in run.stdout.splitlines()]
    assert cells == [f"pass {path.stem}" for path in paths]
    assert "spacing" not in run.stdout and not run.stderr
