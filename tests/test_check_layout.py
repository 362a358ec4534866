# ============================================================================
# test_check_layout.py    guard ring and centroid checks of drawn cells
# ============================================================================

import json
import random
import subprocess
import sys
from pathlib import Path

import pytest

import klayout_run
from edits import Drawing
from overtrim import primitives, record
from overtrim.checks.layout import InputError, check_gds, main

ROOT   = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "primitives.toml"
CELLS  = ["pair_p", "mirror_n", "mirror_p", "cc_array", "rz_array"]
SEED   = 2024

# ---------------------------------------------------------------------------
# Small cells drawn here, dbu
# ---------------------------------------------------------------------------
# Units on a 2000 pitch, row 0 on top. Each gate is 500 wide and 2000 high
# over its Activ, so every unit has the same gate area and its centroid at
# the unit's centre.
PITCH    = 2000
ROW_Y    = (4000, 0)
CLEAN    = ("ABBA", "BAAB")
GATES    = {"A": "GA", "B": "GB"}
HOLE     = (-2000, -3000, 8000, 7000)
WIDTH    = 1000
CUT      = 200
UNITS    = (-800, -1500, 6800, 5800)
OWN_WELL = (-1500, -2000, 7500, 6500)

# pair_p drawn with one of the faults planted by tests/faults: its n-well
# ring drawn into a scratch cell that is then deleted, or the first A and the
# B beside it exchanged in row 0.
FAULT_DRIVER = """\
import sys

sys.path.insert(0, root)

import klayout.db as db

from overtrim import primitives, record
from overtrim.layout import arrays, rings
from overtrim.layout.route import Router

plan = primitives.plan(record.load(design), "pair_p")
if fault == "swap":
    slots = plan.rows[0]
    slots[1], slots[2] = slots[2], slots[1]
else:
    draw_ring = rings.guard_ring

    def lost_ring(router, kind, inner):
        scratch = router.kit.layout.create_cell("scratch")
        ring = draw_ring(Router(router.kit, scratch), kind, inner)
        router.kit.layout.delete_cell(scratch.cell_index())
        return ring

    rings.guard_ring = lost_ring
layout = db.Layout()
arrays.draw(layout, plan)
layout.write(out)
"""




def transistor(drawing, x, y, gate, labels=True):
    drawing.box("Activ", x - 500, y - 1000, x + 500, y + 1000)
    drawing.box("GatPoly", x - 250, y - 1300, x + 250, y + 1700)
    drawing.box("Cont", x - 80, y + 1420, x + 80, y + 1580)
    drawing.box("Metal1", x - 200, y + 1350, x + 200, y + 1650)
    if labels:
        drawing.label("Metal1", gate, x, y + 1500)


def units(drawing, rows=CLEAN, shift=(0, 0), pmos=True, labels=True):
    """One unit per letter, B units moved by shift."""
    for row, pattern in enumerate(rows):
        for column, name in enumerate(pattern):
            dx, dy = shift if name == "B" else (0, 0)
            transistor(drawing, column * PITCH + dx, ROW_Y[row] + dy, GATES[name], labels)
    if pmos:
        drawing.box("pSD", *UNITS)


