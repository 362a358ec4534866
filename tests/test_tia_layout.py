# ============================================================================
# test_tia_layout.py    TIA layout traced against its netlist, own checks
# ============================================================================

import dataclasses
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

import klayout_run
from edits import resize, without
from overtrim import checks, opamp, tia
from overtrim.checks import resistors
from overtrim.checks.layout import InputError, check_gds, traced_name
from overtrim.checks.resistors import NetlistError
from overtrim.extract import trace
from overtrim.layout.kit import LABELLED, LAYERS
from overtrim.record import RecordError
from test_opamp_layout import (DIGITS, drawn_passives, mismatch, plates_and_bodies,
                               schematic_transistors, traced_transistors)

ROOT      = Path(__file__).resolve().parents[1]
RECORD    = ROOT / "designs" / "tia.toml"
OPAMP     = ROOT / "designs" / "opamp.toml"
SCHEMATIC = ROOT / "cells" / "tia.spice"
FAULT     = ROOT / "tests" / "faults" / "cf_open.patch"


# ---------------------------------------------------------------------------
# Netlist and layout, keyed alike
# ---------------------------------------------------------------------------
# The trace keeps the placed op-amp as a subcircuit: its pins take the TIA's
# nets and its own nets come out as $N.NET. The schematic's op-amp nets are
# mapped the same way through the XA line, with the instance's name.

