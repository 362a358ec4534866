# ============================================================================
# test_check_opamp.py    own layout and resistor checks on the op-amp
# ============================================================================

import random
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import edits
import klayout_run
from edits import adding, resize, without
from overtrim import checks, opamp
from overtrim.checks import resistors
from overtrim.checks.layout import InputError, check_gds, find_rings
from overtrim.checks.resistors import NetlistError
from overtrim.extract import trace
from overtrim.record import RecordError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "checks_opamp"
SMALL   = CASES / "opamp.toml"
RECORD  = ROOT / "designs" / "opamp.toml"


def with_drive(text, record=SMALL):
    """The cut-down extraction with the trim DAC's drive resistor of the record added,
    written as signoff extract writes an rppd: segments VP to VN and a dummy each side."""
    trim = opamp.load(record).trim
    size = f"l={trim.rd_l:g}u w={trim.rd_w:g}u b=0 postsim=1"
    nets = ["vp__label9xt0"] + [f"rd{k}" for k in range(1, trim.rd_segments)] + ["vn__label9xt1"]
    lines = [f"X{500 + k} {nets[k]} {nets[k + 1]} VSS rppd {size}"
             for k in range(trim.rd_segments)]
    lines += [f"X{600 + k} VSS VSS VSS rppd {size}" for k in range(2)]
    return text.replace(".ends opamp", "\n".join(lines) + "\n.ends opamp")


NETLIST = with_drive((CASES / "opamp.spice").read_text())
DRIVE   = opamp.load(SMALL).trim.rd_segments + 2
FAULT   = ROOT / "tests" / "faults" / "opamp_guard_ring_removed.patch"
SEED    = 2024

# ---------------------------------------------------------------------------
# Small op-amp drawn here, dbu
# ---------------------------------------------------------------------------
# Every unit is one finger with its gate 300 wide and 2000 high over its
# Activ, so all units have the same gate area and the centroid at the unit's
# centre. The pair's rows lie at y = 4000 and 0 and the bias array's rows
# from y = 14000 upwards, all on a 2000 pitch, inside one n-well ring whose
# Activ merges with a tap strip across it and a spine below that, so the
# ring has three holes. A substrate ring below holds one nmos, a MIM plate
# and an rppd body.
PITCH     = 2000
PAIR_Y    = (4000, 0)
BIAS_Y    = 14000
ROW_STEP  = 6000
CLEAN     = ("ABBA", "BAAB")
BIAS      = ("777", "585", "777")
HOLE      = (-2000, -2000, 14000, 44000)
STRIP     = (-2000, 9000, 14000, 10000)
SPINE     = (7000, -2000, 8000, 9000)
SUBSTRATE = (-2000, -20000, 14000, -8000)
WIDTH     = 1000
CUT       = 200

# Letters of the bias array: drain net, or None for a drain without a label
DRAINS = {"8": "IBIAS", "5": "TAIL", "7": "OUT", "x": "X9", "?": None}
HALVES = {"A": ("INN", "DA"), "B": ("INP", "X1")}