def ring(drawing, kind, net, cut=False, contacts=True, well=True):
    """Four abutting tap boxes around the hole, as rings.guard_ring draws them."""
    x0, y0, x1, y1 = HOLE
    w = WIDTH
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
             (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    if cut:
        middle = (x0 + x1) // 2
        sides[1:2] = [(x0 - w, y1, middle - CUT // 2, y1 + w),
                      (middle + CUT // 2, y1, x1 + w, y1 + w)]
    for side in sides:
        drawing.box("Activ", *side)
        drawing.box("Metal1", *side)
        if contacts:
            x, y = (side[0] + side[2]) // 2, (side[1] + side[3]) // 2
            drawing.box("Cont", x - 80, y - 80, x + 80, y + 80)
        if kind == "substrate":
            drawing.box("pSD", side[0] - 100, side[1] - 100, side[2] + 100, side[3] + 100)
    if kind == "nwell" and well:
        drawing.box("NWell", x0 - w - 700, y0 - w - 700, x1 + w + 700, y1 + w + 700)
    drawing.label("Metal1", net, x0 - w // 2, y0 - w // 2)


# The small pair below is two rows of A B B A, so the cells drawn here are
# checked against the committed record with pair_p at that size.
SMALL_PAIR = {"fingers": 4, "rows": 2}


def committed():
    return record.load(RECORD)


def design():
    entries = committed()
    entries["pair_p"].update(SMALL_PAIR)
    return entries


def small_record(folder):
    path = folder / "small.toml"
    lines = []
    for cell, entry in design().items():
        lines.append(f"[{cell}]")
        lines += [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def results(path, entries=None):
    return {result.check: result for result in check_gds(entries or design(), path)}


def pair_case(path, **options):
    drawing = Drawing("pair_p")
    units(drawing, **options)
    ring(drawing, "nwell", "VDD")
    return drawing.write(path)


# ---------------------------------------------------------------------------
# Centroids of the small pair
# ---------------------------------------------------------------------------

def test_clean_pair_passes(tmp_path):
    checked = results(pair_case(tmp_path / "clean.gds"))

    # A B B A at x = 0, 2000, 4000, 6000 puts A at (0 + 6000) / 2 = 3000 and B
    # at (2000 + 4000) / 2 = 3000, and the row below, B A A B, puts A at
    # (2000 + 4000) / 2 and B at (0 + 6000) / 2, both at 3000 again.
    upper = (0 + 6000) / 2 - (2000 + 4000) / 2
    lower = (2000 + 4000) / 2 - (0 + 6000) / 2
    whole = (0 + 6000 + 2000 + 4000) / 4 - (2000 + 4000 + 0 + 6000) / 4
    assert checked["guard ring"].passed, checked["guard ring"]
    centroid = checked["centroid"]
    assert centroid.passed, centroid
    assert str(centroid).startswith("pass pair_p: GA and GB balanced")
    separations = list(centroid.figures["separations"].values())
    assert separations == pytest.approx([abs(whole), abs(upper), abs(lower)], abs=1e-9)


def test_swapped_pair_fails(tmp_path):
    checked = results(pair_case(tmp_path / "swapped.gds", rows=("BABA", "BAAB")))

    # Row 0 now B A B A: A at (2000 + 6000) / 2 = 4000, B at (0 + 4000) / 2 = 2000.
    # Over the pair A at (2000 + 6000 + 2000 + 4000) / 4 = 3500 and B at
    # (0 + 4000 + 0 + 6000) / 4 = 2500, both at y = 2000.
    row = (2000 + 6000) / 2 - (0 + 4000) / 2
    whole = (2000 + 6000 + 2000 + 4000) / 4 - (0 + 4000 + 0 + 6000) / 4
    centroid = checked["centroid"]
    assert not centroid.passed
    assert "centroid" in str(centroid) and "pair_p" in str(centroid)
    assert centroid.figures["place"].startswith("row 0")
    assert centroid.figures["separation"] == pytest.approx(row)
    assert centroid.figures["separations"]["whole pair"] == pytest.approx(whole)
    assert f"{row:.3f} dbu apart in row 0" in str(centroid)


@pytest.mark.parametrize("shift, passed", [((1, 0), True), ((2, 0), False),
                                           ((0, 1), True), ((0, 2), False)])
def test_limit_of_one_dbu(tmp_path, shift, passed):
    # Every B unit moved by shift, so both rows and the pair are off by it
    distance = max(shift)
    path = tmp_path / "shift_{}_{}.gds".format(*shift)
    centroid = results(pair_case(path, shift=shift))["centroid"]
    assert centroid.passed is passed, centroid
    assert centroid.figures["separation"] == pytest.approx(distance)
    assert len(centroid.figures["separations"]) == 1 + len(CLEAN)
    for value in centroid.figures["separations"].values():
        assert value == pytest.approx(distance)
    if not passed:
        assert f"{distance:.3f} dbu apart" in str(centroid)


# Row 0 B A B A is off by (2000 + 6000) / 2 - (0 + 4000) / 2 = 2000, row 1
# A A B B by (4000 + 6000) / 2 - (0 + 2000) / 2 = 4000, and row 0 B B A A by
# (4000 + 6000) / 2 - (0 + 2000) / 2 = 4000 with row 1 B A B A at 2000.
UNEQUAL = {
    "lower_row_worse": (("BABA", "AABB"), "row 1", 4000),
    "upper_row_worse": (("BBAA", "BABA"), "row 0", 4000),
}


@pytest.mark.parametrize("case", list(UNEQUAL))
def test_worst_row_is_reported(tmp_path, case):
    pattern, worst, value = UNEQUAL[case]
    centroid = results(pair_case(tmp_path / f"{case}.gds", rows=pattern))["centroid"]
    assert not centroid.passed
    assert centroid.figures["place"].startswith(worst)
    assert centroid.figures["separation"] == pytest.approx(value)
    assert f"{value:.3f} dbu apart in {worst}" in str(centroid)


def test_whole_pair_off_with_rows_within(tmp_path):
    centroid = results(pair_case(tmp_path / "uneven.gds", rows=("ABBA", "ABA")))["centroid"]

    # Row 1 A B A is balanced at x = 2000 but holds two A units to one B, so
    # A sits at x = (0 + 6000 + 0 + 4000) / 4, y = (4000 + 4000 + 0 + 0) / 4
    # and B at x = (2000 + 4000 + 2000) / 3, y = (4000 + 4000 + 0) / 3.
    dx = (2000 + 4000 + 2000) / 3 - (0 + 6000 + 0 + 4000) / 4
    dy = (4000 + 4000 + 0) / 3 - (4000 + 4000 + 0 + 0) / 4
    whole = (dx ** 2 + dy ** 2) ** 0.5
    assert not centroid.passed
    assert centroid.figures["place"] == "whole pair"
    assert centroid.figures["separation"] == pytest.approx(whole)
    assert f"{whole:.3f} dbu apart over the whole pair" in str(centroid)
    assert "every row within, worst 0.000 dbu" in str(centroid)


UNTAKEN = {
    "one_half_per_row": (("AAAA", "BBBB"), "lacks one of GA and GB"),
    "no_b_devices":     (("AAAA", "AAAA"), "no device on gate net GB"),
    "one_row":          (("ABBA",),        "rows of GA and GB devices found: 1, planned: 2"),
}


@pytest.mark.parametrize("case", list(UNTAKEN))
def test_centroid_not_taken_fails(tmp_path, case):
    pattern, message = UNTAKEN[case]
    centroid = results(pair_case(tmp_path / f"{case}.gds", rows=pattern))["centroid"]
    assert not centroid.passed
    assert message in str(centroid)


# ---------------------------------------------------------------------------
# Guard rings
# ---------------------------------------------------------------------------

def guard(path):
    return results(path)["guard ring"]


def test_cut_ring_fails(tmp_path):
    drawing = Drawing("pair_p")
    units(drawing)
    ring(drawing, "nwell", "VDD", cut=True)
    result = guard(drawing.write(tmp_path / "cut.gds"))
    assert not result.passed
    assert "guard ring" in str(result) and "pair_p" in str(result)
    assert "pmos at (0.000, 0.000) um has no closed tap ring" in str(result)
    assert result.figures["rings"] == 0


def test_substrate_ring_around_pmos_fails(tmp_path):
    drawing = Drawing("pair_p")
    units(drawing)
    drawing.box("NWell", *OWN_WELL)
    ring(drawing, "substrate", "VDD")
    result = guard(drawing.write(tmp_path / "wrong_kind.gds"))
    assert not result.passed
    assert "lies in a substrate ring of the wrong kind, not in an n-well ring" in str(result)


def test_ring_on_wrong_net_fails(tmp_path):
    drawing = Drawing("pair_p")
    units(drawing)
    ring(drawing, "nwell", "VSS")
    result = guard(drawing.write(tmp_path / "wrong_net.gds"))
    assert not result.passed
    assert "n-well ring on net VSS, not on VDD" in str(result)


def test_ring_without_contacts_fails(tmp_path):
    drawing = Drawing("pair_p")
    units(drawing)
    ring(drawing, "nwell", "VDD", contacts=False)
    result = guard(drawing.write(tmp_path / "no_contact.gds"))
    assert not result.passed
    assert "n-well ring with no contact" in str(result)


def test_ring_on_another_well_fails(tmp_path):
    # The ring's well is a frame 300 either side of the tap, 200 clear of the
    # units' own well.
    drawing = Drawing("pair_p")
    units(drawing)
    drawing.box("NWell", *OWN_WELL)
    ring(drawing, "nwell", "VDD", well=False)
    x0, y0, x1, y1 = HOLE
    reach = WIDTH + 300
    for side in [(x0 - reach, y0 - reach, x1 + reach, y0 + 300),
                 (x0 - reach, y1 - 300, x1 + reach, y1 + reach),
                 (x0 - reach, y0 - reach, x0 + 300, y1 + reach),
                 (x1 - 300, y0 - reach, x1 + reach, y1 + reach)]:
        drawing.box("NWell", *side)
    result = guard(drawing.write(tmp_path / "other_well.gds"))
    assert not result.passed
    assert "sits on another n-well" in str(result)


@pytest.mark.parametrize("with_ring", [True, False])
def test_nmos(tmp_path, with_ring):
    drawing = Drawing("mirror_n")
    units(drawing, rows=("AA",), pmos=False)
    if with_ring:
        ring(drawing, "substrate", "VSS")
    result = guard(drawing.write(tmp_path / "nmos.gds"))
    assert result.passed is with_ring, result
    if not with_ring:
        assert "2 of 2 devices" in str(result)
        assert "nmos at (0.000, 4.000) um has no closed tap ring" in str(result)


def test_record_kind_missing_fails(tmp_path):
    drawing = Drawing("pair_p")
    units(drawing, pmos=False)
    ring(drawing, "substrate", "VSS")
    result = guard(drawing.write(tmp_path / "nmos_pair.gds"))
    assert not result.passed
    assert "no pmos device found" in str(result)


# rppd body and MIM plate, each as its cell of the record would carry it
PASSIVES = {
    "rppd": ("rz_array", "PolyRes", (0, 0, 1000, 3040), "(0.500, 1.520) um"),
    "cmim": ("cc_array", "MIM", (0, 0, 6000, 6000), "(3.000, 3.000) um"),
}


@pytest.mark.parametrize("with_ring", [True, False])
@pytest.mark.parametrize("kind", list(PASSIVES))
def test_passive(tmp_path, kind, with_ring):
    cell, layer, body, place = PASSIVES[kind]
    drawing = Drawing(cell)
    drawing.box(layer, *body)
    if kind == "rppd":
        drawing.box("GatPoly", *body)
        drawing.box("pSD", body[0] - 200, body[1] - 200, body[2] + 200, body[3] + 200)
    drawing.box("Metal1", 0, 0, 500, 500)
    drawing.label("Metal1", "B", 250, 250)
    if with_ring:
        ring(drawing, "substrate", "VSS")
    result = guard(drawing.write(tmp_path / f"{kind}.gds"))
    assert result.passed is with_ring, result
    if not with_ring:
        assert f"{kind} at {place} has no closed tap ring" in str(result)


# ---------------------------------------------------------------------------
# Inputs that cannot be read
# ---------------------------------------------------------------------------

def unlabelled(path):
    drawing = Drawing("pair_p")
    units(drawing, labels=False)
    return drawing.write(path)


def garbage(path):
    path.write_bytes(random.Random(SEED).randbytes(4096))
    return path


def unknown_cell(path):
    drawing = Drawing("absent_cell")
    units(drawing)
    ring(drawing, "nwell", "VDD")
    return drawing.write(path)


BAD = {
    "missing":      (lambda path: path,  "GDS file not found"),
    "no_labels":    (unlabelled,         "has no labels"),
    "garbage":      (garbage,            "not a readable layout"),
    "unknown_cell": (unknown_cell,       "no cell 'absent_cell'"),
}


@pytest.mark.parametrize("case", list(BAD))
def test_unreadable_input(tmp_path, capsys, case):
    make, message = BAD[case]
    path = make(tmp_path / f"{case}.gds")
    with pytest.raises(InputError, match=message):
        check_gds(design(), path)

    clean = pair_case(tmp_path / "clean.gds")
    assert main([str(small_record(tmp_path)), str(clean), str(path)]) == 2
    printed = capsys.readouterr()
    assert f"error {path}" in printed.err
    assert "pass pair_p: all 8 devices" in printed.out
    assert "error" not in printed.out


def test_missing_record(tmp_path, capsys):
    clean = pair_case(tmp_path / "clean.gds")
    assert main([str(tmp_path / "absent.toml"), str(clean)]) == 2
    assert "design record not found" in capsys.readouterr().err


def test_failure_exit(tmp_path, capsys):
    swapped = pair_case(tmp_path / "swapped.gds", rows=("BABA", "BAAB"))
    assert main([str(small_record(tmp_path)), str(swapped)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("pass pair_p: all 8 devices")
    assert out[1].startswith("fail pair_p: centroid")


# ---------------------------------------------------------------------------
# The five cells as the generators draw them
# ---------------------------------------------------------------------------
# The cells are drawn afresh into tmp_path through klayout_run rather than
# read from build/gds, so that the check sees the current generators.

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    paths = {}
    for cell in CELLS:
        out = folder / f"{cell}.gds"
        result = klayout_run.build(RECORD, cell, out)
        assert result.returncode == 0, result.stderr
        paths[cell] = out
    return paths


def test_built_cells_pass(built):
    command = [sys.executable, "-m", "overtrim.checks.layout", str(RECORD)]
    command += [str(built[cell]) for cell in CELLS]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    # signoff's fault check looks for "guard ring" and "centroid" in the
    # output, so a clean run must print neither.
    lines = run.stdout.splitlines()
    expected = [(cell, "lie inside") for cell in CELLS] + [("pair_p", "balanced within")]
    assert len(lines) == len(expected), run.stdout
    for cell, words in expected:
        assert any(line.startswith(f"pass {cell}: ") and words in line for line in lines), run.stdout
    assert "guard ring" not in run.stdout and "centroid" not in run.stdout


def draw_fault(folder, fault):
    driver = folder / "fault_driver.py"
    driver.write_text(FAULT_DRIVER)
    path = folder / f"pair_p_{fault}.gds"
    result = klayout_run.run(driver, root=ROOT, design=RECORD, fault=fault, out=path)
    assert result.returncode == 0, result.stderr
    return path


def test_built_pair_without_ring_fails(tmp_path, capsys):
    path = draw_fault(tmp_path, "ring")
    guard_result = results(path, committed())["guard ring"]
    assert not guard_result.passed
    assert guard_result.figures["rings"] == 0

    plan = primitives.plan(committed(), "pair_p")
    count = sum(len(slots) for slots in plan.rows) * plan.ng
    assert main([str(RECORD), str(path)]) == 1
    out = capsys.readouterr().out
    assert f"fail pair_p: guard ring missing for {count} of {count} devices" in out


def test_built_pair_swapped_fails(tmp_path, capsys):
    path = draw_fault(tmp_path, "swap")
    centroid = results(path, committed())["centroid"]
    assert not centroid.passed
    assert centroid.figures["place"].startswith("row 0")
    assert centroid.figures["separation"] > centroid.figures["separations"]["whole pair"] > 1
    assert main([str(RECORD), str(path)]) == 1
    assert "fail pair_p: centroid" in capsys.readouterr().out