def subcircuits(text):
    """Ports and element lines of every subcircuit of a netlist text."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(line)
    return found


def schematic(text):
    """Keys of the TIA's transistors, the op-amp's as placed: (keys, the op-amp's instance)."""
    blocks = subcircuits(text)
    ports, body = blocks[tia.CELL]
    placed = [line.split() for line in body if line.split()[-1] == opamp.CELL]
    if len(placed) != 1:
        raise ValueError(f"{len(placed)} instances of {opamp.CELL} in {tia.CELL}")
    instance, *nodes = placed[0][:-1]
    outer = dict(zip(blocks[opamp.CELL][0], nodes))

    def net(name):
        return outer.get(name, f"{instance}.{name}")

    keys = schematic_transistors("\n".join(body))
    for model, w, l, ng, gate, pair in schematic_transistors("\n".join(blocks[opamp.CELL][1])):
        keys.append((model, w, l, ng, net(gate), tuple(sorted(map(net, pair)))))
    return keys, instance


def layout_keys(found, instance):
    """Traced keys with the one placed subcircuit's prefix ($N.) renamed to the instance."""
    prefixes = {name.split(".")[0] for key in found for name in (key[4], *key[5]) if "." in name}
    if len(prefixes) > 1:
        raise ValueError(f"nets of {len(prefixes)} subcircuits traced: {sorted(prefixes)}")

    def net(name):
        return re.sub(r"^\$\d+\.", f"{instance}.", name)

    return [(model, w, l, ng, net(gate), tuple(sorted(map(net, pair))))
            for model, w, l, ng, gate, pair in found]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("tia") / "tia.gds"
    result = klayout_run.build(RECORD, tia.CELL, path)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


@pytest.fixture(scope="module")
def layout(built):
    found, dummies = traced_transistors(built)
    _, instance = schematic(SCHEMATIC.read_text())
    return layout_keys(found, instance), dummies


# ---------------------------------------------------------------------------
# Devices, nets and passives
# ---------------------------------------------------------------------------

def test_transistors_and_nets_match_the_netlist(layout):
    # Every transistor of the netlist is traced once, on nets that the layout
    # names in full, and the dummies come on top.
    found, dummies = layout
    expected, _ = schematic(SCHEMATIC.read_text())
    design = tia.load(RECORD)
    amp = schematic_transistors(opamp.netlist(design.opamp, "record"))
    own = sum(getattr(design, name).units for name in tia.GAIN_DEVICES)
    assert (len(found), len(expected)) == (len(amp) + own, len(amp) + own)
    assert mismatch(expected, found) == []
    assert dummies > 0

    def names(keys):
        return {name for key in keys for name in (key[4], *key[5])}

    assert sorted(name for name in names(found) if name.startswith("$")) == []
    assert names(found) == names(expected)


def drawn_tia_passives(design, text):
    """Plates and rppd bodies the netlist holds, the op-amp's and the TIA's, with dummies."""
    plates, bodies = drawn_passives(design.opamp, text)

    # Cf's units on the squarest grid inside a dummy ring, a dummy each side of a string
    cf = len(re.findall(r"^XCF_\d+ .* cap_cmim ", text, re.MULTILINE))
    rows = max(k for k in range(1, int(cf ** 0.5) + 1) if cf % k == 0)
    side = round(design.cf_side, DIGITS)
    plates[(side, side)] += (rows + 2) * (cf // rows + 2)
    for prefix, w, l in (("XRF", design.fixed_w, design.fixed_l),
                         ("XRG", design.gain_w, design.gain_l)):
        segments = len(re.findall(rf"^{prefix}\d*_\d+ .* rppd ", text, re.MULTILINE))
        bodies[(round(w, DIGITS), round(l, DIGITS))] += segments + 2
    return plates, bodies


def test_passives_match_the_netlist(built):
    plates, bodies = plates_and_bodies(built)
    wanted_plates, wanted_bodies = drawn_tia_passives(tia.load(RECORD), SCHEMATIC.read_text())
    assert plates == wanted_plates
    assert bodies == wanted_bodies


def test_changed_record_fails(built, layout):
    # A wider switch and two more Cf units in the record, against the old layout
    design = tia.load(RECORD)
    switch = dataclasses.replace(design.switch, w=12.0)
    changed = dataclasses.replace(design, switch=switch, cf_units=18)
    text = tia.netlist(changed, "changed record")
    expected, _ = schematic(text)
    assert (f"{switch.model} w=12 l={switch.l:g} ng={switch.ng} gate GB0 channel IN/TG1: "
            f"layout 0, netlist 1") in mismatch(expected, layout[0])
    assert plates_and_bodies(built)[0] != drawn_tia_passives(changed, text)[0]


def test_second_placed_subcircuit_is_refused():
    found = [("sg13_hv_pmos", 1.0, 1.0, 1, "$6.DA", ("$6.X1", "VDD")),
             ("sg13_hv_pmos", 1.0, 1.0, 1, "$7.DA", ("$7.X1", "VDD"))]
    with pytest.raises(ValueError, match="2 subcircuits"):
        layout_keys(found, "XA")


def test_netlist_without_the_opamp_is_refused():
    text = SCHEMATIC.read_text()
    with pytest.raises(ValueError, match="0 instances"):
        schematic(re.sub(r"^XA .*$", "", text, flags=re.MULTILINE))


# ---------------------------------------------------------------------------
# Op-amp placed whole, pins, floor plan
# ---------------------------------------------------------------------------

def cell_tree(path, name):
    """A layout holding the named cell of a GDS and everything under it."""
    source = db.Layout()
    source.read(str(path))
    copy = db.Layout()
    copy.dbu = source.dbu
    copy.create_cell(name).copy_tree(source.cell(name))
    return copy


def test_opamp_is_placed_whole(built, tmp_path):
    alone = tmp_path / "opamp.gds"
    result = klayout_run.build(OPAMP, opamp.CELL, alone)
    assert result.returncode == 0, result.stdout + result.stderr
    diff = db.LayoutDiff()
    assert diff.compare(cell_tree(built, opamp.CELL), cell_tree(alone, opamp.CELL),
                        db.LayoutDiff.SmartCellMapping)


def top_labels(path):
    """Texts on the metals' text layers of the top cell itself, by name."""
    source = db.Layout()
    source.read(str(path))
    top = source.top_cell()
    names = {}
    for metal in LABELLED:
        index = source.find_layer(*LAYERS[f"{metal}.text"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                names.setdefault(shape.text_string, set()).add(metal)
    return top.name, names


def test_every_port_is_labelled_in_the_top_cell(built):
    name, labels = top_labels(built)
    assert name == tia.CELL
    assert [port for port in tia.PORTS if port not in labels] == []


def test_summing_node_faces_the_opamp(built):
    # The trim segments lie next to the op-amp, the one nearest it on IN;
    # its rightmost body is the array's dummy.
    drawn = db.Layout()
    drawn.read(str(built))
    left = next(instance.bbox().left for instance in drawn.top_cell().each_inst()
                if instance.cell.name == opamp.CELL)
    traced = trace(built, flat=True, gate_labels=False)
    length = round(tia.load(RECORD).gain_l / traced.dbu)
    trim = sorted((polygon.bbox() for polygon in traced.region("PolyRes").each()
                   if polygon.bbox().height() == length and polygon.bbox().right < left),
                  key=lambda box: box.left)
    last = trim[-2]
    window = db.Region(db.Box(last.left, last.bottom - 1000, last.right, last.top + 1000))
    heads = traced.region("Metal1") & window
    nets = {traced.net_at("Metal1", piece.bbox().center()) for piece in heads.each()}
    assert traced_name(traced, "IN") in nets
    assert 0 < left - last.right < 20 / traced.dbu


def cf_plates(path):
    """Nets of Cf's bottom plates, probed on Metal5 in the middle of each MIM plate of Cf."""
    drawn = db.Layout()
    drawn.read(str(path))
    box = next(instance.bbox() for instance in drawn.top_cell().each_inst()
               if instance.cell.name == "tia_cf")
    traced = trace(path, flat=True, gate_labels=False)
    middles = [polygon.bbox().center() for polygon in traced.region("MIM").each()
               if box.contains(polygon.bbox().center())]
    return Counter(traced.net_at("Metal5", point) for point in middles)


def test_cf_bottom_plates_on_out(built):
    design = tia.load(RECORD)
    plates = cf_plates(built)
    assert plates["OUT"] == design.cf_units
    assert set(plates) == {"OUT", "VSS"}


def test_cf_open_fault_leaves_the_plates_off_out(tmp_path):
    assert FAULT.read_text().lower().startswith("deliberate test bug")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "overtrim", copy / "overtrim",
                    ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-F0", "-d", str(copy), "-i", str(FAULT)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    out = tmp_path / "tia.gds"
    built = klayout_run.run(copy / "overtrim" / "layout" / "build.py", design=RECORD,
                            cell=tia.CELL, out=out)
    assert built.returncode == 0, built.stdout + built.stderr
    plates = cf_plates(out)
    assert plates["OUT"] == 0
    assert plates[""] == tia.load(RECORD).cf_units


def test_outline(built):
    layout = db.Layout()
    layout.read(str(built))
    box = layout.top_cell().dbbox()
    print(f"tia outline {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")
    assert box.width() > 0 and box.height() > 0


# ---------------------------------------------------------------------------
# Own checks on the TIA
# ---------------------------------------------------------------------------

def run(module, record_path, *inputs):
    command = [sys.executable, "-m", f"overtrim.checks.{module}", str(record_path)]
    return subprocess.run(command + [str(path) for path in inputs], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_record_is_read_as_the_tias():
    design = checks.load(RECORD)
    assert isinstance(design, tia.Design)
    assert isinstance(design.opamp, opamp.Design)


def test_garbled_record_exits_2(tmp_path, built):
    broken = tmp_path / "tia.toml"
    broken.write_text(RECORD.read_text().replace("weights = [1, 2, 4, 8, 16]",
                                                 "weights = [1, 2, 4, 8, 8]"))
    assert broken.read_text() != RECORD.read_text()
    with pytest.raises(RecordError):
        checks.load(broken)
    result = run("layout", broken, built)
    assert result.returncode == 2
    assert result.stdout == ""


def test_layout_checks_pass(built):
    results = check_gds(checks.load(RECORD), built)
    assert [result.check for result in results] == ["guard ring", "centroid", "bias centroid"]
    assert all(result.passed for result in results), [str(result) for result in results]
    assert all(str(result).startswith("pass tia: ") for result in results)
    assert results[0].figures["unguarded"] == 0


def test_other_cell_is_refused(built):
    with pytest.raises(InputError, match="describes cell opamp alone"):
        check_gds(checks.load(OPAMP), built)


def test_traced_name_takes_the_joined_label():
    class Traced:
        transistors = [dataclasses.make_dataclass("T", ["gate", "source", "drain"])(
            "IN,INN", "DA", "TAIL")]
    assert traced_name(Traced, "IN") == "IN,INN"
    assert traced_name(Traced, "INN") == "IN,INN"
    assert traced_name(Traced, "VREF") == "VREF"


# Resistors as signoff extract names them in the TIA: the TIA's own joints
# by their labels, the op-amp's pins and matched nets under xa_, and the
# joints inside the op-amp's arrays unnamed.

def extracted(design):
    def name(net):
        return net if net in tia.PORTS else net.lower()

    segments = []
    for prefix in ("XRF", "XRG"):
        chain = [line.split() for line in tia.tia_lines(design)
                 if re.fullmatch(rf"{prefix}\d*_\d+", line.split()[0])]
        segments += [(name(words[1]), name(words[2]), words[-2], words[-1]) for words in chain]
        segments += [("VSS", "VSS", chain[0][-2], chain[0][-1])] * 2
    text = opamp.netlist(design.opamp, "record")
    for prefix in ("XRZ", "XTRD"):
        chain = [line.split() for line in text.splitlines() if re.match(rf"{prefix}_\d+ ", line)]
        nets = ([f"xa_{chain[0][1].lower()}"]
                + [f"net_{len(segments)}_{k}" for k in range(1, len(chain))]
                + [f"xa_{chain[-1][2].lower()}"])
        segments += [(nets[k], nets[k + 1], words[-2], words[-1]) for k, words in enumerate(chain)]
        segments += [("VSS", "VSS", chain[0][-2], chain[0][-1])] * 2
    body = [f"X{100 + k} {low} {high} VSS rppd {l} {w} b=0"
            for k, (low, high, w, l) in enumerate(segments)]
    return "\n".join([f".subckt tia {' '.join(tia.PORTS)}"] + body + [".ends tia"]) + "\n"


TEXT = extracted(tia.load(RECORD))


def netlist(tmp_path, text, cell="tia"):
    path = tmp_path / f"{cell}.spice"
    path.write_text(text)
    return path


def first(text, prefix):
    return next(line.split()[0] for line in text.splitlines()
                if line.split()[:1] and line.split()[1].startswith(prefix))


def test_resistors_pass(tmp_path):
    design = tia.load(RECORD)
    count = (design.fixed_segments + sum(design.weights) + design.opamp.rz_segments
             + design.opamp.trim.rd_segments + 8)
    result = run("resistors", RECORD, netlist(tmp_path, TEXT))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == f"pass tia: {count} resistors match the record\n"


@pytest.mark.parametrize("factor, passed", [(1.009, True), (0.991, True),
                                            (1.011, False), (0.989, False)])
def test_trim_segment_limit_of_one_percent(tmp_path, factor, passed):
    design = tia.load(RECORD)
    name = first(TEXT, "tg1")
    checked = resistors.check(design, netlist(tmp_path, resize(TEXT, name,
                                                               l=design.gain_l * factor)))
    assert checked.passed is passed, checked.failures
    assert (checked.worst.name, checked.worst.figure) == (name, "l")


@pytest.mark.parametrize("first_name, second_name", [("tg1", "f1"), ("f1", "tg1")])
def test_worst_deviation_in_either_order(tmp_path, first_name, second_name):
    design = tia.load(RECORD)
    lengths = {"tg1": design.gain_l, "f1": design.fixed_l}
    one, other = first(TEXT, first_name), first(TEXT, second_name)
    text = resize(resize(TEXT, one, l=lengths[first_name] * 1.02), other,
                  l=lengths[second_name] * 0.97)
    checked = resistors.check(design, netlist(tmp_path, text))
    assert len(checked.failures) == 2
    assert checked.worst.name == other


def test_missing_segment_and_unnamed_end_fail(tmp_path):
    design = tia.load(RECORD)
    missing = resistors.check(design, netlist(tmp_path, without(TEXT, first(TEXT, "tg1"))))
    assert not missing.passed
    # the trim segments' end on IN left unnamed is no joint inside an array
    name = next(line.split()[0] for line in TEXT.splitlines()
                if line.startswith("X") and " IN " in line)
    unnamed = TEXT.replace(f"{name} tg1 IN ", f"{name} tg1 net_99 ").replace(
        f"{name} IN tg1 ", f"{name} net_99 tg1 ")
    assert unnamed != TEXT
    checked = resistors.check(design, netlist(tmp_path, unnamed))
    assert not checked.passed
    assert any("IN" in failure for failure in checked.failures)


def test_garbled_netlist_and_other_cell_exit_2(tmp_path):
    garbled = netlist(tmp_path, TEXT.replace(" rppd l=", " rppd l=abc", 1))
    with pytest.raises(NetlistError):
        resistors.check(tia.load(RECORD), garbled)
    other = netlist(tmp_path, TEXT.replace("tia", "opamp"), cell="opamp")
    with pytest.raises(RecordError, match="describes cell tia alone"):
        resistors.check(tia.load(RECORD), other)
    for path in (garbled, other, tmp_path / "absent" / "tia.spice"):
        result = run("resistors", RECORD, path)
        assert result.returncode == 2
        assert result.stdout == ""