class Drawing(edits.Drawing):
    def __init__(self, cell="opamp"):
        super().__init__(cell)

    def contact(self, x, y, net):
        self.box("Cont", x - 80, y - 80, x + 80, y + 80)
        self.box("Metal1", x - 115, y - 200, x + 115, y + 200)
        if net is not None:
            self.label("Metal1", net, x, y)

    def unit(self, x, y, gate, source, drain):
        self.box("Activ", x - 500, y - 1000, x + 500, y + 1000)
        self.box("GatPoly", x - 150, y - 1300, x + 150, y + 1700)
        self.box("Cont", x - 80, y + 1420, x + 80, y + 1580)
        self.box("Metal1", x - 200, y + 1350, x + 200, y + 1650)
        self.label("Metal1", gate, x, y + 1500)
        self.contact(x - 335, y, source)
        self.contact(x + 335, y, drain)

    def ring(self, hole, kind, net, cut=False):
        x0, y0, x1, y1 = hole
        w = WIDTH
        sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
                 (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
        if cut:
            middle = (x0 + x1) // 2
            sides[1:2] = [(x0 - w, y1, middle - CUT // 2, y1 + w),
                          (middle + CUT // 2, y1, x1 + w, y1 + w)]
        for side in sides:
            self.tap(side, kind)
        self.label("Metal1", net, x0 - w // 2, y0 - w // 2)

    def tap(self, box, kind):
        self.box("Activ", *box)
        self.box("Metal1", *box)
        x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
        self.box("Cont", x - 80, y - 80, x + 80, y + 80)
        if kind == "substrate":
            self.box("pSD", box[0] - 100, box[1] - 100, box[2] + 100, box[3] + 100)



def bias_y(row, rows):
    return BIAS_Y + (rows - 1 - row) * ROW_STEP


def opamp_case(path, pair=CLEAN, pair_shift=(0, 0), bias=BIAS, moved=None, cut=False,
               substrate=True):
    """The small op-amp; moved maps (row, column) of a bias unit to its shift."""
    drawing = Drawing()
    for row, pattern in enumerate(pair):
        for column, half in enumerate(pattern):
            dx, dy = pair_shift if half == "B" else (0, 0)
            gate, drain = HALVES[half]
            drawing.unit(column * PITCH + dx, PAIR_Y[row] + dy, gate, "TAIL", drain)
    drawing.box("pSD", -800, -1500, 6800, 5800)

    moved = moved or {}
    for row, pattern in enumerate(bias):
        for column, letter in enumerate(pattern):
            if letter == ".":
                continue
            dx, dy = moved.get((row, column), (0, 0))
            source = "X9" if letter == "s" else "VDD"
            drain = "OUT" if letter == "s" else DRAINS[letter]
            drawing.unit(column * PITCH + dx, bias_y(row, len(bias)) + dy, "IBIAS", source, drain)
    if bias:
        drawing.box("pSD", -1500, BIAS_Y - 1500, 13500, bias_y(0, len(bias)) + 1800)

    drawing.ring(HOLE, "nwell", "VDD", cut=cut)
    drawing.tap(STRIP, "nwell")
    drawing.tap(SPINE, "nwell")
    x0, y0, x1, y1 = HOLE
    drawing.box("NWell", x0 - WIDTH - 700, y0 - WIDTH - 700, x1 + WIDTH + 700, y1 + WIDTH + 700)

    if substrate:
        drawing.ring(SUBSTRATE, "substrate", "VSS")
        drawing.unit(0, -14000, "X1", "VSS", "OUT")
        drawing.box("MIM", 3000, -18000, 9000, -12000)
        drawing.box("PolyRes", 11000, -18000, 12000, -14960)
        drawing.box("GatPoly", 11000, -18000, 12000, -14960)
        drawing.box("pSD", 10800, -18200, 12200, -14760)
    return drawing.write(path)


def record(tmp_path, **units):
    """The small record with other unit counts, as m5=4."""
    text = SMALL.read_text()
    for name, count in units.items():
        text, found = re.subn(rf"(\[opamp\.{name}\][^\[]*?units = )\d+", rf"\g<1>{count}", text)
        assert found == 1, name
    path = tmp_path / "record.toml"
    path.write_text(text)
    return path


def results(path, record_path=SMALL):
    return {result.check: result for result in check_gds(checks.load(record_path), path)}


def run(module, record_path, *inputs):
    command = [sys.executable, "-m", f"overtrim.checks.{module}", str(record_path)]
    return subprocess.run(command + [str(path) for path in inputs], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# ---------------------------------------------------------------------------
# The op-amp as assembled
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("opamp") / "opamp.gds"
    result = klayout_run.build(RECORD, "opamp", path)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def test_assembled_opamp_passes(built):
    result = run("layout", RECORD, built)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3 and all(line.startswith("pass opamp: ") for line in lines), lines
    for word in ("guard ring", "centroid"):
        assert word not in result.stdout

    checked = results(built, RECORD)
    assert checked["guard ring"].figures["unguarded"] == 0
    m1 = opamp.load(RECORD).devices["m1"]
    assert len(checked["centroid"].figures["separations"]) == 1 + opamp.pair_rows(m1.units * m1.ng)
    bias = checked["bias centroid"].figures
    assert set(bias["distances"]) == {"M8", "M5", "M7"}
    for name, distance in bias["distances"].items():
        assert f"{name} {distance:.3f} um of {bias['limits'][name]:.3f} um" in lines[2]
        assert distance <= bias["pitch"]


# A driver that builds the op-amp with its bias diode moved along its row by
# a number of slots, in exchange with the unit there.
MOVE_DRIVER = """\
import sys

sys.path.insert(0, root)

import klayout.db as db

from overtrim import opamp, primitives
from overtrim.layout import assembly

draw_mirror = primitives.mirror_array


def moved_mirror(cell, entry):
    plan = draw_mirror(cell, entry)
    if cell == "mirror_p":
        row, column = next((row, column) for row, slots in enumerate(plan.rows)
                           for column, name in enumerate(slots) if name == "D0")
        slots = plan.rows[row]
        step = column + int(slots_moved)
        slots[column], slots[step] = slots[step], slots[column]
    return plan


primitives.mirror_array = moved_mirror
primitives.BUILDERS["mirror_array"] = moved_mirror
layout = db.Layout()
assembly.draw(layout, opamp.load(design))
layout.write(out)
"""


@pytest.mark.parametrize("slots, passed", [(1, True), (2, False)])
def test_bias_diode_beside_centre(tmp_path, slots, passed):
    # The centre slot holds M8. One slot along its row keeps it within one
    # pitch of the nearest slot; two slots take it past.
    driver = tmp_path / "driver.py"
    driver.write_text(MOVE_DRIVER)
    out = tmp_path / "opamp.gds"
    built = klayout_run.run(driver, root=ROOT, design=RECORD, out=out, slots_moved=slots)
    assert built.returncode == 0, built.stdout + built.stderr

    bias = results(out, RECORD)["bias centroid"]
    assert bias.passed is passed, bias
    assert bias.figures["worst"] == "M8"
    distance = bias.figures["distances"]["M8"]
    assert slots * bias.figures["pitch"] - 1.0 < distance < slots * bias.figures["pitch"] + 1.0
    if not passed:
        assert str(bias).startswith("fail opamp: centroid of M8 (1 unit, drain IBIAS)")


def test_planted_ring_fault_is_caught(tmp_path):
    # The fault's patch applied to a copy of the package, built from there
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "overtrim", copy / "overtrim",
                    ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    out = tmp_path / "opamp.gds"
    built = klayout_run.run(copy / "overtrim" / "layout" / "build.py", design=RECORD,
                            cell="opamp", out=out)
    assert built.returncode == 0, built.stdout + built.stderr
    result = run("layout", RECORD, out)
    assert result.returncode == 1
    assert re.search(r"^fail opamp: guard ring", result.stdout, re.MULTILINE), result.stdout


# ---------------------------------------------------------------------------
# Guard rings of the small op-amp
# ---------------------------------------------------------------------------

def test_ring_with_three_holes_passes(tmp_path):
    path = opamp_case(tmp_path / "clean.gds")
    checked = results(path)
    assert all(result.passed for result in checked.values()), checked

    holes = sorted(len(ring.holes) for ring in find_rings(trace(path, flat=True,
                                                                gate_labels=False)))
    assert holes == [1, 3]
    # 8 pair units, 9 bias units, one nmos, one plate and one rppd body
    assert checked["guard ring"].figures["devices"] == 8 + 9 + 3
    assert str(checked["guard ring"]).startswith("pass opamp: all 20 devices")


def test_hole_opened_by_a_cut_fails(tmp_path):
    # The cut opens the hole over the strip; the pair stays in the hole below it.
    guard = results(opamp_case(tmp_path / "cut.gds", cut=True))["guard ring"]
    assert not guard.passed
    assert guard.figures["unguarded"] == 9
    assert str(guard).startswith("fail opamp: guard ring missing for 9 of 20 devices")
    assert "pmos at (0.000, 14.000) um has no closed tap ring around it (and 8 more)" in str(guard)


def test_missing_kinds_fail(tmp_path):
    guard = results(opamp_case(tmp_path / "pmos_only.gds", substrate=False))["guard ring"]
    assert not guard.passed
    assert str(guard) == ("fail opamp: guard ring not checked, no cmim or nmos or rppd device "
                          "found (found: pmos)")


# ---------------------------------------------------------------------------
# Centroids of the small op-amp's pair
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("shift, passed", [((1, 0), True), ((2, 0), False),
                                           ((0, 1), True), ((0, 2), False)])
def test_pair_limit_of_one_dbu(tmp_path, shift, passed):
    # Every INP unit moved by shift, so both rows and the pair are off by it
    path = opamp_case(tmp_path / "pair_{}_{}.gds".format(*shift), pair_shift=shift)
    pair = results(path)["centroid"]
    assert pair.passed is passed, pair
    assert pair.figures["separation"] == pytest.approx(max(shift))
    if passed:
        assert str(pair).startswith("pass opamp: INN and INP balanced within 1 dbu")
    else:
        assert str(pair).startswith("fail opamp: centroid of INN and INP "
                                    f"{max(shift):.3f} dbu apart")


def test_pair_rows_as_planned(tmp_path):
    pair = results(opamp_case(tmp_path / "one_row.gds", pair=("ABBA",)))["centroid"]
    assert not pair.passed
    assert "rows of INN and INP devices found: 1, planned: 2" in str(pair)


# ---------------------------------------------------------------------------
# Centroids of the small op-amp's bias array
# ---------------------------------------------------------------------------

def test_balanced_array_passes(tmp_path):
    bias = results(opamp_case(tmp_path / "bias.gds"))["bias centroid"]
    assert bias.passed, bias
    assert bias.figures["pitch"] == pytest.approx(2.0)
    assert bias.figures["centre"] == pytest.approx((2.0, 20.0))
    assert str(bias) == ("pass opamp: bias array on IBIAS (M8 1, M5 2, M7 6 units) balanced, "
                         "from its centre M8 0.000 um of 2.000 um, M5 0.000 um of 2.000 um, "
                         "M7 0.000 um of 2.000 um allowed, unit pitch 2.000 um, worst M8")


def test_diode_one_pitch_off_passes(tmp_path):
    # M8 beside the centre slot, which an M5 unit takes: the centre stays at
    # (2000, 20000), M8 is 2000 off and M5, at (0 + 2000) / 2, 1000 off.
    bias = results(opamp_case(tmp_path / "beside.gds", bias=("777", "558", "777")))["bias centroid"]
    assert bias.passed, bias
    assert bias.figures["distances"]["M8"] == pytest.approx(2.0)
    assert bias.figures["distances"]["M5"] == pytest.approx(1.0)
    assert bias.figures["limits"]["M8"] == pytest.approx(2.0)


def test_diode_just_past_one_pitch_fails(tmp_path):
    # M8 moved 1 dbu further out: the centre moves to x = (18000 + 1) / 9,
    # M8 lies 4001 - 18001 / 9 off, and the nearest unit, the M5 in the centre
    # slot, 1 / 9 off, which raises M8's limit to 2000 + 1 / 9.
    path = opamp_case(tmp_path / "past.gds", bias=("777", "558", "777"), moved={(1, 2): (1, 0)})
    bias = results(path)["bias centroid"]
    distance = 4001 - 18001 / 9
    limit = 2000 + 1 / 9
    assert not bias.passed
    assert bias.figures["distances"]["M8"] == pytest.approx(distance / 1000)
    assert bias.figures["limits"]["M8"] == pytest.approx(limit / 1000)
    assert bias.figures["pitch"] == pytest.approx(2.0)
    assert str(bias).startswith(f"fail opamp: centroid of M8 (1 unit, drain IBIAS) "
                                f"{distance / 1000:.3f} um from the bias array's centre, "
                                f"limit {limit / 1000:.3f} um, unit pitch 2.000 um; "
                                "1 of 3 devices off")


# Two rows hold no unit on the centre, which lies 3000 from the nearest
# slots, so a 1-unit device may lie 2000 + 3000 from it. In the corner slot
# M8 is (4000 ** 2 + 3000 ** 2) ** 0.5 = 5000 off. Moved 1 dbu further out,
# M8 takes the centre to x = (40000 - 1) / 10 and lies 1 - 1 / 10 further
# along x, while the nearest units lie a hair beyond 3000.
@pytest.mark.parametrize("shift, passed", [(0, True), (1, False)])
def test_odd_count_limit_without_centre_slot(tmp_path, shift, passed):
    path = opamp_case(tmp_path / "two_rows.gds", bias=("77577", "87777"),
                      moved={(1, 0): (-shift, 0)})
    bias = results(path, record(tmp_path, m5=1, m7=8))["bias centroid"]
    centre_x = (40000 - shift) / 10
    distance = ((centre_x + shift) ** 2 + 3000 ** 2) ** 0.5
    nearest = ((4000 - centre_x) ** 2 + 3000 ** 2) ** 0.5
    assert bias.passed is passed, bias
    assert bias.figures["nearest"] == pytest.approx(nearest / 1000, abs=1e-9)
    assert bias.figures["limits"]["M8"] == pytest.approx((2000 + nearest) / 1000, abs=1e-9)
    assert bias.figures["distances"]["M8"] == pytest.approx(distance / 1000, abs=1e-9)
    assert bias.figures["limits"]["M5"] == pytest.approx((2000 + nearest) / 1000, abs=1e-9)
    assert bias.figures["limits"]["M7"] == pytest.approx(2.0)
    if passed:
        assert "M8 5.000 um of 5.000 um" in str(bias)
    else:
        assert str(bias).startswith("fail opamp: centroid of M8 (1 unit, drain IBIAS) 5.001 um")


# One row of seven slots with its centre at x = 6000. With M5 on the two
# left slots and four M7 on the right, M5 sits at 1000 and M7 at 9000, so
# M5 is 5000 off and M7 3000; with the counts exchanged M7 is the worse.
WORST = {
    "m5_worse": ("5587777", {"m5": 2, "m7": 4}, "M5", "TAIL", 2, 3000),
    "m7_worse": ("7785555", {"m5": 4, "m7": 2}, "M7", "OUT", 2, 3000),
}


@pytest.mark.parametrize("case", list(WORST))
def test_worst_device_is_named(tmp_path, case):
    pattern, counts, worst, drain, count, other = WORST[case]
    bias = results(opamp_case(tmp_path / f"{case}.gds", bias=(pattern,)),
                   record(tmp_path, **counts))["bias centroid"]
    assert not bias.passed
    assert bias.figures["worst"] == worst
    assert sorted(bias.figures["off"]) == ["M5", "M7"]
    assert bias.figures["distances"][worst] == pytest.approx(5.0)
    other_name = "M7" if worst == "M5" else "M5"
    assert bias.figures["distances"][other_name] == pytest.approx(other / 1000)
    assert str(bias).startswith(f"fail opamp: centroid of {worst} ({count} units, drain {drain}) "
                                "5.000 um from the bias array's centre, limit 2.000 um")
    assert "2 of 3 devices off" in str(bias)


UNTAKEN = {
    "count":      (("777", "585", "777"), {"m7": 7}, "M7 (drain OUT) has 6 units, the record 7"),
    "stray":      (("777", "585", "77x"), {}, "units with gate IBIAS drive X9, not a drain"),
    "unlabelled": (("777", "585", "77?"), {}, "units with gate IBIAS drive $"),
    "source":     (("777", "585", "77s"), {}, "has channel nets OUT, X9, not VDD and one drain"),
    "no_array":   ((), {}, "no unit with gate IBIAS"),
    "no_pitch":   (("8", "5", "5", "7", "7"), {"m7": 2}, "no two units share a row"),
}


@pytest.mark.parametrize("case", list(UNTAKEN))
def test_bias_not_taken_fails(tmp_path, case):
    pattern, counts, message = UNTAKEN[case]
    bias = results(opamp_case(tmp_path / f"{case}.gds", bias=pattern),
                   record(tmp_path, **counts))["bias centroid"]
    assert not bias.passed
    assert str(bias).startswith("fail opamp: centroid of the bias array not taken, ")
    assert message in str(bias)


# ---------------------------------------------------------------------------
# Layout inputs that cannot be read
# ---------------------------------------------------------------------------

def garbage(path):
    path.write_bytes(random.Random(SEED).randbytes(4096))
    return path


def other_cell(path):
    drawing = Drawing("pair_p")
    drawing.unit(0, 0, "GA", "S", "DA")
    return drawing.write(path)


BAD_GDS = {
    "missing":    (lambda path: path, "GDS file not found"),
    "garbage":    (garbage,           "not a readable layout"),
    "other_cell": (other_cell,        "describes cell opamp alone"),
}


@pytest.mark.parametrize("case", list(BAD_GDS))
def test_unreadable_layout(tmp_path, case):
    make, message = BAD_GDS[case]
    path = make(tmp_path / f"{case}.gds")
    with pytest.raises(InputError, match=message):
        check_gds(checks.load(SMALL), path)
    result = run("layout", SMALL, path)
    assert result.returncode == 2
    assert result.stdout == "" and result.stderr.startswith("error ")


def test_opamp_against_primitives_record(tmp_path):
    path = opamp_case(tmp_path / "opamp.gds")
    with pytest.raises(InputError, match="no cell 'opamp'"):
        check_gds(checks.load(ROOT / "designs" / "primitives.toml"), path)


BAD_RECORDS = {
    "broken":   "[opamp\n",
    "unequal":  SMALL.read_text().replace("[opamp.m2]\ntype  = \"pmos\"\nw     = 2",
                                          "[opamp.m2]\ntype  = \"pmos\"\nw     = 3"),
    "no_rz":    SMALL.read_text().split("[opamp.rz]")[0],
}


@pytest.mark.parametrize("case", list(BAD_RECORDS))
def test_unreadable_record_exits_2(tmp_path, case):
    broken = tmp_path / "record.toml"
    broken.write_text(BAD_RECORDS[case])
    assert broken.read_text() != SMALL.read_text()
    with pytest.raises(RecordError):
        checks.load(broken)
    for module, path in (("layout", opamp_case(tmp_path / "opamp.gds")),
                         ("resistors", netlist(tmp_path, NETLIST))):
        result = run(module, broken, path)
        assert result.returncode == 2
        assert result.stdout == ""


# ---------------------------------------------------------------------------
# Resistors of the extracted op-amp
# ---------------------------------------------------------------------------

def netlist(tmp_path, text, cell="opamp"):
    path = tmp_path / f"{cell}.spice"
    path.write_text(text)
    return path


def report(tmp_path, text, record_path=SMALL):
    return resistors.check(checks.load(record_path), netlist(tmp_path, text))


def test_extracted_opamp_passes(tmp_path):
    result = run("resistors", SMALL, netlist(tmp_path, NETLIST))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == f"pass opamp: {4 + DRIVE} resistors match the record\n"


def test_pieces_of_a_net_are_one_net(tmp_path):
    # rz1__label0xt0 and rz1 are pieces of RZ1, as are the others
    text = NETLIST.replace("rz1__label0xt0", "rz1").replace("VSS__label2xt32", "VSS")
    assert report(tmp_path, text).passed


RECORDED = {"w": 1.0, "l": 3.04}


@pytest.mark.parametrize("figure", ["w", "l"])
@pytest.mark.parametrize("factor, passed", [(1.009, True), (0.991, True),
                                            (1.011, False), (0.989, False)])
def test_size_limit_of_one_percent(tmp_path, figure, factor, passed):
    value = RECORDED[figure] * factor
    checked = report(tmp_path, resize(NETLIST, "X229", **{figure: value}))
    assert checked.passed is passed, checked.failures
    assert (checked.worst.name, checked.worst.figure) == ("X229", figure)
    if not passed:
        sign = "+" if factor > 1 else "-"
        assert checked.failures == [f"rppd X229 between RZ1 and X1: {figure} = {value:.6g} um, "
                                    f"record {RECORDED[figure]:g} um ({sign}1.10 %)"]


@pytest.mark.parametrize("first, second", [("X133", "X229"), ("X229", "X133")])
def test_worst_deviation_in_either_order(tmp_path, first, second):
    text = resize(resize(NETLIST, first, l=3.04 * 1.02), second, l=3.04 * 0.97)
    checked = report(tmp_path, text)
    assert len(checked.failures) == 2
    assert checked.worst.name == second
    assert checked.lines()[-1] == f"fail opamp: worst rppd deviation l of {second}, -3.00 %"


MISPLACED = {
    "missing":   (without(NETLIST, "X229"),
                  ["rppd between RZ1 and X1: 0 found (none), record 1 (1 missing)"]),
    "extra":     (adding(NETLIST, "X300 rz1__label0xt9 cz__label6xt9 VSS__label2xt40 rppd "
                                  "l=3.04u w=1u b=0", "opamp"),
                  ["rppd between CZ and RZ1: 2 found (X133, X300), record 1 (1 extra)"]),
    "bypass":    (NETLIST.replace("X229 x1__label5xt17 rz1__label0xt0", "X229 x1__label5xt17 cz"),
                  ["rppd X229 between CZ and X1: the record has no rppd between these nets",
                   "rppd between RZ1 and X1: 0 found (none), record 1 (1 missing)"]),
    "dummy":     (without(NETLIST, "X36"),
                  ["rppd between VSS and VSS: 1 found (X87), record 2 (1 missing)"]),
}


@pytest.mark.parametrize("case", list(MISPLACED))
def test_missing_and_extra_fail(tmp_path, case):
    text, messages = MISPLACED[case]
    checked = report(tmp_path, text)
    assert checked.failures == messages
    result = run("resistors", SMALL, netlist(tmp_path, text))
    assert result.returncode == 1
    assert result.stdout.startswith("fail opamp: rppd")


def test_changed_record_fails(tmp_path):
    # Three segments in the record, two in the layout
    longer = tmp_path / "longer.toml"
    longer.write_text(RECORD.read_text().replace("segments = 2", "segments = 3"))
    assert tomllib.loads(longer.read_text())["opamp"]["rz"]["segments"] == 3
    checked = report(tmp_path, NETLIST, longer)
    assert not checked.passed
    assert ("rppd X133 between CZ and RZ1: the record has no rppd between these nets"
            in checked.failures)
    assert "rppd between RZ1 and RZ2: 0 found (none), record 1 (1 missing)" in checked.failures


GARBLED = {
    "word":       NETLIST.replace("X229 x1__label5xt17 rz1__label0xt0 VSS__label2xt32 rppd l=3.04u",
                                  "X229 x1__label5xt17 rz1__label0xt0 VSS__label2xt32 rppd l=abc"),
    "two_nodes":  NETLIST.replace("X229 x1__label5xt17 rz1__label0xt0 VSS__label2xt32",
                                  "X229 x1__label5xt17 rz1__label0xt0"),
    "no_subckt":  NETLIST.replace(".subckt opamp", ".subckt opamp_other"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_netlist_exits_2(tmp_path, case):
    path = netlist(tmp_path, GARBLED[case])
    with pytest.raises(NetlistError):
        resistors.check(checks.load(SMALL), path)
    result = run("resistors", SMALL, path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("error opamp: rppd check can't run")


def test_missing_netlist_and_other_cell_exit_2(tmp_path):
    other = netlist(tmp_path, NETLIST.replace("opamp", "rz_array"), cell="rz_array")
    with pytest.raises(RecordError, match="describes cell opamp alone"):
        resistors.check(checks.load(SMALL), other)
    for path in (tmp_path / "absent" / "opamp.spice", other):
        result = run("resistors", SMALL, path)
        assert result.returncode == 2
        assert result.stderr.startswith(f"error {path.stem}: rppd check can't run")


def test_segments_follow_the_netlist(tmp_path):
    # The record's netlist names the ends X1, RZ1 .. and CZ, and the plan adds the dummies.
    plan, drive = resistors.opamp_plans(opamp.load(SMALL))
    assert plan.cell == "opamp"
    assert sorted(resistors.expected(plan).items()) == [
        (("CZ", "RZ1"), 1), (("RZ1", "X1"), 1), (("VSS", "VSS"), 2)]
    joins = resistors.expected(drive)
    assert joins[("VSS", "VSS")] == 2
    assert sum(joins.values()) == DRIVE
