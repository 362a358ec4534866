# ============================================================================
# test_opamp_layout.py    op-amp layout traced against its netlist
# ============================================================================

import dataclasses
import re
from collections import Counter
from pathlib import Path

import pytest

import klayout_run
from overtrim import opamp, primitives
from overtrim.checks.resistors import number
from overtrim.extract import covered, trace, units
from overtrim.primitives import DUMMY, MODELS

ROOT      = Path(__file__).resolve().parents[1]
RECORD    = ROOT / "designs" / "opamp.toml"
SCHEMATIC = ROOT / "cells" / "opamp.spice"
DIGITS    = 3
UNKNOWN   = "?"

# ---------------------------------------------------------------------------
# Device keys
# ---------------------------------------------------------------------------
# A transistor is keyed by model, w, l, ng, gate and its two channel nets,
# source and drain taken together, as the extraction cannot tell them apart
# in a unit of alternating fingers. Bulks are left out: the extraction ties
# no well or substrate to a net. A net that the layout leaves unlabelled is
# compared as unknown on both sides.


def schematic_transistors(text):
    """Keys of the kit transistors of the op-amp subcircuit in a netlist text."""
    models = {MODELS[kind]: kind for kind in ("nmos", "pmos")}
    found = []
    for line in text.splitlines():
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if not tokens or tokens[0][0].lower() != "x":
            continue
        nodes = [token for token in tokens[1:] if "=" not in token]
        model = nodes[-1]
        if model not in models:
            continue
        sizes = dict(token.split("=", 1) for token in tokens if "=" in token)
        drain, gate, source, _ = nodes[:4]
        found.append((model, round(number(sizes["w"]) * 1e6, DIGITS),
                      round(number(sizes["l"]) * 1e6, DIGITS), int(sizes.get("ng", "1")),
                      gate, tuple(sorted((drain, source)))))
    return found


def traced_transistors(path):
    """Keys of the units traced from a GDS, dummies apart: (keys, dummy count)."""
    traced = trace(path, gate_labels=False)
    covered(traced)
    found, dummies = [], 0
    for unit in units(traced):
        nets = {unit.gate, *unit.nets}
        if len(nets) == 1 and nets <= {"VDD", "VSS"}:
            dummies += 1
            continue
        found.append((MODELS[unit.kind], round(unit.w, DIGITS), round(unit.l, DIGITS), unit.ng,
                      unit.gate, tuple(sorted(unit.nets))))
    return found, dummies


def masked(keys, named):
    """Keys with every net outside named as unknown."""
    def net(name):
        return name if name in named else UNKNOWN
    return Counter((model, w, l, ng, net(gate), tuple(sorted(net(name) for name in pair)))
                   for model, w, l, ng, gate, pair in keys)


def mismatch(schematic, layout):
    """Lines for every key whose count differs; empty when the two agree."""
    named = {name for key in layout for name in (key[4], *key[5]) if not name.startswith("$")}
    wanted, found = masked(schematic, named), masked(layout, named)
    lines = []
    for key in sorted(set(wanted) | set(found)):
        if wanted[key] != found[key]:
            model, w, l, ng, gate, pair = key
            lines.append(f"{model} w={w:g} l={l:g} ng={ng} gate {gate} channel {'/'.join(pair)}: "
                         f"layout {found[key]}, netlist {wanted[key]}")
    return lines


# ---------------------------------------------------------------------------
# Passive bodies
# ---------------------------------------------------------------------------

def plates_and_bodies(path):
    """Sides of the MIM plates and w, l of the rppd bodies drawn (um)."""
    traced = trace(path, gate_labels=False)
    dbu = traced.dbu
    plates = Counter((round(box.width() * dbu, DIGITS), round(box.height() * dbu, DIGITS))
                     for box in (polygon.bbox() for polygon in traced.region("MIM").each()))
    bodies = Counter((round(box.width() * dbu, DIGITS), round(box.height() * dbu, DIGITS))
                     for box in (polygon.bbox() for polygon in traced.region("PolyRes").each()))
    return plates, bodies


def drawn_passives(design, text):
    """Plates and rppd bodies the netlist holds, with the plans' dummies added."""
    cells = opamp.primitive_record(design)
    cc = primitives.plan(cells, "cc_array")
    rz = primitives.plan(cells, "rz_array")
    slots = [name for row in cc.rows for name in row]
    caps = len(re.findall(r"^XCC_\d+ .* cap_cmim ", text, re.MULTILINE))
    segments = len(re.findall(r"^XRZ_\d+ .* rppd ", text, re.MULTILINE))
    drive = len(re.findall(r"^XTRD_\d+ .* rppd ", text, re.MULTILINE))
    side = round(design.cc_side, DIGITS)
    plates = Counter({(side, side): caps + slots.count(DUMMY)})
    bodies = Counter({(round(design.rz_w, DIGITS), round(design.rz_l, DIGITS)):
                      segments + rz.slots.count(DUMMY)})
    # the drive resistor's array carries a dummy at each side, as Rz's does
    trim = design.trim
    bodies[(round(trim.rd_w, DIGITS), round(trim.rd_l, DIGITS))] += drive + 2
    return plates, bodies


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("opamp") / "opamp.gds"
    result = klayout_run.build(RECORD, "opamp", path)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


@pytest.fixture(scope="module")
def layout(built):
    return traced_transistors(built)


def test_transistors_match_the_netlist(layout):
    found, dummies = layout
    expected = schematic_transistors(SCHEMATIC.read_text())
    design = opamp.load(RECORD)
    trim = design.trim
    dac = sum(getattr(trim, name).units
              for name in ("aux", "tail", "copy", "diode", "switch", "inv_p", "inv_n"))
    assert len(expected) == sum(device.units for device in design.devices.values()) + dac
    assert len(found) == len(expected)
    assert mismatch(expected, found) == []
    assert dummies > 0


def test_every_net_of_the_netlist_is_named(layout):
    # The layout labels every net of the op-amp's transistors, so the
    # comparison above holds the nets in full.
    found, _ = layout
    names = {name for key in found for name in (key[4], *key[5])}
    assert not [name for name in names if name.startswith("$")]
    expected = schematic_transistors(SCHEMATIC.read_text())
    assert names == {name for key in expected for name in (key[4], *key[5])}


def test_passives_match_the_netlist(built):
    design = opamp.load(RECORD)
    plates, bodies = plates_and_bodies(built)
    wanted_plates, wanted_bodies = drawn_passives(design, SCHEMATIC.read_text())
    assert plates == wanted_plates
    assert bodies == wanted_bodies


def changed(name, **sizes):
    design = opamp.load(RECORD)
    devices = dict(design.devices)
    devices[name] = dataclasses.replace(devices[name], **sizes)
    return dataclasses.replace(design, devices=devices)


RECORDED = opamp.load(RECORD).devices
M7, M6   = RECORDED["m7"], RECORDED["m6"]
SOURCE   = f"sg13_hv_pmos w={M7.w:g} l={M7.l:g} ng={M7.ng} gate IBIAS channel OUT/VDD"
DRIVER   = f"sg13_hv_nmos w={M6.w:g} l=1.01 ng={M6.ng} gate X1 channel OUT/VSS"


@pytest.mark.parametrize("name, sizes, line", [
    ("m7", {"units": M7.units + 1}, f"{SOURCE}: layout {M7.units}, netlist {M7.units + 1}"),
    ("m7", {"units": M7.units - 1}, f"{SOURCE}: layout {M7.units}, netlist {M7.units - 1}"),
    ("m6", {"l": 1.01},             f"{DRIVER}: layout 0, netlist {M6.units}"),
])
def test_changed_record_fails(layout, name, sizes, line):
    # The netlist of a changed record against the layout of the old one
    found, _ = layout
    expected = schematic_transistors(opamp.netlist(changed(name, **sizes), "changed record"))
    assert line in mismatch(expected, found)


def test_changed_capacitor_fails(built):
    design = dataclasses.replace(opamp.load(RECORD), cc_units=18)
    plates, _ = plates_and_bodies(built)
    wanted, _ = drawn_passives(design, opamp.netlist(design, "changed record"))
    assert plates != wanted


def test_unlabelled_net_is_unknown_on_both_sides():
    # A net the layout does not name only counts as some net.
    schematic = [("sg13_hv_pmos", 1.0, 1.0, 1, "G", ("D", "S"))]
    assert mismatch(schematic, [("sg13_hv_pmos", 1.0, 1.0, 1, "G", ("$3", "S"))]) == []
    assert mismatch(schematic, [("sg13_hv_pmos", 1.0, 1.0, 1, "G", ("D", "X"))]) != []


def test_unreadable_netlist_line_raises():
    with pytest.raises(ValueError):
        schematic_transistors("XM1 DA INN TAIL VDD sg13_hv_pmos w=abc l=1u ng=1\n")
    with pytest.raises(KeyError):
        schematic_transistors("XM1 DA INN TAIL VDD sg13_hv_pmos l=1u ng=1\n")


# ---------------------------------------------------------------------------
# Outline
# ---------------------------------------------------------------------------
# No side of the block longer than twice the other; the area is the stretch
# row's (at most 30000 um2) and is judged by signoff, so it is only printed.

def test_outline_keeps_sides_within_two_to_one(built):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(built))
    box = layout.top_cell().dbbox()
    long_side, short_side = max(box.width(), box.height()), min(box.width(), box.height())
    print(f"opamp outline {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")
    assert short_side > 0
    assert long_side <= 2 * short_side
